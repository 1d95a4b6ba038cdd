import re

from hyadb.ngspice import model_library, run

LIMIT = 0.050  # volts past V_DSAT

MODEL = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
VALUE = re.compile(r"^@m\.(\S+)\.m\S+\[(vds|vdsat)\]\s*=\s*(\S+)\s*$")


def operating_margins(circuit, devices, process, temperature):
    """V_DS minus V_DSAT of each device, in volts, from one ngspice operating point.

    circuit is the deck body without models; devices maps an instance path such
    as xdut.xm1_1 to its kind, n or p.
    """
    probes = []
    for path, kind in devices.items():
        for quantity in ("vds", "vdsat"):
            probes.append(f"print @m.{path}.m{MODEL[kind]}[{quantity}]")
    deck = "\n".join([
        "* operating point margins",
        f".lib {model_library()} {process}",
        f".temp {temperature}",
        circuit,
        ".control",
        "op",
        *probes,
        ".endc",
        ".end",
    ])
    return parse_margins(run(deck, timeout=300), devices)


def parse_margins(text, devices):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[(match.group(1), match.group(2))] = abs(float(match.group(3)))
    margins = {}
    for path in devices:
        try:
            margins[path] = values[(path, "vds")] - values[(path, "vdsat")]
        except KeyError:
            raise ValueError(f"no operating point printed for {path}") from None
    return margins


def starved(margins, limit=LIMIT):
    """Devices below the margin, worst first."""
    if not margins:
        raise ValueError("no margins to judge")
    low = [(value, path) for path, value in margins.items() if value < limit]
    return [path for value, path in sorted(low)]
