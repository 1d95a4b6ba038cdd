import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from hyadb import benches, core, corners, emit, headroom, lineform, matching, passives, pwl, report, settling, sizing, tables
from hyadb.ngspice import model_library, run

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/vga.toml"
BOLTZMANN = 1.380649e-23
NOISE_BAND = (20.0, 20e3)        # Hz, as in the noise testbench
DB_LIMIT = 1.0                   # dB, absolute
RELATIVE_LIMIT = 0.20            # of the simulated figure

# figure -> (row, testbench, dB, relative, or relative on the largest value)
FIGURES = {
    "range_db": ("gain_range", "dc", "db"),
    "lin_err_db": ("lin_err", "dc", "db"),
    "idd_max_ua": ("supply_current", "dc", "relative"),
    "gain_mid_db": ("gain_mid", "dc", "db"),
    "vocm_min_v": ("vocm_min", "dc", "relative"),
    "vocm_max_v": ("vocm_max", "dc", "relative"),
    "gain_db": ("ac_gain", "ac", "db"),
    "bw_khz": ("bandwidth", "ac", "relative"),
    "thd_pct": ("thd", "thd", "relative"),
    "vn_in_uvrms": ("noise", "noise", "relative"),
    "settle_us": ("wta_settling", "step", "largest"),
    "gain_sigma_db": ("gain_sigma", "mismatch", "relative"),
    "lin_err_worst_db": ("lin_err_mismatch", "mismatch", "db"),
    "area_um2": ("area", "layout", "relative"),
}

# figures each testbench prints, with their count; None where the design sets it
PRINTED = {
    "dc": {"range_db": 1, "lin_err_db": 1, "idd_max_ua": 1, "gain_mid_db": 1, "vocm_min_v": 1, "vocm_max_v": 1},
    "ac": {"gain_db": benches.AC_POINTS, "bw_khz": benches.AC_POINTS, "cm_settle_us": 2, "cm_ripple_mv": 2},
    "noise": {"vn_in_uvrms": 1},
    "thd": {"thd_pct": 1, "swing_mvpp": 1},
    "step": {"settle_us": None},
    "wta": {"wta_err_pct": 4, "wta_err_cell1_pct": 1, "handover_err_pct": 2, "handover_err_cell1_pct": 1,
            "copy_small_err_pct": 1, "copy_large_err_pct": 1, "copy_spread_pct": 1},
}
CELL_BENCHES = {"wta": ("benches/wta.sp", "vga_wta")}   # hand-written cell testbenches and their cells

# rows that are given no prediction, and why
UNPREDICTED = {
    "cm_settling": "needs a model of the CMFB loop's poles, which the sizing does not hold",
    "cm_ripple": "needs a model of the CMFB loop's poles, which the sizing does not hold",
}


# OPERATING POINTS

def core_gain(design, corner, i_tail):
    """Low-frequency gain in dB, gm / (1/R_L + g_ds of the pair, load and trim) from the tables."""
    conditions = benches.conditions(design)
    return core.gain_db(design.core, i_tail, corner, vin_cm=conditions.common_mode)


def gain_slope(design, corner, i_tail, step=0.01):
    """d(gain in dB) / d(ln I_tail), 8.69 dB in deep weak inversion and less with compression."""
    high = core_gain(design, corner, i_tail * (1 + step))
    low = core_gain(design, corner, i_tail * (1 - step))
    return (high - low) / (math.log1p(step) - math.log1p(-step))


# DC FIGURES

def dc_figures(design, corner):
    """range_db, lin_err_db and gain_mid_db of the dc testbench's sweep points.

    The gain at each vctrl is 20 log10(gm R_out) at the predicted tail current,
    the range is its highest less its lowest and the error its largest distance
    from the least-squares line in vctrl.
    """
    conditions = benches.conditions(design)
    gates = np.arange(conditions.start, conditions.stop + conditions.dc_step / 2, conditions.dc_step)
    gains = np.array([core_gain(design, corner, i) for i in sizing.tail_currents(design, corner, gates)])
    middle = core_gain(design, corner, sizing.tail_currents(design, corner, [conditions.middle])[0])
    return {"range_db": float(gains.max() - gains.min()), "lin_err_db": pwl.deviation_db(gates, gains),
            "gain_mid_db": middle}


def supply_ua(design, corner):
    """Sum of the branch table at the top of the span, where every branch carries its most."""
    return 1e6 * sum(sizing.branch_currents(design, corner).values())


def output_common_mode(design):
    """The CMFB holds the resistors' midpoint at vref, so both outputs sit at vref over the span."""
    return design.core["vref"]


# AC FIGURES

def ac_figures(design, corner):
    """gain_db and bw_khz at the ac testbench's five points.

    The bandwidth is gm / A / (2 pi C) = 1 / (2 pi R_out C), with C the load
    and the sizing's node capacitance on each output.
    """
    conditions = benches.conditions(design)
    capacitance = design.spec.output.load_pf * 1e-12 + core.Budget().c_node
    tails = sizing.tail_currents(design, corner, conditions.points)
    return {"gain_db": [core_gain(design, corner, i) for i in tails],
            "bw_khz": [core.bandwidth_hz(design.core, i, corner, capacitance) / 1e3 for i in tails]}


# DISTORTION

def thd_pct(design, corner, samples=256, orders=10):
    """Harmonics of the pair's large-signal law at mid span, from an EKV fit to the tables.

    Each device follows I = I_S ln^2(1 + exp((V_GS - V_0) / (2 n U_T))), with
    n U_T from the table's weak-inversion plateau of gm/I_D and the inversion
    level from gm/I_D at the pair's point, (gm/I_D) n U_T = (1 - exp(-sqrt(IC))) / sqrt(IC).
    The tail node is solved at every sample of one input period, and the load
    is taken as linear. In weak inversion this is the tanh law, HD3 = a^2 / 12.
    """
    conditions = benches.conditions(design)
    i_tail = sizing.tail_currents(design, corner, [conditions.middle])[0]
    gain = 10 ** (core_gain(design, corner, i_tail) / 20)
    amplitude = conditions.thd_output / 2 / gain
    pair = core.pair_point(design.core, i_tail, corner, conditions.common_mode, design.core["vref"])
    table = tables.load(core.NFET, design.core["pair_l"], corner)
    source = conditions.common_mode - pair["vgs"]
    gates = np.linspace(table.axes[2][0], pair["vgs"], 60)
    thermal = 1 / max(table("gm_id", gate, pair["vds"], source) for gate in gates)
    ratio = pair["gm_id"] * thermal
    if not 0 < ratio < 1:
        raise ValueError(f"gm/I_D of the pair at {corner} is {ratio:.3f} of its weak-inversion plateau")
    root = brentq(lambda q: -math.expm1(-q) / q - ratio, 1e-9, 1e3)
    level = root * root
    offset = 2 * math.log(math.expm1(root))

    def law(x):
        return np.log1p(np.exp(x / 2)) ** 2

    phase = 2 * math.pi * np.arange(samples) / samples
    outputs = []
    for drive in amplitude / thermal * np.sin(phase):
        tail = brentq(lambda s: law(offset + drive / 2 - s) + law(offset - drive / 2 - s) - 2 * level, -60, 60)
        outputs.append(law(offset + drive / 2 - tail) - law(offset - drive / 2 - tail))
    spectrum = np.abs(np.fft.rfft(outputs))
    return 100 * math.sqrt(sum(spectrum[k] ** 2 for k in range(2, orders + 1))) / spectrum[1]


# NOISE

def noise_density(name, length, corner, density):
    """Thermal density, flicker density at 1 Hz (both A^2/Hz per um) and flicker exponent at a current density.

    Log-log interpolation between the table's three densities; outside them
    the table gives no figure.
    """
    rows = sorted(tables.noise(name, length, corner), key=lambda row: row["density"])
    densities = np.log([row["density"] for row in rows])
    if not densities[0] - 1e-6 <= math.log(density) <= densities[-1] + 1e-6:
        raise tables.OutOfTable(f"{name} L = {length:g} um: {density:g} A per um is outside the noise table")
    point = math.log(density)
    thermal = math.exp(np.interp(point, densities, np.log([row["sid_thermal_per_um"] for row in rows])))
    flicker = math.exp(np.interp(point, densities, np.log([row["sid_flicker_1hz_per_um"] for row in rows])))
    exponent = float(np.interp(point, densities, [row["flicker_exponent"] for row in rows]))
    return thermal, flicker, exponent


def band_integral(thermal, flicker, exponent, band=NOISE_BAND):
    """Integral of thermal + flicker / f^exponent over the band, in A^2."""
    low, high = band
    if abs(exponent - 1) < 1e-9:
        pink = flicker * math.log(high / low)
    else:
        pink = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return thermal * (high - low) + pink


def devices_noise(name, length, corner, count, width, current):
    """Band noise in A^2 of count devices in parallel, each of width um carrying current."""
    thermal, flicker, exponent = noise_density(name, length, corner, current / width)
    return count * width * band_integral(thermal, flicker, exponent)


def vn_in_uvrms(design, corner):
    """Input-referred noise at the top of the span, sqrt(2 i_n^2 / gm^2).

    i_n^2 is the drain noise current of one output, integrated over the band:
    the pair's side, its load, the CMFB's trim source and sink and 4kT/R_L.
    Referred through the gain gm R_out of each side, the output's R_out drops
    out, and the two sides add.
    """
    sizes = design.core
    conditions = benches.conditions(design)
    i_tail = sizing.tail_currents(design, corner, [conditions.stop])[0]
    half = i_tail / 2
    pair = core.pair_point(sizes, i_tail, corner, conditions.common_mode, sizes["vref"])
    gm = half * pair["gm_id"]
    trim = sizes["icm"] * sizing.bias_scale(design.bias, corner) * sizes["cm_tail_count"] / 2

    current = devices_noise(core.NFET, sizes["pair_l"], corner, sizes["pair_count"], sizes["pair_w"],
                            half / sizes["pair_count"])
    current += devices_noise(core.PFET, sizes["load_l"], corner, sizes["load_count"], sizes["load_w"],
                             half / sizes["load_count"])
    current += devices_noise(core.PFET, sizes["cm_mirror_l"], corner, sizes["trim_count"], sizes["cm_mirror_w"],
                             trim)
    current += devices_noise(core.NFET, sizes["cm_sink_l"], corner, sizes["trim_count"], sizes["cm_sink_w"], trim)
    r_load = sizes["res_segments"] * core.resistance(sizes["res_w"], sizes["res_l"], corners.read()[corner].res)
    current += 4 * BOLTZMANN * corner_kelvin(corner) / r_load * (NOISE_BAND[1] - NOISE_BAND[0])
    return 1e6 * math.sqrt(2 * current) / gm


def corner_kelvin(corner, limits=corners.LIMITS):
    return corners.read(limits)[corner].temperature + 273.15


# MISMATCH

def gain_sigma_db(design, corner="tt"):
    """One sigma of the mid-span gain over mismatch, in dB, and its terms.

    tail: the core's tail units against the winner's input device,
    gm/I_D A_VT sqrt(1/k + 1) / sqrt(W L). generator: the winning segment's
    knee (its natives and JB) divided by vctrl above the knee, and its slope
    mirror (lineform.segment_terms). Both move the tail current and so the
    gain by d(gain)/d(ln I_T) times their relative sigma. pair: a threshold
    offset V_os of the pair only moves its tanh off centre, which lowers the
    gain by 8.69 x^2 dB with x = V_os (gm/I_D) / 2, so it is given at one
    sigma of V_os.
    """
    middle = benches.conditions(design).middle
    _, outputs, winner = sizing.generator_at(design, middle, corner)
    number = int(np.argmax(outputs))
    point = design.slope * (middle - design.span[0])
    sizes = design.core
    found = lineform.segment_terms(design.line, design.law, design.slope, number, point, winner,
                                   sizing.tail_spec(), corner)
    generator = math.hypot(found["knee"], found["slope"])
    tail = found["tail"]

    i_tail = sizing.tail_currents(design, corner, [middle])[0]
    slope = gain_slope(design, corner, i_tail)
    pair = core.pair_point(sizes, i_tail, corner, sizes["vref"], sizes["vref"])
    offset_sigma = math.sqrt(2) * matching.threshold_coefficient(core.NFET, sizes["pair_l"]) \
        / math.sqrt(sizes["pair_count"] * sizes["pair_w"] * sizes["pair_l"])
    x = offset_sigma * pair["gm_id"] / 2
    terms = {"tail": slope * math.log1p(tail / 100), "generator": slope * math.log1p(generator / 100),
             "pair": 20 * math.log10(math.e) * x * x}
    return math.sqrt(sum(v * v for v in terms.values())), terms


# AREA

def area_um2(design):
    """Drawn gate and resistor body area of every cell (report.drawn_area).

    This is a lower bound, not the cell area: the drawn segments measure about
    three times their gate and resistor area, and so does vga_wta, and vga is not drawn.
    """
    return float(sum(report.drawn_area(design).values()))


# EVERY FIGURE

def predict(design, corner):
    """Figure -> predicted value at one corner; gain_db and bw_khz are lists over the ac points."""
    figures = dc_figures(design, corner)
    figures["idd_max_ua"] = supply_ua(design, corner)
    figures["vocm_min_v"] = figures["vocm_max_v"] = output_common_mode(design)
    figures.update(ac_figures(design, corner))
    figures["thd_pct"] = thd_pct(design, corner)
    figures["vn_in_uvrms"] = vn_in_uvrms(design, corner)
    figures["settle_us"] = settling.predicted(design, corner)
    figures["gain_sigma_db"] = gain_sigma_db(design, "tt")[0]
    # the law's own error at tt plus the mismatch term, as if both peaked at one point
    figures["lin_err_worst_db"] = design.split["corners"]["tt"] + design.split["mismatch"]
    figures["area_um2"] = area_um2(design)
    return figures


# SIMULATION

def printed(design, bench):
    """Figure -> how often the testbench prints it for this design."""
    counts = dict(PRINTED[bench])
    if bench == "step":
        counts["settle_us"] = len(settling.steps(design))
    return counts


def read_bench(text, bench, expected=None):
    """Figures of one testbench's output, each a list in printed order.

    Every figure the testbench prints must be there exactly as often as it
    prints it, and finite.
    """
    expected = expected or PRINTED[bench]
    if any(count is None for count in expected.values()):
        raise ValueError(f"{bench}: the count of a figure depends on the design, so it must be given")
    found = {name: [] for name in expected}
    for line in text.splitlines():
        match = core.FIGURE.match(line.strip())
        if not match or match.group(1) not in expected:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{bench}: garbled figure {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{bench}: {match.group(1)} is {value}")
        found[match.group(1)].append(value)
    for name, count in expected.items():
        if len(found[name]) != count:
            raise ValueError(f"{bench}: {len(found[name])} values of {name} printed, {count} expected")
    return found


def bench_deck(design, bench, corner):
    """A testbench with the corner's models, vdd and the block's schematic netlist, or its cell's for a cell bench."""
    if bench in CELL_BENCHES:
        return cell_deck(design, bench, corner)
    models, vdd = headroom.corner_setup(corner)
    return deck_with(design, bench, models, vdd)


def deck_with(design, bench, models, vdd, netlist=None):
    """An emitted testbench with the given model lines (temperature included), vdd and the schematic netlist."""
    text = benches.render(design, "hyadb size designs/vga.toml")[bench]
    title, body = text.split("\n", 1)
    return "\n".join([title, *models, f".param vdd={vdd}", netlist or emit.assembled(design), body])


def drifted_deck(design, bench, corner):
    """bench_deck with every xhigh_po body at its value at the corner's temperature, which ngspice leaves at 25 C."""
    models, vdd = headroom.corner_setup(corner)
    found = corners.known()[corner]
    netlist = passives.at_temperature(emit.assembled(design), found.temperature, found.res)
    return deck_with(design, bench, models, vdd, netlist)


def crossing_jobs(drifted=()):
    """(kind, bench, corner) of the dc and ac testbenches at every crossing, of the WTA testbench at the mixed
    process corners, and of the dc and ac testbenches with the resistor's drift at the corners in drifted."""
    jobs = [("crossing", bench, name) for name in corners.CROSSINGS for bench in ("dc", "ac")]
    jobs += [("crossing", "wta", name) for name, found in corners.CROSSINGS.items() if found.process in ("sf", "fs")]
    return jobs + [("drifted", bench, name) for name in drifted for bench in ("dc", "ac")]


def run_jobs(design, jobs, workers=2):
    """The figures of each (kind, bench, corner) job, kind drifted taking drifted_deck and any other bench_deck."""
    def one(job):
        kind, bench, name = job
        deck = drifted_deck(design, bench, name) if kind == "drifted" else bench_deck(design, bench, name)
        return read_bench(run(deck, timeout=900), bench, printed(design, bench))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def cell_deck(design, bench, corner):
    """A cell testbench of the repository with the corner's models, vdd and the cell's schematic netlist."""
    path, cell = CELL_BENCHES[bench]
    models, vdd = headroom.corner_setup(corner)
    title, body = (ROOT / path).read_text().split("\n", 1)
    return "\n".join([title, *models, f".param vdd={vdd}", emit.netlists(design)[cell], body])


def sampled_deck(design, seed, corner="tt"):
    """The emitted dc testbench at a corner with the kit's mismatch section of its process and one seed.

    Only a corner that loads its process section alone has such a section,
    not one whose passives are swapped in.
    """
    models, vdd = headroom.corner_setup(corner)
    process = corners.known()[corner].process
    if models[0] != f".lib {model_library()} {process}":
        raise ValueError(f"{corner} loads {models[0]!r}, not the kit's {process} section")
    return deck_with(design, "dc", [f".lib {model_library()} {process}_mm", *models[1:], f".option seed={seed}"],
                     vdd)


def sampled_dc(design, samples=40, first_seed=1, workers=2):
    """gain_mid_db and lin_err_db of the dc testbench on fixed-seed mismatch samples at tt."""
    if samples < 2:
        raise ValueError("a sigma needs at least two samples")
    seeds = range(first_seed, first_seed + samples)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda seed: read_bench(run(sampled_deck(design, seed), timeout=600), "dc"), seeds))
    gains = np.array([figures["gain_mid_db"] for figures in runs])
    errors = np.array([figures["lin_err_db"] for figures in runs])
    return {"gain_sigma_db": float(np.std(gains, ddof=1)), "lin_err_worst_db": float(errors.max()),
            "gains": gains, "errors": errors}


def simulate(design, bench, corner):
    """Run one emitted testbench at a corner in ngspice and read its figures."""
    return read_bench(run(bench_deck(design, bench, corner), timeout=600), bench, printed(design, bench))


def first_error(text):
    """The first line of an ngspice log that starts with Error, or else its first line."""
    for line in text.replace("\r", "\n").splitlines():
        if line.startswith(("Error", "Fatal")):
            return line.strip()
    return text.strip().splitlines()[0] if text.strip() else "no output"


# COMPARISON

@dataclass(frozen=True)
class Comparison:
    row: str
    figure: str
    predicted: float
    simulated: float
    difference: float       # dB, or a fraction of the simulated figure
    limit: float
    point: int              # index of the worst point of a list figure

    @property
    def within(self):
        return abs(self.difference) <= self.limit

    @property
    def excess(self):
        return abs(self.difference) / self.limit


def _values(mapping, figure, side):
    if figure not in mapping or mapping[figure] is None:
        raise ValueError(f"no {side} {figure}")
    try:
        values = np.atleast_1d(np.asarray(mapping[figure], dtype=float))
    except (TypeError, ValueError):
        raise ValueError(f"{side} {figure} is not a number: {mapping[figure]!r}") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{side} {figure} is not a finite value or list: {mapping[figure]!r}")
    return values


def compare(predicted, simulated, figures):
    """One Comparison per figure, at its worst point.

    dB figures are held to DB_LIMIT absolute, the others to RELATIVE_LIMIT of
    the simulated figure. A figure judged on its largest value, as its row
    is, compares the largest predicted value with the largest simulated one.
    A missing, non-finite or unknown figure raises.
    """
    if not figures:
        raise ValueError("no figures to compare")
    results = []
    for figure in figures:
        if figure not in FIGURES:
            raise ValueError(f"unknown figure {figure!r}")
        row, _, kind = FIGURES[figure]
        guess, truth = _values(predicted, figure, "predicted"), _values(simulated, figure, "simulated")
        if guess.size != truth.size:
            raise ValueError(f"{figure}: {guess.size} predicted values against {truth.size} simulated")
        if kind == "largest":
            worst = int(np.argmax(truth))
            if truth[worst] <= 0:
                raise ValueError(f"simulated {figure} is nowhere above zero, so no relative difference")
            difference = (guess.max() - truth[worst]) / abs(truth[worst])
            results.append(Comparison(row, figure, float(guess.max()), float(truth[worst]), float(difference),
                                      RELATIVE_LIMIT, worst))
            continue
        if kind == "db":
            differences, limit = guess - truth, DB_LIMIT
        else:
            if np.any(truth == 0):
                raise ValueError(f"simulated {figure} is zero, so no relative difference")
            differences, limit = (guess - truth) / np.abs(truth), RELATIVE_LIMIT
        worst = int(np.argmax(np.abs(differences)))
        results.append(Comparison(row, figure, float(guess[worst]), float(truth[worst]),
                                  float(differences[worst]), limit, worst))
    return results


def misses(comparisons):
    """Rows outside their tolerance, farthest first."""
    if not comparisons:
        raise ValueError("no comparisons to judge")
    return [c.row for c in sorted(comparisons, key=lambda c: c.excess, reverse=True) if not c.within]


# REPORT

def _numbers(values):
    return " ".join(f"{value:.4g}" for value in np.atleast_1d(values))


def table(predicted, simulated, comparisons):
    """Lines of row, figure, predicted, simulated, worst difference and verdict.

    A list figure shows every point, and its difference is that of its worst point.
    """
    judged = {c.figure: c for c in comparisons}
    lines = []
    for figure, (row, _, kind) in FIGURES.items():
        guess = predicted[figure]
        if figure in judged:
            c = judged[figure]
            difference = f"{c.difference:+.2f} dB" if kind == "db" else f"{100 * c.difference:+.1f}%"
            lines.append((row, figure, _numbers(guess), _numbers(simulated[figure]), difference,
                          "within" if c.within else "MISS"))
        else:
            lines.append((row, figure, _numbers(guess), "-", "-", "not simulated"))
    for row in UNPREDICTED:
        lines.append((row, "-", "-", "-", "-", "not predicted"))
    widths = [max(len(cell) for cell in column) for column in zip(*lines, HEADER)]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in [HEADER, *lines]]


HEADER = ("row", "figure", "predicted", "simulated", "difference", "verdict")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyadb.predict",
                                     description="predicted figures of the block beside ngspice's")
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--benches", default="dc,ac,noise,thd",
                        help="testbenches to run, comma separated, or none")
    arguments = parser.parse_args(argv)
    chosen = [] if arguments.benches == "none" else arguments.benches.split(",")
    unknown = [name for name in chosen if name not in PRINTED]
    if unknown:
        parser.error(f"no testbench {', '.join(unknown)}")

    from hyadb import spec
    design = sizing.size(spec.load(DESIGN))
    status = 0
    for corner in arguments.corners:
        predicted = predict(design, corner)
        simulated, failed = {}, []
        for bench in chosen:
            try:
                simulated.update(simulate(design, bench, corner))
            except (RuntimeError, ValueError) as error:
                failed.append(f"{bench}: {first_error(str(error))}")
        figures = [f for f, (_, bench, _) in FIGURES.items() if f in simulated]
        comparisons = compare(predicted, simulated, figures) if figures else []
        print(f"CORNER {corner}")
        print("\n".join(table(predicted, simulated, comparisons)))
        for line in failed:
            print(f"testbench failed, {line}")
        missed = misses(comparisons) if comparisons else []
        if missed:
            print(f"misses at {corner}: {', '.join(missed)}")
        if failed or missed:
            status = 1
        print()
    return status


if __name__ == "__main__":
    sys.exit(main())
