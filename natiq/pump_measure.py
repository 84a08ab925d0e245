# ---------------------------------------------------------------------------
# natiq/pump_measure.py  detector and pump measurements
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, crossings


def _series(*arrays, size=2):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    shape = arrays[0].shape
    for array in arrays:
        if array.ndim != 1 or array.shape != shape or array.size < size:
            raise MeasureError(f"expected matching one-dimensional arrays of {size} values or more")
        if not np.all(np.isfinite(array)):
            raise MeasureError("an input holds a value that is not a number")
    return arrays


# ---------------------------------------------------------------- static currents

def window_mismatch_pct(voltage, up_current, down_current, low, high):
    """Largest |up - down| over their mean inside [low, high], in percent, with its sign."""
    voltage, up_current, down_current = _series(voltage, up_current, down_current)
    if voltage.min() > low + 1e-9 or voltage.max() < high - 1e-9:
        raise MeasureError(f"the sweep {voltage.min():g} to {voltage.max():g} V does not cover {low:g} to {high:g} V")
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    mean = 0.5 * (up_current[inside] + down_current[inside])
    if np.any(mean <= 0):
        raise MeasureError("the pump gives no current somewhere in the window")
    mismatch = 100.0 * (up_current[inside] - down_current[inside]) / mean
    return float(mismatch[np.argmax(np.abs(mismatch))])


def value_at(voltage, current, point):
    """Current at one output voltage of a sweep, interpolated."""
    voltage, current = _series(voltage, current)
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("the sweep voltage must rise")
    if not voltage[0] <= point <= voltage[-1]:
        raise MeasureError(f"{point:g} V lies outside the sweep")
    return float(np.interp(point, voltage, current))


# ---------------------------------------------------------------- pulses and charge

def pulse_widths(time, value, level):
    """Width of every high pulse that both starts and ends inside the record."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no complete pulse")
    return np.asarray(widths)


def cycle_charges(time, current, edges, period):
    """Charge of current in a window of one period centred on each edge."""
    time, current = _series(time, current, size=3)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from point to point")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or period <= 0:
        raise MeasureError("no edges or no period to take charges over")
    if edges[0] - period / 2 < time[0] or edges[-1] + period / 2 > time[-1]:
        raise MeasureError("a charge window runs past the record")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    start = np.interp(edges - period / 2, time, cumulative)
    stop = np.interp(edges + period / 2, time, cumulative)
    return stop - start


def charge_gain(phase_plus, charge_plus, phase_minus, charge_minus):
    """Charge per unit of phase error between two opposite errors, e.g. C per s."""
    span = phase_plus - phase_minus
    if not np.isfinite(span) or span <= 0:
        raise MeasureError("the two phase errors must differ, the first being the later divider edge")
    if not (np.isfinite(charge_plus) and np.isfinite(charge_minus)):
        raise MeasureError("a charge is not a number")
    return (charge_plus - charge_minus) / span


def dead_zone_ratio(small_gain, large_gain, rises=True):
    """Gain at a small error over that at a large one. A detector whose charge does not rise with
    the error over the whole transfer (rises false), or whose large-error charge goes the wrong way,
    has no such ratio and gets the negative of the magnitude, so that it can never pass."""
    if not (np.isfinite(small_gain) and np.isfinite(large_gain)):
        raise MeasureError("a gain is not a number")
    if large_gain == 0:
        raise MeasureError("the pump gives no charge at the large phase error")
    ratio = small_gain / large_gain
    return float(ratio if large_gain > 0 and rises else -abs(ratio))


def transfer_rises(points):
    """True when charge rises with phase error over the (phase, charge) points."""
    try:
        check_transfer(points)
    except MeasureError as error:
        if "does not rise" not in str(error):
            raise
        return False
    return True


def window_offset(voltage, up_current, down_current, low, high, reset):
    """Static phase offset (s) that the largest up/down mismatch inside [low, high] gives with the
    detector's reset pulse overlapping both currents, with its sign (positive when up is larger)."""
    if not (np.isfinite(reset) and reset > 0):
        raise MeasureError("the reset pulse must be a positive time")
    return window_mismatch_pct(voltage, up_current, down_current, low, high) / 100.0 * reset


def check_transfer(points):
    """Raises unless charge rises with phase error over the (phase, charge) points."""
    if len(points) < 2:
        raise MeasureError("a transfer needs two points or more")
    phases, charges = _series(*zip(*sorted(points)))
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two points share a phase error")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("the pump's charge does not rise with the phase error")


def excess_times(offsets, charges, up_current, down_current):
    """The pump's charge beyond a straight-line transfer through its aligned point, by phase error
    (divider minus reference), as a time at the mean of the two currents. The straight line rises
    at the up current for a late divider and at the down current for an early one."""
    offsets, charges = _series(offsets, charges, size=3)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two points share a phase error")
    if not offsets[0] < 0 < offsets[-1]:
        raise MeasureError("the transfer must span both signs of the phase error")
    if not (np.isfinite(up_current) and np.isfinite(down_current) and up_current > 0 and down_current > 0):
        raise MeasureError("both currents must be positive")
    aligned = float(np.interp(0.0, offsets, charges))
    line = offsets * np.where(offsets > 0, up_current, down_current)
    mean = 0.5 * (up_current + down_current)
    return offsets, (charges - aligned - line) / mean


def small_signal_factor(leads, excess, span=10e-12):
    """The pump's charge gain within +-span of aligned edges over its straight line (excess_times)."""
    leads, excess = _series(leads, excess)
    if np.any(np.diff(leads) <= 0) or not leads[0] <= -span < span <= leads[-1]:
        raise MeasureError("the excess table must rise in phase error and span +-span")
    return float(1 + (np.interp(span, leads, excess) - np.interp(-span, leads, excess)) / (2 * span))


def zero_crossing(points):
    """Phase error at which the charge a cycle is zero, interpolated between the two
    neighbouring (phase, charge) points that bracket it."""
    if len(points) < 2:
        raise MeasureError("a zero crossing needs two points or more")
    phases, charges = _series(*zip(*sorted(points)))
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two points share a phase error")
    exact = np.nonzero(charges == 0)[0]
    signs = np.sign(charges)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if exact.size + changes.size != 1:
        raise MeasureError(f"the charge crosses zero {exact.size + changes.size} times, not once")
    if exact.size:
        return float(phases[exact[0]])
    left = changes[0]
    span = charges[left + 1] - charges[left]
    return float(phases[left] - charges[left] * (phases[left + 1] - phases[left]) / span)


def brackets_zero(points):
    """True when the charge changes sign, or is zero, somewhere among the (phase, charge) points."""
    if len(points) < 2:
        raise MeasureError("a zero bracket needs two points or more")
    _, charges = _series(*zip(*sorted(points)))
    return bool(np.any(charges == 0) or np.any(np.sign(charges[:-1]) * np.sign(charges[1:]) < 0))


def secant_zero(points):
    """Phase error at which the line through the two points of least charge reaches zero, for
    a zero that lies beyond every point."""
    if len(points) < 2:
        raise MeasureError("a secant needs two points or more")
    phases, charges = _series(*zip(*points))
    if brackets_zero(points):
        raise MeasureError("the points already bracket the zero")
    nearest = np.argsort(np.abs(charges))[:2]
    (first, second), (charge_first, charge_second) = phases[nearest], charges[nearest]
    if first == second or charge_first == charge_second:
        raise MeasureError("the two points nearest zero give no slope")
    slope = (charge_second - charge_first) / (second - first)
    if slope <= 0:
        raise MeasureError("the charge does not rise with the phase error near zero")
    return float(first - charge_first / slope)


# ---------------------------------------------------------------- ripple and spur

def tone_amplitude(time, value, frequency, cycles, points=256):
    """Peak amplitude at frequency over the last whole cycles, after removing a straight line."""
    time, value = _series(time, value, size=3)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from point to point")
    if frequency <= 0 or cycles < 2:
        raise MeasureError("a tone needs a positive frequency and two cycles or more")
    span = cycles / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"the record holds fewer than {cycles} cycles")

    # uniform samples of whole cycles
    grid = time[-1] - span + np.arange(cycles * points) * (span / (cycles * points))
    sampled = np.interp(grid, time, value)
    trend = np.polyfit(grid - grid[0], sampled, 1)
    residual = sampled - np.polyval(trend, grid - grid[0])

    phase = 2 * np.pi * frequency * grid
    return float(2 * abs(np.mean(residual * np.exp(-1j * phase))))


def spur_dbc(kvco_hz_per_v, amplitude, reference_hz):
    """Narrow-band FM sideband from a control ripple of the given peak amplitude."""
    if not (kvco_hz_per_v > 0 and reference_hz > 0 and amplitude > 0):
        raise MeasureError("Kvco, reference and ripple amplitude must be positive")
    return float(20 * np.log10(kvco_hz_per_v * amplitude / (2 * reference_hz)))


# ---------------------------------------------------------------- start-up

def settling_time(time, value, tolerance, final):
    """First time after which value stays within tolerance (relative) of a positive final value."""
    time, value = _series(time, value, size=3)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from point to point")
    if not final > 0 or not 0 < tolerance < 1:
        raise MeasureError("settling needs a positive final value and a tolerance between 0 and 1")
    outside = np.nonzero(np.abs(value - final) > tolerance * final)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise MeasureError(f"the waveform ends at {value[-1]:.4g}, outside {tolerance:.0%} of {final:.4g}")
    return float(time[outside[-1] + 1])
