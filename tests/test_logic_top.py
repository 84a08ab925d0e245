# ---------------------------------------------------------------------------
# tests/test_logic_top.py  whole logic against its golden model
# ---------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from natiq import logic_model as model
from natiq import rtl

RESULT = re.compile(r"^RESULT cycles (\d+) failures (\d+)$", re.M)
ENABLE = 0x0007                     # enable, gain and offset loops


class ToyPlant:
    """A stand-in for the loop around the logic: bands 22 MHz apart at 80 MHz/V, a filter
    preset that settles with a time constant of 120 cycles, and a locked loop with a linear
    DTC whenever the preset is off."""

    def __init__(self, channel=2441, lsb_ps=3.75, base_mhz=2200.0, step_mhz=22.0, kvco=80.0,
                 stuck=None, hole=None, offset_ps=0.0):
        self.channel, self.lsb_ps = channel, lsb_ps
        self.base, self.step, self.kvco = base_mhz, step_mhz, kvco
        self.stuck, self.hole, self.offset_ps = stuck, hole, offset_ps
        self.vctrl = 0.9
        self.phase = 0.0
        self.dtc = None

    def frequency(self, band):
        shift = 80.0 if self.hole is not None and band >= self.hole else 0.0
        return self.base + self.step * band + shift + self.kvco * (self.vctrl - 0.9)

    def edge(self, logic):
        """Sign and window flop for the next rising edge."""
        closed = logic.preset == model.PRESET_OFF and logic.enable
        if closed and logic.ratio != model.COUNT_RATIO - model.RATIO_BASE:
            if self.dtc is None:
                self.dtc = model.LinearDtc(self.channel, self.lsb_ps, offset_ps=self.offset_ps)
            _, sign = self.dtc.edge(logic.code, logic.ratio, logic.trim)
            return (sign if self.stuck is None else self.stuck), 0
        self.dtc = None
        if closed:
            return 0, 0
        level = {model.PRESET_THIRD: 0.6, model.PRESET_HALF: 0.9, model.PRESET_TWO: 1.2}[logic.preset]
        self.vctrl += (level - self.vctrl) / 120.0
        self.phase += (self.frequency(logic.band) / 21.0 - 96.0) / 96.0
        sign = int(self.phase % 1.0 < 0.5) if logic.enable else 0
        return (sign if self.stuck is None else self.stuck), 0


def bus_schedule(writes, cycles, sample=True):
    """Bus inputs of every cycle: each write takes a setup and an access cycle, and the
    idle cycles walk the address through the map so every read word is compared."""
    bus = []
    for cycle in range(cycles):
        bus.append((0, 0, 0, cycle % 16 if sample else 0, 0))
    for cycle, (address, data) in writes.items():
        bus[cycle] = (1, 0, 1, address, data)
        bus[cycle + 1] = (1, 1, 1, address, data)
    return bus


def golden_run(plant, writes, cycles, stop=None):
    """Vector lines of the golden model around a plant, and the model at the end."""
    logic = model.Logic()
    bus = bus_schedule(writes, cycles + 1)
    sign, wide = 0, 0
    lines = []
    for cycle in range(cycles):
        logic.rise(sign, wide, bus[cycle])
        address = bus[cycle][3]
        outputs = (logic.state, logic.code, logic.ratio, logic.band, logic.icode, logic.preset, logic.trim,
                   int(logic.enable), int(logic.divider_restart), logic.read(address),
                   int(model.Registers.error(bus[cycle])))
        sign, wide = plant.edge(logic)
        logic.fall()
        lines.append(" ".join(map(str, (sign, wide, *bus[cycle + 1], *outputs))))
        if stop and stop(logic):
            break
    return lines, logic


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return rtl.build("natiq_logic_tb", tmp_path_factory.mktemp("rtl"))


def replay(bench, tmp_path, lines):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")
    text = rtl.run(bench, [f"vectors={vectors}", f"cycles={len(lines)}"], timeout=1200)
    found = RESULT.findall(text)
    assert len(found) == 1, text
    return int(found[0][1]), text


# ---------------------------------------------------------------- golden model alone
def test_cold_start_reaches_locked_with_a_plausible_table():
    plant = ToyPlant()
    lines, logic = golden_run(plant, {4: (model.CTRL, ENABLE)}, 120_000, stop=lambda l: l.state == model.LOCKED)
    assert logic.state == model.LOCKED
    calibration = logic.calibration
    assert calibration.valid
    slopes = np.array(calibration.high) - np.array(calibration.low)
    assert np.all(np.abs(slopes - 20 * 48 / 21) <= 2)
    # 80 MHz/V over presets 0.6 V apart reads 6% above the product taken at 1.71 V, which is
    # divided by the pump's charge gain near lock, 1.474: 16 / 1.06 / 1.474 is 10.2
    assert all(code == 10 for code in calibration.icode)
    assert logic.band == logic.search.band == round((2441 - 2200) / 22)
    assert logic.icode == 10 and logic.preset == model.PRESET_OFF


def test_pump_code_is_the_nearest_product():
    calibration = model.Calibration()
    for slope in range(model.SLOPE_LOW, model.SLOPE_HIGH + 1):
        calibration.phase, calibration.band, calibration.second = calibration.COUNT, 1, True
        calibration.low[0], calibration.high[0] = 180, 180 + slope
        calibration.first_count = 200 + slope
        calibration.rise(False, True, 200)
        assert calibration.phase == calibration.CODE
        for _ in range(30):
            calibration.rise(False, False, 0)
        errors = [abs(8 * slope * code - model.PRODUCT) for code in range(1, 32)]
        assert calibration.icode[1] == 1 + int(np.argmin(errors)), slope


@pytest.mark.parametrize("counts, cause", [
    ((0, 0), model.CAUSE_ENTRY),              # a dead flop
    ((300, 310), model.CAUSE_ENTRY),          # Kvco 17 MHz/V
    ((300, 500), model.CAUSE_ENTRY),          # Kvco 350 MHz/V
    ((150, 190), model.CAUSE_ORDER),          # not above the band below
    ((320, 366), model.CAUSE_HOLE),           # 75 MHz above the band below
    ((240, 286), None),
])
def test_table_checks(counts, cause):
    calibration = model.Calibration()
    calibration.low[0], calibration.high[0] = 200, 246
    calibration.phase, calibration.band, calibration.second = calibration.COUNT, 1, True
    calibration.first_count = counts[1]
    calibration.rise(False, True, counts[0])
    if cause is None:
        assert calibration.phase == calibration.CODE and not calibration.fail
    else:
        assert calibration.fail and calibration.cause == cause


def test_span_check_needs_both_ends():
    calibration = model.Calibration()
    calibration.low[0], calibration.high[0] = 380, 426         # band 0 from about 2419 MHz
    calibration.low[14], calibration.high[14] = 640, 686
    calibration.phase, calibration.band, calibration.second = calibration.COUNT, 15, True
    calibration.first_count = 700                               # odd band: first count at 2/3
    calibration.rise(False, True, 654)
    assert calibration.fail and calibration.cause == model.CAUSE_SPAN


def test_stuck_flop_ends_in_fail_with_its_cause():
    plant = ToyPlant(stuck=1)
    _, logic = golden_run(plant, {4: (model.CTRL, ENABLE)}, 8000, stop=lambda l: l.state == model.FAIL)
    assert logic.state == model.FAIL and logic.sequencer.cause == model.CAUSE_ENTRY


def test_hole_ends_in_fail_with_its_cause():
    plant = ToyPlant(hole=6)
    _, logic = golden_run(plant, {4: (model.CTRL, ENABLE)}, 60_000, stop=lambda l: l.state == model.FAIL)
    assert logic.state == model.FAIL and logic.sequencer.cause == model.CAUSE_HOLE
    assert logic.calibration.band == 6


def test_channel_out_of_range_is_refused():
    logic = model.Logic()
    for cycle, bus in enumerate(bus_schedule({2: (model.CHANNEL, 2496), 6: (model.CHANNEL, 2389)}, 10, sample=False)):
        logic.rise(0, 0, bus)
        if cycle in (3, 7):
            assert model.Registers.error(bus)
        logic.fall()
    assert logic.registers.channel == 2441 and logic.registers.refused
    assert logic.read(model.STATUS) >> 6 & 1


def test_search_fails_past_the_top_band():
    # bands that fall 100 MHz once the table is built
    plant = ToyPlant(channel=2495)
    writes = {4: (model.CTRL, ENABLE), 6: (model.CHANNEL, 2495)}
    _, logic = golden_run(plant, writes, 90_000, stop=lambda l: l.state == model.SEARCH)
    plant.base -= 100.0
    lines, logic = golden_run_from(logic, plant, 5000, stop=lambda l: l.state == model.FAIL)
    assert logic.state == model.FAIL and logic.sequencer.cause == model.CAUSE_LIMIT


def golden_run_from(logic, plant, cycles, stop=None):
    sign, wide = plant.edge(logic)
    for _ in range(cycles):
        logic.rise(sign, wide)
        sign, wide = plant.edge(logic)
        logic.fall()
        if stop and stop(logic):
            break
    return None, logic


# ---------------------------------------------------------------- RTL against the golden model
def test_cold_start_matches(bench, tmp_path):
    plant = ToyPlant(offset_ps=8.0)
    writes = {4: (model.CTRL, ENABLE), 20: (model.TABLE_SELECT, 0x13), 30_000: (model.TABLE_SELECT, 0x21)}
    lines, logic = golden_run(plant, writes, 90_000)
    assert logic.state == model.LOCKED
    failures, text = replay(bench, tmp_path, lines)
    assert failures == 0, text


def test_hop_and_writes_match(bench, tmp_path):
    plant = ToyPlant(channel=2402, offset_ps=-6.0)
    writes = {4: (model.CTRL, ENABLE), 8: (model.CHANNEL, 2402), 12: (model.FINE, 0),
              84_000: (model.GAIN, model.gain_preset_word(0.95e6 / 2402 / 3.75)), 84_010: (model.STEPS, 6 | 14 << 5),
              84_020: (model.TRIM, 40), 84_030: (model.CHANNEL, 2480), 84_040: (model.CHANNEL, 2600),
              84_050: (model.STATUS, 0x00C0), 84_060: (model.BAND, 3), 84_070: (model.ICODE, 9),
              84_080: (model.GAIN_NOW, 1)}
    lines, logic = golden_run(plant, writes, 84_100)
    failures, text = replay(bench, tmp_path, lines)
    assert failures == 0, text
    assert logic.registers.channel == 2480 and logic.state == model.SEARCH


def test_override_fine_and_failures_match(bench, tmp_path):
    plant = ToyPlant(stuck=0)
    writes = {4: (model.CTRL, ENABLE | 8 | 16), 6: (model.FINE, 21), 6000: (model.CHANNEL, 2460),
              9000: (model.CTRL, 0), 9010: (model.CTRL, ENABLE)}
    lines, logic = golden_run(plant, writes, 16_000)
    assert logic.state == model.FAIL
    failures, text = replay(bench, tmp_path, lines)
    assert failures == 0, text


def test_a_wrong_state_is_reported(bench, tmp_path):
    lines, _ = golden_run(ToyPlant(), {4: (model.CTRL, ENABLE)}, 300)
    words = lines[250].split()
    words[7] = str((int(words[7]) + 1) % 8)
    lines[250] = " ".join(words)
    failures, _ = replay(bench, tmp_path, lines)
    assert failures == 1
