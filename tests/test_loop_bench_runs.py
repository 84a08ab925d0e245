# ---------------------------------------------------------------------------
# tests/test_loop_bench_runs.py  loop bench runs: order and the core's trim
# ---------------------------------------------------------------------------
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from natiq import measure, ngspice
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


# ---------------------------------------------------------------------------
# whole-core run: warm-up, trim and reference in one run
# ---------------------------------------------------------------------------
SLOPE = 80e6


@pytest.fixture
def core_plan(tmp_path, monkeypatch):
    logic = tmp_path / "natiq_cosim_build.vvp"
    logic.touch()
    monkeypatch.setattr(loop.rtl, "build", lambda name: logic)
    plan = {"folder": tmp_path, "channel": 2441, "band": 8, "curve": np.polynomial.Polynomial([2370e6, SLOPE]),
            "varactor": 2e-12, "vctrl": 0.8875, "icp": 200e-6,
            "logic": {"channel": 2441, "lms": 1, "offset": 1, "band": 8, "icode": 16, "preset": 0, "trim": 32}}
    return loop.with_dtc(plan, np.linspace(1.2e-9, 1.68e-9, 128))


def test_core_deck_stops_trims_and_goes_on(core_plan):
    deck = loop.core_deck(dict(core_plan, max_step=8e-12), 10, "core")
    control = deck[deck.index(".control"):]
    order = ["stop when time > 6.100000e-08", "\nrun\n", "delete all",
             "meas tran trim_first when v(tap_p)=0.900000 rise=1 from=4.600000e-08",
             "meas tran trim_second when v(tap_p)=0.900000 rise=2 from=4.600000e-08",
             "meas tran trim_last when v(tap_p)=0.900000 rise=last from=4.600000e-08",
             f"let trim_vctrl = ({2441e6:.9e} - trim_frequency)/{SLOPE:.9e}",
             "alter vtrim dc = trim_vctrl", "stop when v(seen) > 0.5", "resume", "delete all",
             "alter vshift dc = trim_shift", "stop when time > $&trim_end", "resume", "wrdata core.txt"]
    places = [control.index(line) for line in order[:1]]
    for line in order[1:]:
        places.append(control.index(line, places[-1] + 1))
    assert places == sorted(places)

    # the reference, the logic's release and the run's end follow the first edge after the trim
    offset = loop.reference_offset(core_plan)
    assert f"let trim_shift = v(tfirst)[length(time) - 1]*1e-9 + {offset:.6e}" in control
    assert f"let trim_end = trim_shift + {11.5 * loop.PERIOD:.6e}" in control
    assert f".tran 4p {(loop.ARMED + loop.FIRST_EDGE + offset + 11.5 * loop.PERIOD) * 1e12:.1f}p 0 8p" in deck
    assert "time > 6.700000e-08) || v(armed) > 0.5" in deck
    assert "vtrim trim 0 0" in deck and "vshift shift 0 1\n" in deck
    holds = [line for line in deck.splitlines() if line.startswith("bhold")]
    assert len(holds) == 3
    assert all("- (0.88750 + v(trim)*0.5*(1 + tanh((time - 6.300000e-08)/400p))))" in line for line in holds)
    assert all("(time - (v(shift) + 1.562500e-08))" in line for line in holds)
    assert "0.5*(1 + tanh((time - (v(shift) - 2.604167e-09))/20p))" in deck
    assert "tanh((time - (v(shift) + 7.812500e-09))/25p)" in deck
    assert "v(tfirst)*1e-9" not in deck[:deck.index(".control")]
    assert "v(vctrl)=0.8875" in deck and "v(tfirst)=0" in deck
    commands = [line.strip() for line in control.splitlines()]
    assert commands.count("run") == 1 and commands.count("resume") == 2


def test_a_reference_before_the_first_edge_fails(core_plan):
    early = dict(core_plan, delays=core_plan["delays"] + 9e-9)
    with pytest.raises(ngspice.SimulationError, match="before the divider's first edge"):
        loop.core_deck(early, 10, "core")


def trim_deck(frequency, seen=70e-9, offset=8e-9, length=22e-9):
    """An oscillator on tap_p whose frequency moves by SLOPE a volt of the trim, and a first edge seen at
    a fixed time, under the core run's control lines."""
    return f"""
vtrim trim 0 0
vshift shift 0 1
bphase 0 phase i = 1e-9*({frequency:.6e} + {SLOPE:.6e}*v(trim))
cphase phase 0 1e-9
btap tap_p 0 v = 0.9 + 0.5*sin(2*pi*v(phase))
vseen seen 0 pwl(0 0 {seen * 1e12:.1f}p 0 {seen * 1e12 + 10:.1f}p 1)
vtfirst tfirst 0 {seen * 1e9:.3f}
.ic v(phase)=0.1
.tran 4p 200n 0 8p
.control
{loop.trim_lines(2441e6, SLOPE, 0.9, offset, length)}
wrdata trim.txt v(tap_p) v(trim) v(shift)
.endc
"""


@pytest.fixture
def trim_run(tmp_path, monkeypatch):
    (tmp_path / "empty.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "empty.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "empty.spice"))

    def run(frequency):
        text = ngspice.simulate(tmp_path, "trim", trim_deck(frequency), [])
        return ngspice.measures(text), ngspice.read_table(tmp_path / "trim.txt", 3)
    return run


@pytest.mark.parametrize("frequency", [2430e6, 2452e6])
def test_the_trim_puts_the_oscillator_on_the_channel(trim_run, frequency):
    read, table = trim_run(frequency)
    assert read["trim_frequency"] == pytest.approx(frequency, rel=1e-5)
    # the printed frequency holds ten digits
    assert read["trim_vctrl"] == pytest.approx((2441e6 - read["trim_frequency"]) / SLOPE, rel=1e-8)
    assert read["trim_vctrl"] == pytest.approx((2441e6 - frequency) / SLOPE, abs=1e-3)
    assert loop.TRIM_STOP <= read["trim_stop"] < loop.TRIM_STOP + 10e-12
    assert table[-1, 0] == pytest.approx(100e-9, abs=10e-12)
    assert table[-1, 2] == pytest.approx(read["trim_vctrl"], rel=1e-9)
    assert read["trim_shift"] == pytest.approx(78e-9, abs=1e-15) and table[-1, 3] == pytest.approx(78e-9, abs=1e-15)
    assert np.all(table[table[:, 0] < 70e-9, 3] == 1)

    edges = measure.crossings(table[:, 0], table[:, 1], 0.9)
    assert loop.trim_agrees(read, edges) == read["trim_frequency"]
    assert loop.running_frequency(edges, 62e-9, 100e-9) == pytest.approx(2441e6, rel=1e-5)


def test_no_oscillation_stops_the_run_at_the_trim(trim_run, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="failed"):
        trim_run(0.0)
    table = ngspice.read_table(tmp_path / "trim.txt", 3)
    assert table[-1, 0] < loop.TRIM_STOP + 10e-12
    assert np.all(table[:, 2] == 0) and np.all(table[:, 3] == 1)


def test_running_frequency_counts_edges_in_the_window():
    edges = 1e-9 + np.arange(40) / 2.44e9
    assert loop.running_frequency(edges, 2e-9, 15e-9) == pytest.approx(2.44e9, rel=1e-12)
    assert loop.running_frequency(edges[::2], 2e-9, 15e-9) == pytest.approx(1.22e9, rel=1e-12)
    assert loop.running_frequency(edges, edges[3], edges[9]) == pytest.approx(2.44e9, rel=1e-12)
    with pytest.raises(measure.MeasureError):
        loop.running_frequency(edges[::-1], 2e-9, 15e-9)
    with pytest.raises(measure.MeasureError):
        loop.running_frequency(edges, edges[3], edges[4])
    with pytest.raises(measure.MeasureError):
        loop.running_frequency([], 2e-9, 15e-9)


def test_the_run_s_own_read_must_match_its_table():
    edges = loop.WARM_UP + 1.2e-9 + np.arange(40) / 2.44e9
    read = {"trim_stop": 61.004e-9, "trim_frequency": 2.44e9, "trim_vctrl": 0.0125}
    assert loop.trim_agrees(read, edges) == 2.44e9
    with pytest.raises(measure.MeasureError, match="MHz"):
        loop.trim_agrees(dict(read, trim_frequency=2.44e9 * 35 / 36), edges)
    with pytest.raises(measure.MeasureError, match="trim_vctrl"):
        loop.trim_agrees({"trim_stop": 61.004e-9, "trim_frequency": 2.44e9}, edges)


@pytest.fixture
def stalls(monkeypatch):
    """Core runs that stall at every step limit, by method and step limit."""
    tried = []

    def deck(plan, cycles, name):
        tried.append((plan.get("method", loop.CORE_METHODS[0]), plan["max_step"]))
        return "deck"

    def stalled(folder, name, body, cells, timeout=1800):
        (Path(folder) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise ngspice.SimulationError(f"{name}: ngspice failed (Timestep too small)")

    monkeypatch.setattr(loop, "core_deck", deck)
    monkeypatch.setattr(ngspice, "simulate", stalled)
    return tried


def test_a_stalled_core_run_takes_shorter_steps_then_gear(stalls, tmp_path):
    with pytest.raises(loop.CoreMethodError):
        loop.core_figures(tmp_path, {"channel": 2441}, 10)
    trap, gear = loop.CORE_METHODS
    assert stalls == [(trap, 8e-12), (trap, 7e-12), (trap, 6e-12), (gear, 8e-12), (gear, 7e-12), (gear, 6e-12)]


def test_another_failure_of_the_core_run_is_not_retried(stalls, tmp_path, monkeypatch):
    def broken(folder, name, body, cells, timeout=1800):
        (Path(folder) / f"{name}.log").write_text("Error: unknown subckt: xosc\n")
        raise ngspice.SimulationError(f"{name}: ngspice failed (unknown subckt)")

    monkeypatch.setattr(ngspice, "simulate", broken)
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        loop.core_figures(tmp_path, {"channel": 2441}, 10)
    assert stalls == [(loop.CORE_METHODS[0], 8e-12)]
