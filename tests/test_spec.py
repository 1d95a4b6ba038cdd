import copy
import subprocess
import sys
import tomllib
import types
from pathlib import Path

import pytest

import hyadb
from hyadb import cli, spec

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "designs" / "vga.toml"
CASES = ROOT / "tests" / "cases" / "spec"

with DEFAULT.open("rb") as file:
    BASE = tomllib.load(file)


DROP = object()


def design(**changes):
    """The default design input with keys replaced, or removed when the value is DROP.

    A nested key is joined by double underscores, as in gain__range_db.
    """
    mapping = copy.deepcopy(BASE)
    for dotted, value in changes.items():
        *tables, key = dotted.split("__")
        table = mapping
        for name in tables:
            table = table[name]
        if value is DROP:
            del table[key]
        else:
            table[key] = value
    return mapping


def dotted_keys(mapping, prefix=""):
    for key, value in mapping.items():
        name = prefix + key
        yield name
        if isinstance(value, dict):
            yield from dotted_keys(value, name + ".")


def rejected(mapping, *words):
    with pytest.raises(ValueError) as error:
        spec.parse(mapping, "case.toml")
    for word in words:
        assert word in str(error.value), str(error.value)
    return str(error.value)


# DEFAULT DESIGN INPUT

def test_default_loads():
    request = spec.load(DEFAULT)
    assert request.source == str(DEFAULT)
    assert request.gain.range_db == 30
    assert request.gain.segments == 6 and not request.gain.auto_segments
    assert request.gain.lin_err_db == 2
    assert request.gain.lin_err_split == spec.ErrorSplit(0.5, 0.3, 0.3, 0.9)
    assert request.gain.generator_range_db == 40
    assert request.supply == spec.Supply(1.2, 10, 8.5)
    assert request.output == spec.Output(2, 0.70, 20)
    assert request.area.limit_um2 == 40000
    assert request.area.split == spec.AreaSplit(12000, 4500, 19000, 4500)


def test_default_split_meets_its_limits():
    request = spec.load(DEFAULT)
    assert request.gain.lin_err_split.total_db == pytest.approx(2)
    assert request.area.split.total_um2 == 40000
    assert request.gain.ripple_db <= request.gain.lin_err_split.ripple_db


def test_spec_is_frozen():
    request = spec.load(DEFAULT)
    with pytest.raises(AttributeError):
        request.gain.range_db = 40


# MISSING, UNKNOWN AND WRONG TYPES

@pytest.mark.parametrize("key", list(dotted_keys(BASE)))
def test_missing_key_is_named(key):
    rejected(design(**{key.replace(".", "__"): DROP}), key, "missing")


@pytest.mark.parametrize("key, value", [
    ("extra", {"a": 1}),
    ("gain__range_dB", 30),
    ("gain__lin_err_split__ripple", 0.5),
    ("area__split__top_um2", 10),
])
def test_unknown_key_is_named(key, value):
    rejected(design(**{key: value}), key.replace("__", "."), "not a known key")


@pytest.mark.parametrize("key, value", [
    ("gain__range_db", True),
    ("gain__range_db", "30"),
    ("gain__segments", 6.0),
    ("gain__segments", "six"),
    ("gain__segments", True),
    ("gain__lin_err_split__mismatch_db", [0.9]),
    ("supply__vdd_v", "1.2"),
    ("output__load_pf", False),
    ("area__split__wta_um2", None),
    ("gain", 30),
    ("gain__lin_err_split", 2),
    ("area__split", [16000, 8000]),
])
def test_wrong_type_is_named(key, value):
    rejected(design(**{key: value}), key.replace("__", "."))


def test_top_level_must_be_a_table():
    rejected([BASE], "must be a table")


@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan")])
@pytest.mark.parametrize("key", ["gain__range_db", "supply__budget_ua", "area__split__core_um2"])
def test_not_finite_is_named(key, value):
    rejected(design(**{key: value}), key.replace("__", "."), "finite")


# RANGES

# Each edge has a value just past it and one just inside, with the other keys
# moved only as far as the edge needs to stay feasible. The design space's
# edges (hyadb.spec.SPACE) come first.
EDGES = [
    ("gain__range_db", 24.99, 25, {}),
    ("gain__range_db", 33.01, 33, {}),
    ("gain__segments", 4, 5, {}),
    ("gain__segments", 8, 7, {}),
    ("gain__lin_err_db", 1.49, 1.5, {"gain__lin_err_split__mismatch_db": 0.39}),
    ("gain__lin_err_db", 3.01, 3, {}),
    ("supply__vdd_v", 1.19, 1.2, {}),
    ("supply__vdd_v", 1.21, 1.2, {}),
    ("supply__budget_ua", 0.99, 1, {"supply__worst_corner_ua": 0.85}),
    ("supply__budget_ua", 100.01, 100, {}),
    ("supply__worst_corner_ua", 0, 0.001, {}),
    ("supply__worst_corner_ua", 10.01, 10, {}),
    ("output__load_pf", 0.99, 1, {}),
    ("output__load_pf", 2.01, 2, {}),
    ("output__common_mode_v", 0.699, 0.7, {}),
    ("output__common_mode_v", 0.701, 0.7, {}),
    ("output__bandwidth_min_khz", 9.99, 10, {}),
    ("output__bandwidth_min_khz", 20.01, 20, {}),
    ("gain__lin_err_split__compression_db", -0.01, 0, {}),
    ("gain__lin_err_split__corner_copy_db", -0.01, 0, {}),
    ("gain__lin_err_split__mismatch_db", -0.01, 0, {}),
    ("area__split__core_um2", -1, 0, {}),
    ("area__split__bias_um2", -1, 0, {}),
    ("area__split__segments_um2", -1, 0, {}),
    ("area__split__wta_um2", -1, 0, {}),
    ("area__limit_um2", 0, 1, {"area__split": dict.fromkeys(BASE["area"]["split"], 0)}),
]


@pytest.mark.parametrize("key, bound, low, high", [
    (key, bound, round(bound.least - 0.01, 3), round(bound.most + 0.01, 3)) for key, bound in spec.SPACE.items()])
def test_refusal_outside_the_space_gives_its_reason(key, bound, low, high):
    for value, reason in ((low, bound.low), (high, bound.high)):
        if key == "gain.segments":
            value = int(bound.least - 1 if value < bound.least else bound.most + 1)
        others = {"gain__lin_err_split__mismatch_db": 0.3} if key == "gain.lin_err_db" and value < bound.least else {}
        message = rejected(design(**others, **{key.replace(".", "__"): value}), key, "outside the design space")
        assert reason in message


@pytest.mark.parametrize("key, outside, inside, others", EDGES)
def test_value_past_its_range_is_named(key, outside, inside, others):
    rejected(design(**others, **{key: outside}), key.replace("__", "."), str(outside))


@pytest.mark.parametrize("key, outside, inside, others", EDGES)
def test_value_just_inside_its_range_is_taken(key, outside, inside, others):
    request = spec.parse(design(**others, **{key: inside}), "case.toml")
    group, *rest = key.split("__")
    value = getattr(request, group)
    for name in rest:
        value = getattr(value, name)
    assert value == inside


def test_negative_ripple_term_is_a_range_error():
    # zero is not inside, because no segment count gives a ripple of 0 dB
    rejected(design(gain__lin_err_split__ripple_db=-0.01), "gain.lin_err_split.ripple_db", "at least 0")


def test_vdd_names_the_tables():
    rejected(design(supply__vdd_v=1.8), "supply.vdd_v", "tables")


# SPLIT SUMS

def test_error_split_just_past_its_limit():
    rejected(design(gain__lin_err_split__mismatch_db=0.91), "gain.lin_err_split", "gain.lin_err_db")
    rejected(design(gain__lin_err_db=1.99), "gain.lin_err_split", "gain.lin_err_db")
    request = spec.parse(design(gain__lin_err_split__mismatch_db=0.89), "case.toml")
    assert request.gain.lin_err_split.total_db == pytest.approx(1.99)


def test_area_split_just_past_its_limit():
    rejected(design(area__split__core_um2=12001), "area.split", "area.limit_um2")
    rejected(design(area__limit_um2=39999), "area.split", "area.limit_um2")
    request = spec.parse(design(area__split__core_um2=11999), "case.toml")
    assert request.area.split.total_um2 == 39999


def test_design_target_just_past_the_budget():
    rejected(design(supply__budget_ua=8.4), "supply.worst_corner_ua", "supply.budget_ua")
    assert spec.parse(design(supply__budget_ua=8.5), "case.toml").supply.worst_corner_ua == 8.5


# SEGMENT COUNT

def test_auto_picks_five_for_the_default():
    # Equation 2.14 of the thesis "A CMOS Automatic Gain Control design based on
    # Piece-wise Linear circuits", section 2.2, over the 40 dB generator, with
    # b = 40 ln(10) / (20 N):
    #   N = 4, b = 1.1513, e^b = 3.1623, 20 log10(2.1623 / 1.1513) - 8.6859 (1 - 1.1513 / 2.1623)
    #          = 5.4745 - 4.0611 = 1.413 dB, halved 0.707 dB, above the 0.5 dB ripple term
    #   N = 5, b = 0.9210, e^b = 2.5119, 20 log10(1.5119 / 0.9210) - 8.6859 (1 - 0.9210 / 1.5119)
    #          = 4.3049 - 3.3945 = 0.910 dB, halved 0.455 dB, within it
    request = spec.parse(design(gain__segments="auto"), "case.toml")
    assert request.gain.segments == 5
    assert request.gain.auto_segments
    assert request.gain.ripple_db == pytest.approx(0.455, abs=5e-4)
    assert spec.ripple_db(30, 4) == pytest.approx(0.707, abs=5e-4)


@pytest.mark.parametrize("ripple, segments", [(0.5, 5), (0.44, 6), (0.3, 7)])
def test_auto_picks_the_smallest_count_that_fits(ripple, segments):
    request = spec.parse(design(gain__segments="auto", gain__lin_err_db=3, gain__lin_err_split__ripple_db=ripple),
                         "case.toml")
    assert request.gain.segments == segments
    assert spec.ripple_db(30, segments) <= ripple < spec.ripple_db(30, segments - 1)


def test_auto_at_the_edge_of_a_count():
    edge = spec.ripple_db(30, 5)
    at = spec.parse(design(gain__segments="auto", gain__lin_err_split__ripple_db=edge), "case.toml")
    below = spec.parse(design(gain__segments="auto", gain__lin_err_split__ripple_db=edge * (1 - 1e-9)),
                       "case.toml")
    assert (at.gain.segments, below.gain.segments) == (5, 6)


def test_auto_takes_the_fewest_of_the_space_for_a_loose_ripple_term():
    # four segments would meet 0.8 dB over a 40 dB generator (0.707 dB), but the space starts at five
    request = spec.parse(design(gain__segments="auto", gain__lin_err_db=3, gain__lin_err_split__ripple_db=0.8),
                         "case.toml")
    assert request.gain.segments == 5
    assert spec.auto_choice(request.gain) == ('gain.segments = "auto" takes 5, the fewest from 5 to 7 whose ripple '
                                              'of 0.455 dB meets gain.lin_err_split.ripple_db of 0.8 dB')


def test_auto_follows_the_range():
    small = spec.parse(design(gain__segments="auto", gain__range_db=25), "case.toml")
    large = spec.parse(design(gain__segments="auto", gain__range_db=33), "case.toml")
    assert (small.gain.segments, large.gain.segments) == (5, 6)


def test_auto_that_no_count_meets_names_the_ripple_term():
    message = rejected(design(gain__segments="auto", gain__range_db=33, gain__lin_err_split__ripple_db=0.2),
                       "gain.lin_err_split.ripple_db", "cannot be met")
    assert "7 segments" in message


def test_fixed_count_past_the_ripple_term_names_it():
    # five segments over a 43 dB generator give 0.525 dB, six 0.366 dB
    rejected(design(gain__range_db=33, gain__segments=5), "gain.lin_err_split.ripple_db", "cannot be met",
             "5 segments")
    assert spec.parse(design(gain__range_db=33, gain__segments=6), "case.toml").gain.segments == 6


def test_zero_ripple_term_cannot_be_met():
    rejected(design(gain__lin_err_split__ripple_db=0), "gain.lin_err_split.ripple_db", "cannot be met")


# WHOLE FILES

@pytest.mark.parametrize("name, words", [
    ("garbled.toml", ["garbled.toml", "not valid TOML"]),
    ("latin1.toml", ["latin1.toml", "not valid TOML"]),
    ("empty.toml", ["empty.toml", "gain", "missing"]),
    ("unknown_key.toml", ["output.bandwith_min_khz", "not a known key"]),
    ("bool_range.toml", ["gain.range_db", "must be a number, got true"]),
    ("nan_error.toml", ["gain.lin_err_db", "finite"]),
    ("two_segments.toml", ["gain.segments", "outside the design space"]),
])
def test_bad_file_is_rejected(name, words):
    with pytest.raises(ValueError) as error:
        spec.load(CASES / name)
    for word in words:
        assert word in str(error.value)


def test_missing_file_is_named():
    with pytest.raises(ValueError, match="nofile.toml"):
        spec.load(CASES / "nofile.toml")


# COMMAND

def test_default_root_holds_the_designs():
    assert (cli.ROOT / "designs" / "vga.toml").is_file()


@pytest.mark.parametrize("name, word", [
    ("garbled.toml", "garbled.toml"),
    ("unknown_key.toml", "output.bandwith_min_khz"),
    ("two_segments.toml", "gain.segments"),
    ("nofile.toml", "nofile.toml"),
])
def test_size_rejects_with_exit_two(name, word, capsys):
    assert cli.main(["size", str(CASES / name)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert word in output.err


def test_size_rejects_as_a_module():
    result = subprocess.run([sys.executable, "-m", "hyadb.cli", "size", str(CASES / "bool_range.toml")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2, result.stderr
    assert "gain.range_db" in result.stderr
    assert result.stdout == ""


def test_command_is_required(capsys):
    with pytest.raises(SystemExit) as leave:
        cli.main([])
    assert leave.value.code == 2


@pytest.mark.parametrize("out", [None, "elsewhere"])
def test_size_hands_the_spec_on(out, tmp_path, monkeypatch, capsys):
    # stand-ins for the sizing and the emitters, which this test does not judge
    calls = {}

    def size(request):
        calls["spec"] = request
        return "design"

    def write(design, root):
        calls["write"] = (design, root)
        return [Path(root) / "netlist/schematic/vga.spice", Path(root) / "layout/params.tcl"]

    sizing = types.SimpleNamespace(size=size)
    views = types.SimpleNamespace(write=write)
    for name, module in (("sizing", sizing), ("views", views)):
        monkeypatch.setitem(sys.modules, f"hyadb.{name}", module)
        monkeypatch.setattr(hyadb, name, module, raising=False)

    root = cli.ROOT if out is None else tmp_path / out
    argv = ["size", str(DEFAULT)] + ([] if out is None else ["--out", str(root)])
    assert cli.main(argv) == 0

    assert calls["spec"] == spec.load(DEFAULT)
    assert calls["write"] == ("design", root)
    assert capsys.readouterr().out.splitlines() == [
        f"wrote {root / 'netlist/schematic/vga.spice'}",
        f"wrote {root / 'layout/params.tcl'}",
    ]
