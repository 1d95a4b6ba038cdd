import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def design():
    """The default design, sized once for every test file, which must leave it as it is."""
    from hyadb import sizing, spec

    return sizing.size(spec.load(ROOT / "designs/vga.toml"))
