# ---------------------------------------------------------------------------
# tests/test_crossing_start.py  divider limit from CAL's count points
# ---------------------------------------------------------------------------
import json
import math
import re

import pytest

from natiq import measure
from natiq.benches import crossing_start, logic


def point(band, vctrl, megahertz, right):
    period = 21 if right else 0
    return {"band": band, "vctrl": vctrl, "frequency_hz": megahertz * 1e6, "counts": [period] * 8, "right": right}


# shaped on the transistor runs at ss_cold, where the divider counts 2559 MHz and stops at 2600 MHz
SS_COLD = [point(0, 0.57, 2125.0, True), point(2, 0.57, 2178.0, True),
           point(12, 1.14, 2559.0, True), point(13, 0.57, 2548.0, True), point(13, 1.14, 2600.0, False),
           point(14, 1.14, 2642.0, False), point(15, 0.57, 2633.0, False), point(15, 1.14, 2686.0, False)]


def test_limit_lies_midway_between_the_last_right_and_first_wrong_point():
    assert crossing_start.divider_limit(SS_COLD) == pytest.approx(2579.5e6)


@pytest.mark.parametrize("order", ["rising", "falling", "mixed"])
def test_limit_does_not_depend_on_the_order_of_points(order):
    points = sorted(SS_COLD, key=lambda p: p["frequency_hz"], reverse=order == "falling")
    if order == "mixed":
        points = points[1::2] + points[::2]
    assert crossing_start.divider_limit(points) == pytest.approx(2579.5e6)


def test_a_right_point_above_the_first_wrong_one_is_passed_over():
    points = SS_COLD + [point(15, 0.9, 2660.0, True)]
    assert crossing_start.divider_limit(points) == pytest.approx(2579.5e6)
    points = SS_COLD + [point(12, 0.9, 2590.0, True)]
    assert crossing_start.divider_limit(points) == pytest.approx(2595e6)


def test_every_point_right_leaves_no_limit():
    assert crossing_start.divider_limit([point(band, 1.14, 2300.0 + 10 * band, True) for band in range(16)]) is None


def test_no_right_point_below_the_first_wrong_one_raises():
    with pytest.raises(measure.MeasureError):
        crossing_start.divider_limit([point(band, 1.14, 2300.0 + 10 * band, False) for band in range(16)])
    with pytest.raises(measure.MeasureError):
        crossing_start.divider_limit([point(0, 0.57, 2100.0, False), point(1, 0.57, 2150.0, True)])


@pytest.mark.parametrize("garble", [
    lambda points: [],
    lambda points: None,
    lambda points: {"points": points},
    lambda points: points[:3] + ["band 3"],
    lambda points: points[:3] + [{key: value for key, value in points[3].items() if key != "frequency_hz"}],
    lambda points: points[:3] + [{**points[3], "frequency_hz": math.nan}],
    lambda points: points[:3] + [{**points[3], "frequency_hz": -2.5e9}],
    lambda points: points[:3] + [{**points[3], "frequency_hz": "2559 MHz"}],
    lambda points: points[:3] + [{**points[3], "right": 1}],
    lambda points: points[:3] + [{**points[3], "counts": None}],
])
def test_garbled_points_raise(garble):
    with pytest.raises(measure.MeasureError):
        crossing_start.divider_limit(garble(SS_COLD))


def test_points_are_read_from_a_list_or_a_table(tmp_path):
    listed, table = tmp_path / "listed.json", tmp_path / "table.json"
    listed.write_text(json.dumps(SS_COLD))
    table.write_text(json.dumps({"crossing": "ss_cold", "points": SS_COLD}))
    assert crossing_start.read_points(listed) == crossing_start.read_points(table) == SS_COLD
    (tmp_path / "garbled.json").write_text("[{\"band\": 0,")
    (tmp_path / "empty.json").write_text("{\"points\": []}")
    for name in ("missing.json", "garbled.json", "empty.json"):
        with pytest.raises(measure.MeasureError):
            crossing_start.read_points(tmp_path / name)


def test_bench_checks_its_points_before_any_run(tmp_path):
    with pytest.raises(measure.MeasureError):
        crossing_start.run(tmp_path, [])
    assert list(tmp_path.iterdir()) == []


def test_logic_bench_leaves_the_crossing_case_out():
    name = f"{logic.CASES_MODULE}.{crossing_start.CASE}"
    assert not any(re.search(pattern, name) for pattern in logic.GROUPS)
    assert re.search(crossing_start.CASE, name)


def case_record(**figures):
    record = {"case": "crossing_ss_cold_2441", "passed": True, "misses": [], "cause_code": 0, "cause": "none",
              "divider_limit_mhz": None, "lock_us": 802.7, "characterise_cpu_s": 467.0, "case_cpu_s": 41.0}
    record.update(figures)
    return record


def test_the_loops_figures_are_printed_where_the_case_reached_them(capsys):
    crossing_start.report(case_record(trim=63, gain_error_pct=120.5, spur_2402_dbc=-14.8, hop_2480_khz=5.02,
                                      hop_2480_us=None, error_ps=150.3, one_sided=1))
    printed = capsys.readouterr().out
    for line in ("trim = 63", "gain_error_pct = 120.5", "spur_2402_dbc = -14.8", "hop_2480_khz = 5.02",
                 "error_ps = 150.3", "one_sided = 1",
                 "cold_start_locked = 1", "lock_us = 802.7"):
        assert re.search(rf"(?m)^{re.escape(line)}\b", printed)
    assert "hop_2480_us" not in printed and "gain_drift_pct" not in printed


def test_a_failed_start_prints_no_loops_figures(capsys):
    crossing_start.report(case_record(passed=False, misses=["ended in FAIL"], cause_code=1, cause="entry",
                                      lock_us=None))
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^cold_start_locked = 0\b", printed) and re.search(r"(?m)^fail_cause = 1\b", printed)
    assert not re.search(r"(?m)^(trim|spur_2402_dbc|hop_2480_khz) =", printed)
