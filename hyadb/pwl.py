import csv
import math
import re
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

MAX_FINGERS = 8
SAMPLES = 4001  # points over the span for peaks and deviations
INTERVAL_SAMPLES = 257  # points over one segment for the offset fit
SHIFTS = (-2, -1, 1, 2)  # search moves, in units of the current step
FIXTURES = Path(__file__).resolve().parent.parent / "tests" / "fixtures"
TITLE = "A CMOS Automatic Gain Control design based on Piece-wise Linear circuits"


# CHECKS

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _span(start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if start >= stop:
        raise ValueError(f"start must be below stop, got start {start} and stop {stop}")
    return start, stop


def _points(points):
    try:
        values = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"breakpoints must be numbers, got {points!r}") from None
    if values.ndim != 1 or values.size < 2:
        raise ValueError("breakpoints must be a flat list of at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"breakpoints must be finite, got {values.tolist()}")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"breakpoints must be increasing, got {values.tolist()}")
    return values


def _lines(slopes, offsets, segments=None):
    if slopes is None or offsets is None:
        raise ValueError("slopes and offsets must be given together")
    slopes = np.atleast_1d(np.asarray(slopes, dtype=float))
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if slopes.ndim != 1 or slopes.shape != offsets.shape or slopes.size == 0:
        raise ValueError("slopes and offsets must be flat lists of one length")
    if segments is not None and slopes.size != segments:
        raise ValueError(f"slopes must have one value per segment ({segments}), got {slopes.size}")
    if not np.all(np.isfinite(slopes)):
        raise ValueError(f"slopes must be finite, got {slopes.tolist()}")
    if not np.all(np.isfinite(offsets)):
        raise ValueError(f"offsets must be finite, got {offsets.tolist()}")
    return slopes, offsets


def _target_values(target, x):
    if not callable(target):
        raise ValueError("target must be a callable of x")
    values = np.broadcast_to(np.asarray(target(x), dtype=float), np.shape(x))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("target must be finite and positive over the span")
    return values


# TARGET AND CHORDS

def exponential(low, range_db, start, stop):
    """Target low * 10**(range_db/20 * (x - start)/(stop - start)), linear in dB over the span."""
    low = _number("low", low)
    range_db = _number("range_db", range_db)
    start, stop = _span(start, stop)
    if low <= 0:
        raise ValueError(f"low must be positive, got {low}")
    if range_db <= 0:
        raise ValueError(f"range_db must be positive, got {range_db}")

    def target(x):
        return low * 10 ** (range_db / 20 * (np.asarray(x, dtype=float) - start) / (stop - start))

    return target


def straight_gain(gain_db, low, high, start, stop):
    """Target current that makes gain_db(current) a straight line over the span.

    gain_db is the core's gain in dB against its tail current, rising over
    low..high. The line runs from gain_db(low) at start to gain_db(high) at stop,
    so chords through this target carry the core's compression.
    """
    low, high = _number("low", low), _number("high", high)
    start, stop = _span(start, stop)
    if not 0 < low < high:
        raise ValueError(f"low must be positive and below high, got low {low} and high {high}")
    if not callable(gain_db):
        raise ValueError("gain_db must be a callable of the tail current")
    bottom, top = float(gain_db(low)), float(gain_db(high))
    if not (math.isfinite(bottom) and math.isfinite(top)) or top <= bottom:
        raise ValueError(f"gain_db must rise over low..high, got {bottom} dB to {top} dB")

    def solve(x):
        if not start <= x <= stop:
            raise ValueError(f"x must lie within the span {start!r} to {stop!r}")
        level = bottom + (top - bottom) * (x - start) / (stop - start)
        if x == start:
            return low
        if x == stop:
            return high
        return brentq(lambda current: gain_db(current) - level, low, high, xtol=low * 1e-12, maxiter=200)

    def target(x):
        return np.vectorize(solve, otypes=[float])(np.asarray(x, dtype=float))

    return target


def breakpoints(start, stop, segments):
    """Equidistant breakpoints of segments over the span, both ends included."""
    start, stop = _span(start, stop)
    segments = _count("segments", segments, 1)
    return np.linspace(start, stop, segments + 1)


def chords(target, points):
    """Slope m and offset X0 of each chord, so that segment i is m_i * (x - X0_i)."""
    points = _points(points)
    values = _target_values(target, points)
    x1, x2 = points[:-1], points[1:]
    g1, g2 = values[:-1], values[1:]
    if np.any(g2 == g1):
        raise ValueError("target must differ between the two breakpoints of every segment")
    slopes = (g2 - g1) / (x2 - x1)
    offsets = (g2 * x1 - g1 * x2) / (g2 - g1)
    return slopes, offsets


def transfer(x, slopes, offsets):
    """Output of the WTA: the largest of max(0, m_i * (x - X0_i))."""
    slopes, offsets = _lines(slopes, offsets)
    x = np.asarray(x, dtype=float)
    currents = slopes[:, None] * (np.ravel(x)[None, :] - offsets[:, None])
    return np.maximum(currents.max(axis=0), 0.0).reshape(x.shape)


def winners(x, slopes, offsets):
    """Index of the segment that the WTA passes at each x (the lowest index on a tie)."""
    slopes, offsets = _lines(slopes, offsets)
    x = np.asarray(x, dtype=float)
    currents = slopes[:, None] * (np.ravel(x)[None, :] - offsets[:, None])
    return currents.argmax(axis=0).reshape(x.shape)


# ERROR FROM THE BREAKPOINTS

def error_db(x, target, points, slopes=None, offsets=None):
    """20 log10 of the max-of-lines transfer over the target, at x within the span.

    Without slopes and offsets the lines are the chords through the target at
    the breakpoints. A point where every line is at or below zero gives -inf.
    """
    points = _points(points)
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)):
        raise ValueError("x must be finite")
    if np.any(x < points[0]) or np.any(x > points[-1]):
        raise ValueError(f"x must lie within the span {points[0]!r} to {points[-1]!r}")
    if slopes is None and offsets is None:
        slopes, offsets = chords(target, points)
    slopes, offsets = _lines(slopes, offsets, points.size - 1)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(transfer(x, slopes, offsets)) - 20 * np.log10(_target_values(target, x))


def segment_peaks(target, points, slopes=None, offsets=None, samples=SAMPLES):
    """Largest |error| in dB of each segment over the part of the span where it is passed.

    A segment that is never passed gets 0 dB, since every point of the span
    then belongs to another segment's figure.
    """
    points = _points(points)
    samples = _count("samples", samples, 2)
    if slopes is None and offsets is None:
        slopes, offsets = chords(target, points)
    slopes, offsets = _lines(slopes, offsets, points.size - 1)
    x = np.linspace(points[0], points[-1], samples)
    error = np.abs(error_db(x, target, points, slopes, offsets))
    passed = winners(x, slopes, offsets)
    peaks = np.zeros(slopes.size)
    for segment in range(slopes.size):
        region = error[passed == segment]
        if region.size:
            peaks[segment] = region.max()
    return peaks


def peak_error_db(range_db, segments):
    """Peak error in dB of exact chords on equidistant breakpoints.

    This is equation 2.14 of the thesis "A CMOS Automatic Gain Control design
    based on Piece-wise Linear circuits", section 2.2.
    """
    range_db = _number("range_db", range_db)
    segments = _count("segments", segments, 1)
    if range_db <= 0:
        raise ValueError(f"range_db must be positive, got {range_db}")
    b = range_db * math.log(10) / 20 / segments
    growth = math.expm1(b)
    return 20 * math.log10(growth / b) - 20 * math.log10(math.e) * (1 - b / growth)


def deviation_db(x, level_db):
    """Largest distance of level_db from its least-squares straight line against x."""
    return float(np.max(np.abs(residuals_db(x, level_db))))


def residuals_db(x, level_db):
    """Signed distance of level_db from its least-squares straight line against x, at every x."""
    x = np.asarray(x, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise ValueError("x must be a flat list of at least two values")
    if level_db.shape != x.shape:
        raise ValueError(f"level_db must have one value per x ({x.size}), got shape {level_db.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError("x must be finite")
    if not np.all(np.isfinite(level_db)):
        raise ValueError("level_db must be finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must be increasing")

    # centred and scaled to keep the fit well conditioned for x in amperes
    unit = (x - x.mean()) / (x[-1] - x[0])
    line = np.polyval(np.polyfit(unit, level_db, 1), unit)
    return level_db - line


# FINGER RATIOS

def finger_ratios(max_fingers=MAX_FINGERS):
    """Every ratio p/q with p and q from 1 to max_fingers, ascending.

    Each is given once as (ratio, p, q), in its fewest fingers.
    """
    return list(_finger_ratios(_count("max_fingers", max_fingers, 1)))


@lru_cache(maxsize=None)
def _finger_ratios(max_fingers):
    ratios = {}
    for p in range(1, max_fingers + 1):
        for q in range(1, max_fingers + 1):
            ratios.setdefault(Fraction(p, q), (p, q))
    return tuple((p / q, p, q) for (p, q) in (ratios[key] for key in sorted(ratios)))


def quantize(slope, max_fingers=MAX_FINGERS):
    """The finger ratio nearest to slope in log terms, as (ratio, p, q); the lower ratio wins a tie."""
    slope = _number("slope", slope)
    if slope <= 0:
        raise ValueError(f"slope must be positive, got {slope}")
    ratios = _finger_ratios(_count("max_fingers", max_fingers, 1))
    distance = [abs(math.log(ratio / slope)) for ratio, _, _ in ratios]
    return ratios[int(np.argmin(distance))]


def fit_offset(target, x1, x2, slope):
    """Offset X0 that makes the dB error of slope * (x - X0) over [x1, x2] equal above and below."""
    x1, x2 = _span(x1, x2)
    slope = _number("slope", slope)
    if slope <= 0:
        raise ValueError(f"slope must be positive, got {slope}")
    x = np.linspace(x1, x2, INTERVAL_SAMPLES)
    level = 20 * np.log10(_target_values(target, x))
    width = x2 - x1

    def balance(offset):
        with np.errstate(divide="ignore"):
            error = 20 * np.log10(slope * (x - offset)) - level
        return error.max() + error.min()

    # bracket the root from both sides
    # The balance falls as the offset rises and reaches -inf with the offset at
    # x1, so the upper end is kept just below x1 to give brentq finite values.
    far, near = width, width / 1024
    for _ in range(2000):
        if balance(x1 - far) > 0:
            break
        far *= 2
    else:
        raise ValueError("slope is too far from the target to balance its error over the segment")
    for _ in range(50):
        if balance(x1 - near) < 0:
            break
        near /= 1024
    else:
        raise ValueError("slope is too far from the target to balance its error over the segment")
    return brentq(balance, x1 - far, x1 - near, xtol=width * 1e-12, rtol=1e-15, maxiter=500)


# BREAKPOINT SEARCH

@dataclass(frozen=True)
class Law:
    breakpoints: np.ndarray
    slopes: np.ndarray
    offsets: np.ndarray
    ratios: tuple  # (p, q) fingers of each slope
    peaks_db: np.ndarray  # per segment, over the region it is passed

    @property
    def worst_db(self):
        return worst(self.peaks_db)


def worst(peaks):
    """The figure a set of breakpoints is judged by: its worst segment error."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.ndim != 1 or peaks.size == 0:
        raise ValueError("peaks must be a flat list of at least one segment error")
    if np.any(np.isnan(peaks)):
        raise ValueError(f"peaks must not contain NaN, got {peaks.tolist()}")
    return float(np.max(peaks))


def pick(candidates):
    """Index of the candidate with the smallest judged error; the earliest wins a tie."""
    if len(candidates) == 0:
        raise ValueError("candidates must hold at least one set of segment errors")
    scores = [worst(peaks) for peaks in candidates]
    return int(np.argmin(scores))


def quantized_law(target, points, max_fingers=MAX_FINGERS, samples=SAMPLES, fitted=None):
    """Chord slopes quantized to finger ratios, offsets fitted for equal error above and below.

    fitted is an optional dict that keeps offsets already fitted, keyed by
    segment ends and slope, for a search that moves one breakpoint at a time.
    """
    points = _points(points)
    chord_slopes, _ = chords(target, points)
    fingers = [quantize(slope, max_fingers) for slope in chord_slopes]
    slopes = np.array([ratio for ratio, _, _ in fingers])
    fitted = {} if fitted is None else fitted
    offsets = []
    for x1, x2, slope in zip(points[:-1], points[1:], slopes):
        key = (float(x1), float(x2), float(slope))
        if key not in fitted:
            fitted[key] = fit_offset(target, x1, x2, slope)
        offsets.append(fitted[key])
    offsets = np.array(offsets)
    peaks = segment_peaks(target, points, slopes, offsets, samples)
    return Law(points, slopes, offsets, tuple((p, q) for _, p, q in fingers), peaks)


def search(target, start, stop, segments, max_fingers=MAX_FINGERS, samples=SAMPLES):
    """Breakpoints with the smallest worst segment error after quantization.

    The span ends stay fixed. Each interior breakpoint in turn tries the shifts
    on a grid of a quarter segment, and the step halves down to 1/256 of a
    segment once a full pass moves nothing.
    """
    start, stop = _span(start, stop)
    segments = _count("segments", segments, 1)
    width = (stop - start) / segments
    gap = width / 8  # shortest segment allowed
    fitted = {}
    current = quantized_law(target, breakpoints(start, stop, segments), max_fingers, samples, fitted)

    # Every accepted move lowers the judged error and lands on a finite grid,
    # so the passes end.
    step = width / 4
    while step >= width / 256:
        moved = True
        while moved:
            moved = False
            for k in range(1, segments):
                candidates = [current]
                for shift in SHIFTS:
                    points = current.breakpoints.copy()
                    points[k] += shift * step
                    if points[k - 1] + gap <= points[k] <= points[k + 1] - gap:
                        candidates.append(quantized_law(target, points, max_fingers, samples, fitted))
                choice = pick([law.peaks_db for law in candidates])
                if choice:
                    current = candidates[choice]
                    moved = True
        step /= 2
    return current


# FAULT

def halved_slope_deviation(points, slopes, offsets, samples=SAMPLES):
    """Least-squares deviation in dB over the span with one slope halved, one figure per segment.

    The offset stays where it is, because the offset current is added ahead of
    the slope mirror in the segment cell.
    """
    points = _points(points)
    slopes, offsets = _lines(slopes, offsets, points.size - 1)
    samples = _count("samples", samples, 2)
    x = np.linspace(points[0], points[-1], samples)
    figures = np.empty(slopes.size)
    for segment in range(slopes.size):
        faulted = slopes.copy()
        faulted[segment] /= 2
        current = transfer(x, faulted, offsets)
        if np.any(current <= 0):
            raise ValueError(f"transfer with segment {segment + 1} halved reaches zero within the span")
        figures[segment] = deviation_db(x, 20 * np.log10(current))
    return figures


# THESIS TABLES

def _rows(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    body = [(number, line) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not body:
        raise ValueError(f"{path} holds no table")
    (_, header), *rows = body
    names = [name.strip() for name in header.split(",")]
    table = []
    for number, line in rows:
        cells = next(csv.reader([line]))
        if len(cells) != len(names):
            raise ValueError(f"{path} line {number}: {len(cells)} cells where the header has {len(names)}")
        try:
            table.append((number, [float(cell) for cell in cells]))
        except ValueError:
            raise ValueError(f"{path} line {number}: a cell is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in table[-1][1]):
            raise ValueError(f"{path} line {number}: a cell is not finite: {line!r}")
    if not table:
        raise ValueError(f"{path} holds a header and no rows")
    return names, table


def read_table_2_6(path):
    """Printed peak errors as {(range_db, segments): error_db}."""
    names, rows = _rows(path)
    ranges = []
    for name in names[1:]:
        match = re.fullmatch(r"(\d+)dB", name)
        if names[0] != "segments" or not match:
            raise ValueError(f"{path}: header must be segments followed by ranges such as 20dB, got {names}")
        ranges.append(int(match.group(1)))
    table = {}
    for number, values in rows:
        segments = values[0]
        if segments != int(segments) or segments < 1:
            raise ValueError(f"{path} line {number}: segments must be a whole number, got {segments}")
        for range_db, value in zip(ranges, values[1:]):
            table[(range_db, int(segments))] = value
    return table


def read_table_2_8(path):
    """Printed segments as a list of dicts with x1, y1, x2, y2, m and x0."""
    names, rows = _rows(path)
    expected = ["segment", "x1", "y1", "x2", "y2", "m", "x0"]
    if names != expected:
        raise ValueError(f"{path}: header must be {','.join(expected)}, got {','.join(names)}")
    table = []
    for index, (number, values) in enumerate(rows, start=1):
        if values[0] != index:
            raise ValueError(f"{path} line {number}: segment must be {index}, got {values[0]}")
        table.append(dict(zip(expected, values)))
    return table


# COMPARISON

def _cell(thesis, hyadb):
    mark = "*" if f"{thesis:.2f}" != f"{hyadb:.2f}" else " "
    return f"{thesis:8.2f} {hyadb:7.2f}{mark}"


def _header(names):
    return ["    " + " ".join(f"{name:>17}" for name in names),
            "    " + " ".join(f"{'thesis':>8} {'hyadb':>7} " for _ in names)]


def _thesis_target(x):
    return np.exp(0.2 * np.asarray(x, dtype=float))


def main(fixtures=FIXTURES):
    fixtures = Path(fixtures)
    table_2_6 = read_table_2_6(fixtures / "thesis_table_2_6.csv")
    table_2_8 = read_table_2_8(fixtures / "thesis_table_2_8.csv")

    # TABLE 2.6
    ranges = sorted({range_db for range_db, _ in table_2_6})
    counts = sorted({segments for _, segments in table_2_6})
    print(f'Table 2.6 of the thesis "{TITLE}", section 2.2')
    print("Peak error in dB of N segments with equidistant breakpoints, against equation 2.14")
    print()
    print("\n".join(_header([f"{range_db} dB" for range_db in ranges])))
    for segments in counts:
        cells = []
        for range_db in ranges:
            if (range_db, segments) not in table_2_6:
                raise ValueError(f"table 2.6 has no cell for {range_db} dB and {segments} segments")
            cells.append(_cell(table_2_6[(range_db, segments)], peak_error_db(range_db, segments)))
        print(f"N={segments} " + " ".join(cells))

    # TABLE 2.8
    points = breakpoints(1.0, 24.88, len(table_2_8))
    values = _thesis_target(points)
    slopes, offsets = chords(_thesis_target, points)
    print()
    print(f'Table 2.8 of the thesis "{TITLE}", section 2.2.2')
    print(f"{len(table_2_8)} segments of e^(0.2 x) over x = 1 uA to 24.88 uA, equidistant breakpoints,")
    print("chords by equations 2.10 and 2.11, x and X0 in uA")
    print()
    print("\n".join(_header(["X1", "Y1", "X2", "Y2", "m", "X0"])))
    for index, row in enumerate(table_2_8):
        ours = (points[index], values[index], points[index + 1], values[index + 1],
                slopes[index], offsets[index])
        theirs = (row["x1"], row["y1"], row["x2"], row["y2"], row["m"], row["x0"])
        print(f"  {index + 1} " + " ".join(_cell(a, b) for a, b in zip(theirs, ours)))
    print()
    print("* differs from the thesis at its printed precision of two decimals")
    print("The thesis figures are a comparison, never a limit.")

    # HALVED SLOPES
    span = breakpoints(0.0, 1.0, 6)
    slopes, offsets = chords(exponential(1.0, 40, 0.0, 1.0), span)
    x = np.linspace(0.0, 1.0, SAMPLES)
    print()
    print("40 dB, 6 equidistant exact chords: least-squares deviation in dB")
    print(f"  as drawn        {deviation_db(x, 20 * np.log10(transfer(x, slopes, offsets))):.2f}")
    for segment, figure in enumerate(halved_slope_deviation(span, slopes, offsets), start=1):
        print(f"  slope {segment} halved {figure:.2f}")


if __name__ == "__main__":
    main()
