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
                                    bow=logic_model.bow_preset_word(params.dtc_bow), lms_enable=False)
    seen = logic_model.replay(settings, [0] * (cycles + 2))
    ratios = np.array([logic_model.RATIO_BASE + ratio for ratio, _, _ in seen])
    codes = np.array([code for _, code, _ in seen])

    # Ratio bits seen at rising edge k set the cycle that ends at divider edge k + 1, and
    # the code seen there delays reference edge k. Two edges are dropped after reset.
    word = params.word % params.modulus
    residues, _ = accumulator(word, params.modulus, word, cycles)
    return residues, ratios[1:cycles + 1], codes[2:cycles + 2]


# ---------------------------------------------------------------------------
# Pump transfer
# ---------------------------------------------------------------------------

def excess_charge(table, lead, current):
    """Charge beyond the pump's straight-line transfer for a pulse of lead seconds (reference first
    when positive), at a mean current. The table holds leads and the excess as a time at unit current
    (natiq.pump_measure.excess_times); beyond its ends the excess is held."""
    if not table:
        return 0.0
    leads, excess = table
    return current * float(np.interp(lead, leads, excess))


def _excess_table(value):
    if value is None or len(value) == 0:
        return None
    if len(value) != 2:
        raise ModelError("the pump's excess transfer needs a list of leads and a list of excess times")
    leads = _finite_list("excess leads", value[0])
    excess = _finite_list("excess times", value[1], leads.size)
    if leads.size < 2 or np.any(np.diff(leads) <= 0):
        raise ModelError("the excess transfer's leads must rise, two or more")
    return (leads.tolist(), excess.tolist())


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
    # the pump's charge beyond its straight-line transfer, as excess_charge reads it
    pump_excess: tuple | None = None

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
        self.pump_excess = _excess_table(self.pump_excess)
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
    # the first divider edge's lag behind its reference edge (s)
    lag: float = 0.0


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
    plant.phase = targets[0] - plant.frequency() * (nominal + start.lag)

    divider = np.full(cycles, np.nan)
    charge = np.zeros(cycles)
    vctrl = np.zeros(cycles)
    phase_at = np.zeros(cycles + 1)
    phase_at[0] = plant.phase
    up = down = False
    up_since = down_since = 0.0
    reset_at = math.inf
    mean_current = 0.5 * (params.icp_up + params.icp_down)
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
                down_since = plant.time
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
            extra = excess_charge(params.pump_excess, down_since - up_since, mean_current)
            if extra:
                plant.modes = [z + beta * extra for z, beta in zip(plant.modes, plant.inject)]
                if window is not None:
                    charge[window] += extra
        elif event_time == ref_time:
            next_ref += 1
            up = True
            up_since = plant.time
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


# ---------------------------------------------------------------------------
# Block figures of one corner
# ---------------------------------------------------------------------------

TUNING_CENTRE = 0.9
BANDS = 16
PUMP_CODES = 32
DTC_CODES = 128
TRIM_BITS = 6
TRIM_MID = 32
RATIO_BASE = 16
PRESETS = (1, 2, 3)


def _finite_list(name, values, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or (size is not None and array.size != size):
        raise ModelError(f"{name} needs {size or 'some'} values, not {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not a number")
    return array


@dataclass
class Blocks:
    """Every block figure of one corner that the plant needs."""
    corner: str
    vdd: float
    tuning: list                 # per band, powers of (vctrl - TUNING_CENTRE) in Hz
    tuning_span: tuple           # vctrl range of the fit (V)
    kvco: list                   # mid-window Kvco per band (Hz/V)
    filter: Filter               # at the corner, varactor load in C3
    varactor: float              # varactor load on vctrl (F), already in filter.c3
    pump_up: list                # by code (A)
    pump_down: list
    aligned_charge: float        # net charge a cycle at aligned edges beyond the current mismatch (C)
    reset: float                 # PFD reset pulse (s)
    window: tuple                # lead that sets wide, reference first and divider first (s)
    dtc_curve: list              # delay by code from the reference edge (s)
    flop_offset: float           # divider-minus-output time at which the sign turns, at mid trim (s)
    trim_step: float             # threshold change a trim code (s)
    preset_levels: tuple         # vctrl held by presets 1, 2 and 3 (V)
    preset_conductance: tuple    # tap switches at in and out (S)
    dtc_jitter: float = 0.0      # rms of each DTC output edge (s)
    pump_excess: tuple | None = None  # leads and excess times (excess_charge)
    divider_limit: float | None = None  # highest VCO frequency that the divider counts (Hz)
    seed: int = 1
    source: str = ""

    def __post_init__(self):
        if not isinstance(self.filter, Filter):
            raise ModelError("filter must be a loop.Filter")
        for name in ("vdd", "reset", "trim_step"):
            value = float(getattr(self, name))
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive, not {value!r}")
            setattr(self, name, value)
        for name in ("aligned_charge", "flop_offset", "dtc_jitter", "varactor"):
            value = float(getattr(self, name))
            if not math.isfinite(value):
                raise ModelError(f"{name} must be a number, not {value!r}")
            setattr(self, name, value)
        if self.dtc_jitter < 0:
            raise ModelError("dtc_jitter must be zero or positive")
        if self.divider_limit is not None:
            try:
                limit = float(self.divider_limit)
            except (TypeError, ValueError):
                limit = math.nan
            if isinstance(self.divider_limit, bool) or not math.isfinite(limit) or limit <= 0:
                raise ModelError(f"divider_limit must be a positive frequency or None, not {self.divider_limit!r}")
            self.divider_limit = limit
        self.pump_excess = _excess_table(self.pump_excess)

        if len(self.tuning) != BANDS:
            raise ModelError(f"the tuning table needs {BANDS} bands, not {len(self.tuning)}")
        self.tuning = [_finite_list(f"band {band} tuning", coefficients).tolist()
                       for band, coefficients in enumerate(self.tuning)]
        low, high = _finite_list("tuning_span", self.tuning_span, 2)
        if not low < TUNING_CENTRE < high:
            raise ModelError(f"the tuning span {low} to {high} V must hold {TUNING_CENTRE} V")
        self.tuning_span = (float(low), float(high))
        self.kvco = _finite_list("kvco", self.kvco, BANDS).tolist()

        up = _finite_list("pump_up", self.pump_up, PUMP_CODES)
        down = _finite_list("pump_down", self.pump_down, PUMP_CODES)
        if np.any(up[1:] <= 0) or np.any(down[1:] <= 0) or up[0] < 0 or down[0] < 0:
            raise ModelError("every pump code from 1 on must give current both ways")
        self.pump_up, self.pump_down = up.tolist(), down.tolist()

        curve = _finite_list("dtc_curve", self.dtc_curve, DTC_CODES)
        if curve[-1] <= curve[0]:
            raise ModelError("the DTC curve must rise from the first code to the last")
        self.dtc_curve = curve.tolist()

        window = _finite_list("window", self.window, 2)
        if np.any(window <= 0):
            raise ModelError("the lock window must be positive on both sides")
        self.window = tuple(window.tolist())
        levels = _finite_list("preset_levels", self.preset_levels, 3)
        if np.any(levels <= 0) or np.any(levels >= self.vdd):
            raise ModelError("every preset level must lie between the rails")
        self.preset_levels = tuple(levels.tolist())
        conductance = _finite_list("preset_conductance", self.preset_conductance, 2)
        if np.any(conductance <= 0):
            raise ModelError("the preset taps must conduct")
        self.preset_conductance = tuple(conductance.tolist())

    # ---------------------------------------------------------------- oscillator
    def frequency(self, band, vctrl):
        """VCO frequency (Hz) and its slope (Hz/V), straight beyond the fitted span."""
        coefficients = self.tuning[band]
        low, high = self.tuning_span
        edge = min(max(vctrl, low), high)
        x = edge - TUNING_CENTRE
        value = slope = 0.0
        for power in range(len(coefficients) - 1, -1, -1):
            slope = slope * x + value
            value = value * x + coefficients[power]
        return value + slope * (vctrl - edge), slope

    # ---------------------------------------------------------------- files
    def to_dict(self):
        data = {name: getattr(self, name) for name in self.__dataclass_fields__ if name != "filter"}
        data["filter"] = {name: getattr(self.filter, name) for name in ("r1", "r2", "c1", "c2", "c3")}
        data["tuning_span"] = list(self.tuning_span)
        for name in ("window", "preset_levels", "preset_conductance"):
            data[name] = list(data[name])
        return data

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        data.pop("generator", None)
        try:
            data["filter"] = Filter(**data["filter"])
            return cls(**data)
        except (KeyError, TypeError) as error:
            raise ModelError(f"the block figures are incomplete or garbled: {error}") from error

    @classmethod
    def load(cls, path):
        import json
        from pathlib import Path
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read block figures from {path}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path} does not hold a table of block figures")
        return cls.from_dict(data)


# ---------------------------------------------------------------------------
# Cycle-stepped plant
# ---------------------------------------------------------------------------

class _Network:
    """Filter nodes (in, C2, out) in modal form, as deviations from a base voltage."""

    def __init__(self, filter, taps=(0.0, 0.0), base=0.0):
        capacitance = np.array([filter.c1, filter.c2, filter.c3])
        g1, g2 = 1.0 / filter.r1, 1.0 / filter.r2
        conductance = np.array([[g1 + g2 + taps[0], -g1, -g2],
                                [-g1, g1, 0.0],
                                [-g2, 0.0, g2 + taps[1]]])
        root = 1.0 / np.sqrt(capacitance)
        values, vectors = np.linalg.eigh(root[:, None] * conductance * root[None, :])
        if not any(taps):
            values[np.argmin(np.abs(values))] = 0.0
        self.rates = [float(-v) for v in values]
        self.to_nodes = root[:, None] * vectors
        self.from_nodes = vectors.T / root[None, :]
        self.inject = [float(x) for x in self.from_nodes[:, 0] / capacitance[0]]
        self.out = [float(x) for x in self.to_nodes[2, :]]
        self.input = [float(x) for x in self.to_nodes[0, :]]
        self.base = base

    def modes(self, nodes):
        return [float(x) for x in self.from_nodes @ (np.asarray(nodes, dtype=float) - self.base)]

    def nodes(self, modes):
        return self.to_nodes @ np.asarray(modes) + self.base


@dataclass
class Cycle:
    sign: int             # flop at the rising edge after the window, where the logic registers
                          # it; 1 when the divider edge lagged
    wide: int             # window flop after the last reset, at that rising edge
    error: float          # divider edge minus delayed reference edge of this cycle (s), nan without one
    vctrl: float          # at the end of the window (V)
    frequency: float      # VCO at the end of the window (Hz)
    phase: float          # VCO cycles at the end of the window
    time: float           # end of the window (s)
    charge: float         # pump charge into the filter in the window (C)
    reference: float      # delayed reference edge (s)


class Plant:
    """Reference path, DTC, divider, PFD, pump, filter and VCO, one reference cycle a call.

    Cycle j spans the logic's falling edges around rising edge j, at (j - 1/2) T to (j + 1/2) T,
    so that the code and ratio bits stay constant over it. The source's rising edge j sits at
    j T and the DTC output follows by the curve's delay. The cycle's sign and window flops are
    their states at rising edge j + 1, where the logic registers them.
    """

    def __init__(self, blocks, vctrl=None, seed=1, band=8):
        if not isinstance(blocks, Blocks):
            raise ModelError("the plant needs a Blocks table")
        self.blocks = blocks
        self.period = 1.0 / F_REF
        self.random = np.random.default_rng(seed)
        self.networks = {0: _Network(blocks.filter)}
        for preset, level in zip(PRESETS, blocks.preset_levels):
            self.networks[preset] = _Network(blocks.filter, blocks.preset_conductance, level)
        start = blocks.vdd / 2 if vctrl is None else float(vctrl)
        if not 0 <= start <= blocks.vdd:
            raise ModelError(f"vctrl {start} V lies outside the rails")
        self.preset = 0
        self.network = self.networks[0]
        self.state = self.network.modes([start] * 3)
        self.band = band
        self.cycle_index = 0
        self.time = -self.period / 2
        self.phase = 0.0

        # divider, detector and flop
        frequency, _ = blocks.frequency(band, start)
        self.target = frequency * (blocks.dtc_curve[0] - self.time)
        self.up = self.down = False
        self.up_since = self.down_since = 0.0
        self.reset_at = math.inf
        self.sign = 0
        self.wide = 0
        self.last_rise = -math.inf
        self.last_fall = -math.inf

    # ---------------------------------------------------------------- filter state
    def nodes(self):
        return self.network.nodes(self.state)

    def vctrl(self):
        return self.network.base + sum(c * z for c, z in zip(self.network.out, self.state))

    def _input(self):
        return self.network.base + sum(c * z for c, z in zip(self.network.input, self.state))

    def _use_preset(self, preset):
        if preset == self.preset:
            return
        nodes = self.nodes()
        self.preset = preset
        self.network = self.networks[preset]
        self.state = self.network.modes(nodes)

    # ---------------------------------------------------------------- one interval
    def _look(self, span, current):
        network = self.network
        state = []
        integral = 0.0
        for rate, beta, c, z in zip(network.rates, network.inject, network.out, self.state):
            first = _phi1(rate, span)
            state.append(z * math.exp(rate * span) + beta * current * first)
            integral += c * (z * first + beta * current * _phi2(rate, span))
        control = network.base * span + integral
        phase = self.phase + self.free * span + self.gain * control
        return state, phase

    def _advance(self, span, current):
        self.state, self.phase = self._look(span, current)
        self.time += span

    def _rate(self, state):
        control = self.network.base + sum(c * z for c, z in zip(self.network.out, state))
        return self.free + self.gain * control

    def _to_target(self, limit, current):
        """Span to the divider's next edge, or None beyond limit."""
        state, phase = self._look(limit, current)
        if phase < self.target:
            return None
        low, high = 0.0, limit
        rate = self._rate(self.state)
        span = min(max((self.target - self.phase) / rate, low), high) if rate > 0 else 0.5 * limit
        for _ in range(60):
            state, phase = self._look(span, current)
            error = phase - self.target
            if error > 0:
                high = span
            else:
                low = span
            rate = self._rate(state)
            following = span - error / rate if rate > 0 else 0.5 * (low + high)
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - span) < 1e-18:
                return following
            span = following
        return span

    # ---------------------------------------------------------------- one reference cycle
    def cycle(self, band, ratio, code, icode, preset, trim, offset=0.0, restart=False):
        """One reference cycle with the logic's outputs held over it; restart starts the divider
        afresh at this cycle's delayed reference edge, as CLOSE does."""
        blocks = self.blocks
        for name, value, top in (("band", band, BANDS), ("ratio", ratio, 16), ("code", code, DTC_CODES),
                                 ("icode", icode, PUMP_CODES), ("preset", preset, 4),
                                 ("trim", trim, 2 ** TRIM_BITS)):
            if not (isinstance(value, (int, np.integer)) and 0 <= value < top):
                raise ModelError(f"{name} must be a whole number from 0 to {top - 1}, not {value!r}")
        if not math.isfinite(offset):
            raise ModelError("the flop offset must be a number")
        self._use_preset(int(preset))
        self.band = int(band)

        # VCO linearised around this cycle's control voltage
        start_control = self.vctrl()
        frequency, slope = blocks.frequency(self.band, start_control)
        self.gain = slope
        self.free = frequency - slope * start_control

        period = self.period
        start = self.time
        stop = start + period
        reference = start + period / 2 + blocks.dtc_curve[code]
        if blocks.dtc_jitter:
            reference += blocks.dtc_jitter * float(self.random.standard_normal())
        # offset adds to the time error that the flop sees, as a skew of its inputs would
        threshold = blocks.flop_offset + blocks.trim_step * (trim - TRIM_MID) - offset
        charge, divided = self._run(stop, reference, ratio, icode, threshold, restart)
        vctrl = self.vctrl()
        frequency, _ = blocks.frequency(self.band, vctrl)
        phase, time = self.phase, self.time
        sign, wide = self._at_rise(ratio, icode, threshold)
        self.cycle_index += 1
        return Cycle(sign=sign, wide=wide, error=divided - reference, vctrl=vctrl, frequency=frequency,
                     phase=phase, time=time, charge=charge, reference=reference)

    def _run(self, stop, reference, ratio, icode, threshold, restart=False):
        """Edges and pump charge from now to stop: the pump charge into the filter and the time of
        the first divider edge (nan without one). reference is the delayed reference edge, None
        where none falls before stop."""
        blocks = self.blocks
        up_current = blocks.pump_up[icode]
        down_current = blocks.pump_down[icode]
        headroom = 0.15
        longest = 2e-9
        charge = 0.0
        divided = math.nan
        referenced = reference is None

        while True:
            events = [stop, self.reset_at]
            if not referenced:
                events.append(reference)
            event = min(events)

            current = 0.0
            if icode:
                level = self._input()
                if self.up and level < blocks.vdd - headroom:
                    current += up_current
                if self.down and level > headroom:
                    current -= down_current
            limit = event - self.time
            if current and limit > longest:
                limit, event = longest, None

            # divider edge ahead of the event
            span = self._to_target(limit, current)
            if span is not None:
                self._advance(span, current)
                charge += current * span
                if blocks.divider_limit is not None and self._rate(self.state) > blocks.divider_limit:
                    # Above its counted range the divider's output stays low. The edge is dropped
                    # and the count goes on, which leaves the first edge after the VCO falls back
                    # at an arbitrary phase against the reference.
                    self.target += RATIO_BASE + ratio
                    continue
                self._divider_edge(ratio, threshold)
                if math.isnan(divided):
                    divided = self.time
                continue

            self._advance(limit, current)
            charge += current * limit
            if event is None:
                continue
            if event == stop:
                break
            if event == self.reset_at:
                self._reset(icode)
            else:
                referenced = True
                self.last_rise = self.time
                # the output falls a code-0 delay after the source's falling edge, at stop
                self.last_fall = stop + blocks.dtc_curve[0]
                if restart:
                    self.up = self.down = False
                    self.reset_at = math.inf
                    self.target = self.phase + RATIO_BASE + ratio
                else:
                    self._reference_edge()
        self.time = stop
        return charge, divided

    def _at_rise(self, ratio, icode, threshold):
        """The sign and window flops at the next rising edge, half a period on, where the logic
        registers them. The edges up to it are run ahead and then undone, for the next cycle runs
        them again with its own inputs. The next delayed reference edge comes after the rising
        edge, and the ratio loaded at an edge in this half period sets only later edges, so this
        cycle's inputs give the same edges in it, but for the next cycle's trim, a step of the
        threshold, and a band, pump code or preset that the logic changes at the rising edge,
        which the next cycle takes over its whole span."""
        if (not icode or not (self.up or self.down)) and self.reset_at == math.inf:
            # no pump current and no reset before the rising edge: the flops move only if the
            # divider's next edge comes before it. Without current every mode decays or holds,
            # so vctrl stays within the sum of their sizes about the base, which bounds the rate.
            network = self.network
            spread = sum(abs(c * z) for c, z in zip(network.out, self.state))
            fastest = self.free + self.gain * network.base + abs(self.gain) * spread
            if self.target - self.phase > fastest * self.period / 2:
                return self.sign, self.wide
            _, phase = self._look(self.period / 2, 0.0)
            if phase < self.target:
                return self.sign, self.wide
        saved = (self.state, self.phase, self.time, self.target, self.up, self.down, self.up_since,
                 self.down_since, self.reset_at, self.sign, self.wide, self.last_rise, self.last_fall)
        self._run(self.time + self.period / 2, None, ratio, icode, threshold)
        sign, wide = self.sign, self.wide
        (self.state, self.phase, self.time, self.target, self.up, self.down, self.up_since,
         self.down_since, self.reset_at, self.sign, self.wide, self.last_rise, self.last_fall) = saved
        return sign, wide

    # ---------------------------------------------------------------- edges
    def _reference_edge(self):
        if not self.up:
            self.up = True
            self.up_since = self.time
            if self.down and self.reset_at == math.inf:
                self.reset_at = self.time + self.blocks.reset

    def _divider_edge(self, ratio, threshold):
        # The flop's arbiter gives 1 when the DTC output was already high as div rose
        sample = self.time - threshold
        self.sign = int(self.last_rise <= sample < self.last_fall)
        if not self.down:
            self.down = True
            self.down_since = self.time
            if self.up and self.reset_at == math.inf:
                self.reset_at = self.time + self.blocks.reset
        self.target += RATIO_BASE + ratio

    def _reset(self, icode):
        lead = self.down_since - self.up_since
        window = self.blocks.window[0] if lead > 0 else self.blocks.window[1]
        self.wide = int(abs(lead) > window)
        self.up = self.down = False
        self.reset_at = math.inf
        if icode:
            current = 0.5 * (self.blocks.pump_up[icode] + self.blocks.pump_down[icode])
            extra = self.blocks.aligned_charge + excess_charge(self.blocks.pump_excess, lead, current)
            self.state = [z + beta * extra for z, beta in zip(self.state, self.network.inject)]


# ---------------------------------------------------------------------------
# Tones and spurs
# ---------------------------------------------------------------------------

def _whole_periods(values, period_cycles, periods):
    values = np.asarray(values, dtype=float)
    if not float(period_cycles).is_integer() or period_cycles < 2:
        raise ModelError(f"a tone period must be a whole number of cycles, not {period_cycles!r}")
    length = int(period_cycles) * int(periods)
    if values.ndim != 1 or values.size < length:
        raise ModelError(f"{periods} periods of {period_cycles} cycles need {length} samples, not {values.size}")
    tail = values[-length:]
    if not np.all(np.isfinite(tail)):
        raise ModelError("the record holds a value that is not a number")
    return tail


def tone_amplitude(values, period_cycles, periods=1, harmonic=1):
    """Peak amplitude of a harmonic of a tone that repeats every period_cycles samples, over the
    last whole periods."""
    tail = _whole_periods(values, period_cycles, periods)
    index = np.arange(tail.size)
    return float(2 * abs(np.mean(tail * np.exp(-2j * np.pi * harmonic * index / period_cycles))))


def _phase_deviation(phase, period_cycles, periods):
    """The output phase less its mean frequency over the last whole periods. The mean frequency is
    taken between the ends of those periods, where the periodic part cancels."""
    tail = _whole_periods(phase, period_cycles, periods + 1)
    tail = tail[-(int(period_cycles) * periods + 1):]
    slope = (tail[-1] - tail[0]) / (tail.size - 1)
    deviation = tail[:-1] - slope * np.arange(tail.size - 1)
    deviation -= np.mean(deviation)
    return deviation


def spur_dbc(phase, period_cycles, periods=64):
    """Largest sideband at the multiples of the tone frequency, in dBc, from the output phase in
    cycles sampled once a reference cycle."""
    deviation = _phase_deviation(phase, period_cycles, periods)
    spectrum = np.fft.fft(np.exp(2j * np.pi * deviation))
    carrier = abs(spectrum[0])
    step = periods
    sidebands = [max(abs(spectrum[k * step]), abs(spectrum[-k * step]))
                 for k in range(1, int(period_cycles) // 2 + 1)]
    return float(20 * np.log10(max(sidebands) / carrier))


SPECTRUM_FLOOR = -200.0


def spur_spectrum(phase, period_cycles, periods=64):
    """The output spectrum of the record that spur_dbc judges: offsets from the carrier as a share of
    the reference frequency, rising, and levels in dBc, floored at SPECTRUM_FLOOR."""
    deviation = _phase_deviation(phase, period_cycles, periods)
    spectrum = np.abs(np.fft.fft(np.exp(2j * np.pi * deviation)))
    offsets = np.fft.fftfreq(deviation.size)
    order = np.argsort(offsets)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(spectrum[order] / spectrum[0])
    return offsets[order], np.maximum(levels, SPECTRUM_FLOOR)


# ---------------------------------------------------------------------------
# The logic around the plant
# ---------------------------------------------------------------------------

def lock_point(blocks, channel):
    """Band whose mid-rail frequency lies nearest the channel (MHz), and vctrl there."""
    target = channel * 1e6
    middle = blocks.vdd / 2
    band = min(range(BANDS), key=lambda band: abs(blocks.frequency(band, middle)[0] - target))
    vctrl = middle
    for _ in range(50):
        frequency, slope = blocks.frequency(band, vctrl)
        if slope <= 0:
            raise ModelError(f"band {band} does not rise with vctrl near {vctrl:.3f} V")
        vctrl -= (frequency - target) / slope
    if abs(blocks.frequency(band, vctrl)[0] - target) > 1.0 or not 0 < vctrl < blocks.vdd:
        raise ModelError(f"band {band} does not reach {channel} MHz between the rails")
    return band, vctrl


@dataclass
class Trace:
    sign: np.ndarray
    wide: np.ndarray
    error: np.ndarray
    ratio: np.ndarray
    code: np.ndarray
    gain: np.ndarray
    trim: np.ndarray
    bow: np.ndarray
    vctrl: np.ndarray
    deviation: np.ndarray     # output phase against the channel (cycles)
    cpu: float                # process time a cycle (s)


def close_loop(blocks, logic, channel, band, icode, cycles, vctrl, seed=1, offset=0.0, trim=TRIM_MID,
               restart=2):
    """The logic's golden model and the plant, cycle by cycle: rising edge with the last sign,
    the outputs held until the falling edge, and the plant's cycle. The divider restarts at
    cycle restart, once the logic's pipeline holds the channel's ratio and code."""
    import time
    plant = Plant(blocks, vctrl=vctrl, seed=seed, band=band)
    target = channel * 1e6
    columns = {name: np.zeros(cycles) for name in ("sign", "wide", "error", "ratio", "code", "gain", "trim",
                                                   "bow", "vctrl", "deviation")}
    sign = 0
    began = time.process_time()
    for cycle in range(cycles):
        logic.rise(sign)
        step_trim = int(getattr(logic, "trim", trim))
        result = plant.cycle(band, int(logic.ratio), int(logic.code), icode, 0, step_trim, offset,
                             restart=cycle == restart)
        sign = result.sign
        for name, value in (("sign", sign), ("wide", result.wide), ("error", result.error),
                            ("ratio", logic.ratio), ("code", logic.code), ("gain", logic.gain),
                            ("trim", step_trim), ("bow", getattr(logic, "bow", 0)), ("vctrl", result.vctrl),
                            ("deviation", result.phase - target * result.time)):
            columns[name][cycle] = value
        logic.fall()
    return Trace(cpu=(time.process_time() - began) / cycles, **columns)


def largest_mean_error(phase, target, last, window=96):
    """Largest error (Hz) against target of the mean frequency over window reference cycles, for
    every window that ends in the last cycles of an output phase record (cycles) sampled once a
    reference cycle."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or last < 1 or window < 1 or phase.size < last + window:
        raise ModelError(f"the last {last} windows of {window} cycles need {last + window} samples")
    phase = phase[-(last + window):]
    if not np.all(np.isfinite(phase)):
        raise ModelError("the phase record must be finite")
    return float(np.max(np.abs((phase[window:] - phase[:-window]) * (F_REF / window) - target)))


def settling_time(phase, period, target, start, window=1e-6, tolerance=1e3, hold=10e-6):
    """Time from sample start until the mean frequency over every window ending later lies within
    tolerance (Hz) of target, from the output phase (cycles) sampled every period (s). The record
    must hold that state for hold seconds after it is reached."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise ModelError("the phase record must be finite")
    span = window / period
    if abs(span - round(span)) > 1e-6 or span < 1:
        raise ModelError(f"the window must be a whole number of samples, not {span:g}")
    span = int(round(span))
    if not 0 <= start < phase.size - span:
        raise ModelError("the start leaves no whole window in the record")
    means = (phase[start + span:] - phase[start:-span]) / window - target
    outside = np.nonzero(np.abs(means) > tolerance)[0]
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    ending = settled + span
    if (phase.size - 1 - (start + ending)) * period < hold:
        raise ModelError(f"the frequency has not stayed within {tolerance:g} Hz for {hold * 1e6:g} us "
                         "by the end of the record")
    return ending * period


# ---------------------------------------------------------------------------
# The whole logic around the plant
# ---------------------------------------------------------------------------

def write_bus(address, data):
    """An APB-style write, as the register block sees it on one rising edge."""
    return (1, 1, 1, address, data)


class LogicRun:
    """The whole logic's golden model around the plant, one reference cycle a step. Band, pump
    code and preset follow the rising edge and are taken over the whole cycle."""

    def __init__(self, blocks, logic, seed=1, vctrl=None):
        self.logic = logic
        self.plant = Plant(blocks, vctrl=vctrl, seed=seed, band=int(logic.band))
        self.sign = self.wide = 0
        self.cycle = 0
        self.names = ("state", "phase", "time", "band", "icode", "preset", "sign", "wide", "error", "vctrl")
        self.record = {name: [] for name in self.names}

    def step(self, bus=None):
        logic = self.logic
        if bus:
            logic.rise(self.sign, self.wide, bus)
        else:
            logic.rise(self.sign, self.wide)
        result = self.plant.cycle(int(logic.band), int(logic.ratio), int(logic.code), int(logic.icode),
                                  int(logic.preset), int(logic.trim), restart=bool(logic.divider_restart))
        self.sign, self.wide = result.sign, result.wide
        for name, value in zip(self.names, (logic.state, result.phase, result.time, logic.band, logic.icode,
                                            logic.preset, result.sign, result.wide, result.error, result.vctrl)):
            self.record[name].append(value)
        logic.fall()
        self.cycle += 1
        return result

    def run_until(self, done, limit):
        """Steps until done(self) holds, at most limit cycles; False when the limit ran out."""
        for _ in range(limit):
            self.step()
            if done(self):
                return True
        return False
