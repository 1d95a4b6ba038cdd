import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hyadb import benches, emit, headroom, pwl, sizing, spec
from hyadb.ngspice import run

LIMIT = 0.3                   # dB, simulated against analytic distance from a straight line
STEP = 0.002                  # V, vctrl step of the staircase
HOLD = 1e-3                   # s, each step of the staircase
EDGE = 1e-6                   # s, rise of every staircase edge
INPUT_LEVEL = 0.70            # V on inp and inn
IMON_LEVEL = 0.6              # V, imon held by the bench
SLOPE_BOUND = 10.0            # %, coarse bound on a slope fitted from imon
KNEE_BOUND = 2.5              # %, the line's knee goal at the first point
MODEL_BOUND = 0.5             # points, a segment's own fit against the sized generator's
LEAST_POINTS = 8              # staircase steps a segment must win to be fitted
COPY_GRID = 25                # winner currents of the copy model
OUTPUT = "transfer.txt"
NFET = "msky130_fd_pr__nfet_01v8_lvt"
WTA_INPUT = "xdut.xwta.xm1_{}"
DESIGN = Path(__file__).resolve().parent.parent / "designs" / "vga.toml"


@dataclass(frozen=True)
class Sweep:
    vctrl: np.ndarray         # V, one value per staircase step
    imon: np.ndarray          # A sunk at the imon pin
    inputs: np.ndarray        # A, each WTA input device, one row per segment


@dataclass(frozen=True)
class Difference:
    worst: float              # dB, largest |simulated - analytic| distance
    at: float                 # vctrl of the worst point
    simulated: np.ndarray     # dB, distance of each point from its own line
    analytic: np.ndarray


@dataclass(frozen=True)
class SegmentFit:
    slope: float              # A/V of the fitted output against vctrl
    knee: float               # V, vctrl where the fitted line crosses zero
    slope_error: float        # % against p/q S
    knee_error: float         # % of the segment's current at its first point
    points: int               # staircase steps in the fit


# DECK

def sweep_points(span, step=STEP):
    """The vctrl values of a staircase from the bottom of span in steps, as far as the top."""
    start, stop = (float(value) for value in span)
    if not (math.isfinite(start) and math.isfinite(stop)) or start >= stop:
        raise ValueError(f"span must rise, got {span!r}")
    if not step > 0:
        raise ValueError(f"step must be positive, got {step!r}")
    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    if count < 2:
        raise ValueError(f"a step of {step} V leaves one point in the span {span!r}")
    return start + step * np.arange(count)


def staircase(points, hold=HOLD):
    """PWL pairs that hold vctrl at every point for hold and rise to the next within EDGE."""
    pairs = [f"0 {points[0]:.6f}"]
    for k in range(1, len(points)):
        pairs += [f"{benches.seconds(k * hold)} {points[k - 1]:.6f}",
                  f"{benches.seconds(k * hold + EDGE)} {points[k]:.6f}"]
    return benches.lines(pairs)


def probes(segments):
    return ["v(vctrl)", "i(vimon)", *(f"@m.{WTA_INPUT.format(k)}.{NFET}[id]" for k in range(1, segments + 1))]


def deck(netlist, corner, span, segments, step=STEP, hold=HOLD):
    """vctrl stepped over span on the whole block, inp = inn and imon held, read at the end of every step."""
    models, vdd = headroom.corner_setup(corner)
    points = sweep_points(span, step)
    saved = " ".join(probes(segments))
    return "\n".join([
        "* vga transfer staircase",
        *models,
        netlist,
        f"VDD vdd 0 {vdd}",
        f"VCTRL vctrl 0 pwl({staircase(points, hold)})",
        f"VINP inp 0 {INPUT_LEVEL}",
        f"VINN inn 0 {INPUT_LEVEL}",
        f"VIMON imon 0 {IMON_LEVEL}",
        "Xdut vdd 0 inp inn outp outn vctrl imon vga",
        # A dc sweep under the kit's start-up solves every point afresh and can
        # land on a false solution, so vctrl steps in one transient instead.
        # Gear, because the trapezoidal rule rings on the long flat steps.
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        f"save {saved}",
        f"tran {benches.seconds(hold)} {benches.seconds(points.size * hold)}",
        "linearize",
        f"wrdata {OUTPUT} {saved}",
        ".endc",
        ".end",
    ])


def parse(text, span, segments, step=STEP, hold=HOLD):
    """The staircase from wrdata's columns: time and each probe, one row per hold from zero.

    Row k + 1 closes step k, where the next edge starts. Row 0 is the
    operating point before the first hold and is left out.
    """
    expected = sweep_points(span, step)
    columns = 1 + len(probes(segments))
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ValueError(f"row {number} holds {len(words)} columns where the staircase writes {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"row {number} holds a word that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"row {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) != expected.size + 1:
        raise ValueError(f"the staircase holds {len(rows)} rows where {expected.size + 1} were asked for")
    table = np.array(rows)
    if np.any(np.abs(table[:, 0] - hold * np.arange(expected.size + 1)) > 1e-3 * hold):
        raise ValueError("the staircase's time column does not fall at the end of every hold")
    settled = table[1:]
    if np.any(np.abs(settled[:, 1] - expected) > 1e-6):
        raise ValueError("the staircase's vctrl column does not follow the steps asked for")
    return Sweep(vctrl=expected, imon=-settled[:, 2], inputs=settled[:, 3:].T)


def simulate(design, corner=sizing.TYPICAL, netlist=None, step=STEP, hold=HOLD):
    """The block's settled transfer over the design's span at one corner, on the emitted schematic netlist."""
    netlist = emit.assembled(design) if netlist is None else netlist
    _, files = run(deck(netlist, corner, design.span, design.segment_count, step, hold), outputs=(OUTPUT,))
    return parse(files[OUTPUT], design.span, design.segment_count, step, hold)


# ANALYTIC CURVE

def analytic(design, vctrl):
    """The law's max-of-lines output at each vctrl, the law's x taken from the design's control curve."""
    gates, inputs = design.control_curve
    vctrl = np.asarray(vctrl, dtype=float)
    if np.any(vctrl < gates[0] - 1e-9) or np.any(vctrl > gates[-1] + 1e-9):
        raise ValueError(f"vctrl must lie within the control curve, {gates[0]:g} V to {gates[-1]:g} V")
    return pwl.transfer(np.interp(vctrl, gates, inputs), design.law.slopes, design.law.offsets)


def modelled(design, vctrl, corner=sizing.TYPICAL):
    """Every segment's output (one row each) and the winner at each vctrl, from the sizing's own generator."""
    if corner not in design.curves:
        raise ValueError(f"the design holds no line curve at {corner!r}")
    vctrl = np.ravel(np.asarray(vctrl, dtype=float))
    low, high = design.span
    if vctrl.size < 1 or not np.all(np.isfinite(vctrl)):
        raise ValueError("vctrl must hold finite values")
    if np.any(vctrl < low - 1e-9) or np.any(vctrl > high + 1e-9):
        raise ValueError(f"vctrl must lie within the span, {low:g} V to {high:g} V")
    found = [sizing.generator_at(design, float(gate), corner) for gate in vctrl]
    outputs = np.array([row[1] for row in found]).T
    return outputs, np.array([row[2] for row in found])


def with_copy(design, currents, corner=sizing.TYPICAL, drain=IMON_LEVEL):
    """currents times the sizing's own model of the WTA copy into imon, with imon held at drain."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 1 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("the copy model takes finite, positive currents")
    grid = np.geomspace(currents.min(), currents.max(), COPY_GRID)
    ratios = sizing.copy_curve(grid, np.full(grid.size, drain), corner, sizing.bias_scale(design.bias, corner))
    return currents * np.interp(np.log(currents), np.log(grid), ratios)


# COMPARISON

def level_db(current):
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 2:
        raise ValueError("a curve must be a flat list of at least two currents")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise ValueError("a curve must be finite and positive at every point")
    return 20 * np.log10(current)


def compare(vctrl, simulated, analytic_currents):
    """Both curves in dB, each as its distance from its own least-squares line, and their worst difference."""
    vctrl = np.asarray(vctrl, dtype=float)
    simulated, analytic_currents = level_db(simulated), level_db(analytic_currents)
    if simulated.shape != vctrl.shape or analytic_currents.shape != vctrl.shape:
        raise ValueError(f"both curves must have one value per vctrl ({vctrl.size}), got "
                         f"{simulated.size} and {analytic_currents.size}")
    ours = pwl.residuals_db(vctrl, simulated)
    theirs = pwl.residuals_db(vctrl, analytic_currents)
    gap = np.abs(ours - theirs)
    worst = int(np.argmax(gap))
    return Difference(float(gap[worst]), float(vctrl[worst]), ours, theirs)


def holds(difference, limit=LIMIT):
    if not math.isfinite(difference.worst):
        raise ValueError(f"the worst difference is not a number: {difference.worst!r}")
    return difference.worst <= limit


# SEGMENTS

def winning_regions(inputs):
    """Staircase steps where each segment's WTA input carries the most, one contiguous run per segment."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 2 or inputs.shape[0] < 1 or inputs.shape[1] < 1:
        raise ValueError("inputs must hold one row of currents per segment")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be finite")
    winner = np.argmax(inputs, axis=0)
    regions = []
    for segment in range(inputs.shape[0]):
        where = np.flatnonzero(winner == segment)
        if where.size < LEAST_POINTS:
            raise ValueError(f"segment {segment + 1} wins at {where.size} points of the sweep, "
                             f"fewer than {LEAST_POINTS}")
        if np.any(np.diff(where) != 1):
            raise ValueError(f"segment {segment + 1} wins in more than one stretch of the sweep")
        regions.append(where)
    return regions


def fit_line(vctrl, output):
    """Slope and zero crossing of the least-squares line of output against vctrl."""
    vctrl, output = np.asarray(vctrl, dtype=float), np.asarray(output, dtype=float)
    if vctrl.shape != output.shape or vctrl.ndim != 1 or vctrl.size < 2:
        raise ValueError("a fit needs two flat lists of one length, at least two points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(output))):
        raise ValueError("a fit needs finite values")
    slope, intercept = np.polyfit(vctrl, output, 1)
    if slope <= 0:
        raise ValueError(f"the fitted slope must be positive, got {slope}")
    return float(slope), float(-intercept / slope)


def segment_fits(sweep, design, outputs=None):
    """Slope and knee of every segment over the middle half of its winning region, from imon or from outputs.

    outputs holds one row per segment, fitted in place of imon over the
    regions that the sweep's WTA inputs give. The design's line of segment k
    has the slope p/q S and crosses zero at span bottom + X0 / S. Its knee
    error is taken against its vctrl above the knee at its first point,
    which makes it the error of the segment's current there.
    """
    law = design.law
    regions = winning_regions(sweep.inputs)
    if len(regions) != design.segment_count:
        raise ValueError(f"the sweep holds {len(regions)} segments where the design has {design.segment_count}")
    if outputs is not None:
        outputs = np.asarray(outputs, dtype=float)
        if outputs.shape != sweep.inputs.shape:
            raise ValueError(f"outputs must hold one row per segment and one value per step {sweep.inputs.shape}, "
                             f"got {outputs.shape}")
    firsts = sizing.first_points(design)
    fits = []
    for segment, where in enumerate(regions):
        low, high = sweep.vctrl[where].min(), sweep.vctrl[where].max()
        quarter = (high - low) / 4
        middle = where[(sweep.vctrl[where] >= low + quarter) & (sweep.vctrl[where] <= high - quarter)]
        output = sweep.imon if outputs is None else outputs[segment]
        slope, knee = fit_line(sweep.vctrl[middle], output[middle])
        p, q = law.ratios[segment]
        crossing = design.span[0] + law.offsets[segment] / design.slope
        fits.append(SegmentFit(slope, knee, 100 * (slope / (p / q * design.slope) - 1),
                               100 * (knee - crossing) / firsts[segment], middle.size))
    return fits


def segment_faults(fits, slope_bound=SLOPE_BOUND, knee_bound=KNEE_BOUND):
    faults = []
    for number, fit in enumerate(fits, 1):
        if not (math.isfinite(fit.slope_error) and math.isfinite(fit.knee_error)):
            raise ValueError(f"segment {number} has no finite fit")
        if abs(fit.slope_error) > slope_bound:
            faults.append(f"segment {number}: slope {fit.slope_error:+.2f}% outside {slope_bound:g}%")
        if abs(fit.knee_error) > knee_bound:
            faults.append(f"segment {number}: knee {fit.knee_error:+.2f}% outside {knee_bound:g}%")
    return faults


def model_faults(own, sized, bound=MODEL_BOUND):
    """Segments whose own fit leaves the sized generator's fit by more than bound in slope or knee error."""
    if len(own) != len(sized):
        raise ValueError(f"{len(own)} own fits against {len(sized)} sized fits")
    faults = []
    for number, (fit, model) in enumerate(zip(own, sized), 1):
        for name in ("slope_error", "knee_error"):
            found, expected = getattr(fit, name), getattr(model, name)
            if not (math.isfinite(found) and math.isfinite(expected)):
                raise ValueError(f"segment {number} has no finite {name}")
            if abs(found - expected) > bound:
                faults.append(f"segment {number}: {name} {found:+.2f}% against {expected:+.2f}% sized")
    return faults


# REPORT

def report(design, sweep, corner=sizing.TYPICAL):
    """The comparisons and the segment table as text."""
    law = analytic(design, sweep.vctrl)
    outputs, winners = modelled(design, sweep.vctrl, corner)
    winner = sweep.inputs.max(axis=0)
    rows = [("imon against the law", compare(sweep.vctrl, sweep.imon, law)),
            ("imon against the law with the WTA copy model",
             compare(sweep.vctrl, sweep.imon, with_copy(design, law, corner))),
            ("imon against the sized generator with the WTA copy model",
             compare(sweep.vctrl, sweep.imon, with_copy(design, winners, corner))),
            ("the winning WTA input against the sized generator", compare(sweep.vctrl, winner, winners))]
    lines = [f"{name}: worst {row.worst:.3f} dB at vctrl {row.at:.3f} V" for name, row in rows]
    copy = level_db(sweep.imon / winner)
    bend = pwl.residuals_db(sweep.vctrl, copy)
    lines += [f"imon over the winner: {100 * (sweep.imon[0] / winner[0] - 1):+.2f}% to "
              f"{100 * (sweep.imon[-1] / winner[-1] - 1):+.2f}% ({abs(copy[0] - copy[-1]):.2f} dB), "
              f"{np.max(np.abs(bend)):.3f} dB from its own line",
              "",
              "segment  slope  imon slope %  imon knee %  own slope %  own knee %  sized slope %  sized knee %  points"]
    fits = zip(segment_fits(sweep, design), segment_fits(sweep, design, sweep.inputs),
               segment_fits(sweep, design, outputs))
    for number, (fit, own, sized) in enumerate(fits, 1):
        p, q = design.law.ratios[number - 1]
        lines.append(f"{number:<7}  {f'{p}/{q}':<5}  {fit.slope_error:+12.2f}  {fit.knee_error:+11.2f}  "
                     f"{own.slope_error:+11.2f}  {own.knee_error:+10.2f}  {sized.slope_error:+13.2f}  "
                     f"{sized.knee_error:+12.2f}  {fit.points:6d}")
    return "\n".join(lines) + "\n"


def main(corner=sizing.TYPICAL):
    design = sizing.size(spec.load(DESIGN))
    print(f"transfer at {corner}, vctrl {design.span[0]:.3f} V to {design.span[1]:.3f} V in {STEP * 1e3:g} mV steps "
          f"of {HOLD * 1e3:g} ms")
    print(report(design, simulate(design, corner), corner), end="")


if __name__ == "__main__":
    main()
