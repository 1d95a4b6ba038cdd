import pytest

from benchrun import ROOT, parse_figures, run_deck

STANDIN = ROOT / "tests/cases/standin"


# WTA BENCH ON ITS STAND-IN

def standin_wta_error(pattern):
    largest = max(pattern)
    output = 1.05 * largest + 0.01 * sum((k + 1) * value for k, value in enumerate(pattern))
    return 100 * (output / largest - 1), output


def test_wta_error_against_hand_calculation():
    figures = run_deck("wta.sp", STANDIN / "vga_wta.spice")
    wide = [300, 150, 60, 30, 15, 10]
    narrow = [30, 20, 12, 8, 5, 3]
    expected = [standin_wta_error(p)[0] for p in (wide, narrow, wide[::-1], narrow[::-1])]
    assert figures["wta_err_pct"] == pytest.approx(expected, abs=0.01)

    # forward wide: 1.05 * 300 + 10.35 = 325.35 nA, so +8.45 %
    assert figures["wta_err_pct"][0] == pytest.approx(8.45, abs=0.01)


def test_handover_error_against_hand_calculation():
    figures = run_deck("wta.sp", STANDIN / "vga_wta.spice")
    alone = [100, 50, 40, 20, 10, 5]
    close = [100, 96, 40, 20, 10, 5]
    expected = []
    for order in (1, -1):
        reference = standin_wta_error(alone[::order])[1]
        tied = standin_wta_error(close[::order])[1]
        expected.append(100 * (tied / reference - 1))
    assert figures["handover_err_pct"] == pytest.approx(expected, abs=0.01)


# SEGMENT BENCH ON ITS STAND-IN

def test_segment_errors_against_hand_calculation():
    figures = run_deck("seg.sp", STANDIN / "vga_seg.spice")
    slope, offset, leak = 1.53, 0.95 * 60, 2.0
    knee = offset - leak / slope
    assert figures["slope_err_pct"][0] == pytest.approx(100 * (slope / 1.5 - 1), abs=0.1)
    assert figures["bp_err_pct"][0] == pytest.approx(100 * (knee / 60 - 1), abs=0.3)
    assert figures["idle_na"][0] == pytest.approx(leak, abs=0.01)


# FIGURE PARSER

def test_parser_keeps_repeated_names_in_order():
    text = "wta_err_pct = 1.5\nnoise\nwta_err_pct = -2e-1\n"
    assert parse_figures(text) == {"wta_err_pct": [1.5, -0.2]}


def test_parser_rejects_garbled_value():
    with pytest.raises(ValueError):
        parse_figures("slope_err_pct = 1.2.3\n")
