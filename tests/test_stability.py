import types
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from hyadb import emit, stability

CORNERS = ("tt", "ss_cold", "ff_hot")
CROSSINGS = ("sf_cold", "sf_hot", "fs_cold", "fs_hot", "ss_fastrc_cold", "ff_slowrc_hot")


@pytest.fixture(scope="module")
def margins(design):
    """(label, unity, margin, sized cell, winning cell) at every check point, the loop being the winner's in ngspice."""
    netlist = emit.assembled(design)
    jobs = [(corner, *point) for corner in CORNERS for point in stability.judged_points(design, netlist, corner)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: stability.winning_loop(netlist, job[0], job[1], job[3]), jobs))
    return [(f"{corner} vctrl={vctrl:.3f} cell {winner}", *result, sized, winner)
            for (corner, vctrl, sized, winner), result in zip(jobs, results)]


# THE SIZED BLOCK

def test_every_winning_loop_keeps_its_phase_margin(margins):
    label, unity, margin = stability.worst([row[:3] for row in margins])
    assert margin >= stability.LEAST_MARGIN, f"{label}: {margin:.1f} degrees at {unity / 1e3:.0f} kHz"


def test_the_sizing_names_the_winner_at_every_point(margins):
    lost = [f"{label} (sized {sized})" for label, unity, margin, sized, winner in margins
            if sized != winner or margin is None]
    assert lost == []


# THE CROSSINGS
# The sizing holds no line curves at the mixed process corners, so each point
# takes the cell that wins there in an operating point of the block.

@pytest.fixture(scope="module")
def crossing_margins(design):
    netlist = emit.assembled(design)
    jobs = [(corner, vctrl, cell) for corner in CROSSINGS
            for vctrl, cell in stability.crossing_points(design, netlist, corner)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: stability.winning_loop(netlist, *job), jobs))
    return [(f"{corner} vctrl={vctrl:.3f} cell {cell}", *result) for (corner, vctrl, cell), result in zip(jobs, results)]


def test_every_winning_loop_keeps_its_phase_margin_at_the_crossings(crossing_margins):
    label, unity, margin = stability.worst(crossing_margins)
    assert margin >= stability.LEAST_MARGIN, f"{label}: {margin:.1f} degrees at {unity / 1e3:.0f} kHz"


@pytest.mark.xfail(strict=True, reason="at fs and -20 C the points at 0.148 V and 0.287 V fall on hand-overs, where "
                   "two cells share the win (6.07 nA in cells 1 and 2, 32.8 nA in cells 3 and 4, operating points), "
                   "so a loop broken at one cell's follower does not close while the other holds vc")
def test_every_crossing_point_has_a_winning_loop(crossing_margins):
    lost = [label for label, unity, margin in crossing_margins if margin is None]
    assert lost == []


def test_winners_are_the_highest_input_nodes_in_either_order():
    text = "\n".join(f"node 0 {k} {v}" for k, v in zip(range(1, 4), (0.01, 0.35, 0.02)))
    text += "\n" + "\n".join(f"node 1 {k} {v}" for k, v in zip(range(1, 4), (0.36, 0.02, 0.01)))
    assert stability.parse_winners(text, 2, 3) == [2, 1]
    reordered = "\n".join(reversed(text.splitlines()))
    assert stability.parse_winners(reordered, 2, 3) == [2, 1]


@pytest.mark.parametrize("text, words", [
    ("node 0 1 0.3\nnode 0 2 0.1\n", "point 0, cell 3"),
    ("node 0 1 0.3\nnode 0 2 0.1\nnode 0 3 high\n", "unparsed"),
])
def test_missing_or_garbled_winner_nodes_fail(text, words):
    with pytest.raises(ValueError, match=words):
        stability.parse_winners(text, 1, 3)


# PHASE MARGIN BY HAND

def two_pole(gain, first, second, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin_against_hand_calculation():
    # A = 100, poles at 1 kHz and 100 kHz: |L| = 1 near f = 78.6 kHz, where the
    # phase is -(atan(78.6) + atan(0.786)) = -(89.27 + 38.17) = -127.4 degrees,
    # so the margin is 52.6 degrees.
    frequency = np.logspace(1, 7, 2001)
    unity, margin = stability.phase_margin(frequency, two_pole(100, 1e3, 1e5, frequency))
    assert unity == pytest.approx(78.6e3, rel=0.01)
    assert margin == pytest.approx(52.6, abs=0.3)


def test_single_pole_keeps_ninety_degrees():
    frequency = np.logspace(1, 7, 601)
    unity, margin = stability.phase_margin(frequency, 100 / (1 + 1j * frequency / 1e3))
    assert unity == pytest.approx(100e3, rel=0.01)
    assert margin == pytest.approx(90.6, abs=0.3)


def test_loop_below_unity_is_not_a_winner():
    frequency = np.logspace(1, 7, 61)
    assert stability.phase_margin(frequency, 0.01 / (1 + 1j * frequency / 1e3)) == (None, None)


@pytest.mark.parametrize("first, second, passes", [(1e3, 1.43e5, True), (1e3, 1.34e5, False)])
def test_limit_just_either_side(first, second, passes):
    # the second pole that leaves exactly 45 degrees sits near 1.384e5 Hz for A = 200,
    # where the margin moves by about 0.55 degrees for 3% of that pole
    frequency = np.logspace(1, 7, 4001)
    _, margin = stability.phase_margin(frequency, two_pole(200, first, second, frequency))
    assert (margin >= stability.LEAST_MARGIN) is passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_margin_in_either_order(order):
    rows = [("a", 1e5, 62.0), ("b", 2e5, 47.5), ("c", None, None)][::order]
    assert stability.worst(rows)[0] == "b"


def test_worst_refuses_no_winner():
    with pytest.raises(ValueError, match="no point"):
        stability.worst([("a", None, None)])


@pytest.mark.parametrize("frequency, loop, words", [
    ([1e3], [10 + 0j], "at least two"),
    ([1e3, 2e3], [10 + 0j, np.nan], "finite"),
    ([2e3, 1e3], [10 + 0j, 0.1 + 0j], "rise"),
    ([1e3, 2e3], [10 + 0j, 5 + 0j], "stays above unity"),
])
def test_garbled_loop_fails(frequency, loop, words):
    with pytest.raises(ValueError, match=words):
        stability.phase_margin(np.array(frequency), np.array(loop))


def test_missing_table_fails():
    with pytest.raises(ValueError, match="no loop table"):
        stability.parse_loop("Error: no such vector loop\n")


def test_unparsed_row_fails():
    text = ("Index   frequency       real(loop)      imag(loop)\n" + "-" * 20 + "\n"
            "0\t1.0e+02\t9.1e+01\t-9.6e+00\n1\t1.1e+02\tnan?\n")
    with pytest.raises(ValueError, match="unparsed"):
        stability.parse_loop(text)


def test_netlist_without_the_follower_fails(design):
    with pytest.raises(ValueError, match="no follower"):
        stability.loop_deck(".subckt vga_wta a b\n.ends\n", "tt", 0.3, 1)


# CHECK POINTS

def straight_design(knees):
    # lines of 1 uA/V from knee volts above their taps, 1/2 and 2/1, over 0.1 V to 0.3 V
    curves = {corner: types.SimpleNamespace(current=lambda above, tap_index=None, knee=knee: 1e-6 * max(above - knee, 0.0))
              for corner, knee in knees.items()}
    law = types.SimpleNamespace(ratios=((1, 2), (2, 1)))
    return types.SimpleNamespace(law=law, curves=curves, taps=[0.09, 0.15], span=(0.1, 0.3), segment_count=2,
                                 segments=[{"sink_count": 0}, {"sink_count": 0}], sink=0.0, bias=None)


def test_check_points_follow_each_corner():
    # At tt the lines are 0.5 (v - 0.08) and 2 (v - 0.14), which cross at
    # 0.16 V, so segment 1 wins 0.100 V to 0.1595 V on the 0.5 mV grid. At
    # ff_hot both start 100 mV lower and segment 2 wins the whole span. The
    # points sit in the middle and nine tenths along each stretch:
    # 0.1 + 0.9 * 0.0595 = 0.1536 V and 0.16 + 0.9 * 0.14 = 0.286 V.
    design = straight_design({"tt": -0.01, "ff_hot": -0.11})
    assert stability.winning_stretches(design, "tt") == [pytest.approx((0.1, 0.1595)), pytest.approx((0.16, 0.3))]
    assert stability.check_points(design, "tt") == [(0.1298, 1), (0.1536, 1), (0.23, 2), (0.286, 2), (0.3, 2)]
    assert stability.winning_stretches(design, "ff_hot")[0] is None
    assert stability.check_points(design, "ff_hot") == [(0.2, 2), (0.28, 2), (0.3, 2)]


def test_segment_that_wins_twice_fails():
    # lines that stop 50 mV above their knee leave both outputs at zero from 0.19 V, where segment 1 wins again
    design = straight_design({"tt": -0.01})
    design.curves["tt"] = types.SimpleNamespace(current=lambda above, tap_index=None: 1e-6 * (above + 0.01) * (0 < above + 0.01 < 0.05))
    with pytest.raises(ValueError, match="more than one stretch"):
        stability.winning_stretches(design, "tt")
