import math
from dataclasses import dataclass

from hyadb import matching, sizing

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


def segment_terms(line, law, slope, number, point, winner, corner="tt"):
    """Relative sigma in percent of segment number's output at point: knee, slope mirror and tail copy.

    The knee's offset is divided by vctrl above the knee, so it falls along the
    segment. The slope mirror is p output fingers on q diode fingers at the
    line's current per finger. The tail copy is the four core tail units
    against the winning WTA input device, which share its size.
    """
    p, q = law.ratios[number]
    above = lifted_voltage(law, slope, number, point)
    knee = math.hypot(knee_sigma_v(line), bias_knee_v(line))
    line_current = point - law.offsets[number]
    return {
        "knee": 100 * knee / above,
        "slope": matching.ratio_sigma_pct(PFET, line.finger_w, line.finger_l, line_current / q, p, q, corner),
        "tail": matching.ratio_sigma_pct(NFET, sizing.WTA["in_w"], sizing.WTA["in_l"], winner, sizing.TAIL_UNITS, 1,
                                         corner),
    }


def spread_pct(terms):
    return math.sqrt(sum(value * value for value in terms.values()))


def worst_of_samples_db(line, law, slope, winners, corner="tt"):
    """Mismatch term of lin_err on the worst of 40 samples, and the segment it comes from.

    Every segment is judged at its first point, where its knee's offset is
    lifted most, and the largest spread is held at SAMPLES_SIGMA.
    """
    worst, where = 0.0, None
    for number in range(len(law.ratios)):
        start = law.breakpoints[number]
        terms = segment_terms(line, law, slope, number, start, winners[number], corner)
        db = SAMPLES_SIGMA * 20 * math.log10(1 + spread_pct(terms) / 100)
        if db > worst:
            worst, where = db, number
    return worst, where


def gain_sigma_db(line, law, slope, point, winner, gain_slope, corner="tt"):
    """One sigma of the gain at point over mismatch, gain_slope being d(gain in dB) / d(ln I_T)."""
    below = [k for k in range(len(law.ratios)) if law.breakpoints[k] <= point]
    if not below:
        raise ValueError(f"{point:g} lies below the law's first breakpoint")
    terms = segment_terms(line, law, slope, below[-1], point, winner, corner)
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
