# ---------------------------------------------------------------------------
# tests/test_dtc_bench_segments.py  the DTC curve measured over runs made in segments
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq.benches import dtc
from natiq.measure import MeasureError

PERIOD = dtc.PERIOD
PS = 1e-12
VDD = 1.8
STEP = 2 * PS
EDGE = 20 * PS


@pytest.fixture(autouse=True)
def small_curve(monkeypatch):
    monkeypatch.setattr(dtc, "CODES", 4)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def _pulses(time, rises, width):
    """A 0 to VDD wave with a linear EDGE-long rise at each time in rises, high for width."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def _run(schedule, delay_of, current, sign_threshold=0.0, extra=()):
    """Waveforms of one run: the output rises delay_of(period) after each source rise, the
    divider at its planned time, the sign high after a divider edge that trails the output by
    more than sign_threshold, and the supply draws current (A) throughout."""
    periods = len(schedule)
    time = np.arange(0, periods * PERIOD + 2 * STEP, STEP)
    starts = np.arange(periods) * PERIOD
    outs = [start + delay_of(n) for n, start in enumerate(starts)] + list(extra)
    divs = [start + schedule.div_times[n] for n, start in enumerate(starts) if schedule.div_times[n] is not None]
    sign = np.zeros_like(time)
    for n, start in enumerate(starts):
        if schedule.div_times[n] is not None and schedule.div_times[n] - delay_of(n) > sign_threshold:
            sign[(time >= start + schedule.div_times[n] + 0.5e-9) & (time < start + PERIOD)] = VDD
    return {"time": time, "rin": VDD / 2 + 0.4 * np.sin(2 * np.pi * time / PERIOD),
            "out": _pulses(time, outs, 2e-9), "div": _pulses(time, divs, dtc.DIV_HIGH),
            "sign": sign, "ivdd": np.full_like(time, -current)}


def _delay(code):
    return 1.2e-9 + code * 5 * PS + (0.7 * PS if code == 2 else 0.0)


def _curve_segment(codes, settle_code):
    schedule = dtc.Schedule()
    for _ in range(2):
        schedule.add(settle_code)
    for code in codes:
        schedule.add(code, part="curve")
    schedule.add(codes[-1])
    return schedule


def _curve_runs(extra_in_curve=(), extra_in_settle=()):
    first = _curve_segment([0, 1], 0)
    second = _curve_segment([2, 3], 1)
    first_run = _run(first, lambda n: _delay(first.codes[n]), 1e-3, extra=extra_in_settle)
    second_run = _run(second, lambda n: _delay(second.codes[n]), 2e-3, extra=extra_in_curve)
    return [(first_run, first), (second_run, second)]


@pytest.mark.parametrize("reverse", [False, True])
def test_delays_by_code_and_power_from_segments_in_either_order(reverse):
    runs = _curve_runs()
    delays, glitches, power = dtc.curve_figures(runs[::-1] if reverse else runs)
    assert delays == pytest.approx([_delay(code) for code in range(4)], abs=0.05 * PS)
    assert glitches == 0
    # two curve periods at 1 mA and two at 2 mA, from a supply of 1.8 V
    assert power == pytest.approx(VDD * 1.5e-3, rel=0.01)


def test_an_extra_pulse_counts_in_a_curve_period_and_not_while_settling():
    """An extra pulse is two extra edges, a rise and a fall."""
    inside = [2 * PERIOD + 5e-9]
    assert dtc.curve_figures(_curve_runs(extra_in_curve=inside))[1] == 2
    assert dtc.curve_figures(_curve_runs(extra_in_settle=[0.5 * PERIOD + 5e-9]))[1] == 0


def test_a_code_that_no_segment_sweeps_fails():
    with pytest.raises(MeasureError, match="miss codes"):
        dtc.curve_figures(_curve_runs()[:1])


def test_segments_take_every_code_once_after_the_code_before_it():
    guide = np.array([0.0, 5 * PS, 1.2e-9])
    parts = dtc.segments(guide)
    curve = [(schedule, n) for schedule in parts.values() for n in range(len(schedule)) if schedule.parts[n] == "curve"]
    assert sorted(schedule.codes[n] for schedule, n in curve) == list(range(4))
    for schedule, n in curve:
        before = schedule.codes[n - 1]
        assert before == max(schedule.codes[n] - 1, 0)
        assert schedule.div_times[n] == pytest.approx(np.polyval(guide, schedule.codes[n])
                                                      + dtc.CURVE_SPAN * (2 * schedule.codes[n] / 3 - 1))
    sweeps = {trim: sum(1 for schedule in parts.values() for n in range(len(schedule))
                        if schedule.parts[n] == "sweep" and schedule.trims[n] == trim)
              for trim in dtc.TRIM_OFFSETS}
    assert sweeps == {trim: len(offsets) for trim, offsets in dtc.TRIM_OFFSETS.items()}


def _sweep(offsets, trim, settle_offset=None):
    schedule = dtc.Schedule()
    schedule.add(0, trim, div_time=None if settle_offset is None else _delay(0) + settle_offset)
    for offset in offsets:
        schedule.add(0, trim, div_time=_delay(0) + offset, part="sweep")
    schedule.add(0, trim)
    return schedule


@pytest.mark.parametrize("reverse", [False, True])
def test_flop_threshold_from_sweeps_in_two_runs(reverse):
    """The sign turns at +3 ps; the low offsets are in one run and the high in the other, and a
    settling period's edge, whose sign would contradict, is left out."""
    low = _sweep([-6 * PS, -2 * PS, 2 * PS], dtc.TRIM_MIDDLE, settle_offset=-10 * PS)
    high = _sweep([4 * PS, 8 * PS], dtc.TRIM_MIDDLE)
    runs = [(_run(low, lambda n: _delay(0), 1e-3, sign_threshold=-12 * PS), low),
            (_run(high, lambda n: _delay(0), 1e-3, sign_threshold=3 * PS), high)]
    # the first run's sign turns at -12 ps, so only its settling edge at -10 ps reads high
    runs[0][0]["sign"][:] = np.where(runs[0][0]["time"] < PERIOD, runs[0][0]["sign"], 0.0)
    middle = dtc.flop_threshold(runs[::-1] if reverse else runs, dtc.TRIM_MIDDLE)
    assert middle == pytest.approx(3 * PS, abs=0.1 * PS)


def test_flop_threshold_without_a_sweep_at_the_trim_fails():
    low = _sweep([-2 * PS, 4 * PS], dtc.TRIM_MIDDLE)
    runs = [(_run(low, lambda n: _delay(0), 1e-3, sign_threshold=0.0), low)]
    with pytest.raises(MeasureError, match="no flop sweep"):
        dtc.flop_threshold(runs, 0)
