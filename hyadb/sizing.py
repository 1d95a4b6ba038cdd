import math
from dataclasses import dataclass, field

import numpy as np

from hyadb import control, core, corners, follower, lineform, matching, pwl, tables

VDD = 1.2
CORNERS = tuple(corners.read())
TYPICAL = "tt"
TAIL_TOP = 1.2e-6             # A, core tail at maximum gain
# The load resistors are sized for this many times the asked bandwidth at the
# high-resistor corner and the bottom of the span. The xhigh_po body runs 12%
# above its 25 C value at -20 C, which ngspice leaves out, and the rest covers
# the node's capacitance.
BANDWIDTH_MARGIN = 1.75
TAIL_UNITS = 4                # core tail devices per WTA input device
RANGE_MARGIN_DB = 3.0         # generator range above the block's range and its worst compression
SPAN_LOW = 0.10               # V, bottom of the vctrl span
SPAN_TOP = 0.55               # V, the highest span top we ask for
SPAN_STEP = 0.01              # V
LEAST_TAP = 0.02              # V, lowest tap that the bias string gives
MAX_FINGERS = 8               # slope fingers on either side
MARGIN = 0.050                # V past V_DSAT
# FA's V_DS is read from the line characterisation, which gives no V_DSAT in
# a transient. ngspice puts FA's V_DSAT near 42 mV at ss_cold in the top line.
FOLLOWER_FLOOR = 0.10         # V, FA's least V_DS at its segment's right end
MOST_MULTIPLE = 2             # a slope's p and q may be repeated up to this many times to ease its diode
# An idle segment's slope diode carries no current, so its output fingers sit
# at V_SG = 0 and pass their off current into the segment's WTA input. At fs
# and 85 C that is 1.5 nA for each 8/8 finger, and the top segment's sixteen
# fingers gave 24 nA against a 5 nA winner at the bottom of the span. No
# finger shape in lvt both cuts this and leaves FA its headroom at sf and
# -20 C (design review Y4). Every segment above the first therefore has a
# sink of SINK_STACK bias units in series for each output finger on its WTA
# input, which takes the off current out, and its tap is lowered so that its
# chord stays in place.
SINK_STACK = 2                # sunk bias units (control.SINK) in series for each output finger
# WTA, in um
# The winner's input node sits at V_GS of its input device and of the nfet
# follower less V_SG of the pfet follower, so it is lowest at sf (fast nfets,
# slow pfets) and highest at fs. With a 4/2 pfet follower it fell to 0.02 V
# at sf and 85 C for the smallest winner, and the output copy read 131% high
# (crossing study). The follower is therefore 8/1, which lifts the node by
# about 0.1 V and keeps the copy spread of the seven corners inside its goal.
WTA = dict(in_w=4.0, in_l=8.0, out_w=4.0, out_l=8.0, fp_w=8.0, fp_l=1.0, fn_w=4.0, fn_l=2.0, fn_count=2,
           cb_w=2.0, cb_l=4.0, tail_w=2.0, tail_l=4.0, bp_w=2.0, bp_l=4.0)
WTA_TAIL = 400e-9             # A into ibn
WTA_CELL = 40e-9              # A out of ibp

# The winning cell closes a loop from its input node through both followers
# and vc back to its input device. A capacitor bank on each input node makes
# that node the dominant pole. vc carries the gates of every input device, the
# output copy and the core's tail, and the winner's nfet follower drives it,
# so its pole is the follower's conductance over those gates. The pfet
# follower drives the nfet follower's gate. Each bank is sized to cross unity
# where these two poles leave LOOP_MARGIN, and no larger, because a new
# winner's input node must rise into its bank at a hand-over with only the few
# nA that its segment has over the old winner. Four times the tail current of
# the first design moved the vc pole from near 290 kHz to 1.04 MHz (ngspice,
# tt, middle of segment 4). The follower-gate pole reads about half of
# ngspice's, and the input device's own lag near its few nA is left out, so
# the two errors partly cancel and ngspice holds the margins (design review,
# H6 to H9).
LOOP_MARGIN = 45.0            # degrees left by the two poles
GATE_SHARE = 0.57             # gate capacitance against Cox W L of the vc devices (ngspice, tt, mid span)
COX = 8.2e-15                 # F/um2 of gate oxide in inversion
# A pfet bank from the input node to vdd loses half its capacitance at a
# winner's input node (0.5 V at ss_cold), where the loop needs it, and keeps
# all of it near vss, where a new winner must charge it. The banks are
# therefore MIM capacitors, whose value does not move with the node. They are
# counted at the low capacitor corner, which meets slow devices at a crossing.
COMP = dict(w=6.0, l=6.0)     # cap_mim_m3_1 unit, top plate on the input node, bottom plate on vdd
MIM = {                       # F/um2 and um added to W and to L, by the kit's capacitor corner
    "low": (1.78e-15, 0.055),
    "nominal": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
}
WINNER_NODE = 0.54            # V, input node of a winning WTA cell near 100 nA (ngspice, tt)


@dataclass
class Design:
    spec: object
    core: dict
    cell: dict                # line cell sizes shared by every segment (lineform.CELL)
    curves: dict              # corner -> lineform.Curve at the design's taps
    span_curves: dict         # corner -> lineform.Curve at lineform.TAPS, from which the span was chosen
    bias: object              # control.BiasSizing
    wta: dict
    segments: list            # template values of each segment
    law: pwl.Law              # in line units: S (vctrl - span bottom), S the line's slope at tt, in A
    span: tuple               # vctrl at the bottom and the top, V
    slope: float              # S, A/V
    knee: float               # knee of a line at tt less its tap, V
    exp_range: tuple          # winner current at the span ends, A
    range_db: float           # generator range
    compression_db: dict      # corner -> dB
    taps: list                # line taps, V
    target: object = None     # winner current against the law's x, at tt
    control_curve: tuple = () # vctrl and the law's x
    tail_curve: tuple = ()    # winner and tail current at tt
    points: dict = field(default_factory=dict)    # name -> vctrl of a checked operating point
    branches: dict = field(default_factory=dict)  # corner -> branch -> A
    split: dict = field(default_factory=dict)     # lin_err term -> dB
    sigma: dict = field(default_factory=dict)     # term -> (predicted %, target %)
    fingers: int = MAX_FINGERS  # most fingers on either side of a slope
    compensation: list = field(default_factory=list)  # per WTA input: largest current, gm, capacitor units
    sink: float = 0.0         # A taken out of a WTA input for each output finger of its segment, at tt

    @property
    def segment_count(self):
        return len(self.segments)

    @property
    def line(self):
        """The line's matching terms (lineform.Line) at its JB stack's sigma."""
        return line_of(self.cell)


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

    gates and inputs sample the law's x at each vctrl, S (vctrl - span bottom)
    in the line form.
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

def bias_currents(core_sizes):
    return {"ibn": WTA_TAIL, "ibp": WTA_CELL, "icm": core_sizes["icm"], "jb": lineform.LINE_BIAS}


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


# SEGMENTS

def line_of(cell):
    """Matching terms of a line (lineform.Line), JB's copy sigma against the bias cell's diode included."""
    jb = matching.pair_sigma_pct("pfet_01v8_lvt", cell["source_w"], cell["source_l"] * cell["source_count"],
                                 lineform.LINE_BIAS)
    return lineform.Line(cell["native_w"], cell["native_l"], cell["p_w"], cell["p_l"], lineform.LINE_BIAS, jb)


def segment_sizes(law, cell, multiples=None):
    """Template values of each segment: slope p/q as m p output fingers on m q diode fingers, and its sinks."""
    multiples = multiples or [1] * len(law.ratios)
    return [{**cell, "diode_count": m * q, "out_count": m * p, "sink_count": m * p if k else 0}
            for k, ((p, q), m) in enumerate(zip(law.ratios, multiples))]


# IDLE SINKS

def idle_sink(core_sizes):
    """Current of one output finger's sink at tt, in A: a stack of SINK_STACK sunk bias units."""
    reference = control.REFERENCE
    feed, diode, _ = control.sink_ratio(bias_currents(core_sizes)["ibp"], reference)
    return feed * reference / diode / SINK_STACK


def sink_shift(number, ratio, multiple, sink, slope):
    """vctrl by which a segment's tap is lowered so that its sink leaves its chord in place.

    The segment gives m p / (m q) of its line less m p sinks, which is zero
    where the line carries m q sinks, so the knee moves up by m q sink / S.
    The first segment has no sink.
    """
    return 0.0 if number == 0 else multiple * ratio[1] * sink / slope


def sink_shifts(law, multiples, sink, slope):
    return [sink_shift(k, ratio, m, sink, slope) for k, (ratio, m) in enumerate(zip(law.ratios, multiples))]


def lowered(taps, law, multiples, sink, slope):
    """taps, each lowered by its segment's sink_shift."""
    return [tap - shift for tap, shift in zip(taps, sink_shifts(law, multiples, sink, slope))]


def middle_points(law, inputs, gates):
    """vctrl at both span ends and in the middle of every segment."""
    points = {"bottom": float(gates[0]), "top": float(gates[-1])}
    bounds = law.breakpoints
    for k in range(len(bounds) - 1):
        middle = 0.5 * (bounds[k] + bounds[k + 1])
        points[f"segment{k + 1}"] = float(np.interp(middle, inputs, gates))
    return points


# LAW IN LINE UNITS

def fit_law(winners, gains, curve, span, segments, fingers=MAX_FINGERS):
    """Quantized law, taps, S and knee of the lines over span, from the tt curve.

    The law's x is S (vctrl - span bottom), S the line's slope at tt. A chord
    with offset X0 puts its line's tap at span bottom + X0 / S less the knee
    of a line against its tap.
    """
    knee, slope = curve.knee_and_slope()
    low, high = span
    gates = np.linspace(low, high, 81)
    inputs = slope * (gates - low)
    target = law_target(winners, gains, gates, inputs)
    law = pwl.search(target, 0.0, float(inputs[-1]), segments, max_fingers=fingers)
    taps = [float(low + offset / slope - knee) for offset in law.offsets]
    return law, taps, slope, knee, target, (gates, inputs)


def segment_ends(law, slope, span):
    """vctrl at each segment's right breakpoint, the span top for the last."""
    ends = [span[0] + bound / slope for bound in law.breakpoints[1:]]
    ends[-1] = span[1]
    return ends


def follower_drops(law, taps, slope, span, curves, multiples=None):
    """Least V_DS of each segment's FA at its right end over the corners, from the unit-segment curves."""
    multiples = multiples or [1] * len(taps)
    drops = []
    for (_, q), tap, gate, m in zip(law.ratios, taps, segment_ends(law, slope, span), multiples):
        drops.append(min(curve.follower_drop(gate, float(curve.current(gate - tap)), q * m)
                         for curve in curves.values()))
    return drops


def diode_multiples(law, taps, slope, span, curves, sink=0.0):
    """Per segment, the fewest repeats of its p and q that keep FA FOLLOWER_FLOOR of V_DS at every corner.

    The slope diode's V_SG takes FA's headroom at the top of its segment, most
    at ss_cold, and repeating the fingers lowers its current density without
    changing the slope. Each repeat also adds sinks, whose current the line
    must carry as well (sink_shift). None where MOST_MULTIPLE does not suffice.
    """
    found = []
    for number in range(len(taps)):
        for m in range(1, MOST_MULTIPLE + 1):
            multiples = [1] * len(taps)
            multiples[number] = m
            moved = list(taps)
            if sink:
                moved[number] -= sink_shift(number, law.ratios[number], m, sink, slope)
            if follower_drops(law, moved, slope, span, curves, multiples)[number] >= FOLLOWER_FLOOR:
                found.append(m)
                break
        else:
            return None
    return found


def winner_range_db(winners):
    """The range of the winner current in dB."""
    return 20 * math.log10(winners[-1] / winners[0])


def span_fit(winners, gains, curves, segments, sink=0.0):
    """Law, taps, span and finger repeats with the highest span top at which every FA keeps its headroom.

    The span top walks down from SPAN_TOP in SPAN_STEP. The taps returned are
    lowered for the segments' sinks.
    """
    refusals = []
    for step in range(int(round((SPAN_TOP - SPAN_LOW) / SPAN_STEP)) - 1):
        span = (SPAN_LOW, round(SPAN_TOP - SPAN_STEP * step, 3))
        fit = fit_law(winners, gains, curves[TYPICAL], span, segments)
        law, taps, slope = fit[:3]
        if min(taps) < LEAST_TAP:
            raise ValueError(f"the bottom line's tap falls at {min(taps):.3f} V, below the {LEAST_TAP:g} V that the "
                             f"bias string gives, with {segments} segments over {winner_range_db(winners):.1f} dB of "
                             "winner current: ask fewer gain.segments or a wider gain.range_db")
        multiples = diode_multiples(law, taps, slope, span, curves, sink)
        if multiples:
            return span, (law, lowered(taps, law, multiples, sink, slope), *fit[2:]), multiples
        most = [MOST_MULTIPLE] * len(taps)
        drops = follower_drops(law, lowered(taps, law, most, sink, slope), slope, span, curves, most)
        worst = int(np.argmin(drops))
        refusals.append(f"{span[1]:.2f} V: FA of segment {worst + 1} keeps {drops[worst] * 1e3:.0f} mV")
    raise ValueError(f"no span top keeps every FA {FOLLOWER_FLOOR * 1e3:.0f} mV of V_DS at every corner:\n"
                     + "\n".join(refusals[-3:]))


# SIZING

def generator_range(spec, exp_top):
    """Core and range of the winner current: the block's range, the worst compression and a margin."""
    range_db = spec.gain.range_db + RANGE_MARGIN_DB
    for _ in range(4):
        exp_low = exp_top / 10 ** (range_db / 20)
        budget = core.Budget(k=TAIL_UNITS, i_exp_min=exp_low, i_exp_max=exp_top, unit_w=WTA["in_w"],
                             unit_l=WTA["in_l"], vref=spec.output.common_mode_v,
                             vin_cm=spec.output.common_mode_v, c_load=spec.output.load_pf * 1e-12,
                             bw_min_hz=BANDWIDTH_MARGIN * spec.output.bandwidth_min_khz * 1e3)
        core_sizes = core.size_core(budget)
        compression = {c: core.compression_db(core_sizes, c, TAIL_UNITS * exp_low, TAIL_UNITS * exp_top)
                       for c in CORNERS}
        wanted = spec.gain.range_db + max(compression.values()) + RANGE_MARGIN_DB
        if abs(wanted - range_db) < 0.1:
            break
        range_db = wanted
    return core_sizes, range_db, exp_low, compression


def corner_curves(cell, bias, taps=lineform.TAPS):
    """The unit segment's curves at taps and every corner, JB following the bias cell's reference."""
    return {corner: lineform.characterise(cell, corner, 1.0 if corner == TYPICAL else bias_scale(bias, corner),
                                          WINNER_NODE, taps)
            for corner in CORNERS}


def own_taps(cell, law, taps, slope, span, shifts=None):
    """Taps moved so that each line's own knee at tt, not the characterised line's, lies on its chord.

    A line's knee moves by a few mV with its tap through the natives' body
    effect, so the taps are set from curves taken at the taps themselves, twice.
    shifts lowers each tap further for its segment's sinks (sink_shifts).
    """
    shifts = shifts or [0.0] * len(taps)
    for _ in range(2):
        curve = lineform.characterise(cell, TYPICAL, 1.0, WINNER_NODE, taps)
        taps = [float(span[0] + offset / slope - curve.knee_and_slope(k)[0] - shift)
                for k, (offset, shift) in enumerate(zip(law.offsets, shifts))]
    return taps


def tail_spec():
    """The tail copy against the winning WTA input device: its W, L and the tail units per device."""
    return WTA["in_w"], WTA["in_l"], TAIL_UNITS


def native_goal(spec, law, taps, slope, knee, exp_low):
    """Gate area of each native and the knee sigma it is sized for, in V.

    The natives' knee takes its equal share of the mismatch term's spread at
    the nearest first point (lineform.targets). The tail copy is the WTA's and
    the core's and is taken as it is, so where it leaves no share or a
    smaller one than itself, the knee is sized down to the tail copy's own
    level and no further, because more area there buys nothing that shows.
    """
    firsts = [(start - offset) / slope for start, offset in zip(law.breakpoints[:-1], law.offsets)]
    nearest = min(firsts)
    tail = matching.ratio_sigma_pct("nfet_01v8_lvt", WTA["in_w"], WTA["in_l"], exp_low, TAIL_UNITS, 1)
    floor = tail / 100 * nearest
    try:
        wanted = lineform.targets(spec.gain.lin_err_split.mismatch_db, nearest, tail)["knee_v"]
    except ValueError:
        wanted = floor
    goal = max(wanted, floor)
    return lineform.area_for_knee(goal), goal


def size(spec):
    """The sized design: core, law in line units, natives sized for the knee, taps, bias and branch table."""
    exp_top = TAIL_TOP / TAIL_UNITS
    core_sizes, range_db, exp_low, compression = generator_range(spec, exp_top)
    winners, tails, _, gains = tail_curve(core_sizes, exp_low, exp_top)
    segments = spec.gain.segments
    sink = idle_sink(core_sizes)

    # the bias cell's reference is a native follower, so JB and every output move with the corner
    # The natives' width moves the law's fit, and the fit the width. Where the
    # two alternate between widths, the wider one is kept, since it meets the
    # knee's share at both.
    cell = dict(lineform.CELL)
    tried = []
    for _ in range(6):
        tt = lineform.characterise(cell, TYPICAL, 1.0, WINNER_NODE)
        law, taps, slope, knee, _, _ = fit_law(winners, gains, tt, (SPAN_LOW, SPAN_TOP), segments)
        bias = control_bias([max(tap, LEAST_TAP) for tap in taps], core_sizes, cell)
        curves = corner_curves(cell, bias)
        span, (law, taps, slope, knee, target, line_axis), multiples = span_fit(winners, gains, curves, segments,
                                                                               sink)
        area, _ = native_goal(spec, law, taps, slope, knee, exp_low)
        width, fingers = lineform.native_width(area)
        if width == cell["native_w"]:
            break
        if width in tried:
            width = max(width, cell["native_w"])
            if width == cell["native_w"]:
                break
            cell = {**cell, "native_w": width, "native_nf": fingers}
            tried.append(width)
            continue
        tried.append(cell["native_w"])
        cell = {**cell, "native_w": width, "native_nf": fingers}
    else:
        raise ValueError("the natives' width does not settle")
    span_curves = curves
    taps = own_taps(cell, law, taps, slope, span, sink_shifts(law, multiples, sink, slope))
    curves = corner_curves(cell, control_bias(taps, core_sizes, cell), taps)

    design = Design(
        spec=spec, core=core_sizes, cell=cell, curves=curves, span_curves=span_curves, bias=None, wta={**WTA, "cells": segments},
        segments=segment_sizes(law, cell, multiples), law=law, span=span, slope=slope, knee=knee,
        exp_range=(exp_low, exp_top), range_db=range_db, compression_db=compression, taps=taps, sink=sink,
    )
    design.target, design.control_curve, design.tail_curve = target, line_axis, (winners, tails)
    design.points = middle_points(law, line_axis[1], line_axis[0])
    design.bias = control_bias(taps, core_sizes, cell)
    design.compensation = compensation(design)
    design.branches = branch_table(design)
    design.sigma = sigma_terms(design)
    design.split = error_split(design)
    worst = max(design.branches, key=lambda corner: sum(design.branches[corner].values()))
    total = sum(design.branches[worst].values()) * 1e6
    if total > spec.supply.worst_corner_ua:
        raise ValueError(f"{spec.source}: supply.worst_corner_ua of {spec.supply.worst_corner_ua:g} uA cannot be "
                         f"met, the sized block draws {total:.2f} uA at {worst} at the top of the span; raise it "
                         f"to {math.ceil(total * 10) / 10:g} uA or more, since the core's top tail and the WTA's "
                         "tail are fixed by the law and the hand-over")
    return design


def control_bias(taps, core_sizes, cell):
    return control.size_bias(taps, bias_currents(core_sizes), line=cell)


# BRANCH TABLE

BRANCHES = (
    "core tail and loads",
    "core load reference",
    "CMFB",
    "segment outputs",
    "lines",
    "line followers",
    "WTA tail and cell bias",
    "bias string and references",
)


def follower_conductance(model, length, width, current, vds, vsb, corner):
    """gm and gmbs of a source follower at its current, in S, from the tables.

    gmbs is the slope of the logarithm of the current in V_SB at the
    follower's V_GS, taken over 50 mV either side within the table.
    """
    table = tables.load(model, length, corner)
    gate = table.vgs_at(current / width, vds=vds, vsb=vsb)
    gm = table("gm_id", gate, vds, vsb) * current
    low = max(vsb - 0.05, float(table.axes[0][0]))
    high = min(vsb + 0.05, float(table.axes[0][-1]))
    if high <= low:
        raise tables.OutOfTable(f"{model} L={length:g} at {corner} has no V_SB span about {vsb:g} V")
    fall = math.log(table("id_per_um", gate, vds, low)) - math.log(table("id_per_um", gate, vds, high))
    return gm, fall / (high - low) * current


def loop_poles(current, corner, wta, scale=1.0, tail_units=TAIL_UNITS):
    """The vc pole and the follower-gate pole of the winning loop in Hz, and the gain from the input node to vc.

    The followers carry the tail and the cell bias at the bias cell's output
    (scale against tt). vc carries every input device, the output copy and the
    core's tail units with their reference, and the follower's gate the nfet
    follower, each at GATE_SHARE of its oxide.
    """
    vc, _ = winner_nodes(current, corner, scale)
    gm_n, gmbs_n = follower_conductance("nfet_01v8_lvt", wta["fn_l"], wta["fn_count"] * wta["fn_w"],
                                        scale * WTA_TAIL, VDD - vc, vc, corner)
    follower_gate = vc + tables.load("nfet_01v8_lvt", wta["fn_l"], corner).vgs_at(
        scale * WTA_TAIL / (wta["fn_count"] * wta["fn_w"]), vds=VDD - vc, vsb=vc)
    gm_p, gmbs_p = follower_conductance("pfet_01v8_lvt", wta["fp_l"], wta["fp_w"],
                                        scale * WTA_CELL * wta["cb_w"] / wta["bp_w"], follower_gate,
                                        VDD - follower_gate, corner)
    unit = wta["in_w"] * wta["in_l"]
    gates = wta["cells"] * unit + wta["out_w"] * wta["out_l"] + (tail_units + 1) * unit
    on_vc = COX * GATE_SHARE * gates
    on_gate = COX * GATE_SHARE * wta["fn_count"] * wta["fn_w"] * wta["fn_l"]
    poles = ((gm_n + gmbs_n) / (2 * math.pi * on_vc), (gm_p + gmbs_p) / (2 * math.pi * on_gate))
    return poles, gm_p / (gm_p + gmbs_p) * gm_n / (gm_n + gmbs_n)


def crossing(poles, margin=LOOP_MARGIN):
    """Frequency at which real poles take 90 degrees less margin of phase."""
    poles = list(poles)
    if not poles or not all(pole > 0 for pole in poles) or not 0 < margin < 90:
        raise ValueError(f"poles {poles!r} Hz with a margin of {margin!r} degrees")

    def lag(frequency):
        return sum(math.degrees(math.atan(frequency / pole)) for pole in poles)

    low, high = 0.0, 1e3 * max(poles)
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if lag(middle) < 90 - margin else (low, middle)
    return 0.5 * (low + high)


def comp_unit(cap="low"):
    """Capacitance of one bank unit in F at a capacitor corner."""
    density, growth = MIM[cap]
    return density * (COMP["w"] + growth) * (COMP["l"] + growth)


def compensation(design):
    """Per WTA input: the capacitance its loop needs, the corner that sets it, and the bank's units.

    Each cell's largest current is its segment's output at the segment's right
    breakpoint, or at the top of the span for the last. At every corner the
    loop crosses unity near gain * gm / (2 pi C), which must fall where the
    two poles leave LOOP_MARGIN. The units are counted at the low capacitor
    corner.
    """
    ends = segment_ends(design.law, design.slope, design.span)
    rows = []
    for k, gate in enumerate(ends):
        found = None
        for corner in CORNERS:
            current = generator_at(design, gate, corner)[1][k]
            if current <= 0:
                continue
            scale = bias_scale(design.bias, corner)
            _, node = winner_nodes(current, corner, scale)
            gm = current * matching.gm_id("nfet_01v8_lvt", WTA["in_w"], WTA["in_l"], current, corner, vds=node)
            poles, gain = loop_poles(current, corner, design.wta, scale)
            frequency = crossing(poles, LOOP_MARGIN)
            need = gain * gm / (2 * math.pi * frequency)
            if found is None or need > found["capacitance"]:
                found = {"current": current, "gm": gm, "capacitance": need, "corner": corner, "poles": poles,
                         "crossing": frequency}
        if found is None:
            raise ValueError(f"segment {k + 1} passes no current at its right end at any corner")
        found["units"] = max(1, math.ceil(found["capacitance"] / comp_unit("low")))
        rows.append(found)
    return rows


def sink_at(design, corner):
    """A sink's current at a corner, A: its tt value following the bias cell's reference."""
    return design.sink * (bias_scale(design.bias, corner) if design.bias else 1.0)


def generator_at(design, gate, corner):
    """Every line's current, every segment's output less its sinks and the winner at one vctrl and corner.

    The lines come from the corner's curve, and the sinks follow the bias
    cell's reference. An output that its sinks take out whole is zero.
    """
    curve = design.curves[corner]
    lines = [float(curve.current(gate - tap, k)) for k, tap in enumerate(design.taps)]
    sink = sink_at(design, corner)
    outputs = [max(0.0, p / q * line - segment["sink_count"] * sink)
               for (p, q), line, segment in zip(design.law.ratios, lines, design.segments)]
    return lines, outputs, max(outputs)


def branch_currents(design, corner):
    """Supply current of each branch at the top of the span, in A.

    The lines and outputs come from the corner's curve. The bias cell's
    outputs follow its native reference (bias_scale), and so do JB and JL,
    the WTA's tail and cell bias and the CMFB, which they feed.
    """
    lines, _, winner = generator_at(design, design.span[1], corner)
    outputs = [p / q * line for (p, q), line in zip(design.law.ratios, lines)]
    passive = corners.read()[corner].res
    sheet = core.SHEET["nominal"] / core.SHEET[passive]
    scale = bias_scale(design.bias, corner)
    sizes, bias = design.core, design.bias
    icm = bias.predicted["icm"] * scale
    string = VDD / sum(r.value for _, _, r in bias.string) * sheet
    sourced = sum(bias.predicted[name] for name in control.SOURCED)
    feed = bias.units["ibp"] * bias.reference
    jb = lineform.LINE_BIAS
    return {
        "core tail and loads": TAIL_UNITS * winner,
        "core load reference": winner,
        "CMFB": icm * (sizes["cm_tail_count"] * 1.5 + sizes["trim_count"]),
        "segment outputs": sum(outputs),
        "lines": sum(lines),
        "line followers": design.segment_count * jb * (1 + 1 / lineform.SHIFT_DIODES) * scale,
        "WTA tail and cell bias": (WTA_TAIL + WTA_CELL * (1 + design.segment_count)) * scale,
        "bias string and references": string + (sourced + feed + bias.reference + 2 * jb) * scale,
    }


def branch_table(design):
    return {corner: branch_currents(design, corner) for corner in CORNERS}


# ERROR BUDGET

def first_points(design):
    """vctrl above its knee at each segment's first point, V."""
    law = design.law
    return [(start - offset) / design.slope for start, offset in zip(law.breakpoints[:-1], law.offsets)]


def first_winners(law):
    """The law's winner current at each segment's first point, A."""
    return [float(pwl.transfer(start, law.slopes, law.offsets)) for start in law.breakpoints[:-1]]


def sigma_terms(design, corner=TYPICAL):
    """Per segment, at its first point: each term's predicted sigma and its target, both in percent.

    The targets share the mismatch term's spread at the nearest first point
    (lineform.targets). The tail copy is the WTA's and the core's and has no
    target here. Where it leaves no share, every target is None.
    """
    law, line = design.law, design.line
    winners = first_winners(law)
    segments = [lineform.segment_terms(line, law, design.slope, k, start, winners[k], tail_spec(), corner)
                for k, start in enumerate(law.breakpoints[:-1])]
    try:
        wanted = lineform.targets(design.spec.gain.lin_err_split.mismatch_db, min(first_points(design)),
                                  segments[0]["tail"])
    except ValueError:
        wanted = None
    terms = {}
    for k, found in enumerate(segments):
        terms[f"seg{k + 1} knee"] = (found["knee"], wanted and wanted["share_pct"] * 2 ** 0.5)
        terms[f"seg{k + 1} slope mirror"] = (found["slope"], wanted and wanted["slope_pct"])
        terms[f"seg{k + 1} tail copy"] = (found["tail"], None)
    return terms


def tail_currents(design, corner, gates):
    """Core tail current at each vctrl in gates, at a corner.

    The winner comes from the generator at the corner (the corner's curve and
    the finger ratios), and its copy into the tail is taken at the corner's own
    tail node.
    """
    gates = np.atleast_1d(np.asarray(gates, dtype=float))
    winners = np.array([generator_at(design, v, corner)[2] for v in gates])
    grid, tails, _, _ = tail_curve(design.core, 0.8 * winners.min(), 1.2 * winners.max(), corner, count=15,
                                   scale=bias_scale(design.bias, corner))
    return winners * np.interp(np.log(winners), np.log(grid), tails / grid)


def predicted_gain(design, corner, count=41):
    """vctrl and the core's gain in dB over the span at a corner, from the curves and the tables."""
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

    mismatch, where = lineform.worst_of_samples_db(design.line, law, design.slope, first_winners(law), tail_spec())
    # Sigma falls as the root of gate area at a fixed current in weak inversion,
    # so the area that would meet the mismatch term scales with the square of
    # the miss in spread, not in dB.
    target = design.spec.gain.lin_err_split.mismatch_db
    area_factor = max(1.0, (lineform.spread_for(mismatch) / lineform.spread_for(target)) ** 2)
    return {"ripple": ripple, "corners": corners, "worst corner": max(corners.values()),
            "compression and copy": max(corners.values()) - ripple, "mismatch": mismatch,
            "mismatch segment": where + 1, "mismatch area factor": area_factor}


# IDLE SEGMENTS

def idle_leakage(design, corner="ff_hot"):
    """Smallest winner, and the largest off current of an idle segment's output fingers with its sinks, in A.

    A segment is idle where vctrl lies below its line's knee. The curve is of
    one output finger on one diode finger, and where it lies deepest below its
    knee in the span (the top line at the span bottom) it gives one finger's
    off current. A segment passes that once for each output finger, and the
    rest of its line through its slope.
    """
    lines, _, smallest = generator_at(design, design.span[0], corner)
    curve = design.curves[corner]
    sink = sink_at(design, corner)
    floor = float(curve.current(design.span[0] - design.taps[-1], len(design.taps) - 1))
    idle = [((p / q) * max(0.0, line - floor) + segment["out_count"] * floor, segment["sink_count"] * sink)
            for k, (line, tap, segment, (p, q)) in enumerate(zip(lines, design.taps, design.segments,
                                                                  design.law.ratios))
            if design.span[0] - tap < curve.knee_and_slope(k)[0]]
    if not idle:
        raise ValueError("no segment is idle at the bottom of the span")
    leak, taken = max(idle)
    return smallest, leak, taken
