import re

import numpy as np

from hyadb import headroom, ngspice, sizing

LEAST_MARGIN = 45.0  # degrees


def replica(netlist, cell):
    """Copies of the cell's pfet follower, its bias, its nfet followers and the tail, on nodes of their own.

    The break takes the pfet follower's gate off the input node, so a copy of
    the follower and of what it drives is hung on the input node in its place,
    to load it as the follower does.
    """
    names = [f"XM2_{cell}", f"XMB_{cell}", "XMT", *sorted(set(re.findall(rf"^(XM3_{cell}[a-h]) ", netlist, re.M)))]
    copies = []
    for name in names:
        found = re.search(rf"^{name} .*(?:\n\+.*)*", netlist, re.M)
        if found is None:
            raise ValueError(f"no {name} in the netlist to copy")
        words = found.group(0).split("\n")
        first = words[0].split()
        nodes = [{f"vb{cell}": f"vbr{cell}", "vc": f"vcr{cell}"}.get(node, node) for node in first[1:5]]
        copies.append("\n".join([" ".join([f"{name}R", *nodes, *first[5:]]), *words[1:]]))
    return copies


def loop_deck(netlist, corner, vctrl, cell):
    """The winning cell's loop broken at its follower's gate, with ac injected there."""
    models, vdd = headroom.corner_setup(corner)
    follower = re.compile(rf"^(XM2_{cell} \S+) in{cell} ", re.M)
    if not follower.search(netlist):
        raise ValueError(f"no follower XM2_{cell} on in{cell} in the netlist")
    copies = replica(netlist, cell)
    broken = follower.sub(rf"\1 loop{cell} ", netlist)
    header = re.compile(r"^\.subckt vga_wta .*$", re.M)
    if not header.search(broken):
        raise ValueError("no vga_wta subcircuit in the netlist")

    # the inductor carries the operating point, the capacitor the test signal
    broken = header.sub(lambda m: "\n".join([m.group(0), f"LBREAK in{cell} loop{cell} 1e12",
                                             f"CINJECT loop{cell} inject 1", "VINJECT inject 0 dc 0 ac 1",
                                             *copies]), broken)
    return "\n".join([
        "* vga_wta loop gain", *models, broken,
        f"VDD vdd 0 {vdd}", "VCM cm 0 0.7", f"VCTRL vctrl 0 {vctrl:.4f}", "VMON imon 0 0.6",
        "CP outp 0 2p", "CN outn 0 2p", "XDUT vdd 0 cm cm outp outn vctrl imon vga", ".control", "ac dec 20 100 100meg",
        f"let loop = -v(xdut.in{cell}) / v(xdut.xwta.loop{cell})",
        "set nobreak", "print real(loop) imag(loop)", ".endc", ".end"])


def parse_loop(text):
    """Frequency and complex loop gain from the printed table."""
    block = re.search(r"Index\s+frequency\s+real\(loop\)\s+imag\(loop\)\s*\n-+\n(.*?)(?:\n\s*\n|\Z)", text, re.S)
    if block is None:
        raise ValueError("no loop table in the ngspice output")
    rows = []
    for line in block.group(1).splitlines():
        if line.startswith("Note:"):
            break
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"unparsed line {line!r}")
        rows.append([float(field) for field in fields[1:]])
    if len(rows) < 2:
        raise ValueError("the loop table has fewer than two rows")
    rows = np.array(rows)
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin in degrees of a loop that starts with positive real gain.

    A loop that never reaches unity gain within the sweep returns None for both,
    because the cell is then not the winner.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop)
    if frequency.ndim != 1 or frequency.size < 2 or loop.shape != frequency.shape:
        raise ValueError("frequency and loop must be flat and of one length, at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("frequency and loop must be finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        return None, None
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain stays above unity over the whole sweep")
    k = below[0]

    # unwrapped phase from the low-frequency start, interpolated at unity in log f
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    step = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = float(np.exp(np.log(frequency[k - 1]) + step * (np.log(frequency[k]) - np.log(frequency[k - 1]))))
    at_unity = phase[k - 1] + step * (phase[k] - phase[k - 1])
    return unity, float(180 + at_unity)


def winning_loop(netlist, corner, vctrl, cell):
    return phase_margin(*parse_loop(ngspice.run(loop_deck(netlist, corner, vctrl, cell))))


def worst(margins):
    """The least phase margin of (label, unity, margin) rows, skipping cells that do not win."""
    judged = [row for row in margins if row[2] is not None]
    if not judged:
        raise ValueError("no point has a winning loop")
    return min(judged, key=lambda row: row[2])


def winning_stretches(design, corner, count=401):
    """vctrl at both ends of the stretch where each segment wins at a corner, None where it never wins.

    The winners come from the sizing's own generator at the corner. The
    block's lines bend below the chords that the law is fitted on, and the
    natives' knee moves with the corner, so the hand-overs fall tens of mV
    away from the law's breakpoints and from each other's corners.
    """
    gates = np.linspace(*design.span, count)
    winners = np.array([np.argmax(sizing.generator_at(design, float(gate), corner)[1]) for gate in gates])
    stretches = []
    for k in range(design.segment_count):
        found = np.flatnonzero(winners == k)
        if found.size == 0:
            stretches.append(None)
            continue
        if np.any(np.diff(found) != 1):
            raise ValueError(f"segment {k + 1} wins in more than one stretch of the span at {corner}")
        stretches.append((float(gates[found[0]]), float(gates[found[-1]])))
    return stretches


def corner_points(design, corner):
    """Both span ends and the middle of the stretch where each segment wins at the corner.

    The knees move with temperature, by some tens of mV at the hot corners,
    so a segment's middle at tt can lie past its hand-over there. A segment
    that wins nowhere at the corner has no point.
    """
    points = {"bottom": design.span[0], "top": design.span[1]}
    for k, stretch in enumerate(winning_stretches(design, corner), 1):
        if stretch is not None:
            points[f"segment{k}"] = round(0.5 * sum(stretch), 4)
    return points


def check_points(design, corner):
    """vctrl in the middle of each segment, nine tenths along it and at the top, with the cell that wins there.

    The margin is least just before a cell hands over, where its current is
    largest, so the second point sits nine tenths along. A segment that wins
    nowhere in the span at the corner has no loop to check there.
    """
    points = []
    for k, stretch in enumerate(winning_stretches(design, corner), 1):
        if stretch is not None:
            low, high = stretch
            points += [(round(0.5 * (low + high), 4), k), (round(low + 0.9 * (high - low), 4), k)]
    points.append((design.span[1], design.segment_count))
    return points


def winners_deck(netlist, corner, gates, cells):
    """One operating point of the block at each vctrl in gates, printing every WTA input node."""
    models, vdd = headroom.corner_setup(corner)
    lines = ["* vga_wta winners", *models, netlist, f"VDD vdd 0 {vdd}", "VCM cm 0 0.7", "VCTRL vctrl 0 0",
             "VMON imon 0 0.6", "CP outp 0 2p", "CN outn 0 2p", "XDUT vdd 0 cm cm outp outn vctrl imon vga",
             ".control"]
    for number, gate in enumerate(gates):
        lines += [f"alter vctrl dc = {gate:.4f}", "op",
                  *(f"echo node {number} {k} $&v(xdut.in{k})" for k in range(1, cells + 1))]
    return "\n".join(lines + [".endc", ".end"])


def parse_winners(text, count, cells):
    """The cell whose input node sits highest at each of count points."""
    nodes = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "node":
            try:
                nodes[int(fields[1]), int(fields[2])] = float(fields[3])
            except ValueError:
                raise ValueError(f"unparsed line {line!r}") from None
    missing = [(n, k) for n in range(count) for k in range(1, cells + 1) if (n, k) not in nodes]
    if missing:
        raise ValueError(f"no input node printed for point {missing[0][0]}, cell {missing[0][1]}")
    return [max(range(1, cells + 1), key=lambda k: nodes[n, k]) for n in range(count)]


def winners_at(netlist, corner, gates, cells):
    """The cell whose input node sits highest at each vctrl in gates, from operating points of the block."""
    return parse_winners(ngspice.run(winners_deck(netlist, corner, gates, cells)), len(gates), cells)


def judged_points(design, netlist, corner):
    """(vctrl, the sizing's winner, ngspice's winner) at every check point of a corner."""
    points = check_points(design, corner)
    found = winners_at(netlist, corner, [vctrl for vctrl, _ in points], design.segment_count)
    return [(vctrl, sized, winner) for (vctrl, sized), winner in zip(points, found)]


def crossing_points(design, netlist, corner):
    """vctrl nine tenths along each segment's stretch at tt and at the top, each with its winner in ngspice.

    The sizing holds no line curves at a crossing, so the winner at each
    point is the cell whose input node sits highest in an operating point of
    the block. These points carry each cell's largest currents, where its loop
    crosses highest.
    """
    gates = [vctrl for number, (vctrl, _) in enumerate(check_points(design, "tt")) if number % 2 == 1]
    gates.append(design.span[1])
    return list(zip(gates, winners_at(netlist, corner, gates, design.segment_count)))


def main(corners=("tt", "ss_cold", "ff_hot")):
    from concurrent.futures import ThreadPoolExecutor

    from hyadb import emit, spec
    from hyadb.predict import DESIGN

    design = sizing.size(spec.load(DESIGN))
    netlist = emit.assembled(design)
    jobs = [(corner, *point) for corner in corners for point in judged_points(design, netlist, corner)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: winning_loop(netlist, job[0], job[1], job[3]), jobs))
    print(f"{'corner':8} {'vctrl V':>8} {'sized':>5} {'wins':>4} {'unity kHz':>10} {'margin deg':>10}")
    for (corner, vctrl, sized, winner), (unity, margin) in zip(jobs, results):
        if margin is None:
            print(f"{corner:8} {vctrl:8.4f} {sized:5d} {winner:4d} {'no loop':>21}")
        else:
            print(f"{corner:8} {vctrl:8.4f} {sized:5d} {winner:4d} {unity / 1e3:10.1f} {margin:10.1f}")


if __name__ == "__main__":
    main()
