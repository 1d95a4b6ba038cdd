import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from hyadb import corners, emit, headroom, invariants, stability, tables
from hyadb.headroom import LIMIT, starved

CORNERS = tuple(corners.read())


@pytest.fixture(scope="module")
def netlist(design):
    return emit.assembled(design)


@pytest.fixture(scope="module")
def margins(design, netlist):
    """corner -> point -> (margins of every device, supply current in uA), one ngspice run per corner."""
    everything = {}
    for point in design.points:
        everything.update(invariants.roles(netlist, point, design.segment_count)[0])
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {c: pool.submit(headroom.block_margins, netlist, everything, c, stability.corner_points(design, c))
                for c in CORNERS}
        return {c: job.result() for c, job in runs.items()}


def test_every_segment_wins_somewhere_at_every_corner(design):
    for corner in CORNERS:
        assert len(stability.corner_points(design, corner)) == 2 + design.segment_count, corner


# SIZES

def test_every_size_is_on_the_grid_and_legal(netlist):
    assert invariants.size_faults(netlist) == []


LINE = ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L={l} W={w} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "+ sa=0 sb=0 sd=0 mult=1 m=1")


def cell(*lines):
    return "\n".join([".subckt probe a b", *lines, ".ends"])


def test_size_just_inside_every_limit_passes():
    assert invariants.size_faults(cell(LINE.format(l=0.5, w=0.42, nf=1))) == []


@pytest.mark.parametrize("l, w, nf, words", [
    (0.5, 0.425, 1, "is not in the scan"),      # on the grid, between scanned widths
    (0.5, 0.423, 1, "off the grid"),
    (0.502, 0.42, 1, "off the grid"),
    (0.5, 0.415, 1, "below the kit's minimum"),
    (0.145, 0.42, 1, "below the kit's minimum"),
    pytest.param(0.5, 4, 4, "refused by ngspice",  # 1 um fingers at L = 0.5 um, negative Pclm in the default mode
                 marks=pytest.mark.xfail(strict=True, reason="no size is refused under the kit's ngspice start-up")),
    (0.5, 1.26, 3, "is not in the scan"),       # three fingers were never scanned
])
def test_size_past_a_limit_fails(l, w, nf, words):
    faults = invariants.size_faults(cell(LINE.format(l=l, w=w, nf=nf)))
    assert len(faults) == 1 and words in faults[0], faults


def test_size_refused_in_the_scan_fails(tmp_path, monkeypatch):
    scan = (tables.TABLES / "legal_sizes.csv").read_text()
    line = next(row for row in scan.splitlines() if row.startswith("nfet_01v8_lvt,1,4,0.5,"))
    (tmp_path / "legal_sizes.csv").write_text(scan.replace(line, "nfet_01v8_lvt,1,4,0.5,0,tt,Pclm = -0.2 is not positive."))
    scanned = tables.legal
    monkeypatch.setattr(tables, "legal", lambda *size: scanned(*size, tmp_path))
    faults = invariants.size_faults(cell(LINE.format(l=0.5, w=4, nf=4)))
    assert len(faults) == 1 and "refused by ngspice" in faults[0], faults


def test_pfet_below_the_project_length_fails():
    line = LINE.format(l=0.3, w=1, nf=1).replace("nfet_01v8_lvt", "pfet_01v8_lvt")
    assert "below the kit's minimum" in invariants.size_faults(cell(line))[0]


def test_resistor_off_the_grid_fails():
    good = "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=62.365 mult=1 m=1"
    assert invariants.size_faults(cell(good)) == []
    assert invariants.size_faults(cell(good.replace("62.365", "62.367")))


@pytest.mark.parametrize("w, l, faulted", [(1.0, 6.0, False), (6.0, 1.0, False), (0.995, 6.0, True),
                                            (6.0, 0.995, True), (6.002, 6.0, True)])
def test_mim_capacitor_at_and_past_its_limits(w, l, faulted):
    line = f"XC1 a vdd sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g} MF=1 m=1"
    faults = invariants.size_faults(cell(line))
    assert bool(faults) is faulted and (not faults or "MIM capacitor" in faults[0]), faults


def test_unknown_device_fails():
    line = LINE.format(l=0.5, w=1, nf=1).replace("nfet_01v8_lvt", "nokit_nfet")
    assert "not a device of this design" in invariants.size_faults(cell(line))[0]


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(ValueError, match="no readable"):
        invariants.size_faults(cell("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=half W=1 nf=1"))
    with pytest.raises(ValueError, match="outside a subcircuit"):
        invariants.size_faults(LINE.format(l=0.5, w=1, nf=1))
    with pytest.raises(ValueError, match="no kit devices"):
        invariants.size_faults(cell())


# HEADROOM

def test_winning_cell_follows_the_point():
    assert invariants.winning_cell("bottom", 6) == 1
    assert invariants.winning_cell("top", 6) == 6
    assert invariants.winning_cell("segment4", 6) == 4
    for garbled in ("segment7", "segment0", "middle"):
        with pytest.raises(ValueError):
            invariants.winning_cell(garbled, 6)


def test_roles_exempt_losing_cells_and_idle_segments(netlist, design):
    judged, exempt = invariants.roles(netlist, "segment3", design.segment_count)
    assert "xvga.xwta.xm1_3" in judged and "xvga.xseg3.xfa" in judged and "xvga.xseg3.xjb8" in judged
    assert exempt["xvga.xwta.xm1_2"] == "losing WTA cell"
    assert exempt["xvga.xseg4.xfa"] == "idle or passed-over segment"
    assert exempt["xvga.xseg3.xjb1"] == "inner device of a series stack"
    assert exempt["xvga.xbias.xpbd_1"] == "inner device of a series stack" and "xvga.xbias.xpbd_8" in judged
    assert "xvga.xwta.xmo" in judged and "xvga.xbias.xfr" in judged and "xvga.xcore.xmt1" in judged
    assert "xvga.xcomp.xjk3_1a" in judged and exempt["xvga.xcomp.xjk4_1a"] == "sink on a losing WTA input"
    assert exempt["xvga.xcomp.xjk3_1b"] == "inner device of a series stack"
    assert not set(judged) & set(exempt)


MARGIN_MISSES = {}


@pytest.mark.parametrize("corner", [pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=MARGIN_MISSES[c]))
                                    if c in MARGIN_MISSES else c for c in CORNERS])
def test_every_signal_device_keeps_its_margin(margins, netlist, design, corner):
    misses, exempted = {}, set()
    for point, (values, _) in margins[corner].items():
        judged, exempt = invariants.roles(netlist, point, design.segment_count)
        exempted.update(exempt)
        low = starved({path: values[path] for path in judged})
        if low:
            misses[point] = {path: round(values[path], 3) for path in low}
    print(f"{corner}: {len(exempted)} devices exempt by role at some point")
    assert misses == {}


def test_input_pair_margin_at_its_two_worst_points(margins):
    # ff_hot at the bottom of the span and ss_cold at the top
    for corner, point in (("ff_hot", "bottom"), ("ss_cold", "top")):
        values = margins[corner][point][0]
        pair = [values[path] for path in values if re.fullmatch(r"xvga\.xcore\.xmi[pn]\d+", path)]
        assert pair and min(pair) >= LIMIT, (corner, point, min(pair))


def test_starved_winner_fails(design, netlist):
    # a copy with cell 1's pfet follower at 0.42/8 pulls the winner's drain down
    copy = re.sub(r"^(XM2_1 vss in1 vb1 vdd sky130_fd_pr__pfet_01v8_lvt) L=\S+ W=\S+", r"\1 L=8 W=0.42",
                  netlist, flags=re.M)
    assert copy != netlist
    judged, _ = invariants.roles(copy, "bottom", design.segment_count)
    values, _ = headroom.block_margins(copy, judged, "ss_cold", {"bottom": design.points["bottom"]})["bottom"]
    assert "xvga.xwta.xm1_1" in starved(values)


def test_missing_point_in_the_output_fails():
    text = "point = bottom\nsupply_ua = 2.0\n@m.xvga.xwta.xmo.msky130_fd_pr__nfet_01v8_lvt[vds] = 0.6\n"
    devices = {"xvga.xwta.xmo": "n"}
    with pytest.raises(ValueError, match="xvga.xwta.xmo"):
        headroom.parse_points(text, devices, {"bottom": 0.1})
    whole = text + "@m.xvga.xwta.xmo.msky130_fd_pr__nfet_01v8_lvt[vdsat] = 0.1\n"
    assert headroom.parse_points(whole, devices, {"bottom": 0.1})["bottom"] == ({"xvga.xwta.xmo": 0.5}, 2.0)
    with pytest.raises(ValueError, match="top"):
        headroom.parse_points(whole, devices, {"bottom": 0.1, "top": 0.5})


# SUPPLY

@pytest.mark.parametrize("corner", ["ff_cold", "ff_hot"])
def test_supply_at_the_top_is_within_the_design_target(margins, design, corner):
    simulated = margins[corner]["top"][1]
    assert simulated <= design.spec.supply.worst_corner_ua, simulated


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_branch_table_total_against_ngspice(margins, design, corner):
    predicted = sum(design.branches[corner].values()) * 1e6
    simulated = margins[corner]["top"][1]
    assert predicted == pytest.approx(simulated, rel=0.2), (predicted, simulated)


def test_mistyped_model_fails():
    line = LINE.format(l=0.5, w=1, nf=1).replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr_nfet_01v8_lvt")
    with pytest.raises(ValueError, match="names no kit device"):
        invariants.devices(cell(line))


def test_instance_of_a_cell_of_the_netlist_passes():
    text = cell(LINE.format(l=0.5, w=1, nf=1)) + "\n.subckt top a b\nXprobe a b probe\n.ends"
    assert [device.name for device in invariants.devices(text)] == ["XM1"]
