# ---------------------------------------------------------------------------
# tests/test_loop_bench_runs.py  order of the loop bench's runs side by side
# ---------------------------------------------------------------------------
import threading
import time

import numpy as np
import pytest

from natiq import ngspice
from natiq.benches import dtc, loop


@pytest.fixture
def runs(monkeypatch):
    """Stand-ins for the loop bench's simulations that record when each starts and ends."""
    log, lock = [], threading.Lock()

    def note(event):
        with lock:
            log.append(event)

    def timed(name, seconds, result):
        def run(*arguments):
            note(f"{name} start")
            time.sleep(seconds)
            note(f"{name} end")
            return result(*arguments) if callable(result) else result
        return run

    early = {"channel": 2441, "band": 8, "vctrl": 0.9,
             "logic": {"channel": 2441, "lms": 1, "offset": 1, "band": 8, "icode": 16, "preset": 0, "trim": 32}}
    monkeypatch.setattr(loop, "band_plan", timed("band", 0.05, lambda folder, channel: dict(early)))
    monkeypatch.setattr(dtc, "curve", timed("curve", 0.3, np.linspace(0.0, 480e-12, 128)))
    monkeypatch.setattr(loop, "start_phase", lambda delays, gain, channel: 0.0)
    monkeypatch.setattr(loop, "model_inputs", timed("inputs", 0.05, lambda folder, plan: {"icp": 200e-6}))
    monkeypatch.setattr(loop, "settling_run", timed("settling", 0.1, lambda folder, plan: {"plan": plan}))
    monkeypatch.setattr(loop, "core_figures", timed("core", 0.1, lambda folder, plan, cycles: {"plan": plan,
                                                                                                "cycles": cycles}))
    return log


def test_each_run_starts_once_what_it_needs_is_in(runs, tmp_path):
    plan, core, settled, inputs = loop.closed_loop(tmp_path, 2441, 10)
    order = runs.index
    assert order("inputs start") > order("band end")
    assert order("inputs end") < order("curve end")
    assert order("settling start") > order("curve end")
    assert order("core start") > order("curve end")
    assert abs(order("settling start") - order("core start")) == 1
    assert list(plan["logic"])[:2] == ["channel", "gain"]
    assert float(plan["logic"]["gain"]) == pytest.approx(1 / 2441e6 / (480e-12 / 127), rel=1e-6)
    assert core["cycles"] == 10 and core["plan"]["logic"] == plan["logic"]
    assert core["plan"]["folder"] == tmp_path / "core" and settled["plan"]["folder"] == tmp_path / "settling"
    assert inputs == {"icp": 200e-6}


def test_the_whole_core_alone_runs_no_settling_run(runs, tmp_path):
    plan, core, settled, inputs = loop.closed_loop(tmp_path, 2441, 40, settling=False)
    assert settled is None and inputs is None and core["cycles"] == 40
    assert not any(event.startswith(("settling", "inputs")) for event in runs)


def test_a_failed_run_fails_the_bench_after_the_others_end(runs, tmp_path, monkeypatch):
    def fails(*arguments):
        raise ngspice.SimulationError("settling: ngspice failed")

    monkeypatch.setattr(loop, "settling_run", fails)
    with pytest.raises(ngspice.SimulationError, match="settling"):
        loop.closed_loop(tmp_path, 2441, 10)
    assert runs[-1] == "core end"


def test_a_dtc_under_one_vco_period_fails(tmp_path):
    early = {"channel": 2441, "logic": {"channel": 2441}}
    with pytest.raises(ngspice.SimulationError, match="under one VCO period"):
        loop.with_dtc(early, np.linspace(0.0, 300e-12, 128))
