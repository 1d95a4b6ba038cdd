import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(__import__("pathlib").Path(__file__).parent))

import line_block as block  # noqa: E402
from hyadb import sizing, spec  # noqa: E402
from hyadb.ngspice import run  # noqa: E402
from hyadb.predict import DESIGN  # noqa: E402

WINNER = 0.45                 # V, a winning WTA input
CORNERS = ("ss_cold", ("sf", -20), ("sf", 85), "ff_hot")
VARIANTS = ((0.0, 1), (-0.06, 1), (0.0, 2), (-0.06, 2))    # span and taps shifted (V), slope fingers scaled


def headroom_deck(corner, law, taps, ends, shift, scale):
    """FA's V_DS in each segment at the right end of its own range, span and taps moved by shift."""
    rows = block.held_lines("line headroom", corner, law, taps, 0.0, WINNER, shift, scale)
    rows += [".option abstol=1e-15", ".control"]
    for k, end in enumerate(ends, 1):
        rows += [f"alter vc dc = {end + shift:.4f}", "op", f"let room = v(xline{k}.x) - v(xline{k}.a)",
                 f"echo room {k} $&room"]
    return "\n".join(rows + [".endc", ".end"])


ROOM = re.compile(r"^room (\d+) (\S+)$")


def read_room(text, count):
    return block.read_segments(text, ROOM, count, "V_DS")


def main():
    design = sizing.size(spec.load(DESIGN))
    law, taps, slope, _ = block.fitted_law(design)
    ends = [design.span[0] + bound / slope for bound in law.breakpoints[1:]]
    jobs = [(corner, shift, scale) for shift, scale in VARIANTS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rooms = list(pool.map(lambda job: read_room(run(headroom_deck(job[0], law, taps, ends, job[1], job[2])),
                                                    len(taps)), jobs))
    print("FA's V_DS at the right end of each segment's range, segments 1 to 6, V")
    for (corner, shift, scale), room in zip(jobs, rooms):
        name = corner if isinstance(corner, str) else f"{corner[0]} {corner[1]:+d} C"
        print(f"span {shift * 1e3:+4.0f} mV, slope fingers x{scale}, {name:9s} " + " ".join(f"{v:.3f}" for v in room))


if __name__ == "__main__":
    sys.exit(main())
