import numpy as np
import pytest

from hyadb import control, corners, emit
from hyadb.ngspice import model_library, run
from hyadb.tables import read_wrdata

TAPS = [0.05, 0.10, 0.16, 0.22, 0.28, 0.34]
LOADS = {"ibn": 0.40, "icm": 0.40, "ibp": 0.80}
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"


@pytest.fixture(scope="module")
def bias():
    return control.size_bias(TAPS)


def probe(cell, device, model):
    return f"@m.{cell}.x{device}.m{model}[id]"


def deck(bias, corner):
    """vga_bias with held loads on ibn, icm and ibp, and JB's and JL's diodes as they are."""
    setting = corners.read()[corner]
    count = len(bias.taps)
    check = bias.string[0][2]
    lines = [
        "* vga_bias at one corner",
        f".lib {model_library()} {setting.process}",
        f".temp {setting.temperature:g}",
        ".option abstol=1e-15",
        emit.render_bias(bias),
        "VBDD bdd 0 1.2",
        f"XB bdd 0 {' '.join(f'b{k}' for k in range(1, count + 1))} bref ibn ibp icm jbg jlg nref vga_bias",
        *(f"V{name.upper()} {name} 0 {value}" for name, value in LOADS.items()),
        # one section of the string against the resistor model
        f"XRCHECK chk 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={check.length:g} mult=1 m=1",
        "VCHK chk 0 1",
    ]
    vectors = [f"v(b{k})" for k in range(1, count + 1)] + ["v(bref)", "v(xb.tref)", "v(jbg)", "v(jlg)"]
    vectors += ["i(vibn)", "i(vicm)", "i(vibp)", "i(vbdd)", "i(vchk)"]
    vectors += [probe("xb", name, model) for name, model in
                (("fr", NATIVE), ("pr_1", PFET), ("pn_1", PFET), ("pm_1", PFET), ("pp_1", PFET), ("np_1", NFET),
                 ("nj_1", NFET), ("pbd_1", PFET), ("pbc_1", PFET), ("nld_1", NFET))]
    lines += [f".save {' '.join(vectors)}", ".control", "set wr_singlescale", "set wr_vecnames",
              "op", f"wrdata out.txt {' '.join(vectors)}", ".endc", ".end"]
    _, files = run("\n".join(lines), outputs=("out.txt",))
    (block,) = read_wrdata(files["out.txt"], len(vectors) + 1, f"bias deck {corner}")
    names = ["scale"] + [f"b{k}" for k in range(1, count + 1)] + ["vref", "tref", "jbg", "jlg"]
    names += ["ibn", "icm", "ibp", "bias_supply", "check", "reference", "pr", "pn", "pm", "pp", "np", "nj",
              "pbd", "pbc", "nld"]
    data = {name: float(abs(block[0, k])) for k, name in enumerate(names)}
    # one unit of each copy is probed
    for name, count in (("pn", bias.units["ibn"]), ("pm", bias.units["icm"]), ("pp", bias.units["ibp"]),
                        ("np", bias.sink_fingers[1]), ("nj", bias.units["jb"])):
        data[name] = count * data[name]
    return data


@pytest.fixture(scope="module")
def typical(bias):
    return deck(bias, "tt")


def test_resistor_model(typical, bias):
    section = bias.string[0][2]
    measured = 1.0 / typical["check"]
    assert measured == pytest.approx(control.resistance(section.length, section.width), rel=0.01)


# BIAS

def test_bias_taps(typical, bias):
    for k, tap in enumerate(bias.taps, 1):
        assert typical[f"b{k}"] == pytest.approx(tap, abs=0.005), k
    assert typical["vref"] == pytest.approx(bias.vref, abs=0.005)
    assert typical["tref"] == pytest.approx(bias.reference_tap, abs=0.005)


@pytest.mark.parametrize("name", ["ibn", "icm", "ibp"])
def test_bias_currents(typical, bias, name):
    assert typical[name] == pytest.approx(bias.predicted[name], rel=0.20)


def test_line_follower_bias(typical, bias):
    # JB's diode takes the sunk copy, and the JL diodes share one more JB copy
    assert typical["nj"] == pytest.approx(bias.predicted["jb"], rel=0.20)
    assert typical["pbd"] == pytest.approx(typical["nj"], rel=0.01)
    assert typical["pbc"] == pytest.approx(typical["pbd"], rel=0.10)
    assert typical["nld"] == pytest.approx(typical["pbc"] / 2, rel=0.05)
    assert 0.3 < 1.2 - typical["jbg"] < 1.0 and 0.2 < typical["jlg"] < 0.8


@pytest.mark.parametrize("corner", ["ff_hot", "ff_cold"])
def test_branch_currents(bias, corner):
    data = deck(bias, corner)
    string = data["bias_supply"] - sum(data[n] for n in ("pr", "pn", "pm", "pp", "pbd", "pbc"))
    table = {"bias string": string, "bias reference": data["reference"], "bias ibn": data["ibn"],
             "bias icm": data["icm"], "bias ibp feed": data["pp"], "bias ibp": data["ibp"], "JB diode": data["pbd"],
             "JL feed": data["pbc"]}
    assert all(1e-9 < value < 1e-6 for value in table.values()), table
    assert 0.1e-6 <= table["bias string"] <= 0.2e-6


# SIZING

def test_resistor_sections():
    short = control.resistor_for(0.5e6)
    long = control.resistor_for(5e6)
    assert short.sections == 1 and long.sections > 1
    assert long.length <= control.LONGEST
    for resistor, value in ((short, 0.5e6), (long, 5e6)):
        assert resistor.value == pytest.approx(value, rel=1e-3)


@pytest.mark.parametrize("value", [0.0, -1e6])
def test_bad_resistance_raises(value):
    with pytest.raises(ValueError):
        control.resistor_for(value)


def test_string_places_every_tap(bias):
    voltages = control.string_voltages(bias)
    for k, tap in enumerate(TAPS, 1):
        assert voltages[f"t{k}"] == pytest.approx(tap, abs=0.001)
    assert voltages["vref"] == pytest.approx(0.70, abs=0.001)


def test_reference_tap_steps_clear_of_a_control_tap(bias):
    first = bias.reference_tap
    moved = control.size_bias([first, 0.3])
    assert abs(moved.reference_tap - first) >= control.TAP_CLEARANCE
    assert moved.resistor.value != bias.resistor.value


def test_reference_tap_refuses_when_every_step_falls_on_a_tap(bias):
    taps = sorted({round(control.size_bias([0.55]).reference_tap + 0.001 * k, 3) for k in range(-60, 61)})
    with pytest.raises(ValueError, match="reference tap"):
        control.size_bias([tap for tap in taps if 0 < tap <= 0.6])


@pytest.mark.parametrize("taps", [[0.1, 0.1], [0.0, 0.2], [0.2, 0.65], [float("nan")]])
def test_garbled_taps_raise(taps):
    with pytest.raises(ValueError):
        control.size_bias(taps)


def test_unknown_bias_current_raises():
    with pytest.raises(ValueError, match="icmp"):
        control.size_bias([0.2, 0.3], {"icmp": 75e-9})


def test_current_off_the_finger_grid_raises():
    with pytest.raises(ValueError):
        control.size_bias([0.2, 0.3], {"ibn": 110e-9})


@pytest.mark.parametrize("ibp", [20e-9, 30e-9, 10e-9])
def test_sunk_ratio(ibp):
    sized = control.size_bias([0.2, 0.3], {"ibp": ibp})
    feed, (diode, copy) = sized.units["ibp"], sized.sink_fingers
    assert feed * sized.reference * copy / diode == pytest.approx(ibp, rel=control.EXACT)


def test_rendered_bias_starts_with_subckt(bias):
    text = emit.render_bias(bias)
    assert text.splitlines()[0].startswith(".subckt vga_bias vdd vss")
    assert text.rstrip().endswith(".ends")
    assert " m=1" in text and not any(line.startswith(("R", "C", "V", "I")) for line in text.splitlines())
