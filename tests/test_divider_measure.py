# ---------------------------------------------------------------------------
# tests/test_divider_measure.py  divider count and latency measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq import divider_measure as dm
from natiq.measure import MeasureError

PERIOD    = 1e-9
DELAY     = 0.2e-9
REFERENCE = 25 * PERIOD
SEQUENCE  = (25, 26, 24, 25, 26, 26, 24, 24, 25, 24, 26, 25)
LEAD      = 30


def schedule(start):
    return [(start + (number + 0.5) * REFERENCE, value) for number, value in enumerate(SEQUENCE)]


def follow(latency, first=25):
    """Period lengths of an ideal chain that takes a change after latency div
    edges, and the second div edge, from which the changes are placed."""
    ratios = [first] + list(SEQUENCE)
    lengths = [ratios[min(max(number + 1 - latency, 0), len(SEQUENCE))] for number in range(len(SEQUENCE) + 3)]
    start = LEAD * PERIOD + DELAY + lengths[0] * PERIOD
    return lengths, start


def waveforms(lengths, delay=DELAY, jitter=0.0):
    """A sine clock and a div pulse train whose periods hold the given input
    cycles, each edge moved by jitter with alternating sign."""
    cycles = LEAD + sum(lengths) + 30
    time = np.arange(cycles * 50 + 1) * PERIOD / 50
    clock = np.sin(2 * np.pi * time / PERIOD)
    edges = (LEAD + np.concatenate([[0], np.cumsum(lengths)])) * PERIOD + delay
    edges += jitter * (-1.0) ** np.arange(edges.size)
    div = np.zeros_like(time)
    for edge in edges:
        div[(time >= edge) & (time < edge + 10 * PERIOD)] = 1.8
    return time, clock, div, edges


# ---------------------------------------------------------------- ratio


def test_ratio_and_bits_round_trip():
    assert dm.ratio((1, 0, 0, 1)) == 25
    assert dm.ratio((0, 1, 1, 1)) == 23
    assert dm.bits(26) == (1, 0, 1, 0)
    assert dm.bits(24) == (1, 0, 0, 0)


@pytest.mark.parametrize("bits", [(1, 0, 0), (1, 0, 2, 1)])
def test_garbled_bits_raise(bits):
    with pytest.raises(MeasureError):
        dm.ratio(bits)


def test_ratio_out_of_range_raises():
    with pytest.raises(MeasureError):
        dm.bits(40)


# ---------------------------------------------------------------- counts


def test_counts_follow_the_known_sequence():
    lengths, start = follow(2)
    time, clock, div, edges = waveforms(lengths)
    found, counts = dm.period_counts(time, clock, 0.0, div, 0.9)
    assert np.allclose(found, edges, atol=PERIOD / 100)
    assert list(counts) == lengths

    expected = dm.expected_counts(found, schedule(start), 25, 2e-9)
    assert list(expected) == lengths
    assert dm.count_errors(counts, expected) == 0


def test_edge_on_a_clock_crossing_keeps_its_count():
    lengths, _ = follow(2)
    time, clock, div, _ = waveforms(lengths, delay=3 * PERIOD, jitter=PERIOD / 40)
    _, counts = dm.period_counts(time, clock, 0.0, div, 0.9)
    assert list(counts[1:-1]) == lengths[1:-1]


def test_swapped_sequence_counts_errors():
    lengths, start = follow(2)
    swapped = list(lengths)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    assert swapped[4] != swapped[5]
    time, clock, div, _ = waveforms(swapped)
    found, counts = dm.period_counts(time, clock, 0.0, div, 0.9)
    expected = dm.expected_counts(found, schedule(start), 25, 2e-9)
    assert dm.count_errors(counts, expected) == 2


def test_late_chain_counts_errors():
    lengths, start = follow(3)
    time, clock, div, _ = waveforms(lengths)
    found, counts = dm.period_counts(time, clock, 0.0, div, 0.9)
    expected = dm.expected_counts(found, schedule(start), 25, 2e-9)
    assert dm.count_errors(counts, expected) > 0


# ---------------------------------------------------------------- latency


@pytest.mark.parametrize("latency", [2, 3])
def test_latency_of_each_bit(latency):
    lengths, start = follow(latency)
    time, clock, div, _ = waveforms(lengths)
    found, counts = dm.period_counts(time, clock, 0.0, div, 0.9)
    for bit in (0, 1, None):
        assert dm.latency(found, counts, schedule(start), 25, 2e-9, bit=bit) == latency


def test_latency_needs_a_change():
    lengths = [25] * 8
    time, clock, div, _ = waveforms(lengths)
    found, counts = dm.period_counts(time, clock, 0.0, div, 0.9)
    with pytest.raises(MeasureError):
        dm.latency(found, counts, [], 25, 2e-9)


# ---------------------------------------------------------------- bad input


def test_missing_div_raises():
    lengths, _ = follow(2)
    time, clock, div, _ = waveforms(lengths)
    with pytest.raises(MeasureError):
        dm.period_counts(time, clock, 0.0, np.zeros_like(div), 0.9)


def test_garbled_clock_raises():
    lengths, _ = follow(2)
    time, clock, div, _ = waveforms(lengths)
    clock[100] = np.nan
    with pytest.raises(MeasureError):
        dm.period_counts(time, clock, 0.0, div, 0.9)
    with pytest.raises(MeasureError):
        dm.period_counts(time, clock[:-5], 0.0, div, 0.9)


def test_flat_clock_raises():
    lengths, _ = follow(2)
    time, _, div, _ = waveforms(lengths)
    with pytest.raises(MeasureError):
        dm.period_counts(time, np.ones_like(time), 0.0, div, 0.9)


def test_change_next_to_an_edge_raises():
    lengths, start = follow(2)
    time, clock, div, _ = waveforms(lengths)
    found, _ = dm.period_counts(time, clock, 0.0, div, 0.9)
    changes = [(found[3] - 0.5e-9, 26)]
    with pytest.raises(MeasureError):
        dm.expected_counts(found, changes, 25, 2e-9)


def test_unequal_lists_raise():
    with pytest.raises(MeasureError):
        dm.count_errors([25, 25, 26], [25, 25])


def test_within_clock_leaves_out_a_div_edge_past_the_last_cycle():
    time = np.linspace(0, 10.2e-9, 10201)
    clock = np.sin(2 * np.pi * 1e9 * time)
    div = np.where(((time - 0.25e-9) % 3e-9) > 1.5e-9, 1.0, 0.0)
    div[time >= 10.15e-9] = 1.0
    kept = dm.within_clock(time, clock, 0.0)
    assert time[kept - 1] == pytest.approx(9.5e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        dm.period_counts(time, clock, 0.0, div, 0.5)
    edges, counts = dm.period_counts(time[:kept], clock[:kept], 0.0, div[:kept], 0.5)
    assert list(counts) == [3, 3]
    assert edges[-1] == pytest.approx(7.75e-9, abs=2e-12)


def test_within_clock_needs_a_clock():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        dm.within_clock(time, np.zeros_like(time), 0.5)
    with pytest.raises(MeasureError):
        dm.within_clock(time, np.zeros(50), 0.0)
