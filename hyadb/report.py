import re

from hyadb import emit, lineform
from hyadb import spec as spec_module
from hyadb.invariants import devices
from hyadb.sizing import (BANDWIDTH_MARGIN, BRANCHES, COMP, CORNERS, FOLLOWER_FLOOR, LOOP_MARGIN, RANGE_MARGIN_DB, TAIL_UNITS,
                          comp_unit, first_points, follower_drops, idle_leakage)

SEGMENT_CELL = "vga_seg{}"


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header, *rows]]
    return lines


def render(design):
    """The sizing as text: law, span, devices, branch table, error budget and ratio sigmas."""
    spec, law = design.spec, design.law
    cell = design.cell
    lines = ["GAIN LAW",
             *([spec_module.auto_choice(spec.gain)] if spec.gain.auto_segments else []),
             f"generator range {design.range_db:.2f} dB (block {spec.gain.range_db:g} dB, worst compression "
             f"{max(design.compression_db.values()):.2f} dB, margin {RANGE_MARGIN_DB:g} dB)",
             f"winner current {design.exp_range[0] * 1e9:.2f} nA to {design.exp_range[1] * 1e9:.1f} nA, "
             f"core tail {TAIL_UNITS} units",
             f"vctrl span {design.span[0]:.3f} V to {design.span[1]:.3f} V, the highest top at which every FA keeps "
             f"{FOLLOWER_FLOOR * 1e3:.0f} mV of V_DS at its segment's right end at every corner",
             f"line slope S {design.slope * 1e6:.4f} uA/V and knee {design.knee * 1e3:+.2f} mV from its tap at tt; "
             "the law's x is S (vctrl - span bottom)",
             f"load resistors {design.core['res_segments']} x {design.core['res_l']:g} um a side, for "
             f"{BANDWIDTH_MARGIN * spec.output.bandwidth_min_khz:g} kHz into {spec.output.load_pf:g} pF at the "
             f"high-resistor corner, {BANDWIDTH_MARGIN:g} times the asked bandwidth; a wider bandwidth or a larger "
             "load shortens them and lowers every gain of the law by 20 log10 of the ratio",
             f"natives {cell['native_w']:g}/{cell['native_l']:g} nf={cell['native_nf']}, R {cell['res_sections']} x "
             f"{cell['res_l']:g} um, JB {cell['source_count']} x {cell['source_w']:g}/{cell['source_l']:g} at "
             f"{lineform.LINE_BIAS * 1e9:g} nA, slope fingers {cell['p_w']:g}/{cell['p_l']:g}",
             ""]
    rows = []
    drops = follower_drops(design.law, design.taps, design.slope, design.span, design.span_curves,
                           [seg["diode_count"] // q for seg, (_, q) in zip(design.segments, law.ratios)])
    firsts = first_points(design)
    for k in range(design.segment_count):
        p, q = law.ratios[k]
        seg = design.segments[k]
        rows.append((k + 1, f"{law.breakpoints[k] * 1e9:.1f}", f"{law.breakpoints[k + 1] * 1e9:.1f}",
                     f"{p}/{q}", f"{seg['out_count']}/{seg['diode_count']}", seg["sink_count"],
                     f"{law.offsets[k] * 1e9:.2f}",
                     f"{design.taps[k]:.4f}", f"{design.points[f'segment{k + 1}']:.4f}",
                     f"{firsts[k] * 1e3:.1f}", f"{drops[k] * 1e3:.0f}", f"{law.peaks_db[k]:.3f}"))
    lines += _table(("segment", "x from nA", "to nA", "slope", "fingers", "sinks", "X0 nA", "tap V", "middle V",
                     "first mV", "FA V_DS mV", "peak dB"), rows)

    lines += ["", "LINEAR-IN-dB BUDGET (dB)"]
    split = spec.gain.lin_err_split
    terms = [("ripple, quantized law at tt", design.split["ripple"], split.ripple_db),
             ("compression residue and corner copy", design.split["compression and copy"],
              split.compression_db + split.corner_copy_db),
             (f"mismatch, worst of 40 samples at {lineform.SAMPLES_SIGMA:g} sigma", design.split["mismatch"],
              split.mismatch_db)]
    rows = [(name, f"{value:.3f}", f"{budget:g}", "over" if value > budget else "")
            for name, value, budget in terms]
    lines += _table(("term", "predicted", "budget", ""), rows)
    if design.split["mismatch area factor"] > 1:
        lines.append(f"the mismatch term (segment {design.split['mismatch segment']}) would need "
                     f"{design.split['mismatch area factor']:.1f} times the gate area of every term at once")
    lines += _table(("corner", "predicted lin_err dB"),
                    [(corner, f"{value:.3f}") for corner, value in design.split["corners"].items()])

    smallest, leak, taken = idle_leakage(design)
    lines += ["", f"At ff_hot and the bottom of the span the winner carries {smallest * 1e9:.2f} nA. The output "
              f"fingers of a segment whose line lies below its knee pass up to {leak * 1e9:.2f} nA into its own "
              f"losing WTA input, and its sinks take out {taken * 1e9:.2f} nA there "
              f"({design.sink * 1e9:.2f} nA for each output finger at tt)."]

    lines += ["", "MISMATCH TERMS (sigma at each segment's first point at tt, %, and the target of an equal share)"]
    rows = [(name, f"{predicted:.2f}", "taken as it is" if target is None else f"{target:.2f}")
            for name, (predicted, target) in design.sigma.items()]
    lines += _table(("term", "predicted", "target"), rows)

    lines += ["", "AREA SPLIT (um2, drawn gate and resistor body against each share)"]
    shares = spec.area.split
    groups = {"core": ("vga_core",), "bias": ("vga_bias",),
              "segments": tuple(SEGMENT_CELL.format(k) for k in range(1, design.segment_count + 1)),
              "wta": ("vga_wta", "vga_comp")}
    drawn = drawn_area(design)
    rows = [(group, f"{sum(drawn[c] for c in cells):.0f}", f"{getattr(shares, group + '_um2'):g}")
            for group, cells in groups.items()]
    rows.append(("total", f"{sum(drawn.values()):.0f}", f"{spec.area.limit_um2:g}"))
    lines += _table(("cells", "gate and body", "share"), rows)

    lines += ["", f"WTA COMPENSATION (banks of {COMP['w']:g}/{COMP['l']:g} MIM units of {comp_unit('nominal') * 1e15:.1f} fF, "
                  f"counted at {comp_unit('low') * 1e15:.1f} fF, crossing where the poles leave {LOOP_MARGIN:g} degrees)"]
    rows = [(f"cell {k}", row["corner"], f"{row['current'] * 1e9:.1f}", f"{row['gm'] * 1e6:.3f}",
             *(f"{pole / 1e3:.0f}" for pole in row["poles"]), f"{row['crossing'] / 1e3:.0f}",
             f"{row['capacitance'] * 1e12:.3f}", str(row["units"])) for k, row in enumerate(design.compensation, 1)]
    lines += _table(("input", "corner", "largest nA", "gm uS", "vc pole kHz", "gate pole kHz", "crossing kHz",
                     "needs pF", "units"), rows)

    lines += ["", "BRANCH TABLE AT THE TOP OF THE SPAN (uA)"]
    header = ("branch", *CORNERS)
    rows = [(branch, *(f"{design.branches[c][branch] * 1e6:.3f}" for c in CORNERS)) for branch in BRANCHES]
    totals = {c: sum(design.branches[c].values()) for c in CORNERS}
    rows.append(("total", *(f"{totals[c] * 1e6:.3f}" for c in CORNERS)))
    lines += _table(header, rows)
    worst = max(totals, key=totals.get)
    lines.append(f"worst corner {worst}: {totals[worst] * 1e6:.2f} uA against {spec.supply.worst_corner_ua:g} uA")

    lines += ["", "DEVICES (repeated instances of one size counted together)"]
    lines += _table(("cell", "devices", "count", "model", "W um", "L um", "nf"), device_rows(design))
    return "\n".join(lines) + "\n"


def drawn_area(design):
    """Cell -> sum of W * L of its transistors and resistor bodies, in um2."""
    areas = {}
    for cell, text in emit.netlists(design).items():
        if cell == "vga":
            continue
        total = 0.0
        for device in devices(text):
            width = float(device.model.rsplit("_", 1)[1].replace("p", ".")) if device.model.startswith("res") \
                else device.width
            total += width * device.length
        areas[cell] = total
    return areas


def device_rows(design):
    """One row per cell, instance family and size: the family is the name without its index."""
    rows, seen = [], {}
    for cell, text in emit.netlists(design).items():
        if cell == "vga":
            continue
        for device in devices(text):
            family = re.sub(r"(_?\d+[a-h]?)$", "", device.name[1:]) or device.name[1:]
            width = "" if device.model.startswith("res") else f"{device.width:g}"
            nf = "" if device.model.startswith("res") else str(device.fingers)
            key = (cell, family, device.model, width, f"{device.length:g}", nf)
            if key in seen:
                seen[key][2] += 1
            else:
                seen[key] = [cell, family, 1, device.model, width, f"{device.length:g}", nf]
                rows.append(seen[key])
    return [tuple(row) for row in rows]
