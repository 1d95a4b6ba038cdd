import tomllib

import numpy as np
import pytest

from benchrun import ROOT
from hyadb import pwl, sizing

LIMITS = ROOT / "signoff/vga.limits.toml"
MARGIN_DB = 1.0


def lin_err_limit(path=LIMITS):
    rows = [row for row in tomllib.loads(path.read_text())["spec"] if row["name"] == "lin_err"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path}: no single lin_err row with a max")
    return float(rows[0]["max"])


def halved_bottom_error(design, corner="tt"):
    """Predicted lin_err in dB with the bottom slope halved and its offset kept ahead of the slope mirror.

    The core's predicted gain carries the ratio of the faulted generator to the
    sized one, because the tail follows the winner at the bottom of the span.
    """
    gates, gains = sizing.predicted_gain(design, corner)
    inputs = np.interp(gates, *design.control_curve)
    law = design.law
    halved = np.array(law.slopes, dtype=float)
    halved[0] /= 2
    shift = 20 * np.log10(pwl.transfer(inputs, halved, law.offsets) / pwl.transfer(inputs, law.slopes, law.offsets))
    return pwl.deviation_db(gates, gains + shift)


def test_halved_bottom_slope_clears_the_row_by_a_margin(design):
    limit = lin_err_limit()
    faulted = halved_bottom_error(design)
    assert faulted >= limit + MARGIN_DB, f"{faulted:.2f} dB against {limit:g} dB + {MARGIN_DB:g} dB"

    # from the breakpoints alone, in I_IN, the same fault is within a few tenths
    alone = pwl.halved_slope_deviation(design.law.breakpoints, design.law.slopes, design.law.offsets)[0]
    assert alone == pytest.approx(faulted, abs=0.5)


def test_halving_a_middle_segment_costs_less_than_the_bottom(design):
    figures = pwl.halved_slope_deviation(design.law.breakpoints, design.law.slopes, design.law.offsets)
    assert figures[0] == max(figures)


def test_limit_reader_refuses_a_missing_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain_range"\nfigure = "dc.range_db"\nmin = 30\n')
    with pytest.raises(ValueError, match="no single lin_err row"):
        lin_err_limit(path)


def test_limit_reader_refuses_a_row_without_max(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "lin_err"\nfigure = "dc.lin_err_db"\nmin = 2\n')
    with pytest.raises(ValueError, match="no single lin_err row"):
        lin_err_limit(path)
