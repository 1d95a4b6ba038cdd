import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -20),
    "ff_hot": ("ff", 85),
}


def model_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no model library at {library}")
    return library


def run_deck(bench, cell_netlist, corner="tt", vdd=1.2):
    """Run a bench deck from benches/ on the given cell netlist and return its figures."""
    process, temperature = CORNERS[corner]
    body = (ROOT / "benches" / bench).read_text().splitlines()
    deck = [
        body[0],
        f".lib {model_library()} {process}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        f".include {Path(cell_netlist).resolve()}",
        *body[1:],
    ]
    with tempfile.TemporaryDirectory(prefix="bench_") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text("\n".join(deck) + "\n")
        result = subprocess.run(
            ["ngspice", "-b", str(path)],
            capture_output=True, text=True, cwd=folder, timeout=600,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise RuntimeError(f"ngspice failed on {bench}:\n{result.stdout}\n{result.stderr}")
    return parse_figures(result.stdout)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures
