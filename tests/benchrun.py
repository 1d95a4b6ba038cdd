import re
from pathlib import Path

from hyadb.ngspice import model_library, run

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)


def without_subcircuits(text, names):
    """text less its subcircuits of the given names, each of which it must hold exactly once."""
    for name in names:
        found = [m for m in SUBCIRCUIT.finditer(text) if m.group(1).lower() == name.lower()]
        if len(found) != 1:
            raise ValueError(f"the bench holds {len(found)} subcircuits {name}, expected one")
        text = text[:found[0].start()] + text[found[0].end():]
    return text


def run_deck(bench, cell_netlist, process="tt", temperature=27, vdd=1.2, standins=()):
    """Run a bench deck from benches/ on the given cell netlist and return its figures.

    Each netlist of standins takes the place of the bench's own copies of the
    subcircuits it defines.
    """
    text = (ROOT / "benches" / bench).read_text()
    includes = [Path(cell_netlist)]
    for standin in standins:
        names = [m.group(1) for m in SUBCIRCUIT.finditer(Path(standin).read_text())]
        if not names:
            raise ValueError(f"{standin} defines no subcircuit")
        text = without_subcircuits(text, names)
        includes.append(Path(standin))
    body = text.splitlines()
    deck = [
        body[0],
        f".lib {model_library()} {process}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        *(f".include {path.resolve()}" for path in includes),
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
