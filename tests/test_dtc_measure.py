# ---------------------------------------------------------------------------
# tests/test_dtc_measure.py  DTC curve, flop and glitch measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq import dtc_measure
from natiq.measure import MeasureError

PS = 1e-12


# ---------------------------------------------------------------- linearity
def test_range_and_lsb_of_a_ramp():
    delays = 100 * PS + 4 * PS * np.arange(128)
    figures = dtc_measure.linearity(delays)
    assert figures["range"] == pytest.approx(508 * PS, abs=1e-3 * PS)
    assert figures["lsb"] == pytest.approx(4 * PS, abs=1e-6 * PS)
    assert figures["inl"] == pytest.approx(0, abs=1e-18)
    assert figures["dnl"] == pytest.approx(0, abs=1e-9)


def test_inl_of_a_parabola_against_end_points():
    codes = np.arange(128)
    bow = 10 * PS * (1 - ((codes - 63.5) / 63.5) ** 2)
    figures = dtc_measure.linearity(4 * PS * codes + bow)
    assert figures["range"] == pytest.approx(508 * PS, abs=1e-3 * PS)
    assert figures["inl"] == pytest.approx(10 * PS, abs=0.01 * PS)


def test_inl_sign_does_not_matter():
    codes = np.arange(128)
    bow = 6 * PS * np.sin(np.pi * codes / 127)
    up = dtc_measure.linearity(4 * PS * codes + bow)["inl"]
    down = dtc_measure.linearity(4 * PS * codes - bow)["inl"]
    assert up == pytest.approx(6 * PS, abs=0.006 * PS)
    assert down == pytest.approx(up, abs=1e-6 * PS)


def test_dnl_of_one_wide_step_in_either_place():
    steps = np.full(127, 4 * PS)
    steps[63] = 6 * PS
    steps[10] = 3 * PS
    first = dtc_measure.linearity(np.concatenate([[0], np.cumsum(steps)]))
    steps[63], steps[10] = steps[10], steps[63]
    second = dtc_measure.linearity(np.concatenate([[0], np.cumsum(steps)]))
    lsb = first["range"] / 127
    assert first["dnl"] == pytest.approx(6 * PS / lsb - 1)
    assert second["dnl"] == pytest.approx(first["dnl"])


def test_swapped_bits_show_as_dnl():
    weights = np.array([1, 2, 4, 8, 16, 64, 32]) * 4 * PS
    delays = np.array([sum(weights[bit] for bit in range(7) if code >> bit & 1) for code in range(128)])
    assert dtc_measure.linearity(delays)["dnl"] > 7


def test_falling_curve_raises():
    with pytest.raises(MeasureError):
        dtc_measure.linearity(-4 * PS * np.arange(128))


def test_garbled_curve_raises():
    delays = 4 * PS * np.arange(128)
    delays[40] = np.nan
    with pytest.raises(MeasureError):
        dtc_measure.linearity(delays)
    with pytest.raises(MeasureError):
        dtc_measure.linearity([1 * PS])


# ---------------------------------------------------------------- segment joins
def test_join_differences_at_each_join():
    whole = 100 * PS + 4 * PS * np.arange(10)
    pieces = whole.copy()
    pieces[4:7] += 0.3 * PS
    pieces[7:] -= 0.1 * PS
    worst, code, joins = dtc_measure.join_differences(whole, pieces, [4, 7])
    assert worst == pytest.approx(0.3 * PS, abs=1e-6 * PS)
    assert code == 4
    assert joins[4] == pytest.approx((0.0, 0.3 * PS, 0.3 * PS), abs=1e-6 * PS)
    assert joins[7] == pytest.approx((0.3 * PS, -0.1 * PS, -0.4 * PS), abs=1e-6 * PS)


@pytest.mark.parametrize("late, early", [(2, 8), (8, 2)])
def test_join_differences_take_the_largest_either_sign(late, early):
    whole = 4 * PS * np.arange(10)
    pieces = whole.copy()
    pieces[late] += 0.2 * PS
    pieces[early] -= 0.5 * PS
    worst, code, _ = dtc_measure.join_differences(whole, pieces, [5])
    assert worst == pytest.approx(-0.5 * PS, abs=1e-6 * PS)
    assert code == early


@pytest.mark.parametrize("whole, pieces, firsts", [
    (np.arange(10) * PS, np.arange(9) * PS, [4]),
    (np.arange(10) * PS, np.where(np.arange(10) == 3, np.nan, np.arange(10)) * PS, [4]),
    (np.arange(10) * PS, np.arange(10) * PS, [0]),
    (np.arange(10) * PS, np.arange(10) * PS, [10]),
])
def test_join_differences_of_garbled_curves_raise(whole, pieces, firsts):
    with pytest.raises(MeasureError):
        dtc_measure.join_differences(whole, pieces, firsts)


# ---------------------------------------------------------------- edges
def test_edge_delays_take_the_first_edge_after_each_start():
    starts = np.array([0.0, 10e-9, 20e-9])
    edges = np.array([0.5e-9, 0.9e-9, 10.7e-9, 20.2e-9, 25e-9])
    assert dtc_measure.edge_delays(starts, edges, 5e-9) == pytest.approx([0.5e-9, 0.7e-9, 0.2e-9], abs=1e-15)


def test_missing_edge_raises():
    with pytest.raises(MeasureError):
        dtc_measure.edge_delays(np.array([0.0, 10e-9]), np.array([0.5e-9]), 5e-9)


def pulse_train(extra_at=None):
    """One 0-1-0 pulse in each of four 10 ns periods, with an extra dip at extra_at."""
    time = np.linspace(0, 40e-9, 40001)
    value = np.where((time % 10e-9 > 2e-9) & (time % 10e-9 < 7e-9), 1.0, 0.0)
    if extra_at is not None:
        value[(time > extra_at) & (time < extra_at + 0.2e-9)] = 0.0
    return time, value


def test_clean_pulses_have_no_extra_edges():
    time, value = pulse_train()
    assert dtc_measure.extra_edges(time, value, 0.5, np.arange(5) * 10e-9) == 0


def test_a_dip_counts_two_extra_edges():
    time, value = pulse_train(extra_at=24e-9)
    assert dtc_measure.extra_edges(time, value, 0.5, np.arange(5) * 10e-9) == 2


def test_a_missing_pulse_raises():
    time, value = pulse_train()
    value[(time > 10e-9) & (time < 20e-9)] = 0.0
    with pytest.raises(MeasureError):
        dtc_measure.extra_edges(time, value, 0.5, np.arange(5) * 10e-9)


# ---------------------------------------------------------------- flop
def test_threshold_between_the_closest_pair():
    offsets = np.array([-3, -1, 0.5, 2, 4]) * PS
    signs = np.array([0, 0, 1, 1, 1])
    middle, width = dtc_measure.threshold(offsets, signs)
    assert middle == pytest.approx(-0.25 * PS, abs=1e-6 * PS)
    assert width == pytest.approx(1.5 * PS, abs=1e-6 * PS)


def test_threshold_sign_follows_the_offset():
    offsets = np.linspace(-10, 10, 41) * PS
    late = dtc_measure.threshold(offsets, (offsets > 3 * PS).astype(int))[0]
    early = dtc_measure.threshold(offsets, (offsets > -3 * PS).astype(int))[0]
    assert late == pytest.approx(3.25 * PS, abs=1e-6 * PS)
    assert early == pytest.approx(-2.75 * PS, abs=1e-6 * PS)


def test_threshold_order_of_points_does_not_matter():
    offsets = np.array([4, -3, 2, -1, 0.5]) * PS
    signs = np.array([1, 0, 1, 0, 1])
    assert dtc_measure.threshold(offsets, signs)[0] == pytest.approx(-0.25 * PS, abs=1e-6 * PS)


def test_small_overlap_within_tolerance():
    offsets = np.array([-2, 1.1, 1.0, 3]) * PS
    signs = np.array([0, 0, 1, 1])
    middle, width = dtc_measure.threshold(offsets, signs, tolerance=0.5 * PS)
    assert middle == pytest.approx(1.05 * PS, abs=1e-6 * PS)
    assert width == pytest.approx(-0.1 * PS, abs=1e-6 * PS)
    with pytest.raises(MeasureError):
        dtc_measure.threshold(offsets, signs)


def test_inverted_flop_raises():
    offsets = np.linspace(-10, 10, 21) * PS
    with pytest.raises(MeasureError):
        dtc_measure.threshold(offsets, (offsets < 0).astype(int))
    with pytest.raises(MeasureError):
        dtc_measure.threshold(offsets, (offsets < 0).astype(int), tolerance=0.5 * PS)


def test_sweep_that_misses_the_threshold_raises():
    offsets = np.linspace(-10, 10, 21) * PS
    with pytest.raises(MeasureError):
        dtc_measure.threshold(offsets, np.ones(21, dtype=int))


def test_levels_read_logic_and_reject_a_middle_value():
    time = np.linspace(0, 10e-9, 101)
    value = np.where(time < 5e-9, 0.0, 1.8)
    assert list(dtc_measure.levels(time, value, np.array([2e-9, 8e-9]), 1.8)) == [0, 1]
    value[60:] = 0.9
    with pytest.raises(MeasureError):
        dtc_measure.levels(time, value, np.array([8e-9]), 1.8)
    with pytest.raises(MeasureError):
        dtc_measure.levels(time, value, np.array([12e-9]), 1.8)


def test_trim_step_is_the_slope_over_trims():
    trims = np.array([0, 0, 63, 63])
    delays = 287 * PS + 0.8 * PS * trims + np.array([0.05, -0.05, 0.02, -0.02]) * PS
    assert dtc_measure.trim_step(trims, delays) == pytest.approx(0.8 * PS, abs=1e-3 * PS)
    assert dtc_measure.trim_step(trims[::-1], delays[::-1]) == pytest.approx(0.8 * PS, abs=1e-3 * PS)


def test_trim_step_follows_the_sign_of_the_slope():
    trims = np.array([0, 32, 63])
    assert dtc_measure.trim_step(trims, 300 * PS - 0.5 * PS * trims) == pytest.approx(-0.5 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("trims, delays", [
    ([0, 0], [287 * PS, 287.1 * PS]),
    ([0, 63], [287 * PS]),
    ([0, 63], [287 * PS, np.nan]),
    ([0, 63], [-20 * PS, 30 * PS]),
    ([0], [287 * PS]),
])
def test_trim_step_of_missing_or_garbled_delays_raises(trims, delays):
    with pytest.raises(MeasureError):
        dtc_measure.trim_step(trims, delays)


# ---------------------------------------------------------------- wiring on a node
WIRED = """\
.subckt dtc vdd vss in x out
Cw0 x vss 2e-15
Cw1 in x 0.5e-15
Cw2 out vss 7e-15
X0 x in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends dtc
"""


def test_node_wiring_sums_both_ends():
    assert dtc_measure.node_wiring(WIRED, "dtc", "x") == pytest.approx(2.5e-15, abs=1e-21)
    assert dtc_measure.node_wiring(WIRED, "dtc", "out") == pytest.approx(7e-15, abs=1e-21)


@pytest.mark.parametrize("text, node", [
    (WIRED.replace("0.5e-15", "half"), "x"),
    (WIRED.replace("Cw2 out vss 7e-15", "Cw2 out vss"), "x"),
    (WIRED.replace(".subckt dtc", ".subckt other"), "x"),
    (WIRED, "y"),
])
def test_node_wiring_fails_on_garbled_netlists(text, node):
    with pytest.raises(MeasureError):
        dtc_measure.node_wiring(text, "dtc", node)
