import math
import tomllib

import pytest

from hyadb import space, spec
from conftest import ROOT

DEFAULT = (ROOT / "designs/vga.toml").read_text()
BASE = tomllib.loads(DEFAULT)
REQUEST = spec.load(ROOT / "designs/vga.toml")
MET = {"range_db": 30.0, "lin_err_db": 2.0, "idd_max_ua": 10.0, "bw_khz": 20.0}


def written(tmp_path, changes=None):
    path = tmp_path / "point.toml"
    path.write_text(space.variant(DEFAULT, changes or {}))
    return path


# GRID

def test_every_grid_point_is_a_readable_variant():
    for name, changes in space.GRID.items():
        text = space.variant(DEFAULT, changes)
        assert text != DEFAULT or not changes, name


def test_grid_takes_every_bounded_key_past_both_ends():
    moved = {}
    for changes in space.GRID.values():
        for key, value in changes.items():
            moved.setdefault(key, []).append(value)
    for dotted, bound in spec.SPACE.items():
        group, key = dotted.split(".")
        values = [v for v in moved.get(key, []) if not isinstance(v, str)] + [BASE[group][key]]
        if bound.least == bound.most:
            assert any(v != bound.least for v in values), dotted
            continue
        assert min(values) < bound.least and max(values) > bound.most, dotted
        assert bound.least in values and bound.most in values, dotted


def test_variant_of_a_missing_key_fails():
    with pytest.raises(ValueError, match="nokey"):
        space.variant(DEFAULT, {"nokey": 1})


# OUTCOMES

def test_refusal_is_known_by_its_key():
    assert space.named_key("x.toml: gain.range_db of 24 dB is outside the design space") == "gain.range_db"
    assert space.named_key("raise supply.worst_corner_ua to 7 uA") == "supply.worst_corner_ua"
    assert space.named_key("the natives' width does not settle") is None
    assert space.named_key("gain.range_dbx is not a key") is None


def test_sized_refused_and_defects_are_told_apart(tmp_path):
    path = written(tmp_path)
    assert space.attempt(path, lambda request: "design").status == "sized"

    def refuses(request):
        raise ValueError("supply.worst_corner_ua of 6 uA cannot be met")
    assert space.attempt(path, refuses).status == "refused"

    def stops_inside(request):
        raise ValueError("taps must rise from 0 V")
    outcome = space.attempt(path, stops_inside)
    assert outcome.status == "defect" and "taps must rise" in outcome.message

    def crashes(request):
        raise IndexError("table lookup out of range")
    outcome = space.attempt(path, crashes)
    assert outcome.status == "defect" and "IndexError" in outcome.message


def test_input_outside_the_space_is_refused_before_sizing(tmp_path):
    def never(request):
        raise AssertionError("sized a point outside the space")
    outcome = space.attempt(written(tmp_path, {"range_db": 24}), never)
    assert outcome.status == "refused" and "gain.range_db" in outcome.message


# JUDGEMENT

def test_figures_at_the_input_are_met():
    assert space.input_misses(REQUEST, {"tt": MET}) == []


@pytest.mark.parametrize("name, value", [("range_db", 29.99), ("lin_err_db", 2.01), ("idd_max_ua", 10.01),
                                         ("bw_khz", 19.99)])
def test_figure_just_past_the_input_misses(name, value):
    misses = space.input_misses(REQUEST, {"tt": MET, "ss_cold": {**MET, name: value}})
    assert len(misses) == 1 and misses[0].startswith(f"ss_cold {name}"), misses


def test_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError, match="bw_khz"):
        space.input_misses(REQUEST, {"tt": {k: v for k, v in MET.items() if k != "bw_khz"}})
    with pytest.raises(ValueError, match="range_db"):
        space.input_misses(REQUEST, {"tt": {**MET, "range_db": math.nan}})
    with pytest.raises(ValueError, match="lin_err_db"):
        space.input_misses(REQUEST, {"tt": {**MET, "lin_err_db": "1.2"}})
