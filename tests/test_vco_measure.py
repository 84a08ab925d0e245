# ---------------------------------------------------------------------------
# tests/test_vco_measure.py  VCO bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq import measure
from natiq.benches import vco


def chirp(start, rate, duration=20e-9, points=200000):
    time = np.linspace(0, duration, points)
    return time, np.sin(2 * np.pi * (start * time + 0.5 * rate * time ** 2))


# ---------------------------------------------------------------- cycle frequency
def test_cycle_frequencies_follow_a_chirp():
    time, value = chirp(2.4e9, 5e18)
    centres, frequencies = vco.cycle_frequencies(time, value)
    assert frequencies == pytest.approx(2.4e9 + 5e18 * centres, rel=2e-4)


def test_cycle_frequencies_need_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        vco.cycle_frequencies(time, np.zeros(100))


def test_cycle_means_of_a_ramp():
    time = np.linspace(0, 10e-9, 10001)
    edges = np.array([1e-9, 3e-9, 4e-9])
    assert vco.cycle_means(time, time * 1e9, edges) == pytest.approx([2.0, 3.5], rel=1e-6)


def test_cycle_means_cancel_ripple():
    time = np.linspace(0, 10e-9, 100001)
    value = 0.9 + 0.1 * np.sin(2 * np.pi * 2e9 * time)
    edges = np.arange(1, 9) * 0.5e-9 + 0.5e-9
    assert vco.cycle_means(time, value, edges) == pytest.approx(np.full(7, 0.9), abs=1e-5)


@pytest.mark.parametrize("edges", [[1e-9], [3e-9, 1e-9], [1e-9, 20e-9]])
def test_cycle_means_reject_bad_edges(edges):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        vco.cycle_means(time, time, edges)


# ---------------------------------------------------------------- quadrature
@pytest.mark.parametrize("lead, error", [(90.0, 0.0), (93.0, 3.0), (86.0, 4.0), (-90.0, 180.0), (-87.0, 177.0),
                                         (270.0, 180.0), (450.0, 0.0)])
def test_quadrature_error(lead, error):
    assert vco.quadrature_error_deg([lead]) == pytest.approx(error, abs=1e-9)


def test_quadrature_error_takes_the_worst_in_either_order():
    assert vco.quadrature_error_deg([89.0, 95.0, 91.0]) == pytest.approx(5.0)
    assert vco.quadrature_error_deg([95.0, 89.0, 91.0]) == pytest.approx(5.0)


def test_quadrature_error_of_a_wrong_sequence_waveform():
    time = np.linspace(0, 20e-9, 200001)
    i = np.sin(2 * np.pi * 2.44e9 * time)
    q_lag = np.sin(2 * np.pi * 2.44e9 * time - np.pi / 2)
    lead = measure.phase_lead_deg(time, q_lag, i, 0.0)
    assert vco.quadrature_error_deg([lead]) == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("leads", [[], [np.nan], [90.0, np.inf]])
def test_quadrature_error_rejects_garbage(leads):
    with pytest.raises(measure.MeasureError):
        vco.quadrature_error_deg(leads)


# ---------------------------------------------------------------- band overlap
def test_overlap_is_the_smallest_adjacent_one():
    last_small = [(2300e6, 2390e6), (2320e6, 2410e6), (2390e6, 2480e6)]
    first_small = [(2300e6, 2390e6), (2370e6, 2460e6), (2390e6, 2480e6)]
    assert vco.band_overlap(last_small) == pytest.approx(20e6)
    assert vco.band_overlap(first_small) == pytest.approx(20e6)


def test_overlap_goes_negative_on_a_gap():
    assert vco.band_overlap([(2300e6, 2380e6), (2390e6, 2470e6)]) == pytest.approx(-10e6)


@pytest.mark.parametrize("ranges", [[(2300e6, 2390e6)], [(2390e6, 2300e6), (2400e6, 2480e6)],
                                    [(2300e6, np.nan), (2400e6, 2480e6)], [2300e6, 2390e6]])
def test_overlap_rejects_garbage(ranges):
    with pytest.raises(measure.MeasureError):
        vco.band_overlap(ranges)


# ---------------------------------------------------------------- Kvco
def test_kvco_is_the_local_slope_at_mid_window():
    control = np.linspace(0.35, 1.45, 221)
    frequency = 2.40e9 + 80e6 * (control - 0.9) + 100e6 * (control - 0.9) ** 3
    # least squares over a uniform span of +-0.15 V adds 0.6 * 0.15^2 of the cubic term
    assert vco.kvco(control, frequency) == pytest.approx(80e6 + 100e6 * 0.6 * 0.15 ** 2, rel=0.01)
    assert vco.kvco(control[::-1], frequency[::-1]) == pytest.approx(vco.kvco(control, frequency))


def test_kvco_sign_follows_the_curve():
    control = np.linspace(0.35, 1.45, 111)
    assert vco.kvco(control, 2.4e9 - 50e6 * control) == pytest.approx(-50e6, rel=1e-9)


def test_kvco_needs_points_near_the_middle():
    with pytest.raises(measure.MeasureError):
        vco.kvco([0.35, 0.4, 1.4, 1.45], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(measure.MeasureError):
        vco.kvco([0.8, 0.9], [1.0, 2.0, 3.0])


# ---------------------------------------------------------------- drift
def test_drift_of_a_chirp_is_its_rate_times_the_gap():
    time, value = chirp(2.4e9, 4e13, duration=260e-9, points=2_000_000)
    # 4e13 Hz/s over the 195 ns between window centres is 7.8 MHz
    assert vco.drift(time, value) == pytest.approx(7.8e6, rel=0.02)


def test_drift_keeps_its_sign():
    time, value = chirp(2.4e9, -4e13, duration=260e-9, points=2_000_000)
    assert vco.drift(time, value) == pytest.approx(-7.8e6, rel=0.02)


def test_drift_of_a_steady_tone_is_nought():
    time, value = chirp(2.4e9, 0.0, duration=260e-9, points=2_000_000)
    assert abs(vco.drift(time, value)) < 1e3


def test_drift_needs_both_windows():
    time, value = chirp(2.4e9, 0.0, duration=100e-9, points=500_000)
    with pytest.raises(measure.MeasureError):
        vco.drift(time, value)
