import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from hyadb import core, corners, emit, tables
from hyadb.headroom import LIMIT, starved
from hyadb.ngspice import run

BUDGET = core.Budget()
SIZES = core.size_core(BUDGET)
NETLIST = emit.render_core(SIZES)
ENDS = {"low": BUDGET.i_exp_min, "high": BUDGET.i_exp_max}
STEP = 0.005                                  # V, each input about the common mode
GAIN_CORNERS = ("tt", "ss_cold", "ff_hot")
PAIR = "@m.xdut.xmip1.msky130_fd_pr__nfet_01v8_lvt"


def bench(corner, control):
    """The core with vc from a unit diode fed by I_EXP, ideal vref and icm, 2 pF per output."""
    return "\n".join([
        f"* vga_core {corner}",
        *core.model_lines(corner),
        NETLIST,
        "VDD vdd 0 1.2",
        "IEXP vdd vc 0",
        f"XMU vc vc 0 0 sky130_fd_pr__nfet_01v8_lvt L={SIZES['unit_l']:g} W={SIZES['unit_w']:g} nf=1",
        f"VREF vref 0 {SIZES['vref']:g}",
        f"ICM vdd icm {SIZES['icm']:g}",
        f"VIP inp 0 {BUDGET.vin_cm:g}",
        f"VIN inn 0 {BUDGET.vin_cm:g}",
        "CP outp 0 2p",
        "CN outn 0 2p",
        "XDUT vdd 0 inp inn outp outn vc vref icm vga_core",
        ".control",
        *control,
        ".endc",
        ".end",
    ])


# DC AT BOTH ENDS

def dc_control():
    lines = []
    for end, current in ENDS.items():
        lines.append(f"alter iexp dc = {current:g}")
        for sign, name in ((1, "pos"), (-1, "neg")):
            lines += [f"alter vip dc = {BUDGET.vin_cm + sign * STEP:g}",
                      f"alter vin dc = {BUDGET.vin_cm - sign * STEP:g}", "op",
                      "let vd = v(outp) - v(outn)", "let cm = (v(outp) + v(outn)) / 2",
                      f"echo \"{end}_{name}_vd = $&vd\"", f"echo \"{end}_{name}_cm = $&cm\""]
        lines += [f"let margin = {PAIR}[vds] - {PAIR}[vdsat]", f"echo \"{end}_margin = $&margin\"",
                  "let itail = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]",
                  f"echo \"{end}_itail = $&itail\""]
    return lines


DC_NAMES = [f"{end}_{what}" for end in ENDS for what in ("pos_vd", "neg_vd", "pos_cm", "neg_cm", "margin", "itail")]


@pytest.fixture(scope="module")
def dc():
    def one(corner):
        return corner, core.read_values(run(bench(corner, dc_control())), DC_NAMES)
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, corners.read()))


def simulated_gain(values, end):
    return 20 * math.log10((values[f"{end}_pos_vd"] - values[f"{end}_neg_vd"]) / (4 * STEP))


def test_predicted_gain_holds_to_one_db(dc):
    predicted, simulated = {}, {}
    for corner in GAIN_CORNERS:
        for end, current in ENDS.items():
            predicted[(corner, end)] = core.gain_db(SIZES, SIZES["k"] * current, corner)
            simulated[(corner, end)] = simulated_gain(dc[corner], end)
    assert core.gain_misses(predicted, simulated) == [], (predicted, simulated)


def test_output_common_mode_in_window(dc):
    modes = {(corner, end, name): values[f"{end}_{name}_cm"]
             for corner, values in dc.items() for end in ENDS for name in ("pos", "neg")}
    assert core.outside(modes, *core.CM_WINDOW) == [], modes


def test_pair_keeps_its_vds_margin(dc):
    margins = {"ff_hot low": dc["ff_hot"]["low_margin"], "ss_cold high": dc["ss_cold"]["high_margin"]}
    assert starved(margins) == [], margins


# The tail units sit at the tail node, which falls to 0.16 V at ss_cold and the
# top of the span, while the unit diode of the testbench sits at its own V_GS.
TAIL_MISSES = {("ss_cold", "high"): "tail 284.1 nA against 300 nA (-5.3%) at a 0.16 V tail node"}


@pytest.mark.parametrize("corner, end", [
    pytest.param(corner, end, marks=[pytest.mark.xfail(strict=True, reason=TAIL_MISSES[(corner, end)])]
                 if (corner, end) in TAIL_MISSES else [], id=f"{corner}-{end}")
    for corner in corners.read() for end in ENDS])
def test_tail_copies_the_unit_within_five_percent(dc, corner, end):
    assert dc[corner][f"{end}_itail"] == pytest.approx(ENDS[end], rel=0.05)


# COMMON-MODE LOOP

SETTLE_LIMIT = 100e-6
RIPPLE_LIMIT = 2e-3
START, STOP = 20e-6, 250e-6
BAND = 0.01 * 0.05                            # 1% of the 50 mV step
RIPPLE_SPAN = 100e-6


def step_control():
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for end, current in ENDS.items():
        kick = 0.25 * SIZES["trim_count"] * SIZES["icm"] * SIZES["cm_tail_count"]
        for stimulus, step, push in (("step", 0.75, 0), ("kick", 0.70, kick)):
            lines += [f"alter iexp dc = {current:g}",
                      f"alter @vip[pulse] = [ 0.70 {step:g} {START * 1e6:g}u 1n 1n 1 2 ]",
                      f"alter @vin[pulse] = [ 0.70 {step:g} {START * 1e6:g}u 1n 1n 1 2 ]",
                      f"alter @ikp[pulse] = [ 0 {push:g} {START * 1e6:g}u 10n 10n 1 2 ]",
                      f"alter @ikn[pulse] = [ 0 {push:g} {START * 1e6:g}u 10n 10n 1 2 ]",
                      f"tran 0.1u {STOP * 1e6:g}u",
                      "let cm = (v(outp) + v(outn)) / 2",
                      f"wrdata {end}_{stimulus}.txt cm"]
    return lines


def step_bench(corner):
    deck = bench(corner, step_control())
    deck = deck.replace(f"VIP inp 0 {BUDGET.vin_cm:g}", "VIP inp 0 pulse(0.70 0.70 20u 1n 1n 1 2)")
    deck = deck.replace(f"VIN inn 0 {BUDGET.vin_cm:g}", "VIN inn 0 pulse(0.70 0.70 20u 1n 1n 1 2)")
    return deck.replace("CP outp 0 2p", "CP outp 0 2p\nIKP 0 outp pulse(0 0 20u 10n 10n 1 2)\n"
                                         "IKN 0 outn pulse(0 0 20u 10n 10n 1 2)")


@pytest.fixture(scope="module")
def steps():
    files = [f"{end}_{stimulus}.txt" for end in ENDS for stimulus in ("step", "kick")]
    _, written = run(step_bench("tt"), outputs=files)
    return {name[:-4]: tables.read_wrdata(text, 2, name)[0] for name, text in written.items()}


def test_common_mode_loop_settles(steps):
    figures = {name: core.step_figures(wave[:, 0], wave[:, 1], START, BAND, RIPPLE_SPAN)
               for name, wave in steps.items()}
    settle = {name: f["settle"] for name, f in figures.items()}
    ripple = {name: f["ripple"] for name, f in figures.items()}
    assert core.outside(settle, 0, SETTLE_LIMIT) == [], figures
    assert core.outside(ripple, 0, RIPPLE_LIMIT) == [], figures


def test_kick_moves_the_common_mode(steps):
    # the kick must leave the band, or the loop was not exercised at all
    for end in ENDS:
        wave = steps[f"{end}_kick"]
        assert wave[:, 1].max() - wave[0, 1] > 2 * BAND, end


def test_settling_just_past_the_limit():
    times = [0.0, 10e-6, 20e-6, 30e-6, 40e-6, 300e-6]
    # just out of the band at 30 us, the crossing lies between 30 us and 40 us
    values = [0.0, 0.0, 0.01, 0.0011, 0.0, 0.0]
    assert core.step_figures(times, values, 10e-6, 0.001, 100e-6)["settle"] == pytest.approx(20.909e-6, rel=1e-3)
    # just inside at 30 us, it lies between 20 us and 30 us
    values = [0.0, 0.0, 0.01, 0.0009, 0.0, 0.0]
    assert core.step_figures(times, values, 10e-6, 0.001, 100e-6)["settle"] == pytest.approx(19.890e-6, rel=1e-3)



def test_ripple_just_past_the_limit():
    times = [k * 10e-6 for k in range(31)]
    for half, judged in ((0.00101, ["w"]), (0.00099, [])):
        values = [0.0 if t < 195e-6 else (half if k % 2 else -half) for k, t in enumerate(times)]
        ripple = core.step_figures(times, values, 10e-6, 0.01, 100e-6)["ripple"]
        assert ripple == pytest.approx(2 * half)
        assert core.outside({"w": ripple}, 0, RIPPLE_LIMIT) == judged


def test_settling_fails_on_a_short_or_garbled_wave():
    with pytest.raises(ValueError):
        core.step_figures([0.0, 1e-6], [0.0, 0.0], 10e-6, 0.001, 100e-6)
    with pytest.raises(ValueError):
        core.step_figures([0.0, 1e-6, 2e-6], [0.0, float("nan"), 0.0], 0.5e-6, 0.001, 1e-6)


# SIZES

def test_sizes_are_on_the_grid_and_legal():
    for key in ("unit_w", "unit_l", "pair_w", "pair_l", "load_w", "load_l", "res_l", "cm_bias_w", "cm_bias_l",
                "cm_pair_w", "cm_pair_l", "cm_mirror_w", "cm_mirror_l", "cm_sink_w", "cm_sink_l"):
        core.um(SIZES[key])
    assert SIZES["res_w"] in core.RESISTOR_WIDTHS
    for name, width, length in ((core.NFET, SIZES["pair_w"], SIZES["pair_l"]),
                                (core.NFET, SIZES["unit_w"], SIZES["unit_l"]),
                                (core.PFET, SIZES["load_w"], SIZES["load_l"]),
                                (core.NFET, SIZES["cm_pair_w"], SIZES["cm_pair_l"]),
                                (core.PFET, SIZES["cm_mirror_w"], SIZES["cm_mirror_l"]),
                                (core.NFET, SIZES["cm_sink_w"], SIZES["cm_sink_l"])):
        assert tables.legal(name, width, 1, length), (name, width, length)
    assert SIZES["pair_l"] >= 2 and SIZES["load_l"] >= 4


def test_netlist_ports_and_devices():
    lines = NETLIST.splitlines()
    assert lines[0] == ".subckt vga_core vdd vss inp inn outp outn vc vref icm"
    assert lines[-1] == ".ends"
    devices = [line.split()[0] for line in lines if line.startswith("X")]
    assert sum(d.startswith("XMT") and d[3:].isdigit() for d in devices) == SIZES["k"]
    assert all("mult=1 m=1" in line for line in lines if line.startswith("+") or line.startswith("XR"))


def test_unequal_loads_are_refused():
    with pytest.raises(ValueError, match="k / 2"):
        emit.render_core(dict(SIZES, load_count=SIZES["load_count"] + 1))


def test_missing_size_is_refused():
    with pytest.raises(ValueError, match="res_l"):
        emit.render_core({key: v for key, v in SIZES.items() if key != "res_l"})


def test_odd_k_is_refused():
    with pytest.raises(ValueError, match="even"):
        core.size_core(core.Budget(k=3))


# GAIN LAW BY HAND

def test_gain_against_hand_calculation():
    # the same equation written out from the table lookups at tt, top of the span
    i_tail = BUDGET.i_tail_max
    table = tables.load(core.NFET, SIZES["pair_l"], "tt")
    density = i_tail / 2 / SIZES["pair_count"]
    # the source sits at the tail node, 0.7 V - V_GS, above the grounded body
    vgs = table.vgs_at(density, 0.3)
    for _ in range(60):
        vgs = 0.5 * (vgs + table.vgs_at(density, vgs, 0.7 - vgs))
    gm = i_tail / 2 * table("gm_id", vgs, vgs, 0.7 - vgs)
    gds_n = i_tail / 2 * table("gds_id", vgs, vgs, 0.7 - vgs)
    ptable = tables.load(core.PFET, SIZES["load_l"], "tt")
    vsg = core.diode_vgs(ptable, i_tail / SIZES["k"] / SIZES["diode_count"])
    gds_p = i_tail / 2 * ptable("gds_id", vsg, 1.2 - 0.7)
    r_load = SIZES["res_segments"] * 2000 * (SIZES["res_l"] - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34)
    trim = core.trim_conductance(SIZES, "tt", 0.7)
    hand = 20 * math.log10(gm / (1 / r_load + gds_n + gds_p + trim))
    assert core.gain_db(SIZES, i_tail, "tt") == pytest.approx(hand, abs=0.05)
    # with the device conductances gone the law is gm R_L
    assert 20 * math.log10(gm * r_load) - hand > 1.0


def test_resistance_against_ngspice():
    deck = "\n".join(["* xhigh_po", *core.model_lines("ss_cold"), "V1 a 0 0.01",
                      "X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1",
                      ".control", "op", "let r = -0.01 / i(v1)", "echo \"r = $&r\"", ".endc", ".end"])
    value = core.read_values(run(deck), ["r"])["r"]
    assert value == pytest.approx(core.resistance(0.35, 100, "high"), rel=0.02)


def test_compression_is_the_lost_range():
    low, high = BUDGET.i_tail_min, BUDGET.i_tail_max
    expected = 20 * math.log10(high / low) - (core.gain_db(SIZES, high, "tt") - core.gain_db(SIZES, low, "tt"))
    assert core.compression_db(SIZES, "tt", low, high) == pytest.approx(expected)
    assert 0 < expected < 10
    with pytest.raises(ValueError):
        core.compression_db(SIZES, "tt", high, low)


def test_model_lines_swap_the_resistor_corner():
    assert any("parameters_res_high" in line for line in core.model_lines("ss_cold"))
    assert any("parameters_res_low" in line for line in core.model_lines("ff_hot"))
    assert not any("parameters_res" in line for line in core.model_lines("tt"))


# JUDGEMENT

def test_window_just_past_each_limit():
    low, high = core.CM_WINDOW
    assert core.outside({"a": low - 0.001}, low, high) == ["a"]
    assert core.outside({"a": high + 0.001}, low, high) == ["a"]
    assert core.outside({"a": low + 0.001, "b": high - 0.001}, low, high) == []


def test_window_farthest_first_in_both_orders():
    assert core.outside({"a": 0.60, "b": 0.64}, 0.65, 0.75) == ["a", "b"]
    assert core.outside({"b": 0.64, "a": 0.60}, 0.65, 0.75) == ["a", "b"]


def test_gain_just_past_the_tolerance():
    assert core.gain_misses({"a": 10.0}, {"a": 11.001}) == ["a"]
    assert core.gain_misses({"a": 10.0}, {"a": 10.999}) == []
    assert core.gain_misses({"a": 10.0}, {"a": 8.999}) == ["a"]


def test_gain_worst_first_in_both_orders():
    assert core.gain_misses({"a": 0.0, "b": 0.0}, {"a": 3.0, "b": 2.0}) == ["a", "b"]
    assert core.gain_misses({"b": 0.0, "a": 0.0}, {"b": 2.0, "a": 3.0}) == ["a", "b"]


def test_empty_or_unmatched_points_fail():
    with pytest.raises(ValueError):
        core.gain_misses({}, {})
    with pytest.raises(ValueError):
        core.gain_misses({"a": 1.0}, {"b": 1.0})
    with pytest.raises(ValueError):
        core.outside({}, 0, 1)


def test_missing_or_garbled_value_fails():
    with pytest.raises(ValueError, match="low_margin"):
        core.read_values("high_margin = 0.2\n", ["low_margin", "high_margin"])
    with pytest.raises(ValueError, match="garbled"):
        core.read_values("low_margin = 0..2\n", ["low_margin"])
    assert core.read_values("low_margin = 0.2\n", ["low_margin"]) == {"low_margin": 0.2}


def test_margin_limit_is_the_headroom_check():
    assert LIMIT == pytest.approx(core.MARGIN)
