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
                                                      + dtc.CURVE_SPAN * (2 * schedule.codes[n] / 3 - 1), abs=1e-3 * PS)
    sweeps = {trim: sum(1 for schedule in parts.values() for n in range(len(schedule))
                        if schedule.parts[n] == "sweep" and schedule.trims[n] == trim)
              for trim in dtc.TRIM_OFFSETS}
    assert sweeps == {trim: len(offsets) for trim, offsets in dtc.TRIM_OFFSETS.items()}
    settling = [schedule.parts.index("curve") for schedule in list(parts.values())[:dtc.CURVE_PARTS]]
    assert settling == [dtc.CURVE_SETTLE] * dtc.CURVE_PARTS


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


def test_code_segments_step_the_trim_while_the_first_settles():
    guide = np.array([0.0, 5 * PS, 1.2e-9])
    codes = dtc.code_segments(guide)
    curve = dtc.segments(guide)
    assert list(codes) == list(curve)[:dtc.CURVE_PARTS]
    for name, schedule in codes.items():
        assert schedule.codes == curve[name].codes
        assert schedule.div_times == curve[name].div_times
    first = codes["dtc_curve_1"]
    measured = [n for n in range(len(first)) if first.parts[n] == "trim"]
    assert sorted(first.trims[n] for n in measured) == [0, dtc.TRIM_TOP]
    # each measured period follows one at the same trim, and no divider edge comes near
    assert all(first.trims[n - 1] == first.trims[n] for n in measured)
    assert all(first.div_times[n] is None for n in range(dtc.CURVE_SETTLE))
    start = first.parts.index("curve")
    assert set(first.trims[max(measured) + 1:]) == {dtc.TRIM_MIDDLE}
    assert start - max(measured) > 3
    for name in list(codes)[1:]:
        assert set(codes[name].trims) == {dtc.TRIM_MIDDLE}
        assert "trim" not in codes[name].parts


GUIDE = np.array([0.0, 5 * PS, 1.2e-9])


def test_range_run_takes_the_top_code_right_after_the_one_below():
    schedule = dtc.range_schedule(GUIDE)
    curve = [n for n in range(len(schedule)) if schedule.parts[n] == "curve"]
    assert curve == [dtc.CURVE_SETTLE, dtc.CURVE_SETTLE + 2]
    assert schedule.codes == [0] * (dtc.CURVE_SETTLE + 1) + [2, 3, 3]
    assert set(schedule.trims) == {dtc.TRIM_MIDDLE}
    # the divider edges of the curve's own periods, at the same codes
    curve_periods = dtc.segments(GUIDE)
    placed = {schedule.codes[n]: schedule.div_times[n] for n in range(len(schedule)) if schedule.div_times[n] is not None}
    expected = {part.codes[n]: part.div_times[n] for part in curve_periods.values() for n in range(len(part))
                if part.parts[n] == "curve"}
    assert placed == {code: expected[code] for code in (0, 2, 3)}
    assert all(time is None for time in schedule.div_times[:dtc.CURVE_SETTLE])


def test_range_figures_from_code_0_and_the_top_code():
    schedule = dtc.range_schedule(GUIDE)
    wave = _run(schedule, lambda n: _delay(schedule.codes[n]), 1e-3)
    delay0, full_scale = dtc.range_figures(wave, schedule)
    assert delay0 == pytest.approx(_delay(0), abs=0.05 * PS)
    assert full_scale == pytest.approx(15 * PS, abs=0.05 * PS)


def test_range_figures_fail_on_an_extra_edge_or_a_missing_code():
    schedule = dtc.range_schedule(GUIDE)
    extra = [(dtc.CURVE_SETTLE + 1) * PERIOD + 5e-9]
    wave = _run(schedule, lambda n: _delay(schedule.codes[n]), 1e-3, extra=extra)
    with pytest.raises(MeasureError, match="extra output edges"):
        dtc.range_figures(wave, schedule)
    short = dtc.range_schedule(GUIDE)
    short.parts[-2] = "settle"
    wave = _run(short, lambda n: _delay(short.codes[n]), 1e-3)
    with pytest.raises(MeasureError, match="top code"):
        dtc.range_figures(wave, short)


# ---------------------------------------------------------------- trim step
def _with_input(wave, schedule, lag_of, rise_of):
    """The run's waveforms with the arbiter's input a, which rises linearly over rise_of(trim)
    from lag_of(trim) after each output edge and falls at the same point of every period."""
    time = wave["time"]
    out_rises = np.arange(len(schedule)) * PERIOD + np.array([_delay(code) for code in schedule.codes])
    value = np.zeros_like(time)
    for n, rise in enumerate(out_rises):
        trim = schedule.trims[n]
        begin = rise + lag_of(trim)
        ramp = np.clip((time - begin) / rise_of(trim), 0, 1)
        value = np.where((time >= n * PERIOD) & (time < n * PERIOD + 4.5e-9), VDD * ramp, value)
    return dict(wave, a=value)


def _trim_run(lag_of=lambda trim: 100 * PS + 0.5 * PS * trim, rise_of=lambda trim: 60 * PS + 0.5 * PS * trim):
    guide = np.array([0.0, 5 * PS, _delay(0)])
    schedule = dtc.code_segments(guide)["dtc_curve_1"]
    wave = _run(schedule, lambda n: _delay(schedule.codes[n]), 1e-3)
    return _with_input(wave, schedule, lag_of, rise_of), schedule


def test_trim_step_times_the_arbiter_input_above_mid_rail():
    """The input starts 0.5 ps later a trim code and rises 0.5 ps slower, so at 60% of the supply
    it comes 0.5 + 0.6 x 0.5 = 0.8 ps later a code (0.75 ps at mid-rail)."""
    assert dtc.trim_step([_trim_run()]) == pytest.approx(0.8 * PS, abs=0.004 * PS)


def test_trim_step_over_runs_without_trim_periods():
    wave, schedule = _trim_run()
    plain = _curve_segment([2, 3], 1)
    runs = [(_run(plain, lambda n: _delay(plain.codes[n]), 1e-3), plain), (wave, schedule)]
    assert dtc.trim_step(runs) == pytest.approx(dtc.trim_step(runs[::-1]), abs=1e-6 * PS)
    with pytest.raises(MeasureError, match="no run holds trim periods"):
        dtc.trim_step(runs[:1])


def test_trim_step_without_the_input_or_its_edge_fails():
    wave, schedule = _trim_run()
    del wave["a"]
    with pytest.raises(MeasureError, match="arbiter's input"):
        dtc.trim_step([(wave, schedule)])
    wave, schedule = _trim_run()
    wave["a"][:] = 0.0
    with pytest.raises(MeasureError):
        dtc.trim_step([(wave, schedule)])


def test_trim_step_fails_when_the_input_leads_the_output():
    with pytest.raises(MeasureError, match="does not follow"):
        dtc.trim_step([_trim_run(lag_of=lambda trim: -200 * PS + 0.5 * PS * trim)])
