# ---------------------------------------------------------------------------
# tests/logic/logic_cases.py  cocotb cases of the logic around the plant
# ---------------------------------------------------------------------------
import json
import os
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from natiq import edge_model, pump_measure
from natiq import logic_model as model

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
PERIOD_PS = 10416                 # the plant keeps the exact 96 MHz period
ENABLE = 0x0007
COLD_LIMIT = 120_000              # CAL takes about 75 000 cycles
LOCKED_RUN = 2000
SETTLED_RUN = 9000                # offset loop alone, then the LMS loops at 2^-6
FINE_RUN = 4000                   # at 2^-9
NOMINAL_PRODUCT = 80e6 * 200e-6   # Kvco x Icp of the loop design (Hz/V x A)
PRODUCT_ERROR = 0.15              # Kvco 8%, supply 5%, rounding 3%
SEARCH_MARGIN = 5e6               # one 5 us count resolves 4.2 MHz
CROSSING_BLOCKS = "NATIQ_CROSSING_BLOCKS"
CROSSING_CHANNEL = 2441
CROSSING_SPUR = 2402              # the fractional spur's channel, 1/48 above 25 references
SPUR_PERIOD = 48                  # the model bench's spur record (natiq/benches/model.py)
SPUR_PERIODS = 64
CROSSING_HOP = 2480
HOP_RUN = 5760                    # 60 us after the channel write, as the model bench's hop run
FLOOR_CYCLES = 1920               # the last 20 us of it


# ---------------------------------------------------------------- results
def record(case, passed, **figures):
    path = os.environ.get("NATIQ_LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, "passed": bool(passed), **figures}) + "\n")


class Checks:
    def __init__(self, case):
        self.case = case
        self.misses = []
        self.figures = {}

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)

    def figure(self, name, value):
        self.figures[name] = value

    def close(self, bench):
        self.figure("cycles", bench.cycle)
        self.figure("cpu_s", round(time.process_time() - bench.began, 2))
        record(self.case, not self.misses, misses=self.misses, **self.figures)
        assert not self.misses, f"{self.case}: " + "; ".join(self.misses)


# ---------------------------------------------------------------- bench
def corner_blocks(corner, linear=False):
    blocks = edge_model.Blocks.load(CASES / f"blocks_{corner}.json")
    if linear:
        # The residual rule of the gain cases is that of a linear, noiseless DTC. The corner's edge
        # jitter (0.48 ps rms at tt) alone adds about 0.3 LSB peak to peak over 1000 cycles.
        codes = np.arange(len(blocks.dtc_curve))
        slope, start = np.polyfit(codes, blocks.dtc_curve, 1)
        blocks = replace(blocks, dtc_curve=(start + slope * codes).tolist(), dtc_jitter=0.0)
    return blocks


def target_gain(blocks, channel):
    """Code LSBs per VCO period over the chord of the codes that the channel uses."""
    curve = np.asarray(blocks.dtc_curve)
    period = 1 / (channel * 1e6)
    gain = period / ((curve[-1] - curve[0]) / (len(curve) - 1))
    for _ in range(4):
        top = int(round(gain))
        gain = period / ((curve[top] - curve[0]) / top)
    return gain


class Bench:
    """natiq_logic around the cycle-stepped plant: the logic's outputs after each rising edge
    set the plant's cycle, whose sign and window flop the logic takes at the next one."""

    def __init__(self, dut, blocks, offset=0.0, stuck=None):
        self.dut = dut
        self.blocks = blocks
        self.plant = edge_model.Plant(blocks, vctrl=blocks.vdd / 2, band=8)
        self.offset = offset
        self.stuck = stuck
        self.writes = []
        self.bus_phase = 0
        self.errors = []
        self.cycle = 0
        self.restart = 0
        self.states = set()
        self.began = time.process_time()
        self.outputs = {}
        self.result = None
        self.last_error = None

    async def start(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
        for name in ("rst", "psel", "penable", "pwrite", "paddr", "pwdata", "sign", "wide"):
            getattr(dut, name).value = 1 if name == "rst" else 0
        for _ in range(4):
            await RisingEdge(dut.clk)
        await Timer(300, unit="ps")
        dut.rst.value = 0

    def write(self, address, data):
        self.writes.append((address, data))

    def bus(self):
        """APB signals for the next rising edge: setup, access, then idle."""
        dut = self.dut
        error = None
        if self.bus_phase == 2:
            error = int(dut.pslverr.value)
            self.writes.pop(0)
            self.bus_phase = 0
        if self.writes and self.bus_phase == 0:
            address, data = self.writes[0]
            dut.paddr.value, dut.pwdata.value, dut.pwrite.value, dut.psel.value = address, data, 1, 1
            dut.penable.value = 0
            self.bus_phase = 1
        elif self.bus_phase == 1:
            dut.penable.value = 1
            self.bus_phase = 2
        else:
            dut.psel.value = dut.penable.value = dut.pwrite.value = 0
        return error

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        await Timer(200, unit="ps")
        state = int(dut.state.value)
        band, icode, preset = int(dut.band.value), int(dut.icode.value), int(dut.preset.value)
        code, ratio, trim = int(dut.code.value), int(dut.ratio.value), int(dut.trim.value)
        restart = int(dut.divider_restart.value)

        # the divider restarts on the reference edge that ends the restart pulse
        result = self.plant.cycle(band, ratio, code, icode, preset, trim, self.offset,
                                  restart=bool(self.restart and not restart))
        self.restart = restart
        dut.sign.value = result.sign if self.stuck is None else self.stuck
        dut.wide.value = result.wide
        self.outputs = dict(state=state, band=band, icode=icode, preset=preset, code=code, ratio=ratio, trim=trim)
        self.result = result
        self.errors.append(result.error)
        self.states.add(state)
        self.cycle += 1
        return self.bus()

    async def run(self, cycles, until=None):
        """Steps until the condition holds or the cycles run out; the step count."""
        for count in range(cycles):
            error = await self.step()
            if error is not None:
                self.last_error = error
            if until and until(self):
                return count + 1
        return None

    async def settle_writes(self):
        while self.writes:
            error = await self.step()
            if error is not None:
                self.last_error = error

    async def read(self, address):
        while self.writes:
            await self.step()
        dut = self.dut
        dut.paddr.value = address
        await Timer(1, unit="ps")
        return int(dut.prdata.value)

    @property
    def state(self):
        return self.outputs.get("state", model.OFF)

    async def gain_error(self, channel):
        word = await self.read(model.GAIN_NOW)
        return model.gain_lsb(word << model.SLICE) / target_gain(self.blocks, channel) - 1

    async def table(self, band):
        entries = []
        for field in range(3):
            self.write(model.TABLE_SELECT, band | field << 4)
            entries.append(await self.read(model.TABLE_DATA))
        return entries

    def residual_lsb(self, last):
        errors = np.asarray(self.errors[-last:])
        lsb = (self.blocks.dtc_curve[-1] - self.blocks.dtc_curve[0]) / (len(self.blocks.dtc_curve) - 1)
        return float(np.ptp(errors) / lsb)


async def cold_start(dut, blocks, channel, gain_error=0.0, **options):
    bench = Bench(dut, blocks, **options)
    await bench.start()
    bench.write(model.GAIN, model.gain_preset_word(target_gain(blocks, channel) * (1 + gain_error)))
    bench.write(model.CHANNEL, channel)
    bench.write(model.CTRL, ENABLE)
    bench.lock_cycles = await bench.run(COLD_LIMIT, until=lambda b: b.state in (model.LOCKED, model.FAIL))
    return bench


def beat_count(frequency):
    return 20e-6 * (frequency / 21 - 96e6)


# ---------------------------------------------------------------- cold start
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], channel=[2402, 2441, 2480])
async def cold_start_locks(dut, corner, channel):
    """Cold start to LOCKED, with the band table, the pump codes and band 0 checked."""
    checks = Checks(f"cold_{corner}_{channel}")
    blocks = corner_blocks(corner)
    bench = await cold_start(dut, blocks, channel)
    checks.check(bench.state == model.LOCKED, f"ended in {model.STATES[bench.state]}, not LOCKED")
    checks.figure("lock_us", round(bench.cycle / 96, 1))

    # band: the nearest mid-rail frequency, within the resolution of a count
    middle = blocks.preset_levels[1]
    distances = [abs(blocks.frequency(band, middle)[0] - channel * 1e6) for band in range(16)]
    band = bench.outputs["band"]
    checks.figure("band", band)
    checks.check(distances[band] <= min(distances) + SEARCH_MARGIN,
                 f"band {band} is {distances[band] / 1e6:.1f} MHz off, band {int(np.argmin(distances))} "
                 f"{min(distances) / 1e6:.1f} MHz")

    # table: band 0 counted without a fold, every pump code near the design product
    low, high, _ = await bench.table(0)
    third, two = (blocks.frequency(0, level)[0] for level in (blocks.preset_levels[0], blocks.preset_levels[2]))
    checks.figure("band0_counts", [low, high])
    checks.figure("band0_true", [round(beat_count(third), 1), round(beat_count(two), 1)])
    checks.check(abs(low - beat_count(third)) <= 2 and abs(high - beat_count(two)) <= 2,
                 f"band 0 counted {low}, {high} against {beat_count(third):.1f}, {beat_count(two):.1f}")
    products = []
    for table_band in range(16):
        _, _, icode = await bench.table(table_band)
        # the loop sees the pump's charge gain near aligned edges, not its DC current
        current = (blocks.pump_up[icode] + blocks.pump_down[icode]) / 2 * pump_measure.small_signal_factor(*blocks.pump_excess)
        products.append(blocks.kvco[table_band] * current / NOMINAL_PRODUCT)
    checks.figure("product_low", round(min(products), 3))
    checks.figure("product_high", round(max(products), 3))
    checks.check(max(abs(p - 1) for p in products) <= PRODUCT_ERROR,
                 f"Kvco x Icp from {min(products):.3f} to {max(products):.3f} of the design product")

    # held
    await bench.run(LOCKED_RUN)
    checks.check(bench.states >= {model.CAL, model.SEARCH, model.CLOSE, model.ACQUIRE, model.LOCKED}
                 and bench.state == model.LOCKED, f"states {sorted(bench.states)}, now {bench.state}")
    checks.figure("error_ps", round(float(np.max(np.abs(bench.errors[-200:]))) * 1e12, 1))
    checks.close(bench)


# ---------------------------------------------------------------- cold start at a crossing
# The logic bench's groups leave this case out. natiq.benches.crossing_start runs it with the
# block figures of a crossing, the divider's counted range among them.
@cocotb.test()
async def crossing_cold_start(dut):
    """Cold start with the blocks named in NATIQ_CROSSING_BLOCKS: the state reached and the cause
    of a FAIL; passes at LOCKED only."""
    path = os.environ.get(CROSSING_BLOCKS)
    if not path:
        raise RuntimeError(f"{CROSSING_BLOCKS} names no block figures")
    blocks = edge_model.Blocks.load(path)
    checks = Checks(f"crossing_{blocks.corner}_{CROSSING_CHANNEL}")
    checks.figure("divider_limit_mhz", None if blocks.divider_limit is None else round(blocks.divider_limit / 1e6, 1))

    # cold start, with the last band that CAL counted
    bench = Bench(dut, blocks)
    await bench.start()
    bench.write(model.GAIN, model.gain_preset_word(target_gain(blocks, CROSSING_CHANNEL)))
    bench.write(model.CHANNEL, CROSSING_CHANNEL)
    bench.write(model.CTRL, ENABLE)
    counted = {}

    def ended(bench):
        if bench.state == model.CAL:
            counted["band"] = bench.outputs["band"]
        return bench.state in (model.LOCKED, model.FAIL)

    await bench.run(COLD_LIMIT, until=ended)
    state = bench.state
    cause = await bench.read(model.STATUS) >> 3 & 7
    checks.figure("state", model.STATES[state])
    checks.figure("cause", model.CAUSES[cause])
    checks.figure("cause_code", cause)
    checks.figure("lock_us", round(bench.cycle / 96, 1) if state == model.LOCKED else None)
    if "band" in counted:
        low, high, _ = await bench.table(counted["band"])
        checks.figure("cal_band", counted["band"])
        checks.figure("cal_counts", [low, high])
    checks.check(state == model.LOCKED, f"ended in {model.STATES[state]} with cause {model.CAUSES[cause]}, "
                                        "not LOCKED")

    # held, then the loops' figures at a hop to the spur's channel and a hop on
    if state == model.LOCKED:
        checks.figure("band", bench.outputs["band"])
        await bench.run(LOCKED_RUN)
        checks.check(bench.state == model.LOCKED, f"left LOCKED for {model.STATES[bench.state]}")
        if bench.state == model.LOCKED:
            await crossing_loops(bench, checks)
    checks.close(bench)


async def crossing_loops(bench, checks):
    """Figures alone, judged by no check of the case: a hop to CROSSING_SPUR with the offset loop's
    trim, the mean divider-to-reference error, STATUS.one_sided, the gain register against the
    DTC's own gain and the fractional spur once the loops have run SETTLED_RUN cycles, then a hop
    to CROSSING_HOP with the largest 1 us mean frequency error over the last 20 us of a 60 us run
    from the write."""
    bench.write(model.CHANNEL, CROSSING_SPUR)
    await bench.settle_writes()
    cycles = await bench.run(20_000, until=lambda b: b.state in (model.LOCKED, model.FAIL))
    checks.figure(f"hop_{CROSSING_SPUR}_us", None if cycles is None else round(cycles / 96, 1))
    if bench.state != model.LOCKED:
        checks.figure(f"state_{CROSSING_SPUR}", model.STATES[bench.state])
        return
    await bench.run(SETTLED_RUN)
    before = await bench.gain_error(CROSSING_SPUR)
    deviation = []
    for _ in range(SPUR_PERIOD * (SPUR_PERIODS + 1)):
        await bench.step()
        deviation.append(bench.result.phase - CROSSING_SPUR * 1e6 * bench.result.time)
    after = await bench.gain_error(CROSSING_SPUR)
    status = await bench.read(model.STATUS)
    errors = np.asarray(bench.errors[-SPUR_PERIOD * SPUR_PERIODS:])
    checks.figure("trim", bench.outputs["trim"])
    checks.figure("error_ps", round(float(np.mean(errors)) * 1e12, 1))
    checks.figure("one_sided", status >> 13 & 1)
    checks.figure("gain_error_pct", round(100 * after, 2))
    checks.figure("gain_drift_pct", round(100 * (after - before), 2))
    checks.figure(f"spur_{CROSSING_SPUR}_dbc", round(edge_model.spur_dbc(deviation, SPUR_PERIOD, SPUR_PERIODS), 1))

    bench.write(model.CHANNEL, CROSSING_HOP)
    phase, left, locked = [], False, None
    for cycle in range(HOP_RUN):
        await bench.step()
        phase.append(bench.result.phase)
        left = left or bench.state != model.LOCKED
        if left and locked is None and bench.state == model.LOCKED:
            locked = cycle + 1
    checks.figure(f"hop_{CROSSING_HOP}_us", None if locked is None else round(locked / 96, 1))
    checks.figure(f"state_{CROSSING_HOP}", model.STATES[bench.state])
    floor = edge_model.largest_mean_error(phase, CROSSING_HOP * 1e6, FLOOR_CYCLES)
    checks.figure(f"hop_{CROSSING_HOP}_khz", round(floor / 1e3, 2))


# ---------------------------------------------------------------- hop
@cocotb.test()
async def hop_and_back(dut):
    """2402 to 2480 MHz and back, with the gain error right after each hop."""
    checks = Checks("hop_tt")
    blocks = corner_blocks("tt")
    bench = await cold_start(dut, blocks, 2402)
    await bench.run(SETTLED_RUN)
    before = await bench.gain_error(2402)
    checks.figure("gain_error_before_pct", round(100 * before, 3))
    for channel in (2480, 2402):
        bench.write(model.CHANNEL, channel)
        await bench.settle_writes()
        cycles = await bench.run(20_000, until=lambda b: b.state in (model.LOCKED, model.FAIL))
        after = await bench.gain_error(channel)
        checks.figure(f"hop_{channel}_us", None if cycles is None else round(cycles / 96, 1))
        checks.figure(f"gain_error_after_{channel}_pct", round(100 * after, 3))
        checks.check(bench.state == model.LOCKED, f"no lock after the hop to {channel}")
        checks.check(abs(after) < 0.01, f"gain {100 * after:.2f}% off right after the hop to {channel}")
        await bench.run(SETTLED_RUN)
    checks.close(bench)


# ---------------------------------------------------------------- gain loop
@cocotb.test()
@cocotb.parametrize(channel=[2402, 2441, 2480], start=[0.10, -0.10])
async def gain_converges(dut, channel, start):
    """From a preset 10% off to within 1% of T/LSB, with a linear DTC."""
    checks = Checks(f"gain_{'high' if start > 0 else 'low'}_tt_{channel}")
    blocks = corner_blocks("tt", linear=True)
    bench = await cold_start(dut, blocks, channel, gain_error=start)
    checks.check(bench.state == model.LOCKED, "no lock")
    await bench.run(SETTLED_RUN)
    bench.write(model.STEPS, 9 | model.BOW_SHIFT << 5)
    await bench.run(FINE_RUN)
    error = await bench.gain_error(channel)
    residual = bench.residual_lsb(1000)
    checks.figure("gain_error_pct", round(100 * error, 3))
    checks.figure("residual_lsb", round(residual, 2))
    checks.check(abs(error) < 0.01, f"gain {100 * error:.2f}% off")
    checks.check(residual <= 2.0, f"residual {residual:.2f} LSB peak to peak")
    checks.close(bench)


@cocotb.test()
async def offset_removed(dut):
    """A constant 20 ps at the flop beyond its own threshold at the middle trim: the trim takes
    it up before the gain loop runs."""
    checks = Checks("offset_tt")
    blocks = corner_blocks("tt", linear=True)
    bench = await cold_start(dut, blocks, 2441, gain_error=0.05, offset=blocks.flop_offset + 20e-12)
    checks.check(bench.state == model.LOCKED, "no lock")
    start_trim = bench.outputs["trim"]
    await bench.run(model.SETTLE_CYCLES)
    moved = bench.outputs["trim"] - start_trim
    # The plant adds the offset to the time error that the flop sees, so the trim must raise the
    # flop's threshold by as much.
    expected = 20e-12 / blocks.trim_step
    checks.figure("trim_steps", moved)
    checks.figure("expected_steps", round(expected, 1))
    checks.check(abs(moved - expected) <= 3, f"trim moved {moved} steps for {expected:.1f}")
    await bench.run(SETTLED_RUN)
    error = await bench.gain_error(2441)
    checks.figure("gain_error_pct", round(100 * error, 3))
    checks.check(abs(error) < 0.01, f"gain {100 * error:.2f}% off")
    checks.close(bench)


# ---------------------------------------------------------------- channel and lock
@cocotb.test()
async def channel_out_of_range(dut):
    """2389 and 2496 MHz are refused in STATUS and change nothing; then a flop that dies in
    LOCKED is flagged."""
    checks = Checks("range_tt")
    blocks = corner_blocks("tt")
    bench = await cold_start(dut, blocks, 2441)
    checks.check(bench.state == model.LOCKED, "no lock")
    held = (bench.outputs["band"], bench.outputs["icode"])
    for channel in (2389, 2496):
        bench.last_error = None
        bench.write(model.CHANNEL, channel)
        await bench.settle_writes()
        checks.check(bench.last_error == 1, f"no bus error for {channel}")
    status = await bench.read(model.STATUS)
    checks.check(status >> 6 & 1, "STATUS does not flag the refused channel")
    checks.check(await bench.read(model.CHANNEL) == 2441, "the channel register moved")
    await bench.run(1000)
    checks.check(bench.state == model.LOCKED and bench.states <= set(range(8))
                 and (bench.outputs["band"], bench.outputs["icode"]) == held, "the loop moved")

    bench.stuck = 1
    await bench.run(model.STUCK_LIMIT + 200)
    status = await bench.read(model.STATUS)
    checks.figure("status_stuck", hex(status))
    checks.check(status >> 13 & 1, "STATUS does not flag a one-sided sign")
    checks.check(status >> 12 & 1, "STATUS does not flag the trim at its limit")
    checks.close(bench)


@cocotb.test()
async def loss_of_lock(dut):
    """The oscillator jumps 80 MHz, past what vctrl can follow: SEARCH and relock."""
    checks = Checks("loss_tt")
    blocks = corner_blocks("tt")
    bench = await cold_start(dut, blocks, 2441)
    checks.check(bench.state == model.LOCKED, "no lock")
    await bench.run(500)
    band = bench.outputs["band"]
    for coefficients in bench.blocks.tuning:
        coefficients[0] += 80e6
    lost = await bench.run(4000, until=lambda b: b.state != model.LOCKED)
    checks.figure("lost_after_cycles", lost)
    checks.check(lost is not None and bench.state == model.SEARCH, "lock not lost")
    await bench.run(2)                  # STATUS takes the loss a cycle after the state
    checks.check(await bench.read(model.STATUS) >> 7 & 1, "STATUS does not flag the loss")
    relock = await bench.run(20_000, until=lambda b: b.state in (model.LOCKED, model.FAIL))
    checks.figure("relock_us", None if relock is None else round(relock / 96, 1))
    checks.figure("bands", [band, bench.outputs["band"]])
    checks.check(bench.state == model.LOCKED and bench.outputs["band"] < band, "no relock in a lower band")
    checks.close(bench)


# ---------------------------------------------------------------- calibration cannot succeed
@cocotb.test()
@cocotb.parametrize(fault=["stuck_flop", "hole"])
async def calibration_fails(dut, fault):
    """A flop stuck high, or bands from 8 up 80 MHz higher: FAIL with its cause, never LOCKED."""
    checks = Checks(f"calfail_{fault}_tt")
    blocks = corner_blocks("tt")
    if fault == "hole":
        for band in range(8, 16):
            blocks.tuning[band][0] += 80e6
    bench = await cold_start(dut, blocks, 2441, stuck=1 if fault == "stuck_flop" else None)
    await bench.run(2000)
    status = await bench.read(model.STATUS)
    cause = status >> 3 & 7
    expected = model.CAUSE_ENTRY if fault == "stuck_flop" else model.CAUSE_HOLE
    checks.figure("cause", model.CAUSES[cause])
    checks.check(bench.state == model.FAIL and cause == expected,
                 f"{model.STATES[bench.state]} with cause {model.CAUSES[cause]}")
    checks.check(model.LOCKED not in bench.states, "reached LOCKED")
    checks.close(bench)
