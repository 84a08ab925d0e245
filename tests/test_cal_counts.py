# ---------------------------------------------------------------------------
# tests/test_cal_counts.py  count points of the oscillator and divider
# ---------------------------------------------------------------------------
import json

import numpy as np
import pytest

from natiq.benches import cal_counts
from natiq.measure import MeasureError

FREQUENCY = 2.4e9
PERIOD    = 1 / FREQUENCY
START     = 10e-9
STOP      = 110e-9
SUPPLY    = 1.8


def waveforms(ratio=21, first=3.3e-9, missing=(), length=130e-9):
    """A sine tank and a div pulse train, one rising edge every ratio tank cycles from first,
    without the edges numbered in missing."""
    time = np.arange(0, length, PERIOD / 50)
    tank = np.sin(2 * np.pi * FREQUENCY * time)
    div = np.zeros_like(time)
    edges = first + np.arange(int(length / (ratio * PERIOD)) + 1) * ratio * PERIOD
    for number, edge in enumerate(edges):
        if number not in missing:
            div[(time >= edge) & (time < edge + 10 * PERIOD)] = SUPPLY
    return time, tank, div, edges


def counted(time, tank, div, **options):
    return cal_counts.window_counts(time, tank, div, SUPPLY / 2, START, STOP, **options)


# ---------------------------------------------------------------- known answers
def test_a_whole_train_is_right():
    time, tank, div, edges = waveforms()
    point = counted(time, tank, div)
    inside = np.count_nonzero((edges > START) & (edges < STOP))
    assert point["frequency_hz"] == pytest.approx(FREQUENCY, rel=1e-5)
    assert point["counts"] == [21] * (inside - 1)
    assert point["expected"] == inside - 1
    assert point["right"]


def test_a_missing_edge_in_the_window_is_wrong():
    time, tank, div, edges = waveforms(missing=(5,))
    point = counted(time, tank, div)
    assert 42 in point["counts"]
    assert point["expected"] == counted(*waveforms()[:3])["expected"]
    assert not point["right"]


def test_a_late_start_loses_a_period():
    time, tank, div, edges = waveforms(missing=(0, 1))
    point = counted(time, tank, div)
    assert all(count == 21 for count in point["counts"])
    assert len(point["counts"]) == point["expected"] - 1
    assert not point["right"]


def test_a_halved_div_is_wrong():
    time, tank, div, _ = waveforms(ratio=42)
    point = counted(time, tank, div, fewest=4)
    assert set(point["counts"]) == {42}
    assert not point["right"]


def test_a_stopped_divider_counts_nothing():
    time, tank, _, _ = waveforms()
    point = counted(time, tank, np.zeros_like(time))
    assert point["counts"] == []
    assert point["expected"] == int(round((STOP - START) / PERIOD)) // 21 - 1
    assert not point["right"]


def test_expected_periods_follow_the_first_edge():
    cycles = np.arange(100.0)
    # crossings 0 to 63 span 63 cycles; edges one cycle after crossing 0 and 21 cycles apart
    assert cal_counts.expected_periods(cycles, 0, 63, np.array([0.5, 21.5, 42.5])) == 2
    assert cal_counts.expected_periods(cycles, 0, 64, np.array([0.5, 21.5, 42.5, 63.5])) == 3
    # the same span with the first edge at the phase's far end
    assert cal_counts.expected_periods(cycles, 0, 63, np.array([20.5, 41.5, 62.5])) == 2
    assert cal_counts.expected_periods(cycles, 0, 62, np.array([20.5, 41.5])) == 1
    assert cal_counts.expected_periods(cycles, 0, 63, np.array([])) == 2


# ---------------------------------------------------------------- missing or garbled input
def test_garbled_waveforms_raise():
    time, tank, div, _ = waveforms()
    broken = tank.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        counted(time, broken, div)
    with pytest.raises(MeasureError):
        counted(time, tank, div[:-1])
    with pytest.raises(MeasureError):
        counted(time, np.zeros_like(tank), div)


def test_a_window_outside_the_run_raises():
    time, tank, div, _ = waveforms(length=60e-9)
    with pytest.raises(MeasureError):
        counted(time, tank, div)


def test_a_window_too_short_raises():
    time, tank, div, _ = waveforms()
    with pytest.raises(MeasureError):
        cal_counts.window_counts(time, tank, div, SUPPLY / 2, START, START + 40e-9)


# ---------------------------------------------------------------- points file
POINT = {"band": 3, "vctrl": 0.6, "frequency_hz": 2.3e9, "counts": [21, 21], "right": True, "expected": 2}


def test_points_round_trip(tmp_path):
    cal_counts.write_points(tmp_path, [POINT, dict(POINT, vctrl=1.2, counts=[], right=False)])
    points = cal_counts.count_points(tmp_path)
    assert [point["right"] for point in points] == [True, False]
    assert set(points[0]) == set(cal_counts.KEYS)


def test_missing_or_garbled_points_raise(tmp_path):
    with pytest.raises(MeasureError):
        cal_counts.count_points(tmp_path)
    path = tmp_path / cal_counts.POINTS
    for text in ("[", "[]", json.dumps([{"band": 3}]), json.dumps([dict(POINT, frequency_hz="fast")]),
                 json.dumps([dict(POINT, right=1)])):
        path.write_text(text)
        with pytest.raises(MeasureError):
            cal_counts.count_points(tmp_path)
