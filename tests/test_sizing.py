import dataclasses
import types

import numpy as np
import pytest

from benchrun import ROOT
from hyadb import cli, pwl, sizing

DESIGN = ROOT / "designs/vga.toml"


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

def test_copy_against_the_wta_netlist():
    # a 30 nA winner over rivals of 15, 6, 3, 1.5 and 1 nA, the copy's drain held at 0.6 V (tt)
    from hyadb import emit
    from hyadb.ngspice import model_library, run

    cell = emit.render("vga_wta.spice.j2", wta={**sizing.WTA, "cells": 6})
    inputs = [30e-9, 15e-9, 6e-9, 3e-9, 1.5e-9, 1e-9]
    deck = "\n".join(["* copy", f".lib {model_library()} tt", ".temp 27", cell, "VDD vdd 0 1.2",
                      f"IBN vdd ibn {sizing.WTA_TAIL:g}", f"IBP ibp 0 {sizing.WTA_CELL:g}", "VOUT out 0 0.6",
                      *[f"I{k} vdd in{k} {value:g}" for k, value in enumerate(inputs, 1)],
                      "XDUT vdd 0 in1 in2 in3 in4 in5 in6 out ibn ibp vc vga_wta",
                      ".control", "op", "print -i(vout)", ".endc", ".end"])
    simulated = 100 * (float(run(deck).split("-i(vout) =")[1].split()[0]) / 30e-9 - 1)
    predicted = 100 * (sizing.copy_ratio(30e-9, 0.6, "tt") - 1)
    assert predicted == pytest.approx(simulated, rel=0.4), (predicted, simulated)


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
    # input side (70 + 100) / (100 - 80) = 8.5 and offset side (70 + 80) / 20 = 7.5;
    # at I_IN = 0 with X0 = -10 nA they are 70 / 10 = 7 and 60 / 10 = 6
    law = types.SimpleNamespace(breakpoints=np.array([0.0, 100e-9, 150e-9]), offsets=np.array([-10e-9, 80e-9]))
    lifts = sizing.offset_amplification(law, 70e-9)
    assert lifts[0] == pytest.approx((7.0, 6.0))
    assert lifts[1] == pytest.approx((8.5, 7.5))


def test_sigma_targets_by_hand(design):
    # 0.9 dB on 2.2 sigma: 10 ** (0.9 / 44) = 1.048226, so 4.8226% of spread, and half, 2.4113%, goes to the slope
    assert sizing.spread_of(0.9) == pytest.approx(4.8226, abs=0.0005)
    targets = sizing.sigma_targets(design)
    assert targets["seg4 slope"][1] == pytest.approx(2.4113, abs=0.0005)
    predicted, target, factor = targets["seg4 offset copy"]
    assert factor == pytest.approx((predicted / target) ** 2)


def test_branch_table_covers_every_corner_and_branch(design):
    assert set(design.branches) == set(sizing.CORNERS)
    for branches in design.branches.values():
        assert tuple(branches) == sizing.BRANCHES
        assert all(value > 0 for value in branches.values())


# CASCODE BIAS AND SPAN

def test_cascode_bias_scales_the_current_with_the_corner(monkeypatch):
    seen = []
    monkeypatch.setattr(sizing, "cascode_margin", lambda current, *rest: seen.append(current) or 1.0)
    sizing.cascode_bias({"ss_cold": (50e-9, 200e-9)}, {"ss_cold": 0.5})
    assert seen[0] == pytest.approx(0.5 * sizing.CASCODE_CURRENTS[0])


def fake_margins(table):
    return lambda current, width, ends, corner: table[(round(current * 1e9), width, corner)]


def test_cascode_bias_takes_the_best_least_margin_in_either_order(monkeypatch):
    low = sizing.MARGIN + 0.001
    table = {(round(c * 1e9), w, corner): low for c in sizing.CASCODE_CURRENTS for w in sizing.CASCODE_WIDTHS
             for corner in ("ss_cold", "ff_hot")}
    table[(100, 8.0, "ss_cold")], table[(100, 8.0, "ff_hot")] = low + 0.03, low + 0.02
    table[(125, 8.0, "ss_cold")], table[(125, 8.0, "ff_hot")] = low + 0.01, low + 0.04
    monkeypatch.setattr(sizing, "cascode_margin", fake_margins(table))
    ends = {"ss_cold": (50e-9, 200e-9), "ff_hot": (100e-9, 300e-9)}
    scales = {"ss_cold": 1.0, "ff_hot": 1.0}
    assert sizing.cascode_bias(ends, scales) == (100e-9, 8.0)
    table[(125, 8.0, "ss_cold")] = low + 0.025
    assert sizing.cascode_bias(ends, scales) == (125e-9, 8.0)


def test_cascode_bias_refuses_just_below_the_margin(monkeypatch):
    monkeypatch.setattr(sizing, "cascode_margin", lambda *arguments: sizing.MARGIN - 0.001)
    with pytest.raises(ValueError, match="vcas"):
        sizing.cascode_bias({"tt": (50e-9, 200e-9)}, {"tt": 1.0})
    monkeypatch.setattr(sizing, "cascode_margin", lambda *arguments: sizing.MARGIN + 0.001)
    assert sizing.cascode_bias({"tt": (50e-9, 200e-9)}, {"tt": 1.0}) == (sizing.CASCODE_CURRENTS[0], 4.0)


def test_span_top_keeps_the_follower_margin_and_the_next_step_does_not(design):
    top = design.span[1]
    assert sizing.follower_margin(design.ctrl, top, "ss_cold") >= sizing.MARGIN + sizing.FOLLOWER_GUARD
    if top < sizing.SPAN_TOP:
        assert sizing.follower_margin(design.ctrl, top + 0.01, "ss_cold") < sizing.MARGIN + sizing.FOLLOWER_GUARD


def test_law_error_of_the_sized_design_against_equation_2_14(design):
    # Equation 2.14 gives the one-sided peak of exact chords (0.56 dB over 37.6 dB
    # with six segments). Offsets fitted for equal error above and below can at
    # best halve it, and the quantized slopes of this design cost less than the
    # other half.
    exact = pwl.peak_error_db(design.range_db, design.segment_count)
    assert exact / 2 <= design.law.worst_db < exact


# SEGMENT COPIES AGAINST THE SEGMENT TESTBENCH

@pytest.mark.parametrize("corner, process, temperature", [("tt", "tt", 27), ("ff_hot", "ff", 85)])
def test_segment_copy_errors_against_the_testbench(design, corner, process, temperature, tmp_path):
    from benchrun import run_deck

    from hyadb import emit

    cell = tmp_path / "vga_seg4.spice"
    cell.write_text(emit.render("vga_seg.spice.j2", seg=design.segments[3], name="vga_seg4"))
    figures = run_deck("seg.sp", cell, process, temperature)
    slope, knee = sizing.segment_errors(design, 4, corner, output_node=0.45)
    for predicted, simulated in ((slope, figures["slope_err_pct"][0]), (knee, figures["bp_err_pct"][0])):
        assert predicted == pytest.approx(simulated, abs=0.5), (corner, predicted, simulated)
        assert predicted * simulated > 0, (corner, predicted, simulated)

    # the testbench's idle point: input at half the offset, output at 0.45 V
    if corner == "ff_hot":
        offset = design.pedestal + design.law.offsets[3]
        idle = sizing.idle_output(design, 4, corner, offset / 2, offset, 0.45) * 1e9
        assert idle == pytest.approx(figures["idle_na"][0], rel=0.3), (idle, figures["idle_na"][0])


# FOLLOWER PAIR AGAINST SAMPLED PAIRS

def test_follower_pair_knee_shift_against_40_sampled_pairs(design):
    from hyadb import matching

    ctrl = design.ctrl
    sampled = matching.sampled_follower_shift(ctrl.follower.width, ctrl.follower.drawn_length, ctrl.resistance,
                                              design.taps[3])
    predicted = design.sigma["seg4 follower pair"] / 100 * (design.pedestal + design.law.offsets[3])
    assert predicted == pytest.approx(sampled, rel=0.25), (predicted, sampled)


def test_follower_pairs_refuse_too_few_samples():
    from hyadb import matching

    with pytest.raises(ValueError):
        matching.sampled_follower_shift(1.0, 0.905, 2e6, 0.3, samples=1)
    with pytest.raises(ValueError):
        matching.sampled_follower_shift(0.0, 0.905, 2e6, 0.3)


# FINGER LIMIT

def fake_sizing(monkeypatch, slopes):
    """Stand-ins around size(): slopes maps a finger limit to its worst predicted slope error in %."""
    monkeypatch.setattr(sizing, "generator_range", lambda spec, top: ({}, 38.0, 4e-9, {}))
    monkeypatch.setattr(sizing, "tail_curve", lambda *arguments, **keywords: None)
    monkeypatch.setattr(sizing, "ratio_sigmas", lambda design: {})
    monkeypatch.setattr(sizing, "error_split", lambda design: {})

    def assemble(spec, core_sizes, range_db, exp_low, compression, curve, fingers):
        errors = {"tt": [(0.1, 0.0)], "ff_hot": [(-slopes[fingers], 0.0)]}
        return types.SimpleNamespace(copy_errors=errors, fingers=None)

    monkeypatch.setattr(sizing, "assemble", assemble)


def test_finger_limit_steps_down_until_the_slope_holds(monkeypatch):
    goal = sizing.SLOPE_GOAL
    fake_sizing(monkeypatch, {8: goal + 0.01, 7: goal - 0.01, 6: 0.5, 5: 0.5, 4: 0.5})
    assert sizing.size(None).fingers == 7
    fake_sizing(monkeypatch, {8: goal - 0.01, 7: goal + 0.01, 6: 0.5, 5: 0.5, 4: 0.5})
    assert sizing.size(None).fingers == 8


def test_finger_limit_refuses_when_no_limit_holds(monkeypatch):
    fake_sizing(monkeypatch, dict.fromkeys(range(4, 9), sizing.SLOPE_GOAL + 0.01))
    with pytest.raises(ValueError, match="finger limit"):
        sizing.size(None)


def test_sized_design_keeps_every_slope(design):
    worst = max(abs(slope) for errors in design.copy_errors.values() for slope, _ in errors)
    assert worst <= sizing.SLOPE_GOAL
    assert max(max(ratio) for ratio in design.law.ratios) <= design.fingers
