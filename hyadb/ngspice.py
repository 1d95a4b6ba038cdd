import os
import re
import subprocess
import tempfile
from pathlib import Path


def kit_file(relative):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk) / relative
    if not path.is_file():
        raise RuntimeError(f"no kit file at {path}")
    return path


def model_library():
    return kit_file("sky130A/libs.tech/combined/sky130.lib.spice")


def kit_startup(path=None):
    """The commands of the kit's ngspice init file, which sign-off starts every run with.

    Under the kit's ngbehavior=hsa BSIM reads W as the total width of nf
    fingers, so a run without it simulates another multi-finger device.
    """
    path = Path(path) if path else kit_file("sky130A/libs.tech/ngspice/spinit")
    if not path.is_file():
        raise RuntimeError(f"no ngspice init file at {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if not any(re.fullmatch(r"set\s+ngbehavior\s*=\s*\S+", line) for line in lines):
        raise RuntimeError(f"{path} sets no ngbehavior")
    return lines


def corner_models(process, res="typ"):
    """Model lines for a process corner with its resistor and capacitor corner.

    The kit's combined library pairs every process section with nominal
    passives, so the passive includes of the section are swapped for the
    low or high ones, as the specification's corners ask.
    """
    if res == "typ":
        return [f".lib {model_library()} {process}"]
    if res not in ("low", "high"):
        raise ValueError(f"resistor corner must be typ, low or high, got {res!r}")
    library = model_library()
    match = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise ValueError(f"the model library has no section {process!r}")
    lines = []
    for line in match.group(1).splitlines():
        if not line.startswith(".include"):
            if line.startswith("."):
                lines.append(line)
            continue
        name = line.split()[1].strip("\"'")
        name = name.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
        name = name.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
        lines.append(f".include {library.parent / name}")
    swapped = sum(f"res_{res}" in line for line in lines)
    if swapped < 2:
        raise ValueError(f"section {process!r} names no nominal passives to swap")
    return lines


def attempt(deck, outputs=(), timeout=600):
    """Run one deck in batch, in a folder of its own and on one thread.

    Returns (failed, stdout, log, files): failed is true when ngspice exited
    non-zero or printed an error, log holds stdout and stderr together, and files
    maps each name in outputs that the deck wrote (wrdata) to its text.
    """
    startup = kit_startup()
    with tempfile.TemporaryDirectory(prefix="ngspice_") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck if deck.endswith("\n") else deck + "\n")
        # ngspice evaluates the models on two threads unless its init file says otherwise.
        # SPICE_USERINIT_DIR points at this folder so that no other .spiceinit is read.
        (Path(folder) / ".spiceinit").write_text("\n".join(startup + ["set num_threads=1"]) + "\n")
        result = subprocess.run(
            ["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=timeout,
            env={**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": folder},
        )
        files = {}
        for name in outputs:
            written = Path(folder) / name
            if written.is_file():
                files[name] = written.read_text()
    log = result.stdout + "\n" + result.stderr
    return result.returncode != 0 or printed_error(log), result.stdout, log, files


def printed_error(log):
    """True when a line of the log starts with Error or Fatal.

    A sweep's progress counter ends in a carriage return, and the message that
    follows it shares its line, so a carriage return also starts a line here.
    """
    return bool(re.search(r"^(Error|Fatal)", log.replace("\r", "\n"), re.M))


def run(deck, timeout=600, outputs=()):
    """Run one deck and return what it printed, or with outputs also the files it wrote."""
    failed, stdout, log, files = attempt(deck, outputs, timeout)
    if failed:
        raise RuntimeError(f"ngspice failed:\n{log}")
    missing = [name for name in outputs if name not in files]
    if missing:
        raise RuntimeError(f"ngspice wrote no {', '.join(missing)}:\n{log}")
    if outputs:
        return stdout, files
    return stdout
