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
def test_leaky_node_settles_to_its_time_constant():
    # a long window on a node with a time constant keeps S/(4 tau) of charge per unit current squared
    density = np.full(FREQUENCY.size, 3e-24)
    tau, current = 50e-12, 1e-3
    offsets = np.geomspace(1e3, RATE / 2, 201)
    spectrum = jitter.slewing_edge_spectrum(FREQUENCY, density, current, 2e-9, RATE, offsets, time_constant=tau)
    variance = jitter.integrate(offsets, spectrum, 1e3, RATE / 2)
    assert variance == pytest.approx(3e-24 * tau / (4 * current ** 2), rel=0.03)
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


# ---------------------------------------------------------------- impulse sensitivity
def kicked_crossings(sensitivity, charge=20e-15, period=400e-12, spacing=10, kicks=24, chirp=0.0):
    """Rising crossings of an oscillator whose period drifts by chirp each cycle, kicked once every
    spacing cycles at evenly spread phases, each kick stepping the phase by sensitivity(phase) * charge."""
    cycles = spacing * (kicks + 2)
    periods = period + chirp * np.arange(cycles)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    times, phases = [], []
    for index in range(kicks):
        start = spacing * (index + 1)
        phase = 2 * np.pi * index / kicks
        time = edges[start] + phase / (2 * np.pi) * periods[start]
        step = sensitivity(phase) * charge
        edges[start + 1:] -= step / (2 * np.pi) * period
        times.append(time)
        phases.append(phase)
    return edges, np.array(times), np.array(phases)


def test_isf_from_known_kicks():
    def sensitivity(phase):
        return 3e11 * np.cos(phase + 0.7) + 0.5e11

    crossings, times, expected = kicked_crossings(sensitivity, chirp=-2e-15)
    phases, steps = jitter.kick_phase_shifts(crossings, times, 400e-12)
    assert np.allclose(phases, expected, atol=0.02)
    assert np.allclose(steps / 20e-15, sensitivity(expected), rtol=0.02, atol=0.02e11)
    coefficients = jitter.fourier_fit(phases, steps / 20e-15, 3)
    assert coefficients[0] == pytest.approx(0.5e11, rel=0.05)
    assert jitter.fourier_value(coefficients, np.array([-0.7]))[0] == pytest.approx(3.5e11, rel=0.02)
    # a quarter-cycle shift reads the same function later in the cycle
    assert jitter.fourier_value(coefficients, np.array([0.0]), shift=np.pi / 2)[0] == \
        pytest.approx(sensitivity(np.pi / 2), rel=0.02)


def test_a_later_edge_is_a_negative_step():
    crossings, times, _ = kicked_crossings(lambda phase: -1e11, kicks=4)
    _, steps = jitter.kick_phase_shifts(crossings, times, 400e-12)
    assert np.all(steps < 0)


def test_kicks_without_crossings_or_phases_with_a_gap_raise():
    crossings, times, _ = kicked_crossings(lambda phase: 1e11, kicks=4)
    with pytest.raises(jitter.JitterError):
        jitter.kick_phase_shifts(crossings[:30], times, 400e-12)
    with pytest.raises(jitter.JitterError):
        jitter.fourier_fit(np.linspace(0, np.pi, 12), np.ones(12), 3)
    with pytest.raises(jitter.JitterError):
        jitter.fourier_fit(np.linspace(0, 2 * np.pi, 6, endpoint=False), np.ones(6), 3)


def test_oscillator_phase_noise_falls_as_the_square_of_the_offset():
    offsets = np.array([1e5, 1e6])
    noise = jitter.oscillator_phase_noise(offsets, 100.0, np.array([0.0, 0.0]))
    assert noise[0] == pytest.approx(100.0 / (2 * np.pi * 1e5) ** 2)
    assert noise[0] / noise[1] == pytest.approx(100.0)
    with pytest.raises(jitter.JitterError):
        jitter.oscillator_phase_noise(offsets, -1.0, 0.0)


# ---------------------------------------------------------------- switched sources
def test_switched_white_noise_keeps_its_duty_and_slow_noise_its_duty_squared():
    white = np.full(FREQUENCY.size, 1e-22)
    offsets = np.array([1e5, 1e7])
    switched = jitter.switched_spectrum(FREQUENCY, white, 0.025, RATE, offsets)
    assert switched[0] == pytest.approx(0.025 * 1e-22, rel=0.03)
    slow = 1e-12 / FREQUENCY
    switched = jitter.switched_spectrum(FREQUENCY, slow, 0.025, RATE, np.array([1e4]))
    assert switched[0] == pytest.approx(0.025 ** 2 * 1e-16, rel=0.02)
    with pytest.raises(jitter.JitterError):
        jitter.switched_spectrum(FREQUENCY, white, 1.5, RATE, offsets)


# ---------------------------------------------------------------- loop transfers
def model_loop():
    from natiq import loop
    values = loop.Filter(r1=10.4e3, r2=7.4e3, c1=2.9e-12, c2=86e-12, c3=2.0e-12)
    return loop.Loop(values, 200e-6, 80e6, 25.4)


def test_transfers_at_the_crossover_and_far_from_it():
    loop_model = model_loop()
    crossover = loop_model.bandwidth()
    margin = np.radians(loop_model.phase_margin())
    peak = 1 / (2 * np.sin(margin / 2))
    assert jitter.oscillator_transfer(loop_model, crossover) == pytest.approx(peak, rel=1e-6)
    assert jitter.reference_transfer(loop_model, crossover) == pytest.approx(25.4 * peak, rel=1e-6)
    assert jitter.reference_transfer(loop_model, 1e3) == pytest.approx(25.4, rel=1e-3)
    assert jitter.oscillator_transfer(loop_model, 1e3) < 1e-4
    assert jitter.oscillator_transfer(loop_model, 1e9) == pytest.approx(1.0, rel=1e-3)
    assert jitter.control_transfer(loop_model, 1e9) == pytest.approx(80e6 / 1e9, rel=1e-3)
    assert jitter.pump_transfer(loop_model, 1e3) == pytest.approx(2 * np.pi * 25.4 / 200e-6, rel=1e-3)


def test_known_phase_noise_integrates_to_known_jitter():
    # -100 dBc/Hz flat from 10 kHz to 10 MHz at 2441 MHz is 2.917 ps rms
    flat = np.full(FREQUENCY.size, 2e-10)
    assert jitter.rms_jitter(FREQUENCY, flat, 2441e6) == pytest.approx(2.9169e-12, rel=1e-3)
    assert jitter.rms_jitter(FREQUENCY, 4 * flat, 2441e6) == pytest.approx(2 * 2.9169e-12, rel=1e-3)
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(FREQUENCY, flat, 0.0)


# ---------------------------------------------------------------- ngspice files
# an ASCII .noise file of two points in ngspice's own layout
NOISE_TWO_DEVICES = """\
Title: * two-device noise case for the raw reader
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xa.msky130_fd_pr__nfet_01v8\tvoltage-density
\t2\tonoise.m.xa.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+03
\t3.0e-09
\t2.0e-09
\t4.0e-09

 1\t1.000000000000000e+06
\t1.0e-10
\t5.0e-11
\t2.0e-10

"""


def noise_file(folder, text=NOISE_TWO_DEVICES):
    path = folder / "noise_two_devices.raw"
    path.write_text(text)
    return path


def test_raw_reader_keeps_names_and_points(tmp_path):
    raw = bench.read_raw(noise_file(tmp_path))
    assert list(raw) == ["frequency", "onoise.m.xa.msky130_fd_pr__nfet_01v8",
                         "onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf", "onoise_spectrum"]
    assert raw["frequency"].tolist() == [1e3, 1e6]
    assert raw["onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf"].tolist() == [2e-9, 5e-11]


def test_raw_reader_refuses_a_short_or_missing_file(tmp_path):
    text = NOISE_TWO_DEVICES.splitlines()
    short = noise_file(tmp_path, "\n".join(text[:-3]) + "\n")
    with pytest.raises(bench.ngspice.SimulationError):
        bench.read_raw(short)
    with pytest.raises(bench.ngspice.SimulationError):
        bench.read_raw(tmp_path / "absent.raw")


OSCILLATOR = """\
.subckt qvco vdd vss vctrl ib ip in qp qn
+ rlag=1.5
xmn ip in tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrlqp qp gqp vss sky130_fd_pr__res_high_po w=0.69 l={rlag}
xrlqn qn gqn vss sky130_fd_pr__res_high_po w=0.69 l={rlag}
xrlip ip gip vss sky130_fd_pr__res_high_po w=0.69 l={rlag}
xrlin in gin vss sky130_fd_pr__res_high_po w=0.69 l={rlag}
.ends qvco
"""


def test_frozen_oscillator_moves_each_lag_resistor_onto_its_offset_source():
    text, terminals, lags = bench.frozen_oscillator(OSCILLATOR, 1.8, 0.8, 5)
    assert ".param rlag=1.5" in text
    assert "xrlqp lag_gqp gqp vss" in text
    assert "vlag_gqp lag_gqp qp dc 0" in text
    assert terminals == {"xmn": ("ip", "tail")}
    assert lags == {"gqp": "qp", "gqn": "qn", "gip": "ip", "gin": "in"}
    assert "vband0 band0 0 1.8" in text and "vband1 band1 0 0" in text
    with pytest.raises(bench.ngspice.SimulationError):
        bench.frozen_oscillator(OSCILLATOR.replace("xrlin in gin", "xrlin in other"), 1.8, 0.8, 5)


NOR = """\
.subckt gate vdd vss a b y
xpa s a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpb y b s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xinv z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends gate
"""


def test_a_stage_follows_its_stack_and_holds_only_outside_nodes():
    _, _, body = bench.subcircuit(NOR, "gate")
    stage, stack = bench.channel_stage(body, "y", ["vdd", "vss", "a", "b", "y"])
    assert sorted(words[0] for words in stage) == ["xna", "xnb", "xpa", "xpb"]
    assert stack == {"s"}
    assert bench.held_nodes(stage, "y", stack) == ["a", "b"]
    text, source = bench.detector_stage_circuit(2, stage, "y", stack, {"a": 0.9, "b": 0.1}, 1.8)
    assert "xpb_2 drain2 held2_b stack2_s vdd" in text
    assert "vheld2_a held2_a 0 dc 0.900000" in text
    assert source == "vheld2_a"
    with pytest.raises(bench.ngspice.SimulationError):
        bench.channel_stage(body, "nothing", ["vdd", "vss"])
