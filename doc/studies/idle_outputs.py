import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from hyadb import benches, emit, headroom, sizing, spec
from hyadb.ngspice import model_library, run
from hyadb.predict import DESIGN, read_bench

CORNERS = ("fs_hot", "ff_slowrc_hot", "sf_cold", "ss_cold", "tt", "ff_hot")
DENSITIES = (10e-9, 30e-9, 100e-9, 300e-9, 1e-6)      # A per square of a slope finger
FINGERS = {"fingers_8_8": None, "fingers_4_16": (4, 16), "fingers_2_20": (2, 20)}
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def density_table():
    """Off current of a 1/8 lvt pfet at V_SG = 0 and its V_SG at each density, where the slope mirror's
    leak (fs, 85 C) and FA's headroom (sf, -20 C) are decided."""
    rows = []
    for process, temperature in (("fs", 85), ("ff", 85), ("tt", 85), ("sf", -20), ("ss", -20)):
        lines = ["* lvt pfet off current and V_SG", f".lib {model_library()} {process}", f".temp {temperature}",
                 f"XP d g vdd vdd {PFET} L=8 W=1", "VDD vdd 0 1.2", "VD d 0 0.6", "VG g 0 1.2",
                 f"XQ q q vdd vdd {PFET} L=8 W=1", "IQ q 0 1n", ".control", "op",
                 "let off = 1e12 * i(vd)", "echo off_pa = $&off"]
        for density in DENSITIES:
            lines += [f"alter iq dc = {density / 8:.4g}", "op", "let vsg = 1.2 - v(q)", "echo vsg = $&vsg"]
        text = run("\n".join(lines + [".endc", ".end"]))
        off = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("off_pa")]
        vsg = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("vsg")]
        if len(off) != 1 or len(vsg) != len(DENSITIES):
            raise RuntimeError(f"{process} {temperature} C: the deck printed {len(off)} off currents and "
                               f"{len(vsg)} of {len(DENSITIES)} V_SG values")
        rows.append((f"{process} {temperature:+d} C", off[0], vsg))
    return rows


def variant(name):
    """The design's netlist, or with its sinks taken out and the slope fingers of another shape."""
    if name == "built":
        return emit.assembled(sizing.size(spec.load(DESIGN)))
    original = sizing.idle_sink
    sizing.idle_sink = lambda core_sizes: 0.0
    try:
        design = sizing.size(spec.load(DESIGN))
    finally:
        sizing.idle_sink = original
    netlist = "\n".join(line for line in emit.assembled(design).splitlines() if not line.startswith("XJK"))
    shape = FINGERS[name]
    if shape:
        netlist, count = re.subn(rf"^(XP[DO]\d+ .*{PFET}) L=8 W=8", rf"\1 L={shape[1]} W={shape[0]}", netlist,
                                 flags=re.M)
        if not count:
            raise RuntimeError("no 8/8 slope finger found to reshape")
    return design, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="idle slope-mirror outputs against the smallest winner")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    print("lvt pfet 1/8: off current at V_SG = 0 (pA) and V_SG (V) at " +
          ", ".join(f"{density * 1e9:g}" for density in DENSITIES) + " nA per square")
    for label, off, vsg in density_table():
        print(f"{label:10s} {off:9.2f}  " + "  ".join(f"{value:.3f}" for value in vsg))

    design = sizing.size(spec.load(DESIGN))
    netlists = {"built": emit.assembled(design)}
    for name in FINGERS:
        netlists[name] = variant(name)[1]

    def simulate(job):
        name, corner = job
        models, vdd = headroom.corner_setup(corner)
        title, body = benches.render(design, "hyadb size designs/vga.toml")["dc"].split("\n", 1)
        deck = "\n".join([title, *models, f".param vdd={vdd}", netlists[name], body])
        return read_bench(run(deck, timeout=900), "dc")

    jobs = [(name, corner) for name in netlists for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(simulate, jobs))
    print("\nvariant        corner          range dB  lin_err dB")
    for (name, corner), figures in zip(jobs, results):
        print(f"{name:14s} {corner:15s} {figures['range_db'][0]:8.2f}  {figures['lin_err_db'][0]:8.3f}")


if __name__ == "__main__":
    sys.exit(main())
