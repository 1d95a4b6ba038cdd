import sys
from concurrent.futures import ThreadPoolExecutor

from hyadb import corners, sizing, spec
from hyadb.ngspice import run
from hyadb.predict import DESIGN, bench_deck, read_bench

BENCHES = ("dc", "ac")


def main():
    design = sizing.size(spec.load(DESIGN))
    jobs = [(bench, name) for name in corners.CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: read_bench(run(bench_deck(design, *job)), job[0]), jobs))
    for (bench, name), figures in zip(jobs, results):
        crossing = corners.CROSSINGS[name]
        shown = ", ".join(f"{figure} {min(values):.4g}" + (f" to {max(values):.4g}" if len(values) > 1 else "")
                          for figure, values in figures.items())
        print(f"{crossing.process} res={crossing.res} {crossing.temperature:+.0f} C {bench}: {shown}")


if __name__ == "__main__":
    sys.exit(main())
