# ---------------------------------------------------------------------------
# tests/test_ngspice.py  data tables from ngspice runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq import ngspice


def test_repeated_times_are_dropped():
    table = np.array([[0.0, 1.0], [1e-9, 2.0], [1e-9, 2.5], [1e-9, 3.0], [2e-9, 4.0]])
    kept = ngspice.distinct_times(table)
    assert kept[:, 0].tolist() == [0.0, 1e-9, 2e-9]
    assert kept[:, 1].tolist() == [1.0, 2.0, 4.0]


def test_a_rising_table_is_kept_whole():
    table = np.column_stack([np.linspace(0, 1e-9, 11), np.arange(11.0)])
    assert np.array_equal(ngspice.distinct_times(table), table)


def test_falling_or_garbled_times_fail():
    with pytest.raises(ngspice.SimulationError):
        ngspice.distinct_times([[0.0, 1.0], [2e-9, 2.0], [1e-9, 3.0]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.distinct_times([[0.0, 1.0], [float("nan"), 2.0]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.distinct_times([[0.0, 1.0]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.distinct_times([0.0, 1.0, 2.0])
