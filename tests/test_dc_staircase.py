import re

import numpy as np
import pytest

from hyadb import benches, predict
from hyadb.ngspice import run

# STAIRCASE POINTS

def test_sweep_takes_the_stop_as_ngspice_does():
    points = benches.sweep(0.1, 0.51)
    assert len(points) == 42 and points[0] == 0.1 and points[-1] == 0.51
    assert benches.sweep(0.1, 0.515)[-1] == 0.51


def test_sweep_of_three_points_and_just_under():
    assert benches.sweep(0.1, 0.12) == (0.1, 0.11, 0.12)
    with pytest.raises(ValueError, match="fewer than three"):
        benches.sweep(0.1, 0.1199)


def test_middle_between_two_points_and_on_one(design):
    values = benches.conditions(design)
    assert (values.middle, values.mid_index, values.mid_fraction) == (0.285, 18, 0.5)
    on_point = benches.Conditions(start=0.1, stop=0.5, middle=0.3, points=(), middles=(), sweep=benches.sweep(0.1, 0.5),
                                  common_mode=0.7, load="2p")
    assert (on_point.mid_index, on_point.mid_fraction) == (20, 0.0)
    last = benches.Conditions(start=0.1, stop=0.12, middle=0.12, points=(), middles=(), sweep=benches.sweep(0.1, 0.12),
                              common_mode=0.7, load="2p")
    assert (last.mid_index, last.mid_fraction) == (1, 1.0)


def times(pwl):
    pairs = re.findall(r"(\S+)u (\S+)", pwl.replace("\n+", " "))
    return [0.0] + [float(time) * 1e-6 for time, _ in pairs]


def test_every_reading_falls_on_a_settled_half(design):
    values = benches.conditions(design)
    readings = [k * benches.DC_HALF for k in range(1, 2 * len(values.sweep) + 1)]
    edges = times(values.staircase)[1:] + times(values.alternation)[1:]
    assert np.all(np.diff(times(values.staircase)) > 0) and np.all(np.diff(times(values.alternation)) > 0)
    # each edge starts at a reading and ends one edge time later, never before it
    for edge in edges:
        nearest = min(readings, key=lambda reading: abs(reading - edge))
        assert edge - nearest in (pytest.approx(0, abs=1e-12), pytest.approx(benches.DC_EDGE, abs=1e-12))
    assert readings[-1] == pytest.approx(float(values.dc_end.rstrip("u")) * 1e-6)
    assert times(values.alternation)[-1] < readings[-1]


# AGAINST A DC SWEEP
# ngspice's dc analysis of the same netlist under the kit's start-up, which
# solves every point afresh and so takes some 40 s, as the second simulation
# that the staircase's figures are held to.

SWEEP = """.control
alter vd dc = {input}
dc vctrl {start} {stop} {step}
let positive = v(outp) - v(outn)
let supply = -i(vdd)
alter vd dc = -{input}
dc vctrl {start} {stop} {step}
let gain_db = 20 * log10((dc1.positive - v(outp) + v(outn)) / {twice})
let dx = v(vctrl) - mean(v(vctrl))
let slope = mean(dx * (gain_db - mean(gain_db))) / mean(dx * dx)
let deviation = abs(gain_db - mean(gain_db) - slope * dx)
let range = vecmax(gain_db) - vecmin(gain_db)
let error = vecmax(deviation)
let supply_ua = 1e6 * vecmax(dc1.supply)
echo "range_db = $&range"
echo "lin_err_db = $&error"
echo "idd_max_ua = $&supply_ua"
.endc
.end
"""


def swept(design):
    values = benches.conditions(design)
    deck = predict.bench_deck(design, "dc", "tt")
    deck = deck[:deck.index(".option method=gear")]
    deck = re.sub(r"(?m)^VD d 0 pwl\((?:.|\n)*?\)$", "VD d 0 dc 0", deck)
    deck = re.sub(r"(?m)^VCTRL vctrl 0 pwl\((?:.|\n)*?\)$", f"VCTRL vctrl 0 {values.start}", deck)
    return deck + SWEEP.format(input=values.dc_input, twice=2 * values.dc_input, start=values.start,
                               stop=values.sweep[-1], step=values.dc_step)


def test_staircase_against_a_dc_sweep(design):
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run(swept(design), timeout=900)))
    staircase = predict.simulate(design, "dc", "tt")
    assert staircase["range_db"][0] == pytest.approx(float(figures["range_db"]), abs=0.005)
    assert staircase["lin_err_db"][0] == pytest.approx(float(figures["lin_err_db"]), abs=0.005)
    # the sweep's supply is that of its first run, at +5 mV, which the staircase reads too
    assert staircase["idd_max_ua"][0] == pytest.approx(float(figures["idd_max_ua"]), rel=1e-3)


def test_sweep_deck_lost_its_staircase(design):
    deck = swept(design)
    assert "pwl(" not in deck and "tran " not in deck and deck.count("dc vctrl") == 2
