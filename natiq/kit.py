# ---------------------------------------------------------------------------
# natiq/kit.py  corners, model headers and cell netlists
# ---------------------------------------------------------------------------
import contextlib
import os
import re
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "natiq.limits.toml"
CIRCUITS = ROOT / "circuits"


def corners():
    """The specification's corners, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"


def corner():
    name = corner_name()
    known = corners()
    if name not in known:
        raise SystemExit(f"unknown corner {name!r}; the specification has {', '.join(known)}")
    return known[name]


def _library_section(path, section):
    text = path.read_text()
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SystemExit(f"{path} has no section {section}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header_text(entry, seed=None):
    """Model cards, temperature and supply for one corner, as a standalone run needs them."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = entry["process"] + ("_mm" if seed else "")
    lines = list(_library_section(library, section))

    # passive corners ride on the transistor section
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    if res != "typ":
        text = "\n".join(lines)
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        lines = text.split("\n")

    lines += [f".option seed={seed or 1}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- crossings
# Process, temperature and passives beyond the specification's corners, run outside CI
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot":  {"process": "ff", "vdd": 1.71, "temp": 85,  "res": "low",  "cap": "low"},
    "tt_high": {"process": "tt", "vdd": 1.8,  "temp": 27,  "res": "high", "cap": "high"},
    "tt_low":  {"process": "tt", "vdd": 1.8,  "temp": 27,  "res": "low",  "cap": "low"},
}


# At a crossing the constant-gm bias moves by -31% to +42%, so the benches take their reference
# currents from the bias cell there. CI's netlists hold each bench's own cells alone, so the
# benches take 100 uA references at the specification's corners.
_bias_cell = False


def bias_cell():
    """True when the benches take their reference currents from the bias cell."""
    return _bias_cell


def use_crossing(name, bias_references=True):
    """Points this process's header, supply, temperature and run folders at a crossing, and
    returns the crossing's folder under build/crossings."""
    global _bias_cell
    if name not in CROSSINGS:
        raise SystemExit(f"unknown crossing {name!r}; the crossings are {', '.join(CROSSINGS)}")
    entry = CROSSINGS[name]
    folder = ROOT / "build" / "crossings" / name
    folder.mkdir(parents=True, exist_ok=True)

    # Benches of one crossing may run side by side, so the header is replaced whole.
    header = folder / "header.spice"
    partial = folder / f".header.{os.getpid()}"
    partial.write_text(header_text(entry))
    os.replace(partial, header)
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_VDD=str(entry["vdd"]),
                      SIGNOFF_TEMP=str(entry["temp"]), SIGNOFF_DIR=str(folder))
    _bias_cell = bias_references
    return folder


def header_path(folder):
    """The run's model header: signoff's where it gives one, else one written for the corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    path = Path(folder) / "header.spice"
    path.write_text(header_text(corner(), seed()))
    return path


def seed():
    """The run's mismatch seed, or None for a run without mismatch."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return None
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"SIGNOFF_SEED={text!r} is not a seed (1 or more)")
    return int(text)


_cell_files = {}


def use_dtc_netlist(path):
    """Runs of this process take the DTC from the given netlist instead of its schematic."""
    if not path.is_file():
        raise SystemExit(f"no DTC netlist at {path}")
    _cell_files["dtc"] = path


def _outside_files():
    """Cell files of a run outside sign-off. NATIQ_DTC_NETLIST names the drawn DTC's netlist, which
    make blocks, loop and model build first and pass on."""
    given = os.environ.get("NATIQ_DTC_NETLIST", "").strip()
    if given and "dtc" not in _cell_files:
        use_dtc_netlist(Path(given))
    return _cell_files


# per thread, so that a bench can run the schematic beside the extraction
_dtc_schematic = threading.local()


@contextlib.contextmanager
def dtc_schematic():
    """Runs of this thread inside take the DTC's schematic even where the run's netlist holds its
    extraction. Threads that ngspice.side_by_side starts take the choice over (carried); a thread
    started any other way does not."""
    _dtc_schematic.on = True
    try:
        yield
    finally:
        _dtc_schematic.on = False


def _on_dtc_schematic():
    return getattr(_dtc_schematic, "on", False)


def carried(function):
    """function, to be called in another thread with this thread's choice of the DTC's schematic,
    so that runs a bench starts side by side take the same DTC as the thread that starts them."""
    schematic = _on_dtc_schematic()

    def call(*arguments):
        if not schematic:
            return function(*arguments)
        with dtc_schematic():
            return function(*arguments)
    return call


def netlist_path(folder, cells):
    """The run's cell netlist: signoff's where it gives one, else the schematics of the named cells."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(folder) / "cells.spice"
    if given and not _on_dtc_schematic():
        return Path(given)
    if given:
        text, found = re.subn(r"(?ims)^\.subckt\s+dtc\b.*?^\.ends\b[^\n]*$",
                              lambda _: (CIRCUITS / "dtc.spice").read_text().strip(), Path(given).read_text())
        if found != 1:
            raise SystemExit(f"{given} holds {found} dtc subcircuits")
        path.write_text(text)
        return path
    files = {} if _on_dtc_schematic() else _outside_files()
    path.write_text("".join(files.get(cell, CIRCUITS / f"{cell}.spice").read_text() for cell in cells))
    return path


def dtc_source():
    """'extracted' where the run's DTC is a layout extraction, else 'schematic'."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else _outside_files().get("dtc", CIRCUITS / "dtc.spice")
    extracted = re.search(r"(?im)^\*\s*dtc, extracted by", path.read_text())
    return "extracted" if extracted else "schematic"


def source_note():
    """How a run that holds the DTC was made, for figure notes."""
    return "schematic with the extracted DTC" if dtc_source() == "extracted" else "schematic"


def vdd():
    return float(os.environ.get("SIGNOFF_VDD") or corner()["vdd"])


def temperature():
    return float(os.environ.get("SIGNOFF_TEMP") or corner()["temp"])
