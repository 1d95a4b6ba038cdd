import math
import re
from dataclasses import dataclass
from pathlib import Path

from hyadb.rules import read_toml

LIMITS = Path(__file__).resolve().parent.parent / "signoff/vga.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")    # process sections of the kit's model library
PASSIVES = ("low", "nominal", "high")
NOMINAL = "nominal"                           # passive corner of an entry that names none
REQUIRED = ("name", "process", "vdd", "temp")
OPTIONAL = ("res", "cap")
NAME = re.compile(r"^[A-Za-z0-9_]+$")         # corner names go into table file names


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float        # degrees C
    vdd: float                # V
    res: str                  # resistor corner, one of PASSIVES
    cap: str                  # capacitor corner, one of PASSIVES


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _corner(entry, path, number):
    where = f"{path}: corner {number}"
    if not isinstance(entry, dict):
        raise ValueError(f"{where} is not a table")
    name = entry.get("name")
    for key in REQUIRED:
        if key not in entry:
            known = f' (name = "{name}")' if isinstance(name, str) else ""
            raise ValueError(f"{where} has no {key}{known}")
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"{where}: name {name!r} must be letters, digits and underscores")

    where = f"{path}: corner {name!r}"
    unknown = sorted(set(entry) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise ValueError(f"{where} has {', '.join(map(repr, unknown))}, which is not a corner key "
                         f"(known: {', '.join(REQUIRED + OPTIONAL)})")
    if entry["process"] not in PROCESSES:
        raise ValueError(f"{where}: process {entry['process']!r} is not a process corner of the kit "
                         f"(known: {', '.join(PROCESSES)})")
    for key in ("vdd", "temp"):
        if not _number(entry[key]):
            raise ValueError(f"{where}: {key} must be a number, got {entry[key]!r}")
    if entry["vdd"] <= 0:
        raise ValueError(f"{where}: vdd {entry['vdd']!r} V is not positive")
    if entry["temp"] < -273.15:
        raise ValueError(f"{where}: temp {entry['temp']!r} °C lies below absolute zero")
    for key in OPTIONAL:
        if entry.get(key, NOMINAL) not in PASSIVES:
            raise ValueError(f"{where}: {key} {entry[key]!r} is not a passive corner (known: {', '.join(PASSIVES)})")
    return Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                  entry.get("res", NOMINAL), entry.get("cap", NOMINAL))


def read(path=LIMITS):
    """Corner name -> Corner, in the order of the specification's corner list; a missing or garbled entry raises."""
    path = Path(path)
    data = read_toml(path)

    entries = data.get("corner")
    if entries is None or entries == []:
        raise ValueError(f"{path} lists no corner")
    if not isinstance(entries, list):
        raise ValueError(f"{path}: corner must be a list of tables ([[corner]])")
    found = {}
    for number, entry in enumerate(entries, 1):
        corner = _corner(entry, path, number)
        if corner.name in found:
            raise ValueError(f"{path}: corner {corner.name!r} is given twice")
        found[corner.name] = corner
    return found


# CROSSINGS
# Combinations that the specification's corner list leaves out, run beside it:
# the mixed process corners with typical passives, and passives against
# transistors.
CROSSINGS = {
    "sf_cold": Corner("sf_cold", "sf", -20.0, 1.2, NOMINAL, NOMINAL),
    "sf_hot": Corner("sf_hot", "sf", 85.0, 1.2, NOMINAL, NOMINAL),
    "fs_cold": Corner("fs_cold", "fs", -20.0, 1.2, NOMINAL, NOMINAL),
    "fs_hot": Corner("fs_hot", "fs", 85.0, 1.2, NOMINAL, NOMINAL),
    "ss_fastrc_cold": Corner("ss_fastrc_cold", "ss", -20.0, 1.2, "low", "low"),
    "ff_slowrc_hot": Corner("ff_slowrc_hot", "ff", 85.0, 1.2, "high", "high"),
}


def known(path=LIMITS):
    """Corner name -> Corner of the specification's corners and the crossings."""
    return {**CROSSINGS, **read(path)}
