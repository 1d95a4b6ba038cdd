import tomllib
from pathlib import Path

import pytest

from hyadb import corners, emit, stability
from hyadb.predict import crossing_jobs, run_jobs

CONFIGURATION = Path(__file__).resolve().parent.parent / "signoff/vga.toml"
MIXED = ("sf_cold", "sf_hot", "fs_cold", "fs_hot")
DRIFTED = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROWS = ("gain_range", "lin_err", "supply_current", "bandwidth")
COPIES = {"copy_small_err_pct": "wta_copy", "copy_spread_pct": "wta_copy_spread"}   # figure -> goal it is held to

SPREAD = "the copy's V_DS error moves with the winner's input node, which sits {} at {} (design review Y4)"
MISSES = {
    ("wta", "sf_cold", "copy_spread_pct"): "9.08%: " + SPREAD.format("low", "sf"),
    ("wta", "sf_hot", "copy_spread_pct"): "12.02%: " + SPREAD.format("low", "sf"),
    ("wta", "fs_cold", "copy_spread_pct"): "2.49%: " + SPREAD.format("high", "fs"),
    ("wta", "fs_hot", "copy_spread_pct"): "2.85%: " + SPREAD.format("high", "fs"),
    ("wta", "fs_cold", "copy_small_err_pct"): "-6.02%: " + SPREAD.format("high", "fs"),
}


def bounds(entry):
    return entry.get("min", float("-inf")), entry.get("max", float("inf"))


def limits():
    """Row name -> (bench, figure, least, most) of the specification's rows."""
    with open(corners.LIMITS, "rb") as file:
        rows = tomllib.load(file)["spec"]
    return {row["name"]: (*row["figure"].split("."), *bounds(row)) for row in rows}


def goals():
    """Row name -> (least, most) of the goals that sign-off holds on the cell benches."""
    with open(CONFIGURATION, "rb") as file:
        entries = tomllib.load(file)["goal"]
    return {entry["figure"].removeprefix("spec."): bounds(entry) for entry in entries}


def inside(values, least, most):
    if not values:
        raise ValueError("no value to judge")
    return least <= min(values) and max(values) <= most


def listed(kind, corner, name):
    reason = MISSES.get((kind, corner, name))
    return pytest.param(kind, corner, name, marks=pytest.mark.xfail(strict=True, reason=reason)) if reason \
        else (kind, corner, name)


@pytest.fixture(scope="module")
def figures(design):
    jobs = crossing_jobs(DRIFTED)
    results = run_jobs(design, jobs)
    found = {}
    for (kind, _, name), result in zip(jobs, results):
        found.setdefault((kind, name), {}).update(result)
    return found


@pytest.mark.parametrize("kind, corner, row", [listed(kind, corner, row) for kind, names in
                                               (("crossing", corners.CROSSINGS), ("drifted", DRIFTED))
                                               for corner in names for row in ROWS])
def test_binding_rows_hold_at_the_crossings_and_with_the_resistor_drift(figures, kind, corner, row):
    _, figure, least, most = limits()[row]
    values = figures[(kind, corner)][figure]
    assert inside(values, least, most), f"{row} at {corner} ({kind}): {min(values):.4g} to {max(values):.4g}"


@pytest.mark.parametrize("kind, corner, figure", [listed("wta", corner, figure) for corner in MIXED
                                                  for figure in COPIES])
def test_wta_copy_holds_its_goals_at_the_mixed_corners(figures, kind, corner, figure):
    least, most = goals()[COPIES[figure]]
    values = figures[("crossing", corner)][figure]
    assert inside(values, least, most), f"{figure} at {corner}: {values[0]:.3g}% against {least} to {most}"


# IDLE OUTPUTS

@pytest.mark.parametrize("corner", [*corners.read(), *corners.CROSSINGS])
def test_the_first_segment_wins_at_the_span_bottom(design, corner):
    found = stability.winners_at(emit.assembled(design), corner, [design.span[0]], design.segment_count)[0]
    assert found == 1, f"cell {found} wins at the span bottom at {corner}"


# THE JUDGE ITSELF

@pytest.mark.parametrize("values, passes", [
    ([30.0], True), ([29.999], False), ([2.0], True), ([2.001], False),
    ([29.9, 31.0], False), ([31.0, 29.9], False), ([1.5, 2.1], False), ([2.1, 1.5], False),
])
def test_just_past_either_bound_fails_in_either_order(values, passes):
    least, most = (30.0, float("inf")) if max(values) > 10 else (float("-inf"), 2.0)
    assert inside(values, least, most) is passes


def test_no_value_fails():
    with pytest.raises(ValueError):
        inside([], 0.0, 1.0)


def test_the_rows_and_goals_are_read_from_the_specification_and_the_configuration():
    rows = limits()
    assert rows["gain_range"] == ("dc", "range_db", 30, float("inf"))
    assert rows["lin_err"][1:] == ("lin_err_db", float("-inf"), 2)
    assert goals()["wta_copy_spread"] == (3.1, 6.1)
