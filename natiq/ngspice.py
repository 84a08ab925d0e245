# ---------------------------------------------------------------------------
# natiq/ngspice.py  batch ngspice runs and their data files
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import kit

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|Undefined parameter|Too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt", re.M)


class SimulationError(RuntimeError):
    pass


def run_folder(name):
    """The bench's working folder: signoff's run folder, else build/<corner>/<name>."""
    given = os.environ.get("SIGNOFF_DIR")
    folder = Path(given) / name if given else kit.ROOT / "build" / kit.corner_name() / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(folder, name, body, cells, timeout=1800):
    """Run one deck in folder. The body is plain ngspice, without models or cells."""
    folder = Path(folder)
    header = kit.header_path(folder)
    netlist = kit.netlist_path(folder, cells)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* natiq {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    log = folder / f"{name}.log"

    # one thread a run, and the start-up file beside the deck
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran over {timeout} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or FATAL.search(text):
        found = FATAL.search(text)
        raise SimulationError(f"{name}: ngspice failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {log}")
    return text


def measures(text):
    """The values of .meas and print lines, by name; a failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)
    if failed:
        raise SimulationError(f"measure {' '.join(a or b for a, b in failed)} failed")
    values = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", text):
        values[name.lower()] = float(value)
    return values


def read_table(path, columns):
    """A wrdata file as an array of (time, value, ...) with the given number of signals."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
    return np.column_stack([data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)])


def distinct_times(table):
    """The rows of a (time, value, ...) table whose time rises. ngspice can step by under 1e-17 s
    at a source's breakpoint, which wrdata prints as the same time, so a repeated time is dropped;
    a time that falls raises."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table[:, 0])):
        raise SimulationError("a table needs two rows or more with a finite time in the first column")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise SimulationError(f"the time falls at {table[1:, 0][steps < 0][0]:.6e} s")
    return table[np.concatenate([[True], steps > 0])]


def emit(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  $ {unit}" if unit else ""), flush=True)


def emit_cpu():
    """The bench's CPU time, its own and its simulators', as the last figure it prints."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("bench_cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime, "s")
