import tomllib
from pathlib import Path

GRID = 0.005  # um
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def um(value):
    """A length in um on the 5 nm grid, written with no trailing zeros."""
    steps = round(float(value) / GRID)
    if abs(steps * GRID - float(value)) > 1e-9:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    text = f"{steps * GRID:.3f}".rstrip("0").rstrip(".")
    return text


def res_width(value):
    try:
        return RESISTOR_WIDTHS[round(float(value), 2)]
    except KeyError:
        raise ValueError(f"xhigh_po comes in widths {sorted(RESISTOR_WIDTHS)} um, got {value}") from None


def read_toml(path):
    """A TOML file as a mapping; an unreadable or garbled file raises ValueError with its name."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} is not valid TOML: {error}") from None
