import math
import re
from dataclasses import dataclass

from hyadb import control, corners, headroom, tables
from hyadb.rules import RESISTOR_WIDTHS, um

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
VDD = 1.2
MARGIN = 0.050                                # V_DS past V_DSAT, volts
CM_WINDOW = (0.65, 0.75)                      # output common mode, volts
FINGER = 1.0                                  # um, the width of the table devices

# xhigh_po body and head, from the kit's model equations
SHEET = {"low": 1700.0, "nominal": 2000.0, "high": 2300.0}   # ohm per square
LENGTH_TRIM = 0.0592


@dataclass(frozen=True)
class Budget:
    k: int = 4                                # tail units on vc
    i_exp_min: float = 4e-9                   # A, winner current at the bottom of the span
    i_exp_max: float = 300e-9
    icm: float = 50e-9                        # A, CMFB bias into the core
    vref: float = 0.70
    vin_cm: float = 0.70
    c_load: float = 2e-12                     # F per output
    c_node: float = 0.15e-12                  # F per output, drains, resistor and wiring
    bw_min_hz: float = 35e3                   # at minimum gain, high-resistor corner
    unit_w: float = 4.0                       # WTA input device
    unit_l: float = 8.0
    pair_lengths: tuple = (2.0, 4.0)
    pair_counts: tuple = (4, 8, 16)
    pair_margin: float = 0.120                # V, design target at ff_hot, minimum current
    load_l: float = 8.0
    load_copy_error: float = 0.05             # load against its diode, at ff_hot and minimum current
    res_w: float = 0.35
    res_segment_max: float = 80.0             # um
    trim_headroom: float = 0.8                # share of the CMFB range that the trim may use

    @property
    def i_tail_min(self):
        return self.k * self.i_exp_min

    @property
    def i_tail_max(self):
        return self.k * self.i_exp_max


# CORNERS

def model_lines(corner):
    """Model library lines and temperature of one corner, its resistor and capacitor corner included."""
    return headroom.corner_setup(corner)[0]


# DEVICES

def resistance(width, length, passive="nominal"):
    """xhigh_po resistance at low voltage at a resistor corner, from the kit's model equations."""
    return control.resistance(float(length), float(width), SHEET[passive])


def diode_vgs(table, id_per_um):
    """V_GS of a diode carrying id_per_um, at V_DS equal to V_GS."""
    low = table.axes[1][0]
    vgs = table.vgs_at(id_per_um, 0.3)
    for _ in range(40):
        step = table.vgs_at(id_per_um, max(vgs, low))
        if abs(step - vgs) < 1e-6:
            break
        vgs = step
    if vgs < low:
        raise tables.OutOfTable(f"{table.source.name}: diode at {id_per_um:g} A per um sits at "
                                f"{vgs:.3f} V, below the table")
    return vgs


def pair_point(sizes, i_tail, corner, vin_cm, vout_cm):
    """V_GS, V_DS, gm/I_D and g_ds/I_D of one pair device, with its source on the tail node.

    The pair's body is at vss, so its V_SB is the tail node's voltage.
    """
    table = tables.load(NFET, sizes["pair_l"], corner)
    density = i_tail / 2 / (sizes["pair_count"] * sizes["pair_w"])
    vgs = table.vgs_at(density, 0.3)
    for _ in range(40):
        tail = vin_cm - vgs
        step = table.vgs_at(density, vout_cm - tail, max(tail, 0.0))
        if abs(step - vgs) < 1e-6:
            break
        vgs = 0.5 * (vgs + step)
    tail = max(vin_cm - vgs, 0.0)
    vds = vout_cm - (vin_cm - vgs)
    return {"vgs": vgs, "vds": vds, "vdsat": table("vdsat", vgs, vds, tail),
            "gm_id": table("gm_id", vgs, vds, tail), "gds_id": table("gds_id", vgs, vds, tail)}


def load_point(sizes, i_tail, corner, vout_cm):
    """Diode V_SG, load V_SD and the load's g_ds/I_D and copy ratio against its diode."""
    table = tables.load(PFET, sizes["load_l"], corner)
    i_exp = i_tail / sizes["k"]
    vsg = diode_vgs(table, i_exp / (sizes["diode_count"] * sizes["load_w"]))
    vsd = VDD - vout_cm
    return {"vsg": vsg, "vsd": vsd, "gds_id": table("gds_id", vsg, vsd),
            "copy": table("id_per_um", vsg, vsd) / table("id_per_um", vsg, vsg),
            "vdsat": table("vdsat", vsg, vsd)}


def trim_conductance(sizes, corner, vout_cm):
    """g_ds of the CMFB source and sink copies on one output, at the CMFB's balance."""
    share = sizes["icm"] * sizes["cm_tail_count"] / 2
    total = 0.0
    for name, width, length, vds in ((PFET, sizes["cm_mirror_w"], sizes["cm_mirror_l"], VDD - vout_cm),
                                     (NFET, sizes["cm_sink_w"], sizes["cm_sink_l"], vout_cm)):
        table = tables.load(name, length, corner)
        vgs = diode_vgs(table, share / width)
        total += sizes["trim_count"] * share * table("gds_id", vgs, vds)
    return total


# GAIN LAW

def gain_db(sizes, i_tail, corner, vin_cm=0.70, vout_cm=None):
    """Low-frequency differential gain in dB, from the tables at the real node voltages.

    The pair and the loads are unit devices of the tables' own width, so their
    tables apply as they stand. The tail node follows from the pair's V_GS at
    the input common mode, and the outputs sit at vref.
    """
    vout_cm = sizes["vref"] if vout_cm is None else vout_cm
    pair = pair_point(sizes, i_tail, corner, vin_cm, vout_cm)
    load = load_point(sizes, i_tail, corner, vout_cm)
    half = i_tail / 2
    gm = half * pair["gm_id"]
    passive = corners.read()[corner].res
    r_load = sizes["res_segments"] * resistance(sizes["res_w"], sizes["res_l"], passive)
    conductance = 1 / r_load + half * pair["gds_id"] + half * load["gds_id"] + trim_conductance(sizes, corner, vout_cm)
    return 20 * math.log10(gm / conductance)


def compression_db(sizes, corner, low, high):
    """Gain range lost against the ideal 20 log10(high / low) between two tail currents."""
    if not 0 < low < high:
        raise ValueError(f"tail currents must satisfy 0 < low < high, got {low!r} and {high!r}")
    return 20 * math.log10(high / low) - (gain_db(sizes, high, corner) - gain_db(sizes, low, corner))


def bandwidth_hz(sizes, i_tail, corner, c_total):
    """-3 dB bandwidth of one output, R_L in parallel with the devices' r_o."""
    gain = 10 ** (gain_db(sizes, i_tail, corner) / 20)
    pair = pair_point(sizes, i_tail, corner, sizes["vref"], sizes["vref"])
    gm = i_tail / 2 * pair["gm_id"]
    return gm / gain / (2 * math.pi * c_total)


# MISMATCH AND TRIM

def threshold_sigma(name, width, length):
    """Threshold sigma in volts of one device, from the tabled A_VT."""
    rows = tables.mismatch(name, length)
    avt = sum(r["avt_mv_um"] for r in rows) / len(rows) * 1e-3
    return avt / math.sqrt(width * length)


def trim_need(sizes, budget):
    """Largest trim current per output: worst corner copy error plus three sigma, at the top."""
    i_tail = budget.i_tail_max
    half = i_tail / 2
    worst = 0.0
    for corner in corners.read():
        load = load_point(sizes, i_tail, corner, sizes["vref"])
        worst = max(worst, abs(load["copy"] - 1))

    # mismatch of the loads' mean against their diode and of the tail against its reference unit
    ptable = tables.load(PFET, sizes["load_l"], "tt")
    vsg = diode_vgs(ptable, budget.i_exp_max / (sizes["diode_count"] * sizes["load_w"]))
    p_gm_id = ptable("gm_id", vsg, vsg)
    p_unit = threshold_sigma(PFET, sizes["load_w"], sizes["load_l"])
    p_sigma = p_gm_id * p_unit * math.sqrt(1 / sizes["diode_count"] + 1 / (2 * sizes["load_count"]))
    ntable = tables.load(NFET, sizes["unit_l"], "tt")
    vgs = ntable.vgs_at(budget.i_exp_max / sizes["unit_w"], 0.3)
    n_gm_id = ntable("gm_id", vgs, 0.3)
    n_unit = threshold_sigma(NFET, sizes["unit_w"], sizes["unit_l"])
    n_sigma = n_gm_id * n_unit * math.sqrt(1 + 1 / sizes["k"])
    sigma = math.hypot(p_sigma, n_sigma)
    return {"systematic": worst, "sigma": sigma, "current": (worst + 3 * sigma) * half}


# SIZING

def _grid(value):
    return float(um(round(value / 0.005) * 0.005))


def size_core(budget=Budget()):
    """Template parameters of vga_core, chosen from the tables by the rules below."""
    if budget.k % 2:
        raise ValueError(f"k must be even, so that each load is a whole number of diode units; got {budget.k}")
    if budget.res_w not in RESISTOR_WIDTHS:
        raise ValueError(f"xhigh_po comes in widths {sorted(RESISTOR_WIDTHS)} um, got {budget.res_w}")
    sizes = {"k": budget.k, "unit_w": budget.unit_w, "unit_l": budget.unit_l, "vref": budget.vref,
             "icm": budget.icm, "pair_w": FINGER, "load_w": FINGER, "load_l": budget.load_l,
             "res_w": budget.res_w}

    # LOADS
    # The most diode units whose ff_hot copy error at the bottom stays in bounds,
    # since area lowers mismatch but a sparse diode sits at a low V_SG.
    sizes.update(diode_count=1, load_count=budget.k // 2, trim_count=1, cm_tail_count=1,
                 cm_mirror_w=FINGER, cm_mirror_l=8.0, cm_sink_w=FINGER, cm_sink_l=8.0)
    for count in range(1, 9):
        trial = dict(sizes, diode_count=count)
        try:
            copy = load_point(trial, budget.i_tail_min, "ff_hot", budget.vref)["copy"]
        except tables.OutOfTable:
            break
        if abs(copy - 1) > budget.load_copy_error:
            break
        sizes["diode_count"] = count
    sizes["load_count"] = sizes["diode_count"] * budget.k // 2

    # PAIR
    # The least compression at its worst corner among the pairs that keep the
    # V_DS target at ff_hot and minimum current; within 0.25 dB the smaller gate wins.
    best = None
    for length in budget.pair_lengths:
        for count in budget.pair_counts:
            trial = dict(sizes, pair_l=length, pair_count=count, res_segments=1, res_l=200.0)
            point = pair_point(trial, budget.i_tail_min, "ff_hot", budget.vin_cm, budget.vref)
            if point["vds"] - point["vdsat"] < budget.pair_margin:
                continue
            loss = max(compression_db(trial, c, budget.i_tail_min, budget.i_tail_max)
                       for c in ("tt", "ss_cold", "ff_hot"))
            area = length * count
            if best is None or loss < best[0] - 0.25 or (loss < best[0] + 0.25 and area < best[1]):
                best = (loss, area, length, count)
    if best is None:
        raise ValueError("no pair keeps its V_DS target at ff_hot and minimum current")
    sizes.update(pair_l=best[2], pair_count=best[3])
    if (2 * best[3]) % budget.k:
        raise ValueError(f"the replica needs 2 * {best[3]} / {budget.k} pair units")
    sizes["replica_count"] = 2 * best[3] // budget.k

    # LOAD RESISTORS
    # R_L from the minimum-gain bandwidth at the high-resistor corner, with the
    # devices' r_o neglected at the bottom of the span.
    c_total = budget.c_load + budget.c_node
    r_high = 1 / (2 * math.pi * budget.bw_min_hz * c_total)
    r_nom = r_high * SHEET["nominal"] / SHEET["high"]
    total = effective_length(budget.res_w, r_nom)
    segments = math.ceil(total / budget.res_segment_max)
    sizes["res_segments"] = segments
    sizes["res_l"] = _grid(effective_length(budget.res_w, r_nom / segments))

    # CMFB
    # One unit tail on the icm diode, and as many trim units per output as the
    # worst imbalance plus three sigma needs, within the headroom share of the range.
    sizes.update(cm_bias_w=FINGER, cm_bias_l=8.0, cm_pair_w=FINGER, cm_pair_l=4.0)
    need = trim_need(sizes, budget)["current"]
    reach = budget.icm * sizes["cm_tail_count"] * budget.trim_headroom
    sizes["trim_count"] = max(1, math.ceil(need / reach))
    return sizes


def effective_length(width, ohms, passive="nominal"):
    """Drawn length of one xhigh_po segment of the given resistance."""
    effective = control.effective_width(width)
    head = 2 * control.HEAD / (effective + 1.41)
    return (ohms - head) * effective / SHEET[passive] + LENGTH_TRIM


TEMPLATE_KEYS = ("k", "unit_w", "unit_l", "pair_w", "pair_l", "pair_count", "replica_count", "load_w", "load_l",
                 "diode_count", "load_count", "res_w", "res_l", "res_segments", "cm_bias_w", "cm_bias_l",
                 "cm_tail_count", "cm_pair_w", "cm_pair_l", "cm_mirror_w", "cm_mirror_l", "cm_sink_w",
                 "cm_sink_l", "trim_count")


# JUDGEMENT

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """Values printed as 'name = number' by a testbench; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled value in ngspice output: {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return found


def outside(values, low, high):
    """Keys whose value lies outside low to high, farthest first."""
    if not values:
        raise ValueError("no values to judge")
    misses = [(max(low - v, v - high), key) for key, v in values.items() if not low <= v <= high]
    return [key for _, key in sorted(misses, reverse=True)]


def gain_misses(predicted, simulated, tolerance=1.0):
    """Keys where prediction and simulation differ by more than tolerance dB, worst first."""
    if not predicted or set(predicted) != set(simulated):
        raise ValueError(f"predicted and simulated points differ: {sorted(predicted)} against {sorted(simulated)}")
    misses = [(abs(predicted[key] - simulated[key]), key) for key in predicted
              if abs(predicted[key] - simulated[key]) > tolerance]
    return [key for _, key in sorted(misses, reverse=True)]


def step_figures(times, values, start, band, span):
    """Settling time after start into band about the final value, and the ripple over the last span."""
    import numpy as np

    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or times.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("no usable waveform")
    if times[-1] - start < span or times[0] > start:
        raise ValueError(f"waveform from {times[0]:g} s to {times[-1]:g} s does not cover the step and its tail")
    final = values[-1]
    away = np.flatnonzero((times >= start) & (np.abs(values - final) > band))
    if away.size == 0:
        settle = 0.0
    else:
        last = away[-1]
        # interpolate the last crossing into the band
        t0, t1 = times[last], times[min(last + 1, times.size - 1)]
        d0, d1 = abs(values[last] - final), abs(values[min(last + 1, times.size - 1)] - final)
        crossing = t0 if d0 == d1 else t0 + (d0 - band) / (d0 - d1) * (t1 - t0)
        settle = crossing - start
    tail = values[times >= times[-1] - span]
    return {"settle": float(settle), "ripple": float(tail.max() - tail.min()), "final": float(final)}


def main():
    budget = Budget()
    sizes = size_core(budget)
    for key in TEMPLATE_KEYS + ("icm",):
        print(f"{key} = {sizes[key]:g}")
    need = trim_need(sizes, budget)
    print(f"trim need = {need['current'] * 1e9:.1f} nA per output ({need['systematic'] * 100:.1f}% "
          f"+ 3 x {need['sigma'] * 100:.1f}%), range {sizes['trim_count'] * sizes['icm'] * 1e9:.0f} nA")
    print("corner   gain_min_db gain_max_db compression_db")
    for corner in corners.read():
        low, high = budget.i_tail_min, budget.i_tail_max
        print(f"{corner:8} {gain_db(sizes, low, corner):11.2f} {gain_db(sizes, high, corner):11.2f} "
              f"{compression_db(sizes, corner, low, high):14.2f}")


if __name__ == "__main__":
    main()
