"""Size every point of Hyadb's design-space grid and hold each sized one to its own input.

python3 doc/studies/design_space.py [--workers N] [POINT ...]

Each point is a copy of designs/vga.toml with one or two keys moved
(hyadb.space.GRID). A point is sized, refused with a key of the design input,
or a defect. A sized point must pass the invariants at every corner (sizes,
V_DS margins of every signal device at both span ends and each segment's
middle, every segment winning somewhere), its predicted dc and ac figures
are held against ngspice at tt and ss_cold, and the simulated range,
lin_err, supply and lowest bandwidth at both corners must meet its input.
"""
import argparse
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hyadb import corners, emit, headroom, invariants, predict, sizing, space, stability  # noqa: E402

CORNERS = ("tt", "ss_cold")
DC_FIGURES = ["range_db", "lin_err_db", "idd_max_ua", "gain_mid_db"]
AC_FIGURES = ["gain_db", "bw_khz"]


def invariant_faults(design):
    netlist = emit.assembled(design)
    faults = list(invariants.size_faults(netlist))
    everything = {}
    for point in design.points:
        everything.update(invariants.roles(netlist, point, design.segment_count)[0])
    for corner in corners.read():
        points = stability.corner_points(design, corner)
        if len(points) != 2 + design.segment_count:
            faults.append(f"{corner}: a segment wins nowhere")
        for point, (values, _) in headroom.block_margins(netlist, everything, corner, points).items():
            judged = invariants.roles(netlist, point, design.segment_count)[0]
            low = headroom.starved({path: values[path] for path in judged if path in values})
            faults += [f"{corner} {point} {path} {values[path] * 1e3:.0f} mV" for path in low]
    return faults


def run_point(name):
    started = time.time()
    text = space.variant((ROOT / "designs/vga.toml").read_text(), space.GRID[name])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.toml"
        path.write_text(text)
        outcome = space.attempt(path, sizing.size)
    message = outcome.message
    if message.count("\n") > 3:  # an ngspice log, told by its first error line
        message = f"{message.splitlines()[0]} {predict.first_error(message)}"
    row = {"name": name, "status": outcome.status, "message": message}
    if outcome.status != "sized":
        row["seconds"] = time.time() - started
        return row
    design = outcome.design
    row["segments"] = design.segment_count
    row["auto"] = design.spec.gain.auto_segments
    try:
        row["invariants"] = invariant_faults(design)
        figures, worst = {}, []
        for corner in CORNERS:
            simulated = {**predict.simulate(design, "dc", corner), **predict.simulate(design, "ac", corner)}
            guessed = predict.predict(design, corner)
            compared = predict.compare(guessed, simulated, DC_FIGURES + AC_FIGURES)
            worst += [(c.excess, corner, c) for c in compared]
            figures[corner] = {"range_db": simulated["range_db"][0], "lin_err_db": simulated["lin_err_db"][0],
                               "idd_max_ua": simulated["idd_max_ua"][0], "bw_khz": min(simulated["bw_khz"])}
        row["figures"] = figures
        row["input_misses"] = space.input_misses(design.spec, figures)
        excess, corner, c = max(worst, key=lambda item: item[0])
        row["worst_prediction"] = (f"{c.row} at {corner}: predicted {c.predicted:.4g} against {c.simulated:.4g} "
                                   f"({c.difference:+.3g}, {excess:.2f} of its tolerance)")
        row["prediction_misses"] = [f"{c.row} at {corner}" for _, corner, c in worst if not c.within]
    except Exception as error:  # a point whose checks cannot run is reported as such
        row["status"] = "defect"
        row["message"] = f"checks could not run: {type(error).__name__}: {error}"
    row["seconds"] = time.time() - started
    return row


def verdict(row):
    if row["status"] != "sized":
        return row["status"]
    if row.get("invariants") or row.get("input_misses") or row.get("prediction_misses"):
        return "missed"
    return "met"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("points", nargs="*", default=list(space.GRID))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.points if name not in space.GRID]
    if unknown:
        parser.error(f"unknown points: {', '.join(unknown)}")
    counts = {}
    with ProcessPoolExecutor(arguments.workers) as pool:
        for row in pool.map(run_point, arguments.points):
            result = verdict(row)
            counts[result] = counts.get(result, 0) + 1
            print(f"\n{row['name']}: {result} ({row['seconds']:.0f} s)")
            if row["message"]:
                print(f"  {row['message']}")
            if row["status"] == "sized":
                print(f"  segments {row['segments']}{' (auto)' if row['auto'] else ''}")
                for corner, values in row["figures"].items():
                    print(f"  {corner}: range {values['range_db']:.2f} dB, lin_err {values['lin_err_db']:.2f} dB, "
                          f"supply {values['idd_max_ua']:.2f} uA, lowest bandwidth {values['bw_khz']:.1f} kHz")
                print(f"  worst prediction: {row['worst_prediction']}")
                for name in ("invariants", "input_misses", "prediction_misses"):
                    if row[name]:
                        print(f"  {name.replace('_', ' ')}: {'; '.join(row[name][:6])}"
                              f"{' and more' if len(row[name]) > 6 else ''}")
            sys.stdout.flush()
    print("\n" + ", ".join(f"{count} {result}" for result, count in sorted(counts.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
