import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from hyadb import corners, sizing, spec
from hyadb.ngspice import run
from hyadb.predict import DESIGN, crossing_jobs, read_bench, run_jobs, sampled_deck

DRIFTED = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SAMPLED = ("fs_hot", "sf_hot")    # crossings with typical passives, whose process has a mismatch section


def sampled(design, name, samples, workers):
    """range and lin_err of the dc testbench over fixed-seed mismatch samples at a crossing."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda seed: read_bench(run(sampled_deck(design, seed, name), timeout=900), "dc"),
                             range(1, samples + 1)))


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

    jobs = crossing_jobs(DRIFTED)
    results = run_jobs(design, jobs, arguments.workers)
    known = corners.known()
    for (kind, bench, name), figures in zip(jobs, results):
        corner = known[name]
        label = f"{corner.process} res={corner.res} {corner.temperature:+.0f} C"
        if kind == "drifted":
            label += " with the resistor's drift"
        print(f"{name:16s} {label} {bench}: {shown(figures)}")


if __name__ == "__main__":
    sys.exit(main())
