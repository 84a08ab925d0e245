# ---------------------------------------------------------------------------
# natiq/divider_measure.py  divider period counts and ratio latency
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, _checked, crossings

BASE = 16


def ratio(bits):
    """Division ratio of the chain for the bits b3 b2 b1 b0, MSB first."""
    if len(bits) != 4 or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"ratio bits must be four 0 or 1 values, not {bits!r}")
    return BASE + sum(bit << (3 - index) for index, bit in enumerate(bits))


def bits(value):
    """The bits b3 b2 b1 b0 that set a ratio from 16 to 31."""
    if not BASE <= value < 2 * BASE:
        raise MeasureError(f"ratio {value} is outside 16 to 31")
    return tuple((value - BASE) >> shift & 1 for shift in (3, 2, 1, 0))


def period_counts(time, clock, clock_level, div, div_level):
    """Div rising edges, and the input cycles counted between successive ones.

    The cycles are counted on the clock's rising or falling crossings,
    whichever set keeps farther from every div edge, so that a div edge
    that lands near one clock edge cannot gain or lose a cycle by jitter.
    """
    time, clock = _checked(time, clock)
    _, div = _checked(time, div)
    edges = crossings(time, div, div_level)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} div rising edges; a count needs three or more")
    best = None
    for edge in ("rise", "fall"):
        cycles = crossings(time, clock, clock_level, edge)
        if cycles.size < 2 or cycles[0] > edges[0] or cycles[-1] < edges[-1]:
            raise MeasureError("the input clock does not span the div edges")
        after = np.searchsorted(cycles, edges)
        distance = np.minimum(cycles[after] - edges, edges - cycles[np.maximum(after - 1, 0)]).min()
        if best is None or distance > best[0]:
            best = (distance, cycles)
    counts = np.diff(np.searchsorted(best[1], edges, side="right"))
    if np.any(counts == 0):
        raise MeasureError("two div edges fall within one input cycle")
    return edges, counts


def within_clock(time, clock, clock_level):
    """The number of leading samples up to the clock's last crossing either way, so that a div
    edge at the very end of a run, past the last whole input cycle, is left out of a count."""
    time, clock = _checked(time, clock)
    last = [crossings(time, clock, clock_level, edge) for edge in ("rise", "fall")]
    if any(found.size == 0 for found in last):
        raise MeasureError("the input clock does not cross its level both ways")
    return int(np.searchsorted(time, min(found[-1] for found in last), side="right"))


def _schedule(changes, first):
    change_times = np.array([moment for moment, _ in changes], dtype=float)
    ratios = [first] + [value for _, value in changes]
    if change_times.size and (not np.all(np.isfinite(change_times)) or np.any(np.diff(change_times) <= 0)):
        raise MeasureError("ratio changes must come at rising, finite times")
    for value in ratios:
        bits(value)
    return change_times, ratios


def expected_counts(edges, changes, first, guard, latency=2):
    """The ratio that must set each period between successive edges.

    With the default latency of 2, a change of the bits is loaded at the
    next div edge and sets the period that this edge starts, so a period
    follows the ratio in force at its first edge. A change within guard
    before an edge has no defined owner and raises.
    """
    edges = np.asarray(edges, dtype=float)
    change_times, ratios = _schedule(changes, first)
    if latency < 1:
        raise MeasureError("a latency counts one div edge or more")
    for edge in edges:
        close = change_times[(change_times <= edge) & (change_times > edge - guard)]
        if close.size:
            raise MeasureError(f"a ratio change at {close[0]:.4g} s comes within {guard:.3g} s of a div edge")
    owners = np.arange(1, edges.size) - latency + 1
    index = np.searchsorted(change_times, edges[np.clip(owners, 0, None)], side="right")
    expected = np.array([ratios[i] for i in index])
    expected[owners < 0] = -1
    return expected


def count_errors(counts, expected):
    """Periods whose length in input cycles differs from the ratio that must set them."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.shape != expected.shape or counts.size == 0:
        raise MeasureError("counts and expected ratios must be equal, non-empty lists")
    known = expected >= 0
    return int(np.sum(counts[known] != expected[known]))


def latency(edges, counts, changes, first, guard, bit=None, longest=4):
    """Div edges from a change of the bits to the end of the first period that
    it sets: the one latency under which the measured periods follow the
    schedule, for the whole ratio or for one bit (0 for b0)."""
    counts = np.asarray(counts)
    if bit is not None and bit not in (0, 1, 2, 3):
        raise MeasureError(f"bit is 0 to 3, not {bit!r}")
    fits = []
    for candidate in range(1, longest + 1):
        expected = expected_counts(edges, changes, first, guard, candidate)
        known = expected >= 0
        if not np.any(known):
            continue
        measured, wanted = counts[known], expected[known]
        if bit is not None:
            measured, wanted = (measured - BASE) >> bit & 1, (wanted - BASE) >> bit & 1
        if np.all(measured == wanted):
            fits.append(candidate)
    if len(fits) != 1:
        raise MeasureError(f"{len(fits)} latencies fit the measured periods; a latency needs exactly one")
    return fits[0]
