import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from hyadb import corners, headroom, sizing, spec
from hyadb.ngspice import model_library, run
from hyadb.predict import DESIGN, bench_deck, deck_with, drifted_deck, printed, read_bench

BENCHES = ("dc", "ac")
MIXED = ("sf_cold", "sf_hot", "fs_cold", "fs_hot")
DRIFTED = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


SAMPLED = ("fs_hot", "sf_hot")    # crossings with typical passives, whose process has a mismatch section


def sampled(design, name, samples, workers):
    """range and lin_err of the dc testbench over fixed-seed mismatch samples at a crossing."""
    models, vdd = headroom.corner_setup(name)
    process = corners.CROSSINGS[name].process
    if models[0] != f".lib {model_library()} {process}":
        raise ValueError(f"{name} does not load the kit's {process} section alone")

    def one(seed):
        lines = [f".lib {model_library()} {process}_mm", *models[1:], f".option seed={seed}"]
        return read_bench(run(deck_with(design, "dc", lines, vdd), timeout=900), "dc")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(1, samples + 1)))


def shown(figures):
    return ", ".join(f"{figure} {min(values):.4g}" + (f" to {max(values):.4g}" if len(values) > 1 else "")
                     for figure, values in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="the block at the crossings and with the resistor's drift")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0,
                        help="instead, the dc testbench over seeds 1 to N of the kit's mismatch section at "
                             + " and ".join(SAMPLED))
    arguments = parser.parse_args(argv)

    design = sizing.size(spec.load(DESIGN))
    if arguments.samples:
        limits = {row["name"]: row for row in corners.read_toml(corners.LIMITS)["spec"]}
        least, most = limits["gain_range"]["min"], limits["lin_err"]["max"]
        for name in SAMPLED:
            runs = sampled(design, name, arguments.samples, arguments.workers)
            ranges = [figures["range_db"][0] for figures in runs]
            errors = [figures["lin_err_db"][0] for figures in runs]
            meeting = sum(r >= least and e <= most for r, e in zip(ranges, errors))
            print(f"{name:16s} {arguments.samples} samples: range_db {min(ranges):.4g} to {max(ranges):.4g}, "
                  f"lin_err_db {min(errors):.4g} to {max(errors):.4g}, {meeting} meet both rows")
        return 0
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
