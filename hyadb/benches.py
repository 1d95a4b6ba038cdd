from dataclasses import dataclass

import numpy as np

from hyadb import emit, lineform, sizing

TITLES = {
    "dc": "vga dc testbench: gain against vctrl over the span",
    "ac": "vga ac testbench: bandwidth at five control points, common-mode step at both span ends",
    "thd": "vga thd testbench: 1 kHz sine at 100 mVpp differential output, mid span",
    "noise": "vga noise testbench: input-referred noise at maximum gain",
    "step": "vga step testbench: imon settling after a control step across each hand-over",
}
SEG_TITLE = "vga_seg{number} testbench: slope, knee and idle output of a middle segment"
CORE_TITLE = "vga_core testbench: gain, output common mode and bandwidth at the smallest and largest tail current"
IMON_V = 0.6          # V, imon held by every bench
DC_INPUT = 5e-3       # V, differential input of each dc sweep
DC_STEP = 10e-3       # V, vctrl step of the dc sweep
DC_HALF = 5e-3        # s, each input sign at each control step
DC_EDGE = 1e-6        # s, rise of every staircase edge
AC_POINTS = 5
CM_STEP = 0.05        # V, common-mode input step
THD_OUTPUT = 0.1      # V peak to peak, differential output
THD_SAMPLES = 256     # per cycle of 1 kHz
THD_ORDERS = 10       # highest harmonic counted
STEP_AT = 10e-6       # s, control step of each step run
STEP_EDGE = 10e-9     # s, its rise
STEP_STOP = 300e-6    # s, end of each control step run
SEGMENT = 4           # the middle segment, the cell of the seg rows
SEG_HOLD = 1e-3       # s, vctrl held at the idle point
SEG_RATE = 10.0       # V/s, vctrl ramp
SEG_PAST = 0.02       # V, ramp past the segment's right end
REFERENCE_LINE = "vga_line_reference"


@dataclass(frozen=True)
class Conditions:
    start: float
    stop: float
    middle: float
    points: tuple         # vctrl of the ac points
    middles: tuple        # vctrl in the middle of every segment
    sweep: tuple          # vctrl of the dc staircase
    common_mode: float    # V, at input and output
    load: str             # per output
    imon: float = IMON_V
    dc_input: float = DC_INPUT
    dc_step: float = DC_STEP
    cm_step: float = CM_STEP
    thd_output: float = THD_OUTPUT
    thd_samples: int = THD_SAMPLES
    thd_step: str = f"{1e3 / THD_SAMPLES:.5f}u"  # a period of 1 kHz over THD_SAMPLES
    thd_orders: int = THD_ORDERS
    step_at: str = f"{STEP_AT * 1e6:g}u"
    step_edge: str = f"{(STEP_AT + STEP_EDGE) * 1e6:g}u"
    step_stop: str = f"{STEP_STOP * 1e6:g}u"

    @property
    def dc_half(self):
        return seconds(DC_HALF)

    @property
    def dc_period(self):
        return seconds(2 * DC_HALF)

    @property
    def dc_end(self):
        return seconds(2 * DC_HALF * len(self.sweep))

    @property
    def staircase(self):
        """vctrl held for a period at each point of the sweep."""
        period = 2 * DC_HALF
        pairs = [f"0 {self.sweep[0]:g}"]
        for k in range(1, len(self.sweep)):
            pairs += [f"{seconds(k * period)} {self.sweep[k - 1]:g}", f"{seconds(k * period + DC_EDGE)} {self.sweep[k]:g}"]
        return lines(pairs)

    @property
    def alternation(self):
        """The differential input, positive in the first half of every period and negative in the second."""
        period, high, low = 2 * DC_HALF, f"{self.dc_input:g}", f"{-self.dc_input:g}"
        pairs = [f"0 {high}"]
        for k in range(len(self.sweep)):
            pairs += [f"{seconds(k * period + DC_HALF)} {high}", f"{seconds(k * period + DC_HALF + DC_EDGE)} {low}"]
            if k + 1 < len(self.sweep):
                pairs += [f"{seconds((k + 1) * period)} {low}", f"{seconds((k + 1) * period + DC_EDGE)} {high}"]
        return lines(pairs)

    @property
    def mid_index(self):
        return min(int((self.middle - self.start) / self.dc_step + 1e-9), len(self.sweep) - 2)

    @property
    def mid_fraction(self):
        return round((self.middle - self.sweep[self.mid_index]) / self.dc_step, 6)


@dataclass(frozen=True)
class Segment:
    number: int
    tap: float            # V
    first: float          # vctrl at the segment's first point, V
    last: float           # vctrl at its right end, V
    out_count: int
    diode_count: int
    slope: float          # S of a unit line, A/V
    knee: float           # of a line against its tap at tt, V
    bottom: float         # vctrl at the bottom of the span, V
    node: float           # V, out
    reference: float      # A, JB
    cell: dict            # line cell sizes
    sink_diodes: int = lineform.SHIFT_DIODES

    @property
    def top(self):
        return round(self.last + SEG_PAST, 5)

    @property
    def line_name(self):
        return REFERENCE_LINE

    @property
    def line(self):
        """The line of the cell with as many output fingers as diode fingers, as a subcircuit of its own.

        Its mirror then matches about as well as the segment's own, so the
        sampled difference of the two is not the reference's alone.
        """
        unit = {**self.cell, "diode_count": self.diode_count, "out_count": self.diode_count}
        return emit.render("vga_seg.spice.j2", seg=unit, name=REFERENCE_LINE).strip()

    @property
    def hold(self):
        return seconds(SEG_HOLD)

    @property
    def end(self):
        return seconds(SEG_HOLD + (self.top - self.bottom) / SEG_RATE)


def segment(design, number=SEGMENT):
    """Conditions of the segment bench: segment number's tap, ends, finger counts, and the line's slope and knee."""
    if not 1 <= number <= design.segment_count:
        raise ValueError(f"the design has no segment {number}")
    ends = [design.span[0] + bound / design.slope for bound in design.law.breakpoints]
    cells = design.segments[number - 1]
    first, last = ends[number - 1], ends[number]
    tap = design.taps[number - 1]
    if not first - tap > design.knee:
        raise ValueError(f"segment {number} starts below its knee")
    if not design.span[0] - tap < design.knee:
        raise ValueError(f"segment {number} is not idle at the bottom of the span")
    return Segment(number=number, tap=round(tap, 5), first=round(first, 5), last=round(last, 5),
                   out_count=cells["out_count"], diode_count=cells["diode_count"], slope=design.slope,
                   knee=design.knee, bottom=round(float(design.span[0]), 5), node=sizing.WINNER_NODE, reference=lineform.LINE_BIAS, cell=design.cell)


def lines(pairs, per_line=4):
    """PWL pairs on continuation lines."""
    return "\n+ ".join("  ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line))


def seconds(value):
    """A time in us for a deck, with no trailing zeros."""
    return f"{round(value * 1e6, 3):g}u"


def sweep(start, stop, step=DC_STEP):
    """The control points of a dc sweep from start, as ngspice's dc takes them, up to stop."""
    count = int((stop - start) / step + 1e-6) + 1
    if count < 3:
        raise ValueError(f"a span of {start:g} V to {stop:g} V holds fewer than three {step:g} V steps")
    return tuple(round(start + k * step, 6) for k in range(count))


def conditions(design):
    """Bench conditions of a sized design: span, control points, common mode and load."""
    start, stop = (round(float(v), 4) for v in design.span)
    middles = tuple(round(design.points[f"segment{k}"], 4) for k in range(1, design.segment_count + 1))
    return Conditions(
        start=start, stop=stop, middle=round((start + stop) / 2, 4),
        points=tuple(round(float(v), 4) for v in np.linspace(start, stop, AC_POINTS)),
        middles=middles, sweep=sweep(start, stop), common_mode=design.spec.output.common_mode_v,
        load=f"{design.spec.output.load_pf:g}p",
    )


def render(design, command):
    """Bench name -> deck text, each with its title line naming the generator."""
    values, part = conditions(design), segment(design)
    titles = {**TITLES, "seg": SEG_TITLE.format(number=part.number), "core": CORE_TITLE}
    return {name: f"* {title}, generated by {command}\n"
            + emit.render(f"benches/{name}.sp.j2", b=values, s=part, c=core_conditions(design)).lstrip("\n")
            for name, title in titles.items()}


def core_conditions(design):
    """Winner currents at both span ends, the WTA input device and the core's references and trim range."""
    sizes = design.core
    low, high = design.exp_range
    return {"exp": {"low": f"{low:.6g}", "high": f"{high:.6g}"}, "unit_w": sizing.WTA["in_w"],
            "unit_l": sizing.WTA["in_l"], "vref": sizes["vref"], "icm": f"{sizes['icm']:.6g}",
            "trim_range": f"{sizes['trim_count'] * sizes['icm'] * sizes['cm_tail_count']:.6g}"}
