# ---------------------------------------------------------------------------
# tests/test_pump_measure.py  detector, pump and bias measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq import pump_measure as pm
from natiq.measure import MeasureError

REFERENCE = 96e6
PERIOD = 1 / REFERENCE


START = PERIOD


def pulse_train(widths, current, start=START, step=1e-12):
    """A current that is on for widths[k] from the start of cycle k."""
    time = np.arange(0, start + len(widths) * PERIOD + PERIOD, step)
    value = np.zeros_like(time)
    for cycle, width in enumerate(widths):
        begin = start + cycle * PERIOD
        value[(time >= begin) & (time < begin + width)] = current
    return time, value


# ---------------------------------------------------------------- static currents

def test_mismatch_of_known_currents():
    voltage = np.linspace(0.3, 1.5, 25)
    up = np.full_like(voltage, 210e-6)
    down = np.full_like(voltage, 190e-6)
    assert pm.window_mismatch_pct(voltage, up, down, 0.35, 1.45) == pytest.approx(10.0)


@pytest.mark.parametrize("low_side, high_side, expected", [(5.0, -8.0, -8.0), (-8.0, 5.0, -8.0), (8.0, -5.0, 8.0)])
def test_mismatch_picks_the_worst_end_in_either_order(low_side, high_side, expected):
    voltage = np.linspace(0.3, 1.5, 25)
    mismatch = np.interp(voltage, [0.35, 1.45], [low_side, high_side])
    down = np.full_like(voltage, 200e-6)
    up = down * (200 + mismatch) / (200 - mismatch)
    assert pm.window_mismatch_pct(voltage, up, down, 0.35, 1.45) == pytest.approx(expected, rel=1e-6)


def test_mismatch_ignores_points_outside_the_window():
    voltage = np.linspace(0.2, 1.6, 29)
    up = np.where(voltage > 1.5, 100e-6, 200e-6)
    down = np.full_like(voltage, 200e-6)
    assert pm.window_mismatch_pct(voltage, up, down, 0.35, 1.45) == pytest.approx(0.0)


def test_mismatch_needs_a_sweep_over_the_window():
    voltage = np.linspace(0.5, 1.5, 21)
    with pytest.raises(MeasureError):
        pm.window_mismatch_pct(voltage, voltage * 0 + 1e-4, voltage * 0 + 1e-4, 0.35, 1.45)


def test_mismatch_refuses_garbled_input():
    voltage = np.linspace(0.3, 1.5, 25)
    up = np.full_like(voltage, 200e-6)
    up[4] = np.nan
    with pytest.raises(MeasureError):
        pm.window_mismatch_pct(voltage, up, np.full_like(voltage, 200e-6), 0.35, 1.45)
    with pytest.raises(MeasureError):
        pm.window_mismatch_pct(voltage, up[:10], np.full_like(voltage, 200e-6), 0.35, 1.45)
    with pytest.raises(MeasureError):
        pm.window_mismatch_pct(voltage, np.zeros_like(voltage), np.zeros_like(voltage), 0.35, 1.45)


def test_value_at_interpolates_and_refuses_outside():
    voltage = np.array([0.3, 0.9, 1.5])
    current = np.array([100e-6, 200e-6, 300e-6])
    assert pm.value_at(voltage, current, 0.6) == pytest.approx(150e-6)
    with pytest.raises(MeasureError):
        pm.value_at(voltage, current, 1.6)
    with pytest.raises(MeasureError):
        pm.value_at(voltage[::-1], current, 0.9)


# ---------------------------------------------------------------- pulses and charge

def test_pulse_widths_of_known_pulses():
    time, value = pulse_train([250e-12, 300e-12], 1.8)
    assert pm.pulse_widths(time, value, 0.9) == pytest.approx([250e-12, 300e-12], abs=2e-12)


def test_pulse_widths_needs_a_whole_pulse():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        pm.pulse_widths(time, np.where(time > 0.5e-9, 1.8, 0.0), 0.9)


def test_cycle_charges_of_known_pulses():
    time, value = pulse_train([100e-12, 200e-12, 100e-12], 200e-6)
    edges = START + PERIOD * np.arange(3)
    charges = pm.cycle_charges(time, value, edges, PERIOD)
    assert charges == pytest.approx([20e-15, 40e-15, 20e-15], rel=0.02)


def test_cycle_charges_keeps_the_sign():
    time, value = pulse_train([100e-12], -200e-6)
    assert pm.cycle_charges(time, value, [START], PERIOD)[0] == pytest.approx(-20e-15, rel=0.02)


def test_cycle_charges_refuses_a_window_past_the_record():
    time, value = pulse_train([100e-12], 200e-6)
    with pytest.raises(MeasureError):
        pm.cycle_charges(time, value, [time[-1]], PERIOD)
    with pytest.raises(MeasureError):
        pm.cycle_charges(time, value * np.nan, [START], PERIOD)


def test_charge_gain_from_known_pulses():
    # up is on for 250 ps plus the error, down for 250 ps
    current = 200e-6
    charges = {}
    for error in (5e-12, -5e-12, 100e-12, -100e-12):
        time, up = pulse_train([250e-12 + error], current)
        _, down = pulse_train([250e-12], current)
        charges[error] = (error, pm.cycle_charges(time, up - down, [START], PERIOD)[0])
    small = pm.charge_gain(*charges[5e-12], *charges[-5e-12])
    large = pm.charge_gain(*charges[100e-12], *charges[-100e-12])
    assert small == pytest.approx(current, rel=0.05)
    assert large == pytest.approx(current, rel=0.01)


def test_charge_gain_shows_a_dead_zone():
    # a pump that gives nothing below 10 ps of error
    def charge(error):
        return 200e-6 * np.sign(error) * max(abs(error) - 10e-12, 0.0)
    small = pm.charge_gain(5e-12, charge(5e-12), -5e-12, charge(-5e-12))
    large = pm.charge_gain(100e-12, charge(100e-12), -100e-12, charge(-100e-12))
    assert small / large == pytest.approx(0.0)


def test_charge_gain_refuses_swapped_errors():
    with pytest.raises(MeasureError):
        pm.charge_gain(-5e-12, -1e-15, 5e-12, 1e-15)
    with pytest.raises(MeasureError):
        pm.charge_gain(5e-12, np.nan, -5e-12, 1e-15)


def test_transfer_must_rise_in_any_listed_order():
    points = [(0.0, 1e-15), (5e-12, 2e-15), (-5e-12, 0.0), (100e-12, 21e-15), (-100e-12, -19e-15)]
    pm.check_transfer(points)
    pm.check_transfer(points[::-1])


def test_transfer_refuses_a_fold_or_a_reversal():
    with pytest.raises(MeasureError):
        pm.check_transfer([(0.0, 0.0), (5e-12, 1.4e-12), (100e-12, 0.7e-12)])
    with pytest.raises(MeasureError):
        pm.check_transfer([(-100e-12, 20e-15), (100e-12, -20e-15)])
    with pytest.raises(MeasureError):
        pm.check_transfer([(0.0, float("nan")), (5e-12, 1e-15)])


def test_zero_crossing_of_a_known_offset():
    # 200 uA per ps of error, zero at -8 ps
    points = [(phase, 200e-6 * (phase + 8e-12)) for phase in (0.0, 5e-12, -5e-12, 100e-12, -100e-12)]
    assert pm.zero_crossing(points) == pytest.approx(-8e-12, rel=1e-6)
    assert pm.zero_crossing(points[::-1]) == pytest.approx(-8e-12, rel=1e-6)


def test_zero_crossing_uses_the_nearest_bracket():
    # steeper near zero, so a line through the outer points would miss
    points = [(-100e-12, -12e-15), (-5e-12, -0.5e-15), (-2e-12, 0.4e-15), (0.0, 1e-15), (100e-12, 21e-15)]
    assert pm.zero_crossing(points) == pytest.approx(-5e-12 + 3e-12 * 0.5 / 0.9, rel=1e-6)


def test_zero_crossing_on_a_point():
    assert pm.zero_crossing([(5e-12, 1e-15), (0.0, 0.0), (-5e-12, -1e-15)]) == 0.0


def test_zero_crossing_refuses_no_or_several_crossings():
    with pytest.raises(MeasureError):
        pm.zero_crossing([(0.0, 1e-15), (5e-12, 2e-15), (-5e-12, 0.5e-15)])
    with pytest.raises(MeasureError):
        pm.zero_crossing([(-5e-12, -1e-15), (0.0, 1e-15), (5e-12, -1e-15)])
    with pytest.raises(MeasureError):
        pm.zero_crossing([(0.0, float("nan")), (5e-12, 1e-15)])
    with pytest.raises(MeasureError):
        pm.zero_crossing([(0.0, -1e-15), (0.0, 1e-15)])
    with pytest.raises(MeasureError):
        pm.zero_crossing([(0.0, 1e-15)])


def test_brackets_zero():
    assert pm.brackets_zero([(0.0, -1e-15), (5e-12, 1e-15)])
    assert pm.brackets_zero([(0.0, 0.0), (5e-12, 1e-15)])
    assert not pm.brackets_zero([(0.0, -3e-15), (5e-12, -1e-15)])
    with pytest.raises(MeasureError):
        pm.brackets_zero([(0.0, 1e-15)])
    with pytest.raises(MeasureError):
        pm.brackets_zero([(0.0, float("nan")), (5e-12, 1e-15)])


def test_secant_reaches_a_zero_beyond_every_point():
    # 130 uA per ps of error, zero at +110 ps, every point below it
    points = [(phase, 130e-6 * (phase - 110e-12)) for phase in (0.0, 5e-12, -5e-12, 100e-12, -100e-12, 76e-12)]
    assert pm.secant_zero(points) == pytest.approx(110e-12, rel=1e-6)
    assert pm.secant_zero(points[::-1]) == pytest.approx(110e-12, rel=1e-6)


def test_secant_takes_the_two_points_nearest_zero():
    # zero below every point, steeper far away, so the outer points would land elsewhere
    points = [(-5e-12, 1e-15), (0.0, 2e-15), (100e-12, 30e-15)]
    assert pm.secant_zero(points) == pytest.approx(-10e-12, rel=1e-6)
    assert pm.secant_zero(points[::-1]) == pytest.approx(-10e-12, rel=1e-6)


def test_secant_refuses_a_bracket_a_flat_or_a_falling_pair():
    with pytest.raises(MeasureError):
        pm.secant_zero([(0.0, -1e-15), (5e-12, 1e-15)])
    with pytest.raises(MeasureError):
        pm.secant_zero([(0.0, -1e-15), (5e-12, -1e-15)])
    with pytest.raises(MeasureError):
        pm.secant_zero([(0.0, -1e-15), (5e-12, -2e-15)])
    with pytest.raises(MeasureError):
        pm.secant_zero([(0.0, -1e-15)])
    with pytest.raises(MeasureError):
        pm.secant_zero([(0.0, float("nan")), (5e-12, -1e-15)])


# ---------------------------------------------------------------- ripple and spur

def test_tone_amplitude_of_a_known_ripple():
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 12 * PERIOD, 6000))
    value = (0.9 + 2e3 * time + 50e-6 * np.sin(2 * np.pi * REFERENCE * time + 0.4)
             + 30e-6 * np.sin(4 * np.pi * REFERENCE * time))
    assert pm.tone_amplitude(time, value, REFERENCE, 8) == pytest.approx(50e-6, rel=0.02)


def test_tone_amplitude_is_not_fooled_by_a_ramp():
    time = np.linspace(0, 10 * PERIOD, 5001)
    assert pm.tone_amplitude(time, 0.9 + 1e4 * time, REFERENCE, 8) < 1e-9


def test_tone_amplitude_needs_enough_cycles():
    time = np.linspace(0, 4 * PERIOD, 2001)
    value = np.sin(2 * np.pi * REFERENCE * time)
    with pytest.raises(MeasureError):
        pm.tone_amplitude(time, value, REFERENCE, 8)
    with pytest.raises(MeasureError):
        pm.tone_amplitude(time, value * np.nan, REFERENCE, 2)


def test_spur_of_a_known_deviation():
    # 100 MHz/V times 1.92 mV is 192 kHz of deviation, a modulation index of 2e-3
    assert pm.spur_dbc(100e6, 1.92e-3, REFERENCE) == pytest.approx(-60.0, abs=1e-6)
    assert pm.spur_dbc(200e6, 1.92e-3, REFERENCE) == pytest.approx(-60.0 + 20 * np.log10(2), abs=1e-6)


def test_spur_refuses_missing_values():
    with pytest.raises(MeasureError):
        pm.spur_dbc(100e6, 0.0, REFERENCE)
    with pytest.raises(MeasureError):
        pm.spur_dbc(float("nan"), 1e-5, REFERENCE)


# ---------------------------------------------------------------- start-up

def test_settling_of_a_known_exponential():
    time = np.linspace(0, 5e-6, 5001)
    value = 25e-6 * (1 - np.exp(-time / 0.2e-6))
    assert pm.settling_time(time, value, 0.05, 25e-6) == pytest.approx(0.2e-6 * np.log(20), rel=0.01)


def test_settling_from_above():
    time = np.linspace(0, 5e-6, 5001)
    value = 25e-6 * (1 + 3 * np.exp(-time / 0.2e-6))
    assert pm.settling_time(time, value, 0.05, 25e-6) == pytest.approx(0.2e-6 * np.log(60), rel=0.01)


def test_settling_refuses_a_stuck_start():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(MeasureError):
        pm.settling_time(time, np.zeros_like(time), 0.05, 25e-6)
    with pytest.raises(MeasureError):
        pm.settling_time(time, np.zeros_like(time), 0.05, 0.0)


# ---------------------------------------------------------------- dead zone and offsets
def test_dead_zone_ratio_of_known_gains():
    assert pm.dead_zone_ratio(0.5e-3, 1e-3) == pytest.approx(0.5)
    assert pm.dead_zone_ratio(1.2e-3, 1e-3) == pytest.approx(1.2)


def test_dead_zone_ratio_of_a_reversed_detector_is_negative():
    # the shorted reset at ss: almost no small gain, and the large errors pump the wrong way
    assert pm.dead_zone_ratio(6.6e-6, -2.8e-3) < 0
    assert pm.dead_zone_ratio(-6.6e-6, -2.8e-3) < 0


@pytest.mark.parametrize("small, large", [(1e-3, 0.0), (np.nan, 1e-3), (1e-3, np.inf)])
def test_dead_zone_ratio_refuses_garbled_gains(small, large):
    with pytest.raises(MeasureError):
        pm.dead_zone_ratio(small, large)


def test_window_offset_is_mismatch_times_reset():
    voltage = np.linspace(0.3, 1.5, 13)
    up = np.full(13, 210e-6)
    down = np.full(13, 190e-6)
    # 10% of mismatch over a 300 ps overlap
    assert pm.window_offset(voltage, up, down, 0.35, 1.45, 300e-12) == pytest.approx(30e-12, rel=1e-9)
    assert pm.window_offset(voltage, down, up, 0.35, 1.45, 300e-12) == pytest.approx(-30e-12, rel=1e-9)


def test_window_offset_takes_only_its_own_range():
    voltage = np.linspace(0.3, 1.5, 13)
    up = np.where(voltage > 1.2, 230e-6, 200e-6)
    down = np.full(13, 200e-6)
    assert pm.window_offset(voltage, up, down, 0.75, 1.05, 300e-12) == pytest.approx(0.0, abs=1e-18)
    assert pm.window_offset(voltage, up, down, 0.35, 1.45, 300e-12) > 30e-12


def test_window_offset_refuses_a_missing_reset():
    voltage = np.linspace(0.3, 1.5, 13)
    with pytest.raises(MeasureError):
        pm.window_offset(voltage, np.ones(13), np.ones(13), 0.35, 1.45, 0.0)


def test_dead_zone_ratio_of_a_folded_transfer_is_negative():
    # the shorted reset at ff: a steep middle, but the charge falls again at -100 ps
    points = [(-100e-12, -46e-15), (-5e-12, -538e-15), (0.0, -323e-15), (5e-12, 497e-15), (100e-12, 600e-15)]
    assert not pm.transfer_rises(points)
    assert pm.transfer_rises([(-100e-12, -40e-15), (0.0, 0.0), (100e-12, 40e-15)])
    assert pm.dead_zone_ratio(0.1, 3.2e-3, pm.transfer_rises(points)) < 0
    assert pm.dead_zone_ratio(0.1, 3.2e-3, True) == pytest.approx(31.25)


def test_transfer_rises_refuses_a_garbled_transfer():
    with pytest.raises(MeasureError):
        pm.transfer_rises([(0.0, 1e-15)])
    with pytest.raises(MeasureError):
        pm.transfer_rises([(0.0, 1e-15), (0.0, 2e-15)])


# ---------------------------------------------------------------- excess transfer
def test_excess_of_a_straight_transfer_is_zero():
    offsets = np.array([-100e-12, -5e-12, 0.0, 5e-12, 100e-12])
    charges = -0.2e-15 + offsets * np.where(offsets > 0, 200e-6, 220e-6)
    _, excess = pm.excess_times(offsets, charges, 200e-6, 220e-6)
    assert np.allclose(excess, 0.0, atol=1e-18)


def test_excess_of_a_steeper_small_signal_transfer():
    # 1.5 times the current within 10 ps, then the straight slope
    offsets = np.array([-100e-12, -10e-12, 0.0, 10e-12, 100e-12])
    charges = 200e-6 * (offsets + 0.5 * np.clip(offsets, -10e-12, 10e-12))
    leads, excess = pm.excess_times(offsets[::-1], charges[::-1], 200e-6, 200e-6)
    assert np.allclose(leads, offsets)
    assert np.allclose(excess, [-5e-12, -5e-12, 0.0, 5e-12, 5e-12], atol=1e-18)


def test_excess_follows_the_sign_of_each_side():
    # a down side that gives 20% more than its current: early dividers carry negative excess
    offsets = np.array([-100e-12, 0.0, 100e-12])
    charges = np.array([-1.2 * 200e-6 * 100e-12, 0.0, 200e-6 * 100e-12])
    _, excess = pm.excess_times(offsets, charges, 200e-6, 200e-6)
    assert excess[0] == pytest.approx(-20e-12) and excess[2] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("offsets, charges, up, down", [
    ([-1e-12, 1e-12], [0.0, 1.0], 1.0, 1.0),
    ([1e-12, 2e-12, 3e-12], [0.0, 1.0, 2.0], 1.0, 1.0),
    ([-1e-12, 0.0, 0.0], [0.0, 1.0, 2.0], 1.0, 1.0),
    ([-1e-12, 0.0, 1e-12], [0.0, np.nan, 2.0], 1.0, 1.0),
    ([-1e-12, 0.0, 1e-12], [0.0, 1.0, 2.0], 0.0, 1.0),
])
def test_excess_refuses_garbled_input(offsets, charges, up, down):
    with pytest.raises(MeasureError):
        pm.excess_times(offsets, charges, up, down)


def test_small_signal_factor_of_a_known_table():
    leads = np.array([-100e-12, -10e-12, 0.0, 10e-12, 100e-12])
    assert pm.small_signal_factor(leads, 0.5 * np.clip(leads, -10e-12, 10e-12)) == pytest.approx(1.5)
    assert pm.small_signal_factor(leads, np.zeros(5)) == pytest.approx(1.0)
    # a table steeper on one side only counts half of it
    assert pm.small_signal_factor(leads, np.where(leads > 0, 0.4 * np.minimum(leads, 10e-12), 0.0)) == pytest.approx(1.2)


@pytest.mark.parametrize("leads, excess", [([-5e-12, 5e-12], [0.0, 0.0]), ([10e-12, -10e-12], [0.0, 0.0]),
                                           ([-10e-12, 10e-12], [0.0, np.nan]), ([-10e-12], [0.0])])
def test_small_signal_factor_refuses_garbled_input(leads, excess):
    with pytest.raises(MeasureError):
        pm.small_signal_factor(leads, excess)
