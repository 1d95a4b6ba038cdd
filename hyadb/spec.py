import math
from dataclasses import dataclass
from pathlib import Path

from hyadb.pwl import peak_error_db
from hyadb.rules import read_toml

GENERATOR_EXTRA_DB = 10  # the generator spans about this much more than the block
VDD_V = 1.2  # the device tables are extracted at this supply only
SUM_TOLERANCE = 1e-9  # relative, so that 0.5 + 0.3 + 0.3 + 0.9 still meets 2


# DESIGN SPACE
# What Hyadb sizes. An input outside is refused with the reason that bounds it.

@dataclass(frozen=True)
class Bound:
    least: float
    most: float
    low: str                      # what fails below least
    high: str                     # what fails above most


SPACE = {
    "gain.range_db": Bound(
        25, 33,
        "the bottom segment must then carry the smallest winner at the span bottom, and its line's tap falls "
        "under the bias string's lowest tap of 0.02 V (0.013 V at 22 dB)",
        "the knee's share of the mismatch term asks for natives towards and past the eight 8 um fingers that a "
        "segment is drawn with (before this space was stated, 35 dB did not settle and 40 dB asked 130 um2)"),
    "gain.segments": Bound(
        5, 7,
        "four segments over a generator of 35 dB or more leave a ripple of 0.54 dB or more, above the 0.5 dB "
        "that the default split gives it, and the sizing has not been run with fewer",
        "the finger ratios of eight or more segments, quantized to 8 fingers, put two neighbouring taps out of "
        "order (0.050 V and 0.045 V at 30 dB)"),
    "gain.lin_err_db": Bound(
        1.5, 3,
        "the sizing does not tighten the law below its ripple share, and the default law gives 1.15 dB at "
        "ss_cold on the schematic before mismatch",
        "the mismatch share then lets the knee's sigma pass the tail copy's, where the sizing stops shrinking "
        "the natives, so a looser limit buys nothing"),
    "output.load_pf": Bound(
        1, 2,
        "the node's own capacitance, which the sizing takes as 0.15 pF, is then a larger share of the pole, "
        "and the grid has sized down to 1 pF only",
        "the load resistors shrink with the load for the same bandwidth, and the mid-span gain with them, where "
        "the default leaves the thd row no margin (7.1 dB at ff_hot against +7 dB)"),
    "output.bandwidth_min_khz": Bound(
        10, 20,
        "the load resistors pass twice the default's length, and at 10 kHz into 1 pF ngspice already voids "
        "the line characterisation in an xhigh_po body",
        "the load resistors shrink for it, and the mid-span gain with them, where the default leaves the thd row "
        "no margin (7.1 dB at ff_hot against +7 dB)"),
    "output.common_mode_v": Bound(
        0.70, 0.70,
        "the tables, the pair's V_DS margin at ff_hot and the CMFB are sized at 0.70 V only",
        "the tables, the pair's V_DS margin at ff_hot and the CMFB are sized at 0.70 V only"),
}
COUNTS = range(int(SPACE["gain.segments"].least), int(SPACE["gain.segments"].most) + 1)  # what "auto" may pick


# DESIGN INPUT

@dataclass(frozen=True)
class ErrorSplit:
    ripple_db: float
    compression_db: float
    corner_copy_db: float
    mismatch_db: float

    @property
    def total_db(self):
        return math.fsum((self.ripple_db, self.compression_db, self.corner_copy_db, self.mismatch_db))


@dataclass(frozen=True)
class Gain:
    range_db: float
    segments: int
    auto_segments: bool  # True when the count was picked from the ripple term
    lin_err_db: float
    lin_err_split: ErrorSplit

    @property
    def generator_range_db(self):
        return self.range_db + GENERATOR_EXTRA_DB

    @property
    def ripple_db(self):
        return ripple_db(self.range_db, self.segments)


@dataclass(frozen=True)
class Supply:
    vdd_v: float
    budget_ua: float
    worst_corner_ua: float


@dataclass(frozen=True)
class Output:
    load_pf: float
    common_mode_v: float
    bandwidth_min_khz: float


@dataclass(frozen=True)
class AreaSplit:
    core_um2: float
    bias_um2: float
    segments_um2: float
    wta_um2: float

    @property
    def total_um2(self):
        return math.fsum((self.core_um2, self.bias_um2, self.segments_um2, self.wta_um2))


@dataclass(frozen=True)
class Area:
    limit_um2: float
    split: AreaSplit


@dataclass(frozen=True)
class Spec:
    source: str
    gain: Gain
    supply: Supply
    output: Output
    area: Area


# GAIN LAW

def ripple_db(range_db, segments):
    """Ripple about the least-squares line of the block, for equidistant chords.

    Equation 2.14 of the thesis "A CMOS Automatic Gain Control design based on
    Piece-wise Linear circuits", section 2.2, gives the one-sided peak error of
    the generator, which spans GENERATOR_EXTRA_DB more than the block. The
    least-squares line halves it.
    """
    return peak_error_db(range_db + GENERATOR_EXTRA_DB, segments) / 2


def smallest_count(range_db, ripple_limit_db):
    """The fewest segments from COUNTS whose ripple fits ripple_limit_db, or None."""
    for segments in COUNTS:
        if ripple_db(range_db, segments) <= ripple_limit_db:
            return segments
    return None


def auto_choice(gain):
    """The line that reports the count that "auto" took."""
    return (f'gain.segments = "auto" takes {gain.segments}, the fewest from {COUNTS[0]} to {COUNTS[-1]} whose ripple of '
            f"{gain.ripple_db:.3f} dB meets gain.lin_err_split.ripple_db of {gain.lin_err_split.ripple_db:g} dB")


# READER

def _shown(value):
    """A value as it was written in TOML, for messages."""
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value)


class _Table:
    def __init__(self, value, name, keys, source):
        self.name, self.source = name, source
        if not isinstance(value, dict):
            raise ValueError(f"{source}: {name or 'the design input'} must be a table, got {_shown(value)}")
        unknown = sorted(set(value) - set(keys))
        if unknown:
            raise ValueError(f"{source}: {self.key(unknown[0])} is not a known key"
                             f" (expected {', '.join(keys)})")
        self.values = value

    def key(self, key):
        return f"{self.name}.{key}" if self.name else key

    def fail(self, key, message):
        raise ValueError(f"{self.source}: {self.key(key)} {message}")

    def take(self, key):
        if key not in self.values:
            self.fail(key, "is missing")
        return self.values[key]

    def table(self, key, keys):
        return _Table(self.take(key), self.key(key), keys, self.source)

    def number(self, key, least=None, most=None, above=None, unit=""):
        value = self.take(key)
        bound = SPACE.get(self.key(key))
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"must be a number, got {_shown(value)}")
        if not math.isfinite(value):
            self.fail(key, f"must be finite, got {value!r}")
        unit = f" {unit}" if unit else ""
        if above is not None and value <= above:
            self.fail(key, f"must be above {above}{unit}, got {value}")
        if (least is not None and value < least) or (most is not None and value > most):
            if least is None:
                bounds = f"at most {most}"
            elif most is None:
                bounds = f"at least {least}"
            else:
                bounds = f"from {least} to {most}"
            self.fail(key, f"must be {bounds}{unit}, got {value}")
        if bound and not bound.least <= value <= bound.most:
            self.fail(key, space_message(bound, value, unit.strip()))
        return float(value)


def space_message(bound, value, unit=""):
    """Refusal of a value outside the design space: where the space ends, and why."""
    unit = f" {unit}" if unit else ""
    shown = f"{bound.least:g}{unit}" if bound.least == bound.most else f"from {bound.least:g} to {bound.most:g}{unit}"
    reason = bound.low if value < bound.least else bound.high
    return f"of {value:g}{unit} is outside the design space ({shown}): {reason}"


def _segments(table):
    value = table.take("segments")
    if value == "auto":
        return None
    if isinstance(value, bool) or not isinstance(value, int):
        table.fail("segments", f'must be a whole number or "auto", got {_shown(value)}')
    if value not in COUNTS:
        table.fail("segments", space_message(SPACE[table.key("segments")], value))
    return value


def _within(total, limit):
    return total <= limit * (1 + SUM_TOLERANCE)


def parse(mapping, source):
    """The design input from a mapping as tomllib reads it; source names it in messages."""
    top = _Table(mapping, "", ("gain", "supply", "output", "area"), source)

    # GAIN
    gain = top.table("gain", ("range_db", "segments", "lin_err_db", "lin_err_split"))
    range_db = gain.number("range_db", 10, 60, unit="dB")
    requested = _segments(gain)
    lin_err_db = gain.number("lin_err_db", 0.1, 6, unit="dB")
    terms = gain.table("lin_err_split", ("ripple_db", "compression_db", "corner_copy_db", "mismatch_db"))
    split = ErrorSplit(**{key: terms.number(key, least=0, unit="dB") for key in
                          ("ripple_db", "compression_db", "corner_copy_db", "mismatch_db")})
    if not _within(split.total_db, lin_err_db):
        gain.fail("lin_err_split", f"adds up to {split.total_db:g} dB, above {gain.key('lin_err_db')}"
                                   f" of {lin_err_db:g} dB")

    # SUPPLY
    supply = top.table("supply", ("vdd_v", "budget_ua", "worst_corner_ua"))
    vdd_v = supply.number("vdd_v", unit="V")
    if not math.isclose(vdd_v, VDD_V, rel_tol=0, abs_tol=1e-9):
        supply.fail("vdd_v", f"must be {VDD_V} V, because the device tables are extracted at {VDD_V} V"
                             f" only, got {vdd_v:g}")
    budget_ua = supply.number("budget_ua", 1, 100, unit="uA")
    worst_corner_ua = supply.number("worst_corner_ua", above=0, unit="uA")
    if worst_corner_ua > budget_ua:
        supply.fail("worst_corner_ua", f"must be at most {supply.key('budget_ua')} of {budget_ua:g} uA,"
                                       f" got {worst_corner_ua:g}")

    # OUTPUT
    output = top.table("output", ("load_pf", "common_mode_v", "bandwidth_min_khz"))
    load_pf = output.number("load_pf", 0.1, 20, unit="pF")
    common_mode_v = output.number("common_mode_v", 0.4, 0.9, unit="V")
    bandwidth_min_khz = output.number("bandwidth_min_khz", 1, 1000, unit="kHz")

    # AREA
    area = top.table("area", ("limit_um2", "split"))
    limit_um2 = area.number("limit_um2", above=0, unit="um2")
    cells = area.table("split", ("core_um2", "bias_um2", "segments_um2", "wta_um2"))
    area_split = AreaSplit(**{key: cells.number(key, least=0, unit="um2") for key in
                              ("core_um2", "bias_um2", "segments_um2", "wta_um2")})
    if not _within(area_split.total_um2, limit_um2):
        area.fail("split", f"adds up to {area_split.total_um2:g} um2, above {area.key('limit_um2')}"
                           f" of {limit_um2:g} um2")

    # SEGMENT COUNT AGAINST THE RIPPLE TERM
    ripple_key = terms.key("ripple_db")
    generator_db = range_db + GENERATOR_EXTRA_DB
    if requested is None:
        segments = smallest_count(range_db, split.ripple_db)
        if segments is None:
            raise ValueError(
                f"{source}: {ripple_key} of {split.ripple_db:g} dB cannot be met with up to {COUNTS[-1]}"
                f" segments over a {generator_db:g} dB generator ({COUNTS[-1]} segments give"
                f" {ripple_db(range_db, COUNTS[-1]):.3f} dB)")
    else:
        segments = requested
        if ripple_db(range_db, segments) > split.ripple_db:
            raise ValueError(
                f"{source}: {ripple_key} of {split.ripple_db:g} dB cannot be met with {segments}"
                f" segments over a {generator_db:g} dB generator, which give"
                f" {ripple_db(range_db, segments):.3f} dB")

    return Spec(
        source=str(source),
        gain=Gain(range_db, segments, requested is None, lin_err_db, split),
        supply=Supply(vdd_v, budget_ua, worst_corner_ua),
        output=Output(load_pf, common_mode_v, bandwidth_min_khz),
        area=Area(limit_um2, area_split),
    )


def load(path):
    path = Path(path)
    return parse(read_toml(path), path)
