# ---------------------------------------------------------------------------
# tests/test_ngspice.py  data tables from ngspice runs
# ---------------------------------------------------------------------------
import os
import subprocess
import threading
import time

import numpy as np
import pytest

from natiq import kit, ngspice


def test_repeated_times_are_dropped():
    table = np.array([[0.0, 1.0], [1e-9, 2.0], [1e-9, 2.5], [1e-9, 3.0], [2e-9, 4.0]])
    kept = ngspice.distinct_times(table)
    assert kept[:, 0].tolist() == [0.0, 1e-9, 2e-9]
    assert kept[:, 1].tolist() == [1.0, 2.0, 4.0]


def test_a_rising_table_is_kept_whole():
    table = np.column_stack([np.linspace(0, 1e-9, 11), np.arange(11.0)])
    assert np.array_equal(ngspice.distinct_times(table), table)


def test_falling_or_garbled_times_fail():
    with pytest.raises(ngspice.SimulationError):
        ngspice.distinct_times([[0.0, 1.0], [2e-9, 2.0], [1e-9, 3.0]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.distinct_times([[0.0, 1.0], [float("nan"), 2.0]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.distinct_times([[0.0, 1.0]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.distinct_times([0.0, 1.0, 2.0])


# ---------------------------------------------------------------- runs side by side
def test_jobs_side_by_side_return_in_order():
    finished = []

    def job(value, delay):
        time.sleep(delay)
        finished.append(value)
        return value * 2

    assert ngspice.side_by_side((job, 1, 0.2), (job, 2, 0.0)) == [2, 4]
    assert finished == [2, 1]


def test_an_error_comes_after_every_job_has_ended():
    finished = []

    def fails():
        raise ngspice.SimulationError("first")

    def slow():
        time.sleep(0.2)
        finished.append(True)

    with pytest.raises(ngspice.SimulationError, match="first"):
        ngspice.side_by_side((fails,), (slow,))
    assert finished == [True]


def test_process_cpu_and_exit_code(tmp_path):
    busy = ["python3", "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"]
    code, seconds = ngspice._run(busy, tmp_path, dict(os.environ), tmp_path / "busy.log", 30)
    assert code == 0
    assert 0.28 < seconds < 0.55
    code, seconds = ngspice._run(["python3", "-c", "import time; time.sleep(0.5)"], tmp_path, dict(os.environ),
                                 tmp_path / "idle.log", 30)
    assert code == 0 and seconds < 0.2
    both = "import sys\nprint('out a', end='', flush=True)\nprint('err', file=sys.stderr, flush=True)\nprint(' = 1')\nraise SystemExit(3)"
    code, _ = ngspice._run(["python3", "-c", both], tmp_path, dict(os.environ), tmp_path / "fails.log", 30)
    assert code == 3
    assert (tmp_path / "fails.log").read_text() == "out a = 1\nerr\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["busy.log", "fails.log", "idle.log"]


def test_a_run_past_its_time_is_stopped(tmp_path):
    started = time.monotonic()
    code, _ = ngspice._run(["sleep", "30"], tmp_path, dict(os.environ), tmp_path / "sleep.log", 0.3)
    assert code is None
    assert time.monotonic() - started < 5


def test_cpu_is_summed_by_folder_and_thread(tmp_path):
    inner, other = tmp_path / "loop" / "core", tmp_path / "model"
    ngspice._record(inner, "core", 2.0)
    ngspice._record(tmp_path / "loop", "plan", 1.0)
    ngspice._record(other, "bands", 4.0)
    assert ngspice.cpu_under(tmp_path / "loop") == 3.0
    assert ngspice.cpu_under(inner) == 2.0
    assert ngspice.cpu_under(tmp_path / "elsewhere") == 0.0
    before = ngspice.cpu_of_thread()
    ngspice.side_by_side((ngspice._record, other, "kicks", 8.0))
    assert ngspice.cpu_of_thread() == before
    ngspice._record(other, "noise", 0.5)
    assert ngspice.cpu_of_thread() == before + 0.5


# ---------------------------------------------------------------- the machine's cores
def _holder(pool, held, release, level=0):
    with pool.take(level):
        held.append(threading.current_thread().name)
        release.wait(5)


def test_a_core_is_held_by_one_run_at_a_time(tmp_path):
    pool = ngspice.CorePool(tmp_path, 1, poll=0.01)
    held, release = [], threading.Event()
    threads = [threading.Thread(target=_holder, args=(pool, held, release), name=name) for name in "ab"]
    for thread in threads:
        thread.start()
    time.sleep(0.3)
    assert len(held) == 1
    release.set()
    for thread in threads:
        thread.join(5)
    assert sorted(held) == ["a", "b"]


def test_a_run_that_goes_first_takes_the_next_free_core(tmp_path):
    """A run of a higher level takes the core that frees next, ahead of a run that waited before it."""
    pool = ngspice.CorePool(tmp_path, 1, poll=0.01)
    held = []
    releases = {name: threading.Event() for name in ("holder", "late", "first")}
    threads = []
    for name, level in (("holder", 0), ("late", 0), ("first", 1)):
        threads.append(threading.Thread(target=_holder, args=(pool, held, releases[name], level), name=name))
        threads[-1].start()
        time.sleep(0.1)
    releases["holder"].set()
    time.sleep(0.3)
    assert held == ["holder", "first"]
    releases["first"].set()
    releases["late"].set()
    for thread in threads:
        thread.join(5)
    assert held == ["holder", "first", "late"]
    assert not list(tmp_path.glob("want-*"))


def test_runs_of_higher_levels_take_the_next_free_cores_first(tmp_path):
    pool = ngspice.CorePool(tmp_path, 1, poll=0.01)
    held = []
    releases = {name: threading.Event() for name in ("holder", "late", "one", "two")}
    threads = {}
    for name, level in (("holder", 0), ("late", 0), ("one", 1), ("two", 2)):
        threads[name] = threading.Thread(target=_holder, args=(pool, held, releases[name], level), name=name)
        threads[name].start()
        time.sleep(0.1)
    for name in ("holder", "two", "one"):
        releases[name].set()
        time.sleep(0.3)
    assert held == ["holder", "two", "one", "late"]
    releases["late"].set()
    for thread in threads.values():
        thread.join(5)
    assert not list(tmp_path.glob("want-*"))


def test_a_want_file_of_an_ended_process_is_cleared(tmp_path):
    ended = subprocess.run(["python3", "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    (tmp_path / f"want-2-{ended.stdout.strip()}-1").touch()
    pool = ngspice.CorePool(tmp_path, 1, poll=0.01)
    with pool.take():
        pass
    assert not list(tmp_path.glob("want-*"))


def test_a_killed_holder_frees_its_core(tmp_path):
    pool = ngspice.CorePool(tmp_path, 1, poll=0.01)
    code = (f"import fcntl, os, time\nhandle = os.open({str(tmp_path / 'core-0')!r}, os.O_RDWR | os.O_CREAT)\n"
            "fcntl.flock(handle, fcntl.LOCK_EX)\nprint('held', flush=True)\ntime.sleep(60)")
    holder = subprocess.Popen(["python3", "-c", code], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    taken = threading.Event()

    def take():
        with pool.take():
            taken.set()

    thread = threading.Thread(target=take)
    thread.start()
    time.sleep(0.3)
    assert not taken.is_set()
    holder.kill()
    holder.wait()
    thread.join(5)
    assert taken.is_set()


def test_side_by_side_jobs_take_the_callers_choice_of_the_dtc_schematic(tmp_path, monkeypatch):
    """A bench running the DTC's schematic beside its extraction starts runs side by side from
    the schematic's thread; each must take the schematic, and runs started elsewhere the netlist."""
    given = tmp_path / "given.spice"
    given.write_text("* dtc, extracted by magic\n.subckt dtc a b\nr1 a b 1\n.ends dtc\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    folders = [tmp_path / name for name in ("one", "two", "three")]
    for folder in folders:
        folder.mkdir()

    def netlist(folder):
        return kit.netlist_path(folder, ["dtc"])

    with kit.dtc_schematic():
        inside = ngspice.side_by_side((netlist, folders[0]), (netlist, folders[1]))
    outside = ngspice.side_by_side((netlist, folders[2]))
    assert inside == [folders[0] / "cells.spice", folders[1] / "cells.spice"]
    for path in inside:
        assert "r1 a b 1" not in path.read_text()
    assert outside == [given]
