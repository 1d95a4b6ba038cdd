import math

import numpy as np
import pytest

from hyadb import settling

THERMAL = 0.02585   # V at 27 C


def block(count, caps, sink, gain=0.0, anchor=(0.4, 0.3), factor=1.5, mirror=1e-12, gm=20.0):
    """A hand-made hand-over model: sink is the input device's current against vc."""
    logs = np.log([sink(vc) for vc in settling.SINK_GRID])
    return settling.Block(np.full(count, caps), np.full(count, mirror), THERMAL, factor, gain, anchor, logs,
                          np.full(count, gm))


# HAND CALCULATIONS

def test_slew_of_a_new_winner_against_hand_calculation():
    # The old winner holds vc, so the new winner's input device sinks
    # I_old (1 - exp(-V / U_T)) while its segment brings I_old + dI. Then
    # C dV/dt = dI + I_old exp(-V / U_T), whose solution from 0 V is
    # V = U_T ln(((dI + I_old) exp(t dI / (C U_T)) - I_old) / dI).
    # With C = 0.1 pF, I_old = 10 nA and dI = 1 nA, at 20 us
    # t dI / (C U_T) = 7.737, so V = 25.85 mV * ln((11 * 2291 - 10) / 1) = 0.262 V,
    # where C V / dI alone would take 26 us.
    old, rise, caps = 10e-9, 1e-9, 0.1e-12
    model = block(2, caps, lambda vc: old)
    times, _, states = settling.trajectory(model, [old, old + rise], [old, old + rise], [0.4, 0.0], 0.0, 40e-6)
    at = int(np.argmin(abs(times - 20e-6)))
    expected = THERMAL * math.log(((rise + old) * math.exp(times[at] * rise / (caps * THERMAL)) - old) / rise)
    assert expected == pytest.approx(0.262, abs=0.002)
    assert states[3, at] == pytest.approx(expected, rel=2e-3)


def test_loop_decay_of_a_winner_against_hand_calculation():
    # A winner 0.5 mV off its point returns with tau = C n U_T / (a I): the input
    # device's gm is I / (n U_T) and the followers pass a of the node to vc.
    # With C = 1 pF, I = 10 nA, n = 1.5 and a = 0.7, tau = 5.54 us.
    factor, gain, current, caps = 1.5, 0.7, 10e-9, 1e-12
    anchor = (0.4, 0.3)

    def sink(vc):
        return current * math.exp((vc - anchor[1]) / (factor * THERMAL))
    model = block(1, caps, sink, gain, anchor, factor)
    tau = caps * factor * THERMAL / (gain * current)
    assert tau == pytest.approx(5.54e-6, rel=0.01)
    times, _, states = settling.trajectory(model, [current], [current], [anchor[0] + 0.0005], 0.0, 5 * tau)
    at = int(np.argmin(abs(times - tau)))
    assert (states[1, at] - anchor[0]) / 0.0005 == pytest.approx(math.exp(-times[at] / tau), rel=0.01)


def test_slope_mirror_against_hand_calculation():
    # dI/dt = I g (I_1 - I) / C_x is logistic: I = I_1 / (1 + (I_1 / I_0 - 1) exp(-g I_1 t / C_x)).
    # With I_0 = 10 nA, I_1 = 20 nA, g = 20 per volt and C_x = 2 pF the rate is
    # 2e5 per second, so 5 us after the step I = 20 / (1 + exp(-1)) = 14.62 nA.
    model = block(1, 1e-9, lambda vc: 1e-12, mirror=2e-12, gm=20.0)
    times, _, states = settling.trajectory(model, [10e-9], [20e-9], [0.2], 1e-6, 12e-6)
    at = int(np.argmin(abs(times - 6e-6)))
    expected = 20e-9 / (1 + math.exp(-2e5 * (times[at] - 1e-6)))
    assert expected == pytest.approx(14.62e-9, rel=0.01)
    assert states[0, at] == pytest.approx(expected, rel=1e-3)


# SETTLING TIME

def test_settling_is_read_at_the_last_excursion_in_either_order():
    times = np.arange(8) * 1e-6
    early = [0.0, 1.5, 1.0, 1.0, 1.0, 1.011, 1.0, 1.0]
    late = [0.0, 1.011, 1.0, 1.0, 1.0, 1.5, 1.0, 1.0]
    assert settling.settling_us(times, early, 0.0) == pytest.approx(5.0)
    assert settling.settling_us(times, late, 0.0) == pytest.approx(5.0)


def test_settling_band_just_inside_and_just_past():
    times = np.arange(5) * 1e-6
    assert settling.settling_us(times, [1.0, 1.0099, 1.0, 1.0, 1.0], 0.0) == 0.0
    assert settling.settling_us(times, [1.0, 1.0101, 1.0, 1.0, 1.0], 0.0) == pytest.approx(1.0)
    assert settling.settling_us(times, [1.0, 0.9899, 1.0, 1.0, 1.0], 0.0) == pytest.approx(1.0)


@pytest.mark.parametrize("times, output, words", [
    ([0.0], [1.0], "at least two"),
    ([0.0, 1.0], [1.0], "one length"),
    ([0.0, 1.0], [1.0, math.nan], "finite"),
    ([1.0, 0.0], [1.0, 1.0], "rise"),
    ([0.0, 1.0], [1.0, 0.0], "zero"),
])
def test_garbled_waveform_fails(times, output, words):
    with pytest.raises(ValueError, match=words):
        settling.settling_us(times, output, 0.0)


def test_mismatched_block_fails():
    model = block(2, 1e-13, lambda vc: 1e-8)
    with pytest.raises(ValueError, match="differ in number"):
        settling.trajectory(model, [1e-8], [1e-8], [0.1, 0.1], 0.0, 1e-6)
    with pytest.raises(ValueError, match="step"):
        settling.trajectory(model, [1e-8, 1e-8], [1e-8, 1e-8], [0.1, 0.1], 2e-6, 1e-6)


# THE SIZED BLOCK

def test_steps_follow_the_testbench_order(design):
    middles = settling.benches.conditions(design).middles
    pairs = settling.steps(design)
    assert len(pairs) == 2 * (design.segment_count - 1)
    assert pairs[:4] == [(middles[0], middles[1]), (middles[1], middles[0]),
                         (middles[1], middles[2]), (middles[2], middles[1])]


def test_the_slew_sets_the_time_of_a_middle_step(design):
    # From the middle of segment 3 to that of segment 4 at tt the new winner
    # gains some 15% over the old one, and the prediction lies between the
    # slew of its bank alone and twice that.
    low, high = settling.steps(design)[4]
    before = settling.sizing.generator_at(design, low, "tt")[1]
    after = settling.sizing.generator_at(design, high, "tt")[1]
    winner = int(np.argmax(after))
    rise = after[winner] - after[int(np.argmax(before))]
    bank = design.compensation[winner]["units"] * settling.sizing.comp_unit("nominal")
    slew = bank * 0.3 / rise * 1e6
    assert slew < settling.step_settling(design, "tt", low, high) < 2 * slew + 20
