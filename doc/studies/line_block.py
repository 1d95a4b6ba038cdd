import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).parent))

import generator_form as form  # noqa: E402
from hyadb import benches, emit, lineform, pwl, sizing, spec  # noqa: E402
from hyadb.ngspice import run  # noqa: E402
from hyadb.predict import DESIGN, bench_deck, deck_with, gain_slope, read_bench, sampled_deck  # noqa: E402

SLOPE_FINGER = (4.0, 8.0)       # um, W and L of each pfet finger of the slope mirror
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 40
LINE = lineform.Line(native_w=form.LINE["native_w"], native_l=form.LINE["native_l"], finger_w=SLOPE_FINGER[0],
                     finger_l=SLOPE_FINGER[1], bias=form.LINE["bias"], bias_sigma_pct=0.0)   # JB is ideal here


def line_curve(line=form.LINE, tap=0.19, corner="tt"):
    """Current of one line at tt against vctrl less its tap."""
    text, outputs = form.sweep_deck(corner, (tap,), line)
    _, files = run(text, outputs=outputs)
    gates, data = form.read_sweep(files, 1)
    return gates - tap, data["current"][:, 0]


def fitted_law(design, line=form.LINE):
    """Quantized law in line units: x is S (vctrl - span bottom), S the line's slope at tt.

    Each line's knee sits at its tap plus the knee offset measured at tt, so a
    chord's offset X0 puts its tap at span bottom + X0 / S less that offset.
    """
    above, current = line_curve(line)
    knee, slope = form.knee_and_slope(above, current, 0.0)
    gates, inputs = design.control_curve
    low, high = design.span
    top = slope * (high - low)

    def target(x):
        return design.target(np.interp(low + np.asarray(x) / slope, gates, inputs))

    law = pwl.search(target, 0.0, top, design.segment_count, max_fingers=design.fingers)
    taps = [low + offset / slope - knee for offset in law.offsets]
    return law, taps, slope, knee


def line_subckt(number, p, q, line=form.LINE, finger=SLOPE_FINGER):
    """One segment of the line form, with ideal bias sources (a study only)."""
    n = line["native_w"]
    rows = [f".subckt vga_line{number} vdd vss vctrl tap out"]
    rows += [f"XFA x vctrl a vss sky130_fd_pr__nfet_03v3_nvt W={n:g} L={line['native_l']:g} nf={line['native_nf']}",
             f"XR a b vss sky130_fd_pr__res_xhigh_po_0p35 L={line['res_l']:g}",
             f"XFB y tap b vss sky130_fd_pr__nfet_03v3_nvt W={n:g} L={line['native_l']:g} nf={line['native_nf']}",
             f"IJB vdd y {line['bias']:g}",
             f"XML vdd y g vss sky130_fd_pr__nfet_01v8_lvt W={line['shift'][0]:g} L={line['shift'][1]:g} nf=1",
             f"IJL g vss {line['shift_bias']:g}",
             f"XMS b g vss vss sky130_fd_pr__nfet_01v8_lvt W={line['shunt'][0]:g} L={line['shunt'][1]:g} nf=1"]
    for k in range(q):
        rows.append(f"XPD{k} x x vdd vdd sky130_fd_pr__pfet_01v8_lvt W={finger[0]:g} L={finger[1]:g} nf=1")
    for k in range(p):
        rows.append(f"XPO{k} out x vdd vdd sky130_fd_pr__pfet_01v8_lvt W={finger[0]:g} L={finger[1]:g} nf=1")
    return rows + [".ends"]


def held_lines(title, corner, law, taps, gate, node, shift=0.0, scale=1):
    """Deck head with the six line-form segments alone: taps moved by shift, slope fingers scaled, inputs at node."""
    models, vdd = form.corner_lines(corner)
    rows = [f"* {title}", *models, f"VDD vdd 0 {vdd}", f"VC vctrl 0 {gate:g}", "VSS vss 0 0"]
    for k, ((p, q), tap) in enumerate(zip(law.ratios, taps), 1):
        rows += line_subckt(k, p * scale, q * scale)
        rows += [f"VT{k} tap{k} 0 {max(tap + shift, 0.0):.6f}", f"VIN{k} in{k} 0 {node:g}",
                 f"XLINE{k} vdd vss vctrl tap{k} in{k} vga_line{k}"]
    return rows


def read_segments(text, pattern, count, what):
    """One value per segment, 1 to count, from lines matching pattern (segment, value); a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled {what}: {line.strip()!r}") from None
    if sorted(found) != list(range(1, count + 1)):
        raise ValueError(f"{what} printed for segments {sorted(found)}, expected 1 to {count}")
    return [found[k] for k in range(1, count + 1)]


def line_netlist(design, law, taps):
    """The block's netlist with the converter and segments swapped for the line form's segments."""
    text = emit.assembled(design)
    head, rest = text.split(".subckt vga vdd", 1)
    body, tail = rest.split(".ends", 1)
    kept = [row for row in body.splitlines() if not re.match(r"X(ctrl|seg\d+) ", row)]
    lines = [f"VTAP{k} tap{k} vss {tap:.6f}" for k, tap in enumerate(taps, 1)]
    lines += [f"XLINE{k} vdd vss vctrl tap{k} in{k} vga_line{k}" for k in range(1, len(taps) + 1)]
    cells = [row for k, (p, q) in enumerate(law.ratios, 1) for row in line_subckt(k, p, q)]
    return "\n".join([head, *cells, ".subckt vga vdd" + "\n".join(kept[:1] + lines + kept[1:]), ".ends" + tail])


def swapped(design, deck, netlist):
    """A testbench of the sized design with its block netlist swapped for netlist."""
    block = emit.assembled(design)
    if deck.count(block) != 1:
        raise ValueError("the testbench does not hold the block's netlist exactly once")
    return deck.replace(block, netlist)


def deck(design, netlist, models, vdd):
    """The dc testbench with the given model lines and vdd, on netlist."""
    return swapped(design, deck_with(design, "dc", models, vdd), netlist)


def predicted(design, law, slope, line=LINE):
    """Gain sigma at the bench's middle point and the mismatch term of lin_err on the worst of 40, in dB."""
    middle = benches.conditions(design).middle
    point = slope * (middle - design.span[0])
    winner = float(pwl.transfer(point, law.slopes, law.offsets))
    starts = [float(pwl.transfer(start, law.slopes, law.offsets)) for start in law.breakpoints[:-1]]
    tail = sizing.TAIL_UNITS * winner
    sigma, terms = lineform.gain_sigma_db(line, law, slope, point, winner, gain_slope(design, "tt", tail))
    worst, number = lineform.worst_of_samples_db(line, law, slope, starts)
    return sigma, terms, worst, number


def main():
    design = sizing.size(spec.load(DESIGN))
    law, taps, slope, knee = fitted_law(design)
    print(f"line slope {slope * 1e6:.4f} uA/V at tt, knee {knee * 1e3:+.1f} mV from its tap")
    print("segment  p/q  tap V    X0 nA")
    for k, ((p, q), tap, offset) in enumerate(zip(law.ratios, taps, law.offsets), 1):
        print(f"{k}        {p}/{q}  {tap:.4f}  {offset * 1e9:.2f}")
    sigma, terms, worst, number = predicted(design, law, slope)
    print(f"predicted: gain_mid sigma {sigma:.3f} dB (" + ", ".join(f"{k} {v:.2f}%" for k, v in terms.items())
          + f"), mismatch term of lin_err on the worst of {SAMPLES} {worst:.3f} dB (segment {number + 1})")
    firsts = [(start - offset) / slope for start, offset in zip(law.breakpoints[:-1], law.offsets)]
    tail = lineform.segment_terms(LINE, law, slope, 0, law.breakpoints[0], design.exp_range[0])["tail"]
    wanted = lineform.targets(design.spec.gain.lin_err_split.mismatch_db, min(firsts), tail)
    count, jb_sigma = lineform.stack_for(wanted["bias_pct"], LINE.bias)
    print(f"targets at the nearest first point ({min(firsts) * 1e3:.1f} mV above its knee), tail copy {tail:.2f}%: "
          f"spread {wanted['total_pct']:.2f}%, knee {wanted['knee_v'] * 1e3:.2f} mV (natives "
          f"{lineform.area_for_knee(wanted['knee_v']):.1f} um2 each), JB {wanted['bias_pct']:.2f}% "
          f"({count} pfet 1/8 in series, {jb_sigma:.2f}%), slope mirror {wanted['slope_pct']:.2f}%")
    netlist = line_netlist(design, law, taps)

    jobs = [(corner, swapped(design, bench_deck(design, "dc", corner), netlist)) for corner in CORNERS]
    jobs += [(f"seed {seed}", swapped(design, sampled_deck(design, seed), netlist)) for seed in range(1, SAMPLES + 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: read_bench(run(job[1], timeout=900), "dc"), jobs))
    for (name, _), figures in zip(jobs[:len(CORNERS)], results):
        print(f"{name}: " + ", ".join(f"{key} {min(v):.4g}" + (f" to {max(v):.4g}" if len(v) > 1 else "")
                                       for key, v in figures.items()))
    gains = np.array([figures["gain_mid_db"][0] for figures in results[len(CORNERS):]])
    errors = np.array([figures["lin_err_db"][0] for figures in results[len(CORNERS):]])
    ranges = np.array([figures["range_db"][0] for figures in results[len(CORNERS):]])
    print(f"{SAMPLES} samples at tt: gain_mid sigma {np.std(gains, ddof=1):.3f} dB, lin_err worst {errors.max():.3f} dB "
          f"(sample {int(errors.argmax()) + 1}), median {np.median(errors):.3f} dB, above 2 dB {int((errors > 2).sum())}, "
          f"range {ranges.min():.2f} dB to {ranges.max():.2f} dB")


if __name__ == "__main__":
    sys.exit(main())
