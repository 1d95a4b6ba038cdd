import dataclasses
import math
import types

import numpy as np
import pytest

from benchrun import ROOT
from hyadb import cli, pwl, sizing, spec

DESIGN = ROOT / "designs/vga.toml"


@pytest.fixture(scope="module")
def design():
    return sizing.size(spec.load(DESIGN))


def with_target(request, worst_corner_ua):
    supply = dataclasses.replace(request.supply, worst_corner_ua=worst_corner_ua)
    return dataclasses.replace(request, supply=supply)


# SUPPLY TARGET

def test_supply_target_just_below_the_sized_worst_corner_fails(design):
    worst = max(sum(branches.values()) for branches in design.branches.values()) * 1e6
    with pytest.raises(ValueError, match="supply.worst_corner_ua"):
        sizing.size(with_target(design.spec, round(worst - 0.02, 2)))
    assert sizing.size(with_target(design.spec, round(worst + 0.02, 2))).law.ratios == design.law.ratios


def test_infeasible_design_exits_with_its_limit(tmp_path, capsys):
    text = DESIGN.read_text().replace("worst_corner_ua = 8.5", "worst_corner_ua = 5")
    assert text != DESIGN.read_text()
    path = tmp_path / "starved.toml"
    path.write_text(text)
    assert cli.main(["size", str(path), "--out", str(tmp_path)]) == 2
    assert "supply.worst_corner_ua" in capsys.readouterr().err
    assert not (tmp_path / "netlist").exists()


# WTA COPY

def test_copy_at_the_winners_own_node_is_exact():
    _, node = sizing.winner_nodes(30e-9, "tt")
    assert sizing.copy_ratio(30e-9, node, "tt") == pytest.approx(1.0, abs=1e-9)


def test_copy_reads_high_above_the_winners_node_and_low_below():
    _, node = sizing.winner_nodes(30e-9, "tt")
    assert sizing.copy_ratio(30e-9, node + 0.1, "tt") > 1 > sizing.copy_ratio(30e-9, node - 0.1, "tt")


def test_winner_node_rises_with_the_winner():
    low, high = (sizing.winner_nodes(current, "tt")[1] for current in (10e-9, 300e-9))
    assert high > low + 0.05


# LAW TARGET

def test_law_target_makes_the_gain_straight_in_vctrl():
    winners = np.geomspace(4e-9, 300e-9, 25)
    gains = 20 * np.log10(winners / winners[0]) - 0.02 * np.log(winners / winners[0]) ** 2
    gates = np.linspace(0.1, 0.5, 81)
    inputs = 150e-9 * ((gates - 0.1) / 0.4) ** 1.2
    target = sizing.law_target(winners, gains, gates, inputs)
    levels = np.interp(np.log(target(inputs)), np.log(winners), gains)
    line = gains[0] + (gains[-1] - gains[0]) * (gates - 0.1) / 0.4
    assert np.max(np.abs(levels - line)) < 0.01


def test_law_target_refuses_a_falling_gain_or_control():
    winners = np.geomspace(4e-9, 300e-9, 5)
    gates = np.linspace(0.1, 0.5, 5)
    rising = np.linspace(0, 150e-9, 5)
    with pytest.raises(ValueError, match="gain"):
        sizing.law_target(winners, np.array([0, 1, 3, 2, 4.0]), gates, rising)
    with pytest.raises(ValueError, match="control"):
        sizing.law_target(winners, np.arange(5.0), gates, rising[::-1])


# SEGMENTS AND BUDGET

def test_segments_take_output_fingers_over_diode_fingers():
    law = types.SimpleNamespace(ratios=((4, 3), (3, 4)))
    first, second = sizing.segment_sizes(law)
    assert (first["out_count"], first["diode_count"]) == (4, 3)
    assert (second["out_count"], second["diode_count"]) == (3, 4)


def test_offset_lift_by_hand():
    # (pedestal + I_IN) / (I_IN - X0): (70 + 100) / (100 - 80) = 8.5, and 70 / 10 = 7 at I_IN = 0
    law = types.SimpleNamespace(breakpoints=np.array([0.0, 100e-9, 150e-9]), offsets=np.array([-10e-9, 80e-9]))
    assert sizing.offset_amplification(law, 70e-9) == pytest.approx([7.0, 8.5])


def test_sigma_targets_by_hand(design):
    # 0.9 dB on 2.2 sigma is 4.82% of spread, half of it 2.41% for the slope
    targets = sizing.sigma_targets(design)
    spread = 100 * (10 ** (0.9 / 2.2 / 20) - 1)
    assert targets["seg4 slope"][1] == pytest.approx(spread / 2, rel=1e-9)
    lift = design.split["amplification"][3]
    assert targets["seg4 input copy"][1] == pytest.approx(spread / 2 / lift / math.sqrt(3), rel=1e-9)
    predicted, target, factor = targets["seg4 offset copy"]
    assert factor == pytest.approx((predicted / target) ** 2)


def test_branch_table_covers_every_corner_and_branch(design):
    assert set(design.branches) == set(sizing.CORNERS)
    for branches in design.branches.values():
        assert tuple(branches) == sizing.BRANCHES
        assert all(value > 0 for value in branches.values())


# CASCODE BIAS AND SPAN

def test_cascode_bias_takes_the_least_current_that_keeps_the_margin(monkeypatch):
    floor = sizing.MARGIN + sizing.GUARD
    margins = {(50e-9, 4.0): floor - 0.001, (50e-9, 8.0): floor - 0.001, (75e-9, 4.0): floor + 0.001}
    monkeypatch.setattr(sizing, "cascode_margin",
                        lambda current, width, top, corner: margins.get((current, width), floor + 0.1))
    assert sizing.cascode_bias({"tt": 200e-9}) == (75e-9, 4.0)


def test_cascode_bias_refuses_when_nothing_keeps_the_margin(monkeypatch):
    monkeypatch.setattr(sizing, "cascode_margin", lambda *arguments: 0.0)
    with pytest.raises(ValueError, match="vcas"):
        sizing.cascode_bias({"tt": 200e-9})


def test_span_top_keeps_the_follower_margin_and_the_next_step_does_not(design):
    top = design.span[1]
    assert sizing.follower_margin(design.ctrl, top, "ss_cold") >= sizing.MARGIN + sizing.FOLLOWER_GUARD
    if top < sizing.SPAN_TOP:
        assert sizing.follower_margin(design.ctrl, top + 0.01, "ss_cold") < sizing.MARGIN + sizing.FOLLOWER_GUARD


def test_taps_follow_the_offsets(design):
    assert design.taps == sorted(design.taps)
    for tap, offset in zip(design.taps, design.law.offsets):
        assert design.ctrl.current(tap) == pytest.approx(design.pedestal + offset, rel=2e-3)


def test_law_error_of_the_sized_design_against_equation_2_14(design):
    # Equation 2.14 gives the one-sided peak of exact chords (0.56 dB over 37.6 dB
    # with six segments). Offsets fitted for equal error above and below can at
    # best halve it, and the quantized slopes of this design cost less than the
    # other half.
    exact = pwl.peak_error_db(design.range_db, design.segment_count)
    assert exact / 2 <= design.law.worst_db < exact


# SEGMENT COPIES AGAINST THE SEGMENT TESTBENCH

@pytest.mark.parametrize("corner, process, temperature", [("tt", "tt", 27), ("ff_hot", "ff", 85)])
def test_segment_copy_errors_against_the_testbench(design, corner, process, temperature):
    from benchrun import run_deck

    figures = run_deck("seg.sp", ROOT / "netlist/schematic/vga_seg4.spice", process, temperature)
    slope, knee = sizing.segment_errors(design, 4, corner, output_node=0.45)
    for predicted, simulated in ((slope, figures["slope_err_pct"][0]), (knee, figures["bp_err_pct"][0])):
        assert predicted == pytest.approx(simulated, abs=0.5), (corner, predicted, simulated)
        assert predicted * simulated > 0, (corner, predicted, simulated)

    # the testbench's idle point: input at half the offset, output at 0.45 V
    if corner == "ff_hot":
        offset = design.pedestal + design.law.offsets[3]
        idle = sizing.idle_output(design, 4, corner, offset / 2, offset, 0.45) * 1e9
        assert idle == pytest.approx(figures["idle_na"][0], rel=0.3), (idle, figures["idle_na"][0])
