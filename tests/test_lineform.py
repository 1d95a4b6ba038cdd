import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from hyadb import lineform, pwl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lineform"
LINE = lineform.Line(native_w=32.0, native_l=0.905, finger_w=4.0, finger_l=8.0, bias=20e-9, bias_sigma_pct=1.5)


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
    terms = lineform.segment_terms(line, law([0.0, 100e-9], [(1, 1)], [-40e-9]), 0.4e-6, 0, 0.0, 10e-9)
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
    db_second, number_second = lineform.worst_of_samples_db(LINE, second, 0.4e-6, [50e-9, 50e-9])
    db_first, number_first = lineform.worst_of_samples_db(LINE, first, 0.4e-6, [50e-9, 50e-9])
    assert (number_second, number_first) == (1, 0)
    assert db_second == pytest.approx(db_first, rel=1e-12)


def test_gain_sigma_takes_the_segment_that_holds_the_point():
    two = law([0.0, 100e-9, 200e-9], [(1, 1), (2, 1)], [-40e-9, 50e-9])
    _, low = lineform.gain_sigma_db(LINE, two, 0.4e-6, 60e-9, 50e-9, 8.0)
    _, high = lineform.gain_sigma_db(LINE, two, 0.4e-6, 150e-9, 50e-9, 8.0)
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
        lineform.segment_terms(LINE, one, 0.4e-6, 0, 10e-9, 5e-9)


def test_a_point_below_the_first_breakpoint_fails():
    one = law([50e-9, 100e-9], [(1, 1)], [10e-9])
    with pytest.raises(ValueError, match="first breakpoint"):
        lineform.gain_sigma_db(LINE, one, 0.4e-6, 20e-9, 5e-9, 8.0)


def test_a_line_slope_of_zero_fails():
    one = law([0.0, 100e-9], [(1, 1)], [-10e-9])
    with pytest.raises(ValueError, match="slope"):
        lineform.segment_terms(LINE, one, 0.0, 0, 50e-9, 5e-9)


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


def test_the_prediction_holds_the_sampled_block_prototype(design):
    sys.path.insert(0, str(ROOT / "doc" / "studies"))
    import line_block

    text = (CASES / "block.txt").read_text()
    sampled = re.search(r"40 samples at tt: gain_mid sigma (\S+) dB, lin_err worst (\S+) dB", text)
    nominal = re.search(r"^tt: .*lin_err_db (\S+),", text, re.M)
    assert sampled and nominal
    law, _, slope, _ = line_block.fitted_law(design)
    sigma, _, term, _ = line_block.predicted(design, law, slope)
    assert sigma == pytest.approx(float(sampled.group(1)), rel=0.20)
    assert abs(float(nominal.group(1)) + term - float(sampled.group(2))) <= 1.0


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
