import os
import re
import subprocess
from pathlib import Path

import pytest

from hyadb import ngspice

CASES = Path(__file__).parent / "cases" / "startup"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def deck():
    return (CASES / "multifinger.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def figures(text):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if set(found) != {"pfet_id", "nfet_id"}:
        raise ValueError(f"expected pfet_id and nfet_id, read {sorted(found)}")
    return found


def reference():
    return figures((CASES / "reference.txt").read_text())


def default_mode(tmp_path):
    """The same deck in ngspice's own default mode, started with nothing but one thread."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    return figures(result.stdout)


# KIT START-UP IN THE RUNNER

def test_runner_holds_the_kit_startup():
    simulated, expected = figures(ngspice.run(deck())), reference()
    for name in expected:
        assert simulated[name] == pytest.approx(expected[name], rel=1e-3), name


def test_case_tells_the_two_modes_apart(tmp_path):
    # 17.9 nA against 40.3 nA for the pfet and 35.8 nA against 26.4 nA for the
    # nfet, in opposite senses, so a runner in either mode cannot pass the test above
    other, expected = default_mode(tmp_path), reference()
    assert other["pfet_id"] < 0.6 * expected["pfet_id"]
    assert other["nfet_id"] > 1.2 * expected["nfet_id"]


def test_startup_is_read_from_the_kit():
    lines = ngspice.kit_startup()
    assert "set ngbehavior=hsa" in lines
    assert not any(line.startswith("*") for line in lines)


# GARBLED OR MISSING INIT FILE

def test_missing_init_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no ngspice init file"):
        ngspice.kit_startup(tmp_path / "spinit")


def test_init_file_without_behaviour_fails(tmp_path):
    path = tmp_path / "spinit"
    path.write_text("* a start-up that sets no compatibility mode\nset ng_nomodcheck\nset ngbehaviour=hsa\n")
    with pytest.raises(RuntimeError, match="sets no ngbehavior"):
        ngspice.kit_startup(path)


def test_unparsed_reference_fails():
    with pytest.raises(ValueError, match="expected pfet_id and nfet_id"):
        figures("pfet_id = 4.0e-8\n")


# ONE RUNNER FOR EVERY RUN

def test_no_other_file_starts_ngspice():
    root = Path(__file__).parents[1]
    sources = [*root.glob("hyadb/*.py"), *root.glob("tests/*.py"), *root.glob("doc/studies/*.py")]
    starters = [path.relative_to(root).as_posix() for path in sources
                if re.search(r"""\[\s*["']ngspice["']\s*,""", path.read_text())]
    assert sorted(starters) == ["hyadb/ngspice.py", "tests/test_startup.py"]
