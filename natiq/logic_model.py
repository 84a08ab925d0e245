# ---------------------------------------------------------------------------
# natiq/logic_model.py  golden model of the loop logic
# ---------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np

# ---------------------------------------------------------------- constants
MODULUS = 6144
HALF_MODULUS = MODULUS // 2
RATIO_BASE = 16
COUNT_RATIO = 21
SPAN = MODULUS >> 3                # the code's residue q = a >> 3
HALF_SPAN = SPAN // 2
SPAN_OFFSET = SPAN**2 // 12
UNIT = 256                         # sums in 1/256 code LSB
STEP_LIMIT = 240                   # largest step of the shaped error, 15/16 LSB
ERROR_BOUND = 160                  # running error, 5/8 LSB
PRODUCT_SHIFT = 11
PARABOLA_SHIFT = 8
PARABOLA_ROUND = 128               # held in the parabola, so the bits the product drops are rounded
EXPECT_MIDDLE = 8
EXPECT_LOW = 2
EXPECT_HIGH = 14
SIGN_WEIGHT = 16
REFERENCE_MHZ = 96.0

SLICE = 14                         # lower slice of the gain and bow registers
GAIN_HIGH_LIMIT = 43690            # upper slice g * 1024 / 3, g just under 128 LSB
BOW_HIGH_LIMIT = 29127             # upper slice h * 2048 / 9, |h| just under 128 LSB
STEP_SHIFT_MIN = 6
PRODUCT_BITS = 42
GAIN_BITS = 30

TRIM_MIDDLE = 32
TRIM_TOP = 63
OFFSET_FAST = 4
OFFSET_SLOW = 64

BALANCE_SHIFT = 6
BALANCE_STEP = 256
BALANCE_LIMIT = 8192
STUCK_LIMIT = 4096

SETTLE_CYCLES = 1024
GAIN_SHIFT = 6
BOW_SHIFT = 15
GAIN_FINE_SHIFT = 11
BOW_FINE_SHIFT = 15
WEIGHT_SHIFT = 3                  # a sign without a shaped step weighs 8, one step
COARSE_UNITS = 8
COARSE_UNIT = 64


def split_channel(channel):
    """Integer ratio and accumulator step of a channel in MHz."""
    return channel // 96, (channel % 96) * 64


def accumulator_step(channel, fine=0):
    return split_channel(channel)[1] + fine


def bow_spread(twos, threes):
    """(d^2 / 6) rounded down for d = 2^twos, or 3 2^twos."""
    spacing = (3 if threes else 1) << twos
    return spacing * spacing // 6


def visited(channel, fine=0):
    """Twice the mean of SPAN - q, and the mean of (q - HALF_SPAN)^2 less SPAN_OFFSET, over the
    code residues q = a >> 3 that a channel visits. They are spaced by e = d / 8 when 8 divides
    d = gcd(step, MODULUS); steps with d of 1, 2 or 4 cover every q, and those with d of 3, 6
    or 12 take e = 1, a centre off by a fraction of a residue unit."""
    step = accumulator_step(channel, fine)
    twos = next((bit for bit in range(11) if step >> bit & 1), 11)
    threes = step % 3 == 0
    if twos < 3:
        return SPAN + 1, 0
    spacing = (3 if threes else 1) << (twos - 3)
    return SPAN + spacing, bow_spread(twos - 3, threes)


@dataclass(frozen=True)
class ChannelConstants:
    quotient: int
    step: int
    twice_mean: int
    spread: int
    first_span: int          # the residue terms at acc(1), the step
    first_parabola: int


def channel_constants(channel, fine=0):
    quotient, _ = split_channel(channel)
    step = accumulator_step(channel, fine)
    twice_mean, spread = visited(channel, fine)
    return ChannelConstants(quotient & 0x7F, step, twice_mean, spread, span_left(step), parabola(step))


def preset_gain(preset):
    """The gain register after a load of a preset g * 1024 / 3."""
    return min(preset, GAIN_HIGH_LIMIT) << SLICE


def reset_code(gain_preset):
    """The code of a cleared accumulator: the preset gain rounded to whole LSBs."""
    return min((3 * gain_preset + 512) >> 10, 127)


def gain_lsb(gain):
    """Code LSBs per VCO period held by a gain register, g * 2^24 / 3."""
    return gain * 3 / 2**24


def gain_preset_word(lsb_per_period):
    return int(lsb_per_period * 1024 / 3 + 0.5) & 0xFFFF


def bow_lsb(bow):
    """Code LSBs held by a bow register, h * 2^25 / 9."""
    return bow * 9 / 2**25


def bow_preset_word(lsb):
    """The bow's upper slice for h LSBs, h * 2048 / 9."""
    return clamp(int(round(lsb * 2048 / 9)), -BOW_HIGH_LIMIT, BOW_HIGH_LIMIT)


def rescaled(gain, old, new):
    """The gain after a channel write, g old / new rounded down, as the divider leaves it."""
    quotient = gain * old // new
    return min(quotient >> SLICE, GAIN_HIGH_LIMIT) << SLICE | quotient & (2**SLICE - 1)


def clamp(value, low, high):
    return min(max(value, low), high)


def span_left(residue):
    return SPAN - (residue >> 3)


def parabola(residue):
    """(q - HALF_SPAN)^2 - SPAN_OFFSET, as the pipeline holds it with PARABOLA_ROUND added."""
    return ((residue >> 3) - HALF_SPAN) ** 2 - SPAN_OFFSET + PARABOLA_ROUND


def code_target(gain_high, bow_high, span, curve):
    """The code's sum in 1/256 LSB from the two products, rounded, one tree in the RTL."""
    return (2 * gain_high * span + bow_high * (curve >> PARABOLA_SHIFT) + 1024) >> PRODUCT_SHIFT


def start_target(gain_high, bow_high):
    """The same sum at acc(0), q = 0."""
    return (12 * gain_high + 3 * bow_high + 8) >> 4


def expected_sign(step):
    """Sixteenths of a sign that the shaped step alone gives at the flop: a half at no step,
    rising by 36 an LSB of step (step in 1/256 LSB) and held within 2 to 14."""
    return clamp(EXPECT_MIDDLE + ((9 * step) >> 6), EXPECT_LOW, EXPECT_HIGH)


def sign_weight(sign, expected):
    """The sign less its expected part, in sixteenths of a sign. Eight is one LMS step."""
    return (SIGN_WEIGHT if sign else 0) - expected


@dataclass
class Settings:
    channel: int
    gain_preset: int
    bow: int = 0
    step_shift: int = GAIN_SHIFT
    lms_enable: bool = True
    bow_shift: int = BOW_SHIFT
    offset_enable: bool = True
    settle_cycles: int = SETTLE_CYCLES
    trim_preset: int = TRIM_MIDDLE
    fine: int = 0
    gain_fine_shift: int = GAIN_FINE_SHIFT
    bow_fine_shift: int = BOW_FINE_SHIFT
    coarse_cycles: int = COARSE_UNITS * COARSE_UNIT


def _low(value):
    return value & (2**SLICE - 1)


class LoopLogic:
    """Register-for-register copy of natiq_loop_logic, stepped one clock edge at a time. The
    channel's constants follow the settings at once, as the co-simulation wrapper gives them,
    unless rise() is handed those of natiq_channel."""

    def __init__(self, settings):
        self.settings = settings
        self.reset()

    def reset(self):
        settings = self.settings
        constants = channel_constants(settings.channel, settings.fine)
        step = constants.step
        self.learnt_channel = settings.channel
        self.sign_seen = 0

        # accumulator
        self.residue = 0
        self.ahead = 2 * step % MODULUS
        self.ratio_next = 9
        self.ratio = 9

        # DTC code pipeline, as a single reset edge leaves it
        bow_high = clamp(settings.bow, -2**15, 2**15 - 1)
        self.linear_factor = span_left(step)
        self.bow_factor = parabola(step)
        self.target = start_target(settings.gain_preset, bow_high)
        self.span_held, self.parabola_held = SPAN, parabola(0)
        self.code_next = reset_code(settings.gain_preset)
        self.code = self.code_next
        self.error = self.error_before = 0
        self.code_span, self.code_parabola = SPAN, parabola(0)
        self.edge_expected = EXPECT_MIDDLE
        self.weight_high, self.weight_low = 8, -8

        # LOCKED order and sign monitor
        self.settled = 0
        self.settle_done = settings.settle_cycles == 0
        self.average = 0
        self.last_sign = 0
        self.run_length = 0
        self.one_sided = False

        # offset loop
        self.count = 0
        self.trim_next = settings.trim_preset
        self.trim = settings.trim_preset

        # gain loop
        self.gain_high = min(settings.gain_preset, GAIN_HIGH_LIMIT)
        self.gain_low = 0
        self.gain_delta = self.gain_delta_high = self.gain_carry = 0
        self.gain_regressor = self.toward = self.gain_expected_part = 0
        self.busy = self.multiplying = False
        self.steps = self.work = self.partial = self.factor = 0

        # bow loop
        self.bow_high = bow_high
        self.bow_low = 0
        self.bow_delta = self.bow_delta_high = self.bow_carry = 0
        self.bow_regressor = self.bow_toward = self.bow_expected_part = 0

        # gear
        self.updates = 0
        self.tally = 0
        self.geared = False
        self.bow_geared = False

    # ---------------------------------------------------------------- registers as the RTL shows them
    @property
    def gain(self):
        return self.gain_high << SLICE | self.gain_low

    @property
    def bow(self):
        return (self.bow_high << SLICE) + self.bow_low

    @property
    def integer_channel(self):
        return accumulator_step(self.settings.channel, self.settings.fine) == 0

    @property
    def sign_balanced(self):
        return abs(self.average) < BALANCE_LIMIT

    def lms_running(self, locked=True, constants=None):
        step = (constants.step if constants else accumulator_step(self.settings.channel, self.settings.fine))
        return (locked and self.settings.lms_enable and self.settle_done and self.sign_balanced
                and step != 0 and not self.busy)

    @property
    def gain_limit(self):
        return self.gain_high in (0, GAIN_HIGH_LIMIT)

    @property
    def bow_limit(self):
        return abs(self.bow_high) == BOW_HIGH_LIMIT

    @property
    def trim_limit(self):
        return self.trim_next in (0, TRIM_TOP)

    # ---------------------------------------------------------------- rising edge
    def rise(self, sign, locked=True, count_mode=False, channel_load=False,
             gain_load=False, bow_load=False, trim_load=False, constants=None):
        """Every register of the rising edge, from the values before it."""
        settings = self.settings
        channel = settings.channel
        if constants is None:
            constants = channel_constants(channel, settings.fine)
        step = constants.step
        old = dict(vars(self))
        seen = old["sign_seen"]
        running = self.lms_running(locked, constants)
        settle_done, geared, bow_geared = old["settle_done"], old["geared"], old["bow_geared"]
        weight = old["weight_high"] if seen else old["weight_low"]
        plain = 8 if seen else -8
        gain_step = settings.gain_fine_shift if geared else settings.step_shift
        bow_step = settings.bow_fine_shift if bow_geared else settings.bow_shift

        self.sign_seen = sign
        self.weight_high = SIGN_WEIGHT - old["edge_expected"]
        self.weight_low = -old["edge_expected"]

        # code pipeline: residue terms from the look-ahead copy, the products, the rounding
        gain_high, bow_high = old["gain_high"], old["bow_high"]
        if count_mode:
            self.linear_factor, self.bow_factor = constants.first_span, constants.first_parabola
        else:
            self.linear_factor, self.bow_factor = span_left(old["ahead"]), parabola(old["ahead"])
        if count_mode:
            self.target = start_target(gain_high, bow_high)
            self.span_held, self.parabola_held = SPAN, parabola(0)
        else:
            self.target = code_target(gain_high, bow_high, old["linear_factor"], old["bow_factor"])
            self.span_held, self.parabola_held = old["linear_factor"], old["bow_factor"]

        if count_mode:
            self.code_next = reset_code(settings.gain_preset)
            self.error = self.error_before = 0
            self.code_span, self.code_parabola = SPAN, parabola(0)
            self.edge_expected = EXPECT_MIDDLE
        else:
            error = old["error"]
            total = old["target"] + error
            nearest = (total + UNIT // 2) >> 8
            rest = total - nearest * UNIT

            # A step of the shaped error beyond STEP_LIMIT is taken one code the other way while
            # the running error stays within ERROR_BOUND, so the residual keeps clear of 2 LSB.
            jump = error - rest
            if nearest < 0:
                self.code_next, self.error = 0, 0
            elif nearest > 127:
                self.code_next, self.error = 127, 0
            elif jump > STEP_LIMIT and nearest != 0 and rest <= ERROR_BOUND - UNIT:
                self.code_next, self.error = nearest - 1, rest + UNIT
            elif jump < -STEP_LIMIT and nearest < 127 and rest >= UNIT - ERROR_BOUND:
                self.code_next, self.error = nearest + 1, rest - UNIT
            else:
                self.code_next, self.error = nearest, rest
            self.error_before = error
            self.code_span, self.code_parabola = old["span_held"], old["parabola_held"]
            self.edge_expected = expected_sign(error - old["error_before"])

        # LOCKED order
        if not locked:
            self.settled, self.settle_done = 0, settings.settle_cycles == 0
        elif not settle_done:
            self.settled = old["settled"] + 1
            self.settle_done = old["settled"] + 1 >= settings.settle_cycles

        # sign monitor
        if not locked:
            self.average = 0
            self.last_sign, self.run_length, self.one_sided = 0, 0, False
        else:
            step_sign = BALANCE_STEP if seen else -BALANCE_STEP
            self.average = old["average"] - (old["average"] >> BALANCE_SHIFT) + step_sign
            if seen != old["last_sign"]:
                self.run_length, self.one_sided = 0, False
            elif old["run_length"] != STUCK_LIMIT - 1:
                self.run_length = old["run_length"] + 1
            else:
                self.one_sided = True
            self.last_sign = seen

        # offset loop
        if trim_load:
            self.count, self.trim_next = 0, settings.trim_preset
        elif locked and settings.offset_enable:
            tally = old["count"] + (weight if settle_done else plain)
            limit = (OFFSET_SLOW if settle_done else OFFSET_FAST) << WEIGHT_SHIFT
            if tally >= limit:
                self.count = 0
                self.trim_next = min(old["trim_next"] + 1, TRIM_TOP)
            elif tally <= -limit:
                self.count = 0
                self.trim_next = max(old["trim_next"] - 1, 0)
            else:
                self.count = tally

        # gain regressor, 7 (2 (SPAN - q) - twice the mean), and its expected part
        self.gain_regressor = 7 * (2 * old["code_span"] - constants.twice_mean)
        self.toward = old["gain_regressor"]
        self.gain_expected_part = old["gain_regressor"] * old["edge_expected"]

        # gain loop, or the rescale after a channel write
        toward = old["toward"]
        if not geared:
            product = toward * 8 if seen else -toward * 8
        else:
            product = toward * 16 - old["gain_expected_part"] if seen else -old["gain_expected_part"]
        rescale = channel_load and channel != old["learnt_channel"]
        if gain_load:
            self.gain_high, self.gain_low = min(settings.gain_preset, GAIN_HIGH_LIMIT), 0
            self.gain_delta = self.gain_delta_high = self.gain_carry = 0
            self.busy = self.multiplying = False
            self.steps = self.work = self.partial = self.factor = 0
        elif rescale and channel:
            self.busy, self.multiplying = True, True
            self.steps, self.work = GAIN_BITS - 1, old["gain_high"] << SLICE | old["gain_low"]
            self.factor, self.partial = old["learnt_channel"], 0
            self.gain_delta = self.gain_delta_high = self.gain_carry = 0
        elif old["busy"] and old["multiplying"]:
            work = old["work"]
            added = (work >> GAIN_BITS) + (old["factor"] if work & 1 else 0)
            self.work = added << (GAIN_BITS - 1) | (work & (2**GAIN_BITS - 1)) >> 1
            self.steps = old["steps"] - 1
            if old["steps"] == 0:
                self.multiplying, self.steps, self.factor = False, PRODUCT_BITS - 1, channel
        elif old["busy"]:
            work = old["work"]
            trial = (old["partial"] & 0xFFF) << 1 | work >> (PRODUCT_BITS - 1) & 1
            fits = trial >= old["factor"]
            self.partial = trial - old["factor"] if fits else trial
            quotient = (work << 1) & (2**PRODUCT_BITS - 1) | int(fits)
            self.work = quotient
            self.steps = old["steps"] - 1
            if old["steps"] == 0:
                self.busy = False
                self.gain_high = min(quotient >> SLICE, GAIN_HIGH_LIMIT)
                self.gain_low = _low(quotient)
        else:
            shift = max(gain_step - STEP_SHIFT_MIN, 0)
            self.gain_delta = product >> shift if running else 0
            low_sum = old["gain_low"] + _low(old["gain_delta"])
            self.gain_low, self.gain_carry = _low(low_sum), low_sum >> SLICE
            self.gain_delta_high = old["gain_delta"] >> SLICE
            self.gain_high = clamp(old["gain_high"] + old["gain_delta_high"] + old["gain_carry"], 0,
                                   GAIN_HIGH_LIMIT)

        # bow loop, from the gain's gear on
        self.bow_regressor = 7 * (old["code_parabola"] - PARABOLA_ROUND - constants.spread)
        self.bow_toward = old["bow_regressor"]
        self.bow_expected_part = old["bow_regressor"] * old["edge_expected"]
        if bow_load:
            self.bow_high, self.bow_low = clamp(settings.bow, -2**15, 2**15 - 1), 0
            self.bow_delta = self.bow_delta_high = self.bow_carry = 0
        else:
            product = (old["bow_toward"] * 16 - old["bow_expected_part"] if seen
                       else -old["bow_expected_part"])
            shift = max(bow_step - STEP_SHIFT_MIN, 0)
            self.bow_delta = product >> shift if running and geared else 0
            low_sum = old["bow_low"] + _low(old["bow_delta"])
            self.bow_low, self.bow_carry = _low(low_sum), low_sum >> SLICE
            self.bow_delta_high = old["bow_delta"] >> SLICE
            self.bow_high = clamp(old["bow_high"] + old["bow_delta_high"] + old["bow_carry"],
                                  -BOW_HIGH_LIMIT, BOW_HIGH_LIMIT)

        # gear: the gain's fine step once a window of coarse updates moves it both ways, then
        # one window of the bow at its coarse step
        last = old["updates"] == (settings.coarse_cycles - 1) & 0xFFF
        if gain_load:
            self.updates, self.tally, self.geared, self.bow_geared = 0, 0, False, False
        elif not locked:
            self.updates, self.tally = 0, 0
        elif running and not geared:
            tally = old["tally"] + ((1 if bool(seen) == (toward > 0) else -1) if toward else 0)
            if last:
                self.updates, self.tally = 0, 0
                self.geared = abs(tally) < settings.coarse_cycles >> 2
            else:
                self.updates, self.tally = old["updates"] + 1, tally
        elif running and not bow_geared:
            self.updates = 0 if last else old["updates"] + 1
            self.bow_geared = last

        if channel_load:
            self.learnt_channel = channel

        # accumulator and its look-ahead copy
        if count_mode:
            self.residue, self.ahead = 0, 2 * step % MODULUS
            self.ratio_next = COUNT_RATIO - RATIO_BASE
        else:
            total = old["residue"] + step
            wrap = int(total >= MODULUS)
            self.residue = total - MODULUS if wrap else total
            self.ahead = ((old["residue"] + 3 * step) if channel_load else (old["ahead"] + step)) % MODULUS
            self.ratio_next = (constants.quotient + wrap) & 0xF

    # ---------------------------------------------------------------- falling edge
    def fall(self):
        self.ratio = self.ratio_next
        self.code = self.code_next
        self.trim = self.trim_next


# ---------------------------------------------------------------- behavioural loop
@dataclass
class LinearDtc:
    """Ideal divider and a linear DTC around the logic, closed by a slow phase loop.

    offset_ps is the loop's static offset seen at the sampling flop, and each trim step
    from the middle code delays the flop's reference side by trim_ps.
    """

    channel: int
    lsb_ps: float
    phase_gain: float = 1 / 64
    jitter_ps: float = 0.0
    seed: int = 1
    sign_stuck: int | None = None
    offset_ps: float = 0.0
    trim_ps: float = 1.0

    def __post_init__(self):
        self.vco_ps = 1e6 / self.channel
        self.reference_ps = 1e6 / REFERENCE_MHZ
        self.random = np.random.default_rng(self.seed)

        # divider edge minus reference edge, started where a locked loop holds it
        self.divider_ps = self.vco_ps

    def edge(self, code, ratio, trim=TRIM_MIDDLE):
        """PFD residual (ps) and sign at this reference edge.

        prog_latch loads the ratio at this divider edge for the cycle that ends at the next.
        """
        residual = self.divider_ps - code * self.lsb_ps
        seen = residual + self.offset_ps - (trim - TRIM_MIDDLE) * self.trim_ps
        if self.jitter_ps:
            seen += self.jitter_ps * self.random.standard_normal()
        sign = int(seen > 0) if self.sign_stuck is None else self.sign_stuck
        cycle = (RATIO_BASE + ratio) * self.vco_ps
        self.divider_ps += cycle - self.reference_ps - self.phase_gain * residual
        return residual, sign


def run_closed_loop(settings, dtc, cycles, gear=None, hop=None):
    """Cycle records (sign, ratio, code, gain, residual_ps, trim, bow) of the logic around a linear DTC.

    gear is (cycle, step_shift): the smaller LMS step that takes over from that rising edge.
    hop is (cycle, channel): a channel write seen at that rising edge, with the VCO moved at once.
    """
    settings = replace(settings)
    logic = LoopLogic(settings)
    records = []
    sign = 0
    for cycle in range(cycles):
        if gear and cycle == gear[0]:
            settings.step_shift = settings.gain_fine_shift = gear[1]
        written = bool(hop) and cycle == hop[0]
        if written:
            settings.channel = hop[1]
            dtc.vco_ps = 1e6 / hop[1]
        logic.rise(sign, channel_load=written)
        ratio, code, gain, trim = logic.ratio, logic.code, logic.gain, logic.trim
        residual, sign = dtc.edge(code, ratio, trim)
        records.append((sign, ratio, code, gain, residual, trim, logic.bow))
        logic.fall()
    return records, logic


def replay(settings, signs, gear=None):
    """Ratio, code and gain seen at each rising edge for a given sign sequence."""
    return [seen[:3] for seen in replay_all(settings, signs, gear)]


def replay_all(settings, signs, gear=None):
    """Ratio, code, gain, trim and bow seen at each rising edge for a given sign sequence."""
    settings = replace(settings)
    logic = LoopLogic(settings)
    sign = 0
    seen = []
    for cycle, next_sign in enumerate(signs):
        if gear and cycle == gear[0]:
            settings.step_shift = settings.gain_fine_shift = gear[1]
        logic.rise(sign)
        seen.append((logic.ratio, logic.code, logic.gain, logic.trim, logic.bow))
        logic.fall()
        sign = next_sign
    return seen


# ---------------------------------------------------------------------------
# Whole logic
# ---------------------------------------------------------------------------
OFF, BIAS, CAL, SEARCH, CLOSE, ACQUIRE, LOCKED, FAIL = range(8)
STATES = ("OFF", "BIAS", "CAL", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED", "FAIL")
CAUSE_NONE, CAUSE_ENTRY, CAUSE_ORDER, CAUSE_HOLE, CAUSE_SPAN, CAUSE_LIMIT, CAUSE_COUNTS, CAUSE_ACQUIRE = range(8)
CAUSES = ("none", "entry", "order", "hole", "span", "limit", "counts", "acquire")
PRESET_OFF, PRESET_THIRD, PRESET_HALF, PRESET_TWO = range(4)

BIAS_CYCLES = 192
PRESET_CYCLES = 768
BAND_CYCLES = 16
CAL_CYCLES = 1920
SEARCH_CYCLES = 480
QUIET_CYCLES = 256
ACQUIRE_CYCLES = 3840
LOSS_LIMIT = 16
SEARCH_TRIES = 4

COUNT_LOW = 8
COUNT_HIGH = 900
SLOPE_LOW = 16
SLOPE_HIGH = 128
PRODUCT = 3733                   # 5503 over the pump's charge gain near lock at tt (rtl/natiq_pkg.sv)
CHANNEL_LOW = 2390
CHANNEL_HIGH = 2495

# register map
CTRL, CHANNEL, FINE, STATUS, BAND, ICODE, GAIN, GAIN_NOW, STEPS, BOW_NOW, TRIM, TABLE_SELECT, TABLE_DATA, GEAR = range(14)


def wrap(value, bits, signed=False):
    value &= (1 << bits) - 1
    if signed and value >> (bits - 1):
        value -= 1 << bits
    return value


def count_of(frequency_mhz):
    """21 times the 20 us beat count of a frequency against ratio 21."""
    return 20 * frequency_mhz - 40320


def reach_of(low, high):
    return wrap(wrap(high - low, 12) * 3, 12) >> 3 & 0x7FF


class BeatCounter:
    def __init__(self):
        self.last_sign = 0
        self.remaining = 0
        self.busy = False
        self.done = False
        self.count = 0

    def rise(self, start, length, sign):
        done = False
        if start:
            self.remaining, self.busy, self.count = length, True, 0
        elif self.busy:
            if sign and not self.last_sign and self.count != 0x7FF:
                self.count += 1
            self.remaining -= 1
            if self.remaining == 0:
                self.busy, done = False, True
        self.done = done
        self.last_sign = sign


class LockDetect:
    def __init__(self):
        self.quiet_count = 0
        self.acquire_count = 0
        self.quiet = False
        self.timeout = False
        self.wide_count = 0
        self.lost = False

    def rise(self, acquire, locked, wide):
        if not acquire:
            self.quiet_count = self.acquire_count = 0
            self.quiet = self.timeout = False
        else:
            self.quiet = not wide and self.quiet_count == QUIET_CYCLES - 1
            self.quiet_count = 0 if wide else (self.quiet_count + 1) & 0x1FF
            self.timeout = self.acquire_count == ACQUIRE_CYCLES - 2
            if self.acquire_count != ACQUIRE_CYCLES - 1:
                self.acquire_count += 1
        if not locked:
            self.wide_count, self.lost = 0, False
        else:
            self.lost = bool(wide) and self.wide_count == LOSS_LIMIT - 1
            if wide and self.wide_count != LOSS_LIMIT:
                self.wide_count += 1
            elif not wide and self.wide_count:
                self.wide_count -= 1


class Calibration:
    IDLE, SETTLE, COUNT, CHECK, CODE = range(5)
    CHECK_LAST, CODE_LAST = 4, 24
    BOTTOM_LIMIT = count_of(CHANNEL_LOW) // 21          # 356, lowest count that band 0 must reach
    TOP_LIMIT = -(-count_of(CHANNEL_HIGH) // 21)        # 457, highest count that band 15 must reach
    DIVIDEND, FRACTION = PRODUCT // 8, PRODUCT % 8

    def __init__(self):
        self.phase = self.IDLE
        self.step = 0
        self.band = 0
        self.preset = PRESET_THIRD
        self.timer = 0
        self.second = False
        self.cause = CAUSE_NONE
        self.valid = False
        self.low = [0] * 16
        self.high = [0] * 16
        self.icode = [0] * 16
        self.entry_low = self.entry_high = 0
        self.slope = self.sum = self.reach = self.bottom = self.top = 0
        self.bad_entry = self.bad_order = self.bad_hole = self.bottom_high = self.top_low = False
        self.below_sum = self.below_top = 0
        self.bottom_short = False
        self.remainder = self.quotient = 0
        self.overflow = self.round_up = False
        self.write = 0
        self.count_start = self.done = self.fail = False

    @property
    def divisor(self):
        return self.slope & 0xFF

    def code(self):
        nearest = self.quotient + self.round_up
        return 31 if self.overflow or nearest > 31 else 1 if nearest == 0 else nearest

    def begin_code(self):
        """Division registers at the end of CHECK, from the slope register."""
        self.remainder, self.quotient = self.DIVIDEND >> 5, 0
        self.overflow = self.DIVIDEND >> 5 >= self.slope
        self.step, self.phase = 0, self.CODE

    def pipeline(self):
        """Next values of the registers that run every cycle."""
        band = self.band
        return dict(
            slope=wrap(self.entry_high - self.entry_low, 12),
            sum=self.entry_low + self.entry_high,
            reach=wrap(self.slope * 3, 12) >> 3,
            bottom=self.entry_low - self.reach,
            top=self.entry_high + self.reach,
            bad_entry=(self.entry_low < COUNT_LOW or self.entry_high > COUNT_HIGH
                       or self.slope < SLOPE_LOW or self.slope > SLOPE_HIGH),
            bad_order=band != 0 and self.sum <= self.below_sum,
            bad_hole=band != 0 and self.bottom > self.below_top,
            bottom_high=self.bottom > self.BOTTOM_LIMIT,
            top_low=self.top < self.TOP_LIMIT,
            round_up=(self.remainder << 3 | self.FRACTION) > self.divisor << 2)

    def rise(self, start, count_done, count_value):
        count_start = done = fail = False
        following = self.pipeline()

        # table
        for band in range(16):
            if self.write >> band & 1 and self.phase == self.CHECK:
                self.low[band], self.high[band] = self.entry_low, self.entry_high
            if self.write >> band & 1 and self.phase == self.CODE:
                self.icode[band] = self.code()
        write = 0

        # sequence
        band, step = self.band, self.step
        if start:
            self.phase, self.band, self.preset = self.SETTLE, 0, PRESET_THIRD
            self.timer, self.second, self.cause, self.valid = PRESET_CYCLES, False, CAUSE_NONE, False
        elif self.phase == self.SETTLE:
            if self.timer == 1:
                count_start, self.phase = True, self.COUNT
            self.timer = (self.timer - 1) & 0x3FF
        elif self.phase == self.COUNT and count_done:
            if (band & 1) == self.second:
                self.entry_low = count_value
            else:
                self.entry_high = count_value
            if not self.second:
                self.second = True
                self.preset = PRESET_TWO if self.preset == PRESET_THIRD else PRESET_THIRD
                self.timer, self.phase = PRESET_CYCLES, self.SETTLE
            else:
                self.step, self.phase = 0, self.CHECK
        elif self.phase == self.CHECK:
            self.step = (step + 1) & 0x1F
            if step == self.CHECK_LAST - 1:
                write = 1 << band
            if step == self.CHECK_LAST:
                bad_span = band == 15 and (self.bottom_short or self.top_low)
                if band == 0:
                    self.bottom_short = self.bottom_high
                if self.bad_entry or self.bad_order or self.bad_hole or bad_span:
                    self.phase, fail = self.IDLE, True
                    self.cause = (CAUSE_ENTRY if self.bad_entry else CAUSE_ORDER if self.bad_order
                                  else CAUSE_HOLE if self.bad_hole else CAUSE_SPAN)
                else:
                    self.below_sum, self.below_top = self.sum, self.top
                    self.begin_code()
        elif self.phase == self.CODE:
            self.step = (step + 1) & 0x1F
            if step == self.CODE_LAST - 1:
                write = 1 << band
            if step < 5:
                trial = self.remainder << 1 | self.DIVIDEND >> (4 - step) & 1
                bit = trial >= self.divisor
                self.remainder = (trial - self.divisor if bit else trial) & 0xFF
                self.quotient = (self.quotient << 1 | bit) & 0x1F
            if step == self.CODE_LAST:
                if band == 15:
                    self.phase, done, self.valid = self.IDLE, True, True
                else:
                    self.band += 1
                    self.second, self.timer, self.phase = False, BAND_CYCLES, self.SETTLE

        for name, value in following.items():
            setattr(self, name, value)
        self.write = write
        self.count_start, self.done, self.fail = count_start, done, fail


class BandSearch:
    IDLE, DIVIDE, PICK, SETTLE, COUNT = range(5)
    DIVIDE_LAST, CHOOSE, DECIDE = 18, 21, 22

    def __init__(self):
        self.phase = self.IDLE
        self.scan = 0
        self.best = 0
        self.tries = 0
        self.previous = 0
        self.band = 8
        self.timer = 0
        self.cause = CAUSE_NONE
        self.quotient = self.remainder = 0
        self.channel_level = self.level = 0
        self.level_low = self.count_high = 0
        self.inexact = False
        self.pair_bias = 0
        self.select = 0
        self.picked_low = self.picked_high = 0
        self.sum = self.slope = self.previous_sum = self.older_sum = 0
        self.above = self.found = False
        self.upper = self.lower_sum = self.upper_sum = self.pair_low = self.pair = 0
        self.reach = self.bottom = self.top = self.base = 0
        self.reaches = False
        self.count_start = self.done = self.fail = False

    def lower_nearer(self):
        half, level = self.pair >> 1, self.level
        return half > level or (half == level and (self.pair_bias == 0 or (self.pair_bias == 1 and self.pair & 1)))

    def pipeline(self, low, high):
        """Next values of the registers that run every cycle."""
        picked_low = picked_high = 0
        for band in range(16):
            if self.select >> band & 1:
                picked_low, picked_high = picked_low | low[band], picked_high | high[band]
        following = dict(
            picked_low=picked_low,
            picked_high=picked_high,
            sum=self.picked_low + self.picked_high,
            slope=wrap(self.picked_high - self.picked_low, 12),
            previous_sum=self.sum,
            older_sum=self.previous_sum,
            above=self.sum > self.level,
            pair_low=(self.lower_sum & 0x3F) + (self.upper_sum & 0x3F),
            pair=((self.lower_sum >> 6) + (self.upper_sum >> 6) + (self.pair_low >> 6)) << 6 | self.pair_low & 0x3F,
            reaches=(2 * self.bottom <= self.level
                     and (self.level < 2 * self.top if self.inexact else self.level <= 2 * self.top)))
        if self.phase in (self.SETTLE, self.COUNT):
            following.update(reach=wrap(self.slope * 3, 12) >> 3, bottom=self.picked_low - self.reach,
                             top=self.picked_high + self.reach, base=self.channel_level + self.sum)
        return following

    def rise(self, start, channel, low, high, count_done, count_value):
        count_start = done = fail = False
        following = self.pipeline(low, high)
        scan = self.scan
        if start:
            self.phase, self.scan, self.tries, self.cause = self.DIVIDE, 0, 0, CAUSE_NONE
            self.quotient, self.remainder = 5 * channel << 3, 0
        elif self.phase == self.DIVIDE:
            self.scan = scan + 1
            if scan != self.DIVIDE_LAST:
                trial = self.remainder << 1 | self.quotient >> 17
                bit = trial >= 21
                self.remainder = trial - 21 if bit else trial
                self.quotient = (self.quotient << 1 | bit) & 0x3FFFF
            else:
                self.channel_level = self.level = self.quotient - 3840
                self.inexact = self.remainder != 0
                self.pair_bias = 0 if self.remainder == 0 else 1 if self.remainder <= 10 else 2
                self.scan, self.select, self.found, self.phase = 0, 1, False, self.PICK
        elif self.phase == self.PICK:
            self.scan = scan + 1
            self.select = self.select << 1 & 0xFFFF
            if scan == 0 and self.tries != 0:
                self.level = ((self.base >> 8) - self.count_high - (self.level_low >> 8)) * 256 + (self.level_low & 0xFF)
            if 3 <= scan < 19 and not self.found and self.above:
                self.found, self.upper = True, scan - 3
                self.lower_sum, self.upper_sum = self.older_sum, self.previous_sum
            if scan == self.CHOOSE:
                self.best = (15 if not self.found else 0 if self.upper == 0
                             else self.upper - 1 if self.lower_nearer() else self.upper)
            if scan == self.DECIDE:
                best = self.best
                self.scan = 0
                if self.tries == 0:
                    self.band, self.select, self.timer, self.phase = best, 1 << best, PRESET_CYCLES, self.SETTLE
                elif best == self.band or best == self.previous:
                    self.phase = self.IDLE
                    if self.reaches:
                        done = True
                    else:
                        fail, self.cause = True, CAUSE_LIMIT
                elif self.tries == SEARCH_TRIES:
                    self.phase, fail, self.cause = self.IDLE, True, CAUSE_COUNTS
                else:
                    self.previous, self.band, self.select = self.band, best, 1 << best
                    self.timer, self.phase = BAND_CYCLES, self.SETTLE
        elif self.phase == self.SETTLE:
            if self.timer == 1:
                count_start, self.phase = True, self.COUNT
            self.timer = (self.timer - 1) & 0x3FF
        elif self.phase == self.COUNT and count_done:
            self.level_low = wrap((self.base & 0xFF) - 8 * (count_value & 0x1F), 9)
            self.count_high = count_value >> 5
            self.tries += 1
            self.scan, self.select, self.found, self.phase = 0, 1, False, self.PICK
        for name, value in following.items():
            setattr(self, name, value)
        self.count_start, self.done, self.fail = count_start, done, fail


class ChannelUnit:
    """natiq_channel: the channel's constants, 26 cycles after a write."""

    def __init__(self):
        self.phase = "idle"
        self.count = self.dividend = self.remainder = self.quotient = self.fine = 0
        self.step = self.scan = self.modulo = self.zeros = 0
        self.constants = channel_constants(2441, 0)
        self.ready = True

    def rise(self, load, channel, fine):
        if load:
            self.phase, self.count, self.dividend = "divide", 11, channel
            self.remainder, self.quotient, self.fine, self.ready = 0, 0, fine, False
        elif self.phase == "divide":
            trial = self.remainder << 1 | self.dividend >> 11 & 1
            fits = trial >= 96
            remainder = trial - 96 if fits else trial
            self.remainder = remainder & 0x7F
            self.quotient = (self.quotient << 1 | fits) & 0x7F
            self.dividend = self.dividend << 1 & 0xFFF
            self.count -= 1
            if self.count == -1:
                self.step = self.scan = (remainder & 0x7F) << 6 | self.fine
                self.modulo, self.zeros, self.count, self.phase = 0, 0, 12, "scan"
        elif self.phase == "scan":
            top = self.scan >> 12 & 1
            doubled = 2 * self.modulo + top
            self.modulo = doubled - 3 if doubled >= 3 else doubled
            self.zeros = 0 if top else self.zeros + 1
            self.scan = self.scan << 1 & 0x1FFF
            self.count -= 1
            if self.count == -1:
                self.phase = "finish"
        elif self.phase == "finish":
            twos, threes = min(self.zeros, 11), self.modulo == 0
            if twos < 3:
                twice_mean, spread = SPAN + 1, 0
            else:
                twice_mean = SPAN + ((3 if threes else 1) << (twos - 3))
                spread = bow_spread(twos - 3, threes)
            self.constants = ChannelConstants(self.quotient, self.step, twice_mean, spread,
                                              span_left(self.step), parabola(self.step))
            self.ready, self.phase = True, "idle"


class Sequencer:
    def __init__(self):
        self.state = OFF
        self.timer = 0
        self.cause = CAUSE_NONE
        self.cal_start = self.search_start = self.lost_event = False

    def rise(self, enable, channel_written, channel_ready, band_override, table_valid, calibration, search,
             lock):
        cal_start = search_start = lost_event = False
        state = self.state
        search_or_close = SEARCH
        if not enable:
            self.state, self.timer, self.cause = OFF, 0, CAUSE_NONE
        elif state == OFF:
            self.state, self.timer = BIAS, BIAS_CYCLES - 1
        elif state == BIAS:
            if self.timer == 0:
                self.state, cal_start = CAL, True
            self.timer = (self.timer - 1) & 0xFF
        elif state == CAL:
            if calibration.fail:
                self.state, self.cause = FAIL, calibration.cause
            elif calibration.done:
                self.state, search_start = search_or_close, not band_override
        elif state == SEARCH:
            if channel_written:
                search_start = not band_override
            elif search.fail:
                self.state, self.cause = FAIL, search.cause
            elif search.done or (band_override and channel_ready):
                self.state = CLOSE
        elif state in (CLOSE, ACQUIRE, LOCKED):
            if channel_written or (state == LOCKED and lock.lost):
                self.state, search_start = search_or_close, not band_override
                lost_event = state == LOCKED and not channel_written
            elif state == CLOSE:
                self.state = ACQUIRE
            elif state == ACQUIRE and lock.quiet:
                self.state = LOCKED
            elif state == ACQUIRE and lock.timeout:
                self.state, self.cause = FAIL, CAUSE_ACQUIRE
        elif state == FAIL and channel_written:
            self.cause = CAUSE_NONE
            if table_valid:
                self.state, search_start = search_or_close, not band_override
            else:
                self.state, cal_start = CAL, True
        self.cal_start, self.search_start, self.lost_event = cal_start, search_start, lost_event


class Registers:
    def __init__(self):
        self.enable = False
        self.lms_enable = True
        self.offset_enable = True
        self.band_override = False
        self.icode_override = False
        self.channel = 2441
        self.fine = 0
        self.band_value = 8
        self.icode_value = 16
        self.gain_preset = 0x9000
        self.gain_shift = GAIN_SHIFT
        self.bow_shift = BOW_SHIFT
        self.gain_fine_shift = GAIN_FINE_SHIFT
        self.bow_fine_shift = BOW_FINE_SHIFT
        self.coarse_units = COARSE_UNITS
        self.trim_preset = TRIM_MIDDLE
        self.table_band = 0
        self.table_field = 0
        self.refused = False
        self.lost_flag = False
        self.channel_written = self.gain_load = self.trim_load = False

    @staticmethod
    def in_range(data):
        return CHANNEL_LOW <= data & 0xFFF <= CHANNEL_HIGH and data >> 12 == 0

    @staticmethod
    def error(bus):
        psel, penable, pwrite, address, data = bus
        writable = address <= GEAR and address not in (GAIN_NOW, BOW_NOW, TABLE_DATA)
        return bool(psel and penable and pwrite and (not writable or (address == CHANNEL and not Registers.in_range(data))))

    def rise(self, bus, lost_event):
        psel, penable, pwrite, address, data = bus
        self.channel_written = self.gain_load = self.trim_load = False
        if lost_event:
            self.lost_flag = True
        if not (psel and penable and pwrite):
            return
        if address == CTRL:
            self.enable, self.lms_enable, self.offset_enable = bool(data & 1), bool(data & 2), bool(data & 4)
            self.band_override, self.icode_override = bool(data & 8), bool(data & 16)
        elif address == CHANNEL:
            if self.in_range(data):
                self.channel, self.channel_written = data & 0xFFF, True
            else:
                self.refused = True
        elif address == FINE:
            self.fine, self.channel_written = data & 0x3F, True
        elif address == STATUS:
            if data >> 6 & 1:
                self.refused = False
            if data >> 7 & 1:
                self.lost_flag = False
        elif address == BAND:
            self.band_value = data & 0xF
        elif address == ICODE:
            self.icode_value = data & 0x1F
        elif address == GAIN:
            self.gain_preset, self.gain_load = data & 0xFFFF, True
        elif address == STEPS:
            self.gain_shift, self.bow_shift = data & 0x1F, data >> 5 & 0x1F
        elif address == TRIM:
            self.trim_preset, self.trim_load = data & 0x3F, True
        elif address == TABLE_SELECT:
            self.table_band, self.table_field = data & 0xF, data >> 4 & 3
        elif address == GEAR:
            self.gain_fine_shift, self.bow_fine_shift, self.coarse_units = data & 0x1F, data >> 5 & 0x1F, data >> 10


IDLE_BUS = (0, 0, 0, 0, 0)


class Logic:
    """Register-for-register copy of natiq_logic, stepped one clock edge at a time."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.registers = Registers()
        self.sequencer = Sequencer()
        self.counter = BeatCounter()
        self.calibration = Calibration()
        self.search = BandSearch()
        self.lock = LockDetect()
        self.core = LoopLogic(self.core_settings())
        self.channel_unit = ChannelUnit()
        self.wide_seen = 0
        self.enable = False
        self.divider_restart = False
        self.band = 8
        self.icode = 0
        self.preset = PRESET_HALF

    def core_settings(self):
        registers = self.registers
        return Settings(channel=registers.channel, gain_preset=registers.gain_preset, bow=0,
                        step_shift=registers.gain_shift, lms_enable=registers.lms_enable,
                        bow_shift=registers.bow_shift, offset_enable=registers.offset_enable,
                        settle_cycles=SETTLE_CYCLES, trim_preset=registers.trim_preset, fine=registers.fine,
                        gain_fine_shift=registers.gain_fine_shift, bow_fine_shift=registers.bow_fine_shift,
                        coarse_cycles=registers.coarse_units * COARSE_UNIT)

    # ---------------------------------------------------------------- outputs
    @property
    def state(self):
        return self.sequencer.state

    @property
    def code(self):
        return self.core.code

    @property
    def ratio(self):
        return self.core.ratio

    @property
    def trim(self):
        return self.core.trim

    @property
    def closed(self):
        return self.state in (CLOSE, ACQUIRE, LOCKED)

    @property
    def loop_band(self):
        return self.registers.band_value if self.registers.band_override else self.search.band

    def table_data(self):
        registers, calibration = self.registers, self.calibration
        field, band = registers.table_field, registers.table_band
        return (calibration.low[band] if field == 0 else calibration.high[band] if field == 1
                else calibration.icode[band] if field == 2 else 0)

    def status(self):
        core, registers = self.core, self.registers
        return (self.state | self.sequencer.cause << 3 | registers.refused << 6 | registers.lost_flag << 7
                | self.calibration.valid << 8 | (self.state == LOCKED) << 9 | core.gain_limit << 10
                | core.bow_limit << 11 | core.trim_limit << 12 | core.one_sided << 13 | core.sign_balanced << 14)

    def read(self, address):
        registers, core = self.registers, self.core
        if address == CTRL:
            return (registers.enable | registers.lms_enable << 1 | registers.offset_enable << 2
                    | registers.band_override << 3 | registers.icode_override << 4)
        if address == CHANNEL:
            return registers.channel
        if address == FINE:
            return registers.fine
        if address == STATUS:
            return self.status()
        if address == BAND:
            return registers.band_value | self.band << 8
        if address == ICODE:
            return registers.icode_value | self.icode << 8
        if address == GAIN:
            return registers.gain_preset
        if address == GAIN_NOW:
            return core.gain_high & 0xFFFF
        if address == STEPS:
            return registers.gain_shift | registers.bow_shift << 5
        if address == BOW_NOW:
            return core.bow_high & 0xFFFF
        if address == TRIM:
            return registers.trim_preset | core.trim << 8
        if address == TABLE_SELECT:
            return registers.table_band | registers.table_field << 4
        if address == TABLE_DATA:
            return self.table_data()
        if address == GEAR:
            return registers.gain_fine_shift | registers.bow_fine_shift << 5 | registers.coarse_units << 10
        return 0

    # ---------------------------------------------------------------- rising edge
    def rise(self, sign, wide, bus=IDLE_BUS):
        registers, sequencer, calibration, search = self.registers, self.sequencer, self.calibration, self.search
        counter, lock, core = self.counter, self.lock, self.core
        state, closed, loop_band = self.state, self.closed, self.loop_band
        low, high = list(calibration.low), list(calibration.high)
        table_icode = calibration.icode[loop_band]
        count_done, count_value = counter.done, counter.count
        core.settings = self.core_settings()
        channel_written, gain_load, trim_load = registers.channel_written, registers.gain_load, registers.trim_load
        enable, band_override, table_valid = registers.enable, registers.band_override, calibration.valid
        cal_start, search_start, lost_event = sequencer.cal_start, sequencer.search_start, sequencer.lost_event
        count_start = calibration.count_start or search.count_start

        # analog controls, from the values before the edge
        self.enable = state != OFF
        self.divider_restart = state == CLOSE
        self.band = calibration.band if state == CAL else loop_band
        self.icode = 0 if not closed else registers.icode_value if registers.icode_override else table_icode
        self.preset = calibration.preset if state == CAL else PRESET_OFF if closed else PRESET_HALF

        unit = self.channel_unit
        constants, channel_ready = unit.constants, unit.ready
        sign_seen, wide_seen = core.sign_seen, self.wide_seen

        sequencer.rise(enable, channel_written, channel_ready, band_override, table_valid, calibration, search,
                       lock)
        counter.rise(count_start, CAL_CYCLES if state == CAL else SEARCH_CYCLES, sign_seen)
        calibration.rise(cal_start, count_done, count_value)
        search.rise(search_start, core.settings.channel, low, high, count_done, count_value)
        lock.rise(state == ACQUIRE, state == LOCKED, wide_seen)
        core.rise(sign, locked=state == LOCKED, count_mode=not closed, channel_load=channel_written,
                  gain_load=gain_load, trim_load=trim_load, constants=constants)
        unit.rise(channel_written, registers.channel, registers.fine)
        self.wide_seen = wide
        registers.rise(bus, lost_event)

    def fall(self):
        self.core.fall()
