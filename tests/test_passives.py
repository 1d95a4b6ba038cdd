import shutil

import pytest

from hyadb import passives
from hyadb.ngspice import model_library, run

LINE = "XR a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=87.755 mult=1 m=1"


def current_ua(netlist, temperature):
    deck = "\n".join(["* one xhigh_po body", f".lib {model_library()} tt", f".temp {temperature}", "VA a 0 0.5",
                      netlist, ".control", "op", "let current = -1e6 * i(va)", "echo current_ua = $&current",
                      ".endc", ".end"])
    for line in run(deck).splitlines():
        if line.startswith("current_ua ="):
            return float(line.split("=")[1])
    raise AssertionError("the deck printed no current")


def kit_copy(tmp_path):
    folder = model_library().parent / "continuous"
    for name in ("models_resistors.spice", "parameters_res_nom.spice", "parameters_res_low.spice",
                 "parameters_res_high.spice"):
        shutil.copy(folder / name, tmp_path / name)
    return tmp_path


# AGAINST A HAND CALCULATION

def test_one_resistor_at_85_C_against_hand_calculation():
    # 0.35 um xhigh_po, 87.755 um drawn, 0.5 V, typical sheet of 2000 ohm per square.
    # Body 2000 * 87.6958 / 0.27115 = 646844 ohm at 25 C, two heads of 111.9 ohm.
    # tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, tc2 = 2.7e-6, so at 85 C the body
    # is 1 - 0.1482 + 0.00972 = 0.86152 of that, 557269 ohm, and 0.5 V passes
    # 0.5 / (557269 + 224) = 0.8969 uA.
    assert current_ua(passives.at_temperature(LINE, 85.0), 85.0) == pytest.approx(0.8969, rel=2e-3)


def test_ngspice_leaves_the_body_at_its_25_C_value():
    hot, cold = current_ua(LINE, 85.0), current_ua(LINE, -20.0)
    assert hot == pytest.approx(cold, rel=1e-4)
    assert hot == pytest.approx(0.5 / (646844 + 224) * 1e6, rel=2e-3)


def test_cold_body_is_longer_and_hot_body_shorter():
    drift = passives.body_drift()
    assert drift.factor(drift.nominal) == 1.0
    assert drift.factor(-20.0) == pytest.approx(1.11662, rel=1e-5)
    assert drift.factor(85.0) == pytest.approx(0.86152, rel=1e-5)


def test_sheet_corner_moves_the_coefficient():
    low, nominal, high = (passives.body_drift(corner).tc1 for corner in ("low", "nominal", "high"))
    assert low == pytest.approx(-2.32e-3) and nominal == pytest.approx(-2.47e-3) and high == pytest.approx(-2.62e-3)


# SCALING

def test_every_body_is_scaled_and_the_rest_kept():
    text = "\n".join(["* XR0 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=10", LINE,
                      "XR2 b c vss sky130_fd_pr__res_xhigh_po_0p69 L=10.0592 mult=1 m=1",
                      "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=8 W=4"]) + "\n"
    lines = passives.scaled(text, 0.5, 0.0592).splitlines()
    assert lines[0].endswith("L=10") and lines[3].endswith("L=8 W=4")
    assert "L=43.9071 mult=1" in lines[1]
    assert "L=5.0592 mult=1" in lines[2]


@pytest.mark.parametrize("text, factor, words", [
    ("XR a b vss sky130_fd_pr__res_xhigh_po_0p35 mult=1", 1.1, "without a length"),
    ("XR a b vss sky130_fd_pr__res_xhigh_po_0p35 L=ten", 1.1, "not a number"),
    ("XR a b vss sky130_fd_pr__res_xhigh_po_0p35 L=0.05", 1.1, "not longer"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=8 W=4", 1.1, "holds no"),
    (LINE, 0.0, "positive"),
    (LINE, float("nan"), "positive"),
])
def test_garbled_netlist_or_factor_fails(text, factor, words):
    with pytest.raises(ValueError, match=words):
        passives.scaled(text, factor, 0.0592)


# THE KIT'S FILES

def test_missing_model_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no kit file"):
        passives.body_drift(folder=tmp_path)


@pytest.mark.parametrize("old, new, words", [
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25",
     ".model resbody r tc1 = -1.47e-3 tnom = 25", "no resbody model"),
    (".param  leff = {l-0.0592}", ".param  leff = {l}", "effective length"),
    (".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1", ".subckt  sky130_fd_pr__res_other r0 r1 sub mult=1",
     "no subcircuit"),
])
def test_garbled_model_fails(tmp_path, old, new, words):
    folder = kit_copy(tmp_path)
    path = folder / "models_resistors.spice"
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=words):
        passives.body_drift(folder=folder)


def test_garbled_sheet_or_unknown_corner_fails(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "parameters_res_nom.spice"
    path.write_text(path.read_text().replace("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_other_rs"))
    with pytest.raises(ValueError, match="no sw_sky130"):
        passives.body_drift(folder=folder)
    with pytest.raises(ValueError, match="passive corner"):
        passives.body_drift("typical", folder=folder)
