import io
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from hyadb import corners
from hyadb.headroom import corner_setup
from hyadb.ngspice import corner_models, model_library, run

TAPS = (0.05, 0.12, 0.19, 0.26, 0.33, 0.40)      # V, one line per tap
SPAN = (0.10, 0.51)                              # V, vctrl span of the present design
READ = (0.08, 0.16)                              # V above the tap, where a line's knee and slope are read
SAMPLES = 40
SEED = 1
RAMP = 60e-3                                     # s, vctrl from 0 V to 0.6 V

# one line, in um, currents in A
LINE = dict(native_w=32.0, native_l=0.905, native_nf=8, res_l=220.0, shunt=(2.0, 4.0), shift=(1.0, 8.0),
            diode=(16.0, 8.0), bias=20e-9, shift_bias=10e-9)


def line_cells(name, tap, gate, line, probe):
    """One line: the vctrl follower, R, the tap follower held at its bias by a level-shifted FVF, the slope diode.

    The bias currents are ideal sources here, which a study may use and the
    block may not.
    """
    n = f"{line['native_w']:g}"
    return [
        f"VM{name} vdd {probe} 0",
        f"XPD{name} x{name} x{name} {probe} {probe} sky130_fd_pr__pfet_01v8_lvt W={line['diode'][0]:g} "
        f"L={line['diode'][1]:g} nf=1",
        f"XFA{name} x{name} {gate} a{name} 0 sky130_fd_pr__nfet_03v3_nvt W={n} L={line['native_l']:g} "
        f"nf={line['native_nf']}",
        f"XR{name} a{name} b{name} 0 sky130_fd_pr__res_xhigh_po_0p35 L={line['res_l']:g}",
        f"XFB{name} y{name} {tap} b{name} 0 sky130_fd_pr__nfet_03v3_nvt W={n} L={line['native_l']:g} "
        f"nf={line['native_nf']}",
        f"IJ{name} vdd y{name} {line['bias']:g}",
        f"XML{name} vdd y{name} g{name} 0 sky130_fd_pr__nfet_01v8_lvt W={line['shift'][0]:g} L={line['shift'][1]:g} nf=1",
        f"IL{name} g{name} 0 {line['shift_bias']:g}",
        f"XMS{name} b{name} g{name} 0 0 sky130_fd_pr__nfet_01v8_lvt W={line['shunt'][0]:g} L={line['shunt'][1]:g} nf=1",
    ]


# CORNER SWEEP

CROSSINGS = (("sf", -20), ("sf", 85), ("fs", -20), ("fs", 85))
SHIFTS = ((1.0, 8.0), (2.0, 2.0), (4.0, 1.0), (8.0, 1.0))    # um, ML sizes tried against FB's drain


def corner_lines(corner):
    """Model lines and vdd of a corner of the specification, or of a crossing given as (process, temperature)."""
    if isinstance(corner, tuple):
        process, temperature = corner
        return [*corner_models(process), f".temp {temperature:g}"], 1.2
    return corner_setup(corner)


def sweep_deck(corner, taps=TAPS, line=LINE):
    models, vdd = corner_lines(corner)
    # A dc sweep under the kit's start-up solves every point afresh, and a few
    # points of this deck land on a false solution, so vctrl is ramped instead.
    lines = ["* generator lines, vctrl ramped", *models, f"VDD vdd 0 {vdd}",
             f"VC vc 0 pwl(0 0 {RAMP} 0.6)"]
    for k, tap in enumerate(taps):
        lines += [f"VT{k} t{k} 0 {tap}", *line_cells(str(k), f"t{k}", "vc", line, f"m{k}")]
    groups = {"current": [f"i(vm{k})" for k in range(len(taps))],
              "follower": [f"v(x{k})-v(a{k})" for k in range(len(taps))],
              "tap_follower": [f"v(y{k})-v(b{k})" for k in range(len(taps))],
              "tap_drain": [f"v(y{k})" for k in range(len(taps))],
              "source": [f"v(a{k})" for k in range(len(taps))]}
    lines += [".option abstol=1e-15", ".control", "set wr_singlescale", f"tran {RAMP / 600:g} {RAMP:g}",
              "linearize"]
    lines += [f"wrdata {group}.txt " + " ".join(vectors) for group, vectors in groups.items()]
    return "\n".join(lines + [".endc", ".end"]), [f"{group}.txt" for group in groups]


def read_sweep(files, count):
    """vctrl and, per group, one column per line; a short or ragged file fails."""
    data = {}
    for name, text in files.items():
        table = np.loadtxt(io.StringIO(text), ndmin=2)
        if table.shape[1] != count + 1 or table.shape[0] < 2:
            raise ValueError(f"{name}: {table.shape[1]} columns and {table.shape[0]} rows, "
                             f"expected {count + 1} columns")
        data[name[:-4]] = table[:, 1:]
        gates = table[:, 0] * 0.6 / RAMP
    return gates, data


def knee_and_slope(gates, current, tap, read=READ):
    """Knee (V, where the straight line through the two read points crosses zero) and slope (A/V)."""
    low = float(np.interp(tap + read[0], gates, current))
    high = float(np.interp(tap + read[1], gates, current))
    slope = (high - low) / (read[1] - read[0])
    if not slope > 0:
        raise ValueError(f"the line of the tap at {tap:g} V does not rise between its read points")
    return tap + read[0] - low / slope, slope


def corner_row(corner, taps=TAPS, line=LINE):
    text, outputs = sweep_deck(corner, taps, line)
    _, files = run(text, outputs=outputs)
    gates, data = read_sweep(files, len(taps))
    knees, slopes = zip(*(knee_and_slope(gates, data["current"][:, k], tap) for k, tap in enumerate(taps)))
    top = int(np.argmin(abs(gates - SPAN[1])))
    bottom = int(np.argmin(abs(gates - SPAN[0])))
    return {
        "knee_mv": [1e3 * (knee - tap) for knee, tap in zip(knees, taps)],
        "slope_ua_v": 1e6 * float(np.mean(slopes)),
        "slope_spread_pct": 100 * (max(slopes) - min(slopes)) / float(np.mean(slopes)),
        "tap_follower_vds": float(np.min(data["tap_follower"])),
        "top_follower_vds": float(data["follower"][top, -1]),
        "top_idle_pa": 1e12 * float(data["current"][bottom, -1]),
        "top_follower_least": float(np.min(data["follower"][top])),
        "tap_drain_most": float(np.max(data["tap_drain"])),
        "top_diode": float(data["follower"][top, 0] + data["source"][top, 0]),
        "top_source": float(data["source"][top, 0]),
    }


# MISMATCH

def sample_deck(taps=TAPS, line=LINE, samples=SAMPLES, seed=SEED, read=READ):
    lines = ["* generator lines, mismatch", f".lib {model_library()} tt_mm", ".temp 27", f".option seed={seed}",
             "VDD vdd 0 1.2", "VC vc 0 0"]
    for k, tap in enumerate(taps):
        lines.append(f"VT{k} t{k} 0 {tap}")
        for n in range(samples):
            lines += line_cells(f"{k}_{n}", f"t{k}", "vc", line, f"m{k}_{n}")
    lines += [".option abstol=1e-15", ".control"]
    for k, tap in enumerate(taps):
        for above in read:
            lines += [f"alter vc dc = {tap + above:.4f}", "op", f"echo point {k} {above:g}"]
            probes = [f"i(vm{k}_{n})" for n in range(samples)]
            lines += ["print " + " ".join(probes[start:start + 10]) for start in range(0, samples, 10)]
    return "\n".join(lines + [".endc", ".end"])


POINT = re.compile(r"point (\d+) (\S+)$")
CURRENT = re.compile(r"i\(vm(\d+)_(\d+)\)\s*=\s*(\S+)$")


def read_samples(text, count, samples, read=READ):
    """Per line, the sampled currents at both read points; a missing or garbled value fails."""
    values, point = {}, None
    for line in text.splitlines():
        line = line.strip()
        marker = POINT.match(line)
        if marker:
            point = (int(marker.group(1)), float(marker.group(2)))
            values[point] = {}
            continue
        match = CURRENT.match(line)
        if match and point:
            try:
                values[point][int(match.group(2))] = float(match.group(3))
            except ValueError:
                raise ValueError(f"garbled current: {line!r}") from None
    currents = np.zeros((count, len(read), samples))
    for k in range(count):
        for j, above in enumerate(read):
            found = values.get((k, above), {})
            if len(found) != samples:
                raise ValueError(f"line {k} at {above:g} V above its tap: {len(found)} of {samples} samples")
            currents[k, j] = [found[n] for n in range(samples)]
    return currents


def spread(currents, taps=TAPS, read=READ):
    """Per line: sigma of the knee in mV, of the slope in percent and of the current at the first read point."""
    rows = []
    for k, tap in enumerate(taps):
        low, high = currents[k]
        slope = (high - low) / (read[1] - read[0])
        knee = tap + read[0] - low / slope
        rows.append({"knee_mv": 1e3 * float(np.std(knee, ddof=1)),
                     "slope_pct": 100 * float(np.std(slope, ddof=1) / np.mean(slope)),
                     "current_pct": 100 * float(np.std(low, ddof=1) / np.mean(low)),
                     "current_na": 1e9 * float(np.mean(low))})
    return rows


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    widths = [float(width) for width in args] or [8.0, LINE["native_w"]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = dict(zip(corners.read(), pool.map(corner_row, corners.read())))
    print("corner    knee less tap, mV (taps " + ", ".join(f"{tap:g}" for tap in TAPS) + " V)"
          "   slope uA/V  spread %  tap follower V_DS  seg6 follower V_DS at top  seg6 at bottom pA")
    for corner, row in rows.items():
        print(f"{corner:8s}  " + " ".join(f"{knee:6.1f}" for knee in row["knee_mv"])
              + f"   {row['slope_ua_v']:.3f}  {row['slope_spread_pct']:.1f}  {row['tap_follower_vds']:.3f}"
              f"  {row['top_follower_vds']:.3f}  {row['top_idle_pa']:.1f}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        crossings = list(pool.map(corner_row, CROSSINGS + ("tt_cold",)))
    for corner, row in zip(CROSSINGS + ("tt_cold",), crossings):
        name = corner if isinstance(corner, str) else f"{corner[0]} {corner[1]:+d} C"
        print(f"{name:8s}  knee less tap mV " + " ".join(f"{knee:6.1f}" for knee in row["knee_mv"])
              + f"   slope uA/V {row['slope_ua_v']:.3f}, spread {row['slope_spread_pct']:.1f}%"
              + f"   least FA V_DS at the span top {row['top_follower_least']:.3f}, least FB V_DS {row['tap_follower_vds']:.3f}"
              + f"   first line at the span top: diode node {row['top_diode']:.3f} V, FA source {row['top_source']:.3f} V")
    jobs = [(shift, corner) for shift in SHIFTS for corner in ("ss_cold", "ff_hot")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        shifted = list(pool.map(lambda job: corner_row(job[1], line={**LINE, "shift": job[0]}), jobs))
    for (shift, corner), row in zip(jobs, shifted):
        print(f"ML {shift[0]:g}/{shift[1]:g} {corner:8s} FB drain at most {row['tap_drain_most']:.3f} V, "
              f"FB V_DS at least {row['tap_follower_vds']:.3f} V")
    for width in widths:
        line = {**LINE, "native_w": width}
        currents = read_samples(run(sample_deck(line=line)), len(TAPS), SAMPLES)
        print(f"natives {width:g}/{LINE['native_l']:g}, {SAMPLES} samples at tt, seed {SEED}")
        for tap, row in zip(TAPS, spread(currents)):
            print(f"  tap {tap:.2f} V: knee sigma {row['knee_mv']:.2f} mV, slope sigma {row['slope_pct']:.2f}%, "
                  f"current sigma {row['current_pct']:.2f}% of {row['current_na']:.1f} nA at {READ[0] * 1e3:.0f} mV")


if __name__ == "__main__":
    sys.exit(main())
