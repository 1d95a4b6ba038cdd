import re

from hyadb import corners
from hyadb.ngspice import corner_models, model_library, run

LIMIT = 0.050  # volts past V_DSAT

MODEL = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt",
         "nvt": "sky130_fd_pr__nfet_03v3_nvt"}
POINT = re.compile(r"^point\s*=\s*(\S+)\s*$")
SUPPLY = re.compile(r"^supply_ua\s*=\s*(\S+)\s*$")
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


# WHOLE BLOCK

def corner_setup(name, limits=corners.LIMITS):
    """Model lines and temperature of one corner of the specification or one crossing, resistor corner included."""
    known = corners.known(limits)
    if name not in known:
        raise ValueError(f"no corner {name!r}; known: {', '.join(known)}")
    corner = known[name]

    # corner_models swaps the capacitors with the resistors
    if corner.res != corner.cap:
        raise ValueError(f"corner {name!r} has {corner.res} resistors and {corner.cap} capacitors, "
                         "and the model lines take both from one passive corner")
    passive = "typ" if corner.res == corners.NOMINAL else corner.res
    return [*corner_models(corner.process, passive), f".temp {corner.temperature:g}"], corner.vdd


def block_deck(netlist, devices, corner, points):
    """One deck with an operating point of the whole block at each vctrl in points."""
    models, vdd = corner_setup(corner)
    lines = ["* vga operating points", *models, netlist,
             f"VDD vdd 0 {vdd}", "VCTRL vctrl 0 0", "VINP inp 0 0.7", "VINN inn 0 0.7", "VIMON imon 0 0.6",
             "Xvga vdd 0 inp inn outp outn vctrl imon vga", ".control"]
    for name, vctrl in points.items():
        lines += [f"alter vctrl dc = {vctrl:.6f}", "op", f"echo point = {name}", "let supply = -1e6 * i(vdd)",
                  "echo supply_ua = $&supply"]
        for path, kind in devices.items():
            for quantity in ("vds", "vdsat"):
                lines.append(f"print @m.{path}.m{MODEL[kind]}[{quantity}]")
    return "\n".join(lines + [".endc", ".end"])


def parse_points(text, devices, points):
    """Per point: (margins of every device, supply current in uA)."""
    found, values, name = {}, {}, None
    for line in text.splitlines():
        line = line.strip()
        marker = POINT.match(line)
        if marker:
            name = marker.group(1)
            values[name] = {}
            continue
        supply = SUPPLY.match(line)
        if supply and name:
            values[name]["supply"] = float(supply.group(1))
            continue
        match = VALUE.match(line)
        if match and name:
            values[name][(match.group(1), match.group(2))] = abs(float(match.group(3)))
    for point in points:
        if point not in values or "supply" not in values[point]:
            raise ValueError(f"no operating point printed for {point}")
        margins = {}
        for path in devices:
            try:
                margins[path] = values[point][(path, "vds")] - values[point][(path, "vdsat")]
            except KeyError:
                raise ValueError(f"no operating point printed for {path} at {point}") from None
        found[point] = (margins, values[point]["supply"])
    return found


def block_margins(netlist, devices, corner, points):
    """Margins and supply current of the whole block at each vctrl of points, at one corner."""
    return parse_points(run(block_deck(netlist, devices, corner, points), timeout=600), devices, points)
