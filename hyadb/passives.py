import math
import re
from dataclasses import dataclass
from pathlib import Path

from hyadb.ngspice import model_library

RESISTOR = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
FILES = {"low": "low", "nominal": "nom", "high": "high"}   # passive corner -> suffix of the kit's parameter file
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LENGTH = re.compile(r"(?<=\s)([Ll]\s*=\s*)(\S+)")


@dataclass(frozen=True)
class Drift:
    """Temperature coefficients of the xhigh_po body, as the kit's model gives them."""
    tc1: float                # per K
    tc2: float                # per K squared
    nominal: float            # C, where the coefficients are zero
    offset: float             # um, drawn length less the body's effective length

    def factor(self, temperature):
        """R(T) / R(nominal) of the body."""
        step = temperature - self.nominal
        return 1.0 + self.tc1 * step + self.tc2 * step * step


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no kit file at {path}")
    return path.read_text()


def _sheet(folder, passive):
    if passive not in FILES:
        raise ValueError(f"passive corner must be one of {', '.join(FILES)}, got {passive!r}")
    text = _read(Path(folder) / f"parameters_res_{FILES[passive]}.spice")
    match = re.search(rf"^\.param\s+{SHEET}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                      text, re.M)
    if not match:
        raise ValueError(f"the kit's {passive} resistor parameters give no {SHEET}")
    return float(match.group(1)) + float(match.group(2))


def body_drift(passive="nominal", folder=None):
    """The xhigh_po body's coefficients at a passive corner, read from the kit's resistor models.

    The body is a behavioural resistor, and ngspice applies no temperature
    coefficient to it, so a run at -20 C or 85 C gives the 25 C value.
    """
    folder = Path(folder) if folder else model_library().parent / "continuous"
    text = _read(folder / "models_resistors.spice")
    block = re.search(rf"^\.subckt\s+{RESISTOR}\s(.*?)^\.ends\s+{RESISTOR}\b", text, re.S | re.M)
    if not block:
        raise ValueError(f"the kit's resistor models hold no subcircuit {RESISTOR}")
    body = block.group(1)

    model = re.search(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*({NUMBER})\s*\*\s*{SHEET}\s*\}}"
                      rf"\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})", body, re.M)
    if not model:
        raise ValueError(f"no resbody model with tc1, tc2 and tnom in {RESISTOR}")
    offset = re.search(rf"leff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}", body)
    if not offset:
        raise ValueError(f"no effective length of the form l - offset in {RESISTOR}")

    sheet = _sheet(folder, passive)
    tc1 = float(model.group(1)) + float(model.group(2)) * sheet
    return Drift(tc1, float(model.group(3)), float(model.group(4)), float(offset.group(1)))


def scaled(netlist, factor, offset):
    """The netlist with every xhigh_po body lengthened by factor, its heads left as drawn."""
    if not (math.isfinite(factor) and factor > 0):
        raise ValueError(f"resistor factor must be a positive number, got {factor!r}")
    lines, count = [], 0
    for line in netlist.splitlines():
        if RESISTOR in line and not line.lstrip().startswith("*"):
            match = LENGTH.search(line)
            if not match:
                raise ValueError(f"resistor line without a length: {line.strip()}")
            try:
                drawn = float(match.group(2))
            except ValueError:
                raise ValueError(f"resistor length is not a number: {line.strip()}") from None
            if drawn <= offset:
                raise ValueError(f"resistor length {drawn} um is not longer than the body offset {offset} um")
            length = offset + (drawn - offset) * factor
            line = line[:match.start(2)] + f"{length:.4f}" + line[match.end(2):]
            count += 1
        lines.append(line)
    if not count:
        raise ValueError(f"the netlist holds no {RESISTOR}")
    return "\n".join(lines) + ("\n" if netlist.endswith("\n") else "")


def at_temperature(netlist, temperature, passive="nominal"):
    """The netlist with the xhigh_po bodies scaled to their value at temperature."""
    drift = body_drift(passive)
    return scaled(netlist, drift.factor(temperature), drift.offset)
