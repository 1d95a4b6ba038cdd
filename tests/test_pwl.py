import math
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

from hyadb import pwl

FIXTURES = Path(__file__).resolve().parent / "fixtures"
TABLE_2_6 = pwl.read_table_2_6(FIXTURES / "thesis_table_2_6.csv")

# Cells of Table 2.6 where the printed figure and equation 2.14 of the thesis
# "A CMOS Automatic Gain Control design based on Piece-wise Linear circuits",
# section 2.2, differ at two decimals, with the equation's value. The equation
# depends on range / N only, and the printed cells are not consistent with that
# (20 dB at N = 2 and 40 dB at N = 4 share a range per segment but are printed
# 1.53 and 1.41).
MISSES = {
    (20, 2): "1.41", (30, 2): "3.11", (40, 2): "5.38", (50, 2): "8.12",
    (20, 3): "0.63", (30, 3): "1.41", (40, 3): "2.48", (50, 3): "3.81",
    (20, 4): "0.36", (30, 4): "0.80", (50, 4): "2.19",
    (20, 5): "0.23", (30, 5): "0.51", (40, 5): "0.91", (50, 5): "1.41",
    (20, 6): "0.16", (30, 6): "0.36", (50, 6): "0.99",
    (20, 7): "0.12", (30, 7): "0.26", (50, 7): "0.73",
    (40, 8): "0.36", (50, 8): "0.56",
}


def table_2_6_cells():
    cells = []
    for (range_db, segments), thesis in sorted(TABLE_2_6.items()):
        marks = []
        if (range_db, segments) in MISSES:
            reason = f"thesis prints {thesis:.2f}, equation 2.14 gives {MISSES[(range_db, segments)]}"
            marks.append(pytest.mark.xfail(strict=True, reason=reason))
        cells.append(pytest.param(range_db, segments, thesis, marks=marks, id=f"{range_db}dB-N{segments}"))
    return cells


def exact_chord_peak(target, points):
    """Largest error of the chords, found by a bounded search inside every segment."""
    peaks = []
    for x1, x2 in zip(points[:-1], points[1:]):
        found = minimize_scalar(lambda x: -pwl.error_db(x, target, points), bounds=(x1, x2),
                                method="bounded", options={"xatol": (x2 - x1) * 1e-10})
        peaks.append(-found.fun)
    return max(peaks)


# TABLE 2.6

def test_table_2_6_fixture_is_whole():
    assert set(TABLE_2_6) == {(r, n) for r in (20, 30, 40, 50) for n in range(2, 9)}
    assert set(MISSES) <= set(TABLE_2_6)


@pytest.mark.parametrize("range_db, segments, thesis", table_2_6_cells())
def test_table_2_6_cell(range_db, segments, thesis):
    assert f"{pwl.peak_error_db(range_db, segments):.2f}" == f"{thesis:.2f}"


@pytest.mark.parametrize("range_db, segments, start, stop", [
    (20, 2, 0.0, 1.0),
    (40, 5, 0.0, 1.0),
    (34, 6, 20e-9, 320e-9),
    (50, 8, -3.0, 5.0),
])
def test_equation_2_14_is_the_chord_peak(range_db, segments, start, stop):
    target = pwl.exponential(12e-9, range_db, start, stop)
    points = pwl.breakpoints(start, stop, segments)
    expected = pwl.peak_error_db(range_db, segments)
    assert exact_chord_peak(target, points) == pytest.approx(expected, abs=1e-3)
    assert pwl.segment_peaks(target, points) == pytest.approx([expected] * segments, abs=1e-3)


def test_listed_misses_hold_the_equation_value():
    for (range_db, segments), value in MISSES.items():
        assert f"{pwl.peak_error_db(range_db, segments):.2f}" == value, (range_db, segments)


def test_forty_db_five_segments():
    assert f"{pwl.peak_error_db(40, 5):.2f}" == "0.91"


# TABLE 2.8

def test_table_2_8_chords_by_hand():
    rows = pwl.read_table_2_8(FIXTURES / "thesis_table_2_8.csv")
    assert len(rows) == 6
    assert rows[0]["x0"] == 0.0

    def target(x):
        return np.exp(0.2 * np.asarray(x))

    points = pwl.breakpoints(1.0, 24.88, 6)
    slopes, offsets = pwl.chords(target, points)
    g1, g2 = math.exp(0.2), math.exp(0.2 * 4.98)
    assert slopes[0] == pytest.approx((g2 - g1) / 3.98, rel=1e-12)
    assert offsets[0] == pytest.approx((g2 * 1.0 - g1 * 4.98) / (g2 - g1), rel=1e-12)
    assert offsets[0] == pytest.approx(-2.271, abs=1e-3)


def test_comparison_prints_both_columns(capsys):
    pwl.main(FIXTURES)
    text = capsys.readouterr().out
    assert "thesis" in text and "hyadb" in text
    assert "1.53    1.41*" in text
    assert "0.00   -2.27*" in text
    assert "never a limit" in text


# WORST SEGMENT JUDGEMENT

@pytest.mark.parametrize("peaks", [(0.2, 0.9), (0.9, 0.2)])
def test_worst_of_unequal_segments(peaks):
    assert pwl.worst(peaks) == 0.9, "not judged by the worst segment error"


@pytest.mark.parametrize("uneven", [(0.2, 0.9), (0.9, 0.2)])
@pytest.mark.parametrize("uneven_first", [True, False])
def test_pick_on_unequal_segments(uneven, uneven_first):
    even = (0.5, 0.5)
    candidates = [uneven, even] if uneven_first else [even, uneven]
    choice = pwl.pick(candidates)
    assert candidates[choice] == even, (
        f"kept {candidates[choice]} over {even}: not judged by the worst segment error")


def test_pick_keeps_the_first_on_a_tie():
    assert pwl.pick([(0.3, 0.5), (0.5, 0.1)]) == 0


def test_search_on_unequal_segments():
    target = pwl.exponential(0.05, 34, 0.0, 1.0)
    equidistant = pwl.quantized_law(target, pwl.breakpoints(0.0, 1.0, 5))
    assert np.ptp(equidistant.peaks_db) > 0.05  # quantization leaves the segments unequal

    # max() here, not worst(), so that the figure does not lean on the judge under test
    result = pwl.search(target, 0.0, 1.0, 5)
    ended, began = max(result.peaks_db), max(equidistant.peaks_db)
    assert ended < began - 0.05, (
        f"search ended at {ended:.3f} dB worst against {began:.3f} dB equidistant: "
        "not judged by the worst segment error")
    assert result.breakpoints[0] == 0.0 and result.breakpoints[-1] == 1.0
    assert np.all(np.diff(result.breakpoints) > 0)
    assert result.slopes == pytest.approx([p / q for p, q in result.ratios], rel=1e-15)
    assert all(1 <= p <= 8 and 1 <= q <= 8 for p, q in result.ratios)


def test_search_in_amperes_is_fast():
    target = pwl.exponential(12e-9, 40, 0.0, 300e-9)
    began = time.perf_counter()
    result = pwl.search(target, 0.0, 300e-9, 6)
    assert time.perf_counter() - began < 1.0
    equidistant = pwl.quantized_law(target, pwl.breakpoints(0.0, 300e-9, 6))
    assert max(result.peaks_db) <= max(equidistant.peaks_db)


def test_peaks_follow_the_passed_segment():
    # line 1 is passed up to x = 1.5, past its own breakpoint at 1
    def flat(x):
        return np.ones_like(np.asarray(x, dtype=float))

    peaks = pwl.segment_peaks(flat, [0.0, 1.0, 2.0], [1.0, 2.0], [-1.0, 0.25])
    assert peaks == pytest.approx([20 * math.log10(2.5), 20 * math.log10(3.5)], abs=1e-9)


def test_fitted_offset_balances_the_error():
    target = pwl.exponential(0.025, 40, 0.0, 1.0)
    x1, x2, slope = 1 / 6, 2 / 6, 0.375
    offset = pwl.fit_offset(target, x1, x2, slope)
    x = np.linspace(x1, x2, 20001)
    error = 20 * np.log10(slope * (x - offset)) - 20 * np.log10(target(x))
    assert error.max() > 0.1
    assert error.max() == pytest.approx(-error.min(), abs=1e-3)


# LEAST-SQUARES DEVIATION

def test_deviation_of_a_v_shape():
    # the fit is the mean 0.6 with zero slope, and the apex sits 0.6 below it
    x = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    assert pwl.deviation_db(x, np.abs(x)) == pytest.approx(0.6, abs=1e-12)


def test_deviation_of_a_tilted_parabola():
    # x^2 + 3x on -1, 0, 1 fits 3x + 2/3, leaving 2/3 at the apex
    x = np.array([-1.0, 0.0, 1.0])
    assert pwl.deviation_db(x, x**2 + 3 * x) == pytest.approx(2 / 3, abs=1e-12)


def test_deviation_of_a_parabola_in_amperes():
    # x^2 on 0..1 fits x - 1/6 in the continuous limit, leaving 1/6 at both ends
    x = np.linspace(0, 1, 20001)
    assert pwl.deviation_db(x * 1e-6, x**2) == pytest.approx(1 / 6, abs=1e-4)


# HALVED SLOPE

def test_halved_slope_by_hand():
    # 1, 10 and 100 at 0, 0.5 and 1, so the chords are 18 (x + 1/18) and 180 (x - 4/9)
    target = pwl.exponential(1.0, 40, 0.0, 1.0)
    points = pwl.breakpoints(0.0, 1.0, 2)
    slopes, offsets = pwl.chords(target, points)
    assert slopes == pytest.approx([18, 180], rel=1e-12)
    assert offsets == pytest.approx([-1 / 18, 4 / 9], rel=1e-12)

    top_halved = pwl.error_db(1.0, target, points, [18, 90], offsets)
    assert top_halved == pytest.approx(-20 * math.log10(2), abs=1e-9)

    x = np.linspace(0.0, 1.0, pwl.SAMPLES)
    expected = []
    for bottom, top in ((9, 180), (18, 90)):
        level = 20 * np.log10(np.maximum(bottom * (x + 1 / 18), top * (x - 4 / 9)))
        residual = level - np.polyval(np.polyfit(x, level, 1), x)
        expected.append(np.max(np.abs(residual)))
    figures = pwl.halved_slope_deviation(points, slopes, offsets)
    assert figures == pytest.approx(expected, abs=1e-9)
    assert abs(figures[0] - figures[1]) > 0.1  # so that a swap would show


# LIMITS

def test_segment_count_limit():
    with pytest.raises(ValueError, match="segments"):
        pwl.breakpoints(0.0, 1.0, 0)
    with pytest.raises(ValueError, match="segments"):
        pwl.peak_error_db(40, 0)
    assert pwl.breakpoints(0.0, 1.0, 1).tolist() == [0.0, 1.0]
    assert pwl.peak_error_db(40, 1) > 0
    result = pwl.search(pwl.exponential(0.5, 6, 0.0, 1.0), 0.0, 1.0, 1)
    assert result.breakpoints.tolist() == [0.0, 1.0]


def test_range_limit():
    with pytest.raises(ValueError, match="range_db"):
        pwl.exponential(1.0, 0.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="range_db"):
        pwl.peak_error_db(0.0, 6)
    assert pwl.exponential(1.0, 1e-6, 0.0, 1.0)(1.0) > 1.0


def test_span_limit():
    with pytest.raises(ValueError, match="start"):
        pwl.exponential(1.0, 40, 1.0, 1.0)
    with pytest.raises(ValueError, match="start"):
        pwl.search(pwl.exponential(1.0, 40, 0.0, 1.0), 1.0, 0.0, 4)


def test_query_just_outside_the_span():
    target = pwl.exponential(1.0, 40, 0.0, 1.0)
    points = pwl.breakpoints(0.0, 1.0, 4)
    assert pwl.error_db(1.0, target, points) == pytest.approx(0.0, abs=1e-9)
    assert pwl.error_db(0.0, target, points) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError, match="x must lie within the span"):
        pwl.error_db(np.nextafter(1.0, 2.0), target, points)
    with pytest.raises(ValueError, match="x must lie within the span"):
        pwl.error_db(np.nextafter(0.0, -1.0), target, points)


def test_finger_ratio_limit():
    ratios = {(p, q) for _, p, q in pwl.finger_ratios(8)}
    assert (8, 1) in ratios and (1, 8) in ratios and (7, 8) in ratios
    assert not any(p > 8 or q > 8 for p, q in ratios)
    assert pwl.quantize(9.0) == (8.0, 8, 1)
    assert pwl.quantize(1 / 9) == (0.125, 1, 8)
    assert pwl.quantize(9.0, max_fingers=9) == (9.0, 9, 1)
    assert pwl.finger_ratios(1) == [(1.0, 1, 1)]
    with pytest.raises(ValueError, match="max_fingers"):
        pwl.finger_ratios(0)


def test_quantize_in_log_terms():
    # 1.45 is nearer 1 than 2 on a linear scale but nearer 2 in log terms
    assert pwl.quantize(1.41, max_fingers=2) == (1.0, 1, 1)
    assert pwl.quantize(1.45, max_fingers=2) == (2.0, 2, 1)
    assert pwl.quantize(0.6, max_fingers=3) == (2 / 3, 2, 3)


# MISSING OR GARBLED INPUT

def test_garbled_fixture_row(tmp_path):
    text = (FIXTURES / "thesis_table_2_6.csv").read_text().replace("3,0.69,1.30", "3,0.69,1.3O")
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=r"garbled.csv line 4"):
        pwl.read_table_2_6(path)


def test_short_fixture_row(tmp_path):
    text = (FIXTURES / "thesis_table_2_8.csv").read_text().replace("0.82,1.71", "0.82")
    path = tmp_path / "short.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=r"short.csv line 4: 6 cells"):
        pwl.read_table_2_8(path)


def test_missing_fixture(tmp_path):
    with pytest.raises(ValueError, match="thesis_table_2_6.csv"):
        pwl.main(tmp_path)


def test_nan_breakpoint():
    target = pwl.exponential(1.0, 40, 0.0, 1.0)
    with pytest.raises(ValueError, match="breakpoints must be finite"):
        pwl.chords(target, [0.0, float("nan"), 1.0])


def test_non_increasing_breakpoints():
    target = pwl.exponential(1.0, 40, 0.0, 1.0)
    with pytest.raises(ValueError, match="breakpoints must be increasing"):
        pwl.chords(target, [0.0, 0.5, 0.5, 1.0])
    with pytest.raises(ValueError, match="breakpoints must be increasing"):
        pwl.segment_peaks(target, [0.0, 0.6, 0.4, 1.0])


def test_missing_arguments():
    points = pwl.breakpoints(0.0, 1.0, 2)
    with pytest.raises(ValueError, match="target"):
        pwl.chords(None, points)
    with pytest.raises(ValueError, match="slopes and offsets"):
        pwl.error_db(0.5, pwl.exponential(1.0, 40, 0.0, 1.0), points, slopes=[1.0, 2.0])
    with pytest.raises(ValueError, match="low"):
        pwl.exponential(None, 40, 0.0, 1.0)
    with pytest.raises(ValueError, match="level_db"):
        pwl.deviation_db([0.0, 0.5, 1.0], [0.0, -np.inf, 1.0])
    with pytest.raises(ValueError, match="peaks"):
        pwl.worst([])


# TARGET THROUGH THE CORE'S COMPRESSION

LOW, HIGH = 12e-9, 1.2e-6
# a = 1 and c set so that the 40 dB tail span gives 35 dB of gain
COMPRESSION = (10 ** (5 / 20) - 1) / (HIGH - 10 ** (5 / 20) * LOW)


def compressed_gain_db(current):
    current = np.asarray(current, dtype=float)
    return 20 * np.log10(current) - 20 * np.log10(1 + COMPRESSION * current)


def test_straight_gain_by_hand():
    # A = I / (1 + c I) inverts to I = A / (1 - c A)
    target = pwl.straight_gain(compressed_gain_db, LOW, HIGH, 0.0, 1.0)
    bottom, top = compressed_gain_db(LOW), compressed_gain_db(HIGH)
    amplitude = 10 ** ((bottom + (top - bottom) * 0.3) / 20)
    assert target(0.3) == pytest.approx(amplitude / (1 - COMPRESSION * amplitude), rel=1e-9)
    assert target(0.0) == LOW and target(1.0) == HIGH


def test_chords_through_the_compression():
    # six chords over a 35 dB core: 2.00 dB against the plain exponential, 0.56 dB through the compression
    x = np.linspace(0.0, 1.0, 2001)
    points = pwl.breakpoints(0.0, 1.0, 6)
    figures = []
    for target in (pwl.exponential(LOW, 40, 0.0, 1.0), pwl.straight_gain(compressed_gain_db, LOW, HIGH, 0.0, 1.0)):
        slopes, offsets = pwl.chords(target, points)
        figures.append(pwl.deviation_db(x, compressed_gain_db(pwl.transfer(x, slopes, offsets))))
    assert figures == pytest.approx([2.00, 0.56], abs=0.005)


def test_straight_gain_limits():
    with pytest.raises(ValueError, match="gain_db must rise"):
        pwl.straight_gain(lambda current: -compressed_gain_db(current), LOW, HIGH, 0.0, 1.0)
    with pytest.raises(ValueError, match="low must be positive"):
        pwl.straight_gain(compressed_gain_db, HIGH, LOW, 0.0, 1.0)
    with pytest.raises(ValueError, match="gain_db must be a callable"):
        pwl.straight_gain(None, LOW, HIGH, 0.0, 1.0)
    target = pwl.straight_gain(compressed_gain_db, LOW, HIGH, 0.0, 1.0)
    with pytest.raises(ValueError, match="x must lie within the span"):
        target(np.nextafter(1.0, 2.0))
