# ---------------------------------------------------------------------------
# tests/test_logic_bench.py  result handling of the logic bench
# ---------------------------------------------------------------------------
import json

import pytest

from natiq.benches import logic


def test_reset_result_is_read():
    text = "reset from LOCKED: 3 unknown output bits\nRESULT reset_unknown 3 states_missed 0\n"
    assert logic.parse_reset(text) == 3
    assert logic.parse_reset("RESULT reset_unknown 0 states_missed 0") == 0


@pytest.mark.parametrize("text", ["", "RESULT reset_unknown x states_missed 0",
                                  "RESULT reset_unknown 0 states_missed 0\nRESULT reset_unknown 0 states_missed 0"])
def test_a_missing_or_garbled_reset_result_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_a_state_not_reached_fails_the_reset_test():
    with pytest.raises(logic.BenchError):
        logic.parse_reset("RESULT reset_unknown 0 states_missed 1")


def test_failures_count_missing_and_failed_cases():
    records = [{"case": "a", "passed": True}, {"case": "b", "passed": False}]
    assert logic.count_failures(2, 1, records, expected=2) == 1
    assert logic.count_failures(2, 0, records, expected=2) == 1        # a record that failed
    assert logic.count_failures(1, 0, records[:1], expected=3) == 2    # two cases never ran
    assert logic.count_failures(3, 1, records, expected=3) == 2        # one passed without its record
    assert logic.count_failures(2, 2, [], expected=2) == 2


def test_a_garbled_count_fails():
    with pytest.raises(logic.BenchError):
        logic.count_failures(1, 2, [], expected=1)


def test_records_are_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "cases.jsonl"
    assert logic.read_records(path) == []
    path.write_text(json.dumps({"case": "a", "passed": True}) + "\n")
    assert logic.read_records(path) == [{"case": "a", "passed": True}]
    path.write_text("{\"case\": \"a\", \"pass\n")
    with pytest.raises(logic.BenchError):
        logic.read_records(path)
