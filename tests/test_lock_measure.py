# ---------------------------------------------------------------------------
# tests/test_lock_measure.py  lock, count and correction measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq import lock_measure as lock
from natiq.measure import MeasureError

PERIOD = 1 / 96e6


def test_phase_errors_sign_and_size():
    reference = np.arange(40) * PERIOD
    divider = reference + 12e-12
    _, errors = lock.phase_errors(divider, reference, PERIOD)
    assert errors == pytest.approx(np.full(40, 12e-12), abs=1e-15)
    _, errors = lock.phase_errors(reference - 7e-12, reference, PERIOD)
    assert errors[5] == pytest.approx(-7e-12, abs=1e-15)


def test_last_cycles_takes_largest_in_both_orders():
    reference = np.arange(40) * PERIOD
    offsets = np.zeros(40)
    offsets[-3], offsets[-10] = 5e-12, -9e-12
    assert lock.last_cycles_error(reference + offsets, reference, PERIOD) == pytest.approx(9e-12)
    assert lock.last_cycles_error(reference - offsets, reference, PERIOD) == pytest.approx(9e-12)
    offsets[-30] = 50e-12
    assert lock.last_cycles_error(reference + offsets, reference, PERIOD) == pytest.approx(9e-12)


def test_frequency_error_ppm():
    time = np.linspace(0, 1e-6, 1001)
    phase = 2441e6 * 5e-6 * time
    assert lock.frequency_error_ppm(time, phase, 0.5e-6, 1e-6, 2441e6) == pytest.approx(5.0)
    assert lock.frequency_error_ppm(time, -phase, 0.5e-6, 1e-6, 2441e6) == pytest.approx(-5.0)


def test_counts_and_errors():
    oscillator = np.arange(1000) * 0.4e-9 - 0.1e-9
    ratios = np.array([25, 26, 24, 25, 26])
    divider = np.concatenate([[0.0], np.cumsum(ratios) * 0.4e-9]) + 0.05e-9
    counts = lock.periods_in_cycles(oscillator, divider)
    assert list(counts) == list(ratios)
    assert lock.count_errors(counts, ratios) == 0
    assert lock.count_errors(counts, ratios[::-1]) == 4


def test_ratios_read_msb_first():
    time = np.linspace(0, 10e-9, 1001)
    levels = np.zeros((time.size, 4))
    levels[:, 0] = 1.8                              # d3
    levels[time > 5e-9, 2] = 1.8                    # d1 from 5 ns: 26
    levels[time <= 5e-9, 3] = 1.8                   # d0 up to 5 ns: 25
    assert list(lock.ratios_at(time, levels, [2e-9, 8e-9], 1.8)) == [25, 26]
    assert list(lock.ratios_at(time, levels[:, ::-1], [2e-9, 8e-9], 1.8)) == [16 + 8 + 1, 16 + 4 + 1]
    with pytest.raises(MeasureError):
        lock.ratios_at(time, levels[:, :3], [2e-9], 1.8)
    with pytest.raises(MeasureError):
        lock.ratios_at(time, levels, [20e-9], 1.8)


def test_charge_and_correction_sign():
    time = np.linspace(0, 10 * PERIOD, 100001)
    reference = np.arange(11) * PERIOD
    current = np.zeros_like(time)
    pulse = 200e-6
    for index, edge in enumerate(reference[:-1]):
        width = 20e-12 if index >= 4 else 0.0
        current[(time >= edge + 1e-9) & (time < edge + 1e-9 + width)] = -pulse
    charges = lock.charge_per_cycle(time, current, reference)
    assert charges[5] == pytest.approx(-pulse * 20e-12, rel=0.05)
    assert lock.correction_sign(charges, 4, 20e-12, pulse) == 1
    assert lock.correction_sign(-charges, 4, 20e-12, pulse) == -1
    assert lock.correction_sign(charges * 0.1, 4, 20e-12, pulse) == 0


def test_step_charge_removes_the_trend():
    ramp = 1e-15 * np.arange(10)
    stepped = ramp + np.where(np.arange(10) >= 5, -4e-15, 0.0)
    assert lock.step_charge(stepped, 5) == pytest.approx(-4e-15, rel=1e-6)
    assert lock.step_charge(ramp, 5) == pytest.approx(0.0, abs=1e-21)
    assert lock.correction_sign(stepped, 5, 20e-12, 200e-6) == 1
    assert lock.correction_sign(-stepped, 5, 20e-12, 200e-6) == -1


@pytest.mark.parametrize("call", [
    lambda: lock.phase_errors([], [0.0, 1.0], PERIOD),
    lambda: lock.phase_errors([1.0, 0.5], [0.0, 1.0], PERIOD),
    lambda: lock.phase_errors([0.6 * PERIOD], [0.0, 1.0], PERIOD),
    lambda: lock.periods_in_cycles([0.0, 1.0], [0.5]),
    lambda: lock.count_errors([25, 25], [25]),
    lambda: lock.frequency_error_ppm([0, 1, 2], [0, np.nan, 1], 0, 1, 1e9),
    lambda: lock.correction_sign([1.0, 2.0], 0, 20e-12, 1e-4),
    lambda: lock.step_charge([1.0, 2.0, 3.0], 1),
])
def test_garbled_inputs_raise(call):
    with pytest.raises(MeasureError):
        call()


# ---------------------------------------------------------------- sign balance
def test_high_share_of_a_known_pattern():
    time = np.arange(0, 100e-9, 1e-11)
    level = np.where((time // 10e-9) % 4 == 0, 1.8, 0.0)
    samples = np.arange(10) * 10e-9 + 5e-9
    assert lock.high_share(time, level, samples, 1.8) == pytest.approx(0.3)
    assert lock.high_share(time, 1.8 - level, samples, 1.8) == pytest.approx(0.7)


def test_high_share_refuses_samples_outside_or_garbled_levels():
    time = np.arange(0, 100e-9, 1e-11)
    level = np.zeros(time.size)
    with pytest.raises(MeasureError):
        lock.high_share(time, level, [50e-9, 120e-9], 1.8)
    level[3] = np.nan
    with pytest.raises(MeasureError):
        lock.high_share(time, level, [50e-9], 1.8)


# ---------------------------------------------------------------- gap after a step
def test_gap_after_step_of_a_known_difference():
    modelled = np.zeros(30)
    measured = np.full(30, 2e-12)          # a constant offset is taken out by the baseline
    measured[12] += 10e-12
    assert lock.gap_after_step(measured, modelled, 10, 8, 100e-12) == pytest.approx(0.10)


def test_gap_after_step_sees_both_signs_and_ignores_the_baseline_cycles():
    modelled = np.zeros(30)
    measured = np.zeros(30)
    measured[3] = 50e-12                   # before the baseline window
    measured[15] = -6e-12
    measured[20] = 4e-12
    assert lock.gap_after_step(measured, modelled, 10, 5, 20e-12) == pytest.approx(0.30)
    assert lock.gap_after_step(modelled, measured, 10, 5, 20e-12) == pytest.approx(0.30)


@pytest.mark.parametrize("measured, modelled, index, baseline, scale", [
    (np.zeros(10), np.zeros(9), 5, 2, 1.0),
    (np.zeros(10), np.zeros(10), 1, 2, 1.0),
    (np.zeros(10), np.zeros(10), 10, 2, 1.0),
    (np.array([0.0] * 9 + [np.nan]), np.zeros(10), 5, 2, 1.0),
    (np.zeros(10), np.zeros(10), 5, 2, 0.0),
])
def test_gap_after_step_refuses_garbled_input(measured, modelled, index, baseline, scale):
    with pytest.raises(MeasureError):
        lock.gap_after_step(measured, modelled, index, baseline, scale)
