# ---------------------------------------------------------------------------
# tests/test_plant.py  cycle-stepped plant and its block table
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from natiq import edge_model as em
from natiq import logic_model, loop

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 96e6
LSB = 5.4e-12


def blocks(**changes):
    settings = dict(
        corner="test", vdd=1.8,
        tuning=[[2330e6 + 20e6 * band, 80e6] for band in range(16)], tuning_span=(0.3, 1.5),
        kvco=[80e6] * 16, filter=loop.design(200e-6, 80e6, 25.4), varactor=0.0,
        pump_up=[12.5e-6 * code for code in range(32)], pump_down=[12.5e-6 * code for code in range(32)],
        aligned_charge=0.0, reset=250e-12, window=(1e-9, 1e-9),
        dtc_curve=[600e-12 + LSB * code for code in range(128)], flop_offset=0.0, trim_step=1e-12,
        preset_levels=(0.6, 0.9, 1.2), preset_conductance=(1 / 3e3, 1 / 3e3))
    settings.update(changes)
    return em.Blocks(**settings)


def integer_lock(table, cycles=1500, code=64, icode=16, trim=32, offset=0.0):
    """Band 3 at 2400 MHz, ratio 25, started at its lock voltage."""
    plant = em.Plant(table, vctrl=1.025, band=3)
    return plant, [plant.cycle(3, 9, code, icode, 0, trim, offset) for _ in range(cycles)]


def beats(signs):
    signs = np.asarray(signs)
    return int(np.count_nonzero((signs[1:] == 1) & (signs[:-1] == 0)))


# ---------------------------------------------------------------------------
# Block table
# ---------------------------------------------------------------------------

def test_tuning_curve_and_its_straight_ends():
    table = blocks(tuning=[[2400e6, 80e6, 20e6]] * 16)
    assert table.frequency(0, 1.1) == pytest.approx((2400e6 + 16e6 + 0.8e6, 80e6 + 8e6))
    value, slope = table.frequency(0, 1.7)
    end, end_slope = table.frequency(0, 1.5)
    assert slope == end_slope == pytest.approx(80e6 + 24e6)
    assert value == pytest.approx(end + 0.2 * end_slope)


def test_blocks_survive_a_round_trip():
    table = blocks(dtc_jitter=0.3e-12, seed=4)
    again = em.Blocks.from_dict(json.loads(json.dumps(table.to_dict())))
    assert again == table


def test_garbled_blocks_raise(tmp_path):
    with pytest.raises(em.ModelError):
        blocks(tuning=[[2400e6, 80e6]] * 15)
    with pytest.raises(em.ModelError):
        blocks(pump_up=[12.5e-6] * 31)
    with pytest.raises(em.ModelError):
        blocks(pump_down=[0.0] * 32)
    with pytest.raises(em.ModelError):
        blocks(dtc_curve=[1e-9 - LSB * code for code in range(128)])
    with pytest.raises(em.ModelError):
        blocks(window=(1e-9, math.nan))
    with pytest.raises(em.ModelError):
        blocks(preset_levels=(0.6, 0.9, 1.9))
    with pytest.raises(em.ModelError):
        em.Blocks.load(tmp_path / "missing.json")
    data = blocks().to_dict()
    del data["reset"]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(em.ModelError):
        em.Blocks.load(tmp_path / "short.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(em.ModelError):
        em.Blocks.load(tmp_path / "list.json")


def test_plant_refuses_settings_out_of_range():
    plant = em.Plant(blocks(), band=3)
    for settings in [(16, 9, 64, 16, 0, 32), (3, 9, 128, 16, 0, 32), (3, 9, 64, 32, 0, 32),
                     (3, 9, 64, 16, 4, 32), (3, 9, 64, 16, 0, 64), (3, -1, 64, 16, 0, 32), (3, 9.0, 64, 16, 0, 32)]:
        with pytest.raises(em.ModelError):
            plant.cycle(*settings)
    with pytest.raises(em.ModelError):
        plant.cycle(3, 9, 64, 16, 0, 32, offset=math.nan)


# ---------------------------------------------------------------------------
# Lock at an integer channel
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("up, down, charge, expected", [
    (200e-6, 200e-6, 0.0, 0.0),
    (200e-6, 210e-6, 0.0, 12.5e-12),      # reset 250 ps x 5%
    (210e-6, 200e-6, 0.0, -12.5e-12),
    (200e-6, 200e-6, -2e-15, 10e-12),     # 2 fC over 200 uA
])
def test_locked_integer_channel_holds_its_static_error(up, down, charge, expected):
    table = blocks(pump_up=[0.0] + [up] * 31, pump_down=[0.0] + [down] * 31, aligned_charge=charge)
    _, cycles = integer_lock(table)
    errors = np.array([cycle.error for cycle in cycles[-200:]])
    assert np.ptp(errors) < 0.01e-12
    assert np.mean(errors) == pytest.approx(expected, abs=0.05e-12)
    assert cycles[-1].frequency == pytest.approx(2400e6, abs=100.0)
    assert cycles[-1].wide == 0


def test_code_delays_the_reference_edge_of_its_own_cycle():
    plant, cycles = integer_lock(blocks(), cycles=800)
    before = cycles[-1].error
    moved = plant.cycle(3, 9, 74, 16, 0, 32)
    assert moved.error - before == pytest.approx(-10 * LSB, abs=0.1e-12)


def test_ratio_sets_the_period_after_its_divider_edge():
    plant, cycles = integer_lock(blocks(), cycles=800)
    before = cycles[-1].error
    same = plant.cycle(3, 10, 64, 16, 0, 32)
    longer = plant.cycle(3, 9, 64, 16, 0, 32)
    assert same.error == pytest.approx(before, abs=0.1e-12)
    assert longer.error - before == pytest.approx(1 / 2400e6, abs=3e-12)


# ---------------------------------------------------------------------------
# Sampling flop and window flop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("trim, offset, sign", [(32, 0.0, 1), (52, 0.0, 0), (32, -20e-12, 0), (12, 0.0, 1),
                                                (45, 20e-12, 1), (43, 0.0, 1), (46, 0.0, 0)])
def test_sign_follows_the_error_against_trim_and_offset(trim, offset, sign):
    # The loop sits at +12.5 ps, and each trim code adds 1 ps to the flop's threshold
    table = blocks(pump_down=[0.0] + [210e-6] * 31, pump_up=[0.0] + [200e-6] * 31, flop_offset=0.5e-12)
    _, cycles = integer_lock(table, cycles=1200, trim=trim, offset=offset)
    assert {cycle.sign for cycle in cycles[-100:]} == {sign}


def test_sign_flips_with_the_error():
    table = blocks()
    plant, cycles = integer_lock(table, cycles=800)
    assert plant.cycle(3, 9, 62, 16, 0, 32).sign == 1
    assert plant.cycle(3, 9, 66, 16, 0, 32).sign == 0


def test_window_flop_opens_out_of_lock_only():
    table = blocks()
    _, cycles = integer_lock(table, cycles=800)
    assert not any(cycle.wide for cycle in cycles[-100:])
    plant = em.Plant(table, vctrl=0.9, band=3)
    wide = [plant.cycle(3, 9, 64, 0, 2, 32).wide for _ in range(300)]
    # Edges that walk past each other stay within 1 ns on one side or the other for 2 ns of 10.4
    assert 0.7 < np.mean(wide) < 0.9


# ---------------------------------------------------------------------------
# Counts, preset and start
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("band", [3, 0, 12])
def test_sign_beats_at_the_offset_from_21_references(band):
    table = blocks()
    plant = em.Plant(table, vctrl=0.9, band=band)
    signs = [plant.cycle(band, 5, 64, 0, 2, 32).sign for _ in range(960)]
    expected = ((2330e6 + 20e6 * band) / 21 - 96e6) * 960 * PERIOD
    assert abs(beats(signs) - expected) <= 1


def held(table, band, frequency):
    """The table with one band's oscillator held at frequency whatever vctrl."""
    tuning = list(table.tuning)
    tuning[band] = [frequency]
    return em.Blocks(**{**table.__dict__, "tuning": tuning})


@pytest.mark.parametrize("delay", [0.0, 0.3e-9, 0.4e-9, 0.5e-9, 2e-9])
def test_sign_is_taken_at_the_rising_edge_and_keeps_every_beat(delay):
    # CAL's count at slow transistors (stored block figures), band 14 held at 2642 MHz, code 53:
    # div a third faster than the reference holds a lone high sample for one div period, and with
    # the DTC's curve moved later such a sample can lie between two falling edges, but never
    # misses the rising edge where the logic registers the sign. Read at the falling edge, the
    # plant counted 586, 564 and 562 of 596 beats at 0.3, 0.4 and 0.5 ns.
    table = em.Blocks.load(CASES / "blocks_ss.json")
    table = held(em.Blocks(**{**table.__dict__, "dtc_curve": [value + delay for value in table.dtc_curve]}),
                 14, 2642e6)
    plant = em.Plant(table, band=14)
    signs = [plant.cycle(14, 5, 53, 0, 3, 32).sign for _ in range(1921)]
    assert abs(beats(signs) - (2642e6 / 21 - 96e6) * 1920 * PERIOD) <= 1


@pytest.mark.parametrize("period, sign", [(0.6 * PERIOD, 0), (11e-9, 1)])
def test_a_divider_edge_between_the_falling_and_rising_edge_sets_the_sign(period, sign):
    # div edges at 0.6 ns + k period; cycle 1 runs from T/2 to 3T/2 and its DTC output is high
    # from T + 0.6 ns (code 0) to 3T/2 + 0.6 ns. At 0.6 T the edge at 13.1 ns samples high and the
    # one at 19.35 ns, after the output fell and before the rising edge at 2T (20.83 ns), low: the
    # logic registers the low. At 11 ns the edge at 11.6 ns samples high and the next (22.6 ns)
    # comes after 2T.
    plant = em.Plant(held(blocks(), 3, 21 / period), vctrl=0.9, band=3)
    cycles = [plant.cycle(3, 5, 0, 0, 0, 32) for _ in range(3)]
    assert cycles[1].sign == sign
    assert cycles[1].time == pytest.approx(1.5 * PERIOD)
    # the edges run ahead are run again, once, by the next cycle: its first edge is 0.6 ns +
    # 3 periods at 0.6 T (19.35 ns) and 0.6 ns + 2 periods at 11 ns
    first = 0.6e-9 + (3 if sign == 0 else 2) * period
    assert cycles[2].error == pytest.approx(first - (2 * PERIOD + 0.6e-9), abs=1e-15)


def test_preset_holds_vctrl_and_lets_go():
    table = blocks()
    plant = em.Plant(table, vctrl=0.9, band=3)
    for preset, level in zip((1, 3), (0.6, 1.2)):
        for _ in range(1500):
            held = plant.cycle(3, 9, 64, 0, preset, 32)
        assert held.vctrl == pytest.approx(level, abs=1e-3)
        assert held.frequency == pytest.approx(2390e6 + 80e6 * (level - 0.9), abs=0.2e6)
    released = [plant.cycle(3, 9, 64, 0, 0, 32).vctrl for _ in range(50)]
    assert released[-1] == pytest.approx(1.2, abs=1e-6)


def test_closing_from_a_preset_locks_the_loop():
    plant = em.Plant(blocks(), vctrl=0.9, band=3)
    for _ in range(300):
        plant.cycle(3, 9, 64, 0, 2, 32)
    plant.cycle(3, 9, 64, 16, 0, 32, restart=True)
    cycles = [plant.cycle(3, 9, 64, 16, 0, 32) for _ in range(3000)]
    assert abs(cycles[-1].error) < 0.05e-12
    assert cycles[-1].vctrl == pytest.approx(1.025, abs=1e-4)


def test_dtc_jitter_is_seeded():
    table = blocks(dtc_jitter=1e-12)
    runs = []
    for seed in (1, 1, 2):
        plant = em.Plant(table, vctrl=1.025, band=3, seed=seed)
        runs.append([plant.cycle(3, 9, 64, 16, 0, 32).reference for _ in range(400)])
    assert runs[0] == runs[1] != runs[2]
    spread = np.diff(runs[0]) - PERIOD
    assert np.std(spread) == pytest.approx(np.sqrt(2) * 1e-12, rel=0.15)


# ---------------------------------------------------------------------------
# Divider's counted range
# ---------------------------------------------------------------------------

def preset_beats(table, preset, cycles=960):
    """Beats of band 3 against ratio 21 with the filter held at a preset, after it settles."""
    plant = em.Plant(table, vctrl=table.preset_levels[preset - 1], band=3)
    for _ in range(300):
        plant.cycle(3, 5, 64, 0, preset, 32)
    found = [plant.cycle(3, 5, 64, 0, preset, 32) for _ in range(cycles)]
    return beats([cycle.sign for cycle in found]), found


def test_divider_counts_below_its_limit_only():
    # band 3 runs at 2366 MHz on preset 1 and 2414 MHz on preset 3
    table = blocks(divider_limit=2390e6)
    low, _ = preset_beats(table, 1)
    high, cycles = preset_beats(table, 3)
    assert abs(low - (2366e6 / 21 - 96e6) * 960 * PERIOD) <= 1
    assert high == 0
    assert all(math.isnan(cycle.error) for cycle in cycles)
    assert len({cycle.sign for cycle in cycles}) == 1


def test_a_limit_above_the_band_changes_nothing():
    free, limited = blocks(), blocks(divider_limit=2500e6)
    for preset in (1, 3):
        _, plain = preset_beats(free, preset, 200)
        _, held = preset_beats(limited, preset, 200)
        assert [(c.sign, c.error, c.phase) for c in plain] == [(c.sign, c.error, c.phase) for c in held]
    _, plain = integer_lock(free, cycles=300)
    _, held = integer_lock(limited, cycles=300)
    assert [(c.error, c.vctrl) for c in plain] == [(c.error, c.vctrl) for c in held]


def test_detector_pumps_up_on_reference_edges_alone():
    # At 2400 MHz with the divider stopped above 2395 MHz, up never resets and the pump
    # charges vctrl until its output reaches the 0.15 V headroom below vdd
    plant = em.Plant(blocks(divider_limit=2395e6), vctrl=1.025, band=3)
    cycles = [plant.cycle(3, 9, 64, 16, 0, 32) for _ in range(400)]
    assert all(cycle.charge > 0 for cycle in cycles[:8]) and min(cycle.charge for cycle in cycles) >= 0
    assert all(math.isnan(cycle.error) for cycle in cycles)
    assert np.all(np.diff([cycle.vctrl for cycle in cycles[:8]]) > 0)
    assert cycles[-1].vctrl == pytest.approx(1.65, abs=0.05)
    assert cycles[-1].frequency == pytest.approx(2390e6 + 80e6 * 0.75, abs=4e6)


def test_divider_limit_is_kept_in_the_file(tmp_path):
    table = blocks(divider_limit=2.6e9)
    again = em.Blocks.from_dict(json.loads(json.dumps(table.to_dict())))
    assert again == table and again.divider_limit == 2.6e9

    # files written before the limit load without one
    data = blocks().to_dict()
    del data["divider_limit"]
    (tmp_path / "old.json").write_text(json.dumps(data))
    assert em.Blocks.load(tmp_path / "old.json").divider_limit is None

    for value in (-2.6e9, 0.0, math.nan, math.inf, "fast", True, [2.6e9]):
        with pytest.raises(em.ModelError):
            blocks(divider_limit=value)


def test_stopped_divider_fails_cal_at_entry():
    """The golden logic around the plant with the ss table: a divider that stops below band 15's
    frequency at 2/3 of vdd leaves CAL a count of 0 there, and CAL fails at its entry check."""
    table = em.Blocks.load(CASES / "blocks_ss.json")
    third, two = table.preset_levels[0], table.preset_levels[2]
    top = table.frequency(15, two)[0]
    below = max([table.frequency(15, third)[0]] + [table.frequency(band, two)[0] for band in range(15)])
    limited = em.Blocks.from_dict({**table.to_dict(), "divider_limit": (top + below) / 2})

    lsb = (table.dtc_curve[-1] - table.dtc_curve[0]) / 127
    found = {}
    for name, plant_table in (("free", table), ("limited", limited)):
        logic = logic_model.Logic()
        run = em.LogicRun(plant_table, logic)
        run.step(em.write_bus(logic_model.GAIN, logic_model.gain_preset_word(1 / (2441e6 * lsb))))
        run.step(em.write_bus(logic_model.CHANNEL, 2441))
        run.step(em.write_bus(logic_model.CTRL, 7))
        ended = run.run_until(lambda step: step.logic.state in (logic_model.LOCKED, logic_model.FAIL), 120000)
        found[name] = (ended, logic.state, logic.sequencer.cause, logic.calibration.band)
    assert found["free"][:3] == (True, logic_model.LOCKED, logic_model.CAUSE_NONE)
    assert found["limited"] == (True, logic_model.FAIL, logic_model.CAUSE_ENTRY, 15)


# ---------------------------------------------------------------------------
# Corner tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_corner_tables_lock_a_fractional_channel(corner):
    path = CASES / f"blocks_{corner}.json"
    assert "generator" in json.loads(path.read_text())
    table = em.Blocks.load(path)
    assert table.corner == corner

    # the golden logic with its gain at one VCO period, LMS held
    channel = 2441
    lsb = (table.dtc_curve[-1] - table.dtc_curve[0]) / 127
    gain = 1 / (channel * 1e6 * lsb)
    logic = logic_model.LoopLogic(logic_model.Settings(channel=channel, gain_preset=logic_model.gain_preset_word(gain),
                                                       lms_enable=False))
    band = min(range(16), key=lambda band: abs(table.frequency(band, table.vdd / 2)[0] - channel * 1e6))
    vctrl = table.vdd / 2
    for _ in range(40):
        frequency, slope = table.frequency(band, vctrl)
        vctrl -= (frequency - channel * 1e6) / slope
    plant = em.Plant(table, vctrl=vctrl, band=band)
    errors, frequencies = [], []
    for cycle in range(3000):
        logic.rise(0)
        result = plant.cycle(band, logic.ratio, logic.code, 16, 0, 32, restart=cycle == 2)
        errors.append(result.error)
        frequencies.append(result.frequency)
        logic.fall()
    tail = np.array(errors[-480:])
    assert np.ptp(tail) < 2.5 * lsb
    assert abs(np.mean(tail)) < 30e-12
    # the cycle's own frequency ripples by about 12 ppm peak to peak with the pump's pulses, so
    # the lock is judged on the mean over the tail
    assert np.mean(frequencies[-480:]) == pytest.approx(channel * 1e6, rel=2e-6)


# ---------------------------------------------------------------------------
# Whole logic around the plant
# ---------------------------------------------------------------------------

def test_lock_point_finds_the_nearest_band():
    table = blocks()
    assert em.lock_point(table, 2402) == (4, pytest.approx(0.8))
    assert em.lock_point(table, 2391) == (3, pytest.approx(0.9125))
    with pytest.raises(em.ModelError):
        em.lock_point(blocks(tuning=[[2330e6 + 20e6 * band, 2e6] for band in range(16)]), 2401)


def test_cold_start_and_hop_with_the_whole_logic():
    table = blocks()
    logic = logic_model.Logic()
    run = em.LogicRun(table, logic)
    run.step(em.write_bus(logic_model.GAIN, logic_model.gain_preset_word(1 / (2402e6 * LSB))))
    run.step(em.write_bus(logic_model.CHANNEL, 2402))
    run.step(em.write_bus(logic_model.CTRL, 7))
    assert run.run_until(lambda step: step.logic.state in (logic_model.LOCKED, logic_model.FAIL), 120000)
    assert logic.state == logic_model.LOCKED
    # 45.7 beats a preset step at 80 MHz/V and 1.8 V is the design product at code 15 of DC
    # current, and at code 10 of the pump's charge gain near lock
    assert logic.calibration.icode == [10] * 16
    assert logic.band == 4 and logic.icode == 10

    run.run_until(lambda step: False, 2000)
    written = run.cycle
    run.step(em.write_bus(logic_model.CHANNEL, 2480))
    run.run_until(lambda step: False, 96 * 50)
    assert run.record["state"][-1] == logic_model.LOCKED
    assert logic.band in (7, 8)
    settled = em.settling_time(run.record["phase"], PERIOD, 2480e6, written, hold=10e-6)
    assert 10e-6 < settled < 40e-6
