# ---------------------------------------------------------------------------
# natiq/lock_measure.py  lock, count and correction measurements
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be a list of edge times")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must rise from edge to edge")
    return values


def phase_errors(divider_edges, reference_edges, period):
    """Divider edge minus the nearest delayed reference edge, for each divider edge that has one within half a period."""
    divider = _edges(divider_edges, "divider edges")
    reference = _edges(reference_edges, "reference edges")
    index = np.clip(np.searchsorted(reference, divider), 1, reference.size - 1)
    nearer = np.where(np.abs(reference[index - 1] - divider) < np.abs(reference[index] - divider), index - 1, index)
    errors = divider - reference[nearer]
    keep = np.abs(errors) < period / 2
    if not np.any(keep):
        raise MeasureError("no divider edge lies within half a period of a reference edge")
    return divider[keep], errors[keep]


def last_cycles_error(divider_edges, reference_edges, period, cycles=20):
    """Largest absolute divider-to-reference time error over the last cycles edges."""
    _, errors = phase_errors(divider_edges, reference_edges, period)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} paired edges, {cycles} asked for")
    return float(np.max(np.abs(errors[-cycles:])))


def frequency_error_ppm(time, phase_cycles, start, stop, target):
    """Mean frequency error from an oscillator phase taken against the target, in ppm of the target."""
    time = _edges(time, "time")
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    if phase_cycles.shape != time.shape or not np.all(np.isfinite(phase_cycles)):
        raise MeasureError("the phase must match the time points")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the run")
    drift = np.interp(stop, time, phase_cycles) - np.interp(start, time, phase_cycles)
    return float(drift / (stop - start) / target * 1e6)


def high_share(time, level, sample_times, supply):
    """Share of the samples at which a logic level stands above half the supply."""
    time = _edges(time, "time")
    level = np.asarray(level, dtype=float)
    if level.shape != time.shape or not np.all(np.isfinite(level)):
        raise MeasureError("the level must match the time points")
    samples = _edges(sample_times, "sample times")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasureError("a sample lies outside the run")
    return float(np.mean(np.interp(samples, time, level) > supply / 2))


def periods_in_cycles(oscillator_edges, divider_edges):
    """Oscillator rising edges in each divider period (between successive divider rising edges)."""
    oscillator = _edges(oscillator_edges, "oscillator edges")
    divider = _edges(divider_edges, "divider edges")
    if divider.size < 2:
        raise MeasureError("a count needs two divider edges or more")
    if oscillator[0] > divider[0] or oscillator[-1] < divider[-1]:
        raise MeasureError("the oscillator edges do not span the divider edges")
    counts = np.diff(np.searchsorted(oscillator, divider))
    return counts.astype(int)


def ratios_at(time, levels, edges, supply, ahead=50e-12):
    """The ratio N = 16 + d that the bits d3..d0 (columns of levels, MSB first) present just before each edge."""
    time = _edges(time, "time")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape != (time.size, 4) or not np.all(np.isfinite(levels)):
        raise MeasureError("the bit levels must be four columns on the time points")
    edges = _edges(edges, "edges")
    if edges[0] - ahead < time[0] or edges[-1] > time[-1]:
        raise MeasureError("an edge lies outside the run")
    rows = np.searchsorted(time, edges - ahead)
    bits = (levels[rows] > supply / 2).astype(int)
    return 16 + bits @ np.array([8, 4, 2, 1])


def count_errors(counts, expected):
    """Divider periods whose length differs from the expected ratio."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.shape != expected.shape or counts.size == 0:
        raise MeasureError("counts and expected ratios must be the same non-empty length")
    return int(np.count_nonzero(counts != expected))


def charge_per_cycle(time, current, reference_edges):
    """Charge into the filter over each reference period."""
    time = _edges(time, "time")
    current = np.asarray(current, dtype=float)
    reference = _edges(reference_edges, "reference edges")
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise MeasureError("the current must match the time points")
    if reference.size < 2 or reference[0] < time[0] or reference[-1] > time[-1]:
        raise MeasureError("the reference edges must lie inside the run")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.diff(np.interp(reference, time, charge))


def after_trend(charges, step_cycle):
    """Charge a cycle from step_cycle on, less the straight-line trend of the cycles before it."""
    charges = np.asarray(charges, dtype=float)
    if not 2 <= step_cycle < charges.size or not np.all(np.isfinite(charges)):
        raise MeasureError("the step must fall inside the charge record, with two cycles or more before it")
    before = np.arange(step_cycle)
    after = np.arange(step_cycle, charges.size)
    return charges[step_cycle:] - np.polyval(np.polyfit(before, charges[:step_cycle], 1), after)


def step_charge(charges, step_cycle):
    """Mean charge a cycle from step_cycle on, less the straight-line trend of the cycles before it."""
    return float(np.mean(after_trend(charges, step_cycle)))


def correction_sign(charges, step_cycle, step, current):
    """+1 where a reference delayed by step (s) drives net charge out of the filter by at least a quarter of
    current * step a cycle beyond the trend before it, -1 where it drives charge the wrong way, 0 where no
    correction is seen."""
    change = step_charge(charges, step_cycle)
    expected = -current * step
    if abs(change) < 0.25 * abs(expected):
        return 0
    return 1 if np.sign(change) == np.sign(expected) else -1


def gap_after_step(measured, modelled, step_index, baseline, scale):
    """Largest gap between two records from step_index on, less their mean gap over the baseline
    cycles before it, as a share of scale."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape:
        raise MeasureError("the two records must be equal in length")
    if not 1 <= baseline <= step_index < measured.size:
        raise MeasureError("the step must fall inside the records, after its baseline cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled)) and np.isfinite(scale) and scale > 0):
        raise MeasureError("the records and the scale must be finite, and the scale positive")
    gap = measured - modelled
    gap = gap - np.mean(gap[step_index - baseline:step_index])
    return float(np.max(np.abs(gap[step_index:])) / scale)
