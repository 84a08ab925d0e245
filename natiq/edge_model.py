# ---------------------------------------------------------------------------
# natiq/edge_model.py  edge-by-edge fractional-N loop model
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass
from typing import Callable

import numpy as np

from . import logic_model
from .loop import Filter

F_REF = 96e6
MODULUS = 6144


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Logic arithmetic
# ---------------------------------------------------------------------------

def accumulator(word, modulus, start, cycles):
    """Residue acc(j-2) and its carry for every cycle j, from acc(-2) = start."""
    total = start + word * np.arange(cycles, dtype=np.int64)
    residue = total % modulus
    wraps = total // modulus
    carry = np.diff(wraps, prepend=wraps[0])
    return residue, carry


def dtc_codes(residues, modulus, gain, bow=0.0):
    """round(g (M - acc)/M + h ((acc/M - 1/2)^2 - 1/12)) with first-order error feedback."""
    codes = np.empty(len(residues), dtype=np.int64)
    carried = 0.0
    for j, residue in enumerate(residues):
        fraction = residue / modulus
        target = gain * (1.0 - fraction) + bow * ((fraction - 0.5) ** 2 - 1.0 / 12.0)
        code = math.floor(target + carried + 0.5)
        carried += target - code
        codes[j] = code
    return codes


def plain_logic(params, start, cycles):
    """Residues, divider ratios and DTC codes of every cycle from the arithmetic above."""
    base, word = divmod(params.word, params.modulus)
    residues, carry = accumulator(word, params.modulus, int(start.accumulator), cycles)
    codes = dtc_codes(residues, params.modulus, params.gain, params.dtc_bow)
    return residues, base + carry, codes


def golden_logic(params, start, cycles):
    """The same from the logic's golden model, run from reset with LMS frozen (7-bit codes)."""
    if params.modulus != logic_model.MODULUS or params.fine:
        raise ModelError("the golden logic takes whole-MHz channels and its own modulus")
    if start.accumulator:
        raise ModelError("the golden logic starts its accumulator from reset")
    settings = logic_model.Settings(channel=int(params.channel),
                                    gain_preset=logic_model.gain_preset_word(params.gain),
                                    bow=round(params.dtc_bow * 2**16), lms_enable=False)
    seen = logic_model.replay(settings, [0] * (cycles + 2))
    ratios = np.array([logic_model.RATIO_BASE + ratio for ratio, _, _ in seen])
    codes = np.array([code for _, code, _ in seen])

    # Ratio bits seen at rising edge k set the cycle that ends at divider edge k + 1, and
    # the code seen there delays reference edge k. Two edges are dropped after reset.
    word = params.word % params.modulus
    residues, _ = accumulator(word, params.modulus, word, cycles)
    return residues, ratios[1:cycles + 1], codes[2:cycles + 2]


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass
class Params:
    filter: Filter
    dtc_curve: np.ndarray
    channel: int = 2441
    fine: int = 0
    f_ref: float = F_REF
    modulus: int = MODULUS
    icp_up: float = 200e-6
    icp_down: float = 200e-6
    t_reset: float = 250e-12
    kvco: float = 80e6
    v0: float = 0.9
    f0: float | None = None
    # Added to C3. Leave at zero when the filter's C3 already holds the varactor load.
    c_vctrl: float = 0.0
    dtc_gain: float | None = None
    dtc_bow: float = 0.0
    logic: Callable = plain_logic

    def __post_init__(self):
        if not isinstance(self.filter, Filter):
            raise ModelError("filter must be a loop.Filter")
        curve = np.asarray(self.dtc_curve, dtype=float)
        if curve.ndim != 1 or curve.size < 2 or not np.all(np.isfinite(curve)):
            raise ModelError("the DTC curve needs a finite delay for two codes or more")
        self.dtc_curve = curve
        for name in ("f_ref", "icp_up", "icp_down", "kvco"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive, not {value!r}")
        for name in ("t_reset", "c_vctrl"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"{name} must be zero or positive, not {value!r}")
        if self.dtc_gain is not None and not (math.isfinite(self.dtc_gain) and self.dtc_gain > 0):
            raise ModelError(f"dtc_gain must be positive, not {self.dtc_gain!r}")
        if self.f0 is not None and not (math.isfinite(self.f0) and self.f0 > 0):
            raise ModelError(f"f0 must be positive, not {self.f0!r}")
        scaled = int(self.channel) * 1_000_000 * self.modulus
        if scaled % self.f_ref:
            raise ModelError(f"channel {self.channel} MHz is not a whole number of fine steps")
        self.word = scaled // int(self.f_ref) + int(self.fine)
        if self.word <= 0:
            raise ModelError("the divider word must be positive")

    @property
    def target(self):
        return self.word * self.f_ref / self.modulus

    @property
    def free_running(self):
        return self.target if self.f0 is None else self.f0

    @property
    def lsb(self):
        codes = np.arange(self.dtc_curve.size)
        slope = np.polyfit(codes, self.dtc_curve, 1)[0]
        if slope <= 0:
            raise ModelError("the DTC curve must rise with code")
        return slope

    @property
    def gain(self):
        # Converged LMS: one VCO period over the curve's fitted LSB
        return self.dtc_gain if self.dtc_gain is not None else 1.0 / (self.target * self.lsb)

    def lock_voltage(self):
        return self.v0 + (self.target - self.free_running) / self.kvco


@dataclass
class Start:
    vctrl: float | None = None
    accumulator: int = 0
    step: float = 0.0
    step_cycle: int = 0


@dataclass
class Run:
    divider_edge: np.ndarray
    reference_edge: np.ndarray
    phase_error: np.ndarray
    pump_charge: np.ndarray
    vctrl: np.ndarray
    frequency: np.ndarray
    codes: np.ndarray
    residues: np.ndarray
    target: float
    saturated: int = 0

    def frequency_error_ppm(self, last=20):
        return float((np.mean(self.frequency[-last:]) / self.target - 1.0) * 1e6)

    def peak_phase_error_ps(self, last=20):
        window = self.phase_error[-last:]
        if not np.all(np.isfinite(window)):
            raise ModelError("a divider edge is missing in the last cycles")
        return float(np.max(np.abs(window)) * 1e12)


def lock_metrics(run, last=20):
    """Mean frequency error (ppm) and largest |phase error| (ps) over the last cycles."""
    if len(run.frequency) < last:
        raise ModelError(f"{last} cycles asked for, {len(run.frequency)} simulated")
    return run.frequency_error_ppm(last), run.peak_phase_error_ps(last)


# ---------------------------------------------------------------------------
# Filter and VCO state
# ---------------------------------------------------------------------------

def _phi1(rate, span):
    x = rate * span
    if x == 0.0:
        return span
    return math.expm1(x) / rate


def _phi2(rate, span):
    x = rate * span
    if abs(x) < 1e-3:
        return span * span * (0.5 + x / 6 + x * x / 24 + x * x * x / 120)
    return (math.expm1(x) - x) / (rate * rate)


class _Plant:
    """Filter nodes (in, C2, out) and VCO phase under a piecewise-constant pump current.

    The filter matrix is diagonalised through its symmetric form, so each interval is
    an exact matrix exponential in modal coordinates. The VCO phase is the integral of
    f0 + Kvco (v_out - v0), which is linear in the modes too.
    """

    def __init__(self, params, vctrl):
        flt = params.filter
        capacitance = np.array([flt.c1, flt.c2, flt.c3 + params.c_vctrl])
        g1, g2 = 1.0 / flt.r1, 1.0 / flt.r2
        conductance = np.array([[g1 + g2, -g1, -g2],
                                [-g1, g1, 0.0],
                                [-g2, 0.0, g2]])
        root = 1.0 / np.sqrt(capacitance)
        symmetric = root[:, None] * conductance * root[None, :]
        values, vectors = np.linalg.eigh(symmetric)

        # The common-mode rate is exactly zero (charge is conserved with the pump off)
        values[np.argmin(np.abs(values))] = 0.0
        self.rates = tuple(float(-v) for v in values)
        forward = root[:, None] * vectors
        inverse = vectors.T / root[None, :]
        self.to_nodes = forward
        self.inject = tuple(float(x) for x in inverse[:, 0] / capacitance[0])
        self.out = tuple(float(x) for x in forward[2, :])

        self.kvco = params.kvco
        self.free = params.free_running - params.kvco * params.v0
        self.modes = [float(x) for x in inverse @ np.full(3, vctrl)]
        self.phase = 0.0
        self.time = 0.0

    def vctrl(self):
        return sum(c * z for c, z in zip(self.out, self.modes))

    def nodes(self):
        return self.to_nodes @ np.array(self.modes)

    def frequency(self):
        return self.free + self.kvco * self.vctrl()

    def look(self, span, current):
        """Modes and phase after span seconds at constant current."""
        modes = []
        integral = 0.0
        for rate, beta, c, z in zip(self.rates, self.inject, self.out, self.modes):
            first = _phi1(rate, span)
            modes.append(z * math.exp(rate * span) + beta * current * first)
            integral += c * (z * first + beta * current * _phi2(rate, span))
        return modes, self.phase + self.free * span + self.kvco * integral

    def advance(self, span, current):
        self.modes, self.phase = self.look(span, current)
        self.time += span
        if self.frequency() <= 0:
            raise ModelError(f"VCO frequency fell to zero at {self.time:.3e} s")

    def time_to_phase(self, target, limit, current):
        """Span to reach target phase, or None if it is not reached within limit."""
        _, phase = self.look(limit, current)
        if phase < target:
            return None
        low, high = 0.0, limit
        span = min(max((target - self.phase) / self.frequency(), low), high)
        for _ in range(60):
            modes, phase = self.look(span, current)
            error = phase - target
            if error > 0:
                high = span
            else:
                low = span
            rate = self.free + self.kvco * sum(c * z for c, z in zip(self.out, modes))
            following = span - error / rate
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - span) < 1e-19:
                return following
            span = following
        return span


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def simulate(params, cycles, start=None):
    if cycles < 1:
        raise ModelError("at least one reference cycle is needed")
    start = start or Start()
    period = 1.0 / params.f_ref
    vstart = params.lock_voltage() if start.vctrl is None else float(start.vctrl)

    # Accumulator, divider ratios and DTC codes
    residues, ratios, codes = (np.asarray(x, dtype=np.int64) for x in params.logic(params, start, cycles))
    if not residues.shape == ratios.shape == codes.shape == (cycles,):
        raise ModelError("the logic must give a residue, a ratio and a code for every cycle")
    clipped = np.clip(codes, 0, params.dtc_curve.size - 1)
    saturated = int(np.count_nonzero(clipped != codes))
    delay = params.dtc_curve[clipped]

    # Reference and divider targets
    index = np.arange(cycles)
    undelayed = (index + 0.5) * period
    stepped = undelayed + np.where(index >= start.step_cycle, start.step, 0.0)
    reference = stepped + delay
    targets = np.cumsum(ratios).astype(float)

    plant = _Plant(params, vstart)
    nominal = undelayed[0] + delay[0]
    plant.phase = targets[0] - plant.frequency() * nominal

    divider = np.full(cycles, np.nan)
    charge = np.zeros(cycles)
    vctrl = np.zeros(cycles)
    phase_at = np.zeros(cycles + 1)
    phase_at[0] = plant.phase
    up = down = False
    reset_at = math.inf
    next_ref = next_div = next_sample = 0
    ending = cycles * period + 2 * period

    while next_sample < cycles or (next_div < cycles and plant.time < ending):
        current = (params.icp_up if up else 0.0) - (params.icp_down if down else 0.0)
        ref_time = reference[next_ref] if next_ref < cycles else math.inf
        sample_time = (next_sample + 1) * period if next_sample < cycles else ending
        event_time = min(ref_time, reset_at, sample_time)
        window = next_sample if next_sample < cycles else None

        # Divider edge before the next event
        if next_div < cycles:
            span = plant.time_to_phase(targets[next_div], event_time - plant.time, current)
            if span is not None:
                plant.advance(span, current)
                if window is not None:
                    charge[window] += current * span
                divider[next_div] = plant.time
                next_div += 1
                down = True
                if up and reset_at == math.inf:
                    reset_at = plant.time + params.t_reset
                continue

        span = event_time - plant.time
        plant.advance(span, current)
        if window is not None:
            charge[window] += current * span

        if event_time == reset_at:
            up = down = False
            reset_at = math.inf
        elif event_time == ref_time:
            next_ref += 1
            up = True
            if down and reset_at == math.inf:
                reset_at = plant.time + params.t_reset
        elif next_sample < cycles:
            vctrl[next_sample] = plant.vctrl()
            phase_at[next_sample + 1] = plant.phase
            next_sample += 1
        else:
            break

    frequency = np.diff(phase_at) / period
    return Run(divider_edge=divider, reference_edge=reference, phase_error=divider - reference,
               pump_charge=charge, vctrl=vctrl, frequency=frequency, codes=codes, residues=residues,
               target=params.target, saturated=saturated)


def step_response(params, step, cycles=300, vctrl=None, accumulator=0):
    """Phase error (s) of every cycle after a reference step (s), started in lock."""
    run = simulate(params, cycles, Start(vctrl=vctrl, accumulator=accumulator, step=step))
    return run.phase_error
