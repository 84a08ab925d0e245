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


def count_band(calibration, low, high):
    """Hands the model one band's two counts and runs its checks."""
    first, second = (low, high) if calibration.band % 2 == 0 else (high, low)
    for value in (first, second):
        while calibration.phase != calibration.COUNT:
            calibration.rise(False, False, 0)
        calibration.rise(False, True, value)
    while calibration.phase == calibration.CHECK:
        calibration.rise(False, False, 0)


def calibrated(bands):
    """The model after a start and the given bands' counts, each band's code included."""
    calibration = model.Calibration()
    calibration.rise(True, False, 0)
    for low, high in bands:
        count_band(calibration, low, high)
        while calibration.phase == calibration.CODE:
            calibration.rise(False, False, 0)
    return calibration


def stepped_code(slope):
    """The pump code of the earlier sequence, which stepped k from 1 to 31 once a cycle."""
    best, best_error, product = 1, abs(8 * slope - model.PRODUCT), 8 * slope
    for trial in range(1, 31):
        product += 8 * slope
        if abs(product - model.PRODUCT) < best_error:
            best, best_error = trial + 1, abs(product - model.PRODUCT)
    return best


def test_pump_code_is_the_nearest_product():
    for slope in range(model.SLOPE_LOW, model.SLOPE_HIGH + 1):
        calibration = calibrated([(180, 180 + slope)])
        errors = [abs(8 * slope * code - model.PRODUCT) for code in range(1, 32)]
        assert calibration.icode[0] == 1 + int(np.argmin(errors)), slope


def test_pump_code_by_division_matches_the_stepped_code():
    for slope in range(model.SLOPE_LOW, model.SLOPE_HIGH + 1):
        assert calibrated([(200, 200 + slope)]).icode[0] == stepped_code(slope), slope


@pytest.mark.parametrize("counts, cause", [
    ((0, 0), model.CAUSE_ENTRY),              # a dead flop
    ((300, 310), model.CAUSE_ENTRY),          # Kvco 17 MHz/V
    ((300, 500), model.CAUSE_ENTRY),          # Kvco 350 MHz/V
    ((150, 190), model.CAUSE_ORDER),          # not above the band below
    ((320, 366), model.CAUSE_HOLE),           # 75 MHz above the band below
    ((240, 286), None),
])
def test_table_checks(counts, cause):
    calibration = calibrated([(200, 246)])
    count_band(calibration, *counts)
    if cause is None:
        assert calibration.phase == calibration.CODE and not calibration.fail
    else:
        assert calibration.fail and calibration.cause == cause
    assert (calibration.low[1], calibration.high[1]) == counts


def test_span_check_needs_both_ends():
    # band 0 from about 2419 MHz, the others 18 to 19 counts apart
    lows = [380 + round(260 * band / 14) for band in range(15)] + [654]
    calibration = calibrated([(low, low + 46) for low in lows[:15]])
    assert calibration.band == 15 and not calibration.fail
    count_band(calibration, 654, 700)
    assert calibration.fail and calibration.cause == model.CAUSE_SPAN


def test_span_rewrite_is_exact():
    # 21 c = 20 f - 40320 against counts alone, over every pair of 11-bit counts
    low, high = np.meshgrid(np.arange(2048), np.arange(2048), indexing="ij")
    reach = ((high - low) % 4096 * 3 % 4096) >> 3
    short_below = low * 21 > model.count_of(model.CHANNEL_LOW) + reach * 21
    short_above = (high + reach) * 21 < model.count_of(model.CHANNEL_HIGH)
    assert np.array_equal(short_below, low - reach > model.Calibration.BOTTOM_LIMIT)
    assert np.array_equal(short_above, high + reach < model.Calibration.TOP_LIMIT)
    assert (model.Calibration.BOTTOM_LIMIT, model.Calibration.TOP_LIMIT) == (356, 457)


def nearest_band(channel, low, high, drift):
    """The earlier search's pick: the least |21 (low + high + drift) - (40 f - 80640)|, ties low."""
    target = 40 * channel - 80640
    distances = [abs(21 * (low[band] + high[band] + drift) - target) for band in range(16)]
    return int(np.argmin(distances))


def band_reaches(channel, low, high, band, drift):
    target = 40 * channel - 80640
    reach = model.reach_of(low[band], high[band])
    return 21 * (2 * low[band] - 2 * reach + drift) <= target <= 21 * (2 * high[band] + 2 * reach + drift)


def earlier_search(channel, low, high, count):
    """Bands counted and the end of the earlier search, with count(band) for each count."""
    drift, band, previous, counted = 0, None, 0, []
    for tries in range(model.SEARCH_TRIES + 1):
        best = nearest_band(channel, low, high, drift)
        if tries == 0:
            band = best
        elif best in (band, previous):
            return counted, ("done" if band_reaches(channel, low, high, band, drift) else "limit")
        elif tries == model.SEARCH_TRIES:
            return counted, "counts"
        else:
            previous, band = band, best
        counted.append(band)
        drift = 8 * count(band) - low[band] - high[band]
    raise AssertionError("no end")


def searched(channel, low, high, count):
    search = model.BandSearch()
    search.rise(True, channel, low, high, False, 0)
    counted = []
    while True:
        counting = search.phase == search.COUNT
        search.rise(False, channel, low, high, counting, count(search.band) if counting else 0)
        if counting:
            counted.append(search.band)
        if search.done or search.fail:
            return counted, "done" if search.done else model.CAUSES[search.cause]


def test_search_takes_the_same_bands_as_before():
    # a table 22 MHz a band from 2200 MHz at 80 MHz/V, and a VCO that has drifted by shift
    low = [round(model.count_of(2200 + 22 * band - 24) / 21) for band in range(16)]
    high = [round(model.count_of(2200 + 22 * band + 24) / 21) for band in range(16)]
    for shift in (-150, -31, -11, 0, 9, 40, 180):
        for channel in range(model.CHANNEL_LOW, model.CHANNEL_HIGH + 1, 3):
            def count(band):
                return round(model.count_of(2200 + 22 * band + shift) / 84)
            assert searched(channel, low, high, count) == earlier_search(channel, low, high, count), (shift, channel)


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
