import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "studies"))

import line_leak as study  # noqa: E402


def test_input_currents_are_read_in_input_order():
    text = "\n".join(f"-i(vin{k}) = {k * 1e-10:.3e}" for k in (3, 1, 2))
    assert study.read_inputs(text, 3) == pytest.approx([1e-10, 2e-10, 3e-10])


def test_a_missing_input_current_fails():
    text = "\n".join(f"-i(vin{k}) = 1e-10" for k in (1, 3))
    with pytest.raises(ValueError, match=r"\[1, 3\]"):
        study.read_inputs(text, 3)


def test_a_garbled_input_current_fails():
    with pytest.raises(ValueError, match="garbled"):
        study.read_inputs("-i(vin1) = 1.0e-1x", 1)


def test_each_input_sinks_its_own_output_finger_count():
    rows = study.replica_rows([(1, 7), (7, 2)])
    assert sum(row.startswith("XLK1_") for row in rows) == 1
    assert sum(row.startswith("XLK2_") for row in rows) == 7
    assert all(" lkd vss vss " in row for row in rows if row.startswith("XLK1_") or row.startswith("XLK2_"))


def test_headroom_is_read_per_segment_and_a_missing_one_fails():
    import line_headroom

    text = "room 2 0.120\nroom 1 0.300\n"
    assert line_headroom.read_room(text, 2) == pytest.approx([0.3, 0.12])
    with pytest.raises(ValueError, match=r"\[1\]"):
        line_headroom.read_room("room 1 0.3\n", 2)
    with pytest.raises(ValueError, match="garbled"):
        line_headroom.read_room("room 1 0.3x\n", 1)
