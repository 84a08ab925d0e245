# ---------------------------------------------------------------------------
# natiq/dtc_measure.py  DTC curve, flop threshold and glitch measurements
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, crossings


def _finite(name, values, smallest):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < smallest:
        raise MeasureError(f"{name} needs a list of {smallest} values or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return values


# ---------------------------------------------------------------- edges
def edge_delays(starts, edges, window):
    """Delay from each start to the first edge after it within window."""
    starts = _finite("starts", starts, 1)
    edges = np.sort(_finite("edges", edges, 1))
    delays = []
    for start in starts:
        later = edges[(edges > start) & (edges < start + window)]
        if later.size == 0:
            raise MeasureError(f"no edge within {window:.3g} s of the start at {start:.6g} s")
        delays.append(later[0] - start)
    return np.array(delays)


def extra_edges(time, value, level, bounds):
    """Edges beyond one rise and one fall in each interval between successive bounds."""
    bounds = _finite("bounds", bounds, 2)
    if np.any(np.diff(bounds) <= 0):
        raise MeasureError("interval bounds must rise")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    extra = 0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        count_rise = np.count_nonzero((rises >= start) & (rises < stop))
        count_fall = np.count_nonzero((falls >= start) & (falls < stop))
        if count_rise == 0 or count_fall == 0:
            raise MeasureError(f"an edge is missing between {start:.6g} and {stop:.6g} s")
        extra += count_rise - 1 + count_fall - 1
    return extra


def levels(time, value, times, vdd):
    """Logic value (0 or 1) at each of times; a level between 20% and 80% of vdd raises."""
    time = _finite("time", time, 3)
    value = _finite("value", value, 3)
    times = _finite("times", times, 1)
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError("a sampling time lies outside the waveform")
    sampled = np.interp(times, time, value)
    if np.any((sampled > 0.2 * vdd) & (sampled < 0.8 * vdd)):
        raise MeasureError("a logic level sits between 20% and 80% of the supply")
    return (sampled > 0.5 * vdd).astype(int)


# ---------------------------------------------------------------- transfer curve
def linearity(delays):
    """Range, LSB, largest absolute INL against the end-point line and largest absolute DNL in LSB."""
    delays = _finite("delays", delays, 3)
    full_scale = delays[-1] - delays[0]
    if full_scale <= 0:
        raise MeasureError("the delay does not rise from the first code to the last")
    lsb = full_scale / (delays.size - 1)
    line = delays[0] + lsb * np.arange(delays.size)
    inl = np.max(np.abs(delays - line))
    dnl = np.max(np.abs(np.diff(delays) / lsb - 1.0))
    return {"range": full_scale, "lsb": lsb, "inl": inl, "dnl": dnl}


def join_differences(whole, pieces, firsts):
    """Delays of a curve made in segments less those of one run through every code: the largest
    difference and its code, and for each segment's first code k the differences at k - 1 and k
    and of the step from k - 1 to k."""
    whole = _finite("whole", whole, 2)
    pieces = _finite("pieces", pieces, 2)
    if whole.shape != pieces.shape:
        raise MeasureError("the two curves differ in length")
    difference = pieces - whole
    worst = int(np.argmax(np.abs(difference)))
    joins = {}
    for code in firsts:
        if not 0 < code < whole.size:
            raise MeasureError(f"no join at code {code}")
        joins[code] = (difference[code - 1], difference[code], difference[code] - difference[code - 1])
    return difference[worst], worst, joins


# ---------------------------------------------------------------- sampling flop
def threshold(offsets, signs, tolerance=0.0):
    """Offset at which the sign turns from 0 to 1, as the middle of the closest bracketing pair.

    Points from different codes can disagree by a fraction of a ps, so a 0 may sit up to
    tolerance above a 1. The second value returned is the gap (positive) or overlap (negative).
    """
    offsets = _finite("offsets", offsets, 2)
    signs = np.asarray(signs)
    if signs.shape != offsets.shape:
        raise MeasureError("one sign is needed for every offset")
    if not np.all((signs == 0) | (signs == 1)):
        raise MeasureError("a sign is neither 0 nor 1")
    low = offsets[signs == 0]
    high = offsets[signs == 1]
    if low.size == 0 or high.size == 0:
        raise MeasureError("the sweep does not cross the flop threshold")
    if low.max() - high.min() > tolerance:
        raise MeasureError("the sign is not monotonic in the offset")
    return 0.5 * (low.max() + high.min()), high.min() - low.max()


def trim_step(trims, delays):
    """Slope of the delay to the arbiter's input against the trim code, by least squares. Every
    delay is from the DTC output's edge to the later input edge, so none may be 0 or less."""
    trims = _finite("trims", trims, 2)
    delays = _finite("delays", delays, 2)
    if trims.shape != delays.shape:
        raise MeasureError("one delay is needed for every trim")
    if np.unique(trims).size < 2:
        raise MeasureError("the delays cover one trim code alone")
    if np.any(delays <= 0):
        raise MeasureError("the arbiter's input edge does not follow the output's")
    return float(np.polyfit(trims, delays, 1)[0])


def node_wiring(text, cell, node):
    """Farads of extracted wiring capacitance on one node of a subcircuit, coupling included."""
    import re
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", text)
    if not match:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    total, found = 0.0, 0
    for line in match[0].splitlines()[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise MeasureError(f"unread capacitor line: {line}")
        try:
            value = float(words[3])
        except ValueError as error:
            raise MeasureError(f"unread capacitor value: {line}") from error
        if node in (words[1].lower(), words[2].lower()) and words[1].lower() != words[2].lower():
            total += value
            found += 1
    if not found:
        raise MeasureError(f"no wiring capacitor on {node} in {cell}")
    return total
