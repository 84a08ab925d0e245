# ---------------------------------------------------------------------------
# natiq/jitter.py  edge noise, phase noise and jitter arithmetic
# ---------------------------------------------------------------------------
import math

import numpy as np

BOLTZMANN = 1.380649e-23


class JitterError(ValueError):
    pass


def _spectrum(frequency, density, name="density"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise JitterError(f"a spectrum needs matching frequency and {name} arrays of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise JitterError(f"the {name} holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise JitterError(f"the {name} goes negative")
    return frequency, density


def _positive(name, value, infinite=False):
    if (not isinstance(value, (int, float, np.floating)) or math.isnan(value) or value <= 0
            or (math.isinf(value) and not infinite)):
        raise JitterError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------

def interpolate(frequency, density, at):
    """Density at the given frequencies, log-log between points and flat beyond the top point."""
    frequency, density = _spectrum(frequency, density)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)):
        raise JitterError(f"the spectrum starts at {frequency[0]:.4g} Hz, above {np.min(at):.4g} Hz")
    floor = np.maximum(density, 1e-300)
    clipped = np.clip(at, frequency[0], frequency[-1])
    return np.exp(np.interp(np.log(clipped), np.log(frequency), np.log(floor)))


def integrate(frequency, density, low, high):
    """Integral of a one-sided density from low to high, exact for power laws between points."""
    frequency, density = _spectrum(frequency, density)
    low, high = _positive("low", low), _positive("high", high)
    if high <= low:
        raise JitterError("the band's top must lie above its bottom")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"the band {low:.4g} to {high:.4g} Hz leaves the spectrum "
                          f"({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = interpolate(frequency, density, grid)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


# ---------------------------------------------------------------------------
# Edge noise
# ---------------------------------------------------------------------------

def node_weight(frequency, duration, time_constant=math.inf):
    """|G(f)|^2 (s^2) of a node that holds a noise current on its capacitance, leaking with the given
    time constant, over a window of the given duration: charge per unit current, squared."""
    frequency = np.asarray(frequency, dtype=float)
    if math.isinf(time_constant):
        return (duration * np.sinc(frequency * duration)) ** 2
    s = 1 / time_constant + 2j * np.pi * frequency
    return np.abs((1 - np.exp(-s * duration)) / s) ** 2


def _tail_weight(frequency, duration, time_constant):
    """node_weight averaged over its ripple, for frequencies far above 1/duration."""
    leak = 0.0 if math.isinf(time_constant) else math.exp(-duration / time_constant)
    rate = 0.0 if math.isinf(time_constant) else 1 / time_constant
    return (1 + leak ** 2) / ((2 * np.pi * frequency) ** 2 + rate ** 2)


def _window_grid(duration, low):
    """Frequencies for an integral against the window: logarithmic below 1/(50 T), linear to 40/T."""
    top = 40.0 / duration
    start = min(low, 1 / (50 * duration))
    logarithmic = np.geomspace(start, 1 / (50 * duration), 400)
    linear = np.arange(1 / (50 * duration), top, 1 / (40 * duration))
    return np.unique(np.concatenate([logarithmic, linear, [top]])), top


def charge_variance(frequency, current_density, duration, low, time_constant=math.inf):
    """Variance (C^2) of the charge that a noise current (one-sided A^2/Hz) leaves on a node over a
    window of the given duration, counting frequencies above low."""
    frequency, current_density = _spectrum(frequency, current_density, "current density")
    duration, low = _positive("duration", duration), _positive("low", low)
    time_constant = _positive("time constant", time_constant, infinite=True)
    grid, top = _window_grid(duration, low)
    grid = grid[grid >= low]
    values = interpolate(frequency, current_density, grid) * node_weight(grid, duration, time_constant)
    inside = np.trapezoid(values, grid)
    tail_grid = np.geomspace(top, max(top, frequency[-1]) * 100, 400)
    tail = np.trapezoid(interpolate(frequency, current_density, tail_grid)
                        * _tail_weight(tail_grid, duration, time_constant), tail_grid)
    return inside + tail


def slewing_edge_spectrum(frequency, current_density, current, duration, rate, offsets, time_constant=math.inf):
    """One-sided spectrum (s^2/Hz) of the time error of an edge made by a current slewing a node,
    sampled once every 1/rate. Each edge moves by the noise charge that the node holds at its
    crossing divided by the current, and the sampling folds every band onto the offsets."""
    frequency, current_density = _spectrum(frequency, current_density, "current density")
    current, duration, rate = (_positive("current", abs(current)), _positive("duration", duration),
                               _positive("rate", rate))
    time_constant = _positive("time constant", time_constant, infinite=True)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets <= 0) or np.any(offsets > rate / 2):
        raise JitterError("offsets must lie between 0 and half the sampling rate")
    near = interpolate(frequency, current_density, offsets) * node_weight(offsets, duration, time_constant)

    # folded bands, summed one by one out to 40/T and by their mean beyond
    count = int(math.ceil(40.0 / (duration * rate)))
    shifts = rate * np.arange(1, count + 1)
    aliased = np.zeros_like(offsets)
    for sign in (1, -1):
        shifted = np.abs(offsets[:, None] + sign * shifts[None, :])
        aliased += np.sum(interpolate(frequency, current_density, shifted.ravel()).reshape(shifted.shape)
                          * node_weight(shifted, duration, time_constant), axis=1)
    top = rate * (count + 0.5)
    tail_grid = np.geomspace(top, max(top, frequency[-1]) * 100, 400)
    tail = 2 / rate * np.trapezoid(interpolate(frequency, current_density, tail_grid)
                                   * _tail_weight(tail_grid, duration, time_constant), tail_grid)
    return (near + aliased + tail) / current ** 2


def edge_rms(offsets, spectrum, low, high):
    """rms time error (s) of a sampled edge sequence from its one-sided spectrum over low to high."""
    return math.sqrt(integrate(offsets, spectrum, low, high))


# ---------------------------------------------------------------------------
# Edges in a transient
# ---------------------------------------------------------------------------

def edge_at(time, value, level, edge, after, before=None):
    """Time, slope and index of the first crossing of level in the given direction after a time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise JitterError("an edge needs matching time and value arrays")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise JitterError("the waveform must be finite and its time must rise")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise JitterError(f"edge is rise or fall, not {edge!r}")
    index = index[time[index] >= after]
    if before is not None:
        index = index[time[index] <= before]
    if index.size == 0:
        raise JitterError(f"no {edge} through {level:.3g} after {after:.4g} s")
    i = int(index[0])
    slope = (value[i + 1] - value[i]) / (time[i + 1] - time[i])
    at = time[i] + (level - value[i]) / slope
    return at, slope, i


def transition_window(time, value, crossing, rail, level):
    """Time from the last moment the node sat at rail (within 5% of the swing) to its crossing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    swing = abs(rail - level) * 2
    departed = np.abs(value - rail) > 0.05 * swing
    before = np.nonzero((time < crossing) & ~departed)[0]
    if before.size == 0:
        raise JitterError("the node never rests at its rail before the edge")
    return crossing - time[before[-1]]
