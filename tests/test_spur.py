# ---------------------------------------------------------------------------
# tests/test_spur.py  fractional spur measurement and its cases
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.special import jv

from natiq import edge_model as em
from natiq import logic_model, loop
from natiq.benches import model
from test_plant import LSB, blocks

CHANNEL = 2402
VCO_PERIOD = 1 / (CHANNEL * 1e6)


def tone_phase(amplitude, harmonic=1, phase=0.0, periods=70):
    """Output phase in cycles with a sinusoidal phase modulation of the given peak (rad)."""
    n = np.arange(48 * periods)
    return amplitude / (2 * np.pi) * np.cos(2 * np.pi * harmonic * n / 48 + phase)


# ---------------------------------------------------------------------------
# Tone and spur
# ---------------------------------------------------------------------------

def test_tone_amplitude_of_a_sawtooth():
    # The fundamental of a sawtooth of peak-to-peak A is A / pi
    saw = np.tile(np.arange(48) / 48, 10)
    assert em.tone_amplitude(saw, 48, 10) == pytest.approx(1 / np.pi, rel=2e-3)
    assert em.tone_amplitude(saw, 48, 10, harmonic=2) == pytest.approx(1 / (2 * np.pi), rel=5e-3)


@pytest.mark.parametrize("amplitude", [0.01, 0.002])
def test_spur_of_a_known_phase_modulation(amplitude):
    ramp = 0.37 * np.arange(48 * 70)
    assert em.spur_dbc(tone_phase(amplitude) + ramp, 48) == pytest.approx(20 * np.log10(amplitude / 2), abs=0.01)


def test_spur_takes_the_largest_harmonic():
    phase = tone_phase(0.001) + tone_phase(0.004, harmonic=3)
    assert em.spur_dbc(phase, 48) == pytest.approx(20 * np.log10(0.002), abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_spur_takes_the_larger_sideband(sign):
    # Two tones in quadrature leave unequal sidebands. Negating the phase mirrors them.
    a, b, shift = 0.3, 0.2, math.pi / 2
    phase = sign * (tone_phase(a) + tone_phase(b, harmonic=2, phase=shift))

    def sideband(k):
        return abs(sum(1j ** (k - 2 * m) * jv(k - 2 * m, a) * 1j ** m * jv(m, b) * np.exp(1j * m * shift)
                       for m in range(-8, 9)))

    carrier = abs(sum(1j ** (-2 * m) * jv(-2 * m, a) * 1j ** m * jv(m, b) * np.exp(1j * m * shift)
                      for m in range(-8, 9)))
    larger = max(sideband(1), sideband(-1), sideband(2), sideband(-2))
    assert sideband(1) != pytest.approx(sideband(-1), rel=0.05)
    assert em.spur_dbc(phase, 48) == pytest.approx(20 * np.log10(larger / carrier), abs=0.02)


def test_garbled_records_raise():
    with pytest.raises(em.ModelError):
        em.spur_dbc(tone_phase(0.01, periods=64), 48)
    with pytest.raises(em.ModelError):
        em.spur_dbc(np.append(tone_phase(0.01), np.nan), 48)
    with pytest.raises(em.ModelError):
        em.spur_dbc(tone_phase(0.01), 47.5)
    with pytest.raises(em.ModelError):
        em.tone_amplitude([], 48)


# ---------------------------------------------------------------------------
# Gain error and bow at 2402 MHz
# ---------------------------------------------------------------------------

def pfd_error(gain_error, bow=0.0):
    """DTC delay minus the one each edge needs, with the logic's arithmetic and a linear DTC."""
    gain = VCO_PERIOD / LSB
    residue, _ = em.accumulator(128, 6144, 0, 48 * 64)
    codes = em.dtc_codes(residue, 6144, gain * (1 + gain_error))
    fraction = residue / 6144
    return codes * LSB + 4 * bow * fraction * (1 - fraction) - VCO_PERIOD * (1 - fraction)


@pytest.mark.parametrize("gain_error", [0.005, -0.005])
def test_half_a_percent_of_gain_error_at_the_pfd(gain_error):
    # 0.5% of a 416 ps sawtooth, over pi
    assert em.tone_amplitude(pfd_error(gain_error), 48, 64) == pytest.approx(0.66e-12, abs=0.02e-12)


def test_ten_ps_bow_at_the_pfd():
    assert em.tone_amplitude(pfd_error(0.0, bow=10e-12), 48, 64) == pytest.approx(4.05e-12, abs=0.05e-12)


def test_gain_error_reaches_the_output_through_the_loop():
    table = blocks()
    band, vctrl = em.lock_point(table, CHANNEL)
    frequency, slope = table.frequency(band, vctrl)
    assert frequency == pytest.approx(CHANNEL * 1e6)
    closed = loop.Loop(table.filter, 200e-6, slope, CHANNEL / 96).closed_loop(2e6)
    expected = 20 * np.log10(np.pi * CHANNEL * 1e6 * 0.6626e-12 * closed)
    for gain_error, spur in ((0.005, expected), (0.0, -90)):
        settings = logic_model.Settings(channel=CHANNEL, lms_enable=False, offset_enable=False,
                                        gain_preset=logic_model.gain_preset_word(VCO_PERIOD / LSB * (1 + gain_error)))
        trace = em.close_loop(table, logic_model.LoopLogic(settings), CHANNEL, band, 16, 4000, vctrl)
        if gain_error:
            assert em.spur_dbc(trace.deviation, 48) == pytest.approx(spur, abs=0.3)
        else:
            assert em.spur_dbc(trace.deviation, 48) < spur


# ---------------------------------------------------------------------------
# Bench cases
# ---------------------------------------------------------------------------

def test_scaled_curve_keeps_its_shape():
    curve = 600e-12 + LSB * np.arange(128) + 2e-12 * np.sin(np.arange(128) / 9)
    scaled = model.scaled_curve(curve, 1050e-12)
    assert scaled[0] == curve[0]
    assert scaled[-1] - scaled[0] == pytest.approx(1050e-12, abs=1e-18)
    share = (scaled - scaled[0]) / (curve - curve[0] + 1e-30)
    assert np.allclose(share[1:], 1050e-12 / (curve[-1] - curve[0]))


def test_bowed_curve_peaks_over_one_period():
    curve = 600e-12 + LSB * np.arange(128)
    bowed = model.bowed_curve(curve, CHANNEL, 10e-12)
    span = VCO_PERIOD / LSB
    middle = int(round(span / 2))
    assert (bowed - curve)[middle] == pytest.approx(10e-12, abs=0.01e-12)
    assert (bowed - curve)[0] == 0 and np.all((bowed - curve)[int(span) + 1:] == 0)


@pytest.mark.parametrize("thresholds, worst", [([1e-12, -3e-12, 2e-12], -4e-12), ([0.0, 5e-12, 2e-12], 4e-12)])
def test_worst_flop_offset_in_either_direction(thresholds, worst):
    data = {"nominal": 1e-12, "thresholds": thresholds}
    assert model.worst_flop_offset(data) == pytest.approx(worst, abs=1e-18)
    assert model.worst_flop_offset({"nominal": 1e-12, "thresholds": thresholds[::-1]}) == pytest.approx(worst, abs=1e-18)


def test_garbled_flop_case_raises():
    for data in ({"thresholds": [1e-12]}, {"nominal": 0.0, "thresholds": []},
                 {"nominal": 0.0, "thresholds": [math.nan]}, {"nominal": "x", "thresholds": [1e-12]}):
        with pytest.raises(model.measure.MeasureError):
            model.worst_flop_offset(data)


def test_logic_pump_code_holds_the_design_product():
    # 80 MHz/V over the presets' 0.564 V at 1.71 V is 43 beats in 20 us against 21, the design
    # product at code 16 of DC current, and at code 11 of the pump's charge gain near lock (1.474)
    assert model.logic_pump_code(300, 343) == 11
    assert model.logic_pump_code(300, 322) == 21
    assert model.logic_pump_code(300, 386) == 5
    assert model.logic_pump_code(300, 386) < model.logic_pump_code(300, 343) < model.logic_pump_code(300, 330)


def test_cal_codes_from_counts():
    table = blocks()
    assert model.cal_codes(table) == [10] * 16
    low = model.cal_codes(table, bias=-1)
    high = model.cal_codes(table, bias=1)
    assert min(low) >= 10 >= max(high)
    assert low != high
    steep = blocks(tuning=[[2330e6 + 20e6 * band, 160e6] for band in range(16)])
    assert set(model.cal_codes(steep)) <= {5}


# ---------------------------------------------------------------------------
# Hop settling
# ---------------------------------------------------------------------------

def decaying(offset, tau=2e-6, before=300, length=6000):
    """Phase in cycles of a frequency error offset e^(-t/tau) from sample before on, 2480 MHz."""
    time = (np.arange(length) - before) / 96e6
    error = offset * tau * (1 - np.exp(-np.maximum(time, 0) / tau))
    return 2480e6 * time + error


@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_settling_of_a_decaying_frequency_error(offset):
    # The 1 us mean is 1 kHz when tau (e^(1/tau) - 1) e^(-t/tau) = 1e-3 us, at 14.34 us for tau = 2 us
    assert em.settling_time(decaying(offset), 1 / 96e6, 2480e6, 300) == pytest.approx(14.34e-6, abs=0.02e-6)
    assert em.settling_time(decaying(offset / 2), 1 / 96e6, 2480e6, 300) == pytest.approx(12.95e-6, abs=0.02e-6)


def test_settling_refuses_a_short_or_garbled_record():
    with pytest.raises(em.ModelError):
        em.settling_time(decaying(1e6, length=2000), 1 / 96e6, 2480e6, 300)
    with pytest.raises(em.ModelError):
        em.settling_time(np.append(decaying(1e6), np.nan), 1 / 96e6, 2480e6, 300)
    with pytest.raises(em.ModelError):
        em.settling_time(decaying(1e6), 1 / 95.5e6, 2480e6, 300)


@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_largest_mean_error_over_the_last_windows(offset):
    # The 1 us mean from t on is offset (tau / 1 us) (1 - e^(-1 us / tau)) e^(-t / tau); with
    # 2508 samples the last 1920 windows start 2 us after the step, where it is 289.50 kHz
    record = decaying(offset, length=300 + 192 + 1920 + 96)
    assert em.largest_mean_error(record, 2480e6, 1920) == pytest.approx(289.4986e3, rel=1e-4)
    # the last 96 windows start 21 us after the step: e^(-10.5) of the mean at the step
    assert em.largest_mean_error(record, 2480e6, 96) == pytest.approx(21.67, rel=1e-3)
    # against a target 5 kHz off, a steady record is 5 kHz off
    assert em.largest_mean_error(2480.005e6 * np.arange(3000) / 96e6, 2480e6, 1920) == pytest.approx(5e3, rel=1e-6)


def test_largest_mean_error_refuses_a_short_or_garbled_record():
    with pytest.raises(em.ModelError):
        em.largest_mean_error(decaying(1e6, length=2000), 2480e6, 1920)
    with pytest.raises(em.ModelError):
        em.largest_mean_error(np.append(decaying(1e6), np.nan), 2480e6, 1920)
    with pytest.raises(em.ModelError):
        em.largest_mean_error(decaying(1e6), 2480e6, 0)


def test_filter_fit_below_a_leak():
    frequency = np.logspace(3, 9, 121)
    s = 2j * np.pi * frequency
    slow = model.FILTER_NOMINAL.scaled(1.17, 1.13)
    response = slow.impedance(s) * slow.transfer(s)
    _, factors = model.fitted_filter(frequency, response)
    assert factors == pytest.approx([1.17, 1.13], rel=1e-3)
    leaky = 1 / (1 / response + 1 / 8e6)
    with pytest.raises(model.ngspice.SimulationError):
        model.fitted_filter(frequency, leaky)
    _, factors = model.fitted_filter(frequency, leaky, lowest=10e3)
    assert factors == pytest.approx([1.17, 1.13], rel=0.02)


def test_spur_spectrum_holds_the_judged_sidebands():
    # A tone of 0.004 rad at 2 MHz and one of 0.001 rad at 6 MHz, on a ramp
    phase = tone_phase(0.004) + tone_phase(0.001, harmonic=3) + 0.37 * np.arange(48 * 70)
    offsets, levels = em.spur_spectrum(phase, 48)
    assert np.all(np.diff(offsets) > 0)
    assert levels[np.argmin(np.abs(offsets))] == pytest.approx(0.0, abs=1e-4)
    for harmonic, amplitude in ((1, 0.004), (-1, 0.004), (3, 0.001), (-3, 0.001)):
        at = np.argmin(np.abs(offsets - harmonic / 48))
        assert levels[at] == pytest.approx(20 * np.log10(amplitude / 2), abs=0.01)
    assert np.max(levels[np.abs(offsets) > 0]) == pytest.approx(em.spur_dbc(phase, 48), abs=1e-9)


def test_spur_spectrum_refuses_a_short_record():
    with pytest.raises(em.ModelError):
        em.spur_spectrum(np.zeros(100), 48)
