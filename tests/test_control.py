import numpy as np
import pytest

from hyadb import control, corners, emit
from hyadb.ngspice import model_library, run
from hyadb.tables import OutOfTable, read_wrdata

SPAN = (0.10, 0.40)
I_A = (40e-9, 150e-9)
VCAS = 0.50                       # V, the 0.5/8 diode at 50 nA, tt table
HELD = 0.60                       # V, drain of the I_A copy
LOADS = {"ibn": 0.40, "icm": 0.40, "ibp": 0.80}
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


@pytest.fixture(scope="module")
def ctrl():
    return control.size_ctrl(*SPAN, *I_A)


@pytest.fixture(scope="module")
def bias(ctrl):
    return control.size_bias(ctrl.taps)


def probe(cell, device, model):
    return f"@m.{cell}.x{device}.m{model}[id]"


def deck(ctrl, bias, corner, gates):
    """vga_ctrl with ideal taps, vcas and POM stand-ins, beside vga_bias with held loads."""
    setting = corners.read()[corner]
    process, temperature = setting.process, setting.temperature
    count = len(ctrl.taps)
    diode = ctrl.diode
    pom = f"W={diode.width:g} nf={diode.fingers} L={diode.drawn_length:g}"
    check = bias.string[0][2]
    lines = [
        "* vga_ctrl and vga_bias at one corner",
        f".lib {model_library()} {process}",
        f".temp {temperature:g}",
        ".option abstol=1e-15",
        emit.render_ctrl(ctrl),
        emit.render_bias(bias),
        f"VDD vdd 0 {control.VDD}",
        "VCTRL vctrl 0 0",
        f"VCAS vcas 0 {VCAS}",
    ]
    for k, tap in enumerate(ctrl.taps, 1):
        lines += [f"VT{k} t{k} 0 {tap:.6f}", f"VM{k} vdd p{k} 0", f"XPOM{k} ioff{k} ioff{k} p{k} vdd {PFET} {pom}"]
    taps = " ".join(f"t{k}" for k in range(1, count + 1))
    offsets = " ".join(f"ioff{k}" for k in range(1, count + 1))
    lines += [
        f"XC vdd 0 vctrl {taps} vcas vgin {offsets} vga_ctrl",
        f"XNIN xn vgin 0 0 {NFET} W={ctrl.master.width:g} L={ctrl.master.length:g} nf=1",
        f"XNCAS x vcas xn 0 {NFET} W={ctrl.cascode.width:g} L={ctrl.cascode.length:g} nf=1",
        f"VX x 0 {HELD}",
        "VBDD bdd 0 1.2",
        f"XB bdd 0 {' '.join(f'b{k}' for k in range(1, count + 1))} bref bcas ibn ibp icm vga_bias",
        *(f"V{name.upper()} {name} 0 {value}" for name, value in LOADS.items()),
        # one section of the string against the resistor model
        f"XRCHECK chk 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={check.length:g} mult=1 m=1",
        "VCHK chk 0 1",
    ]
    vectors = ["i(vx)", probe("xc", "fa", NATIVE)] + [f"i(vm{k})" for k in range(1, count + 1)]
    vectors += ["i(vdd)", probe("xc", "pc", PFET)]
    vectors += [f"v(b{k})" for k in range(1, count + 1)] + ["v(bref)", "v(bcas)", "v(xb.tref)"]
    vectors += ["i(vibn)", "i(vicm)", "i(vibp)", "i(vbdd)", "i(vchk)"]
    vectors += [probe("xb", name, model) for name, model in
                (("fr", NATIVE), ("pr_1", PFET), ("pn_1", PFET), ("pm_1", PFET), ("pk_1", PFET),
                 ("pp_1", PFET), ("np_1", NFET))]
    start, stop, step = gates
    lines += [f".save {' '.join(vectors)}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vctrl {start:g} {stop:g} {step:g}", f"wrdata out.txt {' '.join(vectors)}", ".endc", ".end"]
    _, files = run("\n".join(lines), outputs=("out.txt",))
    (block,) = read_wrdata(files["out.txt"], len(vectors) + 1, f"control deck {corner}")
    names = ["vctrl", "i_a", "follower"] + [f"off{k}" for k in range(1, count + 1)]
    names += ["ctrl_supply", "copy"] + [f"b{k}" for k in range(1, count + 1)] + ["vref", "vcas", "tref"]
    names += ["ibn", "icm", "ibp", "bias_supply", "check", "reference", "pr", "pn", "pm", "pk", "pp", "np"]
    data = {name: block[:, k] for k, name in enumerate(names)}
    for name in ("i_a", "ctrl_supply", "bias_supply", "pr", "pn", "pm", "pk", "pp", "check"):
        data[name] = abs(data[name])
    data["ibp"] = -data["ibp"]
    # one unit of each copy is probed
    for name, count in (("pn", bias.units["ibn"]), ("pm", bias.units["icm"]), ("pk", bias.units["vcas"]),
                        ("pp", bias.units["ibp"]), ("np", bias.sink_fingers[1])):
        data[name] = count * abs(data[name])
    return data


@pytest.fixture(scope="module")
def typical(ctrl, bias):
    return deck(ctrl, bias, "tt", (0.0, SPAN[1] + 0.02, 0.002))


# CONTROL CONVERTER

def knees(data, count, current):
    """vctrl at which the given current equals each offset."""
    found = []
    for k in range(1, count + 1):
        offset = float(np.mean(data[f"off{k}"]))
        found.append(float(np.interp(offset, data[current], data["vctrl"])))
    return found


def test_offsets_hold_still(typical, ctrl):
    for k in range(1, len(ctrl.taps) + 1):
        spread = np.ptp(typical[f"off{k}"]) / np.mean(typical[f"off{k}"])
        assert spread < 0.002, (k, spread)


def test_offsets_match_the_sizing(typical, ctrl):
    for k, offset in enumerate(ctrl.offsets, 1):
        assert np.mean(typical[f"off{k}"]) == pytest.approx(offset, rel=0.05), k


def test_follower_knee_at_each_tap(typical, ctrl):
    found = knees(typical, len(ctrl.taps), "follower")
    errors = [round(1e3 * (v - t), 2) for v, t in zip(found, ctrl.taps)]
    assert all(abs(e) <= 5 for e in errors), errors


def test_delivered_knee_at_each_tap(typical, ctrl):
    found = knees(typical, len(ctrl.taps), "i_a")
    errors = [round(1e3 * (v - t), 2) for v, t in zip(found, ctrl.taps)]
    assert all(abs(e) <= 5 for e in errors), errors


@pytest.mark.parametrize("end", [0, 1])
def test_i_a_at_span_ends(typical, ctrl, end):
    measured = float(np.interp(ctrl.span[end], typical["vctrl"], typical["i_a"]))
    assert measured == pytest.approx(ctrl.i_a[end], rel=0.05), (measured, ctrl.i_a[end])


def test_resistor_model(typical, bias):
    section = bias.string[0][2]
    measured = 1.0 / float(np.mean(typical["check"]))
    assert measured == pytest.approx(control.resistance(section.length, section.width), rel=0.01)


# BIAS

def test_bias_taps(typical, ctrl, bias):
    for k, tap in enumerate(ctrl.taps, 1):
        assert float(typical[f"b{k}"][0]) == pytest.approx(tap, abs=0.005), k
    assert float(typical["vref"][0]) == pytest.approx(bias.vref, abs=0.005)
    assert float(typical["tref"][0]) == pytest.approx(bias.reference_tap, abs=0.005)


@pytest.mark.parametrize("name", ["ibn", "icm", "ibp"])
def test_bias_currents(typical, bias, name):
    assert float(typical[name][0]) == pytest.approx(bias.predicted[name], rel=0.20)


def test_cascode_bias(typical, bias):
    assert float(typical["pk"][0]) == pytest.approx(bias.predicted["vcas"], rel=0.20)
    assert 0.35 < float(typical["vcas"][0]) < 0.65


def branches(data, count, index):
    string = data["bias_supply"][index] - sum(data[n][index] for n in ("pr", "pn", "pm", "pk", "pp"))
    table = {
        "ctrl I_A follower": data["follower"][index],
        "ctrl I_A copy": data["copy"][index],
        **{f"ctrl offset {k}": data[f"off{k}"][index] for k in range(1, count + 1)},
        "bias string": string,
        "bias reference": data["reference"][index],
        "bias ibn": data["ibn"][index],
        "bias icm": data["icm"][index],
        "bias vcas": data["pk"][index],
        "bias ibp feed": data["pp"][index],
        "bias ibp": data["ibp"][index],
    }
    return {name: float(value) for name, value in table.items()}


@pytest.mark.parametrize("corner", ["ff_hot", "ff_cold"])
def test_branch_currents(ctrl, bias, corner):
    data = deck(ctrl, bias, corner, (ctrl.span[1], ctrl.span[1], 0.01))
    table = branches(data, len(ctrl.taps), -1)
    print(f"\n{corner}, vctrl = {ctrl.span[1]:g} V")
    for name, value in table.items():
        print(f"  {name:20s} {value * 1e9:8.1f} nA")
    print(f"  {'sum of rows':20s} {sum(table.values()) * 1e9:8.1f} nA")
    assert all(1e-9 < value < 1e-6 for value in table.values()), table
    assert 0.1e-6 <= table["bias string"] <= 0.2e-6


# SIZING

def test_span_top_above_request_raises():
    with pytest.raises(ValueError, match="span top"):
        control.size_ctrl(0.10, 0.50, 40e-9, 180e-9)


def test_span_just_below_the_cap_passes(ctrl):
    top = ctrl.span_top
    sized = control.size_ctrl(SPAN[0], top - 0.005, *I_A)
    assert sized.span_top >= top - 0.005


def test_taps_rise_with_offsets(ctrl):
    assert list(ctrl.taps) == sorted(ctrl.taps)
    assert ctrl.tap_for(100e-9) < ctrl.tap_for(120e-9)
    assert ctrl.tap_for(ctrl.i_a[0]) == pytest.approx(SPAN[0], abs=0.002)


def test_bottom_tap_below_span(ctrl):
    assert 0 < ctrl.taps[0] < SPAN[0]


@pytest.mark.parametrize("span, currents", [((0.3, 0.2), I_A), ((-0.1, 0.3), I_A), (SPAN, (150e-9, 40e-9)),
                                            (SPAN, (0.0, 40e-9))])
def test_garbled_request_raises(span, currents):
    with pytest.raises(ValueError):
        control.size_ctrl(*span, *currents)


def test_unreachable_current_raises():
    with pytest.raises(OutOfTable):
        control.size_ctrl(*SPAN, 1e-9, 2e-9)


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


def test_string_places_every_tap(bias, ctrl):
    voltages = control.string_voltages(bias)
    for k, tap in enumerate(ctrl.taps, 1):
        assert voltages[f"t{k}"] == pytest.approx(tap, abs=0.001)
    assert voltages["vref"] == pytest.approx(0.70, abs=0.001)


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


def test_rendered_cells_start_with_subckt(ctrl, bias):
    for text, name in ((emit.render_ctrl(ctrl), "vga_ctrl"), (emit.render_bias(bias), "vga_bias")):
        assert text.splitlines()[0].startswith(f".subckt {name} vdd vss")
        assert text.rstrip().endswith(".ends")
        assert " m=1" in text and not any(line.startswith(("R", "C", "V", "I")) for line in text.splitlines())
