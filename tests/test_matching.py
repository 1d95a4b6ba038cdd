import math

import pytest

from hyadb import matching, tables
from hyadb.matching import OutOfTable, first_point_sigma_db, pair_sigma_pct, ratio_sigma_pct

PFET = "pfet_01v8_lvt"


# AGAINST SAMPLED PAIRS

def test_pfet_pair_against_forty_sampled_pairs():
    predicted = pair_sigma_pct(PFET, 1, 8, 100e-9)
    sampled = matching.sampled_pair_sigma_pct(PFET, 1, 8, 100e-9, vds=0.6)
    assert sampled == pytest.approx(predicted, rel=0.25), (sampled, predicted)


# HAND CALCULATION

def test_pfet_pair_against_hand_calculation():
    # gm/I_D 9.10 /V at 100 nA per um and V_SD 0.6 V, A_VT 10.60 mV um, both at L = 8 um
    hand = 100 * 9.10 * 10.60e-3 * math.sqrt(2) / math.sqrt(8)
    assert pair_sigma_pct(PFET, 1, 8, 100e-9) == pytest.approx(hand, rel=0.01)


def test_ratio_against_pair_scaling():
    pair = pair_sigma_pct(PFET, 1, 8, 50e-9)
    assert ratio_sigma_pct(PFET, 1, 8, 50e-9, 3, 2) == pytest.approx(pair * math.sqrt((1 / 3 + 1 / 2) / 2))
    assert ratio_sigma_pct(PFET, 1, 8, 50e-9, 2, 3) == pytest.approx(ratio_sigma_pct(PFET, 1, 8, 50e-9, 3, 2))


def test_first_point_against_hand_calculation():
    # 7.5% knee sigma at I_IN / (I_IN - X0) = 3.6 is a 27% lift
    assert first_point_sigma_db(7.5, 3.6, 2.6) == pytest.approx(20 * math.log10(1.27), rel=1e-6)
    assert first_point_sigma_db(2.0, 1.0, 0.0) == pytest.approx(20 * math.log10(1.02), rel=1e-6)


# SERIES DEVICES

def test_long_device_read_as_stack_of_longest_tables():
    stacked = pair_sigma_pct(PFET, 1, 16, 50e-9)
    single = pair_sigma_pct(PFET, 1, 8, 100e-9)
    assert stacked == pytest.approx(single / math.sqrt(2), rel=1e-6)


def test_just_past_longest_table_uses_the_stack():
    assert matching.tabled_length(PFET, 8.0) == (8.0, 1.0)
    length, scale = matching.tabled_length(PFET, 8.005)
    assert length == 8.0 and scale == pytest.approx(8.005 / 8)


# LIMITS

def test_current_just_past_top_of_table_fails():
    table = tables.load(PFET, 8.0, "tt")
    top = table("id_per_um", table.axes[2][-1], 0.6)
    assert pair_sigma_pct(PFET, 1, 8, 0.99 * top) > 0
    with pytest.raises(OutOfTable):
        pair_sigma_pct(PFET, 1, 8, 1.01 * top)


def test_long_device_past_top_of_table_fails():
    with pytest.raises(OutOfTable):
        pair_sigma_pct(PFET, 1, 20, 1e-6)


def test_drain_voltage_past_table_fails():
    with pytest.raises(OutOfTable):
        pair_sigma_pct(PFET, 1, 8, 100e-9, vds=1.25)


def test_length_between_tables_fails():
    with pytest.raises(OutOfTable):
        pair_sigma_pct(PFET, 1, 3, 100e-9)


def test_knee_just_below_first_point_passes_and_at_it_fails():
    assert first_point_sigma_db(1.0, 100e-9, 99e-9) == pytest.approx(20 * math.log10(2))
    with pytest.raises(ValueError):
        first_point_sigma_db(1.0, 100e-9, 100e-9)
    with pytest.raises(ValueError):
        first_point_sigma_db(1.0, 100e-9, -1e-9)


# GARBLED INPUT

@pytest.mark.parametrize("width, length, current", [
    ("wide", 8, 100e-9), (1, None, 100e-9), (1, 8, -100e-9), (1, 8, math.nan), (0, 8, 100e-9)])
def test_garbled_size_or_current_fails(width, length, current):
    with pytest.raises(ValueError):
        pair_sigma_pct(PFET, width, length, current)


def test_unknown_device_fails():
    with pytest.raises(OutOfTable):
        pair_sigma_pct("nokit", 1, 8, 100e-9)


@pytest.mark.parametrize("fingers", [0, 1.5, "2", True])
def test_garbled_finger_count_fails(fingers):
    with pytest.raises(ValueError):
        ratio_sigma_pct(PFET, 1, 8, 50e-9, fingers, 2)


def test_garbled_first_point_fails():
    with pytest.raises(ValueError):
        first_point_sigma_db(None, 100e-9, 50e-9)
    with pytest.raises(ValueError):
        first_point_sigma_db(1.0, "high", 50e-9)


def test_missing_or_dead_copy_in_printout_fails():
    printout = "\n".join(f"i(vm{n}) = 1.0e-07" for n in range(39))
    with pytest.raises(ValueError, match="vm39"):
        matching.copy_errors(PFET, printout, 100e-9)
    with pytest.raises(ValueError, match="no current"):
        matching.copy_errors(PFET, printout + "\ni(vm39) = -1.0e-07", 100e-9)


def test_copy_sign_follows_polarity():
    printout = "i(vm0) = -1.1e-07\ni(vm1) = -0.9e-07\n"
    errors = matching.copy_errors("nfet_01v8_lvt", printout, 100e-9, samples=2)
    assert errors == pytest.approx([0.1, -0.1])
    with pytest.raises(ValueError):
        matching.copy_errors(PFET, printout, 100e-9, samples=2)
