import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from hyadb import corners, tables
from hyadb.ngspice import attempt, run
from hyadb.tables import DEVICES, OutOfTable, Table, load

BOLTZMANN_OVER_Q = 8.617333e-5  # V per K
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


def thermal_voltage(corner):
    return BOLTZMANN_OVER_Q * (corners.read()[corner].temperature + 273.15)


def process_and_temperature(corner):
    setting = corners.read()[corner]
    return setting.process, setting.temperature


def op_deck(process, temperature, body):
    return "\n".join(tables.deck_head("table check", process, temperature) + [body])


def printed(text):
    return tables.printed_values(text)


# RE-EXTRACTION OF COMMITTED POINTS

# one point of each device at ss_cold, each with its source lifted off its body
POINTS = [
    ("nfet_01v8_lvt", 4.0, 0.3, 0.6, 0.4),
    ("pfet_01v8_lvt", 8.0, 0.6, 0.6, 0.5),
    ("nfet_03v3_nvt", 0.7, 0.4, 0.9, 0.1),
]


def test_committed_points_reextracted():
    process, temperature = process_and_temperature("ss_cold")
    lines, probes = [], []
    for k, (name, length, vsb, vds, vgs) in enumerate(POINTS):
        dev = DEVICES[name]
        p = dev.polarity
        body = "0" if len(dev.vsb) > 1 else f"s{k}"
        lines += [f"Vs{k} s{k} 0 {p * vsb:g}", f"Vg{k} g{k} s{k} {p * vgs:g}", f"Vd{k} d{k} s{k} {p * vds:g}",
                  f"Vm{k} d{k} x{k} 0",
                  tables.instance(dev, f"P{k}", f"x{k}", f"g{k}", f"s{k}", body, tables.WIDTH, length)]
        probes.append(f"i(vm{k})")
        probes += [f"{tables.path(dev, f'P{k}')}[{q}]" for q in ("gm", "gds", "vdsat", "vth")]
    text = run(op_deck(process, temperature, "\n".join(lines + [".control", "op", "print " + " ".join(probes),
                                                                 ".endc", ".end"])))
    values = printed(text)

    for k, (name, length, vsb, vds, vgs) in enumerate(POINTS):
        dev = DEVICES[name]
        p = dev.polarity
        key = tables.path(dev, f"P{k}").lower()
        current = p * float(values[f"i(vm{k})"])
        simulated = {
            "id_per_um": current / tables.WIDTH,
            "gm_id": float(values[f"{key}[gm]"]) / current,
            "gds_id": float(values[f"{key}[gds]"]) / current,
            "vdsat": abs(float(values[f"{key}[vdsat]"])),
            "vth": float(values[f"{key}[vth]"]) if p > 0 else abs(float(values[f"{key}[vth]"])),
        }
        table = load(name, length, "ss_cold")
        for quantity, value in simulated.items():
            assert table(quantity, vgs, vds, vsb) == pytest.approx(value, rel=5e-3), (name, quantity)


# WEAK INVERSION

def subthreshold_point(table, vds=0.6):
    """The grid V_GS where gm/I_D peaks, which is deep weak inversion.

    Below it the junction leakage flattens the drain current, above it the
    channel leaves weak inversion. A peak on the grid's edge means the table
    never reaches weak inversion, which must fail.
    """
    gates = table.axes[2]
    ratios = [table("gm_id", vgs, vds) for vgs in gates]
    best = int(np.argmax(ratios))
    assert 0 < best < len(gates) - 1, f"{table.source.name}: gm/I_D peaks at the grid edge, vgs = {gates[best]:g} V"
    return gates[best]


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"])
def test_weak_inversion_gm_id(name, corner):
    ut = thermal_voltage(corner)
    for length in DEVICES[name].lengths:
        table = load(name, length, corner)
        vgs = subthreshold_point(table)
        step = table.axes[2][1] - table.axes[2][0]
        slope = (math.log(table("id_per_um", vgs + step, 0.6))
                 - math.log(table("id_per_um", vgs - step, 0.6))) / (2 * step)
        n = 1 / (slope * ut)
        assert 1.0 < n < 2.0, (length, n)
        assert table("gm_id", vgs, 0.6) == pytest.approx(1 / (n * ut), rel=0.03), (length, vgs)


@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_gm_id_falls_with_temperature(name):
    # the hot table must sit below the cold one, or the corners are swapped
    for length in DEVICES[name].lengths:
        peaks = [load(name, length, corner)("gm_id", subthreshold_point(load(name, length, corner)), 0.6)
                 for corner in ("tt_cold", "tt", "tt_hot")]
        assert peaks[0] > peaks[1] > peaks[2], (length, peaks)


# OUTPUT CONDUCTANCE

def test_gds_against_finite_difference():
    process, temperature = process_and_temperature("tt")
    cases = [("nfet_01v8_lvt", 1.0, 0.4), ("pfet_01v8_lvt", 4.0, 0.5)]
    lines = []
    for k, (name, length, vgs) in enumerate(cases):
        dev = DEVICES[name]
        lines += [f"Vg{k} g{k} 0 {dev.polarity * vgs:g}", f"Vd{k} d{k} 0 {dev.polarity * 0.6:g}",
                  tables.instance(dev, f"F{k}", f"d{k}", f"g{k}", "0", "0", tables.WIDTH, length)]
    control = [".control"]
    for drain in (0.59, 0.61):
        for k, (name, *_) in enumerate(cases):
            control.append(f"alter vd{k} dc = {DEVICES[name].polarity * drain:g}")
        control += ["op", f"echo drain {drain}", "print " + " ".join(f"i(vd{k})" for k in range(len(cases)))]
    text = run(op_deck(process, temperature, "\n".join(lines + control + [".endc", ".end"])))
    parts = re.split(r"^drain (\S+)\s*$", text, flags=re.M)
    currents = {float(parts[i]): printed(parts[i + 1]) for i in range(1, len(parts), 2)}
    assert sorted(currents) == [0.59, 0.61]

    for k, (name, length, vgs) in enumerate(cases):
        low, high = (abs(currents[d][f"i(vd{k})"]) for d in (0.59, 0.61))
        table = load(name, length, "tt")
        expected = (high - low) / 0.02 / table("id_per_um", vgs, 0.6)
        assert table("gds_id", vgs, 0.6) == pytest.approx(expected, rel=0.03), name


# OFF-STATE LEAKAGE

def test_leakage_at_ff_hot(capsys):
    process, temperature = process_and_temperature("ff_hot")
    lines, cases = ["Vd d 0 0.6", "Vdp dp 0 -0.6"], []
    for name, dev in DEVICES.items():
        drain = "dp" if dev.polarity < 0 else "d"
        for length in dev.lengths:
            k = len(cases)
            lines += [f"Vm{k} {drain} x{k} 0",
                      tables.instance(dev, f"K{k}", f"x{k}", "0", "0", "0", tables.WIDTH, length)]
            cases.append((name, length))
    control = [".control", "op", "print " + " ".join(f"i(vm{k})" for k in range(len(cases))), ".endc", ".end"]
    values = printed(run(op_deck(process, temperature, "\n".join(lines + control))))

    report = ["off-state current per um at V_GS = 0, |V_DS| = 0.6 V, ff_hot",
              f"{'device':16} {'L/um':>6} {'table':>11} {'direct op':>11}"]
    for k, (name, length) in enumerate(cases):
        direct = abs(values[f"i(vm{k})"]) / tables.WIDTH
        tabled = load(name, length, "ff_hot").leakage(0.6)
        report.append(f"{name:16} {length:6g} {tabled:11.3e} {direct:11.3e}")
        assert tabled == pytest.approx(direct, rel=0.01), (name, length)
    with capsys.disabled():
        print("\n" + "\n".join(report))


# NOISE

def test_noise_against_second_simulation():
    # twice the table's width, so the per-um scaling is held too
    name, length, density, width = "nfet_01v8_lvt", 2.0, 30e-9, 2.0
    row = next(r for r in tables.noise(name, length, "tt") if math.isclose(r["density"], density))
    dev = DEVICES[name]
    process, temperature = process_and_temperature("tt")
    body = "\n".join([
        f"Vd d 0 {row['vds']:g}", "Vm d x 0", "Hm out 0 Vm 1", f"Vg g 0 dc {row['vgs']:.6g} ac 1",
        tables.instance(dev, "Q", "x", "g", "0", "0", width, length),
        ".control", "set wr_singlescale", "noise v(out) vg dec 1 1 1e3", "setplot noise1",
        "wrdata total.txt onoise_spectrum", ".endc", ".end",
    ])
    _, files = run(op_deck(process, temperature, body), outputs=("total.txt",))
    spectrum = np.loadtxt(files["total.txt"].splitlines())
    for frequency, density_a in spectrum:
        expected = width * (row["sid_thermal_per_um"]
                            + row["sid_flicker_1hz_per_um"] * frequency ** -row["flicker_exponent"])
        assert density_a ** 2 == pytest.approx(expected, rel=0.05), frequency


# MISMATCH

def kit_coefficient(name):
    text = (KIT_MODELS / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*(\S+)", text)
    assert match, f"no threshold mismatch coefficient for {name} in the kit"
    return 1e3 * float(match.group(1))  # mV um


# The native scales its coefficient by 1.37 * (0.026 * 10 / w + 0.974) in its
# delvto expression, which is 1.691 at W = 1 um.
KIT_SCALE = {"nfet_01v8_lvt": ("nfet_01v8_lvt", 1.0), "pfet_01v8_lvt": ("pfet_01v8_lvt", 1.0),
             "nfet_03v3_nvt": ("nfet_01v8_nat", 1.37 * (0.026 * 10 / tables.WIDTH + 0.974))}


@pytest.mark.parametrize("name", list(DEVICES))
def test_mismatch_against_kit_coefficient(name):
    parameter, scale = KIT_SCALE[name]
    expected = kit_coefficient(parameter) * scale
    rows = [r for length in DEVICES[name].lengths for r in tables.mismatch(name, length)]
    assert all(r["samples"] == tables.MISMATCH_SAMPLES for r in rows)
    pooled = np.mean([r["avt_mv_um"] for r in rows])
    assert pooled == pytest.approx(expected, rel=0.15)


# The first-order law reads 62% for the 1/0.35 pfet at 30 nA under the kit's
# start-up, where 40 samples give 52%: at that spread the current is no
# longer linear in the threshold.
STRONG_SPREAD = {("pfet_01v8_lvt", 0.35): "62% from the first-order law against 52% sampled (kit start-up)"}


@pytest.mark.parametrize("name,length", [
    pytest.param(name, length, marks=[pytest.mark.xfail(strict=True, reason=STRONG_SPREAD[(name, length)])]
                 if (name, length) in STRONG_SPREAD else [])
    for name in DEVICES for length in DEVICES[name].lengths])
def test_current_mismatch_from_threshold_mismatch(name, length):
    # the kit draws only the threshold, so sigma(dI/I) is gm/I_D times sigma(dV_T) in weak inversion
    row = next(r for r in tables.mismatch(name, length) if math.isclose(r["density"], 30e-9))
    expected = 100 * row["gm_id"] * row["sigma_dvth_mv"] / 1e3
    assert row["sigma_did_pct"] == pytest.approx(expected, rel=0.15)


# LEGAL SIZES

# In ngspice's default mode W = 5 um, nf = 4, L = 1 um stopped on a negative
# Pclm. Under the kit's start-up, where W is the width of all fingers, the scan
# refuses no size, so the case stays as a listed miss.
@pytest.mark.xfail(strict=True, reason="no size is refused under the kit's ngspice start-up")
def test_refused_size_is_excluded():
    assert tables.legal("nfet_01v8_lvt", 1.25, 4, 1.0) is False
    assert tables.legal("nfet_01v8_lvt", 1.0, 1, 1.0) is True

    process, temperature = process_and_temperature("tt")
    dev = DEVICES["nfet_01v8_lvt"]
    deck = op_deck(process, temperature, "\n".join([
        "Vd d 0 0.6", "Vg g 0 0.6", tables.instance(dev, "R", "d", "g", "0", "0", 5.0, 1.0, 4),
        ".control", "op", ".endc", ".end"]))
    failed, _, log, _ = attempt(deck)
    assert failed and "Pclm" in log


def test_size_refused_in_the_scan_is_excluded(tmp_path):
    scan = (tables.TABLES / "legal_sizes.csv").read_text()
    line = next(row for row in scan.splitlines() if row.startswith("nfet_01v8_lvt,1.25,4,1,"))
    refused = "nfet_01v8_lvt,1.25,4,1,0,ff_hot,Pclm = -0.1 is not positive."
    (tmp_path / "legal_sizes.csv").write_text(scan.replace(line, refused))
    assert tables.legal("nfet_01v8_lvt", 1.25, 4, 1.0, tmp_path) is False
    assert tables.legal("nfet_01v8_lvt", 1.0, 1, 1.0, tmp_path) is True


def test_kit_startup_takes_every_scanned_size():
    rows = [row for row in (tables.TABLES / "legal_sizes.csv").read_text().splitlines()[2:] if row]
    assert rows and all(row.split(",")[4] == "1" for row in rows)


def test_scan_covers_every_choice():
    for name, dev in DEVICES.items():
        for length in dev.lengths:
            for width in tables.SCAN_FINGER_WIDTHS:
                for fingers in tables.SCAN_FINGERS:
                    tables.legal(name, width, fingers, length)
    with pytest.raises(OutOfTable, match="not in the scan"):
        tables.legal("nfet_01v8_lvt", 1.1, 1, 1.0)


# LOOKUP

def test_grid_edge_and_just_past():
    table = load("nfet_01v8_lvt", 1.0, "tt")
    assert table("vth", 1.2, 1.2) > 0
    assert table("vth", -0.5, 0.05) > 0
    for vgs, vds, vsb, axis in [(1.201, 0.6, 0.0, "vgs"), (-0.501, 0.6, 0.0, "vgs"),
                                (0.4, 0.049, 0.0, "vds"), (0.4, 1.201, 0.0, "vds"), (0.4, 0.6, 0.601, "vsb"),
                                (0.4, 0.6, -0.001, "vsb")]:
        with pytest.raises(OutOfTable, match=axis):
            table("gm_id", vgs, vds, vsb)


def test_interpolation_between_grid_points():
    table = load("nfet_01v8_lvt", 2.0, "tt")
    low, high = table("id_per_um", 0.30, 0.6), table("id_per_um", 0.32, 0.6)
    assert table("id_per_um", 0.31, 0.6) == pytest.approx(math.sqrt(low * high), rel=1e-9)
    low, high = table("gds_id", 0.4, 0.45), table("gds_id", 0.4, 0.6)
    assert table("gds_id", 0.4, 0.5) == pytest.approx(low + (high - low) / 3, rel=1e-9)
    assert table.vgs_at(table("id_per_um", 0.36, 0.6), 0.6) == pytest.approx(0.36, abs=1e-9)


def test_native_body_axis():
    table = load("nfet_03v3_nvt", 0.5, "tt")
    # body effect raises the threshold as the source lifts off the grounded body
    assert table("vth", 0.2, 0.9, 0.6) > table("vth", 0.2, 0.9, 0.0)
    with pytest.raises(OutOfTable, match="vsb"):
        table("vth", 0.2, 0.9, 0.61)


def test_unknown_device_length_corner_quantity():
    with pytest.raises(OutOfTable, match="nokit"):
        load("nokit", 1.0, "tt")
    with pytest.raises(OutOfTable, match="L = 3"):
        load("nfet_01v8_lvt", 3.0, "tt")
    with pytest.raises(OutOfTable, match="nocorner"):
        load("nfet_01v8_lvt", 1.0, "nocorner")
    with pytest.raises(OutOfTable, match="quantity"):
        load("nfet_01v8_lvt", 1.0, "tt")("gain", 0.4, 0.6)
    with pytest.raises(OutOfTable, match="outside"):
        load("nfet_01v8_lvt", 1.0, "tt").vgs_at(1.0, 0.6)


@pytest.fixture
def table_copy(tmp_path):
    source = tables.table_path("nfet_01v8_lvt", 1.0, "tt")
    target = tmp_path / source.name
    shutil.copy(source, target)
    return target


def test_garbled_row_fails(table_copy):
    lines = table_copy.read_text().splitlines()
    lines[10] = lines[10].replace(",", ",x", 1)
    table_copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=rf"{table_copy.name}:11"):
        Table(table_copy)


def test_missing_row_fails(table_copy):
    lines = table_copy.read_text().splitlines()
    table_copy.write_text("\n".join(lines[:50] + lines[51:]) + "\n")
    with pytest.raises(ValueError, match="grid"):
        Table(table_copy)


def test_missing_generator_line_fails(table_copy):
    table_copy.write_text("\n".join(table_copy.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="generator"):
        Table(table_copy)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OutOfTable, match="no table"):
        Table(tmp_path / "l1_tt.csv")


def test_garbled_wrdata_fails():
    text = " v-sweep a b\n 0 1 2\n 1 2\n"
    with pytest.raises(ValueError, match=":3: garbled"):
        tables.read_wrdata(text, 3)
    with pytest.raises(ValueError, match="no data"):
        tables.read_wrdata("", 3)


def test_every_table_has_its_generator_line():
    for path in sorted(tables.TABLES.rglob("*.csv")):
        assert path.read_text().startswith("# generated by hyadb/tables.py"), path


def test_vgs_at_skips_the_falling_part(tmp_path):
    # the current falls from -0.1 V to 0 V, as gate-induced drain leakage does, then rises
    rows = ["# generated by hyadb/tables.py: a test case written by tests/test_tables.py",
            "vsb,vds,vgs,id_per_um,gm_id,gds_id,vdsat,vth"]
    for vds in (0.6, 1.2):
        for vgs, current in ((-0.1, 2e-12), (0.0, 1e-12), (0.1, 1e-10), (0.2, 1e-8)):
            rows.append(f"0,{vds},{vgs},{current},25,0.3,0.05,0.45")
    path = tmp_path / "l1_tt.csv"
    path.write_text("\n".join(rows) + "\n")
    table = Table(path)
    assert table.vgs_at(1e-9, 0.6) == pytest.approx(0.15, abs=1e-9)
    assert table.vgs_at(2e-12, 0.6) == pytest.approx(0.1 * math.log(2) / math.log(100), abs=1e-9)
    with pytest.raises(OutOfTable, match="rising part"):
        table.vgs_at(0.5e-12, 0.6)
    with pytest.raises(OutOfTable, match="rising part"):
        table.vgs_at(2e-8, 0.6)


# WIDTH SCALING

# The tables hold 1 um wide devices. These cases hold the current per um of a
# 4 um device at 0.6 V to its table within 10%. The kit's narrow-width terms and
# width bins move it far more, so the misses are listed and wait for tables at
# the finger widths the sizing chooses.
WIDE = 4.0
WIDTH_CASES = [
    ("pfet_01v8_lvt", 1.0, "ff_hot", 0.0, "0.32 times the table: off-state current"),
    ("nfet_01v8_lvt", 8.0, "ff_hot", 0.0, "0.69 times the table: off-state current"),
    ("nfet_01v8_lvt", 4.0, "tt", 0.4, "1.35 times the table in weak inversion"),
    ("pfet_01v8_lvt", 8.0, "tt", 0.5, "0.73 times the table in weak inversion"),
    ("nfet_03v3_nvt", 0.7, "tt", 0.0, None),
]


@pytest.fixture(scope="module")
def wide_currents():
    currents = {}
    for corner in sorted({case[2] for case in WIDTH_CASES}):
        cases = [case for case in WIDTH_CASES if case[2] == corner]
        lines = []
        for k, (name, length, _, vgs, _) in enumerate(cases):
            dev = DEVICES[name]
            lines += [f"Vg{k} g{k} 0 {dev.polarity * vgs:g}", f"Vd{k} d{k} 0 {dev.polarity * 0.6:g}",
                      tables.instance(dev, f"W{k}", f"d{k}", f"g{k}", "0", "0", WIDE, length)]
        control = [".control", "op", "print " + " ".join(f"i(vd{k})" for k in range(len(cases))), ".endc", ".end"]
        values = printed(run(op_deck(*process_and_temperature(corner), "\n".join(lines + control))))
        for k, case in enumerate(cases):
            currents[case[:4]] = abs(values[f"i(vd{k})"]) / WIDE
    return currents


@pytest.mark.parametrize("name, length, corner, vgs", [
    pytest.param(*case[:4], marks=[pytest.mark.xfail(strict=True, reason=case[4])] if case[4] else [],
                 id=f"{case[0]}-L{case[1]:g}-{case[2]}") for case in WIDTH_CASES])
def test_current_per_um_of_a_wider_device(wide_currents, name, length, corner, vgs):
    tabled = load(name, length, corner)("id_per_um", vgs, 0.6)
    assert wide_currents[(name, length, corner, vgs)] == pytest.approx(tabled, rel=0.10)
