# ---------------------------------------------------------------------------
# tests/test_dtc_bench_edges.py  edge search of the DTC bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq.benches import dtc
from natiq.measure import MeasureError

NS = 1e-9
PERIOD = dtc.PERIOD


def test_late_and_early_edges_from_the_source():
    starts = np.array([10 * NS, 10 * NS + PERIOD])
    edges = np.array([10 * NS + 3.0 * NS, 10 * NS + PERIOD - 0.2 * NS])
    delays = dtc._edges_after(starts, edges)
    assert delays == pytest.approx([3.0 * NS, -0.2 * NS], abs=1e-15)


def test_first_edge_taken_when_two_follow():
    starts = np.array([10 * NS])
    delays = dtc._edges_after(starts, np.array([10 * NS + 4.0 * NS, 10 * NS + 1.5 * NS]))
    assert delays == pytest.approx([1.5 * NS], abs=1e-15)


def test_edge_past_half_a_period_raises():
    starts = np.array([10 * NS])
    with pytest.raises(MeasureError):
        dtc._edges_after(starts, np.array([10 * NS + 0.55 * PERIOD]))


def test_missing_and_garbled_edges_raise():
    starts = np.array([10 * NS])
    with pytest.raises(MeasureError):
        dtc._edges_after(starts, np.array([]))
    with pytest.raises(MeasureError):
        dtc._edges_after(starts, np.array([np.nan]))
