import re
from dataclasses import dataclass

from hyadb import tables
from hyadb.rules import GRID

KIT_MINIMUM = {               # (least W per finger, least L) in um
    "nfet_01v8_lvt": (0.42, 0.15),
    "pfet_01v8_lvt": (0.42, 0.35),
    "nfet_03v3_nvt": (0.42, 0.5),
}
RESISTOR_LEAST_L = 0.5        # um, xhigh_po body
MIM_LEAST = 1.0               # um, least side of a cap_mim_m3_1 (capm.1)
DEVICE_LINE = re.compile(r"^(X\S+)\s+(.*?)\s+sky130_fd_pr__(\S+)\s+(.*)$")
VALUE = re.compile(r"\b(L|W|nf)=([^\s']+)")


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    nodes: tuple
    width: float              # um, all fingers; 0 for a resistor
    length: float             # um
    fingers: int


def devices(text):
    """Every kit device of a netlist text, by cell, with continuation lines joined.

    An instance line that names neither a kit device nor a subcircuit of the
    text fails, so that a mistyped model is never passed over.
    """
    found, cell = [], None
    cells = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            continue
        if words[0].lower() == ".ends":
            cell = None
            continue
        match = DEVICE_LINE.match(line)
        if not match:
            if words[0][0] in "xX" and not cells & set(words[1:]):
                raise ValueError(f"line {number}: {words[0]} names no kit device and no cell of the netlist")
            continue
        if cell is None:
            raise ValueError(f"line {number}: device {words[0]} outside a subcircuit")
        values = dict(VALUE.findall(match.group(4)))
        try:
            length = float(values["L"])
            width = float(values.get("W", 0))
            fingers = int(values.get("nf", 1))
        except (KeyError, ValueError):
            raise ValueError(f"line {number}: device {words[0]} has no readable L, W or nf") from None
        found.append(Device(cell, match.group(1), match.group(3), tuple(match.group(2).split()),
                            width, length, fingers))
    if not found:
        raise ValueError("no kit devices in the netlist")
    return found


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def size_faults(text):
    """Devices off the 5 nm grid, below the kit's minimums or outside the legal-size scan."""
    faults = []
    for device in devices(text):
        label = f"{device.cell}.{device.name}"
        if device.model.startswith("res_xhigh_po"):
            if not _on_grid(device.length) or device.length < RESISTOR_LEAST_L:
                faults.append(f"{label}: resistor L = {device.length} um")
            continue
        if device.model == "cap_mim_m3_1":
            sides = (device.width, device.length)
            if not all(_on_grid(side) for side in sides) or min(sides) < MIM_LEAST - 1e-9:
                faults.append(f"{label}: MIM capacitor W = {device.width} um, L = {device.length} um")
            continue
        if device.model not in KIT_MINIMUM:
            faults.append(f"{label}: {device.model} is not a device of this design")
            continue
        finger = device.width / device.fingers
        least_width, least_length = KIT_MINIMUM[device.model]
        if not (_on_grid(finger) and _on_grid(device.length)):
            faults.append(f"{label}: W/nf = {finger} um or L = {device.length} um is off the grid")
        elif finger < least_width - 1e-9 or device.length < least_length - 1e-9:
            faults.append(f"{label}: W/nf = {finger} um or L = {device.length} um is below the kit's minimum")
        else:
            try:
                if not tables.legal(device.model, finger, device.fingers, device.length):
                    faults.append(f"{label}: W/nf = {finger} um, nf = {device.fingers}, L = {device.length} um "
                                  "is refused by ngspice at some corner")
            except tables.OutOfTable as error:
                faults.append(f"{label}: {error}")
    return faults


# DEVICES JUDGED AT EACH OPERATING POINT

INSTANCES = {"vga_bias": "xbias", "vga_wta": "xwta", "vga_core": "xcore", "vga_comp": "xcomp"}
KINDS = {"nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p", "nfet_03v3_nvt": "nvt"}
WTA_CELL_DEVICE = re.compile(r"^XM(?:1|2|B)_(\d+)$|^XM3_(\d+)[a-h]$")
INPUT_SINK = re.compile(r"^XJK(\d+)_\d+[a-h]$")
SEGMENT = re.compile(r"^vga_seg(\d+)$")


def instance_path(device, top="xvga"):
    match = SEGMENT.match(device.cell)
    instance = f"xseg{match.group(1)}" if match else INSTANCES[device.cell]
    return f"{top}.{instance}.{device.name.lower()}"


def winning_cell(point, segments):
    """The WTA cell and segment that carry the output at a named point."""
    if point == "bottom":
        return 1
    if point == "top":
        return segments
    match = re.fullmatch(r"segment(\d+)", point)
    if not match or not 1 <= int(match.group(1)) <= segments:
        raise ValueError(f"point {point!r} names no segment of {segments}")
    return int(match.group(1))


def roles(text, point, segments):
    """(judged, exempt) at a point: path -> kind, and path -> the reason it is not judged.

    The losing WTA cells sit in triode with their followers off, with the
    sinks on their inputs, and idle segments carry no current in their diode,
    all by design. Everything else that is a transistor carries signal or bias
    and is judged.
    """
    winner = winning_cell(point, segments)
    judged, exempt = {}, {}
    found = devices(text)
    # the devices of a series stack other than the one at its drain sit in triode by design
    feeds = {(d.cell, d.model, d.nodes[1], d.nodes[2]) for d in found if d.model in KINDS}
    for device in found:
        if device.cell == "vga" or device.model not in KINDS:
            continue
        path = instance_path(device)
        segment = SEGMENT.match(device.cell)
        cell = WTA_CELL_DEVICE.match(device.name) if device.cell == "vga_wta" else None
        sink = INPUT_SINK.match(device.name) if device.cell == "vga_comp" else None
        if (device.cell, device.model, device.nodes[1], device.nodes[0]) in feeds:
            exempt[path] = "inner device of a series stack"
        elif cell and int(cell.group(1) or cell.group(2)) != winner:
            exempt[path] = "losing WTA cell"
        elif sink and int(sink.group(1)) != winner:
            exempt[path] = "sink on a losing WTA input"
        elif segment and int(segment.group(1)) != winner:
            exempt[path] = "idle or passed-over segment"
        else:
            judged[path] = KINDS[device.model]
    return judged, exempt
