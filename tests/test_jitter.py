# ---------------------------------------------------------------------------
# tests/test_jitter.py  edge noise, phase noise and jitter arithmetic
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from natiq import jitter
from natiq.benches import jitter as bench

FREQUENCY = np.geomspace(1e3, 1e11, 161)
RATE = 96e6


# ---------------------------------------------------------------- integration
def test_integral_of_known_power_laws():
    assert jitter.integrate(FREQUENCY, 1e-10 / FREQUENCY, 1e4, 1e7) == pytest.approx(1e-10 * math.log(1e3), rel=1e-9)
    assert jitter.integrate(FREQUENCY, np.full(FREQUENCY.size, 2e-20), 1e4, 1e7) == \
        pytest.approx(2e-20 * (1e7 - 1e4), rel=1e-9)
    assert jitter.integrate(FREQUENCY, 1e-2 / FREQUENCY ** 2, 1e4, 1e7) == \
        pytest.approx(1e-2 * (1e-4 - 1e-7), rel=1e-9)


def test_integral_rejects_a_band_outside_the_spectrum_or_garbled_data():
    with pytest.raises(jitter.JitterError):
        jitter.integrate(FREQUENCY, 1 / FREQUENCY, 1e2, 1e7)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(FREQUENCY, 1 / FREQUENCY, 1e7, 1e4)
    bad = 1 / FREQUENCY
    bad[10] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.integrate(FREQUENCY, bad, 1e4, 1e7)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(FREQUENCY, -1 / FREQUENCY, 1e4, 1e7)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(FREQUENCY[::-1], 1 / FREQUENCY, 1e4, 1e7)


# ---------------------------------------------------------------- edge noise
def test_white_current_over_a_window_gives_half_its_density_times_the_window():
    density = np.full(FREQUENCY.size, 3e-24)
    window = 200e-12
    variance = jitter.charge_variance(FREQUENCY, density, window, 1e3)
    assert variance == pytest.approx(3e-24 * window / 2, rel=0.02)


def test_leaky_node_settles_to_its_time_constant():
    # a long window on a node with a time constant keeps S/(4 tau) of charge per unit current squared
    density = np.full(FREQUENCY.size, 3e-24)
    tau = 50e-12
    variance = jitter.charge_variance(FREQUENCY, density, 2e-9, 1e3, time_constant=tau)
    assert variance == pytest.approx(3e-24 * tau / 4, rel=0.03)
    weight = jitter.node_weight(np.array([1e3, 1 / (2 * np.pi * tau)]), 1e-6, tau)
    assert weight[0] == pytest.approx(tau ** 2, rel=1e-3)
    assert weight[1] == pytest.approx(tau ** 2 / 2, rel=1e-3)


def test_white_edge_spectrum_is_flat_and_integrates_to_the_edge_variance():
    density = np.full(FREQUENCY.size, 3e-24)
    window, current = 200e-12, 1e-3
    offsets = np.geomspace(1e4, RATE / 2, 101)
    spectrum = jitter.slewing_edge_spectrum(FREQUENCY, density, current, window, RATE, offsets)
    expected = 3e-24 * window / (current ** 2 * RATE)
    assert spectrum[0] == pytest.approx(expected, rel=0.03)
    assert spectrum[-1] == pytest.approx(expected, rel=0.03)
    variance = jitter.integrate(offsets, spectrum, 1e4, RATE / 2)
    assert variance == pytest.approx(3e-24 * window / (2 * current ** 2), rel=0.03)


def test_slow_current_noise_moves_the_edge_by_window_over_current():
    # a flicker current far below 1/T shifts the edge by i T / I: twice the current halves the error
    flicker = 1e-15 / FREQUENCY
    offsets = np.array([1e4, 1e5])
    window = 200e-12
    one = jitter.slewing_edge_spectrum(FREQUENCY, flicker, 1e-3, window, RATE, offsets)
    two = jitter.slewing_edge_spectrum(FREQUENCY, flicker, 2e-3, window, RATE, offsets)
    assert one[0] == pytest.approx(1e-15 / 1e4 * (window / 1e-3) ** 2, rel=0.02)
    assert two[0] == pytest.approx(one[0] / 4, rel=1e-6)


def test_edge_spectrum_rejects_bad_offsets_and_currents():
    density = np.full(FREQUENCY.size, 3e-24)
    with pytest.raises(jitter.JitterError):
        jitter.slewing_edge_spectrum(FREQUENCY, density, 1e-3, 200e-12, RATE, np.array([1e4, RATE]))
    with pytest.raises(jitter.JitterError):
        jitter.slewing_edge_spectrum(FREQUENCY, density, 0.0, 200e-12, RATE, np.array([1e4]))
    with pytest.raises(jitter.JitterError):
        jitter.slewing_edge_spectrum(FREQUENCY, density, 1e-3, np.nan, RATE, np.array([1e4]))


# ---------------------------------------------------------------- edges in a waveform
def ramp_wave():
    time = np.linspace(0, 4e-9, 4001)
    value = np.clip((time - 1e-9) * 1e9, 0, 1.8)
    value = np.where(time > 3e-9, np.clip(1.8 - (time - 3e-9) * 3.6e9, 0, 1.8), value)
    return time, value


def test_edge_slope_and_direction():
    time, value = ramp_wave()
    rise, rise_slope, _ = jitter.edge_at(time, value, 0.9, "rise", 0.0)
    fall, fall_slope, _ = jitter.edge_at(time, value, 0.9, "fall", 0.0)
    assert rise == pytest.approx(1.9e-9, abs=1e-13)
    assert rise_slope == pytest.approx(1e9, rel=1e-6)
    assert fall == pytest.approx(3.25e-9, abs=1e-13)
    assert fall_slope == pytest.approx(-3.6e9, rel=1e-6)
    assert jitter.transition_window(time, value, rise, 0.0, 0.9) == pytest.approx(0.81e-9, abs=2e-12)
    with pytest.raises(jitter.JitterError):
        jitter.edge_at(time, value, 0.9, "rise", 2e-9)


# ---------------------------------------------------------------- netlist devices
CELL = """\
.subckt buffer vdd vss in out
xa_n mid in vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
xa_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xb_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends buffer
"""


def test_device_lines_join_continuations():
    lines = bench.device_lines(CELL, "buffer", ["xa_n", "xb_p"])
    assert lines[0][-2:] == ["w=1", "l=0.15"]
    assert lines[1][1:3] == ["out", "mid"]


def test_stage_circuit_holds_its_own_devices_and_refuses_a_wrong_gate():
    stage = bench.Stage("buffer", "xbuf", "xb", "mid", "out", "rise")
    text = bench.stage_circuit(3, stage, CELL, 0.8, 1.8)
    assert "xb_n_3 drain3 gate3 0 0 sky130_fd_pr__nfet_01v8" in text
    assert "xb_p_3 drain3 gate3 vdd vdd" in text
    assert "vgate3 gate3 0 dc 0.800000" in text
    wrong = bench.Stage("buffer", "xbuf", "xb", "in", "out", "rise")
    with pytest.raises(bench.ngspice.SimulationError):
        bench.stage_circuit(3, wrong, CELL, 0.8, 1.8)
    with pytest.raises(bench.ngspice.SimulationError):
        bench.device_lines(CELL, "buffer", ["xc_n"])
    with pytest.raises(bench.ngspice.SimulationError):
        bench.device_lines(CELL, "other", ["xa_n"])
