import os
import re
import subprocess
import tempfile
from pathlib import Path


def model_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no model library at {library}")
    return library


def run(deck, timeout=600):
    """Run one deck in batch, in a folder of its own and on one thread, and return what it printed."""
    with tempfile.TemporaryDirectory(prefix="ngspice_") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck if deck.endswith("\n") else deck + "\n")
        result = subprocess.run(
            ["ngspice", "-b", str(path)], capture_output=True, text=True,
            cwd=folder, timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout
