# ---------------------------------------------------------------------------
# natiq/loop.py  linear loop analysis and filter design
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

F_REF = 96e6
PUMP_STEP = 12.5e-6
PUMP_CODES = (1, 31)
TARGET_BANDWIDTH = 1.0e6
NATURAL = 2 * math.pi * 0.43e6
RATIO_B = 30
RATIO_P3 = 60
C3_TOTAL = 2.0e-12


class LoopError(ValueError):
    pass


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


# ---------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Filter:
    """C1 shunt at in, R1 into C2, R2 into C3 at out; C3 includes the varactor load."""
    r1: float
    r2: float
    c1: float
    c2: float
    c3: float

    def __post_init__(self):
        for name in ("r1", "r2", "c1", "c2", "c3"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))

    def impedance(self, s):
        s = np.asarray(s, dtype=complex)
        admittance = (s * self.c1
                      + 1 / (self.r1 + 1 / (s * self.c2))
                      + 1 / (self.r2 + 1 / (s * self.c3)))
        return 1 / admittance

    def transfer(self, s):
        s = np.asarray(s, dtype=complex)
        return 1 / (1 + s * self.r2 * self.c3)

    def scaled(self, resistance=1.0, capacitance=1.0):
        return replace(self, r1=self.r1 * resistance, r2=self.r2 * resistance,
                       c1=self.c1 * capacitance, c2=self.c2 * capacitance, c3=self.c3 * capacitance)

    def loaded(self, capacitance):
        return replace(self, c3=self.c3 + capacitance)


# ---------------------------------------------------------------------------
# Filter design
# ---------------------------------------------------------------------------

def damping_for(b):
    # Puts the crossover at the phase peak, sqrt(1 + b) above the zero. For the
    # original's b = 12 this gives 0.99, close to the 1 behind its Table 2.1.
    return (1 + b) ** 0.75 / (2 * math.sqrt(b))


def design(icp, kvco, n, natural=NATURAL, b=RATIO_B, p3=RATIO_P3, c3=C3_TOTAL, rho=None):
    """Equations 2.5 to 2.8 of "A Fully Integrated I/Q Integer-N Frequency Synthesizer for
    Bluetooth" (section 2.6); kvco in Hz/V and natural in rad/s."""
    icp, kvco, n = _positive("icp", icp), _positive("kvco", kvco), _positive("n", n)
    natural, b, p3, c3 = (_positive("natural", natural), _positive("b", b),
                          _positive("p3", p3), _positive("c3", c3))
    rho = damping_for(b) if rho is None else _positive("rho", rho)

    c2 = kvco * icp / (natural ** 2 * n)
    c1 = c2 / b
    # Equation 2.6 survives only garbled. It is read as R1 = 2 rho sqrt(N / (Kvco Icp C2)),
    # which is 2 rho / (w C2) and gives the calculated column of Table 2.1.
    r1 = 2 * rho * math.sqrt(n / (kvco * icp * c2))
    r2 = r1 * c2 / (p3 * c3)
    return Filter(r1=r1, r2=r2, c1=c1, c2=c2, c3=c3)


# ---------------------------------------------------------------------------
# Open and closed loop
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    filter: Filter
    icp: float
    kvco: float
    n: float

    def __post_init__(self):
        if not isinstance(self.filter, Filter):
            raise LoopError("filter must be a loop.Filter")
        for name in ("icp", "kvco", "n"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))

    def gain(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        detector = self.icp / (2 * np.pi)
        oscillator = 2 * np.pi * self.kvco
        return detector * self.filter.impedance(s) * self.filter.transfer(s) * oscillator / (self.n * s)

    def bandwidth(self):
        def excess(log_f):
            return math.log(abs(self.gain(10.0 ** log_f)))

        return 10.0 ** brentq(excess, 0.0, 12.0, xtol=1e-12)

    def phase_margin(self):
        return 180.0 + math.degrees(np.angle(self.gain(self.bandwidth())))

    def closed_loop(self, frequency):
        gain = self.gain(frequency)
        return np.abs(gain / (1 + gain))


def gain_for_bandwidth(filter, bandwidth=TARGET_BANDWIDTH):
    """Icp Kvco / N (A Hz/V) that puts the unity-gain frequency at bandwidth."""
    bandwidth = _positive("bandwidth", bandwidth)
    s = 2j * math.pi * bandwidth
    return 2 * math.pi * bandwidth / abs(complex(filter.impedance(s) * filter.transfer(s)))


def pump_code(kvco, n, filter, bandwidth=TARGET_BANDWIDTH, step=PUMP_STEP, codes=PUMP_CODES):
    kvco, n, step = _positive("kvco", kvco), _positive("n", n), _positive("step", step)
    ideal = gain_for_bandwidth(filter, bandwidth) * n / (kvco * step)
    return int(min(max(round(ideal), codes[0]), codes[1]))


# ---------------------------------------------------------------------------
# Calibration counts
# ---------------------------------------------------------------------------

COUNT_RATIO = 21
COUNT_TIME = 20e-6
DESIGN_PRODUCT = 80e6 * 200e-6
NOMINAL_VDD = 1.8


def beat_count(frequency, count_time=COUNT_TIME, phase=0.0, ratio=COUNT_RATIO, f_ref=F_REF):
    """Beats between the reference and the VCO over ratio in one count; phase (0 to 1) is where
    the first beat falls in the count window."""
    beat = _positive("frequency", frequency) / ratio - f_ref
    if beat <= 0 or beat >= f_ref / 2:
        raise LoopError(f"{frequency / 1e6:.1f} MHz folds in a count against {ratio}")
    if not 0 <= phase < 1:
        raise LoopError(f"the count phase must lie in [0, 1), not {phase!r}")
    return math.floor(beat * count_time + phase)


def counted_frequency(count, count_time=COUNT_TIME, ratio=COUNT_RATIO, f_ref=F_REF):
    return ratio * (f_ref + count / count_time)


def cal_pump_code(low, high, vdd=NOMINAL_VDD, step=PUMP_STEP, codes=PUMP_CODES):
    """The pump code from two counted frequencies at 1/3 and 2/3 of the supply. The logic knows
    no supply, so it divides by a third of the nominal one."""
    kvco = (high - low) / (vdd / 3)
    if not math.isfinite(kvco) or kvco <= 0:
        raise LoopError(f"the counts give no positive Kvco ({low / 1e6:.3f} and {high / 1e6:.3f} MHz)")
    return int(min(max(round(DESIGN_PRODUCT / (kvco * step)), codes[0]), codes[1])), kvco


# ---------------------------------------------------------------------------
# Channel sweep
# ---------------------------------------------------------------------------

@dataclass
class Sweep:
    channels: np.ndarray
    bands: np.ndarray
    codes: np.ndarray
    vctrl: np.ndarray
    kvco: np.ndarray
    bandwidth: np.ndarray
    phase_margin: np.ndarray

    @property
    def bandwidth_low(self):
        return float(self.bandwidth.min())

    @property
    def bandwidth_high(self):
        return float(self.bandwidth.max())

    @property
    def phase_margin_min(self):
        return float(self.phase_margin.min())


def _current_table(pump_current):
    if callable(pump_current):
        return pump_current
    table = np.asarray(pump_current, dtype=float)
    if table.ndim != 1 or table.size <= PUMP_CODES[1] or not np.all(np.isfinite(table)):
        raise LoopError(f"the pump table needs a finite current for every code 0 to {PUMP_CODES[1]}")
    return lambda code: float(table[code])


def sweep(frequency, kvco, filter, pump_current, channels=range(2390, 2496), f_ref=F_REF,
          vdd=1.8, code_offset=0, bandwidth=TARGET_BANDWIDTH, nominal_filter=None, codes=None):
    """Bandwidth and phase margin over channels (MHz).

    frequency(band, vctrl) gives the VCO frequency in Hz and kvco[band] the measured gain
    in Hz/V that the logic uses for the band's pump code, unless codes gives the code of
    every band. pump_current is a table by code or a function of the code. code_offset
    forces every pump code up or down.
    """
    # The logic's code table is built for the nominal filter, never the one at the corner
    nominal_filter = filter if nominal_filter is None else nominal_filter
    channels = np.asarray(list(channels), dtype=float)
    measured = np.asarray(kvco, dtype=float)
    if channels.size == 0 or measured.ndim != 1 or measured.size == 0:
        raise LoopError("a sweep needs channels and a measured Kvco for every band")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise LoopError("every measured Kvco must be positive")
    current = _current_table(pump_current)

    # Band table at mid-rail
    mid_rail = vdd / 2
    centres = np.array([frequency(band, mid_rail) for band in range(measured.size)], dtype=float)
    if codes is None:
        codes_by_band = [pump_code(measured[band], centres[band] / f_ref, nominal_filter, bandwidth)
                         for band in range(measured.size)]
    else:
        codes_by_band = [int(code) for code in codes]
        if len(codes_by_band) != measured.size or min(codes_by_band) < 0 or max(codes_by_band) > PUMP_CODES[1]:
            raise LoopError(f"a pump code from 0 to {PUMP_CODES[1]} is needed for each of {measured.size} bands")

    count = channels.size
    result = Sweep(channels=channels, bands=np.zeros(count, dtype=int), codes=np.zeros(count, dtype=int),
                   vctrl=np.zeros(count), kvco=np.zeros(count), bandwidth=np.zeros(count),
                   phase_margin=np.zeros(count))

    for i, channel in enumerate(channels):
        target = channel * 1e6
        band = int(np.argmin(np.abs(centres - target)))

        # Settled control voltage and local gain
        def offset(v):
            return frequency(band, v) - target

        if offset(0.0) * offset(vdd) > 0:
            raise LoopError(f"band {band} does not reach {channel:g} MHz between 0 and {vdd} V")
        vctrl = brentq(offset, 0.0, vdd, xtol=1e-9)
        delta = 0.01
        local = (frequency(band, vctrl + delta) - frequency(band, vctrl - delta)) / (2 * delta)

        code = int(np.clip(codes_by_band[band] + code_offset, 0, PUMP_CODES[1]))
        loop = Loop(filter, current(code), local, target / f_ref)

        result.bands[i] = band
        result.codes[i] = code
        result.vctrl[i] = vctrl
        result.kvco[i] = local
        result.bandwidth[i] = loop.bandwidth()
        result.phase_margin[i] = loop.phase_margin()
    return result
