import re
import traceback
from dataclasses import dataclass, field

from hyadb import spec

# Every key of the design input, as a refusal must name one
KEYS = ("gain.range_db", "gain.segments", "gain.lin_err_db", "gain.lin_err_split", "supply.vdd_v",
        "supply.budget_ua", "supply.worst_corner_ua", "output.load_pf", "output.common_mode_v",
        "output.bandwidth_min_khz", "area.limit_um2", "area.split")

# POINTS
# Each point moves one or two keys of the default design input. The grid
# takes every key of the space to both of its ends, the corners of range
# against segment count among them, and one step past each end.
SPLIT_TIGHT = {"lin_err_db": 1.5, "mismatch_db": 0.4}
SPLIT_LOOSE = {"lin_err_db": 3, "mismatch_db": 1.9}
GRID = {
    "default": {},
    "range25_seg5": {"range_db": 25, "segments": 5},
    "range25_seg7": {"range_db": 25, "segments": 7},
    "range33_seg5": {"range_db": 33, "segments": 5},
    "range33_seg7": {"range_db": 33, "segments": 7},
    "range28_auto": {"range_db": 28, "segments": '"auto"'},
    "range33_auto": {"range_db": 33, "segments": '"auto"'},
    "lin1.5": SPLIT_TIGHT,
    "lin3": SPLIT_LOOSE,
    "load1": {"load_pf": 1},
    "bw10": {"bandwidth_min_khz": 10},
    "load1_bw10": {"load_pf": 1, "bandwidth_min_khz": 10},
    "supply_tight": {"budget_ua": 6.5, "worst_corner_ua": 6.0},
    "range24": {"range_db": 24},
    "range34": {"range_db": 34},
    "seg4": {"segments": 4},
    "seg8": {"segments": 8},
    "lin1.4": {"lin_err_db": 1.4, "mismatch_db": 0.3},
    "lin3.1": {"lin_err_db": 3.1, "mismatch_db": 2.0},
    "load0.9": {"load_pf": 0.9},
    "load2.1": {"load_pf": 2.1},
    "bw9": {"bandwidth_min_khz": 9},
    "bw21": {"bandwidth_min_khz": 21},
    "cm0.75": {"common_mode_v": 0.75},
}


def variant(text, changes):
    """The design input text with each key's value replaced; a key that is not there once raises."""
    for key, value in changes.items():
        text, count = re.subn(rf"^{re.escape(key)} = [^\n#]*", f"{key} = {value} ", text, flags=re.M)
        if count != 1:
            raise ValueError(f"the design input has {count} lines for {key}")
    return text


# OUTCOMES

@dataclass
class Outcome:
    status: str                   # sized, refused or defect
    message: str = ""
    design: object = None
    figures: dict = field(default_factory=dict)


def named_key(message):
    """The design input key that a message names, or None."""
    for key in KEYS:
        if re.search(rf"(^|\W){re.escape(key)}(\W|$)", message):
            return key
    return None


def attempt(path, size):
    """Read and size one design input; size is hyadb.sizing.size.

    A refusal must name a key of the design input. Any other error, or a
    refusal that names no key, is a defect, with its traceback's last line.
    """
    try:
        request = spec.load(path)
    except ValueError as error:
        return Outcome("refused" if named_key(str(error)) else "defect", str(error))
    try:
        return Outcome("sized", design=size(request))
    except ValueError as error:
        if named_key(str(error)):
            return Outcome("refused", str(error))
        return Outcome("defect", f"{error} ({traceback.format_exc().strip().splitlines()[-3].strip()})")
    except Exception as error:  # every other failure is a defect of the sizing, kept with its kind
        return Outcome("defect", f"{type(error).__name__}: {error}")


# JUDGEMENT

def input_misses(request, figures):
    """The simulated figures that miss the point's own design input, as text.

    figures holds, per corner, range_db, lin_err_db, idd_max_ua and the
    lowest bw_khz. A figure that is missing or not a number raises.
    """
    misses = []
    for corner, values in figures.items():
        for name in ("range_db", "lin_err_db", "idd_max_ua", "bw_khz"):
            if not isinstance(values.get(name), (int, float)) or values[name] != values[name]:
                raise ValueError(f"{corner}: no {name} to judge")
        checks = (("range_db", values["range_db"] >= request.gain.range_db, request.gain.range_db),
                  ("lin_err_db", values["lin_err_db"] <= request.gain.lin_err_db, request.gain.lin_err_db),
                  ("idd_max_ua", values["idd_max_ua"] <= request.supply.budget_ua, request.supply.budget_ua),
                  ("bw_khz", values["bw_khz"] >= request.output.bandwidth_min_khz,
                   request.output.bandwidth_min_khz))
        misses += [f"{corner} {name} {values[name]:.4g} against {limit:g}" for name, met, limit in checks if not met]
    return misses
