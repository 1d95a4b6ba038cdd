import math
import types

import numpy as np
import pytest

from hyadb import emit, ngspice, pwl, sizing, transfer
from hyadb.transfer import LIMIT


@pytest.fixture(scope="module")
def sweep(design):
    return transfer.simulate(design, "tt", emit.assembled(design))


# INVARIANT AT TT

def test_analytic_pwl_error_agrees_with_the_simulated_transfer(design, sweep):
    difference = transfer.compare(sweep.vctrl, sweep.imon, transfer.analytic(design, sweep.vctrl))
    print(f"\nworst {difference.worst:.3f} dB at vctrl {difference.at:.3f} V")
    assert transfer.holds(difference), (difference.worst, difference.at)
    assert np.all(np.abs(difference.simulated - difference.analytic) <= LIMIT)


def test_segment_slopes_and_knees_from_imon(design, sweep, record_property):
    text = transfer.report(design, sweep)
    print("\n" + text)
    record_property("transfer_report", text)
    fits = transfer.segment_fits(sweep, design)
    for number, fit in enumerate(fits, 1):
        record_property(f"seg{number}_slope_pct", round(fit.slope_error, 2))
        record_property(f"seg{number}_knee_pct", round(fit.knee_error, 2))
    assert transfer.segment_faults(fits) == []


def test_winning_segment_against_the_sized_copy_errors(design, sweep):
    # each segment's own output, fitted like imon, against the g_ds tables' slope and knee at tt
    fits = transfer.segment_fits(sweep, design, own=True)
    for number, (fit, (slope, knee)) in enumerate(zip(fits, design.copy_errors["tt"]), 1):
        assert fit.slope_error == pytest.approx(slope, abs=0.5), (number, fit.slope_error, slope)
        assert fit.knee_error == pytest.approx(knee, abs=0.5), (number, fit.knee_error, knee)


def test_sweep_spans_the_design_and_follows_every_segment(design, sweep):
    assert sweep.vctrl[0] == pytest.approx(design.span[0], abs=1e-9)
    assert sweep.vctrl[-1] == pytest.approx(design.span[1], abs=1e-9)
    assert np.all(sweep.imon > 0) and np.all(np.diff(sweep.i_a) > 0)
    assert [region[0] < region[-1] for region in transfer.winning_regions(sweep.inputs)] == [True] * 6


# LIMIT

# Seven points at x = -3 .. 3. The bump [-1, 2, -1] at three neighbours sums
# to zero and has no first moment, so a least-squares line through a straight
# line plus the bump is the straight line, and the distance is the bump itself.
X = np.arange(-3.0, 4.0)
BUMP = np.array([0.0, 0.0, -1.0, 2.0, -1.0, 0.0, 0.0])
LEFT = np.array([-1.0, 2.0, -1.0, 0.0, 0.0, 0.0, 0.0])
RIGHT = LEFT[::-1]


def currents(level_db):
    return 10 ** (np.asarray(level_db) / 20) * 1e-9


def test_just_past_the_limit_fails():
    line = 3.0 * X
    failing = transfer.compare(X, currents(line + 0.155 * BUMP), currents(line))
    assert failing.worst == pytest.approx(0.31, abs=1e-9) and failing.at == 0.0
    assert not transfer.holds(failing)
    passing = transfer.compare(X, currents(line + 0.145 * BUMP), currents(line))
    assert passing.worst == pytest.approx(0.29, abs=1e-9)
    assert transfer.holds(passing)


@pytest.mark.parametrize("left, right, at", [(0.1, 0.2, 2.0), (0.2, 0.1, -2.0)])
def test_worst_difference_in_both_orders(left, right, at):
    line = -X
    difference = transfer.compare(X, currents(line + left * LEFT + right * RIGHT), currents(line))
    assert difference.worst == pytest.approx(0.4, abs=1e-9) and difference.at == at
    swapped = transfer.compare(X, currents(line), currents(line + left * LEFT + right * RIGHT))
    assert swapped.worst == pytest.approx(0.4, abs=1e-9) and swapped.at == at


def test_hand_computed_two_segment_transfer():
    # Lines 1 * (x + 1) and 9 * (x - 8/9) give 1, 2 and 10 at x = 0, 1, 2, so
    # the levels are 0, a = 20 log10 2 = 6.0206 and 20 dB. Their line has a
    # slope of (20 - 0) / 2 = 10 dB and passes the mean (20 + a) / 3 = 8.6735 dB
    # at x = 1, which leaves a - 8.6735 = -2.6529 dB in the middle and
    # 0 - (8.6735 - 10) = +1.3265 dB at both ends. The analytic side is the
    # straight 1, 10, 100 with no distance at all.
    x = np.array([0.0, 1.0, 2.0])
    output = pwl.transfer(x, [1.0, 9.0], [-1.0, 8.0 / 9.0])
    assert output == pytest.approx([1.0, 2.0, 10.0])
    difference = transfer.compare(x, output, [1.0, 10.0, 100.0])
    assert difference.simulated == pytest.approx([1.3265, -2.6529, 1.3265], abs=1e-4)
    assert difference.analytic == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert difference.worst == pytest.approx(2.6529, abs=1e-4) and difference.at == 1.0


@pytest.mark.parametrize("simulated, analytic", [
    ([1.0, math.nan, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, math.inf]),
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 0.0, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, -2.0, 3.0], [1.0, 2.0, 3.0]),
    ([], []),
])
def test_garbled_curve_fails(simulated, analytic):
    with pytest.raises(ValueError):
        transfer.compare([0.1, 0.2, 0.3], simulated, analytic)


def test_worst_that_is_not_a_number_fails():
    garbled = transfer.Difference(math.nan, 0.1, np.zeros(2), np.zeros(2))
    with pytest.raises(ValueError):
        transfer.holds(garbled)


# ANALYTIC CURVE

def fake_design():
    law = types.SimpleNamespace(slopes=np.array([0.5, 2.0]), offsets=np.array([-20e-9, 40e-9]),
                                ratios=((1, 2), (2, 1)))
    return types.SimpleNamespace(law=law, control_curve=(np.array([0.1, 0.5]), np.array([0.0, 100e-9])),
                                 pedestal=60e-9, segment_count=2)


def test_analytic_curve_by_hand():
    # vctrl 0.3 V is I_IN 50 nA: 0.5 * 70 nA = 35 nA against 2 * 10 nA; at 0.5 V, 60 nA against 2 * 60 nA
    design = fake_design()
    assert transfer.analytic(design, [0.3, 0.5]) == pytest.approx([35e-9, 120e-9], rel=1e-12)
    with pytest.raises(ValueError, match="control curve"):
        transfer.analytic(design, [0.09, 0.3])
    with pytest.raises(ValueError, match="control curve"):
        transfer.analytic(design, [0.3, 0.51])



def test_sized_generator_keeps_the_copy_errors_asked_for(design):
    # At segment 4's middle the knee error k moves its output by -4/3 * X0 * k / 100
    # with X0 the offset follower's current, and without copy errors the
    # generator is the law.
    middle = design.points["segment4"]
    (p, q), (_, knee) = design.law.ratios[3], design.copy_errors["tt"][3]
    offset = sizing.follower_current(design.ctrl, design.taps[3], "tt")
    bare = transfer.modelled(design, [middle], keep=())[0]
    kneed = transfer.modelled(design, [middle], keep=("knee",))[0]
    assert kneed - bare == pytest.approx(-p / q * offset * knee / 100, rel=1e-6)
    assert bare == pytest.approx(transfer.analytic(design, [middle])[0], rel=0.005)
    assert transfer.modelled(design, [middle])[0] != kneed

# SEGMENT FITS

def synthetic_sweep(first=(0.52, 39.2e-9), second=(2.0, 100e-9), points=101):
    i_a = np.linspace(50e-9, 150e-9, points)
    inputs = np.array([slope * np.maximum(i_a - knee, 0.0) for slope, knee in (first, second)])
    return transfer.Sweep(vctrl=np.linspace(0.1, 0.3, points), imon=inputs.max(axis=0), i_a=i_a, inputs=inputs)


def test_segment_fit_by_hand():
    # the design asks 1/2 with its knee at 60 - 20 = 40 nA of I_A, the sweep
    # holds 0.52 and 39.2 nA: +4.00% of slope and -2.00% of knee
    fits = transfer.segment_fits(synthetic_sweep(), fake_design())
    assert fits[0].slope == pytest.approx(0.52, rel=1e-9)
    assert fits[0].knee == pytest.approx(39.2e-9, rel=1e-9)
    assert fits[0].slope_error == pytest.approx(4.0, abs=1e-6)
    assert fits[0].knee_error == pytest.approx(-2.0, abs=1e-6)
    assert fits[1].slope_error == pytest.approx(0.0, abs=1e-6)
    assert fits[1].knee_error == pytest.approx(0.0, abs=1e-6)


def test_segment_fit_takes_the_middle_half_of_its_region():
    # Segment 1 wins up to 0.52 (I - 39.2) = 2 (I - 100), I_A = 179.616 / 1.48 =
    # 121.36 nA, so 50 to 121 nA on the 1 nA grid, and its middle half is 67.75
    # to 103.25 nA, 36 points. Segment 2 wins 122 to 150 nA, whose middle half
    # 129 to 143 nA holds 15 points.
    sweep = synthetic_sweep()
    regions = transfer.winning_regions(sweep.inputs)
    assert sweep.i_a[regions[0][-1]] == pytest.approx(121e-9) and sweep.i_a[regions[1][0]] == pytest.approx(122e-9)
    assert [fit.points for fit in transfer.segment_fits(sweep, fake_design())] == [36, 15]


def test_winner_in_both_orders():
    inputs = np.array([[3.0] * 8 + [1.0] * 8, [1.0] * 8 + [3.0] * 8])
    first, second = transfer.winning_regions(inputs)
    assert first.tolist() == list(range(8)) and second.tolist() == list(range(8, 16))
    first, second = transfer.winning_regions(inputs[::-1])
    assert first.tolist() == list(range(8, 16)) and second.tolist() == list(range(8))


def test_segment_that_wins_too_little_or_twice_fails():
    few = np.array([[3.0] * 7 + [1.0] * 9, [1.0] * 7 + [3.0] * 9])
    with pytest.raises(ValueError, match="segment 1 wins at 7 points"):
        transfer.winning_regions(few)
    twice = np.array([[3.0] * 8 + [1.0] * 8 + [3.0] * 8, [1.0] * 8 + [3.0] * 8 + [1.0] * 8])
    with pytest.raises(ValueError, match="more than one stretch"):
        transfer.winning_regions(twice)
    with pytest.raises(ValueError, match="finite"):
        transfer.winning_regions(np.where(np.arange(16) == 3, math.nan, few))


def test_falling_or_garbled_fit_fails():
    with pytest.raises(ValueError, match="positive"):
        transfer.fit_line([1.0, 2.0, 3.0], [3.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        transfer.fit_line([1.0, 2.0, 3.0], [1.0, math.nan, 3.0])
    with pytest.raises(ValueError):
        transfer.fit_line([1.0], [1.0])


def fit(slope_error, knee_error):
    return transfer.SegmentFit(1.0, 1e-7, slope_error, knee_error, 10)


@pytest.mark.parametrize("slope, knee, faults", [
    (9.99, 2.49, 0), (-9.99, -2.49, 0), (10.01, 0.0, 1), (-10.01, 0.0, 1), (0.0, 2.51, 1), (0.0, -2.51, 1),
    (10.01, -2.51, 2),
])
def test_segment_bounds_just_past_each_limit(slope, knee, faults):
    assert len(transfer.segment_faults([fit(slope, knee)])) == faults


def test_segment_fit_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        transfer.segment_faults([fit(math.nan, 0.0)])


# DECK AND PARSER

SPAN = (0.1, 0.11)


def output_row(vctrl, values):
    return " ".join(f"{vctrl:.8e} {value:.8e}" for value in values)


def good_text(segments=2):
    return "\n".join(output_row(v, [-4e-9, 7.7e-8] + [3e-9] * segments)
                     for v in transfer.sweep_points(SPAN)) + "\n"


def test_sweep_points_cover_the_span():
    assert transfer.sweep_points((0.1, 0.51)).size == 206
    assert transfer.sweep_points((0.1, 0.51))[-1] == pytest.approx(0.51)
    assert transfer.sweep_points((0.1, 0.111)).tolist() == pytest.approx([0.1 + 0.002 * k for k in range(6)])
    for span in ((0.2, 0.1), (0.1, math.nan)):
        with pytest.raises(ValueError):
            transfer.sweep_points(span)


def test_parser_reads_every_column():
    sweep = transfer.parse(good_text(), SPAN, 2)
    assert sweep.vctrl.size == 6 and sweep.inputs.shape == (2, 6)
    assert sweep.imon == pytest.approx([4e-9] * 6) and sweep.i_a == pytest.approx([7.7e-8] * 6)


@pytest.mark.parametrize("damage, words", [
    (lambda text: "", "holds 0 rows"),
    (lambda text: text.split("\n", 1)[1], "holds 5 rows"),
    (lambda text: text.replace("3.00000000e-09\n", "\n", 1), "columns"),
    (lambda text: text.replace("7.70000000e-08", "nan", 1), "not finite"),
    (lambda text: text.replace("7.70000000e-08", "7.7e-08x", 1), "not a number"),
    (lambda text: "Index   vctrl   i(vimon)\n" + text, "columns"),
    (lambda text: text.replace("1.00000000e-01", "1.50000000e-01"), "vctrl"),
])
def test_garbled_sweep_fails(damage, words):
    with pytest.raises(ValueError, match=words):
        transfer.parse(damage(good_text()), SPAN, 2)


def test_deck_probes_the_master_and_every_wta_input(design):
    netlist = emit.assembled(design)
    text = transfer.deck(netlist, "tt", design.span, design.segment_count)
    assert "@m.xdut.xctrl.xmaster.msky130_fd_pr__nfet_01v8_lvt[id]" in text
    assert "@m.xdut.xwta.xm1_6.msky130_fd_pr__nfet_01v8_lvt[id]" in text
    assert "dc vctrl 0.100000 0.510000 0.002000" in text
    assert "VIMON imon 0 0.6" in text and "VINP inp 0 0.7" in text and "VINN inn 0 0.7" in text
    with pytest.raises(ValueError, match="nokit"):
        transfer.deck(netlist, "nokit", design.span, design.segment_count)


def test_error_after_a_sweep_counter_fails():
    assert ngspice.printed_error("Reference value :  4.76000e-01\rError: no such vector @m.xdut.xwta.xm1_9")
    assert ngspice.printed_error("Fatal error\n")
    assert not ngspice.printed_error("No. of Data Rows : 206\nno error here\n")


def test_probe_of_a_missing_device_fails(design):
    netlist = emit.assembled(design)
    text = transfer.deck(netlist, "tt", design.span, design.segment_count, step=0.05)
    with pytest.raises(RuntimeError, match="no such vector"):
        ngspice.run(text.replace("xm1_6.", "xm1_9."), outputs=(transfer.OUTPUT,))
