# ---------------------------------------------------------------------------
# natiq/measure.py  edge, frequency, phase and spur measurements
# ---------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("a waveform needs matching time and value arrays of three points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from point to point")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly; edge is rise, fall or both."""
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def frequency(time, value, level, cycles=None):
    """Mean frequency over the last cycles whole periods (all of them by default)."""
    edges = crossings(time, value, level)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges; a frequency needs three or more")
    if cycles is not None:
        if edges.size < cycles + 1:
            raise MeasureError(f"{cycles} cycles asked for, {edges.size - 1} found")
        edges = edges[-(cycles + 1):]
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_lead_deg(time, lead, lag, level, cycles=20):
    """Mean angle by which lead's rising edge comes before lag's, in degrees from -180 to 180."""
    lead_edges = crossings(time, lead, level)
    lag_edges = crossings(time, lag, level)
    if lead_edges.size < cycles + 1 or lag_edges.size < cycles + 1:
        raise MeasureError("too few edges for a phase")
    lead_edges = lead_edges[-(cycles + 1):]
    period = np.mean(np.diff(lead_edges))
    angles = []
    for edge in lag_edges[-cycles:]:
        before = lead_edges[lead_edges <= edge]
        if before.size:
            angles.append(360.0 * (edge - before[-1]) / period)
    if not angles:
        raise MeasureError("no edge of lead comes before an edge of lag")
    angle = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles)))))
    return float(angle)


def slope(x, y):
    """Least-squares slope of y over x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("a slope needs two or more points at different x")
    return float(np.polyfit(x, y, 1)[0])
