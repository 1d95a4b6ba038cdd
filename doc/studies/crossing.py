import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from hyadb import corners, sizing, spec
from hyadb.ngspice import run
from hyadb.predict import DESIGN, bench_deck, drifted_deck, printed, read_bench

BENCHES = ("dc", "ac")
MIXED = ("sf_cold", "sf_hot", "fs_cold", "fs_hot")
DRIFTED = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def shown(figures):
    return ", ".join(f"{figure} {min(values):.4g}" + (f" to {max(values):.4g}" if len(values) > 1 else "")
                     for figure, values in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="the block at the crossings and with the resistor's drift")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    design = sizing.size(spec.load(DESIGN))
    jobs = [("crossing", bench, name) for name in corners.CROSSINGS for bench in BENCHES]
    jobs += [("crossing", "wta", name) for name in MIXED]
    jobs += [("drifted", bench, name) for name in DRIFTED for bench in BENCHES]

    def simulate(job):
        kind, bench, name = job
        deck = drifted_deck(design, bench, name) if kind == "drifted" else bench_deck(design, bench, name)
        return read_bench(run(deck, timeout=900), bench, printed(design, bench))

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(simulate, jobs))
    known = corners.known()
    for (kind, bench, name), figures in zip(jobs, results):
        corner = known[name]
        label = f"{corner.process} res={corner.res} {corner.temperature:+.0f} C"
        if kind == "drifted":
            label += " with the resistor's drift"
        print(f"{name:16s} {label} {bench}: {shown(figures)}")


if __name__ == "__main__":
    sys.exit(main())
