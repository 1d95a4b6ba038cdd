import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from hyadb import control, core, corners, follower, matching, pwl, tables

VDD = 1.2
CORNERS = tuple(corners.read())
TYPICAL = "tt"
TAIL_TOP = 1.2e-6             # A, core tail at maximum gain
TAIL_UNITS = 4                # core tail devices per WTA input device
RANGE_MARGIN_DB = 3.0         # generator range above the block's range and its worst compression
SPAN_LOW = 0.10               # V, bottom of the vctrl span
SPAN_TOP = 0.55               # V, the highest span top we ask for
PEDESTAL_FLOOR = 10e-9        # A, least follower current at the bottom offset tap
MAX_FINGERS = 8               # slope fingers on either side
LEAST_FINGERS = 4
SLOPE_GOAL = 2.0              # %, the segment testbench's own goal on the slope
MARGIN = 0.050                # V past V_DSAT

# WTA, in um
WTA = dict(in_w=4.0, in_l=8.0, out_w=4.0, out_l=8.0, fp_w=4.0, fp_l=2.0, fn_w=4.0, fn_l=2.0, fn_count=2,
           cb_w=2.0, cb_l=4.0, tail_w=2.0, tail_l=4.0, bp_w=2.0, bp_l=4.0)
WTA_TAIL = 100e-9             # A into ibn

# The winning cell closes a loop from its input node through both followers
# and vc back to its input device. vc carries the gates of the core's tail, so
# its pole sits near 150 kHz, and the loop would cross unity at 1.6 MHz to
# 3.2 MHz with a negative phase margin (ngspice, tt). A MOS capacitor on each
# input node makes that node the dominant pole and puts the crossing at
# COMP_UNITY for the largest current that the cell passes at any corner.
COMP_UNITY = 70e3             # Hz
FOLLOWER_GAIN = 0.65          # V/V from the input node to vc, both followers
COMP = dict(w=8.0, l=8.0, nf=8)  # pfet_01v8_lvt unit, gate on the input node, the rest on vdd
COX = 8.2e-15                 # F/um2 of pfet_01v8_lvt gate oxide in inversion
WTA_CELL = 20e-9              # A out of ibp
CASCODE_CURRENTS = (50e-9, 75e-9, 100e-9, 125e-9, 150e-9, 200e-9)   # A into the vcas diode
CASCODE_WIDTHS = (4.0, 8.0)   # um, the input copy's cascode
CASCODE_DIODE = (0.5, 8.0)    # um, W and L of the vcas diode
WINNER_NODE = 0.45            # V, input node of a winning WTA cell near 100 nA
LOSER_NODE = 0.05             # V, input node of a losing WTA cell, which its device pulls near vss
IDLE = 1.1                    # a segment is idle once its offset exceeds its input by this factor
# The follower's drain diode, one device of eight 1 um fingers, sits about 35 mV
# further from vdd at ss_cold than the 1 um tables predict, so the follower
# keeps more than the margin in the sizing's own prediction.
FOLLOWER_GUARD = 0.050        # V

# segment, in um
SEGMENT = dict(in_w=8.0, in_l=8.0, cas_w=4.0, cas_l=2.0, p_w=1.0, p_l=8.0, off_count=8)

# the converter's diode, master and cascode match the segment's offset diode, input copy and cascode
CONTROL_DEVICES = {
    "diode": control.Fet("pfet_01v8_lvt", SEGMENT["off_count"], SEGMENT["p_w"], SEGMENT["p_l"]),
    "master": control.Fet("nfet_01v8_lvt", 1, SEGMENT["in_w"], SEGMENT["in_l"]),
    "cascode": control.Fet("nfet_01v8_lvt", 1, SEGMENT["cas_w"], SEGMENT["cas_l"]),
}


@dataclass
class Design:
    spec: object
    core: dict
    ctrl: object              # control.ControlSizing
    bias: object              # control.BiasSizing
    wta: dict
    segments: list            # template values of each segment
    law: pwl.Law              # in I_IN, amperes
    span: tuple               # vctrl at the bottom and the top, V
    pedestal: float           # I_A at the bottom of the span, A
    exp_range: tuple          # winner current at the span ends, A
    range_db: float           # generator range
    compression_db: dict      # corner -> dB
    taps: list                # offset taps, V
    target: object = None     # winner current against I_IN, at tt
    control_curve: tuple = () # vctrl and I_IN at tt
    tail_curve: tuple = ()    # winner and tail current at tt
    points: dict = field(default_factory=dict)    # name -> vctrl of a checked operating point
    branches: dict = field(default_factory=dict)  # corner -> branch -> A
    split: dict = field(default_factory=dict)     # lin_err term -> dB
    sigma: dict = field(default_factory=dict)     # ratio pair -> percent
    copy_errors: dict = field(default_factory=dict)  # corner -> [(slope %, knee %) of each segment]
    fingers: int = MAX_FINGERS  # most fingers on either side of a slope
    compensation: list = field(default_factory=list)  # per WTA input: largest current, gm, capacitor units

    @property
    def segment_count(self):
        return len(self.segments)


# WTA NODES

def winner_nodes(current, corner, scale=1.0):
    """vc and the drain of the winning input device, from the cell's follower loop.

    The nfet follower's source sits at vc and the pfet follower's one V_SG
    below vdd, both off their bodies' rails, so each is looked up at its V_SB.
    scale is the bias cell's output at the corner against its tt value.
    """
    unit = tables.load("nfet_01v8_lvt", WTA["in_l"], corner)
    pfollow = tables.load("pfet_01v8_lvt", WTA["fp_l"], corner)
    nfollow = tables.load("nfet_01v8_lvt", WTA["fn_l"], corner)
    drain, follower_node = 0.45, 0.75
    for _ in range(20):
        vc = unit.vgs_at(current / WTA["in_w"], vds=drain)
        follower_node = vc + nfollow.vgs_at(scale * WTA_TAIL / (WTA["fn_count"] * WTA["fn_w"]), vds=VDD - vc,
                                            vsb=vc)
        step = follower_node - pfollow.vgs_at(scale * WTA_CELL * WTA["cb_w"] / WTA["bp_w"] / WTA["fp_w"],
                                              vds=follower_node, vsb=VDD - follower_node)
        drain = 0.5 * (drain + step)
    return vc, drain


def copy_ratio(current, drain, corner, scale=1.0):
    """A vc-gated unit copy with its drain at drain, against the winner."""
    unit = tables.load("nfet_01v8_lvt", WTA["in_l"], corner)
    vc, node = winner_nodes(current, corner, scale)
    return unit("id_per_um", vc, drain) / unit("id_per_um", vc, node)


def _grid(low, high, count=25):
    return np.geomspace(low, high, count)


def copy_curve(currents, drains, corner, scale=1.0):
    """copy_ratio over a grid of winner currents, each with its own copy drain."""
    return np.array([copy_ratio(i, d, corner, scale) for i, d in zip(currents, drains)])


# GAIN LAW

def tail_curve(core_sizes, exp_low, exp_top, corner=TYPICAL, count=25, scale=1.0):
    """Winner current, tail current, tail node and core gain on a grid over the range.

    The copy into the tail is taken at the tail node's voltage, which falls as
    the pair's V_GS rises, while the winner's drain rises with its current.
    """
    winners = _grid(exp_low, exp_top, count)
    tails = TAIL_UNITS * winners
    vin = core_sizes["vref"]
    for _ in range(3):
        nodes = np.array([vin - core.pair_point(core_sizes, i, corner, vin, vin)["vgs"] for i in tails])
        tails = TAIL_UNITS * winners * copy_curve(winners, nodes, corner, scale)
    gains = np.array([core.gain_db(core_sizes, i, corner) for i in tails])
    return winners, tails, nodes, gains


def law_target(winners, gains, gates, inputs):
    """Winner current against I_IN that makes the core gain a straight line in vctrl.

    gates and inputs sample the control converter: I_IN (I_A less its value at
    the bottom of the span) at each vctrl.
    """
    if np.any(np.diff(gains) <= 0):
        raise ValueError("the core gain must rise with the tail current over the whole range")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the control current must rise with vctrl over the whole span")
    low, high = gates[0], gates[-1]
    levels = gains[0] + (gains[-1] - gains[0]) * (gates - low) / (high - low)
    logs = np.interp(levels, gains, np.log(winners))

    def target(x):
        return np.exp(np.interp(np.asarray(x, dtype=float), inputs, logs))

    return target


# BIAS CELL

def bias_currents(core_sizes, cascode_current):
    return {"ibn": WTA_TAIL, "ibp": WTA_CELL, "icm": core_sizes["icm"], "vcas": cascode_current}


def bias_scale(bias, corner):
    """The bias cell's reference current at a corner against its value at tt.

    The reference is a native follower on an xhigh_po resistor, so it follows
    the native's V_GS as well as the sheet resistance.
    """
    passive = corners.read()[corner].res
    ohms = bias.resistor.value * core.SHEET[passive] / core.SHEET["nominal"]
    current = follower.current(bias.reference_tap, ohms, corner, bias.follower.width, bias.follower.length,
                               control.diode_drain(corner, bias.diode))
    return current / bias.reference


# CASCODE BIAS

def cascode_margin(current, cascode_width, span_currents, corner):
    """Least V_DS past V_DSAT of the cascoded copy and of its master's cascode, from the tables.

    span_currents holds I_A at the bottom and the top of the span. The copy is
    tightest at the top, where its cascode's V_GS is largest, and the master's
    cascode at the bottom, where the master's own V_GS is smallest. The
    cascode is looked up without body effect. With it the tables ask 150 nA,
    which ngspice refuses at ff_hot (the master's cascode keeps 50 mV), because
    the 8 um cascodes and the 0.5 um diode depart from the 1 um tables.
    """
    diode = tables.load("nfet_01v8_lvt", CASCODE_DIODE[1], corner)
    cascode = tables.load("nfet_01v8_lvt", SEGMENT["cas_l"], corner)
    copy = tables.load("nfet_01v8_lvt", SEGMENT["in_l"], corner)
    vcas = core.diode_vgs(diode, current / CASCODE_DIODE[0])
    margins = []
    for index, i_a in enumerate(span_currents):
        cascode_gate = cascode.vgs_at(i_a / cascode_width, 0.2)
        node = vcas - cascode_gate
        gate = core.diode_vgs(copy, i_a / SEGMENT["in_w"])
        if index:
            margins.append(node - copy("vdsat", gate, max(node, 0.05)))
        else:
            drop = max(gate - node, 0.05)
            margins.append(gate - node - cascode("vdsat", cascode_gate, drop))
    return min(margins)


def cascode_bias(span_currents, scales):
    """vcas current and cascode width with the largest least margin of both cascoded nfets over every corner.

    span_currents maps a corner to I_A at the bottom and the top of the span,
    and scales to the bias cell's output at the corner against its tt value.
    The bias cell's reference is a native follower, so the vcas diode's current
    spans about 0.6 to 1.6 times its tt value over the corners. A larger
    current starves the master's cascode at ff_hot and a smaller one the copy
    at ss_cold, so the choice is the best of both, and it must still keep
    MARGIN by the tables.
    """
    best = None
    for current in CASCODE_CURRENTS:
        for width in CASCODE_WIDTHS:
            least = min(cascode_margin(current * scales[corner], width, ends, corner)
                        for corner, ends in span_currents.items())
            if best is None or least > best[0] + 1e-4:
                best = (least, current, width)
    if best[0] < MARGIN:
        raise ValueError(f"no vcas current up to {CASCODE_CURRENTS[-1] * 1e9:g} nA keeps the input copy and its "
                         f"master's cascode {MARGIN * 1e3:g} mV past V_DSAT (best {best[0] * 1e3:.0f} mV)")
    return best[1], best[2]


# SEGMENTS

def segment_sizes(law):
    """Template values of each segment: slope p/q as p output fingers on q diode fingers."""
    sizes = []
    for p, q in law.ratios:
        sizes.append({**SEGMENT, "diode_count": q, "out_count": p})
    return sizes


def middle_points(law, inputs, gates):
    """vctrl at both span ends and in the middle of every segment."""
    points = {"bottom": float(gates[0]), "top": float(gates[-1])}
    bounds = law.breakpoints
    for k in range(len(bounds) - 1):
        middle = 0.5 * (bounds[k] + bounds[k + 1])
        points[f"segment{k + 1}"] = float(np.interp(middle, inputs, gates))
    return points


# CONTROL PATH

def control_curve(ctrl, count=81):
    """vctrl over the span and I_IN of the sized converter at tt."""
    gates = np.linspace(*ctrl.span, count)
    currents = np.array([ctrl.current(v) for v in gates])
    return gates, currents - currents[0]


def follower_margin(ctrl, gate, corner):
    """V_DS past V_DSAT of a converter follower with its gate at gate, from the nvt tables."""
    passive = corners.read()[corner].res
    ohms = ctrl.resistance * core.SHEET[passive] / core.SHEET["nominal"]
    point = follower.solve(gate, ohms, corner, ctrl.follower.width, ctrl.follower.length,
                           control.diode_drain(corner, ctrl.diode))
    table = tables.load(follower.DEVICE, ctrl.follower.length, corner)
    return point.vds - table("vdsat", gate - point.source, point.vds, point.source)


def size_control(pedestal, x_top, offsets=None):
    """Converter for I_A from pedestal to pedestal + x_top over the widest span the ss_cold follower allows.

    The span top walks down in 10 mV steps from SPAN_TOP until the converter
    sizes, which keeps it below the ss_cold tracking limit less its margin,
    and the vctrl follower keeps its V_DS margin at ss_cold.
    """
    refusals = []
    for step in range(int(round((SPAN_TOP - SPAN_LOW) / 0.01))):
        high = round(SPAN_TOP - 0.01 * step, 3)
        try:
            ctrl = control.size_ctrl(SPAN_LOW, high, pedestal, pedestal + x_top, offsets=offsets, **CONTROL_DEVICES)
        except ValueError as error:  # OutOfTable is one
            refusals.append(f"{high:.2f} V: {error}")
            continue
        margin = follower_margin(ctrl, high, "ss_cold")
        if margin >= MARGIN + FOLLOWER_GUARD:
            return ctrl
        refusals.append(f"{high:.2f} V: the vctrl follower keeps {margin * 1e3:.0f} mV past V_DSAT at ss_cold")
    raise ValueError("no span top suits the follower:\n" + "\n".join(refusals[-3:]))


# SIZING

def generator_range(spec, exp_top):
    """Core and range of the winner current: the block's range, the worst compression and a margin."""
    range_db = spec.gain.range_db + RANGE_MARGIN_DB
    for _ in range(4):
        exp_low = exp_top / 10 ** (range_db / 20)
        budget = core.Budget(k=TAIL_UNITS, i_exp_min=exp_low, i_exp_max=exp_top, unit_w=WTA["in_w"],
                             unit_l=WTA["in_l"], vref=spec.output.common_mode_v,
                             vin_cm=spec.output.common_mode_v, c_load=spec.output.load_pf * 1e-12)
        core_sizes = core.size_core(budget)
        compression = {c: core.compression_db(core_sizes, c, TAIL_UNITS * exp_low, TAIL_UNITS * exp_top)
                       for c in CORNERS}
        wanted = spec.gain.range_db + max(compression.values()) + RANGE_MARGIN_DB
        if abs(wanted - range_db) < 0.1:
            break
        range_db = wanted
    return core_sizes, range_db, exp_low, compression


def size(spec):
    """The sized design, with the most slope fingers whose segments keep their slope at every corner.

    A slope with many diode fingers runs its diode sparse, so at ff_hot the
    offset copy on the diode's node leaves saturation and the slope falls. The
    finger limit steps down from MAX_FINGERS until every segment's predicted
    slope error at every corner is within SLOPE_GOAL.
    """
    exp_top = TAIL_TOP / TAIL_UNITS
    core_sizes, range_db, exp_low, compression = generator_range(spec, exp_top)
    curve = tail_curve(core_sizes, exp_low, exp_top)
    refused = []
    for fingers in range(MAX_FINGERS, LEAST_FINGERS - 1, -1):
        design = assemble(spec, core_sizes, range_db, exp_low, compression, curve, fingers)
        worst = max(abs(slope) for errors in design.copy_errors.values() for slope, _ in errors)
        if worst <= SLOPE_GOAL:
            design.fingers = fingers
            design.sigma = ratio_sigmas(design)
            design.split = error_split(design)
            return design
        refused.append(f"{fingers} fingers: {worst:.2f}%")
    raise ValueError(f"no finger limit keeps every segment's slope within {SLOPE_GOAL:g}% at every corner: "
                     + ", ".join(refused))


def assemble(spec, core_sizes, range_db, exp_low, compression, curve, fingers):
    """Law, converter, segments, bias and branch table for one finger limit."""
    exp_top = TAIL_TOP / TAIL_UNITS
    winners, tails, _, gains = curve

    # The I_IN scale puts the geometric middle of the chord slopes near one, so
    # the finger ratios centre on 1/1.
    segments = spec.gain.segments
    step = 10 ** (range_db / 20 / segments)
    x_top = exp_low * (step - 1) * segments * step ** ((segments - 1) / 2)

    # The bottom chord's offset lies below the span, so the pedestal of I_A
    # must carry it and still leave the bottom tap its floor current.
    pedestal = 0.3 * x_top
    for _ in range(6):
        ctrl = size_control(pedestal, x_top)
        gates, inputs = control_curve(ctrl)
        target = law_target(winners, gains, gates, inputs)
        law = pwl.search(target, 0.0, float(inputs[-1]), segments, max_fingers=fingers)
        if ctrl.i_a[0] + law.offsets[0] >= PEDESTAL_FLOOR:
            break
        pedestal = 1.1 * (PEDESTAL_FLOOR - law.offsets[0])
    else:
        raise ValueError("the pedestal of I_A cannot carry the bottom chord's offset")
    offsets = [float(ctrl.i_a[0] + offset) for offset in law.offsets]

    # the bias cell's reference is a native follower too, so its outputs move with the corner
    bias = control.size_bias(ctrl.taps, bias_currents(core_sizes, CASCODE_CURRENTS[0]))
    scales = {corner: bias_scale(bias, corner) for corner in CORNERS}
    ends = {c: tuple(follower_current(ctrl, v, c) for v in ctrl.span) for c in CORNERS}
    cascode_current, cascode_width = cascode_bias(ends, scales)
    devices = {**CONTROL_DEVICES, "cascode": control.Fet("nfet_01v8_lvt", 1, cascode_width, SEGMENT["cas_l"])}
    ctrl = control.size_ctrl(*ctrl.span, pedestal, pedestal + x_top, offsets=offsets, **devices)

    design = Design(
        spec=spec, core=core_sizes, ctrl=ctrl, bias=None, wta={**WTA, "cells": segments},
        segments=[{**seg, "cas_w": cascode_width} for seg in segment_sizes(law)], law=law, span=ctrl.span,
        pedestal=float(ctrl.i_a[0]),
        exp_range=(exp_low, exp_top), range_db=range_db, compression_db=compression, taps=list(ctrl.taps),
    )
    design.target, design.control_curve, design.tail_curve = target, (gates, inputs), (winners, tails)
    design.points = middle_points(law, inputs, gates)
    design.bias = control.size_bias(design.taps, bias_currents(core_sizes, cascode_current))
    design.copy_errors = {corner: segment_copy_errors(design, corner) for corner in CORNERS}
    design.compensation = compensation(design)
    design.branches = branch_table(design)
    worst = max(design.branches, key=lambda corner: sum(design.branches[corner].values()))
    total = sum(design.branches[worst].values()) * 1e6
    if total > spec.supply.worst_corner_ua:
        raise ValueError(f"{spec.source}: supply.worst_corner_ua of {spec.supply.worst_corner_ua:g} uA cannot be "
                         f"met, the sized block draws {total:.2f} uA at {worst} at the top of the span")
    return design


# BRANCH TABLE

BRANCHES = (
    "core tail and loads",
    "core load reference",
    "CMFB",
    "segment outputs",
    "segment input copies",
    "offset followers",
    "control follower and I_A master",
    "WTA tail and cell bias",
    "bias string and references",
)


def compensation(design):
    """Per WTA input: the largest current it passes, its input device's gm there, and the capacitor units.

    Each cell's largest current is its segment's output at the segment's right
    breakpoint, or at the top of the span for the last, at the corner that
    gives the most. The loop crosses unity near gm * FOLLOWER_GAIN / C.
    """
    gates, inputs = design.control_curve
    ends = [float(np.interp(bound, inputs, gates)) for bound in design.law.breakpoints[1:]]
    ends[-1] = design.span[1]
    unit = COX * COMP["w"] * COMP["l"]
    rows = []
    for k, gate in enumerate(ends):
        current, gm = 0.0, 0.0
        for corner in CORNERS:
            output = generator_at(design, gate, corner)[2][k]
            if output <= 0:
                continue
            current = max(current, output)
            gm = max(gm, output * matching.gm_id("nfet_01v8_lvt", WTA["in_w"], WTA["in_l"], output, corner,
                                                 vds=WINNER_NODE))
        if gm <= 0:
            raise ValueError(f"segment {k + 1} passes no current at its right end at any corner")
        need = gm * FOLLOWER_GAIN / (2 * math.pi * COMP_UNITY)
        rows.append({"current": current, "gm": gm, "capacitance": need, "units": max(1, math.ceil(need / unit))})
    return rows


def follower_current(ctrl, gate, corner):
    """A converter follower's current at a corner, its resistor at the corner's sheet resistance."""
    passive = corners.read()[corner].res
    ohms = ctrl.resistance * core.SHEET[passive] / core.SHEET["nominal"]
    return follower.current(gate, ohms, corner, ctrl.follower.width, ctrl.follower.length,
                            control.diode_drain(corner, ctrl.diode))


def generator_at(design, gate, corner):
    """I_A, the offsets, every segment's output and the winner at one vctrl and corner.

    Each segment's slope and knee carry their predicted copy errors at the
    corner, where the sizing has worked them out.
    """
    i_a = follower_current(design.ctrl, gate, corner)
    offsets = [follower_current(design.ctrl, tap, corner) for tap in design.taps]
    errors = design.copy_errors.get(corner, [(0.0, 0.0)] * design.segment_count)
    outputs = [p / q * (1 + slope / 100) * max(0.0, i_a - offset * (1 + knee / 100))
               for (p, q), offset, (slope, knee) in zip(design.law.ratios, offsets, errors)]
    return i_a, offsets, outputs, max(outputs)


def branch_currents(design, corner):
    """Supply current of each branch at the top of the span, in A, predicted from the tables.

    The string follows the sheet resistance. The bias cell's outputs follow its
    native reference (bias_scale), and so do the WTA's tail and cell bias and
    the CMFB, which they feed.
    """
    i_a, offsets, outputs, winner = generator_at(design, design.span[1], corner)
    passive = corners.read()[corner].res
    sheet = core.SHEET["nominal"] / core.SHEET[passive]
    scale = bias_scale(design.bias, corner)
    sizes, bias = design.core, design.bias
    icm = bias.predicted["icm"] * scale
    string = VDD / sum(r.value for _, _, r in bias.string) * sheet
    sourced = sum(bias.predicted[name] for name in control.SOURCED)
    feed = bias.units["ibp"] * bias.reference
    return {
        "core tail and loads": TAIL_UNITS * winner,
        "core load reference": winner,
        "CMFB": icm * (sizes["cm_tail_count"] * 1.5 + sizes["trim_count"]),
        "segment outputs": sum(outputs),
        "segment input copies": design.segment_count * i_a,
        "offset followers": sum(offsets),
        "control follower and I_A master": 2 * i_a,
        "WTA tail and cell bias": (WTA_TAIL + WTA_CELL * (1 + design.segment_count)) * scale,
        "bias string and references": string + (sourced + feed + bias.reference) * scale,
    }


def branch_table(design):
    return {corner: branch_currents(design, corner) for corner in CORNERS}


# ERROR BUDGET

def offset_amplification(law, pedestal):
    """Lift of a relative copy error at each segment's first point: (input side, offset side).

    The segment subtracts its offset from a copy of I_A, pedestal included, so
    an error of the input copy is divided by what is left at the knee as
    (pedestal + I_IN) / (I_IN - X0), and an error of the offset copy as
    (pedestal + X0) / (I_IN - X0).
    """
    lifts = []
    for start, offset in zip(law.breakpoints[:-1], law.offsets):
        left = start - offset
        lifts.append((float((pedestal + start) / left), float((pedestal + offset) / left)))
    return lifts


def ratio_sigmas(design, corner=TYPICAL):
    """Predicted current sigma in percent of every ratio pair, at the first point of its segment.

    The converter's follower pair (the vctrl follower against a segment's offset
    follower) shifts the knee by its threshold difference times the slope of
    I_A against vctrl. It is given in percent of the offset current. The
    resistors' own mismatch is not counted.
    """
    sigmas = {}
    wta, ctrl = design.wta, design.ctrl
    native = math.sqrt(2) * matching.threshold_coefficient(follower.DEVICE, ctrl.follower.length) \
        / math.sqrt(ctrl.follower.width * ctrl.follower.length)
    for k, ((p, q), seg) in enumerate(zip(design.law.ratios, design.segments), 1):
        start = design.law.breakpoints[k - 1]
        segment_input = design.pedestal + start
        offset = design.pedestal + design.law.offsets[k - 1]
        diode = segment_input - offset
        sigmas[f"seg{k} input copy"] = matching.pair_sigma_pct(
            "nfet_01v8_lvt", seg["in_w"], seg["in_l"], segment_input, corner)
        sigmas[f"seg{k} offset copy"] = matching.ratio_sigma_pct(
            "pfet_01v8_lvt", seg["p_w"], seg["p_l"], offset / seg["off_count"], seg["off_count"],
            seg["off_count"], corner)
        sigmas[f"seg{k} follower pair"] = 100 * native * control_slope(design, design.taps[k - 1]) / offset
        sigmas[f"seg{k} slope"] = matching.ratio_sigma_pct(
            "pfet_01v8_lvt", seg["p_w"], seg["p_l"], diode / q, p, q, corner)
    winner = math.sqrt(design.exp_range[0] * design.exp_range[1])
    sigmas["WTA output copy"] = matching.pair_sigma_pct("nfet_01v8_lvt", wta["in_w"], wta["in_l"], winner, corner)
    sigmas["I_A copy"] = matching.pair_sigma_pct("pfet_01v8_lvt", ctrl.diode.width, ctrl.diode.length,
                                                 design.pedestal + 0.5 * design.law.breakpoints[-1], corner)
    return sigmas


def control_slope(design, gate, step=0.005):
    """dI_A / dvctrl of the converter at tt, in A per V."""
    return (design.ctrl.current(gate + step) - design.ctrl.current(gate - step)) / (2 * step)


def tail_currents(design, corner, gates):
    """Core tail current at each vctrl in gates, at a corner.

    The winner comes from the generator at the corner (follower model, finger
    ratios and the segments' copy errors), and its copy into the tail is taken
    at the corner's own tail node.
    """
    gates = np.atleast_1d(np.asarray(gates, dtype=float))
    winners = np.array([generator_at(design, v, corner)[3] for v in gates])
    grid, tails, _, _ = tail_curve(design.core, 0.8 * winners.min(), 1.2 * winners.max(), corner, count=15,
                                   scale=bias_scale(design.bias, corner))
    return winners * np.interp(np.log(winners), np.log(grid), tails / grid)


def predicted_gain(design, corner, count=41):
    """vctrl and the core's gain in dB over the span at a corner, from the quantized law and the tables."""
    gates = np.linspace(*design.span, count)
    gains = np.array([core.gain_db(design.core, tail, corner) for tail in tail_currents(design, corner, gates)])
    return gates, gains


def error_split(design):
    """The linear-in-dB error of the sized law, split into the budget's terms, in dB."""
    law = design.law
    x = np.linspace(0.0, law.breakpoints[-1], 401)
    gates = np.interp(x, design.control_curve[1], design.control_curve[0])
    level = 20 * np.log10(pwl.transfer(x, law.slopes, law.offsets) / design.target(x))
    ripple = pwl.deviation_db(gates, level)
    corners = {}
    for corner in CORNERS:
        gates_c, gains = predicted_gain(design, corner)
        corners[corner] = pwl.deviation_db(gates_c, gains)

    # one sigma of each segment's current at its first point, held on the worst of 40 samples
    mismatch = 0.0
    amplification = offset_amplification(law, design.pedestal)
    for k, (lift_in, lift_off) in enumerate(amplification, 1):
        spread = math.hypot(lift_in * design.sigma[f"seg{k} input copy"], lift_in * design.sigma["I_A copy"],
                            lift_off * design.sigma[f"seg{k} offset copy"],
                            lift_off * design.sigma[f"seg{k} follower pair"],
                            design.sigma[f"seg{k} slope"], design.sigma["WTA output copy"])
        mismatch = max(mismatch, 2.2 * 20 * math.log10(1 + spread / 100))
    # Sigma falls as the root of gate area at a fixed current in weak inversion,
    # so the area that would meet the mismatch term scales with the square of
    # the miss in spread, not in dB.
    target = design.spec.gain.lin_err_split.mismatch_db
    area_factor = max(1.0, (spread_of(mismatch) / spread_of(target)) ** 2)
    return {"ripple": ripple, "corners": corners, "worst corner": max(corners.values()),
            "compression and copy": max(corners.values()) - ripple, "mismatch": mismatch,
            "amplification": amplification, "mismatch area factor": area_factor}


def spread_of(db, samples_sigma=2.2):
    """One sigma of current spread, in percent, that gives db on the worst of 40 samples."""
    return 100 * (10 ** (db / samples_sigma / 20) - 1)


def sigma_targets(design):
    """Per ratio pair: (predicted sigma %, target sigma %, gate-area factor to meet the target).

    The mismatch term must hold on the worst of 40 samples, 2.2 sigma, so a
    segment's current at its first point may spread by one sigma s. The knee,
    the slope, the WTA copy and what is left share s equally in quadrature. The
    knee's share is split again between the input copy, the I_A copy, the offset
    copy and the follower pair, each divided by its own lift. Sigma falls as the
    root of gate area at a fixed current, so the area factor is the square of
    the miss.
    """
    share = spread_of(design.spec.gain.lin_err_split.mismatch_db) / 2
    targets = {}
    lifts = design.split["amplification"]
    for k, (lift_in, lift_off) in enumerate(lifts, 1):
        targets[f"seg{k} input copy"] = share / 2 / lift_in
        targets[f"seg{k} offset copy"] = share / 2 / lift_off
        targets[f"seg{k} follower pair"] = share / 2 / lift_off
        targets[f"seg{k} slope"] = share
    targets["WTA output copy"] = share
    targets["I_A copy"] = share / 2 / max(lift_in for lift_in, _ in lifts)
    return {name: (design.sigma[name], target, max(1.0, (design.sigma[name] / target) ** 2))
            for name, target in targets.items()}


# SEGMENT COPIES AT THEIR NODE VOLTAGES

def segment_errors(design, number, corner, output_node=0.45, count=41):
    """Slope and knee errors in percent of one segment, as its testbench reads them, from the g_ds tables.

    The slope diode's copy drives the WTA input node at output_node, while the
    offset copy sits on the slope diode's own node, so each copies its diode
    at another V_SD. The input copy is cascoded and taken as exact.
    """
    seg, (p, q) = design.segments[number - 1], design.law.ratios[number - 1]
    table = tables.load("pfet_01v8_lvt", seg["p_l"], corner)
    offset = design.pedestal + design.law.offsets[number - 1]
    master = core.diode_vgs(table, offset / (seg["off_count"] * seg["p_w"]))
    master_current = table("id_per_um", master, master)

    def output(i_a):
        diode_current = max(i_a - offset, 1e-12)
        for _ in range(60):
            vsg = core.diode_vgs(table, diode_current / (q * seg["p_w"]))
            copied = offset * table("id_per_um", master, vsg) / master_current
            step = max(i_a - copied, 1e-12)
            if abs(step - diode_current) < 1e-15:
                break
            diode_current = 0.5 * (diode_current + step)
        vsg = core.diode_vgs(table, diode_current / (q * seg["p_w"]))
        return p / q * diode_current * table("id_per_um", vsg, VDD - output_node) / table("id_per_um", vsg, vsg)

    start = design.pedestal + design.law.breakpoints[number - 1]
    stop = design.pedestal + design.law.breakpoints[number]
    low, high = output(start), output(stop)
    slope = (high - low) / (stop - start)
    knee = start - low / slope
    return 100 * (slope / (p / q) - 1), 100 * (knee / offset - 1)


def segment_copy_errors(design, corner):
    """(slope %, knee %) of every segment at a corner, its output at the winner's node in mid segment."""
    errors = []
    for number in range(1, design.segment_count + 1):
        middle = 0.5 * (design.law.breakpoints[number - 1] + design.law.breakpoints[number])
        (p, q), offset = design.law.ratios[number - 1], design.law.offsets[number - 1]
        _, node = winner_nodes(p / q * (middle - offset), corner, bias_scale(design.bias, corner))
        errors.append(segment_errors(design, number, corner, node))
    return errors


def idle_output(design, number, corner, input_current, offset_current, node):
    """Output of a segment at or below its knee, from the pfet tables.

    The slope diode's node settles where the offset copy, pulled out of
    saturation, and the diode together carry the input. Below the table's
    lowest V_DS a device's current is taken as linear in V_DS.
    """
    seg, (p, q) = design.segments[number - 1], design.law.ratios[number - 1]
    table = tables.load("pfet_01v8_lvt", seg["p_l"], corner)
    floor = table.axes[1][0]

    def current(vsg, vsd):
        if vsd >= floor:
            return table("id_per_um", vsg, vsd)
        return table("id_per_um", vsg, floor) * vsd / floor

    gate = core.diode_vgs(table, offset_current / (seg["off_count"] * seg["p_w"]))

    def excess(drop):
        return (seg["off_count"] * seg["p_w"] * current(gate, drop)
                + q * seg["p_w"] * current(drop, drop) - input_current)

    drop = brentq(excess, 1e-5, 0.6, xtol=1e-7)
    return p * seg["p_w"] * table("id_per_um", drop, VDD - node)


def idle_leakage(design, corner="ff_hot"):
    """Smallest winner, the largest output of an idle segment at the bottom of the span, and their ratio."""
    i_a, offsets, _, smallest = generator_at(design, design.span[0], corner)
    idle = [idle_output(design, k, corner, i_a, offset, LOSER_NODE)
            for k, offset in enumerate(offsets, 1) if offset > IDLE * i_a]
    return smallest, max(idle), smallest / max(idle)
