import math
from pathlib import Path

import numpy as np
import pytest

from hyadb import core, predict, sizing

CASES = Path(__file__).resolve().parent / "cases/predict"
CORNERS = ("tt", "ss_cold", "ff_hot")
SIMULATED = ("range_db", "lin_err_db", "idd_max_ua", "gain_mid_db", "vocm_min_v", "vocm_max_v", "gain_db",
             "bw_khz", "vn_in_uvrms", "thd_pct", "settle_us")

# LISTED MISSES
# (corner, figure) -> the measured miss, each also a row of signoff/pending
SINKS = ("; the model takes each output net of its whole sink, but a new winner's sink is in triode while its node "
         "is near vss, which no run has checked")
MISSES = {
    ("tt", "thd_pct"): "predicted 0.458% against 0.366%, +25.2%",
    ("ss_cold", "thd_pct"): "predicted 0.547% against 0.416%, +31.5%",
    ("ff_hot", "thd_pct"): "predicted 0.383% against 0.314%, +21.9%",
    ("ff_hot", "gain_db"): "predicted -7.15 dB against -6.13 dB at the bottom of the span, -1.02 dB",
    ("ss_cold", "gain_db"): "predicted -9.14 dB against -8.08 dB at the bottom of the span, -1.06 dB",
    ("tt", "settle_us"): "predicted 63.85 us against 40.93 us, +56%" + SINKS,
    ("ss_cold", "settle_us"): "predicted 102.3 us against 69.94 us, +46%: the up steps end a few percent above a "
                              "tie of two segments, where the time goes as one over that margin" + SINKS,
    ("ff_hot", "settle_us"): "predicted 190.85 us against 43.9 us, +335%: the sizing's corner curves put one step "
                             "within a few percent of a tie" + SINKS,
}


def case(corner, figure):
    if (corner, figure) in MISSES:
        return pytest.param(corner, figure, marks=pytest.mark.xfail(strict=True, reason=MISSES[corner, figure]))
    return pytest.param(corner, figure)


@pytest.fixture(scope="module")
def predicted(design):
    found = {}

    def at(corner):
        if corner not in found:
            found[corner] = predict.predict(design, corner)
        return found[corner]
    return at


@pytest.fixture(scope="module")
def simulated(design):
    found = {}

    def run(bench, corner):
        if (bench, corner) not in found:
            found[bench, corner] = predict.simulate(design, bench, corner)
        return found[bench, corner]
    return run


# PREDICTED AGAINST NGSPICE

@pytest.mark.parametrize("corner, figure", [case(c, f) for c in CORNERS for f in SIMULATED])
def test_prediction_against_ngspice(corner, figure, predicted, simulated):
    bench = predict.FIGURES[figure][1]
    (result,) = predict.compare(predicted(corner), simulated(bench, corner), [figure])
    assert result.within, (f"{result.row} at {corner}: predicted {result.predicted:.4g} against ngspice "
                           f"{result.simulated:.4g} (point {result.point}), difference {result.difference:+.3g}")


# SAMPLED AGAINST PREDICTED
# Forty fixed-seed mismatch samples of the dc testbench at tt, under the kit's
# ngspice start-up. The gain sigma is held to 20% and the worst lin_err to 1 dB.

@pytest.fixture(scope="module")
def sampled(design):
    return predict.sampled_dc(design)


def test_gain_sigma_against_forty_samples(predicted, sampled):
    (result,) = predict.compare(predicted("tt"), {"gain_sigma_db": sampled["gain_sigma_db"]}, ["gain_sigma_db"])
    assert result.within, (f"predicted {result.predicted:.3g} dB against {result.simulated:.3g} dB "
                           f"over 40 samples")


def test_worst_sampled_lin_err_against_the_sizing(predicted, sampled):
    (result,) = predict.compare(predicted("tt"), {"lin_err_worst_db": sampled["lin_err_worst_db"]},
                                ["lin_err_worst_db"])
    assert result.within, f"predicted {result.predicted:.2f} dB against {result.simulated:.2f} dB"


def test_every_sample_gives_its_figures(sampled):
    assert len(sampled["gains"]) == 40
    assert np.all(np.isfinite(sampled["gains"])) and np.all(np.isfinite(sampled["errors"]))


def test_sampled_deck_refuses_one_sample(design):
    with pytest.raises(ValueError, match="at least two"):
        predict.sampled_dc(design, samples=1)


def test_sampled_deck_takes_the_process_mismatch_section_and_refuses_swapped_passives(design):
    assert "sky130.lib.spice fs_mm\n.temp 85\n.option seed=3\n" in predict.sampled_deck(design, 3, "fs_hot")
    with pytest.raises(ValueError, match="not the kit's ff section"):
        predict.sampled_deck(design, 3, "ff_hot")


# HAND CALCULATIONS

def test_mid_gain_against_hand_calculation(predicted):
    # The law is a straight line in dB, so mid span is close to the geometric
    # middle of the winner, sqrt(3.83 nA * 300 nA) = 33.9 nA, and the tail is
    # four times that, 136 nA. With gm/I_D = 1 / (n U_T) = 1 / (1.4 * 25.9 mV)
    # = 27.6 per volt, gm = 68 nA * 27.6 = 1.87 uS. R_L is four 62.365 um
    # sections of 0.35 um xhigh_po (0.271 um effective) at 2 kohm per square,
    # 1.84 Mohm, so gm R_L = 3.44, or 10.7 dB with r_o neglected. The pair's and
    # the loads' r_o take some tenths of a dB off that.
    assert predicted("tt")["gain_mid_db"] == pytest.approx(10.7, abs=2.0)


def test_bandwidth_against_hand_calculation(predicted):
    # At the bottom of the span the tail carries about 15 nA, so the devices'
    # r_o lie far above R_L and the pole is 1 / (2 pi R_L C) with C = 2 pF of
    # load and 0.15 pF of node: 1 / (2 pi * 1.84 Mohm * 2.15 pF) = 40.2 kHz.
    assert predicted("tt")["bw_khz"][0] == pytest.approx(40.2, rel=0.2)


def test_thd_against_hand_calculation(predicted):
    # ngspice gives 9.53 dB at mid span (tt), a gain of 3.00, so 100 mVpp out
    # needs 16.7 mV peak in. With gm/I_D = 27.6 per volt the tanh argument
    # peaks at a = 16.7 mV * 27.6 / 2 = 0.230, and HD3 = a^2 / 12 = 0.44%. The
    # pair sits at an inversion level of about 0.05, where the EKV law is
    # within a tenth of tanh.
    assert predicted("tt")["thd_pct"] == pytest.approx(0.44, rel=0.2)


def test_thd_law_is_tanh_in_weak_inversion(design, monkeypatch):
    # With gm/I_D at 0.999 of its plateau the EKV pair is a tanh pair, whose
    # third harmonic at a = 0.235 is a^2 / 12 = 0.460%, the higher ones far below.
    real = core.pair_point

    def deep(*arguments):
        point = dict(real(*arguments))
        table = predict.tables.load(core.NFET, design.core["pair_l"], "tt")
        gates = np.linspace(table.axes[2][0], point["vgs"], 60)
        source = 0.70 - point["vgs"]
        point["gm_id"] = 0.999 * max(table("gm_id", gate, point["vds"], source) for gate in gates)
        return point
    monkeypatch.setattr(core, "pair_point", deep)
    thd = predict.thd_pct(design, "tt")
    conditions = predict.benches.conditions(design)
    i_tail = sizing.tail_currents(design, "tt", [conditions.middle])[0]
    amplitude = conditions.thd_output / 2 / 10 ** (predict.core_gain(design, "tt", i_tail) / 20)
    a = amplitude * deep(design.core, i_tail, "tt", 0.70, design.core["vref"])["gm_id"] / 2
    assert thd == pytest.approx(100 * a * a / 12, rel=0.03)


def test_noise_band_against_hand_calculation():
    # 20 Hz to 20 kHz: a flat density of 1 gives 19980, 1/f gives
    # ln(1000) = 6.91, and 1/f^0.88 gives (20000^0.12 - 20^0.12) / 0.12
    # = (3.282 - 1.433) / 0.12 = 15.4.
    assert predict.band_integral(1.0, 0.0, 1.0) == pytest.approx(19980)
    assert predict.band_integral(0.0, 1.0, 1.0) == pytest.approx(6.91, rel=1e-3)
    assert predict.band_integral(0.0, 1.0, 0.88) == pytest.approx(15.4, rel=2e-3)


def test_gain_sigma_tail_term_against_hand_calculation(design):
    # The winner carries about 30 nA at mid span, 7.5 nA per um in the 4/8
    # unit, where gm/I_D is about 25 per volt. A_VT = 5.07 mV um gives one
    # unit 5.07 / sqrt(32) = 0.90 mV, and four tail units against one winner
    # spread by sqrt(1/4 + 1) = 1.12 times that, 2.5% of current. In weak
    # inversion that is 8.69 dB * 0.025 = 0.22 dB of gain.
    _, terms = predict.gain_sigma_db(design)
    assert terms["tail"] == pytest.approx(0.22, rel=0.2)


# COMPARISON

def test_db_figure_just_inside_and_just_past_its_limit():
    assert predict.compare({"gain_mid_db": 10.99}, {"gain_mid_db": 10.0}, ["gain_mid_db"])[0].within
    assert predict.compare({"gain_mid_db": 9.01}, {"gain_mid_db": 10.0}, ["gain_mid_db"])[0].within
    assert not predict.compare({"gain_mid_db": 11.01}, {"gain_mid_db": 10.0}, ["gain_mid_db"])[0].within
    assert not predict.compare({"gain_mid_db": 8.99}, {"gain_mid_db": 10.0}, ["gain_mid_db"])[0].within


def test_relative_figure_just_inside_and_just_past_its_limit():
    assert predict.compare({"idd_max_ua": 1.195}, {"idd_max_ua": 1.0}, ["idd_max_ua"])[0].within
    assert predict.compare({"idd_max_ua": 0.805}, {"idd_max_ua": 1.0}, ["idd_max_ua"])[0].within
    assert not predict.compare({"idd_max_ua": 1.205}, {"idd_max_ua": 1.0}, ["idd_max_ua"])[0].within
    assert not predict.compare({"idd_max_ua": 0.795}, {"idd_max_ua": 1.0}, ["idd_max_ua"])[0].within


def test_list_figure_is_judged_at_its_worst_point_in_either_order():
    guess, truth = [40.0, 50.0, 45.0], [41.0, 65.0, 45.0]
    forward = predict.compare({"bw_khz": guess}, {"bw_khz": truth}, ["bw_khz"])[0]
    backward = predict.compare({"bw_khz": guess[::-1]}, {"bw_khz": truth[::-1]}, ["bw_khz"])[0]
    assert (forward.point, backward.point) == (1, 1)
    assert forward.difference == backward.difference == pytest.approx(50 / 65 - 1)
    assert not forward.within and not backward.within


def test_largest_figure_is_judged_on_its_largest_values_in_either_order():
    guess, truth = [20.0, 59.0, 30.0], [50.0, 25.0, 30.0]
    forward = predict.compare({"settle_us": guess}, {"settle_us": truth}, ["settle_us"])[0]
    backward = predict.compare({"settle_us": guess[::-1]}, {"settle_us": truth[::-1]}, ["settle_us"])[0]
    assert (forward.point, backward.point) == (0, 2)
    assert forward.difference == backward.difference == pytest.approx(59 / 50 - 1)
    assert forward.within and backward.within


def test_largest_figure_just_inside_and_just_past_its_limit():
    for guess, within in ((59.9, True), (40.1, True), (60.1, False), (39.9, False)):
        result = predict.compare({"settle_us": [10.0, guess]}, {"settle_us": [50.0, 10.0]}, ["settle_us"])[0]
        assert result.within is within, guess


def test_largest_figure_of_zeros_fails():
    with pytest.raises(ValueError, match="nowhere above zero"):
        predict.compare({"settle_us": [1.0, 2.0]}, {"settle_us": [0.0, 0.0]}, ["settle_us"])


def test_misses_are_named_by_row_worst_first_in_either_order():
    predicted = {"gain_mid_db": 12.0, "bw_khz": [35.0], "range_db": 33.0}
    simulated = {"gain_mid_db": 10.0, "bw_khz": [50.0], "range_db": 33.5}
    figures = ["gain_mid_db", "bw_khz", "range_db"]
    assert predict.misses(predict.compare(predicted, simulated, figures)) == ["gain_mid", "bandwidth"]
    assert predict.misses(predict.compare(predicted, simulated, figures[::-1])) == ["gain_mid", "bandwidth"]


@pytest.mark.parametrize("guess, truth", [
    ({}, {"range_db": 33.5}),
    ({"range_db": 33.5}, {}),
    ({"range_db": math.nan}, {"range_db": 33.5}),
    ({"range_db": 33.5}, {"range_db": math.nan}),
    ({"range_db": "33.5 dB"}, {"range_db": 33.5}),
    ({"range_db": [33.5, 33.6]}, {"range_db": [33.5]}),
])
def test_missing_or_garbled_figure_fails(guess, truth):
    with pytest.raises(ValueError):
        predict.compare(guess, truth, ["range_db"])


def test_unknown_or_no_figure_fails():
    with pytest.raises(ValueError):
        predict.compare({"speed": 1.0}, {"speed": 1.0}, ["speed"])
    with pytest.raises(ValueError):
        predict.compare({"range_db": 1.0}, {"range_db": 1.0}, [])
    with pytest.raises(ValueError):
        predict.misses([])


def test_bench_output_is_read():
    figures = predict.read_bench((CASES / "dc_tt.out").read_text(), "dc")
    assert figures["gain_mid_db"] == [9.37036]
    assert figures["vocm_max_v"] == [0.69799]
    ac = predict.read_bench((CASES / "ac_tt.out").read_text(), "ac")
    assert ac["bw_khz"] == [43.9258, 44.1321, 44.9665, 47.3824, 53.4177]


@pytest.mark.parametrize("name, bench", [
    ("dc_garbled.out", "dc"), ("dc_nan.out", "dc"), ("dc_missing.out", "dc"), ("ac_short.out", "ac"),
    ("dc_tt.out", "ac"),
])
def test_garbled_or_short_bench_output_fails(name, bench):
    with pytest.raises(ValueError):
        predict.read_bench((CASES / name).read_text(), bench)


def test_step_output_is_read_with_the_design_count(design):
    counts = predict.printed(design, "step")
    assert counts == {"settle_us": 2 * (design.segment_count - 1)}
    text = "".join(f"settle_us = {10 + k}\n" for k in range(counts["settle_us"]))
    assert predict.read_bench(text, "step", counts)["settle_us"] == [10.0 + k for k in range(counts["settle_us"])]
    with pytest.raises(ValueError, match="expected"):
        predict.read_bench(text.split("\n", 1)[1], "step", counts)
    with pytest.raises(ValueError, match="depends on the design"):
        predict.read_bench(text, "step")
