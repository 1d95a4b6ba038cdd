import math

import numpy as np

from hyadb import tables
from hyadb.ngspice import run
from hyadb.tables import OutOfTable

SUPPLY = 1.2
SAMPLES = 40
SEED = 1


def _positive(name, value, zero=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number < 0 or (number == 0 and not zero):
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of fingers, not {value!r}")
    return value


# DEVICE LOOKUP

def tabled_length(name, length):
    """Table length and the factor on the current density for a device of this length.

    A device longer than the longest table is drawn as series devices of at most
    that length. The stack acts as one device of the whole length, so it is read
    from the longest table at the current density times L / L_table, which keeps
    I_D / (W / L) and with it the inversion level.
    """
    longest = max(tables.device(name).lengths)
    if length > longest + 1e-9:
        return longest, length / longest
    return length, 1.0


def gm_id(name, width, length, current, corner="tt", vds=0.6):
    """gm/I_D in 1/V of a device of total width W and length L (um) at drain current I (A)."""
    width, length, current = (_positive(k, v) for k, v in (("width", width), ("length", length),
                                                           ("current", current)))
    table_length, scale = tabled_length(name, length)
    table = tables.load(name, table_length, corner)
    gate = table.vgs_at(current / width * scale, vds)
    return table("gm_id", gate, vds)


def threshold_coefficient(name, length):
    """A_VT in V um, the threshold spread of one device times sqrt(W L).

    Taken from the mismatch table's threshold column at the device's length,
    not from its current column. The kit draws the threshold with one
    coefficient over sqrt(W L) at any bias, whereas the current spread was
    sampled at two densities only, and in strong inversion it falls below
    gm/I_D times the threshold spread (1.33% against 1.93% at 1 uA per um for
    the 1/8 pfet), so the prediction stays on the safe side there.
    """
    table_length, _ = tabled_length(name, _positive("length", length))
    rows = tables.mismatch(name, table_length)
    return 1e-3 * float(np.mean([row["avt_mv_um"] for row in rows]))


# PREDICTION

def ratio_sigma_pct(name, finger_width, length, finger_current, output_fingers, input_fingers,
                    corner="tt", vds=0.6):
    """Current sigma in percent of a mirror of p output fingers on q input fingers.

    Each finger carries its own threshold, so the output against its diode
    spreads by gm/I_D * A_VT * sqrt(1/p + 1/q) / sqrt(W_f L).
    """
    p = _count("output_fingers", output_fingers)
    q = _count("input_fingers", input_fingers)
    finger_width = _positive("finger_width", finger_width)
    length = _positive("length", length)
    slope = gm_id(name, finger_width, length, finger_current, corner, vds)
    spread = threshold_coefficient(name, length) * math.sqrt(1 / p + 1 / q) / math.sqrt(finger_width * length)
    return 100 * slope * spread


def pair_sigma_pct(device, width, length, current, corner="tt", vds=0.6):
    """Current sigma in percent of a 1:1 mirror pair, gm/I_D * A_VT * sqrt(2) / sqrt(W L)."""
    return ratio_sigma_pct(device, width, length, current, 1, 1, corner, vds)


def first_point_sigma_db(error_sigma_pct, current, knee):
    """dB lift at a segment's first point from one sigma of current error.

    The offset form m * (I_IN - X0) multiplies an error between the I_IN copy
    and its offset by I_IN / (I_IN - X0) at I_IN. Note that a knee sigma given
    in percent of X0 is X0 / I_IN of that in percent of I_IN, so passing it
    unchanged overstates the lift by I_IN / X0.
    """
    error = _positive("error_sigma_pct", error_sigma_pct, zero=True)
    current = _positive("current", current)
    try:
        knee = float(knee)
    except (TypeError, ValueError):
        raise ValueError(f"knee must be a number, not {knee!r}") from None
    if not math.isfinite(knee) or knee < 0 or knee >= current:
        raise ValueError(f"knee {knee!r} must lie from 0 up to below the first point {current:g}")
    return 20 * math.log10(1 + current / (current - knee) * error / 100)


# SAMPLED PAIRS

def pair_deck(name, width, length, current, vds=0.6, samples=SAMPLES, seed=SEED):
    """Mirror pairs at the typical corner with mismatch on, each diode fed its own current."""
    dev = tables.device(name)
    rail = "vdd" if dev.polarity < 0 else "0"
    copy_drain = SUPPLY - vds if dev.polarity < 0 else vds
    lines = tables.deck_head(f"{name} mirror pairs", "tt_mm", 27) + [
        f".option seed={seed}", f"VDD vdd 0 {SUPPLY:g}", f"VC c 0 {copy_drain:g}"]
    for n in range(samples):
        feed = f"I{n} g{n} 0 {current:g}" if dev.polarity < 0 else f"I{n} vdd g{n} {current:g}"
        lines += [feed,
                  tables.instance(dev, f"D{n}", f"g{n}", f"g{n}", rail, rail, width, length),
                  f"VM{n} c{n} c 0",
                  tables.instance(dev, f"C{n}", f"c{n}", f"g{n}", rail, rail, width, length)]
    lines += [".control", "op"]
    probes = [f"i(vm{n})" for n in range(samples)]
    lines += ["print " + " ".join(probes[start:start + 20]) for start in range(0, samples, 20)]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def copy_errors(name, text, current, samples=SAMPLES):
    """Relative copy errors of every sampled pair from the deck's printout."""
    values = tables.printed_values(text)
    sign = -tables.device(name).polarity
    try:
        copies = np.array([sign * values[f"i(vm{n})"] for n in range(samples)])
    except KeyError as missing:
        raise ValueError(f"{name} pairs: no copy current {missing} in the ngspice output") from None
    if np.any(copies <= 0):
        raise ValueError(f"{name} pairs: a copy carries no current")
    return copies / current - 1


def sampled_pair_sigma_pct(name, width, length, current, vds=0.6, samples=SAMPLES, seed=SEED):
    """Copy sigma in percent of sampled 1:1 pairs, from one ngspice run."""
    width, length, current = (_positive(k, v) for k, v in (("width", width), ("length", length),
                                                           ("current", current)))
    if samples < 2:
        raise ValueError("a sigma needs at least two samples")
    text = run(pair_deck(name, width, length, current, vds, samples, seed))
    return 100 * float(np.std(copy_errors(name, text, current, samples), ddof=1))


def follower_pair_deck(width, length, resistance, gate, drain=0.75, samples=SAMPLES, seed=SEED):
    """Native follower pairs at the typical corner with mismatch on, each on its own ideal resistor."""
    dev = tables.device("nfet_03v3_nvt")
    lines = tables.deck_head("native follower pairs", "tt_mm", 27) + [
        f".option seed={seed}", f"VG g 0 {gate:.6g}", f"VDR dr 0 {drain:g}"]
    for n in range(samples):
        for side in "ab":
            lines += [f"VM{side}{n} dr d{side}{n} 0",
                      tables.instance(dev, f"F{side}{n}", f"d{side}{n}", "g", f"s{side}{n}", "0", width, length),
                      f"R{side}{n} s{side}{n} 0 {resistance:.6g}"]
    lines += [".control", "op"]
    probes = [f"i(vm{side}{n})" for n in range(samples) for side in "ab"]
    lines += ["print " + " ".join(probes[start:start + 20]) for start in range(0, len(probes), 20)]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def sampled_follower_shift(width, length, resistance, gate, drain=0.75, samples=SAMPLES, seed=SEED):
    """Sigma in A of the current difference of sampled follower pairs with their gates tied, one ngspice run."""
    width, length, resistance = (_positive(k, v) for k, v in (("width", width), ("length", length),
                                                              ("resistance", resistance)))
    if samples < 2:
        raise ValueError("a sigma needs at least two samples")
    values = tables.printed_values(run(follower_pair_deck(width, length, resistance, gate, drain, samples, seed)))
    try:
        pairs = np.array([[values[f"i(vm{side}{n})"] for side in "ab"] for n in range(samples)])
    except KeyError as missing:
        raise ValueError(f"follower pairs: no current {missing} in the ngspice output") from None
    if np.any(pairs <= 0):
        raise ValueError("follower pairs: a follower carries no current")
    return float(np.std(pairs[:, 0] - pairs[:, 1], ddof=1))


__all__ = ["OutOfTable", "pair_sigma_pct", "ratio_sigma_pct", "first_point_sigma_db",
           "sampled_pair_sigma_pct", "sampled_follower_shift", "gm_id", "threshold_coefficient", "tabled_length"]
