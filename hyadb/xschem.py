import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2"
KIT = "sky130_fd_pr__"
TIMEOUT = 120  # s, for xschem and netgen

# pins of the kit's symbols, in the order of their pin lists, at their offsets from the origin
NMOS = (("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0))
PMOS = (("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0))
RESISTOR = (("M", 0, 30), ("P", 0, -30), ("B", -20, 0))
MIM = (("c0", 0, -30), ("c1", 0, 30))
KIT_PINS = {
    "nfet_01v8_lvt": NMOS,
    "nfet_03v3_nvt": NMOS,
    "pfet_01v8_lvt": PMOS,
    "res_xhigh_po_0p35": RESISTOR,
    "res_xhigh_po_0p69": RESISTOR,
    "res_xhigh_po_1p41": RESISTOR,
    "res_xhigh_po_2p85": RESISTOR,
    "res_xhigh_po_5p73": RESISTOR,
    "cap_mim_m3_1": MIM,
}
# the property from which each kit symbol writes m
MULTIPLIER = {"cap_mim_m3_1": "MF"}

# drawing grid of the generated views
DEVICE_WIDTH = 320
DEVICE_HEIGHT = 140
CELL_WIDTH = 520
COLUMN_HEIGHT = 1200
PIN_PITCH = 20
BOX_HALF_WIDTH = 80
PIN_LENGTH = 20
PORT_COLUMN = -400
PORT_PITCH = 40

TOKEN = re.compile(r"\s*(?:(\w+)=('[^']*'|[^\s'\"=]+)|([^\s'\"=]+))(?=\s|$)")
SECTION = re.compile(r"^\*\s+([A-Z][A-Z_ ]*)$")
DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict
    group: str


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


# NETLIST READER

def tokens(line):
    """Positional words and name=value pairs of an instance line; quoted values keep their spaces."""
    words, values, position = [], {}, 0
    line = line.rstrip()
    while position < len(line):
        match = TOKEN.match(line, position)
        if not match or match.end() == position:
            raise ValueError(f"garbled text at {line[position:]!r}")
        if match.group(1):
            values[match.group(1)] = match.group(2)
        elif values:
            raise ValueError(f"word {match.group(3)!r} after the parameters")
        else:
            words.append(match.group(3))
        position = match.end()
    return words, values


def group_of(name):
    """Instances named alike (PD1, PD2 or M3_1a) are drawn together."""
    return re.sub(r"_?\d+[a-z]?$", "", name[1:]) or name[1:]


def parse(text):
    """Cell name -> Cell of every subcircuit in a SPICE text; any line it cannot read fails."""
    cells, cell, section = {}, None, None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    for number, line in lines:
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        try:
            if first == "*.pininfo":
                if cell is None:
                    raise ValueError("pin directions outside a subcircuit")
                for word in words[1:]:
                    port, _, direction = word.rpartition(":")
                    if port not in cell.ports or direction not in DIRECTIONS:
                        raise ValueError(f"pin direction {word!r} is not of a port")
                    cell.directions[port] = direction
            elif line.startswith("*"):
                match = SECTION.match(line.strip())
                if match and cell is not None:
                    section = match.group(1).title()
            elif first == ".subckt":
                if cell is not None:
                    raise ValueError(f"subcircuit {words[1:2]} inside {cell.name}")
                if len(words) < 2:
                    raise ValueError("subcircuit without a name")
                cell, section = Cell(words[1], words[2:]), None
            elif first == ".ends":
                if cell is None:
                    raise ValueError(".ends without a subcircuit")
                if cell.name in cells:
                    raise ValueError(f"subcircuit {cell.name} is defined twice")
                cells[cell.name] = cell
                cell = None
            elif first == ".end":
                if cell is not None:
                    raise ValueError(f".end inside {cell.name}")
            elif first.startswith("x"):
                if cell is None:
                    raise ValueError(f"instance {words[0]} outside a subcircuit")
                positional, parameters = tokens(line)
                if len(positional) < 3:
                    raise ValueError(f"instance {words[0]} has no nodes or no model")
                name, *nodes, model = positional
                cell.devices.append(Device(name, nodes, model, parameters, section or group_of(name)))
            else:
                raise ValueError("line is not read")
        except ValueError as error:
            raise ValueError(f"line {number}: {error}: {line.strip()[:80]!r}") from None
    if cell is not None:
        raise ValueError(f"subcircuit {cell.name} has no .ends")
    return cells


def parse_cell(text, name):
    cells = parse(text)
    if name not in cells:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return cells[name]


# COMPARISON

def differences(expected, actual):
    """Every way the cell actual departs from expected: ports and their order, devices, nodes and parameters."""
    found = []
    if expected.ports != actual.ports:
        found.append(f"{actual.name}: ports {' '.join(actual.ports)} against {' '.join(expected.ports)}")
    for port, direction in expected.directions.items():
        if actual.directions.get(port) != direction:
            found.append(f"{actual.name}: port {port} is {actual.directions.get(port)} against {direction}")

    counts = Counter(device.model for device in expected.devices)
    drawn = Counter(device.model for device in actual.devices)
    for model in sorted(counts | drawn):
        if counts[model] != drawn[model]:
            found.append(f"{actual.name}: {drawn[model]} {model} against {counts[model]}")

    wanted = {device.name: device for device in expected.devices}
    present = {device.name: device for device in actual.devices}
    if len(wanted) != len(expected.devices) or len(present) != len(actual.devices):
        found.append(f"{actual.name}: an instance name is used twice")
    for name in wanted.keys() - present.keys():
        found.append(f"{actual.name}: {name} is missing")
    for name in present.keys() - wanted.keys():
        found.append(f"{actual.name}: {name} is not in the netlist")
    for name in wanted.keys() & present.keys():
        one, other = wanted[name], present[name]
        if one.model != other.model:
            found.append(f"{actual.name}: {name} is {other.model} against {one.model}")
        if one.nodes != other.nodes:
            found.append(f"{actual.name}: {name} connects {' '.join(other.nodes)} against {' '.join(one.nodes)}")
        if one.parameters != other.parameters:
            changed = sorted(key for key in one.parameters.keys() | other.parameters.keys()
                             if one.parameters.get(key) != other.parameters.get(key))
            found.append(f"{actual.name}: {name} differs in {', '.join(changed)}")
    return sorted(found)


def last_lines(text, count=3):
    return " / ".join(line.strip() for line in text.strip().splitlines()[-count:])


def netlist(schematic, folder, rcfile, timeout=TIMEOUT):
    """Netlist a schematic with xschem in batch mode into folder; returns the netlist text."""
    schematic, folder = Path(schematic).resolve(), Path(folder).resolve()
    if not schematic.is_file():
        raise ValueError(f"no schematic {schematic}")
    if not Path(rcfile).is_file():
        raise ValueError(f"no xschem rc file {rcfile}")
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{schematic.stem}.spice"
    output.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(Path(rcfile).resolve()),
               "--tcl", "set undo_type memory", "-o", str(folder), "-N", output.name, str(schematic)]
    result = run_tool(command, folder, timeout, schematic.name)
    if result.returncode != 0:
        raise ValueError(f"xschem failed on {schematic.name} with exit code {result.returncode}: "
                         f"{last_lines(result.stdout + result.stderr)}")
    if not output.is_file() or not output.read_text().strip():
        raise ValueError(f"xschem wrote no netlist of {schematic.name}")
    return output.read_text()


def run_tool(command, folder, timeout, subject):
    """Run xschem or netgen in folder; a missing tool or a time-out is an error, never a pass."""
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=folder)
    except FileNotFoundError:
        raise ValueError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ValueError(f"{command[0]} ran past {timeout} s on {subject}") from None


def netgen_setup():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValueError("PDK_ROOT is not set")
    setup = Path(pdk) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    if not setup.is_file():
        raise ValueError(f"no netgen setup at {setup}")
    return setup


def lvs(first, second, cell, folder, setup, timeout=TIMEOUT):
    """netgen on two SPICE files of a cell; returns its report, and fails unless they match with no property error.

    netgen merges parallel devices and matches ports by name, so it sees
    neither a port order nor a finger count, which differences() does.
    """
    first, second, setup, folder = (Path(path).resolve() for path in (first, second, setup, folder))
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{cell}.lvs"
    report.unlink(missing_ok=True)
    for path in (first, second, setup):
        if not path.is_file():
            raise ValueError(f"no file {path}")
    command = ["netgen", "-batch", "lvs", f"{first} {cell}", f"{second} {cell}", str(setup), str(report)]
    result = run_tool(command, folder, timeout, cell)
    if result.returncode != 0 or not report.is_file():
        raise ValueError(f"netgen failed on {cell}: {last_lines(result.stdout + result.stderr)}")
    text = report.read_text()
    if "Final result: Circuits match uniquely." not in text:
        raise ValueError(f"netgen: {cell} does not match, see {report}")
    if "property errors" in text.lower():
        raise ValueError(f"netgen: {cell} matches with property errors, see {report}")
    return text


# SCHEMATIC AND SYMBOL

def pin_side(direction):
    return "right" if direction == "O" else "left"


def symbol_pins(cell):
    """Port -> (x, y, direction) on the cell's symbol: outputs on the right, the others on the left."""
    pins, rows = {}, {"left": 0, "right": 0}
    for port in cell.ports:
        direction = cell.directions.get(port, "B")
        side = pin_side(direction)
        x = -(BOX_HALF_WIDTH + PIN_LENGTH) if side == "left" else BOX_HALF_WIDTH + PIN_LENGTH
        pins[port] = (x, rows[side] * PIN_PITCH, direction)
        rows[side] += 1
    return pins


def symbol_height(cell):
    rows = Counter(pin_side(cell.directions.get(port, "B")) for port in cell.ports)
    return max(rows.values(), default=1) * PIN_PITCH


def symbol(cell, command):
    height = symbol_height(cell)
    left, right = -BOX_HALF_WIDTH, BOX_HALF_WIDTH
    lines = [f"{HEADER} generated by {command}", "}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=X1"\n}',
             "V {}", "S {}", "E {}"]
    lines.append(f"L 4 {left} -20 {right} -20 {{}}")
    lines.append(f"L 4 {left} {height} {right} {height} {{}}")
    lines.append(f"L 4 {left} -20 {left} {height} {{}}")
    lines.append(f"L 4 {right} -20 {right} {height} {{}}")

    for port, (x, y, direction) in symbol_pins(cell).items():
        edge = left if x < 0 else right
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={DIRECTIONS[direction]}}}")
        inside = edge + 5 if x < 0 else edge - 5
        lines.append(f"T {{{port}}} {inside} {y - 6} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} {left} -45 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {left} {height + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def quoted(value):
    return f'"{value}"' if " " in value or "'" in value else value


def placement(device, cells):
    """Symbol, pins as (node, dx, dy), properties and drawn size of one instance."""
    if device.model.startswith(KIT):
        model = device.model[len(KIT):]
        if model not in KIT_PINS:
            raise ValueError(f"{device.name}: no kit symbol is drawn for {device.model}")
        pins = KIT_PINS[model]
        if len(pins) != len(device.nodes):
            raise ValueError(f"{device.name}: {len(device.nodes)} nodes on a {len(pins)}-pin {model}")
        parameters = dict(device.parameters)
        multiplier = MULTIPLIER.get(model, "mult")
        if parameters.pop("m", parameters.get(multiplier)) != parameters.get(multiplier):
            raise ValueError(f"{device.name}: m and {multiplier} differ, and the kit's symbol writes both "
                             f"from {multiplier}")
        values = " ".join(f"{key}={quoted(value)}" for key, value in parameters.items())
        properties = f"name={device.name[1:]} {values} model={model} spiceprefix=X"
        connections = [(node, x, y) for node, (_, x, y) in zip(device.nodes, pins)]
        return f"sky130_fd_pr/{model}.sym", connections, properties, DEVICE_WIDTH, DEVICE_HEIGHT

    if device.model not in cells:
        raise ValueError(f"{device.name}: {device.model} is neither a kit device nor a cell")
    if device.parameters:
        raise ValueError(f"{device.name}: parameters on a cell instance, which repeats instead")
    subcell = cells[device.model]
    if len(subcell.ports) != len(device.nodes):
        raise ValueError(f"{device.name}: {len(device.nodes)} nodes on the {len(subcell.ports)} ports of {subcell.name}")
    pins = symbol_pins(subcell)
    connections = [(node, *pins[port][:2]) for node, port in zip(device.nodes, subcell.ports)]
    return f"{subcell.name}.sym", connections, f"name={device.name}", CELL_WIDTH, symbol_height(subcell) + 100


def label(node, x, y, number, outward):
    # lab_pin writes its text to the left, so a label right of its symbol is flipped
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if outward else 0} {{name=l{number} lab={node}}}"


def schematic(cell, cells, command):
    """xschem schematic of a cell: ports in a column on the left, each group of devices in its own columns."""
    lines = [f"{HEADER} generated by {command}", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # PORTS
    for row, port in enumerate(cell.ports):
        direction = cell.directions.get(port, "B")
        kind = {"I": "ipin", "O": "opin", "B": "iopin"}[direction]
        lines.append(f"C {{devices/{kind}.sym}} {PORT_COLUMN} {row * PORT_PITCH} 0 0 {{name=p{row + 1} lab={port}}}")

    # DEVICES
    labels, x, width, group = 0, 0, 0, None
    y = top = 60
    for device in cell.devices:
        path, connections, properties, size, height = placement(device, cells)
        if device.group != group:
            x, y, group = x + width, top, device.group
            lines.append(f"T {{{group}}} {x - 40} {top - 100} 0 0 0.4 0.4 {{}}")
        elif y + height > top + COLUMN_HEIGHT:
            x, y = x + width, top
        width = size
        lines.append(f"C {{{path}}} {x} {y} 0 0 {{{properties}}}")
        for node, dx, dy in connections:
            labels += 1
            lines.append(label(node, x + dx, y + dy, labels, dx >= 0))
        y += height
    return "\n".join(lines) + "\n"


def views(texts, command):
    """File name -> text of the schematic and symbol of every cell in texts (cell name -> netlist)."""
    cells = {}
    for text in texts.values():
        cells.update(parse(text))
    missing = set(texts) - set(cells)
    if missing:
        raise ValueError(f"no subcircuit for {', '.join(sorted(missing))}")
    files = {}
    for name in texts:
        files[f"{name}.sch"] = schematic(cells[name], cells, command)
        files[f"{name}.sym"] = symbol(cells[name], command)
    return files


def write(texts, folder, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in views(texts, command).items():
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written
