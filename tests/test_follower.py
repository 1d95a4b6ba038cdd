import numpy as np
import pytest

from hyadb import corners, follower
from hyadb.control import Fet, diode_drain
from hyadb.ngspice import model_library, run
from hyadb.tables import OutOfTable, read_wrdata

DIODE = Fet("pfet_01v8_lvt", 2, 1.0, 8.0)   # a follower drain diode of two 1/8 fingers

WIDTH = 1.0
LENGTH = 0.905
RESISTANCE = 2e6
VDD = 1.2
GATES = np.arange(0.0, 0.701, 0.01)
CURRENT_LIMIT = 0.03              # relative
SOURCE_LIMIT = 0.005              # V


def sweep(corner):
    """Two followers on one gate: drain at vdd, and drain on the segment's pfet diode."""
    setting = corners.read()[corner]
    process, temperature = setting.process, setting.temperature
    diode = f"W={DIODE.width:g} nf={DIODE.fingers} L={DIODE.length:g}"
    deck = "\n".join([
        "* native follower against the table model",
        f".lib {model_library()} {process}",
        f".temp {temperature:g}",
        ".option abstol=1e-15",
        f"VDD vdd 0 {VDD}",
        "VG g 0 0",
        f"XFV vdd g sv 0 sky130_fd_pr__nfet_03v3_nvt W={WIDTH:g} L={LENGTH:g} nf=1",
        f"RV sv 0 {RESISTANCE:g}",
        f"XFD d g sd 0 sky130_fd_pr__nfet_03v3_nvt W={WIDTH:g} L={LENGTH:g} nf=1",
        f"RD sd 0 {RESISTANCE:g}",
        f"XPD d d vdd vdd sky130_fd_pr__pfet_01v8_lvt {diode}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg {GATES[0]:g} {GATES[-1]:g} 0.01",
        "wrdata sweep.txt v(sv) v(sd) v(d)",
        ".endc",
        ".end",
    ])
    _, files = run(deck, outputs=("sweep.txt",))
    (block,) = read_wrdata(files["sweep.txt"], 4, f"follower sweep {corner}")
    if len(block) != len(GATES) or not np.allclose(block[:, 0], GATES, atol=1e-6):
        raise ValueError(f"follower sweep {corner}: {len(block)} points")
    return {"gate": block[:, 0], "vdd": block[:, 1], "diode": block[:, 2], "drain": block[:, 3]}


@pytest.fixture(scope="module", params=["ss_cold", "ff_hot"])
def simulated(request):
    return request.param, sweep(request.param)


def misses(corner, sources, drain):
    """Gates at which the model misses both limits, and the number of gates compared."""
    bad, compared = [], 0
    for gate, measured in zip(GATES, sources):
        try:
            point = follower.solve(gate, RESISTANCE, corner, WIDTH, LENGTH, drain)
        except OutOfTable:
            continue
        compared += 1
        current_error = point.current / (measured / RESISTANCE) - 1
        source_error = point.source - measured
        if abs(current_error) > CURRENT_LIMIT and abs(source_error) > SOURCE_LIMIT:
            bad.append((round(gate, 3), f"{100 * current_error:+.1f}%", f"{1e3 * source_error:+.1f} mV"))
    return bad, compared


def test_drain_at_vdd_matches(simulated):
    corner, data = simulated
    bad, compared = misses(corner, data["vdd"], VDD)
    assert compared >= 40 and bad == [], (compared, bad)


def test_drain_on_diode_matches(simulated):
    corner, data = simulated
    bad, compared = misses(corner, data["diode"], diode_drain(corner, DIODE))
    assert compared >= 10 and bad == [], (compared, bad)


def test_gain_matches(simulated):
    corner, data = simulated
    k = int(np.argmin(abs(GATES - 0.3)))
    measured = (data["vdd"][k + 1] - data["vdd"][k - 1]) / (GATES[k + 1] - GATES[k - 1])
    model = follower.gain(0.3, RESISTANCE, corner, WIDTH, LENGTH, VDD)
    assert abs(model - measured) < 0.03, (model, measured)


# MODEL

def test_gate_for_inverts_current():
    for corner in ("tt", "ss_cold", "ff_hot"):
        for current in (30e-9, 100e-9):
            gate = follower.gate_for(current, RESISTANCE, corner, WIDTH, LENGTH, VDD)
            assert follower.current(gate, RESISTANCE, corner, WIDTH, LENGTH, VDD) == pytest.approx(current, rel=5e-3)


def test_gain_is_below_one_and_rises_with_current():
    low = follower.gain(0.05, RESISTANCE, "tt", WIDTH, LENGTH, VDD)
    high = follower.gain(0.4, RESISTANCE, "tt", WIDTH, LENGTH, VDD)
    assert 0.4 < low < high < 1.0, (low, high)


@pytest.mark.parametrize("gate", [0.9, 1.5, float("nan")])
def test_source_out_of_table_raises(gate):
    with pytest.raises(OutOfTable):
        follower.current(gate, RESISTANCE, "tt", WIDTH, LENGTH, VDD)


def test_drain_below_table_raises():
    with pytest.raises(OutOfTable):
        follower.current(0.1, RESISTANCE, "tt", WIDTH, LENGTH, 0.2)


def test_untabled_length_raises():
    with pytest.raises(OutOfTable):
        follower.current(0.2, RESISTANCE, "tt", WIDTH, 1.0, VDD)


@pytest.mark.parametrize("corner", ["ss-cold", "SS_COLD", "", None])
def test_garbled_corner_raises(corner):
    with pytest.raises(OutOfTable):
        follower.current(0.2, RESISTANCE, corner, WIDTH, LENGTH, VDD)


def test_unknown_device_raises():
    with pytest.raises(OutOfTable, match="nokit"):
        follower.current(0.2, RESISTANCE, "tt", WIDTH, LENGTH, VDD, device="nokit")


def test_source_past_the_body_axis_raises():
    # the lvt nfet's V_SB axis ends at 0.6 V, which a 1.2 V gate drives its source past
    assert follower.current(0.9, RESISTANCE, "tt", WIDTH, 1.0, VDD, device="nfet_01v8_lvt") > 0
    with pytest.raises(OutOfTable, match="V_SB"):
        follower.current(1.2, RESISTANCE, "tt", WIDTH, 1.0, VDD, device="nfet_01v8_lvt")


@pytest.mark.parametrize("current", [0.0, -1e-9, float("nan")])
def test_gate_for_bad_current_raises(current):
    with pytest.raises(OutOfTable):
        follower.gate_for(current, RESISTANCE, "tt", WIDTH, LENGTH, VDD)


def test_gate_for_current_past_table_raises():
    with pytest.raises(OutOfTable):
        follower.gate_for(1e-6, RESISTANCE, "tt", WIDTH, LENGTH, VDD)


@pytest.mark.parametrize("r, width", [(0.0, 1.0), (2e6, -1.0)])
def test_bad_resistance_or_width_raises(r, width):
    with pytest.raises(ValueError):
        follower.current(0.2, r, "tt", width, LENGTH, VDD)
