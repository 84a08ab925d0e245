# ---------------------------------------------------------------------------
# natiq/ngspice.py  batch ngspice runs and their data files
# ---------------------------------------------------------------------------
import contextlib
import fcntl
import os
import random
import re
import signal
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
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
    setup = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
    (folder / ".spiceinit").write_text(setup)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    waited = time.monotonic()
    with CORES.take(_level):
        waited = time.monotonic() - waited
        code, seconds = _run(["ngspice", "-b", deck.name], folder, environment, log, timeout)
    _record(folder, name, seconds, waited)
    if code is None:
        raise SimulationError(f"{name}: ngspice ran over {timeout} s")
    return _checked(name, code, log)


def _checked(name, code, log):
    text = Path(log).read_text(errors="replace")
    if code != 0 or FATAL.search(text):
        found = FATAL.search(text)
        raise SimulationError(f"{name}: ngspice failed ({found[0] if found else 'exit ' + str(code)}); see {log}")
    return text


def _run(argv, folder, environment, log, timeout):
    """Exit code (None after a time-out) and CPU seconds of one process, its output and then its
    error stream in log. The CPU comes from the process's own rusage, so runs side by side are told
    apart. The streams go to two files, because a buffered output stream and an unbuffered error
    stream in one file can split each other's lines."""
    log = Path(log)
    errors = log.with_name(log.name + ".stderr")
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        process = subprocess.Popen(argv, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=error_stream)
        expired = threading.Event()

        def stop():
            expired.set()
            process.send_signal(signal.SIGKILL)

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log, "a") as stream:
        stream.write(errors.read_text(errors="replace"))
    errors.unlink()
    return (None if expired.is_set() else process.returncode), usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- the machine's cores
class CorePool:
    """The machine's cores, shared by every natiq process on it: one lock file a core in folder, and a
    run holds one with flock while its simulator runs, so that the benches that sign-off starts all at
    once run one simulation a core and never more. The lock goes with the process that holds it, so
    a killed bench frees its cores. A run of a level above 0 leaves a file named want-LEVEL-PID-THREAD
    while it waits, and a run takes no core while a live one of a higher level waits."""

    def __init__(self, folder, count, poll=0.25):
        self.folder = Path(folder)
        self.count = count
        self.poll = poll
        self._random = random.Random()

    def _none_above(self, level):
        for want in self.folder.glob("want-*"):
            try:
                _, wanted, pid, _ = want.name.split("-")
                if int(wanted) <= level:
                    continue
                os.kill(int(pid), 0)
                return False
            except (ValueError, ProcessLookupError):
                want.unlink(missing_ok=True)
            except PermissionError:
                return False
        return True

    def _try(self):
        for index in self._random.sample(range(self.count), self.count):
            handle = os.open(self.folder / f"core-{index}", os.O_RDWR | os.O_CREAT, 0o666)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                os.close(handle)
        return None

    @contextlib.contextmanager
    def take(self, level=0):
        """Holds one core for the body. A level above 0 puts the run ahead of every run of a lower level."""
        self.folder.mkdir(parents=True, exist_ok=True)
        level = int(level)
        want = None
        if level > 0:
            want = self.folder / f"want-{level}-{os.getpid()}-{threading.get_ident()}"
            want.touch()
        try:
            while True:
                handle = self._try() if self._none_above(level) else None
                if handle is not None:
                    break
                time.sleep(self.poll * self._random.uniform(0.5, 1.5))
        finally:
            if want is not None:
                want.unlink(missing_ok=True)
        try:
            yield
        finally:
            os.close(handle)


CORES = CorePool(Path(tempfile.gettempdir()) / f"natiq-cores-{os.getuid()}", len(os.sched_getaffinity(0)))
_level = 0


def take_cores_ahead(level):
    """This process's runs take a free core ahead of those of a lower level (0 unless set): the loop
    bench's chain at 2, the model bench's, which the bit-swap fault reruns, at 1."""
    global _level
    _level = int(level)


# ---------------------------------------------------------------- CPU by run
# (folder, thread, CPU seconds, seconds waited for a core)
_ledger = []
_ledger_lock = threading.Lock()


def _record(folder, name, seconds, waited=0.0):
    with _ledger_lock:
        _ledger.append((Path(folder).resolve(), threading.get_ident(), seconds, waited))


def cpu_under(folder):
    """CPU seconds of the ngspice runs made so far in folder and below it."""
    top = Path(folder).resolve()
    with _ledger_lock:
        return sum(entry[2] for entry in _ledger if entry[0] == top or top in entry[0].parents)


def cpu_of_thread():
    """CPU seconds of the ngspice runs made so far by the calling thread."""
    me = threading.get_ident()
    with _ledger_lock:
        return sum(entry[2] for entry in _ledger if entry[1] == me)


def waited():
    """Seconds that this process's runs have waited for a core, summed over the runs."""
    with _ledger_lock:
        return sum(entry[3] for entry in _ledger)


def set_priority(niceness, reason):
    """Sets this process's nice value, which the simulations it starts inherit. A process without the
    right to raise its priority keeps its own and says so."""
    try:
        os.setpriority(os.PRIO_PROCESS, 0, niceness)
    except PermissionError:
        print(f"note: nice {niceness} not granted, {reason}", file=sys.stderr)


def side_by_side(*jobs):
    """Runs each job, a (function, argument, ...) tuple, in a thread of its own and returns their
    results in order. Each ngspice run is a process with one thread, so the jobs' runs share the
    machine's cores. Every job takes the calling thread's choice of the DTC's schematic. Every job
    ends before the first error is raised."""
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = [pool.submit(kit.carried(function), *arguments) for function, *arguments in jobs]
    return [future.result() for future in futures]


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


_started = time.monotonic()


def emit_cpu():
    """The bench's wall time since this module was loaded, and its CPU time, its own and its
    simulators', as the last figures it prints."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("bench_wall_s", time.monotonic() - _started, "s")
    emit("bench_wait_s", waited(), "s that the runs waited for a free core, summed over the runs")
    emit("bench_cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime, "s")
