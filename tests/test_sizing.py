import dataclasses
import types

import numpy as np
import pytest

from benchrun import ROOT
from hyadb import cli, emit, pwl, sizing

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

@pytest.mark.xfail(strict=True, reason="the sizing reads the 8/1 pfet follower from the 1 um wide L = 1 um table and "
                   "puts a 30 nA winner's node at 0.549 V, about 80 mV above ngspice, so it predicts +1.14% against "
                   "+2.66% (hyadb:case:width_scaling)")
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


# WTA COMPENSATION

def test_crossing_against_hand_calculation():
    # Poles at 1 MHz and 2 MHz take 45 degrees where (f + f / 2) / (1 - f^2 / 2) = 1
    # (f in MHz), so f^2 + 3 f - 2 = 0 and f = (sqrt(17) - 3) / 2 = 0.5616 MHz.
    assert sizing.crossing((1e6, 2e6), 45.0) == pytest.approx(0.5616e6, rel=1e-3)
    assert sizing.crossing((2e6, 1e6), 45.0) == pytest.approx(0.5616e6, rel=1e-3)
    # one pole far out leaves the other alone: 90 - 45 degrees at f = p
    assert sizing.crossing((1e6, 1e12), 45.0) == pytest.approx(1e6, rel=1e-4)
    # three equal poles take 30 degrees each where f = p tan(30) = 0.5774 p, which leaves 0 degrees,
    # and 15 degrees each at f = 0.2679 p, which leaves 45
    assert sizing.crossing((1e6, 1e6, 1e6), 45.0) == pytest.approx(0.2679e6, rel=1e-3)


@pytest.mark.parametrize("poles, margin", [((0.0, 1e6), 45.0), ((1e6, -1.0), 45.0), ((1e6, 1e6), 90.0),
                                           ((1e6, 1e6), 0.0), ((), 45.0)])
def test_crossing_refuses_a_garbled_loop(poles, margin):
    with pytest.raises(ValueError):
        sizing.crossing(poles, margin)


def test_follower_conductance_against_an_operating_point():
    # the nfet follower of vga_wta, 2 x 4/2, at 400 nA with its source at 0.4 V (tt)
    from hyadb.ngspice import model_library, run

    wta = sizing.WTA
    width = wta["fn_count"] * wta["fn_w"]
    gm, gmbs = sizing.follower_conductance("nfet_01v8_lvt", wta["fn_l"], width, 400e-9, 0.8, 0.4, "tt")
    gate = 0.4 + sizing.tables.load("nfet_01v8_lvt", wta["fn_l"], "tt").vgs_at(400e-9 / width, vds=0.8, vsb=0.4)
    deck = "\n".join(["* follower", f".lib {model_library()} tt", ".temp 27", "VDD d 0 1.2", f"VG g 0 {gate:.4f}",
                      "ISRC s 0 400n", f"XM d g s 0 sky130_fd_pr__nfet_01v8_lvt L={wta['fn_l']:g} W={width:g}",
                      ".control", "op",
                      "print @m.xm.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm.msky130_fd_pr__nfet_01v8_lvt[gmbs]",
                      "print v(s)", ".endc", ".end"])
    text = run(deck)
    values = {name: float(text.split(f"[{name}] =")[1].split()[0]) for name in ("gm", "gmbs")}
    source = float(text.split("v(s) =")[1].split()[0])
    # the source must sit near the 0.4 V the tables were read at
    assert source == pytest.approx(0.4, abs=0.02), source
    assert gm == pytest.approx(values["gm"], rel=0.05)
    assert gmbs == pytest.approx(values["gmbs"], rel=0.1)


def test_compensation_takes_the_neediest_corner_in_either_order(design, monkeypatch):
    found = sizing.compensation(design)
    monkeypatch.setattr(sizing, "CORNERS", tuple(reversed(sizing.CORNERS)))
    assert sizing.compensation(design) == found
    needs = [row["capacitance"] for row in found]
    assert needs == sorted(needs), "a higher segment passes more current, so its bank must not be smaller"
    for row in found:
        low = sizing.comp_unit("low")
        assert row["units"] * low >= row["capacitance"] > (row["units"] - 1) * low or row["units"] == 1


def test_mim_unit_against_the_kit_model():
    # cap_mim_m3_1 takes sw_cap_mim_ca (W + dw) (L + dw): at the low corner
    # 1.78 fF/um2 * 6.055^2 = 65.3 fF, nominal 2.0 fF/um2 * 6.15^2 = 75.6 fF
    assert sizing.comp_unit("low") == pytest.approx(65.3e-15, rel=1e-3)
    assert sizing.comp_unit("nominal") == pytest.approx(75.6e-15, rel=1e-3)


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
    first, second = sizing.segment_sizes(law, {"p_w": 4.0})
    assert (first["out_count"], first["diode_count"]) == (4, 3)
    assert (second["out_count"], second["diode_count"]) == (3, 4)
    first, second = sizing.segment_sizes(law, {"p_w": 4.0}, [1, 2])
    assert (first["out_count"], first["diode_count"]) == (4, 3)
    assert (second["out_count"], second["diode_count"]) == (6, 8)


def test_sigma_targets_by_hand(design):
    # 0.9 dB on 3 sigma: 10 ** (0.9 / 60) = 1.035142, so 3.5142% of spread; the tail copy's
    # share comes off in quadrature and the rest splits three ways
    from hyadb import lineform

    assert lineform.spread_for(0.9) == pytest.approx(3.5142, abs=0.0005)
    tail = design.sigma["seg1 tail copy"][0]
    share = ((3.5142 ** 2 - tail ** 2) / 3) ** 0.5
    assert design.sigma["seg4 slope mirror"][1] == pytest.approx(share, abs=0.002)
    assert design.sigma["seg4 knee"][1] == pytest.approx(share * 2 ** 0.5, abs=0.003)
    assert design.sigma["seg4 tail copy"][1] is None


def test_branch_table_covers_every_corner_and_branch(design):
    assert set(design.branches) == set(sizing.CORNERS)
    for branches in design.branches.values():
        assert tuple(branches) == sizing.BRANCHES
        assert all(value > 0 for value in branches.values())


# SPAN AND DIODE FINGERS

def multiples(design):
    return [seg["diode_count"] // q for seg, (_, q) in zip(design.segments, design.law.ratios)]


def test_span_top_keeps_every_follower_and_the_next_step_does_not(design):
    drops = sizing.follower_drops(design.law, design.taps, design.slope, design.span, design.span_curves,
                                  multiples(design))
    assert min(drops) >= sizing.FOLLOWER_FLOOR
    if design.span[1] < sizing.SPAN_TOP:
        span = (design.span[0], round(design.span[1] + sizing.SPAN_STEP, 3))
        winners, tails = design.tail_curve
        law, taps, slope = sizing.fit_law(winners, sizing.tail_curve(design.core, *design.exp_range)[3],
                                          design.curves["tt"], span, design.segment_count)[:3]
        assert sizing.diode_multiples(law, taps, slope, span, design.span_curves) is None


def test_diode_multiples_take_the_fewest_repeats(monkeypatch):
    # segment 1 needs no repeat, segment 2 needs two
    def drops(law, taps, slope, span, curves, multiples=None):
        multiples = multiples or [1, 1]
        floor = sizing.FOLLOWER_FLOOR
        return [floor + 0.001, floor - 0.001 if multiples[1] < 2 else floor + 0.001]

    monkeypatch.setattr(sizing, "follower_drops", drops)
    assert sizing.diode_multiples(None, [0.1, 0.2], None, None, None) == [1, 2]
    monkeypatch.setattr(sizing, "follower_drops", lambda *arguments: [sizing.FOLLOWER_FLOOR - 0.001] * 2)
    assert sizing.diode_multiples(None, [0.1, 0.2], None, None, None) is None


def test_diode_multiples_judge_each_repeat_at_its_own_sink_shift(monkeypatch):
    # segment 2 (8/5) with m repeats lowers its tap by m * 5 * 2.5 nA / 0.25 uA/V = 50 mV per repeat
    seen = []

    def drops(law, taps, slope, span, curves, multiples=None):
        seen.append((list(multiples), taps[1]))
        return [1.0, 1.0 if multiples[1] == 2 else 0.0]

    monkeypatch.setattr(sizing, "follower_drops", drops)
    law = types.SimpleNamespace(ratios=((1, 6), (8, 5)))
    assert sizing.diode_multiples(law, [0.1, 0.3], 0.25e-6, None, None, 2.5e-9) == [1, 2]
    assert seen[-2] == ([1, 1], pytest.approx(0.25)) and seen[-1] == ([1, 2], pytest.approx(0.2))


def test_every_segment_is_idle_below_its_tap_and_the_taps_rise(design):
    assert all(later > earlier for earlier, later in zip(design.taps, design.taps[1:]))
    assert min(design.taps) >= sizing.LEAST_TAP


def test_law_error_of_the_sized_design_against_equation_2_14(design):
    # Equation 2.14 gives the one-sided peak of exact chords (0.56 dB over 37.6 dB
    # with six segments). Offsets fitted for equal error above and below can at
    # best halve it, and the quantized slopes of this design cost less than the
    # other half.
    exact = pwl.peak_error_db(design.range_db, design.segment_count)
    assert exact / 2 <= design.law.worst_db < exact


# SEGMENT AGAINST ITS TESTBENCH

def predicted_line(design, curve, number=4):
    """Slope error in % and knee error in mV of a unit line at segment number's tap, read as the seg bench reads."""
    from hyadb import benches

    part = benches.segment(design, number)
    tap = design.taps[number - 1]
    low, high = (float(curve.current(v - tap)) for v in (part.first, part.last))
    measured = (high - low) / (part.last - part.first)
    return 100 * (measured / design.slope - 1), 1e3 * (part.first - low / measured - tap - design.knee)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_segment_against_the_testbench(design, corner):
    from benchrun import parse_figures

    from hyadb import emit, lineform
    from hyadb.headroom import corner_setup
    from hyadb.ngspice import run

    models, vdd = corner_setup(corner)
    title, body = (ROOT / "benches" / "seg.sp").read_text().split("\n", 1)
    cell = emit.render("vga_seg.spice.j2", seg=design.segments[3], name="vga_seg4")
    figures = parse_figures(run("\n".join([title, *models, f".param vdd={vdd}", cell, body])))

    # The bench's reference mirrors q outputs on the segment's q diode fingers, on the same ideal 20 nA
    # JB, so the curve is taken with as many fingers at JB's tt value and read at the segment's tap
    # against the sizing's tt S and knee.
    fingers = design.segments[3]["diode_count"]
    curve = lineform.characterise(design.cell, corner, 1.0, sizing.WINNER_NODE, fingers=fingers)
    slope, knee = predicted_line(design, curve)
    assert slope == pytest.approx(figures["line_slope_err_pct"][0], abs=2.0), (corner, slope, knee, figures)
    assert knee == pytest.approx(figures["line_knee_err_mv"][0], abs=2.5), (corner, slope, knee, figures)

    # The segment and its reference share the diode's density, so the curve predicts no error between
    # them but the output fingers' count, p against q at the same V_DS.
    assert abs(figures["slope_err_pct"][0]) < 1.0, (corner, figures)
    assert abs(figures["knee_err_mv"][0]) < 1.0, (corner, figures)


# IDLE SINKS

def test_sink_is_half_a_sunk_bias_unit(design):
    # ibp of 40 nA from 25 nA units: one unit feeds five diode units, 5 nA each,
    # and a stack of two carries half of that
    assert sizing.idle_sink(design.core) == pytest.approx(2.5e-9)
    assert design.sink == pytest.approx(2.5e-9)


@pytest.mark.parametrize("number, ratio, multiple, shift", [
    (0, (8, 1), 2, 0.0),
    (5, (8, 1), 2, 2 * 1 * 2.5e-9 / 0.326e-6),
    (3, (8, 5), 1, 5 * 2.5e-9 / 0.326e-6),
    (2, (3, 4), 1, 4 * 2.5e-9 / 0.326e-6),
    (2, (4, 3), 1, 3 * 2.5e-9 / 0.326e-6),
])
def test_sink_shift_against_hand_calculation(number, ratio, multiple, shift):
    assert sizing.sink_shift(number, ratio, multiple, 2.5e-9, 0.326e-6) == pytest.approx(shift)


def test_every_segment_but_the_first_has_a_sink_for_each_output_finger(design):
    counts = [segment["sink_count"] for segment in design.segments]
    assert counts[0] == 0
    assert counts[1:] == [segment["out_count"] for segment in design.segments[1:]]
    sinks = emit.netlists(design)["vga_comp"].count("sky130_fd_pr__nfet_01v8_lvt")
    assert sinks == sizing.SINK_STACK * sum(counts)


def test_outputs_are_net_of_their_sinks_and_never_negative(design):
    gate = design.span[0]
    lines, outputs, winner = sizing.generator_at(design, gate, "tt")
    scale = sizing.bias_scale(design.bias, "tt")
    for (p, q), line, segment, output in zip(design.law.ratios, lines, design.segments, outputs):
        assert output == pytest.approx(max(0.0, p / q * line - segment["sink_count"] * design.sink * scale))
    assert winner == max(outputs) == outputs[0]
    assert min(outputs) == 0.0


def test_sink_current_against_a_second_simulation(design):
    from hyadb import headroom
    from hyadb.ngspice import run

    models, vdd = headroom.corner_setup("tt")
    deck = "\n".join(["* one idle sink at the bias cell's nref", *models, emit.netlists(design)["vga_bias"],
                      f"VDD vdd 0 {vdd}", "VIN in 0 0.4", "XJK1 in nref mid 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1",
                      "XJK2 mid nref 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1",
                      "Xbias vdd 0 " + " ".join(f"t{k}" for k in range(1, design.segment_count + 1))
                      + " vref ibn ibp icm jbg jlg nref vga_bias",
                      "VBN ibn 0 0.6", "VBP ibp 0 0.6", "VCM icm 0 0.6", ".control", "op",
                      "let sink = -1e9 * i(vin)", "echo sink_na = $&sink", ".endc", ".end"])
    found = [float(line.split("=")[1]) for line in run(deck).splitlines() if line.startswith("sink_na =")]
    # the stack's upper device sees the drain and reads 0.53 of a unit, not half (ngspice, tt)
    assert len(found) == 1
    assert found[0] == pytest.approx(design.sink * 1e9, rel=0.15)
