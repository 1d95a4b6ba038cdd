import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "studies"))

import line_block_bias as study  # noqa: E402


def copy_file(drains, currents):
    return {"copy.txt": "\n".join(f"{d:.6e} {c:.6e}" for d, c in zip(drains, currents))}


def test_drop_edge_is_the_first_drain_past_one_percent_by_hand():
    drains = np.arange(0.3, 1.2001, 0.005)
    currents = 20e-9 * np.where(drains < 0.9, 1.0, 1.0 - 0.05 * (drains - 0.9) / 0.1)
    # 1% below 20 nA is reached once 0.05 (d - 0.9) / 0.1 exceeds 0.01, past 0.92 V
    edge, start = study.drop_edge(copy_file(drains, currents))
    assert start == pytest.approx(20e-9)
    assert edge == pytest.approx(0.925, abs=1e-9)


def test_a_copy_that_never_falls_fails():
    drains = np.arange(0.3, 1.2001, 0.005)
    with pytest.raises(ValueError, match="never fell"):
        study.drop_edge(copy_file(drains, np.full_like(drains, 20e-9)))


def test_a_garbled_copy_file_fails():
    with pytest.raises(ValueError):
        study.drop_edge({"copy.txt": "0.3 2e-8\n0.305 garbled\n"})


def test_mirror_currents_are_read_per_copy_and_output_with_their_sign_turned():
    text = "\n".join(f"i(vm{n}_{k}) = {-(n + 1) * 1e-9 - k * 1e-12:.6e}" for n in range(2) for k in range(6))
    currents = study.read_mirror(text, 2)
    assert currents[1, 5] == pytest.approx(2.005e-9)
    assert currents[0, 0] == pytest.approx(1e-9)


def test_a_missing_mirror_current_fails():
    text = "\n".join(f"i(vm{n}_{k}) = -1e-9" for n in range(2) for k in range(6) if (n, k) != (1, 3))
    with pytest.raises(ValueError, match="1 mirror currents missing"):
        study.read_mirror(text, 2)


def test_start_up_figures_are_read_and_a_short_printout_fails():
    lines = ["imon_na = -32.47", "supply_ua = 1.649"] + [f"drain{k} = 0.{80 + k}" for k in range(1, 7)]
    figures = study.read_start("\n".join(lines))
    assert figures["imon_na"] == pytest.approx(-32.47) and figures["drains"][5] == pytest.approx(0.86)
    with pytest.raises(ValueError, match="too few"):
        study.read_start("\n".join(lines[:-1]))
    with pytest.raises(ValueError):
        study.read_start("\n".join(lines).replace("1.649", "1.6x9"))


def test_a_garbled_mirror_current_fails():
    text = "\n".join(f"i(vm{n}_{k}) = -1e-9" for n in range(2) for k in range(6)).replace("-1e-9", "-1e-9x", 1)
    with pytest.raises(ValueError, match="garbled"):
        study.read_mirror(text, 2)
