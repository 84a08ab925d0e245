# ---------------------------------------------------------------------------
# natiq/deck_cache.py  ngspice runs made once in a sign-off run
# ---------------------------------------------------------------------------
# Several benches run the same deck at the same corner: the model bench's oscillator bands are
# the vco bench's, its DTC curve is the dtc bench's, and a planted fault reruns a whole bench of
# which it changes only some circuits. Within one sign-off run (NATIQ_RUNS names a folder that
# the Makefile makes for it and removes after), a run whose deck equals one already made, with
# every file that it reads, is not made again: its log and output files are copied from the
# first. Two decks are equal when their text is, with these rules:
#   - comment lines and blank lines are left out, continuation lines joined, and each run of
#     spaces taken as one;
#   - a file of the project that a deck includes is taken by its content, wherever it lies, so
#     that a fault's copy of the project matches where its files match;
#   - a file of the kit under $PDK_ROOT is taken by its path, as the installed kit is read only;
#   - of the subcircuits that the included files define, only those that the deck names, directly
#     or through others, are taken;
#   - any other file that a quoted name in the deck points to (the co-simulated logic) is taken
#     by its content.
# A deck that writes anything but wrdata and write outputs, or a run that fails, is not kept.
import contextlib
import fcntl
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

OUTPUT_COMMANDS = ("wrdata", "write")
# control words after which ngspice writes a file of its own naming
OTHER_WRITERS = re.compile(r"(?im)^\s*(wrs2p|wrnodev|snsave|hardcopy|print\s[^\n]*>|echo\s[^\n]*>|set\s+rawfile|"
                           r"\.save\s+[^\n]*\bfile\b|fprintf|write_)")
INCLUDE = re.compile(r'(?i)^\.(include|inc|incl|lib)\s+"?([^"\s]+)"?\s*(\S*)\s*$')


class DeckError(RuntimeError):
    pass


def folder():
    """The sign-off run's cache folder, or None where no run is shared."""
    given = os.environ.get("NATIQ_RUNS", "").strip()
    return Path(given) if given else None


def _lines(text):
    """Non-blank, non-comment lines, with continuation lines joined and each run of spaces and tabs
    taken as one space."""
    joined = []
    for raw in text.splitlines():
        line = " ".join(raw.split())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _kit_root():
    root = os.environ.get("PDK_ROOT")
    return Path(root).resolve() if root else None


def _expanded(path, kit, depth=0):
    """The lines of a file with the project's includes in place and the kit's by path."""
    if depth > 20:
        raise DeckError(f"includes nest too deep at {path}")
    lines = []
    for line in _lines(Path(path).read_text(errors="replace")):
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        target = Path(found[2])
        if not target.is_absolute():
            target = Path(path).parent / target
        target = target.resolve()
        if kit and kit in target.parents:
            lines.append(f".{found[1].lower()} kit:{target.relative_to(kit)} {found[3]}".strip())
        elif not target.is_file():
            raise DeckError(f"{path} includes {found[2]}, which is not a file")
        elif found[1].lower() == "lib" and found[3]:
            raise DeckError(f"{path} takes a section of the project file {found[2]}")
        else:
            lines += _expanded(target, kit, depth + 1)
    return lines


def _names(line):
    """Every word of a line, lower case, split at spaces, '=', brackets and commas."""
    return set(re.split(r"[\s=()\[\],{}]+", line.lower())) - {""}


def canonical(deck, run_folder):
    """The deck's text as the key takes it (rules above)."""
    kit = _kit_root()
    lines = _expanded(Path(deck), kit)
    top, subcircuits, current = [], {}, None
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise DeckError(f"a .subckt line without a name: {line}")
            current = [line]
            subcircuits.setdefault(words[1].lower(), []).append(current)
        elif lowered.startswith(".ends"):
            if current is None:
                raise DeckError("an .ends line outside a subcircuit")
            current.append(line)
            current = None
        elif current is not None:
            current.append(line)
        else:
            top.append(line)
    if current is not None:
        raise DeckError("a subcircuit without .ends")

    # A subcircuit is taken where any word of a line already taken names it, which takes in every
    # one that an instance can reach, whatever the instance line's form, and perhaps a few more.
    wanted, queue = [], list(top)
    while queue:
        for name in sorted(_names(queue.pop(0)) & subcircuits.keys()):
            if name not in wanted:
                wanted.append(name)
                for body in subcircuits[name]:
                    queue += body[1:]
    text = top + [line for name in sorted(wanted) for body in subcircuits[name] for line in body]

    # files named by quoted words (the co-simulated logic), by content
    for name in sorted(set(re.findall(r'"([^"\s]+)"', "\n".join(top)))):
        path = Path(name) if Path(name).is_absolute() else Path(run_folder) / name
        if path.is_file() and not (kit and kit in path.resolve().parents):
            text.append(f"file {name} {hashlib.sha256(path.read_bytes()).hexdigest()}")
    return "\n".join(text) + "\n"


def outputs(deck_text):
    """The files that the deck's control section writes, or None where it writes others too."""
    if OTHER_WRITERS.search(deck_text):
        return None
    names = []
    for line in _lines(deck_text):
        words = line.split()
        if words[0].lower() in OUTPUT_COMMANDS and len(words) > 1:
            names.append(words[1])
    if any(Path(name).is_absolute() or ".." in Path(name).parts for name in names):
        return None
    return names


def key(deck, run_folder, setup):
    """Hash of the canonical deck and of the start-up file's text."""
    digest = hashlib.sha256()
    digest.update(setup.encode())
    digest.update(canonical(deck, run_folder).encode())
    return digest.hexdigest()


@contextlib.contextmanager
def entry(cache, name, level=0):
    """Holds the entry's lock; yields its folder, which holds 'done' once a run is kept. A caller of
    a level above 0 marks the entry with it before it waits (wanted_level)."""
    cache.mkdir(parents=True, exist_ok=True)
    if level > 0 and wanted_level(cache, name) < level:
        marker = cache / f"{name}.level"
        partial = cache / f"{name}.level.{os.getpid()}"
        partial.write_text(str(int(level)))
        os.replace(partial, marker)
    handle = os.open(cache / f"{name}.lock", os.O_RDWR | os.O_CREAT, 0o666)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield cache / name
    finally:
        os.close(handle)


def wanted_level(cache, name):
    """The highest level of a run that has waited for this entry, 0 where none has."""
    try:
        return int((Path(cache) / f"{name}.level").read_text())
    except (FileNotFoundError, ValueError):
        return 0


def restore(place, run_folder, log):
    """Copies a kept run's log and outputs into run_folder; its CPU seconds."""
    meta = json.loads((place / "done").read_text())
    for name in meta["outputs"]:
        target = Path(run_folder) / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(place / "files" / name, target)
    shutil.copyfile(place / "log", log)
    return float(meta["cpu"])


def keep(place, run_folder, log, names, cpu):
    """Stores a run's log and outputs; a missing output leaves the run unkept."""
    if not all((Path(run_folder) / name).is_file() for name in names):
        return False
    partial = place.with_name(place.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    (partial / "files").mkdir(parents=True)
    for name in names:
        target = partial / "files" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(Path(run_folder) / name, target)
    shutil.copyfile(log, partial / "log")
    (partial / "done").write_text(json.dumps({"outputs": names, "cpu": cpu}))
    shutil.rmtree(place, ignore_errors=True)
    os.replace(partial, place)
    return True
