import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).parent))

import generator_form as form  # noqa: E402
import line_block as block  # noqa: E402
from hyadb import sizing, spec, tables  # noqa: E402
from hyadb.headroom import corner_setup  # noqa: E402
from hyadb.ngspice import attempt, corner_models, model_library, run  # noqa: E402
from hyadb.predict import DESIGN, first_error, read_bench  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"

# bias mirrors, in um: width, length of one device, devices in series
SOURCE = (1.0, 8.0, 8)        # JB, pfet, also the reference diode and the copy into the JL diode
SINK = (1.0, 8.0, 1)          # JL, nfet, its diode is two of these in parallel
REFERENCE = form.LINE["bias"]  # A, ideal, into the JB diode

CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS = (("sf", -20), ("sf", 85), ("fs", -20), ("fs", 85))
SAMPLES = 40
SEED = 1
DRAINS = (0.85, 0.95)         # V, FB's drain, where the JB copies are sampled
START = dict(ramp=100e-6, stop=1e-3, vctrl=0.305)
TOP = 0.51                    # V, span top, where FB's drain sits highest


def stack(name, drain, gate, source, body, model, size):
    """A device of size (W, L, n) drawn as n devices of length L in series, drain side first."""
    width, length, count = size
    nodes = [drain] + [f"{name}_{k}" for k in range(1, count)] + [source]
    return [f"X{name}_{k} {nodes[k]} {gate} {nodes[k + 1]} {body} {model} W={width:g} L={length:g} nf=1"
            for k in range(count)]


# BIAS MIRRORS

def reference_rows():
    """The JB diode on the one ideal reference, and the copy that feeds the JL diode."""
    rows = [f"IREF jbg vss {REFERENCE:g}", *stack("PBD", "jbg", "jbg", "vdd", "vdd", PFET, SOURCE),
            *stack("PBC", "jlg", "jbg", "vdd", "vdd", PFET, SOURCE)]
    for k in range(2):
        rows += stack(f"NLD{k}", "jlg", "jlg", "vss", "vss", NFET, SINK)
    return rows


def line_rows(number, p, q):
    """One line-form segment with its bias currents drawn from the shared diodes."""
    rows = block.line_subckt(number, p, q)
    header = f".subckt vga_line{number} vdd vss vctrl tap out"
    if rows[0] != header or sum(row.startswith(("IJB ", "IJL ")) for row in rows) != 2:
        raise ValueError(f"vga_line{number} no longer has the header and the two ideal sources this study replaces")
    drawn = [header + " jbg jlg"]
    for row in rows[1:]:
        if row.startswith("IJB "):
            drawn += stack("PJB", "y", "jbg", "vdd", "vdd", PFET, SOURCE)
        elif row.startswith("IJL "):
            drawn += stack("NJL", "g", "jlg", "vss", "vss", NFET, SINK)
        else:
            drawn.append(row)
    return drawn


def biased_netlist(design, law, taps):
    """line_block's netlist with the ideal JB and JL replaced by the mirrors above."""
    text = block.line_netlist(design, law, taps)
    for k, (p, q) in enumerate(law.ratios, 1):
        ideal = "\n".join(block.line_subckt(k, p, q))
        if text.count(ideal) != 1:
            raise ValueError(f"vga_line{k} is not in the netlist exactly once")
        text = text.replace(ideal, "\n".join(line_rows(k, p, q)))
    instance = re.compile(r"^(XLINE(\d+) vdd vss vctrl tap\d+ in\d+) (vga_line\d+)$", re.M)
    if len(instance.findall(text)) != len(taps):
        raise ValueError("the netlist does not instantiate every line once")
    text = instance.sub(r"\1 jbg jlg \3", text)
    first = text.index("XLINE1 ")
    return text[:first] + "\n".join(reference_rows()) + "\n" + text[first:]


def mirror_deck(models, samples, drain, outputs=6):
    """Copies of the JB mirror alone, each output held at FB's drain voltage."""
    lines = ["* jb mirror", *models, "VDD vdd 0 1.2", f"VY y 0 {drain}"]
    for n in range(samples):
        lines += [f"IREF{n} jbg{n} 0 {REFERENCE:g}", *stack(f"PBD{n}", f"jbg{n}", f"jbg{n}", "vdd", "vdd", PFET, SOURCE)]
        for k in range(outputs):
            lines += [f"VM{n}_{k} y m{n}_{k} 0", *stack(f"PJB{n}_{k}", f"m{n}_{k}", f"jbg{n}", "vdd", "vdd", PFET, SOURCE)]
    probes = [f"i(vm{n}_{k})" for n in range(samples) for k in range(outputs)]
    lines += [".option abstol=1e-15", ".control", "op"]
    lines += ["print " + " ".join(probes[start:start + 10]) for start in range(0, len(probes), 10)]
    return "\n".join(lines + [".endc", ".end"])


def read_mirror(text, samples, outputs=6):
    values = tables.printed_values(text)
    currents = np.array([[values.get(f"i(vm{n}_{k})", np.nan) for k in range(outputs)] for n in range(samples)])
    if np.isnan(currents).any():
        raise ValueError(f"{int(np.isnan(currents).sum())} mirror currents missing")
    return -currents


def headroom_deck(models, vdd):
    """One JB copy with its drain swept up from 0.3 V."""
    lines = ["* jb copy against its drain", *models, f"VDD vdd 0 {vdd}", "VY y 0 0.3", "VM y m 0",
             f"IREF jbg 0 {REFERENCE:g}", *stack("PBD", "jbg", "jbg", "vdd", "vdd", PFET, SOURCE),
             *stack("PJB", "m", "jbg", "vdd", "vdd", PFET, SOURCE),
             ".option abstol=1e-15", ".control", "set wr_singlescale", f"dc VY 0.3 {vdd:g} 0.005",
             "wrdata copy.txt -i(vm)", ".endc", ".end"]
    return "\n".join(lines)


def drop_edge(files, fall=0.01):
    """FB's drain voltage at which the copy has fallen by fall from its value at 0.3 V."""
    table = np.loadtxt(files["copy.txt"].splitlines(), ndmin=2)
    drains, currents = table[:, 0], table[:, 1]
    low = np.nonzero(currents < (1 - fall) * currents[0])[0]
    if not len(low):
        raise ValueError("the copy never fell by the edge's fraction")
    return float(drains[low[0]]), float(currents[0])


# START-UP

def start_deck(netlist, models, vdd, ramped, vctrl=START["vctrl"]):
    supply = f"pwl(0 0 {START['ramp']:g} {vdd:g})" if ramped else f"{vdd:g}"
    lines = ["* vga supply ramp", *models, netlist, f"VDD vdd 0 {supply}", f"VCTRL vctrl 0 {vctrl:g}",
             "VINP inp 0 0.7", "VINN inn 0 0.7", "VIMON imon 0 0.6", "CP outp 0 2p", "CN outn 0 2p",
             "XDUT vdd 0 inp inn outp outn vctrl imon vga", ".option method=gear", ".control"]
    if ramped:
        lines += [f"tran {START['ramp'] / 100:g} {START['stop']:g}", "let last = length(time) - 1"]
    else:
        lines += ["op"]
    end = "[last]" if ramped else ""
    lines += [f"let monitor = 1e9 * i(vimon){end}", f"let supply = -1e6 * i(vdd){end}",
              "echo imon_na = $&monitor", "echo supply_ua = $&supply"]
    for k in range(1, 7):
        lines += [f"let drain = v(xdut.xline{k}.y){end}", f"echo drain{k} = $&drain"]
    return "\n".join(lines + [".endc", ".end"])


FIGURE = re.compile(r"^(imon_na|supply_ua)\s*=\s*(\S+)$")
DRAIN = re.compile(r"^drain(\d)\s*=\s*(\S+)$")


def read_start(text):
    figures, drains = {}, {}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        match = DRAIN.match(line)
        if match:
            drains[int(match.group(1))] = float(match.group(2))
    if len(figures) != 2 or len(drains) != 6:
        raise ValueError("the start-up deck printed too few figures")
    figures["drains"] = [drains[k] for k in range(1, 7)]
    return figures


def main():
    design = sizing.size(spec.load(DESIGN))
    law, taps, slope, knee = block.fitted_law(design)
    netlist = biased_netlist(design, law, taps)
    print(f"JB copies {SOURCE[2]} x pfet {SOURCE[0]:g}/{SOURCE[1]:g} in series, JL copies {SINK[2]} x nfet "
          f"{SINK[0]:g}/{SINK[1]:g} on a diode of two")
    print(f"study only: both diodes hang off one ideal reference of {REFERENCE * 1e9:g} nA, "
          "and the taps are ideal sources (the bias string draws them)")
    print("taps V: " + ", ".join(f"{tap:.4f}" for tap in taps))

    # JB MIRROR
    mirror = [f".lib {model_library()} tt_mm", ".temp 27", f".option seed={SEED}"]
    for drain in DRAINS:
        copies = read_mirror(run(mirror_deck(mirror, SAMPLES, drain), timeout=900), SAMPLES) / REFERENCE
        between = np.std(copies / copies.mean(axis=1, keepdims=True), ddof=1) * np.sqrt(6 / 5)
        print(f"JB, {SAMPLES} samples at tt, seed {SEED}, FB drain {drain:g} V: mean {copies.mean() * REFERENCE * 1e9:.2f} nA, "
              f"sigma {100 * np.std(copies, ddof=1):.2f}% of {REFERENCE * 1e9:g} nA, between copies {100 * between:.2f}%")

    # RUNS
    runs = [(corner, *corner_setup(corner)) for corner in CORNERS]
    runs += [(f"{process}_{temperature}", [*corner_models(process), f".temp {temperature}"], 1.2)
             for process, temperature in CROSSINGS]
    models, vdd = corner_setup("tt")
    samples = [(f"seed {seed}", [f".lib {model_library()} tt_mm", *models[1:], f".option seed={seed}"], vdd)
               for seed in range(1, SAMPLES + 1)]
    starts = [(corner, ramped) for corner in ("tt", "ss_cold", "ff_hot") for ramped in (True, False)]

    # A run that prints an error is voided and named, as sign-off would void it, and left out of the figures.
    def bench(job):
        failed, stdout, log, _ = attempt(block.deck(design, netlist, job[1], job[2]), timeout=900)
        return first_error(log) if failed else read_bench(stdout, "dc")

    def edge(job):
        return drop_edge(run(headroom_deck(job[1], job[2]), outputs=("copy.txt",))[1])

    def top(job):
        return max(read_start(run(start_deck(netlist, job[1], job[2], False, TOP), timeout=900))["drains"])

    def start(job):
        return read_start(run(start_deck(netlist, *corner_setup(job[0]), job[1]), timeout=900))

    with ThreadPoolExecutor(max_workers=2) as pool:
        edges = list(pool.map(edge, runs))
        tops = list(pool.map(top, runs))
        figures = list(pool.map(bench, runs + samples))

    print(f"run       range_db  lin_err_db  idd_max_ua  gain_mid_db  vocm_min_v  vocm_max_v  "
          f"FB drain at {TOP:g} V  JB 1% drop at")
    for (name, *_), row, highest, (drop, current) in zip(runs, figures, tops, edges):
        if isinstance(row, str):
            print(f"{name:9s} voided: {row}")
            continue
        print(f"{name:9s} {row['range_db'][0]:8.2f}  {row['lin_err_db'][0]:10.3f}  {row['idd_max_ua'][0]:10.3f}  "
              f"{row['gain_mid_db'][0]:11.2f}  {row['vocm_min_v'][0]:10.3f}  {row['vocm_max_v'][0]:10.3f}  "
              f"{highest:14.3f} V  {drop:.3f} V ({current * 1e9:.2f} nA at 0.3 V)")
    sampled = [row for row in figures[len(runs):] if not isinstance(row, str)]
    for seed, row in enumerate(figures[len(runs):], 1):
        if isinstance(row, str):
            print(f"seed {seed} voided: {row}")
    gains = np.array([row["gain_mid_db"][0] for row in sampled])
    errors = np.array([row["lin_err_db"][0] for row in sampled])
    ranges = np.array([row["range_db"][0] for row in sampled])
    print(f"{len(sampled)} of {SAMPLES} samples at tt: gain_mid sigma {np.std(gains, ddof=1):.3f} dB, lin_err worst {errors.max():.3f} dB, "
          f"median {np.median(errors):.3f} dB, above 2 dB {int((errors > 2).sum())}, "
          f"range {ranges.min():.2f} dB to {ranges.max():.2f} dB")

    with ThreadPoolExecutor(max_workers=2) as pool:
        started = list(pool.map(start, starts))
    print(f"supply ramp 0 V to 1.2 V in {START['ramp'] * 1e6:g} us, vctrl {START['vctrl']} V, "
          f"read at {START['stop'] * 1e3:g} ms, against op at 1.2 V")
    for (corner, ramped), row in zip(starts, started):
        print(f"{corner:8s} {'ramp' if ramped else 'op  '}  imon {row['imon_na']:8.3f} nA  supply {row['supply_ua']:.3f} uA  "
              "FB drains " + " ".join(f"{drain:.3f}" for drain in row["drains"]) + " V")


if __name__ == "__main__":
    sys.exit(main())
