# ---------------------------------------------------------------------------
# tests/test_measure.py  edge, frequency and phase measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq import measure


def sine(frequency, phase_deg=0.0, cycles=40, points=200):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, np.sin(2 * np.pi * frequency * time + np.radians(phase_deg))


def test_frequency_of_known_sine():
    time, value = sine(2.441e9)
    assert measure.frequency(time, value, 0.0) == pytest.approx(2.441e9, rel=1e-5)


def test_frequency_last_cycles_sees_a_step():
    time = np.linspace(0, 40e-9, 80001)
    phase = np.where(time < 20e-9, 1e9 * time, 20 + 2e9 * (time - 20e-9))
    value = np.sin(2 * np.pi * phase)
    assert measure.frequency(time, value, 0.0, cycles=10) == pytest.approx(2e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time > 2e-9) & (time < 5e-9), 1.0, 0.0)
    assert measure.crossings(time, value, 0.5, "rise")[0] == pytest.approx(2e-9, abs=2e-12)
    assert measure.crossings(time, value, 0.5, "fall")[0] == pytest.approx(5e-9, abs=2e-12)


def test_phase_lead_sign():
    time, i = sine(1e9)
    _, q_lead = sine(1e9, 90.0)
    _, q_lag = sine(1e9, -90.0)
    assert measure.phase_lead_deg(time, q_lead, i, 0.0) == pytest.approx(90.0, abs=0.5)
    assert measure.phase_lead_deg(time, q_lag, i, 0.0) == pytest.approx(-90.0, abs=0.5)


def test_slope():
    assert measure.slope([0.35, 0.9, 1.45], [2.40e9, 2.44e9, 2.48e9]) == pytest.approx(0.08e9 / 1.1, rel=1e-9)


@pytest.mark.parametrize("time, value", [([0, 1], [0, 1]), ([0, 1, 1], [0, 1, 0]), ([0, 1, 2], [0, np.nan, 1]), ([0, 1, 2], [0, 1])])
def test_garbled_waveforms_raise(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_too_few_edges_raise():
    time = np.linspace(0, 1, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros(100), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.slope([1.0], [2.0])
