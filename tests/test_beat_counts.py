# ---------------------------------------------------------------------------
# tests/test_beat_counts.py  CAL's beat count on transistors and in the plant
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from natiq import edge_model as em
from natiq.benches import beat_counts
from natiq.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 96e6
SUPPLY = 1.71


def clock_and_sign(high_at_rise, high_at_fall, cycles=beat_counts.SETTLE + beat_counts.CYCLES + 2):
    """A 96 MHz clock rising at k T and a sign that is high_at_rise(k) around each rising edge
    and high_at_fall(k) around the falling edge after it."""
    time = np.arange(0, cycles * PERIOD, PERIOD / 100)
    phase = (time / PERIOD) % 1
    # a step sampled every T/100, so that each crossing lies within T/100 after k T or (k + 1/2) T
    clk = np.where(phase < 0.5, SUPPLY, 0.0)
    index = np.floor(time / PERIOD + 0.25).astype(int)      # the rising edge nearest each time
    near_fall = (phase >= 0.25) & (phase < 0.75)
    sign = np.where(near_fall, [high_at_fall(k) for k in np.floor(time / PERIOD).astype(int)],
                    [high_at_rise(k) for k in index]) * SUPPLY
    return time, clk, sign.astype(float)


# ---------------------------------------------------------------- known answers
def test_rising_signs_count_as_the_beat_counter_does():
    assert beat_counts.rising_signs([0, 1, 1, 0, 1, 0, 0, 1]) == 3
    assert beat_counts.rising_signs([1, 1, 0, 0]) == 0
    assert beat_counts.rising_signs(np.array([1, 0, 1])) == 1


def test_samples_are_taken_at_the_chosen_clock_edge():
    # high around every third rising edge, and around every falling edge
    time, clk, sign = clock_and_sign(lambda k: int(k % 3 == 0), lambda k: 1)
    rise = beat_counts.clock_samples(time, clk, sign, SUPPLY, "rise")
    fall = beat_counts.clock_samples(time, clk, sign, SUPPLY, "fall")
    assert rise.size == fall.size == beat_counts.CYCLES + 1
    assert beat_counts.rising_signs(rise) == pytest.approx(beat_counts.CYCLES / 3, abs=1)
    assert beat_counts.rising_signs(fall) == 0
    assert np.all(fall == 1)


def test_the_window_starts_after_the_settling_cycles():
    # high at rising edges 8 and 9 only: the window's sample before its first is edge 8
    time, clk, sign = clock_and_sign(lambda k: int(k in (8, 9)), lambda k: 0)
    rise = beat_counts.clock_samples(time, clk, sign, SUPPLY, "rise")
    assert list(rise[:3]) == [1, 1, 0]
    assert beat_counts.rising_signs(rise) == 0


def test_expected_beats_at_ratio_21():
    assert beat_counts.expected_beats(2642e6) == pytest.approx(62.103, abs=1e-3)
    assert beat_counts.expected_beats(2016e6) == pytest.approx(0.0, abs=1e-9)
    assert beat_counts.expected_beats(2689.2e6, cycles=100) == pytest.approx(33.393, abs=1e-3)


def test_upper_points_are_the_highest_bands_in_either_order():
    points = [{"band": band, "vctrl": level, "frequency_hz": 2.1e9 + 40e6 * band + 50e6 * level}
              for band in (3, 15, 14, 2) for level in (0.57, 1.14)]
    for order in (points, points[::-1]):
        upper = beat_counts.upper_points(order)
        assert [point["band"] for point in upper] == [15, 15, 14, 14]
        assert {point["vctrl"] for point in upper} == {0.57, 1.14}


def test_the_largest_gap_is_found_in_either_order():
    rows = [{"band": 15, "frequency_hz": 2.69e9, "transistor_rise": 67, "plant": 60},
            {"band": 14, "frequency_hz": 2.64e9, "transistor_rise": 62, "plant": 64}]
    for order in (rows, rows[::-1]):
        gap, worst = beat_counts.largest_gap(order)
        assert gap == 7 and worst["band"] == 15
    gap, worst = beat_counts.largest_gap([dict(rows[0], plant=69), rows[1]])
    assert gap == 2


def test_plant_counts_the_beats_of_its_held_oscillator():
    table = em.Blocks.load(CASES / "blocks_ss.json")
    for frequency in (2642e6, 2689.2e6):
        count = beat_counts.plant_count(table, 14, frequency)
        assert abs(count - beat_counts.expected_beats(frequency)) <= 1
    # a factor of two in the divider's frequency offset is far outside
    assert beat_counts.plant_count(table, 14, 2352e6) <= 36


def test_the_deck_holds_the_stimulus():
    text = beat_counts.deck(2642e6, SUPPLY, "table.txt")
    assert f"{21 / 2642e6:.6e}" in text
    assert "sin(0.855 0.4 9.6e+07)" in text
    assert "cpad rin 0 5.000e-13" in text
    # code 53 is 0110101, trim 32 is 100000
    for bit, level in enumerate("1010110"):
        assert f"vcode{bit} code{bit} 0 {SUPPLY if level == '1' else 0}" in text
    assert f"vtrim5 trim5 0 {SUPPLY}" in text and "vtrim0 trim0 0 0" in text
    assert text.count(beat_counts.INVERTER) >= 3


# ---------------------------------------------------------------- missing and garbled input
@pytest.mark.parametrize("samples", [[], [1], [0, 2, 1], [0, np.nan], [[0, 1], [1, 0]]])
def test_garbled_signs_raise(samples):
    with pytest.raises(MeasureError):
        beat_counts.rising_signs(samples)


def test_too_short_a_run_or_a_bad_edge_raises():
    time, clk, sign = clock_and_sign(lambda k: 1, lambda k: 0, cycles=100)
    with pytest.raises(MeasureError):
        beat_counts.clock_samples(time, clk, sign, SUPPLY, "rise")
    time, clk, sign = clock_and_sign(lambda k: 1, lambda k: 0)
    with pytest.raises(MeasureError):
        beat_counts.clock_samples(time, clk, sign, SUPPLY, "both")
    with pytest.raises(MeasureError):
        beat_counts.clock_samples(time, clk, sign[:-5], SUPPLY, "rise")
    with pytest.raises(MeasureError):
        beat_counts.clock_samples(time, clk * np.nan, sign, SUPPLY, "rise")


def test_missing_points_or_counts_raise():
    with pytest.raises(MeasureError):
        beat_counts.upper_points([{"band": 15, "vctrl": 0.57, "frequency_hz": 2.6e9}])
    with pytest.raises(MeasureError):
        beat_counts.upper_points([{"band": 15, "vctrl": 0.57, "frequency_hz": float("nan")},
                                  {"band": 14, "vctrl": 0.57, "frequency_hz": 2.6e9}])
    with pytest.raises(MeasureError):
        beat_counts.largest_gap([])
    with pytest.raises(MeasureError):
        beat_counts.rows([{"band": 15}], [], None)
    with pytest.raises(MeasureError):
        beat_counts.expected_beats(float("nan"))
