import functools
import io
import math
from dataclasses import dataclass

import numpy as np

from hyadb import matching
from hyadb.headroom import corner_setup
from hyadb.ngspice import run
from hyadb.templating import render

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"

# Knee spread of one line, FA against FB, in V um over the root of one native's
# gate area: the root mean square of 40 samples of six lines at tt
# (doc/studies/generator_form.py, seed 1), 1.52 mV at 32/0.905 and 3.08 mV at
# 8/0.905. The threshold column of our nvt mismatch table gives 1.8 times more.
KNEE_COEFFICIENT = 8.2e-3
# The worst of 40 samples over six segments and both signs is near 3 sigma
# (design review Z2), not the 2.2 sigma of one signed figure.
SAMPLES_SIGMA = 3.0
KT_Q = 8.617e-5               # V/K
SLOPE_FACTOR = 1.35           # n of the natives in weak inversion, body at vss
ROOM = 300.15                 # K, tt


@dataclass(frozen=True)
class Line:
    native_w: float           # um, FA and FB each
    native_l: float
    finger_w: float           # um, one pfet finger of the slope mirror
    finger_l: float
    bias: float               # A, JB into FB's drain
    bias_sigma_pct: float     # one sigma of JB against its reference


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


def knee_sigma_v(line):
    """One sigma of a line's knee from FA against FB, in V."""
    area = _positive("native_w", line.native_w) * _positive("native_l", line.native_l)
    return KNEE_COEFFICIENT / math.sqrt(area)


def native_slope_v(kelvin=ROOM):
    """n U_T of the natives: the V_GS step for a relative change of their current."""
    return SLOPE_FACTOR * KT_Q * _positive("kelvin", kelvin)


def bias_knee_v(line, kelvin=ROOM):
    """One sigma of the knee from JB: FB's V_GS moves by n U_T times JB's relative error."""
    error = float(line.bias_sigma_pct)
    if not math.isfinite(error) or error < 0:
        raise ValueError(f"bias_sigma_pct must be a finite percentage of at least 0, not {line.bias_sigma_pct!r}")
    return native_slope_v(kelvin) * error / 100


def lifted_voltage(law, slope, number, point):
    """vctrl above segment number's knee at point (in the law's units, slope in A/V)."""
    above = (point - law.offsets[number]) / _positive("slope", slope)
    if not above > 0:
        raise ValueError(f"segment {number + 1} is below its knee at {point:g}")
    return above


def segment_terms(line, law, slope, number, point, winner, tail, corner="tt"):
    """Relative sigma in percent of segment number's output at point: knee, slope mirror and tail copy.

    The knee's offset is divided by vctrl above the knee, so it falls along the
    segment. The slope mirror is p output fingers on q diode fingers at the
    line's current per finger. The tail copy is the core's tail units against
    the winning WTA input device, which share its size: tail is (W, L, units).
    """
    p, q = law.ratios[number]
    above = lifted_voltage(law, slope, number, point)
    knee = math.hypot(knee_sigma_v(line), bias_knee_v(line))
    line_current = point - law.offsets[number]
    return {
        "knee": 100 * knee / above,
        "slope": matching.ratio_sigma_pct(PFET, line.finger_w, line.finger_l, line_current / q, p, q, corner),
        "tail": matching.ratio_sigma_pct(NFET, tail[0], tail[1], winner, tail[2], 1, corner),
    }


def spread_pct(terms):
    return math.sqrt(sum(value * value for value in terms.values()))


def worst_of_samples_db(line, law, slope, winners, tail, corner="tt"):
    """Mismatch term of lin_err on the worst of 40 samples, and the segment it comes from.

    Every segment is judged at its first point, where its knee's offset is
    lifted most, and the largest spread is held at SAMPLES_SIGMA.
    """
    worst, where = 0.0, None
    for number in range(len(law.ratios)):
        start = law.breakpoints[number]
        terms = segment_terms(line, law, slope, number, start, winners[number], tail, corner)
        db = SAMPLES_SIGMA * 20 * math.log10(1 + spread_pct(terms) / 100)
        if db > worst:
            worst, where = db, number
    return worst, where


def gain_sigma_db(line, law, slope, point, winner, gain_slope, tail, corner="tt"):
    """One sigma of the gain at point over mismatch, gain_slope being d(gain in dB) / d(ln I_T)."""
    below = [k for k in range(len(law.ratios)) if law.breakpoints[k] <= point]
    if not below:
        raise ValueError(f"{point:g} lies below the law's first breakpoint")
    terms = segment_terms(line, law, slope, below[-1], point, winner, tail, corner)
    return _positive("gain_slope", gain_slope) * math.log1p(spread_pct(terms) / 100), terms


def area_for_knee(target_v, coefficient=KNEE_COEFFICIENT):
    """Gate area in um2 of each native that puts the pair's knee sigma at target_v."""
    return (coefficient / _positive("target_v", target_v)) ** 2


# SIGMA TARGETS

def spread_for(db, samples_sigma=SAMPLES_SIGMA):
    """One sigma of a segment's current, in percent, that gives db on the worst of 40 samples."""
    return 100 * (10 ** (_positive("db", db) / samples_sigma / 20) - 1)


def targets(mismatch_db, first_point_v, tail_pct):
    """Sigma target of every term of a line at its first point, in its own unit.

    The tail copy belongs to the WTA and the core and is taken as it is. What
    is left of the spread is shared equally in quadrature by the natives'
    knee, JB's knee and the slope mirror. The knee targets are in V, JB's in
    percent of JB, the slope mirror's in percent.
    """
    total = spread_for(mismatch_db)
    tail = float(tail_pct)
    if not 0 <= tail < total:
        raise ValueError(f"the tail copy's {tail:g}% leaves nothing of the {total:.2f}% spread")
    share = math.sqrt(total ** 2 - tail ** 2) / math.sqrt(3)
    knee = share / 100 * _positive("first_point_v", first_point_v)
    return {"total_pct": total, "share_pct": share, "knee_v": knee,
            "bias_pct": 100 * knee / native_slope_v(), "slope_pct": share}


def stack_for(target_pct, current, width=1.0, length=8.0, most=16):
    """Fewest series devices of a pfet mirror pair (W, L each) whose copy sigma meets target_pct at current."""
    for count in range(1, most + 1):
        sigma = matching.pair_sigma_pct(PFET, width, length * count, current)
        if sigma <= target_pct:
            return count, sigma
    raise ValueError(f"no stack of up to {most} pfet {width:g}/{length:g} copies {current:g} A within {target_pct:g}%")


# LINE CELL
# Sizes in um of one segment's line, its flipped follower and its slope
# mirror fingers. The segment template takes these with the finger counts.

CELL = dict(native_w=32.0, native_l=0.905, native_nf=8, res_w=0.35, res_l=55.0, res_sections=4,
            shunt_w=2.0, shunt_l=4.0, shift_w=1.0, shift_l=8.0, source_w=2.0, source_l=8.0, source_count=8,
            sink_w=1.0, sink_l=8.0, p_w=8.0, p_l=8.0)
LINE_BIAS = 20e-9             # A, JB into FB's drain
SHIFT_DIODES = 2              # JL diodes in the bias cell, so JL carries JB / 2
NATIVE_FINGERS = 8            # fingers of FA and of FB
NATIVE_FINGER_WIDTHS = (4.0, 5.0, 6.0, 8.0)   # um, finger widths of the legal-size scan

# One unit segment (1/1) per tap, vctrl ramped. A dc sweep under the kit's
# start-up solves each point afresh and lands on false solutions, so vctrl
# is ramped instead.
TAPS = (0.10, 0.40)           # V
RAMP = 60e-3                  # s
RAMP_TOP = 0.65               # V
RAMP_STEPS = 650
READ = (0.05, 0.10)           # V above the tap, where the knee and slope are read


def stack_rows(name, drain, gate, source, body, model, width, length, count):
    """count devices of W/L in series, drain side first."""
    nodes = [drain] + [f"{name}_{k}" for k in range(1, count)] + [source]
    return [f"X{name}_{k} {nodes[k]} {gate} {nodes[k + 1]} {body} sky130_fd_pr__{model} W={width:g} L={length:g} nf=1"
            for k in range(count)]


def bias_rows(cell, current):
    """JB's diode on an ideal reference of current and the copy that feeds the JL diodes (characterisation only)."""
    source = (cell["source_w"], cell["source_l"], cell["source_count"])
    rows = [f"IREF jbg 0 {current:g}", *stack_rows("PBD", "jbg", "jbg", "vdd", "vdd", "pfet_01v8_lvt", *source),
            *stack_rows("PBC", "jlg", "jbg", "vdd", "vdd", "pfet_01v8_lvt", *source)]
    for k in range(SHIFT_DIODES):
        rows += stack_rows(f"NLD{k}", "jlg", "jlg", "0", "0", "nfet_01v8_lvt", cell["sink_w"], cell["sink_l"], 1)
    return rows


def characterisation_deck(cell, corner, scale, node, taps=TAPS, fingers=1):
    """Unit segments of cell at taps, fingers outputs on as many diode fingers, outputs held at node, JB at scale
    times its tt value."""
    models, vdd = corner_setup(corner)
    unit = render("vga_seg.spice.j2", seg={**cell, "diode_count": fingers, "out_count": fingers},
                  name="vga_line_unit")
    rows = ["* line cell characterisation", *models, unit, f"VDD vdd 0 {vdd:g}",
            f"VC vctrl 0 pwl(0 0 {RAMP:g} {RAMP_TOP:g})", *bias_rows(cell, LINE_BIAS * scale)]
    for k, tap in enumerate(taps, 1):
        rows += [f"VT{k} t{k} 0 {tap:.6f}", f"VO{k} o{k} 0 {node:g}", f"XL{k} vdd 0 vctrl t{k} jbg jlg o{k} vga_line_unit"]
    vectors = []
    for k in range(1, len(taps) + 1):
        vectors += [f"i(vo{k})", f"v(xl{k}.x)-v(xl{k}.a)", f"v(xl{k}.y)", f"v(xl{k}.x)"]
    rows += [".option abstol=1e-15", ".control", "set wr_singlescale", f"tran {RAMP / RAMP_STEPS:g} {RAMP:g}",
             "linearize", "wrdata line.txt v(vctrl) " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(rows)


@dataclass(frozen=True)
class Curve:
    """A unit segment's output against vctrl less its tap, at one corner, for each characterised tap."""
    corner: str
    taps: tuple               # V
    gates: tuple              # vctrl, V
    currents: tuple           # per tap, A
    follower_vds: tuple       # per tap, FA's V_DS
    tap_drains: tuple         # per tap, FB's drain
    diodes: tuple             # per tap, FA's drain on its one diode finger

    def current(self, above, tap_index=None):
        """Output at vctrl less the tap of above, in A, from the lowest tap whose ramp reaches it."""
        if tap_index is None:
            tap_index = 0 if np.min(above) >= -self.taps[0] else len(self.taps) - 1
        gates = np.asarray(self.gates)
        return np.interp(np.asarray(above, dtype=float) + self.taps[tap_index], gates,
                         np.asarray(self.currents[tap_index]), left=0.0)

    def knee_and_slope(self, tap_index=0, read=READ):
        """Knee (V above the tap, where the line through the read points crosses zero) and slope (A/V)."""
        low, high = (float(self.current(above, tap_index)) for above in read)
        slope = (high - low) / (read[1] - read[0])
        if not slope > 0:
            raise ValueError(f"{self.corner}: the line at tap {self.taps[tap_index]:g} V does not rise between "
                             f"{read[0]:g} V and {read[1]:g} V above it")
        return read[0] - low / slope, slope

    def _first(self, current, tap_index=0):
        currents = np.asarray(self.currents[tap_index])
        if not currents.max() >= current:
            raise ValueError(f"{self.corner}: the line at tap {self.taps[tap_index]:g} V never reaches {current:g} A")
        return int(np.argmax(currents >= current))

    def follower_drop(self, gate, current, fingers=1):
        """FA's V_DS at vctrl gate while its line carries current into fingers diode fingers.

        FA's V_GS is read where the lowest characterised line carries current,
        and the diode's drop where it carries current / fingers on its one
        finger. FA's source sits higher in the segment than in the
        characterisation, so its V_GS, lifted by the body effect, is
        underestimated and the figure is a floor.
        """
        index = self._first(current)
        gate_source = self.gates[index] - (self.diodes[0][index] - self.follower_vds[0][index])
        drain = self.diodes[0][self._first(current / fingers)]
        return float(drain - (gate - gate_source))


def read_curve(text, corner, taps=TAPS):
    """The characterisation's printout; a short, ragged or garbled file fails."""
    try:
        table = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{corner}: garbled line characterisation ({error})") from None
    count = len(taps)
    columns = 2 + 4 * count
    if table.shape[1] != columns or table.shape[0] < RAMP_STEPS // 2:
        raise ValueError(f"{corner}: line characterisation has {table.shape[1]} columns and {table.shape[0]} rows, "
                         f"expected {columns} columns and at least {RAMP_STEPS // 2} rows")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{corner}: line characterisation holds a value that is not a number")
    gates = values[:, 0]
    columns = [tuple(tuple(values[:, column + 4 * k]) for k in range(count)) for column in range(1, 5)]
    return Curve(corner, tuple(taps), tuple(gates), *columns)


@functools.lru_cache(maxsize=64)
def _characterised(items, corner, scale, node, taps, fingers):
    cell = dict(items)
    _, files = run(characterisation_deck(cell, corner, scale, node, taps, fingers), timeout=600,
                   outputs=("line.txt",))
    return read_curve(files["line.txt"], corner, taps)


def characterise(cell, corner, scale=1.0, node=0.45, taps=TAPS, fingers=1):
    """Curves of cell's unit segment at taps and a corner, JB at scale times its tt value, output held at node."""
    taps = tuple(round(float(tap), 6) for tap in taps)
    if not taps or any(not 0 <= tap < RAMP_TOP for tap in taps) or list(taps) != sorted(set(taps)):
        raise ValueError(f"taps must rise from 0 V and stay below {RAMP_TOP:g} V, not {taps}")
    return _characterised(tuple(sorted(cell.items())), corner, round(float(scale), 4), round(float(node), 4), taps,
                          int(fingers))


def native_width(area, length=None):
    """Native width of NATIVE_FINGERS fingers, each of a scanned width, that gives at least area um2 of gate."""
    length = CELL["native_l"] if length is None else length
    for finger in NATIVE_FINGER_WIDTHS:
        if NATIVE_FINGERS * finger * length >= _positive("area", area) - 1e-9:
            return NATIVE_FINGERS * finger, NATIVE_FINGERS
    raise ValueError(f"natives of {area:.0f} um2 are wider than {NATIVE_FINGERS} fingers of "
                     f"{NATIVE_FINGER_WIDTHS[-1]:g} um")
