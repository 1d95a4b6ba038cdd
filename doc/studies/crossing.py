import sys
from concurrent.futures import ThreadPoolExecutor

from hyadb import sizing, spec
from hyadb.ngspice import corner_models, run
from hyadb.predict import DESIGN, deck_with, read_bench

# process, resistor and capacitor corner, temperature
CROSSINGS = [
    ("ss", "low", -20),    # slow devices, fast passives, cold
    ("ff", "high", 85),    # fast devices, slow passives, hot
    ("sf", "typ", -20),
    ("sf", "typ", 85),
    ("fs", "typ", -20),
    ("fs", "typ", 85),
]
BENCHES = ("dc", "ac")


def deck(design, bench, process, res, temperature):
    return deck_with(design, bench, [*corner_models(process, res), f".temp {temperature}"], 1.2)


def main():
    design = sizing.size(spec.load(DESIGN))
    jobs = [(bench, *crossing) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: read_bench(run(deck(design, *job)), job[0]), jobs))
    for (bench, process, res, temperature), figures in zip(jobs, results):
        shown = ", ".join(f"{name} {min(values):.4g}" + (f" to {max(values):.4g}" if len(values) > 1 else "")
                          for name, values in figures.items())
        print(f"{process} res={res} {temperature:+d} C {bench}: {shown}")


if __name__ == "__main__":
    sys.exit(main())
