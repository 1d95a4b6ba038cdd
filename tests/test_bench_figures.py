import re

import pytest

from hyadb import sizing

from benchrun import ROOT, parse_figures, run_deck

STANDIN = ROOT / "tests/cases/standin"
WINNERS = re.compile(r"^set winners = \( (\S+) (\S+) \)\s*$", re.M)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def standin_wta(folder, body=None):
    """The WTA stand-in with the common node vc as its last port, as in the cell.

    The committed stand-in predates the vc port, so the port is added here
    when it is missing.
    """
    text = body or (STANDIN / "vga_wta.spice").read_text()
    header = re.search(r"^\.subckt vga_wta .*$", text, re.M)
    if header is None:
        raise ValueError("no vga_wta subcircuit in the stand-in")
    if not header.group(0).split()[-1] == "vc":
        text = text.replace(header.group(0), header.group(0) + " vc")
    target = folder / "vga_wta.spice"
    target.write_text(text)
    return target


# WTA BENCH ON ITS STAND-IN

def standin_wta_error(pattern):
    largest = max(pattern)
    output = 1.05 * largest + 0.01 * sum((k + 1) * value for k, value in enumerate(pattern))
    return 100 * (output / largest - 1), output


def test_wta_error_against_hand_calculation(tmp_path):
    figures = run_deck("wta.sp", standin_wta(tmp_path))
    wide = [300, 150, 60, 30, 15, 10]
    narrow = [30, 20, 12, 8, 5, 3]
    expected = [standin_wta_error(p)[0] for p in (wide, narrow, wide[::-1], narrow[::-1])]
    assert figures["wta_err_pct"] == pytest.approx(expected, abs=0.01)

    # forward wide: 1.05 * 300 + 10.35 = 325.35 nA, so +8.45 %
    assert figures["wta_err_pct"][0] == pytest.approx(8.45, abs=0.01)


def test_handover_error_against_hand_calculation(tmp_path):
    figures = run_deck("wta.sp", standin_wta(tmp_path))
    alone = [100, 50, 40, 20, 10, 5]
    close = [100, 96, 40, 20, 10, 5]
    expected = []
    for order in (1, -1):
        reference = standin_wta_error(alone[::order])[1]
        tied = standin_wta_error(close[::order])[1]
        expected.append(100 * (tied / reference - 1))
    assert figures["handover_err_pct"] == pytest.approx(expected, abs=0.01)


def test_single_value_figures_follow_the_first_pattern(tmp_path):
    figures = run_deck("wta.sp", standin_wta(tmp_path))
    assert figures["wta_err_cell1_pct"] == [figures["wta_err_pct"][0]]
    assert figures["handover_err_cell1_pct"] == [figures["handover_err_pct"][0]]


# COPY AT THE ENDS OF THE SPAN

# out sinks the largest input times (1 + 0.1 / V * v(out)) plus 2 nA, so the copy
# error reads the drain voltage and falls with the winner
SLOPED_WTA = """* stand-in with a drain-dependent copy and a fixed excess
.subckt vga_wta vdd vss in1 in2 in3 in4 in5 in6 out ibn ibp vc
V1 in1 vss 0.3
V2 in2 vss 0.3
V3 in3 vss 0.3
V4 in4 vss 0.3
V5 in5 vss 0.3
V6 in6 vss 0.3
RBN ibn vss 1meg
RBP ibp vdd 1meg
RVC vc vss 1meg
BOUT out vss I = max(max(max(i(v1), i(v2)), max(i(v3), i(v4))), max(i(v5), i(v6))) * (1 + 0.1 * v(out)) + 2n
.ends
"""


def test_copy_errors_against_hand_calculation(tmp_path):
    figures = run_deck("wta.sp", standin_wta(tmp_path, SLOPED_WTA))

    # 10% per volt at 0.361 V and 0.229 V, plus 2 nA on 3.83 nA and on 300 nA
    small, large = 3.61 + 100 * 2 / 3.83, 2.29 + 100 * 2 / 300
    assert figures["copy_small_err_pct"] == pytest.approx([small], abs=0.01)
    assert figures["copy_large_err_pct"] == pytest.approx([large], abs=0.01)
    assert figures["copy_spread_pct"] == pytest.approx([small - large], abs=0.01)


# SMALLEST AND LARGEST WINNER

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if match is None:
        raise ValueError(f"garbled number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bench_winners(text=None):
    """Smallest and largest winner of the WTA bench, in A, in that order."""
    text = text if text is not None else (ROOT / "benches/wta.sp").read_text()
    found = WINNERS.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} winner lines in the WTA bench, expected one")
    smallest, largest = (spice_number(value) for value in found[0])
    if not 0 < smallest < largest:
        raise ValueError(f"winners {found[0]} are not a smallest and a larger largest")
    return smallest, largest


def check_bench_winners(smallest, largest, text=None):
    found = bench_winners(text)
    assert found == pytest.approx((smallest, largest), rel=1e-3), (
        f"bench winners {found} against the sizing's {(smallest, largest)}")


def test_bench_winners_match_the_design(design):
    check_bench_winners(*design.exp_range)


def bench_bias(text=None):
    """The WTA bench's tail and cell bias sources, in A."""
    text = text if text is not None else (ROOT / "benches/wta.sp").read_text()
    found = {}
    for name, pattern in (("ibn", r"^IBN vdd ibn (\S+)\s*$"), ("ibp", r"^IBP ibp 0 (\S+)\s*$")):
        values = re.findall(pattern, text, re.M)
        if len(values) != 1:
            raise ValueError(f"{len(values)} {name} sources in the WTA bench, expected one")
        found[name] = spice_number(values[0])
    return found


def test_bench_bias_matches_the_sizing():
    assert bench_bias() == pytest.approx({"ibn": sizing.WTA_TAIL, "ibp": sizing.WTA_CELL}, rel=1e-6)


@pytest.mark.parametrize("text", ["IBN vdd ibn 400n\n", "IBN vdd ibn 400n\nIBP ibp 0 4O0n\n",
                                  "IBN vdd ibn 400n\nIBN vdd ibn 400n\nIBP ibp 0 40n\n"])
def test_bench_bias_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        bench_bias(text)


# SEGMENT OF THE SEGMENT BENCH

SEGMENT_VALUE = re.compile(r"^let (tap_voltage|line_slope|knee|first|last) = (\S+)\s*$", re.M)
SEGMENT_FINGERS = re.compile(r"^let fingers = (\d+) / (\d+)\s*$", re.M)
SEGMENT_CELL = re.compile(r"^XDUT .* (vga_seg(\d+))\s*$", re.M)
SEGMENT_NAMES = {"tap_voltage", "line_slope", "knee", "first", "last"}


def bench_segment(text=None):
    """Segment number, its design values (V and A/V) and its output and diode fingers, from the segment bench."""
    text = text if text is not None else (ROOT / "benches/seg.sp").read_text()
    found = SEGMENT_VALUE.findall(text)
    values = {name: spice_number(value) for name, value in found}
    fingers, cells = SEGMENT_FINGERS.findall(text), SEGMENT_CELL.findall(text)
    if len(found) != len(SEGMENT_NAMES) or set(values) != SEGMENT_NAMES or len(fingers) != 1 or len(cells) != 1:
        raise ValueError("the segment bench must set " + ", ".join(sorted(SEGMENT_NAMES))
                         + " and fingers once and name one vga_segK")
    return int(cells[0][1]), values, tuple(int(n) for n in fingers[0])


def check_bench_segment(design, text=None):
    number, values, fingers = bench_segment(text)
    k = number - 1
    cells = design.segments[k]
    ends = [design.span[0] + bound / design.slope for bound in design.law.breakpoints]
    expected = {"tap_voltage": design.taps[k], "line_slope": design.slope, "knee": design.knee,
                "first": ends[k], "last": ends[k + 1]}
    assert fingers == (cells["out_count"], cells["diode_count"]), (fingers, cells)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-3), (name, values[name], value)


def test_segment_bench_matches_the_design(design):
    check_bench_segment(design)


def test_segment_bench_just_off_fails(design):
    text = (ROOT / "benches/seg.sp").read_text()
    first = re.search(r"^let first = (\S+)$", text, re.M).group(1)
    moved = text.replace(f"let first = {first}", f"let first = {spice_number(first) * 1.002:.6g}")
    with pytest.raises(AssertionError):
        check_bench_segment(design, moved)
    fingers = re.search(r"^let fingers = (\d+) / (\d+)$", text, re.M)
    swapped = text.replace(fingers.group(0), f"let fingers = {fingers.group(2)} / {fingers.group(1)}")
    with pytest.raises(AssertionError):
        check_bench_segment(design, swapped)
    with pytest.raises(ValueError):
        bench_segment(text.replace("let knee =", "let bend ="))


def test_bench_winners_just_off_fail():
    with pytest.raises(AssertionError):
        check_bench_winners(4.01e-9, 300e-9)
    with pytest.raises(AssertionError):
        check_bench_winners(4e-9, 299e-9)


def test_bench_winners_in_either_order():
    with pytest.raises(AssertionError):
        check_bench_winners(300e-9, 4e-9)
    with pytest.raises(ValueError):
        bench_winners("set winners = ( 300n 4n )\n")
    assert bench_winners("set winners = ( 4n 300n )\n") == pytest.approx((4e-9, 300e-9))


@pytest.mark.parametrize("text", ["", "set winners = ( 4n )\n", "set winners = ( 4x 300n )\n",
                                  "set winners = ( 4n 300n )\nset winners = ( 4n 300n )\n"])
def test_garbled_or_missing_winner_line_fails(text):
    with pytest.raises(ValueError):
        bench_winners(text)


# REFERENCE LINE OF THE SEGMENT BENCH

REFERENCE = "vga_line_reference"
REFERENCE_ROW = re.compile(r"^XLINE ((?:\S+ ){7})(\S+)\s*$", re.M)
DUT_ROW = re.compile(r"^XDUT ((?:\S+ ){7})vga_seg\d+\s*$", re.M)


def held_at(text, source):
    found = re.findall(rf"^{source} (\S+) 0 (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} sources {source} in the segment bench, expected one")
    return found[0]


def check_bench_reference(design, text=None):
    """The bench's reference line is the segment's cell with q outputs on its q diode fingers, wired as the segment."""
    from benchrun import SUBCIRCUIT

    from hyadb import emit

    text = text if text is not None else (ROOT / "benches/seg.sp").read_text()
    number, _, _ = bench_segment(text)
    rows, duts = REFERENCE_ROW.findall(text), DUT_ROW.findall(text)
    bodies = [m.group(0) for m in SUBCIRCUIT.finditer(text) if m.group(1) == REFERENCE]
    if len(rows) != 1 or len(duts) != 1 or len(bodies) != 1:
        raise ValueError(f"the segment bench must hold one XDUT, one XLINE and one {REFERENCE}")
    ports, cell = rows[0][0].split(), rows[0][1]
    segment = design.segments[number - 1]
    unit = {**segment, "diode_count": segment["diode_count"], "out_count": segment["diode_count"]}
    expected = emit.render("vga_seg.spice.j2", seg=unit, name=REFERENCE).strip()
    assert cell == REFERENCE, cell
    assert bodies[0].strip() == expected
    line_out, held = held_at(text, "VLINE")
    assert ports[:6] == duts[0].split()[:6], (ports, duts[0])
    assert ports[6] == line_out and ports[6] != duts[0].split()[6], (ports, line_out)
    assert spice_number(held) == pytest.approx(spice_number(held_at(text, "VOUT")[1]), abs=1e-6)


def test_reference_line_matches_the_design(design):
    check_bench_reference(design)


def test_reference_line_just_off_fails(design):
    text = (ROOT / "benches/seg.sp").read_text()
    finger = re.search(r"^XPO1 .*\n(?:\+.*\n)*", text, re.M).group(0)
    with pytest.raises(AssertionError):
        check_bench_reference(design, text.replace(finger, finger + finger.replace("XPO1", "XPO2")))
    row = re.search(r"^XLINE .*$", text, re.M).group(0)
    with pytest.raises(AssertionError):
        check_bench_reference(design, text.replace(row, row.replace(" tap ", " vctrl ")))
    node = held_at(text, "VLINE")[1]
    with pytest.raises(AssertionError):
        check_bench_reference(design, text.replace(f"VLINE line_out 0 {node}", "VLINE line_out 0 0.3"))
    with pytest.raises(ValueError):
        check_bench_reference(design, text.replace(row, ""))


# SEGMENT BENCH ON ITS STAND-INS

def test_segment_errors_against_hand_calculation():
    figures = run_deck("seg.sp", STANDIN / "vga_seg4.spice", standins=[STANDIN / f"{REFERENCE}.spice"])
    _, values, (out_count, diode_count) = bench_segment()
    gain, knee, leak = 1.36 * 367.421e-9, -0.010, 0.5e-9
    line_gain, line_knee, line_leak = 0.8 * 367.421e-9, -0.004, 0.1e-9

    # the straight line through the read points carries each leak, which moves its zero down
    measured_knee, measured_line_knee = knee - leak / gain, line_knee - line_leak / line_gain

    # 1.36 on 8/5 of 0.8 is +6.25%
    assert figures["slope_err_pct"][0] == pytest.approx(
        100 * (gain / (out_count / diode_count * line_gain) - 1), abs=0.05)
    assert figures["knee_err_mv"][0] == pytest.approx(1000 * (measured_knee - measured_line_knee), abs=0.05)
    assert figures["idle_na"][0] == pytest.approx(1e9 * leak, abs=0.001)
    assert figures["line_slope_err_pct"][0] == pytest.approx(100 * (line_gain / values["line_slope"] - 1), abs=0.05)
    assert figures["line_knee_err_mv"][0] == pytest.approx(1000 * (measured_line_knee - values["knee"]), abs=0.05)


def test_standin_missing_from_the_bench_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt vga_line_other vdd vss vctrl tap jbg jlg out\n.ends\n")
    with pytest.raises(ValueError):
        run_deck("seg.sp", STANDIN / "vga_seg4.spice", standins=[other])


# FIGURE PARSER

def test_parser_keeps_repeated_names_in_order():
    text = "wta_err_pct = 1.5\nnoise\nwta_err_pct = -2e-1\n"
    assert parse_figures(text) == {"wta_err_pct": [1.5, -0.2]}


def test_parser_rejects_garbled_value():
    with pytest.raises(ValueError):
        parse_figures("slope_err_pct = 1.2.3\n")


# COPY SPREAD GOAL

def copy_spread_goal(text=None):
    """The (min, max) goal on the WTA copy spread, from the sign-off configuration."""
    import tomllib
    data = tomllib.loads(text if text is not None else (ROOT / "signoff/vga.toml").read_text())
    goals = [g for g in data.get("goal", []) if g.get("figure") == "spec.wta_copy_spread"]
    if len(goals) != 1 or "min" not in goals[0] or "max" not in goals[0]:
        raise ValueError("the copy spread needs one goal with a min and a max")
    return goals[0]["min"], goals[0]["max"]


def test_copy_spread_goal_is_centred_on_what_the_sizing_absorbs(design):
    winners, tails = design.tail_curve
    copies = tails / (sizing.TAIL_UNITS * winners)
    absorbed = 100 * (copies[0] - copies[-1])
    low, high = copy_spread_goal()
    assert (low + high) / 2 == pytest.approx(absorbed, abs=0.1), (low, high, absorbed)


def test_copy_spread_goal_garbled_fails():
    with pytest.raises(ValueError):
        copy_spread_goal('[[goal]]\nfigure = "spec.wta_copy_spread"\nmax = 7.3\n')
    with pytest.raises(ValueError):
        copy_spread_goal("")
