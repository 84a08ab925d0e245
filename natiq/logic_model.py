# ---------------------------------------------------------------------------
# natiq/logic_model.py  golden model of the loop logic arithmetic
# ---------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np

# ---------------------------------------------------------------- constants
MODULUS = 6144
HALF_MODULUS = MODULUS // 2
RATIO_BASE = 16
GAIN_LIMIT = 128 * MODULUS * 2**16 - 1
UNIT_SHIFT = 38
UNIT = MODULUS**2 * 2**16          # one code LSB in sum units, 9 << 38
BOW_OFFSET = MODULUS**2 // 12
STUCK_LIMIT = 4096
REFERENCE_MHZ = 96.0


def split_channel(channel):
    """Integer ratio and accumulator step of a channel in MHz."""
    quotient = ((channel >> 5) * 171) >> 9
    remainder = channel - quotient * 96
    return quotient, remainder * 64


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


@dataclass
class Settings:
    channel: int
    gain_preset: int
    bow: int = 0
    step_shift: int = 6
    lms_enable: bool = True


class LoopLogic:
    """Register-for-register copy of natiq_loop_logic, stepped one clock edge at a time."""

    def __init__(self, settings):
        self.settings = settings
        self.reset()

    def reset(self):
        self.residue = 0
        self.ratio_next = 9
        self.ratio = 9
        self.code_next = reset_code(self.settings.gain_preset)
        self.code = self.code_next
        self.error = 0
        self.code_residue = 0
        self.edge_residue = 0
        self.gain = preset_gain(self.settings.gain_preset)
        self.last_sign = 0
        self.run_length = 0
        self.stuck = False

    # ---------------------------------------------------------------- rising edge
    def rise(self, sign):
        """Every register of the rising edge, from the values before it."""
        quotient, step = split_channel(self.settings.channel)
        gain = self.gain

        # code sum from acc(k-1), the code of the next reference edge
        residue = self.residue
        centred = residue - HALF_MODULUS
        linear = gain * (MODULUS - residue)
        bow_term = self.settings.bow * (centred * centred - BOW_OFFSET)
        total = linear + bow_term + self.error

        # rounding with error feedback
        whole = (total + UNIT // 2) >> UNIT_SHIFT
        nearest = ((whole & 0x3FFF) * 7282) >> 16
        if whole < 0:
            self.code_next, self.error = 0, 0
        elif nearest > 127:
            self.code_next, self.error = 127, 0
        else:
            self.code_next, self.error = nearest, total - nearest * UNIT

        # gain loop and stuck sign
        if self.settings.lms_enable and step != 0:
            offset = (HALF_MODULUS - self.edge_residue) << 16
            delta = offset >> self.settings.step_shift
            following = gain + delta if sign else gain - delta
            self.gain = min(max(following, 0), GAIN_LIMIT)

            if sign != self.last_sign:
                self.run_length = 0
            elif self.run_length != STUCK_LIMIT - 1:
                self.run_length += 1
            else:
                self.stuck = True
            self.last_sign = sign

        # residue pipeline
        self.edge_residue = self.code_residue
        self.code_residue = residue

        # accumulator
        total = residue + step
        wrap = int(total >= MODULUS)
        self.residue = total - MODULUS if wrap else total
        self.ratio_next = (quotient + wrap - RATIO_BASE) & 0xF

    # ---------------------------------------------------------------- falling edge
    def fall(self):
        self.ratio = self.ratio_next
        self.code = self.code_next


# ---------------------------------------------------------------- behavioural loop
@dataclass
class LinearDtc:
    """Ideal divider and a linear DTC around the logic, closed by a slow phase loop."""

    channel: int
    lsb_ps: float
    phase_gain: float = 1 / 64
    jitter_ps: float = 0.0
    seed: int = 1
    sign_stuck: int | None = None

    def __post_init__(self):
        self.vco_ps = 1e6 / self.channel
        self.reference_ps = 1e6 / REFERENCE_MHZ
        self.random = np.random.default_rng(self.seed)

        # divider edge minus reference edge, started where a locked loop holds it
        self.divider_ps = self.vco_ps

    def edge(self, code, ratio):
        """PFD residual (ps) and sign at this reference edge.

        prog_latch loads the ratio at this divider edge for the cycle that ends at the next.
        """
        residual = self.divider_ps - code * self.lsb_ps
        noisy = residual + self.jitter_ps * self.random.standard_normal() if self.jitter_ps else residual
        sign = int(noisy > 0) if self.sign_stuck is None else self.sign_stuck
        cycle = (RATIO_BASE + ratio) * self.vco_ps
        self.divider_ps += cycle - self.reference_ps - self.phase_gain * residual
        return residual, sign


def run_closed_loop(settings, dtc, cycles, gear=None):
    """Cycle records (sign, ratio, code, gain, residual_ps) of the logic around a linear DTC.

    gear is (cycle, step_shift): the smaller LMS step that takes over from that rising edge.
    """
    settings = replace(settings)
    logic = LoopLogic(settings)
    records = []
    sign = 0
    for cycle in range(cycles):
        if gear and cycle == gear[0]:
            settings.step_shift = gear[1]
        logic.rise(sign)
        ratio, code, gain = logic.ratio, logic.code, logic.gain
        residual, sign = dtc.edge(code, ratio)
        records.append((sign, ratio, code, gain, residual))
        logic.fall()
    return records, logic


def replay(settings, signs, gear=None):
    """Ratio, code and gain seen at each rising edge for a given sign sequence."""
    settings = replace(settings)
    logic = LoopLogic(settings)
    sign = 0
    seen = []
    for cycle, next_sign in enumerate(signs):
        if gear and cycle == gear[0]:
            settings.step_shift = gear[1]
        logic.rise(sign)
        seen.append((logic.ratio, logic.code, logic.gain))
        logic.fall()
        sign = next_sign
    return seen
