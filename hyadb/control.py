import functools
import math
from dataclasses import dataclass, field

import numpy as np

from hyadb import follower, lineform, tables
from hyadb.rules import GRID
from hyadb.tables import OutOfTable

VDD = 1.2
TYPICAL = "tt"
FINGER = 1.0                      # um, the width of every table device

# xhigh_po body and head, as the kit's model computes them at the nominal corner
SHEET = 2000.0                    # ohm per square
HEAD = 188.2                      # ohm um
LONGEST = 100.0                   # um, longest section drawn
SHORTEST = 1.0                    # um


@dataclass(frozen=True)
class Fet:
    model: str
    fingers: int
    finger_width: float
    length: float

    @property
    def width(self):
        return round(self.fingers * self.finger_width / GRID) * GRID

    @property
    def drawn_length(self):
        """The length on the 5 nm grid."""
        return math.floor(self.length / GRID + 1e-6) * GRID


@dataclass(frozen=True)
class Resistor:
    width: float
    length: float                 # um per section
    sections: int

    @property
    def value(self):
        return self.sections * resistance(self.length, self.width)


NATIVE = "nfet_03v3_nvt"


# RESISTOR

def effective_width(width):
    return width - 0.056 - 0.0672 * max(0.69 - width, 0.0)


def resistance(length, width=0.35, sheet=SHEET):
    """Resistance of one xhigh_po section in ohm, heads included, without voltage or temperature terms."""
    if length < SHORTEST:
        raise ValueError(f"xhigh_po section of {length:g} um is below {SHORTEST:g} um")
    inner = effective_width(width)
    return 2 * HEAD / (inner + 1.41) + sheet * (length - 0.0592) / inner


def resistor_for(value, width=0.35, longest=LONGEST):
    """Equal series sections of xhigh_po that make the value, on the length grid."""
    if not value > 0:
        raise ValueError(f"resistance {value!r} is not positive")
    sections = max(1, math.ceil(value / resistance(longest, width)))
    inner = effective_width(width)
    share = value / sections - 2 * HEAD / (inner + 1.41)
    length = round((share * inner / SHEET + 0.0592) / GRID) * GRID
    return Resistor(width, length, sections)


# PFET DIODE

@functools.lru_cache(maxsize=None)
def diode_drain(corner, diode, vdd=VDD):
    """Drain voltage of a follower loaded by a pfet diode, as a function of its current.

    The diode's own curve (V_DS equal to V_SG) is read from the table on a 5 mV
    grid and interpolated in the logarithm of the current.
    """
    table = tables.load(diode.model, diode.length, corner)
    low, high = table.axes[1][0], table.axes[1][-1]
    width = diode.fingers * diode.finger_width
    gates = np.arange(low, high + 1e-9, 0.005)
    currents = np.log([width * table("id_per_um", v, v) for v in gates])
    if np.any(np.diff(currents) <= 0):
        raise OutOfTable(f"{diode.model} L={diode.length:g} at {corner}: the diode curve does not rise")

    def drain(current):
        if not current > 0 or not currents[0] <= math.log(current) <= currents[-1]:
            raise OutOfTable(f"{diode.model} diode at {current:g} A, {corner}: V_SG outside "
                             f"{low:g} V to {high:g} V")
        return vdd - float(np.interp(math.log(current), currents, gates))

    return drain


# BIAS

@dataclass
class BiasSizing:
    taps: list
    reference_tap: float
    vref: float
    string: list                  # (upper node, lower node, Resistor), from vdd down
    follower: Fet
    resistor: Resistor
    diode: Fet                    # reference pfet diode, one mirror unit
    mirror: Fet                   # pfet unit, repeated for each copy
    sink: Fet                     # nfet unit of the ibp mirror, repeated
    line: dict                    # the segments' JB and JL sizes (lineform.CELL keys)
    units: dict                   # pfet copy fingers per output, and the sunk copies into ibp and jbg
    sink_fingers: tuple           # ibp mirror: diode fingers, copy fingers
    reference: float              # A in the reference follower
    string_current: float
    predicted: dict = field(default_factory=dict)


CURRENTS = {"ibn": 100e-9, "ibp": 20e-9, "icm": 75e-9, "jb": lineform.LINE_BIAS}
SOURCED = ("ibn", "icm")
LINE_KEYS = ("source_w", "source_l", "source_count", "sink_w", "sink_l")
MIRROR = Fet("pfet_01v8_lvt", 1, 1.0, 4.0)
SINK = Fet("nfet_01v8_lvt", 1, 1.0, 4.0)
REFERENCE = 25e-9                 # A, the reference follower's current and the mirror unit
EXACT = 0.01                      # relative, a copy ratio of whole fingers
SOURCE_STEPS = (0.0, 0.01, -0.01, 0.02, -0.02, 0.03, -0.03)   # V, tried on the reference follower's source
TAP_CLEARANCE = 0.005             # V between the reference tap and a control tap


def check_legal(*devices):
    """Every size must be one that ngspice takes at every corner, from the legal-size scan."""
    for device in devices:
        if not tables.legal(device.model, device.finger_width, device.fingers, device.length):
            raise ValueError(f"{device.model} {device.fingers} x {device.finger_width:g}/{device.length:g} "
                             f"is refused by the models at some corner")


def _fingers(ratio, most=16):
    count = round(ratio)
    if count < 1 or count > most or abs(count / ratio - 1) > EXACT:
        raise ValueError(f"copy ratio {ratio:.3f} is not a whole number of fingers up to {most}")
    return count


def sink_ratio(current, unit, most=8):
    """pfet fingers into the ibp diode, diode fingers and copy fingers, least current first."""
    for feed in range(1, most + 1):
        for diode in range(1, most + 1):
            for copy in range(1, most + 1):
                if abs(feed * unit * copy / diode / current - 1) <= EXACT:
                    return feed, diode, copy
    raise ValueError(f"no finger ratio up to {most} gives {current:g} A from {unit:g} A units")


def size_bias(taps, currents=None, reference=REFERENCE, reference_source=0.2, string_current=0.15e-6,
              vref=0.70, follower_size=None, resistor_width=0.35, mirror=MIRROR, sink=SINK, line=None,
              corner=TYPICAL):
    """Reference string, reference follower and mirrors of vga_bias.

    The reference follower runs at reference_source volts on its resistor,
    which keeps the follower's V_GS spread over corners small against it.
    Every current is a whole number of mirror fingers of the reference. The
    segments' JB copies its diode, a stack like JB's, which a sunk copy
    feeds, and JL copies its diodes, which one more JB copy feeds.
    """
    currents = {**CURRENTS, **(currents or {})}
    unknown = set(currents) - set(CURRENTS)
    if unknown:
        raise ValueError(f"unknown bias currents {sorted(unknown)}; known: {sorted(CURRENTS)}")
    taps = [float(t) for t in taps]
    for tap in taps:
        if not 0 < tap <= 0.6:
            raise ValueError(f"tap {tap!r} V is outside 0 V to 0.6 V")
    if len(set(taps)) != len(taps):
        raise ValueError(f"taps {taps} repeat")
    if not 0.6 < vref < VDD:
        raise ValueError(f"vref {vref!r} V")

    device = follower_size or Fet(NATIVE, 1, FINGER, 0.905)
    check_legal(device, mirror, sink)
    line = {key: (line or lineform.CELL)[key] for key in LINE_KEYS}
    diode = mirror
    drain = diode_drain(corner, diode)

    # The string holds the reference tap between the control taps, so where it
    # falls on one the follower's resistor is stepped until it clears them.
    for step in SOURCE_STEPS:
        resistor = resistor_for((reference_source + step) / reference, resistor_width)
        reference_tap = follower.gate_for(reference, resistor.value, corner, device.width, device.length, drain)
        reference_tap = round(reference_tap / 0.001) * 0.001
        if all(abs(reference_tap - t) >= TAP_CLEARANCE for t in taps):
            break
    else:
        raise ValueError(f"the reference tap falls within {TAP_CLEARANCE * 1e3:g} mV of a control tap for every "
                         f"reference source from {reference_source + min(SOURCE_STEPS):g} V to "
                         f"{reference_source + max(SOURCE_STEPS):g} V")

    units = {name: _fingers(currents[name] / reference) for name in SOURCED}
    feed, diode_fingers, copy = sink_ratio(currents["ibp"], reference)
    units["ibp"] = feed
    units["jb"] = _fingers(currents["jb"] / (feed * reference / diode_fingers))

    nodes = [("vdd", VDD), ("vref", vref)]
    nodes += sorted([(f"t{k}", t) for k, t in enumerate(taps, 1)] + [("tref", reference_tap)],
                    key=lambda node: -node[1])
    nodes.append(("vss", 0.0))
    string = []
    for (upper, high), (lower, low) in zip(nodes, nodes[1:]):
        string.append((upper, lower, resistor_for((high - low) / string_current, resistor_width)))

    sizing = BiasSizing(taps, reference_tap, vref, string, device, resistor, diode, mirror, sink, line,
                        units, (diode_fingers, copy), reference, string_current)
    sizing.predicted = {name: units[name] * reference for name in SOURCED}
    sizing.predicted["ibp"] = feed * reference * copy / diode_fingers
    sizing.predicted["jb"] = feed * reference * units["jb"] / diode_fingers
    return sizing


def string_voltages(sizing, vdd=VDD):
    """Node voltages of the string from the resistor model, vdd down to vss."""
    total = sum(r.value for _, _, r in sizing.string)
    voltages = {"vdd": vdd}
    level = vdd
    for _, lower, resistor in sizing.string:
        level -= vdd * resistor.value / total
        voltages[lower] = level
    return voltages
