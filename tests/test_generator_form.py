import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "studies"))

import generator_form as form  # noqa: E402


def ramp_file(columns, rows=601):
    times = np.linspace(0.0, form.RAMP, rows)
    table = np.column_stack([times, *columns(times * 0.6 / form.RAMP)])
    return "\n".join(" ".join(f"{value:.9e}" for value in row) for row in table)


# KNEE AND SLOPE

def test_knee_and_slope_of_a_straight_line_by_hand():
    gates = np.linspace(0.0, 0.6, 601)
    current = np.maximum(0.0, 0.4e-6 * (gates - 0.193))      # 0.4 uA/V, zero at 0.193 V
    knee, slope = form.knee_and_slope(gates, current, 0.19)
    assert knee == pytest.approx(0.193, abs=1e-9)
    assert slope == pytest.approx(0.4e-6, rel=1e-9)


def test_a_line_that_does_not_rise_between_its_read_points_fails():
    gates = np.linspace(0.0, 0.6, 601)
    with pytest.raises(ValueError, match="does not rise"):
        form.knee_and_slope(gates, np.full_like(gates, 1e-9), 0.19)


# SWEEP FILE

def test_sweep_file_gives_vctrl_and_one_column_per_line():
    files = {"current.txt": ramp_file(lambda v: [1e-6 * v, 2e-6 * v])}
    gates, data = form.read_sweep(files, 2)
    assert gates[0] == 0.0 and gates[-1] == pytest.approx(0.6)
    assert data["current"][-1].tolist() == pytest.approx([0.6e-6, 1.2e-6])


def test_sweep_file_with_a_column_missing_fails():
    files = {"current.txt": ramp_file(lambda v: [1e-6 * v])}
    with pytest.raises(ValueError, match="2 columns"):
        form.read_sweep(files, 2)


def test_garbled_sweep_file_fails():
    with pytest.raises(ValueError):
        form.read_sweep({"current.txt": "0 1e-9 2e-9\n0.001 garbled 2e-9\n"}, 2)


# SAMPLES

def printout(currents, read=form.READ):
    lines = []
    for k, per_point in enumerate(currents):
        for above, samples in zip(read, per_point):
            lines.append(f"point {k} {above:g}")
            lines += [f"i(vm{k}_{n}) = {value:.9e}" for n, value in enumerate(samples)]
    return "\n".join(lines)


def test_samples_are_read_per_line_and_point():
    currents = np.array([[[1e-9, 2e-9, 3e-9], [4e-9, 5e-9, 6e-9]]])
    assert form.read_samples(printout(currents), 1, 3).tolist() == currents.tolist()


def test_a_missing_sample_fails():
    text = printout(np.array([[[1e-9, 2e-9, 3e-9], [4e-9, 5e-9, 6e-9]]]))
    text = text.replace("i(vm0_2) = 6.000000000e-09", "")
    with pytest.raises(ValueError, match="2 of 3 samples"):
        form.read_samples(text, 1, 3)


def test_a_garbled_sample_fails():
    text = printout(np.array([[[1e-9, 2e-9, 3e-9], [4e-9, 5e-9, 6e-9]]])).replace("5.000000000e-09", "5.0e-0x")
    with pytest.raises(ValueError, match="garbled"):
        form.read_samples(text, 1, 3)


def test_spread_of_lines_shifted_by_known_knees_by_hand():
    # three lines of 0.4 uA/V whose knees sit at -2 mV, 0 mV and +2 mV from the tap:
    # sigma 2 mV of the knee, no slope spread, and 0.4 uA/V * 2 mV over 32 nA of current spread
    read, slope = form.READ, 0.4e-6
    knees = np.array([-2e-3, 0.0, 2e-3])
    low = slope * (read[0] - knees)
    high = slope * (read[1] - knees)
    row = form.spread(np.array([[low, high]]), taps=(0.19,))[0]
    assert row["knee_mv"] == pytest.approx(2.0, rel=1e-9)
    assert row["slope_pct"] == pytest.approx(0.0, abs=1e-9)
    assert row["current_pct"] == pytest.approx(100 * slope * 2e-3 / (slope * read[0]), rel=1e-9)


def test_spread_takes_the_lines_in_their_own_order():
    read, slope = form.READ, 0.4e-6
    narrow = np.array([-1e-3, 0.0, 1e-3])
    wide = np.array([-3e-3, 0.0, 3e-3])
    lines = [[slope * (read[0] - knees), slope * (read[1] - knees)] for knees in (narrow, wide)]
    rows = form.spread(np.array(lines), taps=(0.1, 0.2))
    assert [round(row["knee_mv"], 6) for row in rows] == [1.0, 3.0]
    rows = form.spread(np.array(lines[::-1]), taps=(0.1, 0.2))
    assert [round(row["knee_mv"], 6) for row in rows] == [3.0, 1.0]


# CORNERS

def test_a_crossing_takes_the_kit_section_and_its_own_temperature():
    models, vdd = form.corner_lines(("sf", 85))
    assert models[-1] == ".temp 85" and any(line.endswith(" sf") for line in models) and vdd == 1.2
    assert form.corner_lines("ss_cold") == form.corner_setup("ss_cold")


def test_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        form.corner_lines("nokit_cold")
