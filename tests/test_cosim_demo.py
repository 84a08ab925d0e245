# ---------------------------------------------------------------------------
# tests/test_cosim_demo.py  output decoding of the co-simulation deck
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq import ngspice
from natiq.benches import cosim_demo as demo

VDD = 1.8


def table_for(words, vdd=VDD, shift=0.0):
    """A wrdata-like table holding one word a cycle, levels switched at the falling edge."""
    period = demo.REFERENCE_PS * 1e-12
    times = np.arange(0, (demo.RESET_CYCLES + len(words) + 1) * period, period / 20)
    rows = []
    for time in times:
        cycle = int(np.floor(time / period + 0.5 - shift)) - demo.RESET_CYCLES
        word = words[cycle] if 0 <= cycle < len(words) else 0
        bits = [(word >> (len(demo.OUTPUTS) - 1 - bit)) & 1 for bit in range(len(demo.OUTPUTS))]
        rows.append([time, 0.0] + [vdd * bit for bit in bits])
    return np.array(rows)


@pytest.fixture
def short_run(monkeypatch):
    monkeypatch.setattr(demo, "CYCLES", 3)


def test_words_are_read_in_bit_order(short_run):
    words = [0b1000000_1001_0001_10000_10_000001, 0b0000001_1010_1000_00001_01_100000, 0]
    found = demo.decode(table_for(words), VDD)
    assert demo.field(found[0], "code", 7) == 64
    assert demo.field(found[0], "d", 4) == 9
    assert demo.field(found[0], "icode", 5) == 16
    assert demo.field(found[1], "code", 7) == 1
    assert demo.field(found[1], "d", 4) == 10
    assert demo.field(found[1], "band", 4) == 8
    assert demo.field(found[1], "preset", 2) == 1
    assert demo.field(found[1], "trim", 6) == 32
    assert demo.field(found[0], "trim", 6) == 1
    assert demo.field(found[2], "code", 7) == 0


def test_a_word_one_cycle_late_is_seen_late(short_run):
    words = [5 << 21, 9 << 21, 17 << 21]
    found = demo.decode(table_for(words, shift=1.0), VDD)
    assert [demo.field(word, "code", 7) for word in found] == [0, 5, 9]


def test_a_level_between_rails_raises(short_run):
    table = table_for([1, 2, 3])
    table[:, 5] = VDD / 2
    with pytest.raises(ngspice.SimulationError):
        demo.decode(table, VDD)


def test_a_short_run_raises(short_run):
    table = table_for([1, 2, 3])
    with pytest.raises(ngspice.SimulationError):
        demo.decode(table[: len(table) // 2], VDD)


def test_sign_source_changes_after_the_edge():
    records = [(0, 9, 0, 0, 0.0, 32, 0), (1, 9, 0, 0, 0.0, 32, 0), (1, 9, 0, 0, 0.0, 32, 0), (0, 9, 0, 0, 0.0, 32, 0)]
    points = demo.sign_source(records, VDD).split()
    times = [float(item[:-1]) for item in points[0::2]]
    values = [float(item) for item in points[1::2]]
    rise = (demo.RESET_CYCLES + 1) * demo.REFERENCE_PS + demo.SIGN_DELAY_PS
    fall = (demo.RESET_CYCLES + 3) * demo.REFERENCE_PS + demo.SIGN_DELAY_PS
    assert times[1:] == pytest.approx([rise, rise + 100, fall, fall + 100], abs=0.1)
    assert values == [0, 0, VDD, VDD, 0]
