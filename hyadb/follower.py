import math
from dataclasses import dataclass

from scipy.optimize import brentq

from hyadb import tables
from hyadb.tables import OutOfTable

DEVICE = "nfet_03v3_nvt"
STEP = 0.005             # V, gate step of the numerical gain
FLOOR = 0.005            # V, lowest source solved for


@dataclass(frozen=True)
class Point:
    gate: float
    source: float
    drain: float
    current: float

    @property
    def vds(self):
        return self.drain - self.source


def _table(corner, length, device):
    if not isinstance(corner, str):
        raise OutOfTable(f"corner {corner!r} is not a name")
    return tables.load(device, length, corner, tables.TABLES)


def _drain_at(drain, current):
    """The drain voltage, given as a number or as a function of the follower current."""
    value = drain(current) if callable(drain) else drain
    if not math.isfinite(value):
        raise OutOfTable(f"drain voltage {value!r} at {current:g} A")
    return float(value)


def _check(r, width):
    if not r > 0 or not width > 0:
        raise ValueError(f"resistance {r!r} and width {width!r} must be positive")


def solve(v, r, corner, width, length, drain, device=DEVICE):
    """Operating point of the follower with its gate at v and its source on r to ground.

    The source is placed where the table current times the width equals the
    resistor current. A source that would leave the table (V_SB above the V_SB
    axis, or V_DS below the V_DS axis) raises OutOfTable.
    """
    _check(r, width)
    table = _table(corner, length, device)
    if len(table.axes[0]) < 2:
        raise OutOfTable(f"{device} has no V_SB axis, so its body effect is unknown")
    vsb_axis, vds_axis, vgs_axis = table.axes
    if not math.isfinite(v):
        raise OutOfTable(f"gate {v!r}")

    def vds(source):
        return _drain_at(drain, source / r) - source

    def excess(source):
        return width * table("id_per_um", v - source, vds(source), source) - source / r

    # highest source in the table, from V_SB and from the V_DS floor
    top = min(vsb_axis[-1], v - vgs_axis[0])
    if top <= FLOOR:
        raise OutOfTable(f"gate {v:g} V is below the V_GS axis")
    if vds(top) < vds_axis[0]:
        if vds(FLOOR) < vds_axis[0]:
            raise OutOfTable(f"V_DS = {vds(FLOOR):g} V at a {FLOOR:g} V source is below the table")
        top = brentq(lambda s: vds(s) - vds_axis[0] - 1e-6, FLOOR, top, xtol=1e-9)
    if excess(FLOOR) < 0:
        raise OutOfTable(f"gate {v:g} V at {corner}: the source stays below {FLOOR:g} V")
    if excess(top) > 0:
        raise OutOfTable(f"gate {v:g} V at {corner}: the source passes {top:.3f} V, the edge of the "
                         f"{device} table (V_SB to {vsb_axis[-1]:g} V, V_DS from {vds_axis[0]:g} V)")
    source = brentq(excess, FLOOR, top, xtol=1e-7)
    current = source / r
    return Point(v, source, _drain_at(drain, current), current)


def current(v, r, corner, width, length, drain, device=DEVICE):
    """Follower current in A with the gate at v volts."""
    return solve(v, r, corner, width, length, drain, device).current


def source(v, r, corner, width, length, drain, device=DEVICE):
    return solve(v, r, corner, width, length, drain, device).source


def gate_for(current, r, corner, width, length, drain, device=DEVICE):
    """Gate voltage at which the follower carries the current."""
    _check(r, width)
    if not current > 0:
        raise OutOfTable(f"current {current!r} A is not positive")
    table = _table(corner, length, device)
    if len(table.axes[0]) < 2:
        raise OutOfTable(f"{device} has no V_SB axis, so its body effect is unknown")
    source = current * r
    vds = _drain_at(drain, current) - source
    return source + table.vgs_at(current / width, vds, source)


def gain(v, r, corner, width, length, drain, device=DEVICE, step=STEP):
    """Small-signal gain dV_S/dv, from the source at v - step and v + step."""
    low = source(v - step, r, corner, width, length, drain, device)
    high = source(v + step, r, corner, width, length, drain, device)
    return (high - low) / (2 * step)
