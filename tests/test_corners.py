import tomllib

import pytest

from hyadb import corners

FF_HOT = 'name = "ff_hot"\nprocess = "ff"\nvdd = 1.2\ntemp = 85\nres = "low"\ncap = "low"\n'


def garbled(tmp_path, old, new):
    text = corners.LIMITS.read_text()
    assert old in text, old
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def refused(path, *words):
    with pytest.raises(ValueError) as error:
        corners.read(path)
    for word in words:
        assert word in str(error.value), str(error.value)


# THE LOCKED LIST

def test_the_locked_list_is_read_as_written():
    with open(corners.LIMITS, "rb") as file:
        entries = tomllib.load(file)["corner"]
    found = corners.read()
    assert list(found) == [entry["name"] for entry in entries]
    for entry in entries:
        corner = found[entry["name"]]
        assert (corner.process, corner.temperature, corner.vdd) == (entry["process"], entry["temp"], entry["vdd"])
        assert (corner.res, corner.cap) == (entry.get("res", "nominal"), entry.get("cap", "nominal"))


def test_the_locked_list_holds_the_seven_corners():
    found = corners.read()
    assert list(found) == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert found["tt"] == corners.Corner("tt", "tt", 27.0, 1.2, "nominal", "nominal")
    assert found["ss_cold"] == corners.Corner("ss_cold", "ss", -20.0, 1.2, "high", "high")
    assert found["ff_hot"] == corners.Corner("ff_hot", "ff", 85.0, 1.2, "low", "low")


# MISSING AND GARBLED ENTRIES

@pytest.mark.parametrize("key", ["process", "vdd", "temp"])
def test_a_missing_key_fails_and_names_the_corner(tmp_path, key):
    line = next(line for line in FF_HOT.splitlines() if line.startswith(f"{key} ="))
    path = garbled(tmp_path, FF_HOT, FF_HOT.replace(line + "\n", ""))
    refused(path, f"corner 7 has no {key}", '"ff_hot"')


def test_a_missing_name_fails_and_names_the_entry(tmp_path):
    refused(garbled(tmp_path, FF_HOT, FF_HOT.replace('name = "ff_hot"\n', "")), "corner 7 has no name")


@pytest.mark.parametrize("old, new, words", [
    ("temp = 85", 'temp = "hot"', ("'ff_hot'", "temp must be a number", "'hot'")),
    ("vdd = 1.2", "vdd = true", ("'ff_hot'", "vdd must be a number")),
    ("vdd = 1.2", "vdd = nan", ("'ff_hot'", "vdd must be a number")),
    ("vdd = 1.2", "vdd = 0", ("'ff_hot'", "not positive")),
    ("temp = 85", "temp = -300", ("'ff_hot'", "below absolute zero")),
    ('res = "low"', 'res = "slow"', ("'ff_hot'", "res 'slow' is not a passive corner")),
    ('cap = "low"', "cap = 1", ("'ff_hot'", "cap 1 is not a passive corner")),
    ('name = "ff_hot"', 'name = "ff hot"', ("corner 7", "'ff hot'")),
    ('name = "ff_hot"', 'name = "ff_cold"', ("'ff_cold' is given twice",)),
    ('cap = "low"', 'cap = "low"\ntemperature = 85', ("'ff_hot'", "'temperature'", "not a corner key")),
])
def test_a_garbled_value_fails_and_names_the_corner(tmp_path, old, new, words):
    refused(garbled(tmp_path, FF_HOT, FF_HOT.replace(old, new)), *words)


def test_an_unknown_process_fails(tmp_path):
    path = garbled(tmp_path, FF_HOT, FF_HOT.replace('process = "ff"', 'process = "nokit"'))
    refused(path, "'ff_hot'", "process 'nokit' is not a process corner")


# THE FILE

def test_a_missing_file_fails(tmp_path):
    refused(tmp_path / "nothing.toml", "cannot read", "nothing.toml")


def test_a_file_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    refused(path, "not valid TOML")


@pytest.mark.parametrize("text, words", [
    ('kind = "analog"\n', ("lists no corner",)),
    ('corner = "tt"\n', ("list of tables",)),
    ('corner = ["tt"]\n', ("corner 1 is not a table",)),
])
def test_a_file_without_a_corner_list_fails(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    refused(path, *words)


def test_known_corners_hold_the_specification_and_the_crossings():
    found = corners.known()
    assert set(found) == set(corners.read()) | set(corners.CROSSINGS)
    assert found["ss_fastrc_cold"].res == "low" and found["ss_cold"].res == "high"
