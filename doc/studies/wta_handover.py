import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from hyadb import benches, control, emit, sizing, spec, stability
from hyadb.headroom import corner_setup
from hyadb.ngspice import model_library, run
from hyadb.predict import DESIGN, ROOT, read_bench

# Each variant gives the bias cell's ibn and ibp, the repeats of the WTA's
# tail device MT on its diode, and the banks: the first design's pfet units, a
# pfet unit of 4/2, or the sized MIM units (None). "ideal" banks are linear
# capacitors of the size that ngspice's loop runs asked for 50 degrees, a
# study reference only. The bias cell copies at most 16 units of its 25 nA
# reference, so the eightfold tail doubles MT instead.
FIRST_PFET = [1, 2, 3, 6, 11, 19]
VARIANTS = {
    "first": (100e-9, 20e-9, 1, ("pfet", 8.0, 8.0, 8, FIRST_PFET)),
    "tail4_ideal": (400e-9, 40e-9, 1, ("ideal", [0.069, 0.112, 0.189, 0.328, 0.606, 1.098])),
    "tail8_ideal": (400e-9, 80e-9, 2, ("ideal", [0.049, 0.072, 0.106, 0.163, 0.291, 0.483])),
    "tail4_pfet": (400e-9, 40e-9, 1, ("pfet", 4.0, 2.0, 1, [1, 2, 4, 7, 13, 23])),
    "tail4_first_banks": (400e-9, 40e-9, 1, ("pfet", 8.0, 8.0, 8, FIRST_PFET)),
    "first_bias": (100e-9, 20e-9, 1, None),
    "built": (400e-9, 40e-9, 1, None),
}


def bank(kind):
    """vga_comp text for a bank kind, or None for the sized one."""
    if kind is None:
        return None
    lines = [".subckt vga_comp vdd in1 in2 in3 in4 in5 in6"]
    if kind[0] == "ideal":
        lines += [f"CC{k} in{k} vdd {value}p" for k, value in enumerate(kind[1], 1)]
    else:
        _, width, length, fingers, units = kind
        for k, count in enumerate(units, 1):
            lines += [f"XC{k}_{unit} vdd in{k} vdd vdd sky130_fd_pr__pfet_01v8_lvt L={length:g} W={width:g} "
                      f"nf={fingers}" for unit in range(1, count + 1)]
    return "\n".join(lines + [".ends"])


EXTRACTED = ROOT / "build/signoff/vga/netlists"


def netlist(design, name, extracted=False):
    """The block's netlist with the variant's bias currents, tail repeats and banks.

    With extracted, every cell that signoff run extracted last (vga_wta and
    the segments) is taken from its extraction in place of its schematic.
    """
    ibn, ibp, repeats, kind = VARIANTS[name]
    currents = {**sizing.bias_currents(design.core), "ibn": ibn, "ibp": ibp}
    texts = emit.netlists(design)
    if extracted:
        found = {path.stem: path.read_text() for path in EXTRACTED.glob("vga_*.spice") if path.stem in texts}
        if "vga_wta" not in found:
            raise FileNotFoundError(f"no extracted vga_wta in {EXTRACTED}: run signoff run first")
        texts.update(found)
    texts["vga_bias"] = emit.render_bias(control.size_bias(design.taps, currents, line=design.cell))
    texts["vga_comp"] = bank(kind) or texts["vga_comp"]
    if repeats > 1:
        tail = re.search(r"^XMT .*\n\+.*\n", texts["vga_wta"], re.M).group(0)
        texts["vga_wta"] = texts["vga_wta"].replace(
            tail, tail + "".join(tail.replace("XMT ", f"XMT{k} ", 1) for k in range(2, repeats + 1)))
    return "\n".join(text.rstrip() for text in texts.values()) + "\n"


def step_deck(design, text, corner):
    models, vdd = corner_setup(corner)
    title, body = benches.render(design, "hyadb size designs/vga.toml")["step"].split("\n", 1)
    return "\n".join([title, *models, f".param vdd={vdd}", text, body])


def sampled_deck(design, text, seed):
    """The dc testbench at tt with the kit's mismatch section and one seed."""
    models, vdd = corner_setup("tt")
    title, body = benches.render(design, "hyadb size designs/vga.toml")["dc"].split("\n", 1)
    return "\n".join([title, f".lib {model_library()} tt_mm", *models[1:], f".option seed={seed}",
                      f".param vdd={vdd}", text, body])


def segment_deck(design, corner, start, end):
    """The block with every segment output held at 0.35 V through its own source, stepped from start to end."""
    models, vdd = corner_setup(corner)
    top = emit.netlists(design)["vga"]
    for k in range(1, design.segment_count + 1):
        top = top.replace(f"jbg jlg in{k} vga_seg{k}", f"jbg jlg s{k} vga_seg{k}\nVS{k} s{k} 0 0.35")
    texts = {**emit.netlists(design), "vga": top}
    stop = benches.STEP_STOP
    lines = ["* segment outputs after a control step", *models, *texts.values(), f"VDD vdd 0 {vdd}", "VCM cm 0 0.7",
             f"VCTRL vctrl 0 pwl(0 {start} {benches.STEP_AT} {start} {benches.STEP_AT + benches.STEP_EDGE} {end} "
             f"{stop} {end})", "VMON imon 0 0.6", "CP outp 0 2p", "CN outn 0 2p",
             "XDUT vdd 0 cm cm outp outn vctrl imon vga", ".control", f"tran 0.1u {stop}"]
    for k in range(1, design.segment_count + 1):
        lines += [f"let out{k} = i(v.xdut.vs{k})", f"meas tran final{k} find out{k} at={stop}",
                  f"let outside{k} = abs(out{k} - final{k}) gt 0.01 * abs(final{k})",
                  f"let last{k} = vecmax(outside{k} * time)",
                  f"echo segment {k} final_na $&final{k} settle_us $&last{k}"]
    return "\n".join(lines + [".endc", ".end"])


def segment_settling(design, corner, start, end):
    """Per segment: its output at the end in nA and the time in us after the step until it stays within 1% of it."""
    rows = []
    for line in run(segment_deck(design, corner, start, end), timeout=1200).splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "segment":
            rows.append((-float(fields[3]) * 1e9, max(0.0, float(fields[5]) - benches.STEP_AT) * 1e6))
    if len(rows) != design.segment_count:
        raise ValueError(f"{len(rows)} segments printed, {design.segment_count} expected")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/studies/wta_handover.py")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--margins", action="store_true", help="also the winning loops' phase margins (slow)")
    parser.add_argument("--extracted", action="store_true",
                        help="the drawn cells from the last signoff run's extraction (variant built only)")
    parser.add_argument("--seeds", help="first and last seed, as 1,40: the gain sigma at mid span over fixed-seed "
                                         "mismatch samples of the dc testbench at tt, in place of the steps")
    parser.add_argument("--segments", action="store_true",
                        help="only each segment's own output settling over the same steps, outputs held at 0.35 V")
    arguments = parser.parse_args(argv)
    design = sizing.size(spec.load(DESIGN))
    corners = arguments.corners.split(",")
    if arguments.segments:
        middles = benches.conditions(design).middles
        steps = [pair for low, high in zip(middles, middles[1:]) for pair in ((low, high), (high, low))]
        for corner in corners:
            for start, end in steps:
                rows = segment_settling(design, corner, start, end)
                print(f"{corner:8} {start:.4f} -> {end:.4f} " + " ".join(f"{na:7.2f} nA {us:5.1f} us" for na, us in rows))
        return 0
    counts = {"settle_us": 2 * (design.segment_count - 1)}
    for name in arguments.variants.split(","):
        if arguments.extracted and name != "built":
            parser.error("--extracted takes the built variant alone, whose cells the extraction holds")
        text = netlist(design, name, arguments.extracted)
        if arguments.seeds:
            first, last = (int(seed) for seed in arguments.seeds.split(","))
            with ThreadPoolExecutor(max_workers=2) as pool:
                runs = list(pool.map(lambda seed: read_bench(run(sampled_deck(design, text, seed), timeout=1200), "dc"),
                                     range(first, last + 1)))
            gains = np.array([figures["gain_mid_db"][0] for figures in runs])
            errors = np.array([figures["lin_err_db"][0] for figures in runs])
            print(f"{name:12} seeds {first} to {last}: gain sigma {np.std(gains, ddof=1):.3f} dB, "
                  f"worst lin_err {errors.max():.3f} dB")
            continue
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = list(pool.map(lambda corner: read_bench(run(step_deck(design, text, corner), timeout=1200), "step",
                                                            counts)["settle_us"], corners))
        for corner, values in zip(corners, found):
            print(f"{name:12} {corner:8} settle_us " + " ".join(f"{v:6.1f}" for v in values)
                  + f"  worst {max(values):.1f}")
        if arguments.margins:
            jobs = [(corner, vctrl, cell) for corner in corners for vctrl, cell in stability.check_points(design, corner)]
            with ThreadPoolExecutor(max_workers=2) as pool:
                loops = list(pool.map(lambda job: stability.winning_loop(text, *job), jobs))
            rows = [(f"{c} {v:.4f} cell {k}", *loop) for (c, v, k), loop in zip(jobs, loops)]
            label, unity, margin = stability.worst(rows)
            print(f"{name:12} least margin {margin:.1f} degrees at {unity / 1e3:.0f} kHz, {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
