import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from hyadb import corners, emit
from hyadb.rules import read_toml

LIMITS = corners.LIMITS
PROJECT = LIMITS.with_name("vga.toml")
PDK = "sky130A"
TYPICAL = "tt"                    # corner of the mismatch samples
CACE_FORMAT = 5.2

# Unit of a row in the specification -> the same unit in CACE's notation.
# CACE scales a limit to SI by its unit before comparing, so um2 must be
# written as a square for it to agree with the area that Magic reports.
UNITS = {
    "dB": "dB",
    "%": "%",
    "V": "V",
    "mV": "mV",
    "uA": "µA",
    "nA": "nA",
    "kHz": "kHz",
    "us": "µs",
    "uVrms": "µV-rms",
    "um2": "µm²",
}

# Testbench -> (template, figures it prints). The cell area is read by
# Magic, not by a deck.
BENCHES = {
    "dc": ("dc.sp", ("range_db", "lin_err_db", "idd_max_ua", "gain_mid_db", "vocm_min_v", "vocm_max_v")),
    "ac": ("ac.sp", ("bw_khz", "gain_db", "cm_settle_us", "cm_ripple_mv")),
    "thd": ("thd.sp", ("thd_pct",)),
    "noise": ("noise.sp", ("vn_in_uvrms",)),
    "step": ("step.sp", ("settle_us",)),
}
TOP = "vga"
AREA = "area_um2"

# STIMULUS OF THE TESTBENCHES
DC_INPUT_MV = 5                   # differential, one run of each sign
AC_POINTS = 5
CM_STEP_MV = 50
THD_OUTPUT_MVPP = 100
THD_FREQUENCY_KHZ = 1
NOISE_BAND_HZ = (20, 20000)
VCTRL_RANGE_V = (0.0, 0.6)
IMON_V = 0.6                      # imon is held here, so it reads as a current
# The rows are held over the sized span, and the pin is rated to VCTRL_RANGE_V.
# The figure is of the default design; this writer does not simulate.
ABOVE_SPAN = ("The supply_current row holds over the sized span only. Above the span the gain and the supply"
              " current keep rising, and the default design draws more than 10 uA at ff_hot with vctrl at 0.6 V.")

PORTS = {
    "vdd": ("power", "Supply"),
    "vss": ("ground", "Ground"),
    "inp": ("signal", "Positive input"),
    "inn": ("signal", "Negative input"),
    "outp": ("signal", "Positive output"),
    "outn": ("signal", "Negative output"),
    "vctrl": ("signal", "Gain control, the gain in dB rises linearly with it over the sized span"),
    "imon": ("signal", "Current of the WTA output copy, the exponential of vctrl"),
}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
ROW_KEYS = {"name", "figure", "min", "max", "unit", "about", "stretch", "samples", "statistic", "corners", "cell"}
STATISTICS = {"sigma": "sigma", "mean": "mean", "3sigma": "3sigma", "sigma/mean": "sigma_per_mean"}
NAME = re.compile(r"^[A-Za-z0-9_]+$")  # CACE's rule for a parameter name


# SPECIFICATION ROWS

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    samples: int
    statistic: str | None
    corners: tuple
    own: bool                     # a row of the project's, not of the specification


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _row(entry, path, own, known_corners):
    where = f"{path}: spec row {entry.get('name', '(unnamed)')!r}" if isinstance(entry, dict) else f"{path}: spec row"
    if not isinstance(entry, dict):
        raise ValueError(f"{where} is not a table")
    unknown = sorted(set(entry) - ROW_KEYS)
    if unknown:
        raise ValueError(f"{where} has {', '.join(map(repr, unknown))}, which the datasheet cannot render")
    for key in ("name", "figure", "unit"):
        if key not in entry:
            raise ValueError(f"{where} has no {key}")
    name, figure, unit = entry["name"], entry["figure"], entry["unit"]
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"{where}: a CACE parameter name holds letters, digits and underscores only")

    # FIGURE
    bench, _, field = str(figure).partition(".")
    if (bench, field) != (TOP, AREA):
        if bench not in BENCHES:
            raise ValueError(f"{where}: figure {figure!r} names no testbench of the block"
                             f" (known: {', '.join(BENCHES)} and {TOP}.{AREA})")
        if field not in BENCHES[bench][1]:
            raise ValueError(f"{where}: figure {figure!r} is not printed by the {bench} testbench"
                             f" (it prints {', '.join(BENCHES[bench][1])})")

    # LIMITS
    if not isinstance(unit, str) or unit not in UNITS:
        raise ValueError(f"{where}: unit {unit!r} has no CACE form (known: {', '.join(UNITS)})")
    if "min" not in entry and "max" not in entry:
        raise ValueError(f"{where} has neither min nor max")
    for key in ("min", "max"):
        if key in entry and not _number(entry[key]):
            raise ValueError(f"{where}: {key} must be a number, got {entry[key]!r}")
    if "min" in entry and "max" in entry and entry["min"] > entry["max"]:
        raise ValueError(f"{where}: min {entry['min']} lies above max {entry['max']}")

    # SAMPLES AND CORNERS
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise ValueError(f"{where}: samples must be a whole number, got {samples!r}")
    statistic = entry.get("statistic")
    if statistic is not None and (statistic not in STATISTICS or not samples):
        raise ValueError(f"{where}: statistic {statistic!r} needs samples and one of {', '.join(STATISTICS)}")
    named = entry.get("corners", [])
    if not isinstance(named, list):
        raise ValueError(f"{where}: corners must be a list of corner names")
    stray = [corner for corner in named if corner not in known_corners]
    if stray:
        raise ValueError(f"{where}: corner {stray[0]!r} is not in the specification")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise ValueError(f"{where}: stretch must be true or false")

    return Row(name, bench, field, entry.get("min"), entry.get("max"), unit, entry.get("about", ""), stretch,
               samples, statistic, tuple(named), own)


def rows(limits=LIMITS, project=PROJECT):
    """Every row of the specification, then the project's own rows; cell-bench rows are left out."""
    names = list(corners.read(limits))
    found = []
    for path, own in ((limits, False), (project, True)):
        for entry in read_toml(path).get("spec", []):
            if isinstance(entry, dict) and "cell" in entry:
                continue
            found.append(_row(entry, path, own, names))
    seen = set()
    for row in found:
        if row.name in seen:
            raise ValueError(f"spec row {row.name!r} is given twice")
        seen.add(row.name)
    if not found:
        raise ValueError(f"{limits} holds no spec row")
    return found


# CONDITIONS

def condition(display, unit, description="", **values):
    return {"display": display, "description": description, "unit": unit, **values}


def mid_span(design):
    return 0.5 * (design.span[0] + design.span[1])


def control_points(design, count=AC_POINTS):
    low, high = design.span
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def segment_middles(design):
    return [design.points[f"segment{k}"] for k in range(1, design.segment_count + 1)]


def volts(values):
    return [round(value, 4) for value in values]


def conditions(row, design):
    """Conditions of one row beyond the default ones, from the design."""
    span = volts(design.span)
    found = {}

    # CONTROL
    if row.bench == "dc" and row.figure == "gain_mid_db":
        found["vctrl"] = condition("Control", "V", "Middle of the span, read from the sweep",
                                   typical=round(mid_span(design), 4))
    elif row.bench == "dc":
        found["vctrl"] = condition("Control", "V", "Swept over the span", minimum=span[0], maximum=span[1])
    elif row.bench == "ac" and row.figure in ("bw_khz", "gain_db"):
        found["vctrl"] = condition("Control", "V", f"{AC_POINTS} points evenly across the span",
                                   enumerate=volts(control_points(design)))
    elif row.bench == "ac":
        found["vctrl"] = condition("Control", "V", "Both ends of the span", enumerate=span)
    elif row.bench == "thd":
        found["vctrl"] = condition("Control", "V", "Middle of the span", typical=round(mid_span(design), 4))
    elif row.bench == "noise":
        found["vctrl"] = condition("Control", "V", "Top of the span, maximum gain", typical=span[1])
    elif row.bench == "step":
        found["vctrl"] = condition("Control", "V", "Steps from the middle of one segment to the middle of the next",
                                   enumerate=volts(segment_middles(design)))

    # STIMULUS
    if row.bench == "dc":
        found["vin_diff"] = condition("Differential input", "mV", "One run of each sign",
                                      enumerate=[-DC_INPUT_MV, DC_INPUT_MV])
    elif row.bench == "ac" and row.figure.startswith("cm_"):
        found["vcm_step"] = condition("Common-mode input step", "mV", typical=CM_STEP_MV)
    elif row.bench == "thd":
        found["vout_pp"] = condition("Differential output", "mV", "Peak to peak", typical=THD_OUTPUT_MVPP)
        found["frequency"] = condition("Frequency", "kHz", "Coherent sine, rectangular FFT",
                                       typical=THD_FREQUENCY_KHZ)
    elif row.bench == "noise":
        found["frequency"] = condition("Band", "Hz", minimum=NOISE_BAND_HZ[0], maximum=NOISE_BAND_HZ[1])

    # CORNERS AND SAMPLES
    if row.samples:
        found["corner"] = condition("Corner", "", "Mismatch is sampled at the typical corner", enumerate=[TYPICAL])
        found["iterations"] = condition("Mismatch sample", "", "Fixed seeds", minimum=1, maximum=row.samples,
                                        step="linear", stepsize=1)
    elif row.corners:
        found["corner"] = condition("Corner", "", enumerate=list(row.corners))
    return found


def parameter(row, design):
    result = f"{row.figure}_{STATISTICS[row.statistic]}" if row.statistic else row.figure
    limits = {}
    for key, value in (("minimum", row.minimum), ("maximum", row.maximum)):
        if value is not None:
            limits[key] = {"value": value, "fail": not row.stretch}
    description = row.about[:1].upper() + row.about[1:] if row.about else row.name
    if row.statistic:
        description += f". The limit applies to the {row.statistic} of the samples"
    if row.stretch:
        description += ". Stretch row, reported and never failed"
    if row.bench == TOP:
        tool = {"magic_area": {}}
        result = "area"
    else:
        tool = {"ngspice": {"template": BENCHES[row.bench][0], "variables": [row.figure]}}
        if row.samples:
            tool["ngspice"]["collate"] = "iterations"
    return {
        "name": row.name,
        "description": description.rstrip(".") + ".",
        "unit": UNITS[row.unit],
        "result": result,
        "limits": limits,
        "tool": tool,
        "conditions": conditions(row, design) if row.bench != TOP else {},
        "own": row.own,
    }


# PINS

def pins(design):
    netlist = emit.netlists(design)[TOP]
    ports = re.search(rf"^\.subckt {TOP} (.+)$", netlist, re.M).group(1).split()
    info = dict(item.split(":") for item in re.search(r"^\*\.PININFO (.+)$", netlist, re.M).group(1).split())
    if set(ports) != set(PORTS):
        raise ValueError(f"the top cell's ports {' '.join(ports)} differ from the datasheet's {' '.join(PORTS)}")

    supply = design.spec.supply.vdd_v
    common = design.spec.output.common_mode_v
    load = design.spec.output.load_pf
    levels = {
        "vdd": (supply, supply, ""),
        "vss": (0.0, 0.0, ""),
        "inp": (None, None, f"Common mode {common:g} V in the testbenches"),
        "inn": (None, None, f"Common mode {common:g} V in the testbenches"),
        "outp": (None, None, f"Common mode {common:g} V, {load:g} pF to ground in the testbenches"),
        "outn": (None, None, f"Common mode {common:g} V, {load:g} pF to ground in the testbenches"),
        "vctrl": (*VCTRL_RANGE_V, f"Sized span {design.span[0]:.3f} V to {design.span[1]:.3f} V. {ABOVE_SPAN}"),
        "imon": (IMON_V, IMON_V, f"Held at {IMON_V:g} V by the testbenches"),
    }
    found = {}
    for port in ports:
        kind, description = PORTS[port]
        low, high, note = levels[port]
        found[port] = {"description": description, "type": kind, "direction": DIRECTIONS[info[port]],
                       "Vmin": low, "Vmax": high, "note": note}
    return found


# DATASHEET

def yaml_value(value):
    """One YAML scalar or flow list, quoted where a plain scalar could be misread."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(yaml_value(item) for item in value) + "]"
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise ValueError(f"{value!r} cannot be written to the datasheet")
        if float(value).is_integer():
            return str(int(value))
        text = f"{value:.6f}".rstrip("0")
        if abs(float(text) - value) > 1e-12:
            raise ValueError(f"{value!r} would lose digits past the sixth decimal in the datasheet")
        return text
    text = str(value)
    plain = re.fullmatch(r"[A-Za-z_][A-Za-z0-9_./-]*", text)
    if plain and text.lower() not in ("true", "false", "yes", "no", "on", "off", "null", "y", "n"):
        return text
    return json.dumps(text, ensure_ascii=False)


def values(design, limits=LIMITS, project=PROJECT):
    found_corners = list(corners.read(limits).values())
    if TYPICAL not in [corner.name for corner in found_corners]:
        raise ValueError(f"{limits} has no {TYPICAL} corner for the mismatch rows")
    supply = design.spec.supply.vdd_v
    for corner in found_corners:
        if not math.isclose(corner.vdd, supply, abs_tol=1e-9):
            raise ValueError(f"{limits}: corner {corner.name!r} is at {corner.vdd:g} V, and the block is sized"
                             f" for {supply:g} V only")

    defaults = {
        "corner": condition("Corner", "", "Process, temperature, supply and resistor and capacitor corner,"
                            " taken together", enumerate=[corner.name for corner in found_corners],
                            note=". ".join(f"{c.name} is {c.process} at {c.temperature:g} °C and {c.vdd:g} V with {c.res}"
                                           f" resistors and {c.cap} capacitors" for c in found_corners) + "."),
        "vdd": condition("Supply", "V", typical=supply),
        "vin_cm": condition("Input common mode", "V", typical=design.spec.output.common_mode_v),
        "cload": condition("Load", "pF", "From each output to ground", typical=design.spec.output.load_pf),
        "vimon": condition("imon voltage", "V", typical=IMON_V),
    }
    parameters = [parameter(row, design) for row in rows(limits, project)]
    description = (f"Linear-in-dB variable-gain amplifier with its PWL generator of {design.segment_count} line-form"
                   " segments (a native line from vctrl to its tap, its flipped follower and its slope mirror),"
                   f" WTA, core and bias, {design.spec.gain.range_db:g} dB over a control span of"
                   f" {design.span[0]:.3f} V to {design.span[1]:.3f} V")
    return {"name": TOP, "description": description, "pdk": PDK, "cace_format": CACE_FORMAT, "pins": pins(design),
            "defaults": defaults, "parameters": parameters}


def render(design, limits=None, project=None):
    """The CACE datasheet of the block, without the generator line."""
    env = emit.environment()
    env.filters["yaml"] = yaml_value
    return env.get_template("vga.yaml.j2").render(**values(design, limits or LIMITS, project or PROJECT))
