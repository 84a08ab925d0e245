# ---------------------------------------------------------------------------
# tests/test_flow.py  report reading of the flow bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from natiq.benches import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- router DRC
def test_drc_violations_are_counted():
    assert flow.count_drc(case("flow_drc_two.rpt")) == 2
    assert flow.count_drc("") == 0


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "[ERROR DRT-0073] No access point for _1234_/A.\n",
])
def test_a_garbled_drc_report_fails(text):
    with pytest.raises(flow.BenchError):
        flow.count_drc(text)


# ---------------------------------------------------------------- antennas
def test_the_last_antenna_check_counts():
    assert flow.count_antennas(case("flow_route_antennas.log")) == 1


@pytest.mark.parametrize("text", ["[INFO DRT-0198] Complete detail routing.\n",
                                  "[INFO ANT-0002] Found some net violations.\n"])
def test_a_missing_or_garbled_antenna_check_fails(text):
    with pytest.raises(flow.BenchError):
        flow.count_antennas(text)


# ---------------------------------------------------------------- corner
def test_corner_figures_are_read():
    figures = flow.parse_corner(case("flow_corner_slow.log"))
    assert figures["setup_slack_ns"] == -2.417
    assert figures["hold_slack_ns"] == 0.1325
    assert figures["setup_tns_ns"] == -310.25
    assert figures["die_um2"] == 412160.6
    assert figures["cell_area_um2"] == 158220.4
    assert figures["cells"] == 18210
    assert figures["power_w"] == pytest.approx(16.82007e-3, rel=1e-9)
    assert figures["unannotated_drivers"] == 0


@pytest.mark.parametrize("change", [
    ("natiq hold_slack_ns 0.1325\n", ""),
    ("natiq hold_slack_ns 0.1325\n", "natiq hold_slack_ns 0.1325\nnatiq hold_slack_ns 0.2\n"),
    ("natiq hold_slack_ns 0.1325", "natiq hold_slack_ns 1e+30"),
    ("natiq setup_slack_ns -2.4170", "natiq setup_slack_ns -2.41.70"),
    ("natiq instances CORE 18210\n", ""),
    ("Found 0 unannotated drivers.\n", ""),
    ("Total                1.001000e-02", "Total                2.001000e-02"),
    ("Total                1.001000e-02 6.810000e-03 7.000000e-08 1.682007e-02 100.0%\n", ""),
])
def test_a_garbled_or_missing_corner_figure_fails(change):
    text = case("flow_corner_slow.log")
    assert change[0] in text
    with pytest.raises(flow.BenchError):
        flow.parse_corner(text.replace(*change))


def test_a_truncated_corner_run_fails():
    text = case("flow_corner_slow.log")
    with pytest.raises(flow.BenchError):
        flow.parse_corner(text[:text.index("natiq die_um2")])


# ---------------------------------------------------------------- worst corner
def test_the_worst_slack_is_picked_in_both_orders():
    assert flow.worst({"slow": -1.25, "fast": 0.5}) == ("slow", -1.25)
    assert flow.worst({"slow": 0.5, "fast": -1.25}) == ("fast", -1.25)
    assert flow.worst({"fast": 0.31, "slow": 0.3}) == ("slow", 0.3)


def test_a_missing_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.worst({"slow": 0.5})
