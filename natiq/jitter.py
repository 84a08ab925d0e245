# ---------------------------------------------------------------------------
# natiq/jitter.py  edge noise, phase noise and jitter arithmetic
# ---------------------------------------------------------------------------
import math

import numpy as np

from .measure import MeasureError


class JitterError(MeasureError):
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


# ---------------------------------------------------------------------------
# Impulse sensitivity
# ---------------------------------------------------------------------------

def kick_phase_shifts(crossings, kicks, period, before=(5.0, 0.5), after=(5.0, 9.5)):
    """Phase of each kick within the cycle (rad from the rising crossing before it) and the phase
    step it leaves (rad, positive when later edges come early). The crossings in the before and
    after windows are fitted together with a slowly changing period and a step at the kick, so
    that an oscillator still settling does not read as a step."""
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    period = _positive("period", period)
    if crossings.ndim != 1 or crossings.size < 3 or np.any(np.diff(crossings) <= 0):
        raise JitterError("kick phases need three or more rising crossings in time order")
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise JitterError("kick times must be finite")
    phases, steps = [], []
    for kick in kicks:
        previous = np.nonzero(crossings <= kick)[0]
        if previous.size == 0:
            raise JitterError(f"no crossing before the kick at {kick:.6g} s")
        cycles = np.arange(crossings.size) - previous[-1]
        local = np.mean(np.diff(crossings[max(previous[-1] - 4, 0):previous[-1] + 6]))
        early = (crossings > kick - before[0] * local) & (crossings < kick - before[1] * local)
        late = (crossings > kick + after[0] * local) & (crossings < kick + after[1] * local)
        if np.count_nonzero(early) < 2 or np.count_nonzero(late) < 2:
            raise JitterError(f"too few crossings around the kick at {kick:.6g} s")
        used = early | late
        n = cycles[used].astype(float)
        matrix = np.column_stack([np.ones_like(n), n, n ** 2, late[used].astype(float)])
        fit, *_ = np.linalg.lstsq(matrix, crossings[used], rcond=None)
        steps.append(-2 * np.pi * fit[3] / fit[1])
        phases.append(2 * np.pi * ((kick - crossings[previous[-1]]) / fit[1] % 1.0))
    return np.array(phases), np.array(steps)


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic function of phase."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or not np.all(np.isfinite(values)):
        raise JitterError("a Fourier fit needs matching finite phases and values")
    if phases.size < 2 * harmonics + 2:
        raise JitterError(f"{phases.size} points cannot fit {harmonics} harmonics")
    span = np.sort(np.mod(phases, 2 * np.pi))
    gaps = np.diff(np.concatenate([span, [span[0] + 2 * np.pi]]))
    if gaps.max() > 2 * np.pi / (harmonics + 1):
        raise JitterError(f"the phases leave a gap of {np.degrees(gaps.max()):.0f} degrees")
    matrix = _fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases, shift=0.0):
    """The fitted function at phases + shift."""
    coefficients = np.asarray(coefficients, dtype=float)
    harmonics = (coefficients.size - 1) // 2
    return _fourier_matrix(np.asarray(phases, dtype=float) + shift, harmonics) @ coefficients


def _fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.stack(columns, axis=-1)


def oscillator_phase_noise(offsets, white_rate, flicker_rate):
    """One-sided phase noise (rad^2/Hz) of a free-running oscillator from the phase-rate densities that
    its noise sources leave through the ISF: white_rate ((rad/s)^2/Hz, the cycle's mean) and
    flicker_rate ((rad/s)^2/Hz at each offset, coherent over the cycle)."""
    offsets = np.asarray(offsets, dtype=float)
    flicker_rate = np.broadcast_to(np.asarray(flicker_rate, dtype=float), offsets.shape)
    if white_rate < 0 or np.any(flicker_rate < 0) or np.any(offsets <= 0):
        raise JitterError("phase-rate densities and offsets must be positive")
    return (white_rate + flicker_rate) / (2 * np.pi * offsets) ** 2


# ---------------------------------------------------------------------------
# Switched sources
# ---------------------------------------------------------------------------

def switched_spectrum(frequency, density, duty, rate, offsets, harmonics=200):
    """Low-frequency density of a noise current that reaches the output only during a window of the
    given duty once every 1/rate: d^2 S(f) plus the bands folded from each harmonic."""
    frequency, density = _spectrum(frequency, density)
    if not 0 < duty <= 1:
        raise JitterError(f"a duty must lie in (0, 1], not {duty!r}")
    rate = _positive("rate", rate)
    offsets = np.asarray(offsets, dtype=float)
    total = duty ** 2 * interpolate(frequency, density, offsets)
    for k in range(1, harmonics + 1):
        weight = (duty * np.sinc(k * duty)) ** 2
        for sign in (1, -1):
            total = total + weight * interpolate(frequency, density, np.abs(offsets + sign * k * rate))
    return total


# ---------------------------------------------------------------------------
# Loop transfers and integration
# ---------------------------------------------------------------------------

def reference_transfer(loop, frequency):
    """Output phase per reference phase: N times the closed-loop gain."""
    return loop.n * loop.closed_loop(frequency)


def oscillator_transfer(loop, frequency):
    """Output phase per free-running oscillator phase: |1 / (1 + G)|."""
    return np.abs(1 / (1 + loop.gain(frequency)))


def control_transfer(loop, frequency):
    """Output phase (rad) per volt of noise at the oscillator's control input."""
    frequency = np.asarray(frequency, dtype=float)
    return loop.kvco / frequency * oscillator_transfer(loop, frequency)


def pump_transfer(loop, frequency):
    """Output phase (rad) per ampere of noise at the pump output."""
    return 2 * np.pi / loop.icp * reference_transfer(loop, frequency)


def rms_jitter(offsets, phase_noise, carrier, low=10e3, high=10e6):
    """rms time jitter (s) of a carrier from its one-sided phase noise (rad^2/Hz) over low to high."""
    carrier = _positive("carrier", carrier)
    return math.sqrt(integrate(offsets, phase_noise, low, high)) / (2 * np.pi * carrier)


def dbc(phase_noise):
    """Single-sideband L(f) in dBc/Hz from a one-sided phase noise density."""
    return 10 * np.log10(np.asarray(phase_noise, dtype=float) / 2)
