import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hyadb import emit, headroom, pwl, sizing, spec
from hyadb.ngspice import run

LIMIT = 0.3                   # dB, simulated against analytic distance from a straight line
STEP = 0.002                  # V, vctrl step of the sweep
INPUT_LEVEL = 0.70            # V on inp and inn
IMON_LEVEL = 0.6              # V, imon held by the bench
SLOPE_BOUND = 10.0            # %, coarse bound on a slope fitted from imon
KNEE_BOUND = 2.5              # %, the segment cell's knee goal
LEAST_POINTS = 8              # sweep points a segment must win to be fitted
COPY_GRID = 25                # winner currents of the copy model
OUTPUT = "transfer.txt"
NFET = "msky130_fd_pr__nfet_01v8_lvt"
MASTER = "xdut.xctrl.xmaster"
WTA_INPUT = "xdut.xwta.xm1_{}"
DESIGN = Path(__file__).resolve().parent.parent / "designs" / "vga.toml"


@dataclass(frozen=True)
class Sweep:
    vctrl: np.ndarray         # V
    imon: np.ndarray          # A sunk at the imon pin
    i_a: np.ndarray           # A, the converter's I_A master
    inputs: np.ndarray        # A, each WTA input device, one row per segment


@dataclass(frozen=True)
class Difference:
    worst: float              # dB, largest |simulated - analytic| distance
    at: float                 # vctrl of the worst point
    simulated: np.ndarray     # dB, distance of each point from its own line
    analytic: np.ndarray


@dataclass(frozen=True)
class SegmentFit:
    slope: float              # imon against I_A
    knee: float               # A of I_A where the fitted line crosses zero
    slope_error: float        # % against p/q
    knee_error: float         # % against the design's offset in I_A
    points: int               # sweep points in the fit


# DECK

def sweep_points(span, step=STEP):
    """The vctrl values of a dc sweep from the bottom of span in steps, as far as the top."""
    start, stop = (float(value) for value in span)
    if not (math.isfinite(start) and math.isfinite(stop)) or start >= stop:
        raise ValueError(f"span must rise, got {span!r}")
    if not step > 0:
        raise ValueError(f"step must be positive, got {step!r}")
    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    if count < 2:
        raise ValueError(f"a step of {step} V leaves one point in the span {span!r}")
    return start + step * np.arange(count)


def probes(segments):
    devices = [MASTER, *(WTA_INPUT.format(k) for k in range(1, segments + 1))]
    return ["i(vimon)", *(f"@m.{path}.{NFET}[id]" for path in devices)]


def deck(netlist, corner, span, segments, step=STEP):
    """dc sweep of vctrl over span on the whole block, inp = inn and imon held."""
    models, vdd = headroom.corner_setup(corner)
    points = sweep_points(span, step)
    saved = " ".join(probes(segments))
    return "\n".join([
        "* vga dc transfer",
        *models,
        netlist,
        f"VDD vdd 0 {vdd}",
        f"VCTRL vctrl 0 {points[0]:.6f}",
        f"VINP inp 0 {INPUT_LEVEL}",
        f"VINN inn 0 {INPUT_LEVEL}",
        f"VIMON imon 0 {IMON_LEVEL}",
        "Xdut vdd 0 inp inn outp outn vctrl imon vga",
        ".control",
        f"save {saved}",
        f"dc vctrl {points[0]:.6f} {points[-1]:.6f} {step:.6f}",
        f"wrdata {OUTPUT} {saved}",
        ".endc",
        ".end",
    ])


def parse(text, span, segments, step=STEP):
    """The sweep from wrdata's columns: a scale and a value for each probe, on every row."""
    expected = sweep_points(span, step)
    columns = 2 * len(probes(segments))
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ValueError(f"row {number} holds {len(words)} columns where the sweep writes {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"row {number} holds a word that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"row {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) != expected.size:
        raise ValueError(f"the sweep holds {len(rows)} rows where {expected.size} were asked for")
    table = np.array(rows)
    scales = table[:, 0::2]
    if np.any(np.abs(scales - scales[:, :1]) > 1e-9) or np.any(np.abs(scales[:, 0] - expected) > 1e-6):
        raise ValueError("the sweep's vctrl column does not follow the sweep asked for")
    values = table[:, 1::2]
    return Sweep(vctrl=scales[:, 0], imon=-values[:, 0], i_a=values[:, 1], inputs=values[:, 2:].T)


def simulate(design, corner=sizing.TYPICAL, netlist=None, step=STEP):
    """The block's dc transfer over the design's span at one corner, on the emitted schematic netlist."""
    netlist = emit.assembled(design) if netlist is None else netlist
    _, files = run(deck(netlist, corner, design.span, design.segment_count, step), outputs=(OUTPUT,))
    return parse(files[OUTPUT], design.span, design.segment_count, step)


# ANALYTIC CURVE

def analytic(design, vctrl):
    """The law's max-of-lines output at each vctrl, I_IN taken from the design's control curve at tt."""
    gates, inputs = design.control_curve
    vctrl = np.asarray(vctrl, dtype=float)
    if np.any(vctrl < gates[0] - 1e-9) or np.any(vctrl > gates[-1] + 1e-9):
        raise ValueError(f"vctrl must lie within the control curve, {gates[0]:g} V to {gates[-1]:g} V")
    return pwl.transfer(np.interp(vctrl, gates, inputs), design.law.slopes, design.law.offsets)


def modelled(design, vctrl, corner=sizing.TYPICAL, keep=("slope", "knee")):
    """The sizing's own generator at each vctrl: the follower model and the segments' predicted copy errors.

    keep names the copy errors that stay in, slope, knee or both.
    """
    errors = [(slope if "slope" in keep else 0.0, knee if "knee" in keep else 0.0)
              for slope, knee in design.copy_errors[corner]]
    design = dataclasses.replace(design, copy_errors={corner: errors})
    return np.array([sizing.generator_at(design, float(gate), corner)[3] for gate in np.ravel(vctrl)])


def with_copy(design, currents, corner=sizing.TYPICAL, drain=IMON_LEVEL):
    """currents times the sizing's own model of the WTA copy into imon, with imon held at drain."""
    currents = np.asarray(currents, dtype=float)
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
    """Sweep indices where each segment's WTA input carries the most, one contiguous run per segment."""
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


def fit_line(i_a, output):
    """Slope and zero crossing of the least-squares line of output against i_a."""
    i_a, output = np.asarray(i_a, dtype=float), np.asarray(output, dtype=float)
    if i_a.shape != output.shape or i_a.ndim != 1 or i_a.size < 2:
        raise ValueError("a fit needs two flat lists of one length, at least two points")
    if not (np.all(np.isfinite(i_a)) and np.all(np.isfinite(output))):
        raise ValueError("a fit needs finite currents")
    slope, intercept = np.polyfit(i_a, output, 1)
    if slope <= 0:
        raise ValueError(f"the fitted slope must be positive, got {slope}")
    return float(slope), float(-intercept / slope)


def segment_fits(sweep, design, own=False):
    """Slope and knee of every segment from imon against I_A over the middle half of its winning region.

    With own, each segment's own output (its WTA input device) is fitted
    instead of imon, which leaves out the WTA's copy into imon.
    """
    law = design.law
    regions = winning_regions(sweep.inputs)
    if len(regions) != design.segment_count:
        raise ValueError(f"the sweep holds {len(regions)} segments where the design has {design.segment_count}")
    fits = []
    for segment, where in enumerate(regions):
        low, high = sweep.i_a[where].min(), sweep.i_a[where].max()
        middle = where[(sweep.i_a[where] >= low + (high - low) / 4) & (sweep.i_a[where] <= high - (high - low) / 4)]
        output = sweep.inputs[segment] if own else sweep.imon
        slope, knee = fit_line(sweep.i_a[middle], output[middle])
        p, q = law.ratios[segment]
        offset = design.pedestal + law.offsets[segment]
        fits.append(SegmentFit(slope, knee, 100 * (slope / (p / q) - 1), 100 * (knee / offset - 1), middle.size))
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


# REPORT

def report(design, sweep, corner=sizing.TYPICAL):
    """The comparisons and the segment table as text."""
    law = analytic(design, sweep.vctrl)
    curves = [("imon against the law", law),
              ("imon against the law with the WTA copy model", with_copy(design, law, corner))]
    for name, keep in (("imon against the sized generator with the WTA copy model", ("slope", "knee")),
                       ("the same with the segments' knee errors alone", ("knee",)),
                       ("the same with the segments' slope errors alone", ("slope",))):
        curves.append((name, with_copy(design, modelled(design, sweep.vctrl, corner, keep), corner)))
    rows = [(name, compare(sweep.vctrl, sweep.imon, curve)) for name, curve in curves]
    lines = [f"{name}: worst {row.worst:.3f} dB at vctrl {row.at:.3f} V" for name, row in rows]
    winner = sweep.inputs.max(axis=0)
    copy = level_db(sweep.imon / winner)
    bend = pwl.residuals_db(sweep.vctrl, copy)
    lines += [f"imon over the winner: {100 * (sweep.imon[0] / winner[0] - 1):+.2f}% to "
              f"{100 * (sweep.imon[-1] / winner[-1] - 1):+.2f}% ({abs(copy[0] - copy[-1]):.2f} dB), "
              f"{np.max(np.abs(bend)):.3f} dB from its own line",
              "",
              "segment  slope  imon slope %  imon knee %  own slope %  own knee %  sized slope %  sized knee %  points"]
    predicted = design.copy_errors[corner]
    for number, (fit, own, (slope, knee)) in enumerate(
            zip(segment_fits(sweep, design), segment_fits(sweep, design, own=True), predicted), 1):
        p, q = design.law.ratios[number - 1]
        lines.append(f"{number:<7}  {f'{p}/{q}':<5}  {fit.slope_error:+12.2f}  {fit.knee_error:+11.2f}  "
                     f"{own.slope_error:+11.2f}  {own.knee_error:+10.2f}  {slope:+13.2f}  {knee:+12.2f}  "
                     f"{fit.points:6d}")
    return "\n".join(lines) + "\n"


def main(corner=sizing.TYPICAL):
    design = sizing.size(spec.load(DESIGN))
    print(f"dc transfer at {corner}, vctrl {design.span[0]:.3f} V to {design.span[1]:.3f} V in {STEP * 1e3:g} mV steps")
    print(report(design, simulate(design, corner), corner), end="")


if __name__ == "__main__":
    main()
