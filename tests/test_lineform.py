import math
import re
from pathlib import Path

import numpy as np
import pytest

from hyadb import lineform, pwl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lineform"
LINE = lineform.Line(native_w=32.0, native_l=0.905, finger_w=4.0, finger_l=8.0, bias=20e-9, bias_sigma_pct=1.5)
TAIL = (4.0, 8.0, 4)          # the WTA input device's W and L, and the core's tail units on it


def law(breakpoints, ratios, offsets):
    slopes = np.array([p / q for p, q in ratios])
    return pwl.Law(breakpoints=np.array(breakpoints), slopes=slopes, offsets=np.array(offsets), ratios=tuple(ratios),
                   peaks_db=np.zeros(len(ratios)))


# HAND CALCULATIONS

def test_knee_sigma_of_the_planned_natives_by_hand():
    assert lineform.knee_sigma_v(LINE) == pytest.approx(8.2e-3 / math.sqrt(32 * 0.905), rel=1e-9)
    assert lineform.knee_sigma_v(LINE) * 1e3 == pytest.approx(1.524, abs=0.001)


def test_bias_term_is_n_ut_times_the_bias_error_by_hand():
    # 1.35 * 25.86 mV * 1.5% at 27 C
    assert lineform.bias_knee_v(LINE) * 1e3 == pytest.approx(0.5237, abs=0.0005)


def test_knee_offset_is_divided_by_vctrl_above_the_knee():
    # a line of 0.4 uA/V whose knee lies 40 nA of the law's units below the point: 100 mV above it
    line = lineform.Line(32.0, 0.905, 4.0, 8.0, 20e-9, 0.0)
    terms = lineform.segment_terms(line, law([0.0, 100e-9], [(1, 1)], [-40e-9]), 0.4e-6, 0, 0.0, 10e-9, TAIL)
    assert terms["knee"] == pytest.approx(100 * lineform.knee_sigma_v(line) / 0.1, rel=1e-9)


def test_area_for_a_knee_target_inverts_the_knee_sigma():
    area = lineform.area_for_knee(1.0e-3)
    assert area == pytest.approx(67.24, rel=1e-9)
    line = lineform.Line(area / 0.905, 0.905, 4.0, 8.0, 20e-9, 0.0)
    assert lineform.knee_sigma_v(line) == pytest.approx(1.0e-3, rel=1e-9)


# THE WORST SEGMENT

def test_the_worst_of_samples_is_the_segment_lifted_most_in_either_order():
    # first points 100 mV and 25 mV above their knees, then 25 mV and 150 mV
    ratios = [(1, 1), (1, 1)]
    second = law([0.0, 100e-9, 200e-9], ratios, [-40e-9, 90e-9])
    first = law([0.0, 100e-9, 200e-9], ratios, [-10e-9, 40e-9])
    db_second, number_second = lineform.worst_of_samples_db(LINE, second, 0.4e-6, [50e-9, 50e-9], TAIL)
    db_first, number_first = lineform.worst_of_samples_db(LINE, first, 0.4e-6, [50e-9, 50e-9], TAIL)
    assert (number_second, number_first) == (1, 0)
    assert db_second == pytest.approx(db_first, rel=1e-12)


def test_gain_sigma_takes_the_segment_that_holds_the_point():
    two = law([0.0, 100e-9, 200e-9], [(1, 1), (2, 1)], [-40e-9, 50e-9])
    _, low = lineform.gain_sigma_db(LINE, two, 0.4e-6, 60e-9, 50e-9, 8.0, TAIL)
    _, high = lineform.gain_sigma_db(LINE, two, 0.4e-6, 150e-9, 50e-9, 8.0, TAIL)
    assert low["knee"] == pytest.approx(100 * math.hypot(lineform.knee_sigma_v(LINE), lineform.bias_knee_v(LINE))
                                        / (100e-9 / 0.4e-6), rel=1e-9)
    assert high["knee"] == pytest.approx(100 * math.hypot(lineform.knee_sigma_v(LINE), lineform.bias_knee_v(LINE))
                                         / (100e-9 / 0.4e-6), rel=1e-9)


# REFUSALS

@pytest.mark.parametrize("width", [0.0, -1.0, float("nan"), "wide"])
def test_a_garbled_native_width_fails(width):
    with pytest.raises(ValueError, match="native_w"):
        lineform.knee_sigma_v(lineform.Line(width, 0.905, 4.0, 8.0, 20e-9, 0.0))


def test_a_point_at_or_below_its_knee_fails():
    one = law([0.0, 100e-9], [(1, 1)], [10e-9])
    with pytest.raises(ValueError, match="below its knee"):
        lineform.segment_terms(LINE, one, 0.4e-6, 0, 10e-9, 5e-9, TAIL)


def test_a_point_below_the_first_breakpoint_fails():
    one = law([50e-9, 100e-9], [(1, 1)], [10e-9])
    with pytest.raises(ValueError, match="first breakpoint"):
        lineform.gain_sigma_db(LINE, one, 0.4e-6, 20e-9, 5e-9, 8.0, TAIL)


def test_a_line_slope_of_zero_fails():
    one = law([0.0, 100e-9], [(1, 1)], [-10e-9])
    with pytest.raises(ValueError, match="slope"):
        lineform.segment_terms(LINE, one, 0.0, 0, 50e-9, 5e-9, TAIL)


# HELD AGAINST THE SAMPLED STUDIES

def sampled_knees(text):
    widths, current = {}, None
    for line in text.splitlines():
        header = re.match(r"natives (\S+)/(\S+), 40 samples", line)
        if header:
            current = (float(header.group(1)), float(header.group(2)))
            widths[current] = []
            continue
        knee = re.search(r"knee sigma (\S+) mV", line)
        if knee and current:
            widths[current].append(float(knee.group(1)))
    return widths


def test_the_knee_area_law_holds_both_sampled_widths():
    # The coefficient was taken from these two runs, so what this holds is the
    # root-of-area law across a fourfold change of width, to 10%.
    widths = sampled_knees((CASES / "cell.txt").read_text())
    assert sorted(widths) == [(8.0, 0.905), (32.0, 0.905)] and all(len(v) == 6 for v in widths.values())
    for (width, length), knees in widths.items():
        rms = math.sqrt(np.mean(np.square(knees)))
        model = 1e3 * lineform.knee_sigma_v(lineform.Line(width, length, 4.0, 8.0, 20e-9, 0.0))
        assert model == pytest.approx(rms, rel=0.10)


# TARGETS

def test_targets_share_what_the_tail_copy_leaves_by_hand():
    # 0.9 dB at 3 sigma is 3.514% of spread; with 2.7% of tail copy, 1.2985% for each of the three other terms
    found = lineform.targets(0.9, 0.060, 2.7)
    assert found["total_pct"] == pytest.approx(3.5142, abs=1e-4)
    assert found["share_pct"] == pytest.approx(math.sqrt(3.5142 ** 2 - 2.7 ** 2) / math.sqrt(3), abs=1e-3)
    assert found["knee_v"] == pytest.approx(found["share_pct"] / 100 * 0.060, rel=1e-12)
    assert found["bias_pct"] == pytest.approx(100 * found["knee_v"] / (1.35 * 8.617e-5 * 300.15), rel=1e-12)


def test_a_tail_copy_that_takes_the_whole_spread_fails():
    with pytest.raises(ValueError, match="leaves nothing"):
        lineform.targets(0.9, 0.060, 3.6)


def test_stack_for_is_the_fewest_devices_that_meet_the_target():
    count, sigma = lineform.stack_for(2.19, 20e-9)
    assert count == 5 and sigma <= 2.19
    fewer = lineform.matching.pair_sigma_pct("pfet_01v8_lvt", 1.0, 8.0 * (count - 1), 20e-9)
    assert fewer > 2.19
    assert lineform.stack_for(sigma - 1e-6, 20e-9)[0] == count + 1


def test_a_target_that_no_stack_meets_fails():
    with pytest.raises(ValueError, match="no stack"):
        lineform.stack_for(0.01, 20e-9)


def test_the_jb_stack_model_holds_the_sampled_mirror():
    # 40 copies of eight pfet 1/8 in series at 20 nA (doc/studies/line_block_bias.py, commit 7461b27)
    # spread by 1.28% and 1.20% against the reference, at 0.85 V and 0.95 V of drain
    sigma = lineform.matching.pair_sigma_pct("pfet_01v8_lvt", 1.0, 64.0, 20e-9)
    assert sigma == pytest.approx(1.24, rel=0.20)


def test_a_negative_bias_error_fails():
    with pytest.raises(ValueError, match="bias_sigma_pct"):
        lineform.bias_knee_v(lineform.Line(32.0, 0.905, 4.0, 8.0, 20e-9, -1.0))


# LINE CURVE

def curve(currents, follower_vds, diodes, taps=(0.10,)):
    gates = tuple(np.linspace(0.0, 0.6, len(currents)))
    return lineform.Curve("tt", taps, gates, (tuple(currents),), (tuple(follower_vds),), ((0.9,) * len(currents),),
                          (tuple(diodes),))


def test_knee_and_slope_of_a_straight_line_by_hand():
    # 1 uA/V from a knee 20 mV above the 0.10 V tap
    line = curve([max(0.0, 1e-6 * (v - 0.12)) for v in np.linspace(0.0, 0.6, 601)], [0.3] * 601, [0.8] * 601)
    knee, slope = line.knee_and_slope()
    assert knee == pytest.approx(0.020, abs=1e-9) and slope == pytest.approx(1e-6, rel=1e-9)


def test_a_line_that_does_not_rise_fails():
    with pytest.raises(ValueError, match="does not rise"):
        curve([1e-9] * 7, [0.3] * 7, [0.8] * 7).knee_and_slope()


def test_follower_drop_by_hand_and_with_more_diode_fingers():
    # at 0.3 V the line carries 200 nA, FA's drain sits at 0.80 V and its V_DS is 0.30 V, so FA's
    # V_GS is 0.3 - (0.8 - 0.3) = -0.2 V; held at vctrl 0.35 V its source sits at 0.55 V and the
    # drain at 0.80 V leaves 0.25 V. With two diode fingers the diode reads at 100 nA, where its
    # drain sits at 0.85 V.
    gates = np.linspace(0.0, 0.6, 7)
    currents = [0.0, 0.0, 100e-9, 200e-9, 300e-9, 400e-9, 500e-9]
    diodes = [0.95 - 0.5 * v for v in gates]
    line = curve(currents, [0.3] * 7, diodes)
    assert line.follower_drop(0.35, 200e-9) == pytest.approx(0.25, abs=1e-9)
    assert line.follower_drop(0.35, 200e-9, 2) == pytest.approx(0.25 + 0.05, abs=1e-9)
    with pytest.raises(ValueError, match="never reaches"):
        line.follower_drop(0.35, 1e-6)


def test_a_garbled_or_short_characterisation_fails():
    with pytest.raises(ValueError, match="garbled"):
        lineform.read_curve("0 1 2\nnot a number\n", "tt")
    with pytest.raises(ValueError, match="columns"):
        lineform.read_curve("0 1 2\n1 2 3\n", "tt")
    row = " ".join(["1"] * 10)
    with pytest.raises(ValueError, match="not a number"):
        lineform.read_curve("\n".join([row] * 400 + ["1 nan" + row[3:]]), "tt")


def test_taps_must_rise_within_the_ramp():
    for taps in ((0.2, 0.1), (-0.01, 0.2), (0.1, 0.7), ()):
        with pytest.raises(ValueError, match="taps"):
            lineform.characterise(lineform.CELL, "tt", taps=taps)


def test_native_width_takes_the_narrowest_scanned_finger_that_holds_the_area():
    count = lineform.NATIVE_FINGERS
    assert lineform.native_width(count * 4.0 * 0.905) == (count * 4.0, count)
    assert lineform.native_width(count * 4.0 * 0.905 + 0.01) == (count * 5.0, count)
    assert lineform.native_width(count * 6.0 * 0.905 + 0.01) == (count * 8.0, count)
    with pytest.raises(ValueError, match="wider"):
        lineform.native_width(count * 8.0 * 0.905 + 0.01)
