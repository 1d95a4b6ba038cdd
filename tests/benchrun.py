import re
from pathlib import Path

from hyadb.ngspice import model_library, run

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def run_deck(bench, cell_netlist, process="tt", temperature=27, vdd=1.2):
    """Run a bench deck from benches/ on the given cell netlist and return its figures."""
    body = (ROOT / "benches" / bench).read_text().splitlines()
    deck = [
        body[0],
        f".lib {model_library()} {process}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        f".include {Path(cell_netlist).resolve()}",
        *body[1:],
    ]
    return parse_figures(run("\n".join(deck)))


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures
