import pytest

from hyadb import corners, sizing
from hyadb.headroom import LIMIT, corner_setup, operating_margins, parse_margins, starved
from benchrun import ROOT

WTA = (ROOT / "netlist/schematic/vga_wta.spice").read_text()

# the winning cell, its bias source, the tail and the output copy; the five
# losing cells sit in triode or off by design and are not judged
WINNER = {
    "xdut.xm1_1": "n",
    "xdut.xm2_1": "p",
    "xdut.xm3_1a": "n",
    "xdut.xm3_1b": "n",
    "xdut.xmb_1": "p",
    "xdut.xmt": "n",
    "xdut.xmo": "n",
}


def wta_circuit(winner):
    rivals = [0.6 * winner * share for share in (1, 0.5, 0.3, 0.2, 0.1)]
    sources = "\n".join(
        f"I{k} vdd in{k} {value:.4e}" for k, value in enumerate([winner] + rivals, start=1)
    )
    return "\n".join([
        WTA,
        "VDD vdd 0 1.2",
        f"IBN vdd ibn {sizing.WTA_TAIL:g}",
        f"IBP ibp 0 {sizing.WTA_CELL:g}",
        sources,
        "VOUT out 0 0.6",
        "XDUT vdd 0 in1 in2 in3 in4 in5 in6 out ibn ibp vc vga_wta",
    ])


@pytest.mark.parametrize("process, temperature", [("ss", -20), ("ff", 85)])
@pytest.mark.parametrize("winner", [10e-9, 100e-9, 300e-9])
def test_wta_winner_keeps_margin(process, temperature, winner):
    margins = operating_margins(wta_circuit(winner), WINNER, process, temperature)
    assert starved(margins) == [], margins


# JUDGEMENT

def test_just_past_limit():
    assert starved({"a": LIMIT - 0.001}) == ["a"]
    assert starved({"a": LIMIT + 0.001}) == []


def test_worst_first_in_both_orders():
    assert starved({"a": 0.01, "b": 0.03}) == ["a", "b"]
    assert starved({"b": 0.03, "a": 0.01}) == ["a", "b"]


def test_empty_margins_fail():
    with pytest.raises(ValueError):
        starved({})


def test_missing_device_fails():
    text = "@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vds] = 3.0e-01\n"
    with pytest.raises(ValueError, match="xdut.xm1_1"):
        parse_margins(text, {"xdut.xm1_1": "n"})


def test_garbled_value_fails():
    text = (
        "@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vds] = 3.0e-01\n"
        "@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat] = 1..0\n"
    )
    with pytest.raises(ValueError):
        parse_margins(text, {"xdut.xm1_1": "n"})


def test_starved_winner_fails():
    # cutting the winner's input device to 0.42 um pushes vc up until the
    # winning cell's bias source runs out of room
    narrow = WTA.replace("XM1_1 in1 vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4",
                         "XM1_1 in1 vc vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42")
    assert narrow != WTA
    circuit = wta_circuit(300e-9).replace(WTA, narrow)
    margins = operating_margins(circuit, WINNER, "ss", -20)
    assert starved(margins) == ["xdut.xmb_1"]


# CORNER SET-UP

def test_a_corner_with_unlike_resistors_and_capacitors_fails(tmp_path):
    text = corners.LIMITS.read_text()
    old = 'name = "ss_cold"\nprocess = "ss"\nvdd = 1.2\ntemp = -20\nres = "high"\ncap = "high"\n'
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, old.replace('cap = "high"', 'cap = "low"')))
    with pytest.raises(ValueError, match="'ss_cold' has high resistors and low capacitors"):
        corner_setup("ss_cold", path)
    assert corner_setup("ss_hot", path)[0] == corner_setup("ss_hot")[0]


def test_an_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner 'ss_warm'"):
        corner_setup("ss_warm")
