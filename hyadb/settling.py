import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from hyadb import benches, corners, sizing, tables

BOLTZMANN_OVER_Q = 8.617333e-5   # V/K
BAND = 0.01                      # of the final output, as in the step testbench
NODE_FIXED = 20e-15              # F on each WTA input besides its bank: follower gate, input drain, wiring
NODE_PER_FINGER = 3e-15          # F per slope output finger of the segment on the input
FINGER_SHARE = 0.26              # gate capacitance of a slope-mirror finger against Cox W L (ngspice, tt)
SINK_GRID = np.linspace(0.0, 0.9, 181)   # V, vc at which the input devices' current is tabled
SAMPLES = 5801                   # output samples from the step to the end of the run


@dataclass
class Block:
    """What the hand-over model needs of one sized block at one corner.

    Each WTA input node carries its bank and parasitics (caps) and is pulled
    down by its input device, which sinks sink(vc) in saturation and less in
    triode. Each segment's output follows its slope diode, whose node holds
    mirror_caps. vc is a soft maximum of the input nodes through the two
    followers, with gain follower_gain about the final winner's point.
    """
    caps: np.ndarray              # F per WTA input
    mirror_caps: np.ndarray       # F on each segment's slope diode node
    thermal: float                # V, kT/q
    slope_factor: float           # n of the followers' soft maximum
    follower_gain: float          # V/V from the winning input node to vc
    anchor: tuple                 # (input node, vc) of the final winner, V
    sink_logs: np.ndarray         # log of the input device's saturated current on SINK_GRID
    diode_gm: np.ndarray          # gm / I_D of each slope diode at its final current, 1/V

    def sink(self, vc):
        return float(np.exp(np.interp(vc, SINK_GRID, self.sink_logs)))

    def vc(self, nodes):
        top = float(np.max(nodes))
        width = self.slope_factor * self.thermal
        soft = top + width * math.log(float(np.sum(np.exp((np.asarray(nodes) - top) / width))))
        return self.anchor[1] + self.follower_gain * (soft - self.anchor[0])


def trajectory(block, before, after, nodes, step, stop, samples=SAMPLES):
    """Times from the step to stop and the WTA output, for segment outputs that move from before to after.

    Before the step the block runs from nodes with the outputs at before, and
    after it every output moves to its new value through its slope mirror,
    dI/dt = I (gm / I_D) (I_new - I) / C, while each input node charges with
    its output less what its input device sinks.
    """
    before, after = np.maximum(np.asarray(before, float), 1e-15), np.maximum(np.asarray(after, float), 1e-15)
    count = before.size
    if not (after.size == count == block.caps.size == block.mirror_caps.size == len(nodes)):
        raise ValueError("outputs, nodes and cells differ in number")
    if not 0 <= step < stop:
        raise ValueError(f"step at {step!r} s and stop at {stop!r} s")

    def slope(t, state):
        outputs, voltages = state[:count], state[count:]
        targets = after if t >= step else before
        sunk = block.sink(block.vc(voltages)) * -np.expm1(-np.maximum(voltages, 0.0) / block.thermal)
        mirrors = outputs * block.diode_gm * (targets - outputs) / block.mirror_caps
        return np.concatenate([mirrors, (outputs - sunk) / block.caps])

    tolerance = np.concatenate([np.full(count, 1e-14), np.full(count, 1e-7)])
    state = np.concatenate([before, np.asarray(nodes, float)])
    if step > 0:
        settled = solve_ivp(slope, (0.0, step), state, method="LSODA", rtol=1e-6, atol=tolerance, max_step=0.5e-6)
        if not settled.success:
            raise RuntimeError(f"hand-over model before the step: {settled.message}")
        state = settled.y[:, -1]
    solution = solve_ivp(slope, (step, stop), state, method="LSODA", rtol=1e-6, atol=tolerance, max_step=0.5e-6,
                         dense_output=True)
    if not solution.success:
        raise RuntimeError(f"hand-over model after the step: {solution.message}")
    times = np.linspace(step, stop, samples)
    states = solution.sol(times)
    return times, np.array([block.sink(block.vc(states[count:, k])) for k in range(samples)]), states


def settling_us(times, output, step, band=BAND):
    """Time in us from the step until the output stays within band of its last value, as the testbench reads it."""
    times, output = np.asarray(times, float), np.asarray(output, float)
    if times.ndim != 1 or times.size < 2 or output.shape != times.shape:
        raise ValueError("times and output must be flat and of one length, at least two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(output))):
        raise ValueError("times and output must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    final = output[-1]
    if final == 0:
        raise ValueError("the output ends at zero, so no band about it")
    outside = np.abs(output - final) > band * abs(final)
    last = times[outside].max() if outside.any() else step
    return max(0.0, last - step) * 1e6


# THE SIZED BLOCK

def thermal_voltage(corner):
    return BOLTZMANN_OVER_Q * (corners.known()[corner].temperature + 273.15)


def block_at(design, corner, outputs):
    """The hand-over model of a sized design at a corner, about the segment outputs after the step, in A."""
    final_winner = float(np.max(outputs))
    wta, scale = design.wta, sizing.bias_scale(design.bias, corner)
    thermal = thermal_voltage(corner)
    unit = tables.load("nfet_01v8_lvt", wta["in_l"], corner)
    sink_logs = np.log([wta["in_w"] * unit("id_per_um", gate, sizing.WINNER_NODE) for gate in SINK_GRID])
    vc, node = sizing.winner_nodes(final_winner, corner, scale)
    gain = sizing.loop_poles(final_winner, corner, wta, scale)[1]
    capacitor = sizing.comp_unit(corners.known()[corner].cap)
    factor = 1.0 / (unit("gm_id", vc, sizing.WINNER_NODE) * thermal)
    caps = np.array([row["units"] * capacitor + NODE_FIXED + NODE_PER_FINGER * segment["out_count"]
                     for row, segment in zip(design.compensation, design.segments)])
    mirror_caps = np.array([(s["out_count"] + s["diode_count"]) * FINGER_SHARE * sizing.COX * s["p_w"] * s["p_l"]
                            for s in design.segments])
    return Block(caps, mirror_caps, thermal, factor, gain, (node, vc), sink_logs, diode_gm(design, corner, outputs))


def diode_gm(design, corner, outputs):
    """gm / I_D of each slope diode finger at the current it carries for the given outputs."""
    table = tables.load("pfet_01v8_lvt", design.cell["p_l"], corner)
    found = []
    for segment, output in zip(design.segments, outputs):
        per_um = output / segment["out_count"] / segment["p_w"]
        try:
            gate = table.vgs_at(per_um, vds=sizing.WINNER_NODE)
        except tables.OutOfTable:
            # an idle segment: its output stays near zero, so its gm does not show
            found.append(1.0 / (1.5 * thermal_voltage(corner)))
            continue
        found.append(table("gm_id", gate, sizing.WINNER_NODE))
    return np.array(found)


def loser_nodes(design, corner, outputs, block):
    """Input nodes of the static point for the given outputs: the winner's from the sizing, the others in triode."""
    winner = int(np.argmax(outputs))
    vc, node = sizing.winner_nodes(outputs[winner], corner, sizing.bias_scale(design.bias, corner))
    sink = block.sink(vc)
    return [node if k == winner else -block.thermal * math.log(max(1.0 - output / sink, 1e-9))
            for k, output in enumerate(outputs)]


def step_settling(design, corner, start, end, stop=benches.STEP_STOP, step=benches.STEP_AT):
    """Predicted settle_us of a control step from start to end volts, as the step testbench reads it."""
    before = np.array(sizing.generator_at(design, start, corner)[1])
    after = np.array(sizing.generator_at(design, end, corner)[1])
    block = block_at(design, corner, after)
    nodes = loser_nodes(design, corner, before, block)
    times, output, _ = trajectory(block, before, after, nodes, step, stop)
    return settling_us(times, output, step)


def steps(design):
    """The step testbench's control steps in its own order: each middle to the next, then back."""
    middles = benches.conditions(design).middles
    pairs = []
    for low, high in zip(middles, middles[1:]):
        pairs += [(low, high), (high, low)]
    return pairs


def predicted(design, corner):
    """settle_us of every step of the testbench at a corner."""
    return [step_settling(design, corner, start, end) for start, end in steps(design)]
