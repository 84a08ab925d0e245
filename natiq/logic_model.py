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
GAIN_LIMIT = 128 * MODULUS * 2**16 - 1
BOW_LIMIT = 2**23 - 1
UNIT_SHIFT = 38
UNIT = MODULUS**2 * 2**16          # one code LSB in sum units, 9 << 38
BOW_OFFSET = MODULUS**2 // 12
REFERENCE_MHZ = 96.0

TRIM_MIDDLE = 32
TRIM_TOP = 63
OFFSET_FAST = 8
OFFSET_SLOW = 64

BALANCE_SHIFT = 6
BALANCE_STEP = 256
BALANCE_LIMIT = 8192
STUCK_LIMIT = 4096

SETTLE_CYCLES = 1024
GAIN_SHIFT = 6
BOW_SHIFT = 15
RESCALE_BITS = 48


def split_channel(channel):
    """Integer ratio and accumulator step of a channel in MHz."""
    quotient = ((channel >> 5) * 171) >> 9
    remainder = channel - quotient * 96
    return quotient, remainder * 64


def visited(channel):
    """Mean residue and mean of (a - M/2)^2 (rounded down) over the residues a channel visits."""
    remainder = (channel - (((channel >> 5) * 171) >> 9) * 96) & 0x7F
    twos = next((bit for bit in range(5) if remainder >> bit & 1), 5)
    threes = (((remainder * 171) >> 9) * 3) & 0x7F == remainder
    spacing = (3 if threes else 1) * 64 << twos
    return HALF_MODULUS - spacing // 2, BOW_OFFSET + spacing * spacing // 6


def preset_gain(preset):
    """The gain register for a preset of code LSBs per VCO period with 8 fraction bits."""
    return GAIN_LIMIT if preset & 0x8000 else (preset * 3) << 19


def reset_code(gain_preset):
    """The code of a cleared accumulator: the preset gain rounded to whole LSBs."""
    return min((gain_preset + 128) >> 8, 127)


def gain_lsb(gain):
    """Code LSBs per VCO period held by a gain register."""
    return gain / (MODULUS * 2**16)


def gain_preset_word(lsb_per_period):
    return int(lsb_per_period * 256 + 0.5) & 0xFFFF


def rescaled(gain, old, new):
    """The gain after a channel write: g old / new, rounded, as the divider leaves it."""
    return min((gain * old + (new >> 1)) // new, GAIN_LIMIT)


def clamp(value, low, high):
    return min(max(value, low), high)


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


class LoopLogic:
    """Register-for-register copy of natiq_loop_logic, stepped one clock edge at a time."""

    def __init__(self, settings):
        self.settings = settings
        self.reset()

    def reset(self):
        settings = self.settings
        self.learnt_channel = settings.channel

        # accumulator
        self.residue = 0
        self.ratio_next = 9
        self.ratio = 9

        # DTC code
        self.code_next = reset_code(settings.gain_preset)
        self.code = self.code_next
        self.error = 0
        self.code_residue = 0
        self.edge_residue = 0

        # LOCKED order and sign monitor
        self.settled = 0
        self.average = 0
        self.last_sign = 0
        self.run_length = 0
        self.one_sided = False

        # offset loop
        self.count = 0
        self.trim_next = settings.trim_preset
        self.trim = settings.trim_preset

        # gain and bow loops
        self.gain = preset_gain(settings.gain_preset)
        self.busy = False
        self.dividend = 0
        self.remainder = 0
        self.divisor = 0
        self.steps = 0
        self.bow = settings.bow

    # ---------------------------------------------------------------- combinational
    @property
    def integer_channel(self):
        return split_channel(self.settings.channel)[1] == 0

    @property
    def settle_done(self):
        return self.settled >= self.settings.settle_cycles

    @property
    def sign_balanced(self):
        return abs(self.average) < BALANCE_LIMIT

    def lms_running(self, locked=True):
        return (locked and self.settings.lms_enable and self.settle_done and self.sign_balanced
                and not self.integer_channel and not self.busy)

    @property
    def gain_limit(self):
        return self.gain in (0, GAIN_LIMIT)

    @property
    def bow_limit(self):
        return abs(self.bow) == BOW_LIMIT

    @property
    def trim_limit(self):
        return self.trim_next in (0, TRIM_TOP)

    # ---------------------------------------------------------------- rising edge
    def rise(self, sign, locked=True, count_mode=False, channel_load=False,
             gain_load=False, bow_load=False, trim_load=False):
        """Every register of the rising edge, from the values before it."""
        settings = self.settings
        channel = settings.channel
        quotient, step = split_channel(channel)
        mean_residue, bow_mean = visited(channel)
        residue, edge_residue = self.residue, self.edge_residue
        gain, bow = self.gain, self.bow
        running = self.lms_running(locked)
        settle_done = self.settle_done

        # code sum from acc(k-1), the code of the next reference edge
        if count_mode:
            self.code_next, self.error = reset_code(settings.gain_preset), 0
            self.code_residue = self.edge_residue = 0
        else:
            centred = residue - HALF_MODULUS
            total = gain * (MODULUS - residue) + bow * (centred * centred - BOW_OFFSET) + self.error
            whole = (total + UNIT // 2) >> UNIT_SHIFT
            nearest = ((whole & 0x3FFF) * 7282) >> 16
            if whole < 0:
                self.code_next, self.error = 0, 0
            elif nearest > 127:
                self.code_next, self.error = 127, 0
            else:
                self.code_next, self.error = nearest, total - nearest * UNIT
            self.edge_residue = self.code_residue
            self.code_residue = residue

        # LOCKED order
        if not locked:
            self.settled = 0
        elif not settle_done:
            self.settled += 1

        # sign monitor
        if not locked:
            self.average = 0
            self.last_sign, self.run_length, self.one_sided = 0, 0, False
        else:
            step_sign = BALANCE_STEP if sign else -BALANCE_STEP
            self.average = self.average - (self.average >> BALANCE_SHIFT) + step_sign
            if sign != self.last_sign:
                self.run_length, self.one_sided = 0, False
            elif self.run_length != STUCK_LIMIT - 1:
                self.run_length += 1
            else:
                self.one_sided = True
            self.last_sign = sign

        # offset loop
        if trim_load:
            self.count, self.trim_next = 0, settings.trim_preset
        elif locked and settings.offset_enable:
            tally = self.count + (1 if sign else -1)
            limit = OFFSET_SLOW if settle_done else OFFSET_FAST
            if tally >= limit:
                self.count = 0
                self.trim_next = min(self.trim_next + 1, TRIM_TOP)
            elif tally <= -limit:
                self.count = 0
                self.trim_next = max(self.trim_next - 1, 0)
            else:
                self.count = tally

        # gain loop, or the rescale after a channel write
        rescale = channel_load and channel != self.learnt_channel
        if gain_load:
            self.gain, self.busy = preset_gain(settings.gain_preset), False
        elif rescale and channel:
            self.busy = True
            self.dividend = gain * self.learnt_channel + (channel >> 1)
            self.remainder, self.divisor, self.steps = 0, channel, RESCALE_BITS
        elif self.busy:
            top = RESCALE_BITS - 1
            trial = ((self.remainder & 0xFFF) << 1) | (self.dividend >> top & 1)
            fits = trial >= self.divisor
            self.remainder = trial - self.divisor if fits else trial
            self.dividend = ((self.dividend << 1) & ((1 << RESCALE_BITS) - 1)) | int(fits)
            self.steps -= 1
            if self.steps == 0:
                self.busy = False
                self.gain = min(self.dividend, GAIN_LIMIT)
        elif running:
            offset = (mean_residue - edge_residue) << 16
            delta = offset >> settings.step_shift
            self.gain = clamp(gain + delta if sign else gain - delta, 0, GAIN_LIMIT)

        # bow loop
        if bow_load:
            self.bow = settings.bow
        elif running:
            centred = edge_residue - HALF_MODULUS
            delta = (centred * centred - bow_mean) >> settings.bow_shift
            self.bow = clamp(bow + delta if sign else bow - delta, -BOW_LIMIT, BOW_LIMIT)

        if channel_load:
            self.learnt_channel = channel

        # accumulator
        if count_mode:
            self.residue, self.ratio_next = 0, COUNT_RATIO - RATIO_BASE
        else:
            total = residue + step
            wrap = int(total >= MODULUS)
            self.residue = total - MODULUS if wrap else total
            self.ratio_next = (quotient + wrap - RATIO_BASE) & 0xF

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
            settings.step_shift = gear[1]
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
            settings.step_shift = gear[1]
        logic.rise(sign)
        seen.append((logic.ratio, logic.code, logic.gain, logic.trim, logic.bow))
        logic.fall()
        sign = next_sign
    return seen
