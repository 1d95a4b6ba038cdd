import functools
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from hyadb import follower, lineform, tables
from hyadb.rules import GRID
from hyadb.tables import OutOfTable

VDD = 1.2
TYPICAL = "tt"
WORST = "ss_cold"                 # corner that caps the span
MARGIN = 0.02                     # V, kept below the ss_cold span top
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
DIODE = Fet("pfet_01v8_lvt", 2, 1.0, 8.0)             # the segment's offset diode POM
MASTER = Fet("nfet_01v8_lvt", 1, 2.0, 4.0)
CASCODE = Fet("nfet_01v8_lvt", 1, 4.0, 2.0)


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
def diode_drain(corner, diode=DIODE, vdd=VDD):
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


# CONTROL CONVERTER

@dataclass
class ControlSizing:
    follower: Fet
    resistor: Resistor
    diode: Fet
    master: Fet
    cascode: Fet
    span: tuple
    span_top: float
    corner: str
    offsets: list = field(default_factory=list)
    taps: list = field(default_factory=list)

    @property
    def resistance(self):
        return self.resistor.value

    def drain(self, corner=None):
        return diode_drain(corner or self.corner, self.diode)

    def current(self, v, corner=None):
        corner = corner or self.corner
        return follower.current(v, self.resistance, corner, self.follower.width, self.follower.length,
                                self.drain(corner))

    def tap_for(self, current, corner=None):
        corner = corner or self.corner
        return follower.gate_for(current, self.resistance, corner, self.follower.width, self.follower.length,
                                 self.drain(corner))

    @property
    def i_a(self):
        return self.current(self.span[0]), self.current(self.span[1])


def spread_offsets(sizing, count):
    """Offsets equidistant in I_A across the span, the bottom one at the tap halfway to span_low."""
    low, high = sizing.i_a
    bottom = sizing.current(0.5 * sizing.span[0])
    return [bottom] + [low + k * (high - low) / count for k in range(1, count)]


RESISTANCES = [0.2e6 * 1.1 ** k for k in range(60)]    # ohm, search grid of R_c


def _root(function, grid):
    """First sign change of function along the grid, refined; points out of the table are skipped."""
    previous = None
    for point in grid:
        try:
            value = function(point)
        except OutOfTable:
            previous = None
            continue
        if previous is not None and (previous[1] > 0) != (value > 0):
            return brentq(function, previous[0], point, xtol=100.0)
        previous = (point, value)
    return None


def size_ctrl(span_low, span_high, i_a_low, i_a_high, corner=TYPICAL, offsets=None, count=6,
              diode=DIODE, master=MASTER, cascode=CASCODE, resistor_width=0.35, margin=MARGIN,
              lengths=None, fingers=(1, 2, 4)):
    """Follower, R_c and taps of vga_ctrl.

    The follower is drawn in 1 um fingers, the width of the tables, because
    narrower natives carry much less than the table per um. With the width and
    length fixed to the tabled set, R_c sets the rise of I_A across the span
    exactly, and the size whose I_A at span_low lands nearest i_a_low is kept.
    The span top at ss_cold less the margin must lie at or above span_high.
    """
    if not 0 <= span_low < span_high:
        raise ValueError(f"span {span_low!r} V to {span_high!r} V")
    if not 0 < i_a_low < i_a_high:
        raise ValueError(f"I_A {i_a_low!r} A to {i_a_high!r} A")
    drain = diode_drain(corner, diode)
    rise = i_a_high - i_a_low
    best = None
    for length in lengths or tables.device(NATIVE).lengths:
        for count_fingers in fingers:
            width = count_fingers * FINGER

            def excess(r):
                high = follower.current(span_high, r, corner, width, length, drain)
                return high - follower.current(span_low, r, corner, width, length, drain) - rise

            r = _root(excess, RESISTANCES)
            if r is None:
                continue
            low = follower.current(span_low, r, corner, width, length, drain)
            error = abs(low / i_a_low - 1)
            if best is None or error < best[0]:
                best = (error, Fet(NATIVE, count_fingers, FINGER, length), r)
    if best is None:
        raise OutOfTable(f"no tabled follower size reaches {i_a_low:g} A to {i_a_high:g} A over "
                         f"{span_low:g} V to {span_high:g} V at {corner} with the {diode.fingers} x "
                         f"{diode.finger_width:g}/{diode.length:g} diode")
    _, device, r = best
    resistor = resistor_for(r, resistor_width)

    top = follower.span_top(resistor.value, WORST, device.width, device.length, diode_drain(WORST, diode),
                            margin, reference=0.5 * (span_low + span_high))
    if span_high > top:
        raise ValueError(f"span top {span_high:g} V is above the {WORST} span top {top:.3f} V "
                         f"({margin * 1e3:g} mV margin)")
    check_legal(device, diode, master, cascode)
    sizing = ControlSizing(device, resistor, diode, master, cascode, (span_low, span_high), top, corner)
    sizing.offsets = list(offsets) if offsets is not None else spread_offsets(sizing, count)
    sizing.taps = [sizing.tap_for(current) for current in sizing.offsets]
    for tap in sizing.taps:
        if not 0 <= tap <= 0.6:
            raise ValueError(f"tap {tap:.3f} V is outside 0 V to 0.6 V")
    return sizing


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


CURRENTS = {"ibn": 100e-9, "ibp": 20e-9, "icm": 75e-9, "jb": 20e-9}
SOURCED = ("ibn", "icm")
LINE_KEYS = ("source_w", "source_l", "source_count", "sink_w", "sink_l")
MIRROR = Fet("pfet_01v8_lvt", 1, 1.0, 4.0)
SINK = Fet("nfet_01v8_lvt", 1, 1.0, 4.0)
EXACT = 0.01                      # relative, a copy ratio of whole fingers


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


def _sink_ratio(current, unit, most=8):
    """pfet fingers into the ibp diode, diode fingers and copy fingers, least current first."""
    for feed in range(1, most + 1):
        for diode in range(1, most + 1):
            for copy in range(1, most + 1):
                if abs(feed * unit * copy / diode / current - 1) <= EXACT:
                    return feed, diode, copy
    raise ValueError(f"no finger ratio up to {most} gives {current:g} A from {unit:g} A units")


def size_bias(taps, currents=None, reference=25e-9, reference_source=0.2, string_current=0.15e-6,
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
    resistor = resistor_for(reference_source / reference, resistor_width)
    diode = mirror
    drain = diode_drain(corner, diode)
    reference_tap = follower.gate_for(reference, resistor.value, corner, device.width, device.length, drain)
    reference_tap = round(reference_tap / 0.001) * 0.001
    if any(abs(reference_tap - t) < 0.005 for t in taps):
        raise ValueError(f"reference tap {reference_tap:.3f} V falls on a control tap")

    units = {name: _fingers(currents[name] / reference) for name in SOURCED}
    feed, diode_fingers, copy = _sink_ratio(currents["ibp"], reference)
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
