import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(__import__("pathlib").Path(__file__).parent))

import line_block as block  # noqa: E402
from hyadb import sizing, spec  # noqa: E402
from hyadb.ngspice import run  # noqa: E402
from hyadb.predict import DESIGN, bench_deck, read_bench  # noqa: E402

LOSER = 0.05                  # V, a losing WTA input
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
SINK = (1.0, 8.0)             # um, one nfet finger of the replica's sink mirror
CORNERS = ("tt", "ss_cold", "ff_hot")


def replica_rows(ratios, finger=block.SLOPE_FINGER, sink=SINK):
    """The leak of one idle output finger, sunk from every WTA input p times over.

    One output finger with its gate on vdd passes the off current of an idle
    slope mirror's finger into an nfet diode, and each input k takes p_k
    copies of it, so an idle segment's leak is taken out at its own input.
    """
    rows = [f"XLKP lkd vdd vdd vdd {PFET} W={finger[0]:g} L={finger[1]:g} nf=1",
            f"XLKD lkd lkd vss vss {NFET} W={sink[0]:g} L={sink[1]:g} nf=1"]
    for k, (p, _) in enumerate(ratios, 1):
        rows += [f"XLK{k}_{n} in{k} lkd vss vss {NFET} W={sink[0]:g} L={sink[1]:g} nf=1" for n in range(p)]
    return rows


def with_replica(netlist, ratios):
    head, rest = netlist.split("\nXLINE1 ", 1)
    return "\n".join([head, *replica_rows(ratios), "XLINE1 " + rest])


def idle_deck(corner, law, taps, gate, replica):
    """The six line-form segments with their outputs held at a losing input's voltage, vctrl at gate."""
    rows = block.held_lines("idle outputs", corner, law, taps, gate, LOSER)
    if replica:
        rows += replica_rows(law.ratios)
    rows += [".option abstol=1e-15", ".control", "op"]
    rows += [f"print -i(vin{k})" for k in range(1, len(taps) + 1)]
    return "\n".join(rows + [".endc", ".end"])


INPUT = re.compile(r"^-i\(vin(\d+)\)\s*=\s*(\S+)$")


def read_inputs(text, count):
    """Current into each WTA input from the printout; a missing or garbled one fails."""
    return block.read_segments(text, INPUT, count, "input current")


def main():
    design = sizing.size(spec.load(DESIGN))
    law, taps, _, _ = block.fitted_law(design)
    bottom = design.span[0]
    jobs = [(corner, replica) for corner in CORNERS for replica in (False, True)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        inputs = list(pool.map(lambda job: read_inputs(run(idle_deck(job[0], law, taps, bottom, job[1])), len(taps)),
                               jobs))
    print(f"current into each WTA input at the span bottom ({bottom:g} V), inputs held at {LOSER:g} V, nA")
    for (corner, replica), currents in zip(jobs, inputs):
        print(f"{corner:8s} {'with' if replica else 'without':7s} replica  " + " ".join(f"{1e9 * c:7.3f}" for c in currents))

    netlist = block.line_netlist(design, law, taps)
    decks = [(corner, replica, block.swapped(design, bench_deck(design, "dc", corner),
                                             with_replica(netlist, law.ratios) if replica else netlist))
             for corner in CORNERS for replica in (False, True)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = list(pool.map(lambda job: read_bench(run(job[2], timeout=900), "dc"), decks))
    for (corner, replica, _), row in zip(decks, figures):
        print(f"{corner:8s} {'with' if replica else 'without':7s} replica  range {row['range_db'][0]:.2f} dB, "
              f"lin_err {row['lin_err_db'][0]:.3f} dB, supply {row['idd_max_ua'][0]:.3f} uA, "
              f"mid gain {row['gain_mid_db'][0]:.2f} dB")


if __name__ == "__main__":
    sys.exit(main())
