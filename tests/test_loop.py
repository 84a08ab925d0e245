# ---------------------------------------------------------------------------
# tests/test_loop.py  linear loop model and filter design
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from natiq import loop


def textbook_loop():
    # Second-order filter with b = 8, so the zero and pole sit a factor 9 apart. R2 and
    # C3 are made negligible to leave the classic type-2 third-order loop.
    filter = loop.Filter(r1=10e3, r2=1.0, c1=10e-12, c2=80e-12, c3=1e-18)
    crossover = 1 / math.sqrt(10e3 * 80e-12 * 10e3 * 80e-12 * 10e-12 / 90e-12)
    gain = crossover ** 2 * 90e-12 / 3
    return loop.Loop(filter, icp=gain * 25 / 80e6, kvco=80e6, n=25), crossover


# ---------------------------------------------------------------------------
# Open and closed loop
# ---------------------------------------------------------------------------

def test_textbook_phase_margin_by_hand():
    model, crossover = textbook_loop()
    assert model.bandwidth() == pytest.approx(crossover / (2 * math.pi), rel=1e-4)
    assert model.phase_margin() == pytest.approx(math.degrees(math.atan(3) - math.atan(1 / 3)), abs=0.02)


def test_textbook_closed_loop_gain():
    model, crossover = textbook_loop()
    peak = 1 / (2 * math.sin(math.radians(53.13) / 2))
    assert model.closed_loop(crossover / (2 * math.pi)) == pytest.approx(peak, rel=1e-3)
    assert model.closed_loop(1e3) == pytest.approx(1.0, abs=1e-4)
    assert model.closed_loop(100e6) < 0.01


def test_gain_scales_with_pump_and_divider():
    model, _ = textbook_loop()
    double = loop.Loop(model.filter, 2 * model.icp, model.kvco, model.n)
    halved = loop.Loop(model.filter, model.icp, model.kvco, 2 * model.n)
    assert double.gain(3e5) == pytest.approx(2 * model.gain(3e5), rel=1e-12)
    assert halved.gain(3e5) == pytest.approx(model.gain(3e5) / 2, rel=1e-12)
    assert double.bandwidth() > model.bandwidth() > halved.bandwidth()


def test_filter_impedance_and_pole():
    filter = loop.Filter(r1=1e3, r2=2e3, c1=1e-12, c2=1e-9, c3=0.5e-12)
    s = 2j * math.pi * 1e3
    assert abs(filter.impedance(s)) == pytest.approx(1 / (2 * math.pi * 1e3 * 1.0015e-9), rel=1e-3)
    pole = 1 / (2 * math.pi * 2e3 * 0.5e-12)
    assert abs(filter.transfer(2j * math.pi * pole)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert np.angle(filter.transfer(2j * math.pi * pole), deg=True) == pytest.approx(-45.0)


# ---------------------------------------------------------------------------
# Filter design
# ---------------------------------------------------------------------------

def test_design_gives_the_first_cut_filter():
    filter = loop.design(200e-6, 80e6, 25.4)
    assert filter.c2 == pytest.approx(86e-12, rel=0.02, abs=0)
    assert filter.c1 == pytest.approx(2.9e-12, rel=0.02, abs=0)
    assert filter.r1 == pytest.approx(10.4e3, rel=0.03)
    assert filter.r2 == pytest.approx(7.4e3, rel=0.02)
    assert filter.c3 == pytest.approx(2.0e-12, abs=0)


def test_design_gives_the_original_table():
    # Calculated column of Table 2.1 in "A Fully Integrated I/Q Integer-N Frequency
    # Synthesizer for Bluetooth" (25 kHz, b = 12, p3 = 20, rho = 1, C3 = 1 pF). The pump
    # and VCO product is chosen to give its C2 of 60 pF.
    natural = 2 * math.pi * 25e3
    product = 60e-12 * natural ** 2
    filter = loop.design(product, 1.0, 1.0, natural=natural, b=12, p3=20, c3=1e-12, rho=1.0)
    assert filter.c2 == pytest.approx(60e-12, rel=1e-9, abs=0)
    assert filter.c1 == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert filter.r1 == pytest.approx(212e3, rel=0.01)
    assert filter.r2 == pytest.approx(636e3, rel=0.01)


def test_design_damping_for_the_original_ratio_is_one():
    assert loop.damping_for(12) == pytest.approx(1.0, abs=0.015)
    assert loop.damping_for(30) == pytest.approx(1.20, abs=0.01)


def test_first_cut_loop_margin_and_bandwidth():
    filter = loop.design(200e-6, 80e6, 25.4)
    nominal = loop.Loop(filter, 200e-6, 80e6, 25.4)
    assert 0.9e6 < nominal.bandwidth() < 1.0e6
    assert nominal.phase_margin() == pytest.approx(58.8, abs=0.3)
    assert nominal.closed_loop(2e6) == pytest.approx(0.52, abs=0.01)
    high = loop.Loop(filter, 1.4 * 200e-6, 80e6, 25.4)
    assert high.phase_margin() == pytest.approx(55.1, abs=0.3)


# ---------------------------------------------------------------------------
# Pump code
# ---------------------------------------------------------------------------

def test_pump_code_holds_bandwidth():
    filter = loop.design(200e-6, 80e6, 25.4)
    code = loop.pump_code(80e6, 25.4, filter)
    assert code == 17
    assert loop.Loop(filter, code * 12.5e-6, 80e6, 25.4).bandwidth() == pytest.approx(1.0e6, rel=0.03)
    assert loop.pump_code(160e6, 25.4, filter) in (8, 9)
    assert loop.pump_code(40e6, 25.4, filter) == 31
    assert loop.pump_code(5e9, 25.4, filter) == 1


# ---------------------------------------------------------------------------
# Calibration counts
# ---------------------------------------------------------------------------

def test_beat_count_against_21_references():
    # 2390 MHz / 21 beats at 17.81 MHz against 96 MHz, 356.19 beats in 20 us
    assert loop.beat_count(2390e6) == 356
    assert loop.beat_count(2390e6, phase=0.9) == 357
    assert loop.beat_count(2390e6, count_time=5e-6) == 89
    assert loop.counted_frequency(356) == pytest.approx(21 * (96e6 + 356 / 20e-6))
    with pytest.raises(loop.LoopError):
        loop.beat_count(2000e6)
    with pytest.raises(loop.LoopError):
        loop.beat_count(3100e6)
    with pytest.raises(loop.LoopError):
        loop.beat_count(2390e6, phase=1.0)


def test_cal_pump_code_from_two_counts():
    assert loop.cal_pump_code(2350e6, 2398e6) == (16, pytest.approx(80e6))
    assert loop.cal_pump_code(2350e6, 2374e6)[0] == 31
    assert loop.cal_pump_code(2350e6, 2446e6)[0] == 8
    # at 1.71 V the presets span 0.57 V, which the logic still reads as 0.6 V
    code, kvco = loop.cal_pump_code(2350e6, 2350e6 + 80e6 * 0.57)
    assert kvco == pytest.approx(76e6) and code == 17
    with pytest.raises(loop.LoopError):
        loop.cal_pump_code(2398e6, 2350e6)


# ---------------------------------------------------------------------------
# Channel sweep
# ---------------------------------------------------------------------------

def linear_bands(gains):
    def frequency(band, vctrl):
        return 2330e6 + 20e6 * band + gains[band] * (vctrl - 0.9)
    return frequency


def test_sweep_picks_nearest_band_and_holds_bandwidth():
    filter = loop.design(200e-6, 80e6, 25.4)
    gains = [80e6] * 16
    result = loop.sweep(linear_bands(gains), gains, filter, [12.5e-6 * code for code in range(32)])
    assert result.bands[list(result.channels).index(2441)] == 6
    assert result.bands[0] == 3 and result.bands[-1] == 8
    assert result.vctrl[list(result.channels).index(2441)] == pytest.approx(0.9 - 9e6 / 80e6, abs=1e-6)
    assert 0.95e6 < result.bandwidth_low <= result.bandwidth_high < 1.05e6
    assert result.phase_margin_min == pytest.approx(58.4, abs=0.5)


@pytest.mark.parametrize("fast_band", [4, 7])
def test_sweep_finds_a_misread_band_in_either_place(fast_band):
    filter = loop.design(200e-6, 80e6, 25.4)
    gains = [80e6] * 16
    gains[fast_band] = 120e6
    measured = [80e6] * 16
    result = loop.sweep(linear_bands(gains), measured, filter, lambda code: 12.5e-6 * code)
    worst = result.bands[np.argmax(result.bandwidth)]
    assert worst == fast_band
    assert result.bandwidth_high > 1.3e6
    assert result.phase_margin[np.argmin(result.phase_margin)] == result.phase_margin_min
    assert result.bands[np.argmin(result.phase_margin)] == fast_band


def test_sweep_takes_given_codes():
    filter = loop.design(200e-6, 80e6, 25.4)
    gains = [80e6] * 16
    table = [12.5e-6 * code for code in range(32)]
    low = loop.sweep(linear_bands(gains), gains, filter, table, channels=[2441], codes=[12] * 16)
    high = loop.sweep(linear_bands(gains), gains, filter, table, channels=[2441], codes=[24] * 16)
    assert low.codes[0] == 12 and high.codes[0] == 24
    assert high.bandwidth_high > low.bandwidth_high
    with pytest.raises(loop.LoopError):
        loop.sweep(linear_bands(gains), gains, filter, table, channels=[2441], codes=[12] * 15)
    with pytest.raises(loop.LoopError):
        loop.sweep(linear_bands(gains), gains, filter, table, channels=[2441], codes=[32] * 16)


def test_sweep_code_offset_raises_bandwidth():
    filter = loop.design(200e-6, 80e6, 25.4)
    gains = [80e6] * 16
    table = [12.5e-6 * code for code in range(32)]
    plain = loop.sweep(linear_bands(gains), gains, filter, table, channels=[2402])
    forced = loop.sweep(linear_bands(gains), gains, filter, table, channels=[2402], code_offset=1)
    assert forced.codes[0] == plain.codes[0] + 1
    assert forced.bandwidth_high > plain.bandwidth_high


# ---------------------------------------------------------------------------
# Garbled inputs
# ---------------------------------------------------------------------------

def test_negative_capacitance_raises():
    with pytest.raises(loop.LoopError):
        loop.Filter(r1=10e3, r2=7e3, c1=-2.9e-12, c2=86e-12, c3=2e-12)
    with pytest.raises(loop.LoopError):
        loop.Filter(r1=float("nan"), r2=7e3, c1=2.9e-12, c2=86e-12, c3=2e-12)
    with pytest.raises(loop.LoopError):
        loop.design(200e-6, -80e6, 25.4)


def test_sweep_rejects_missing_tables():
    filter = loop.design(200e-6, 80e6, 25.4)
    gains = [80e6] * 16
    with pytest.raises(loop.LoopError):
        loop.sweep(linear_bands(gains), [], filter, lambda code: 12.5e-6 * code)
    with pytest.raises(loop.LoopError):
        loop.sweep(linear_bands(gains), gains, filter, [12.5e-6] * 10)
    with pytest.raises(loop.LoopError):
        loop.sweep(linear_bands(gains), gains, filter, lambda code: 12.5e-6 * code, channels=[3000])


def test_sweep_keeps_the_nominal_code_table_at_a_corner():
    nominal = loop.design(200e-6, 80e6, 25.4)
    slow = nominal.scaled(resistance=1.18, capacitance=1.12)
    gains = [80e6] * 16
    table = [12.5e-6 * code for code in range(32)]
    typical = loop.sweep(linear_bands(gains), gains, nominal, table, channels=[2441])
    corner = loop.sweep(linear_bands(gains), gains, slow, table, channels=[2441], nominal_filter=nominal)
    assert corner.codes[0] == typical.codes[0]
    assert 1.05 < corner.bandwidth_high / typical.bandwidth_high < 1.15
    assert corner.phase_margin_min < typical.phase_margin_min - 2
