# ---------------------------------------------------------------------------
# natiq/benches/vco.py  QVCO band, gain and quadrature bench
# ---------------------------------------------------------------------------
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from natiq import kit, measure, ngspice
from natiq.benches.bias import DIODES

CELLS = ["coil", "qvco", "lo_buffer", "div_tap"]
BANDS = list(range(16))
WINDOW = (0.35, 1.45)
MIDDLE = 0.9
KVCO_SPAN = 0.15
TABLE_STEP = 0.05

# ---------------------------------------------------------------- timing
STEP = 7e-12
# The tanks' start-up pushes charge into the varactor and tail bias, which settle within about
# 50 ns; the sweep starts after that, and the drift run shows what is left.
SETTLE = 50e-9
DRIFT_BAND = 8
DRIFT_EARLY = (45e-9, 55e-9)
DRIFT_LATE = (240e-9, 250e-9)
RAMP_RATE = 30e6
RAMP_MARGIN = 0.08
HOLD = 3e-9
KICK_END = 2e-9
SEQUENCE_TIME = 20e-9
PHASE_TIME = 3e-9

# ---------------------------------------------------------------- fixture
# vctrl and the band bits come through about 1.35 kOhm of poly each. The tap
# load stands for the first CML cell's clock input, 150 fF of coupling in
# series with about 40 fF of gates.
SOURCE_RESISTOR = "w=1 l=3"
BAND_RESISTOR = "w=1 l=3"
MIXER_LOAD = "w=10 l=10"
DIVIDER_LOAD = "w=4 l=4"

SIGNALS = ["v(xosc.ip)", "v(xosc.in)", "v(xosc.qp)", "v(xosc.qn)", "v(lo_ip)", "v(lo_qp)", "v(vctrl)",
           "i(vsense)", "i(vsupply)"]
NAMES = ["time", "ip", "in", "qp", "qn", "lo_ip", "lo_qp", "vctrl", "isense", "isupply"]

# tail reference, 100 uA or at a crossing the bias cell with its other outputs into diodes
IDEAL_REFERENCE = "ibias    vdd ib 100u"
BIAS_REFERENCE = f"""xbias    vdd 0 vdd ibpump ibcml1 ibcml2 ib bias
xdpump   ibpump ibpump 0 0 {DIODES["ib_pump"]}
xdcml1   ibcml1 ibcml1 0 0 {DIODES["ib_cml1"]}
xdcml2   ibcml2 ibcml2 0 0 {DIODES["ib_cml2"]}"""

TRAP = "method=trap xmu=0.49 reltol=2e-3"
GEAR = "method=gear maxord=2 reltol=2e-3"


def _fixture(supply, method=TRAP):
    bits = "".join(f"vband{bit} bsource{bit} 0 0\n"
                   f"xrband{bit} bsource{bit} band{bit} 0 sky130_fd_pr__res_high_po {BAND_RESISTOR}\n"
                   for bit in range(4))
    return f"""
.include "{kit.CIRCUITS / 'oscillator.spice'}"

* ---------------------------------------------------------------- supply and drives
vsupply  vdd 0 {supply}
{BIAS_REFERENCE if kit.bias_cell() else IDEAL_REFERENCE}
vcontrol vsource 0 pwl(0 {MIDDLE} 1 {MIDDLE})
xrsource vsource vsense 0 sky130_fd_pr__res_high_po {SOURCE_RESISTOR}
vsense   vsense vctrl 0
{bits}
xosc vdd 0 vctrl band3 band2 band1 band0 ib lo_ip lo_in lo_qp lo_qn tap_p tap_n oscillator

* ---------------------------------------------------------------- loads
xmixip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixin lo_in 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xdivp  tap_p 0 sky130_fd_pr__cap_mim_m3_1 {DIVIDER_LOAD}
xdivn  tap_n 0 sky130_fd_pr__cap_mim_m3_1 {DIVIDER_LOAD}

* ---------------------------------------------------------------- start-up
* From rest the I tank alone starts unbalanced. The wrong-sequence start
* drives both tanks with Q lagging I for the first cycles, then lets go.
vkick  kick 0 0
vkickf kickf 0 2.4
bkicki xosc.in xosc.ip i = v(kick)*3m*cos(6.2832e9*v(kickf)*time)*(time<{KICK_END})
bkickq xosc.qn xosc.qp i = v(kick)*3m*sin(6.2832e9*v(kickf)*time)*(time<{KICK_END})
.ic v(xosc.ip)=1.0 v(xosc.in)=0.9
.option {method}
"""


def _cells():
    return CELLS + ["bias"] if kit.bias_cell() else CELLS


def _pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def _ramp(low, high):
    """Control held at low while the oscillator settles, then swept to high."""
    end = SETTLE + (high - low) / RAMP_RATE
    return [(0, low), (SETTLE, low), (end, high), (end + HOLD, high)], end + HOLD


def _run(folder, name, runs, supply):
    """Each run is (tag, band, control points, stop time, kick frequency or 0); one ngspice process."""
    for tag, *_ in runs:
        (folder / f"{tag}.txt").unlink(missing_ok=True)
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for tag, band, points, stop, kick in runs:
        lines += [f"alter vband{bit} dc = {supply if band >> bit & 1 else 0}" for bit in range(4)]
        lines.append(f"alter @vcontrol[pwl] = [ {_pwl(points)} ]")
        lines.append(f"alter vkick dc = {1 if kick else 0}")
        lines.append(f"alter vkickf dc = {(kick or 2.4e9) / 1e9:.6g}")
        lines.append(f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}")
        lines.append(f"wrdata {tag}.txt {' '.join(SIGNALS)}")
        lines.append("destroy all")
    lines += [".endc"]

    # The varactor model's cosh can overflow in a trap step and stall the run. Gear runs about 0.4%
    # slow at 50 steps a cycle, so it serves only as a fallback, and stderr says so.
    try:
        ngspice.simulate(folder, name, _fixture(supply) + "\n".join(lines), _cells())
    except ngspice.SimulationError:
        log = (folder / f"{name}.log").read_text()
        if "Timestep too small" not in log and "out of range for cosh" not in log:
            raise
        print(f"note: {name} stalled under trap and was run again under gear", file=sys.stderr)
        ngspice.simulate(folder, name, _fixture(supply, GEAR) + "\n".join(lines), _cells())
    return {tag: _load(folder / f"{tag}.txt") for tag, *_ in runs}


def _load(path):
    if not path.exists():
        raise ngspice.SimulationError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(NAMES):
        raise ngspice.SimulationError(f"{path} holds {data.shape[1]} columns, not {len(NAMES)}")
    return {name: data[:, index] for index, name in enumerate(NAMES)}


# ---------------------------------------------------------------- measurements
def cycle_frequencies(time, value, level=0.0):
    """Centre time and frequency of every whole period between rising crossings."""
    edges = measure.crossings(time, value, level)
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} rising edges; cycle frequencies need three or more")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def cycle_means(time, value, edges):
    """Mean of value over each interval between successive edges (trapezoidal)."""
    time, value = measure._checked(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("edges must rise and lie inside the waveform")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    at_edges = np.interp(edges, time, integral)
    return np.diff(at_edges) / np.diff(edges)


def drift(time, value, early=DRIFT_EARLY, late=DRIFT_LATE):
    """Mean frequency over the late window less that over the early window, in Hz."""
    centres, frequencies = cycle_frequencies(time, value)
    means = []
    for start, stop in (early, late):
        inside = (centres >= start) & (centres <= stop)
        if np.count_nonzero(inside) < 3:
            raise measure.MeasureError(f"fewer than three cycles between {start:.3e} and {stop:.3e} s")
        means.append(np.mean(frequencies[inside]))
    return float(means[1] - means[0])


def quadrature_error_deg(lead_deg):
    """Departure of Q's lead over I from +90 degrees, wrapped to 0..180."""
    lead = np.asarray(lead_deg, dtype=float)
    if lead.size == 0 or not np.all(np.isfinite(lead)):
        raise measure.MeasureError("a quadrature error needs finite phase leads")
    return float(np.max(np.abs((lead - 90.0 + 180.0) % 360.0 - 180.0)))


def band_overlap(ranges):
    """Smallest overlap of adjacent bands, from (lowest, highest) frequency of each band in code order."""
    ranges = np.asarray(ranges, dtype=float)
    if ranges.ndim != 2 or ranges.shape[0] < 2 or ranges.shape[1] != 2 or not np.all(np.isfinite(ranges)):
        raise measure.MeasureError("an overlap needs a (low, high) pair for two bands or more")
    if np.any(ranges[:, 1] <= ranges[:, 0]):
        raise measure.MeasureError("a band's highest frequency must lie above its lowest")
    return float(np.min(ranges[:-1, 1] - ranges[1:, 0]))


def kvco(control, frequency, centre=MIDDLE, span=KVCO_SPAN):
    """Slope of frequency over control voltage within span of centre."""
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if control.shape != frequency.shape:
        raise measure.MeasureError("control and frequency must match")
    near = np.abs(control - centre) <= span
    if np.count_nonzero(near) < 3 or np.ptp(control[near]) < span:
        raise measure.MeasureError(f"too few points within {span} V of {centre} V for a Kvco")
    return measure.slope(control[near], frequency[near])


# ---------------------------------------------------------------- analysis
def _quadrature(wave, start, stop, supply, outputs=True):
    """Q's lead over I in degrees, on the tanks and on the LO outputs, between start and stop."""
    time = wave["time"]
    keep = (time >= start) & (time <= stop)
    tank_i = (wave["ip"] - wave["in"])[keep]
    tank_q = (wave["qp"] - wave["qn"])[keep]
    cycles = max(1, int(measure.crossings(time[keep], tank_i, 0).size) - 2)
    tank = measure.phase_lead_deg(time[keep], tank_q, tank_i, 0, cycles=cycles)
    if not outputs:
        return tank, None
    buffered = measure.phase_lead_deg(time[keep], wave["lo_qp"][keep], wave["lo_ip"][keep], supply / 2,
                                      cycles=cycles)
    return tank, buffered


def _sweep(wave):
    """Per-cycle control voltage, frequency and control current over the ramp."""
    time = wave["time"]
    centres, frequencies = cycle_frequencies(time, wave["ip"] - wave["in"])
    edges = measure.crossings(time, wave["ip"] - wave["in"], 0)
    control = cycle_means(time, wave["vctrl"], edges)
    current = cycle_means(time, wave["isense"], edges)
    supply = cycle_means(time, wave["isupply"], edges)
    keep = centres > SETTLE
    return centres[keep], control[keep], frequencies[keep], current[keep], -supply[keep]


def _fit(control, frequency):
    return np.polynomial.Polynomial.fit(control, frequency, 5)


def _band_result(wave, voltages, supply):
    _, control, frequency, current, drawn = _sweep(wave)
    low, high = min(voltages), max(voltages)
    if control.min() > low + 0.005 or control.max() < high - 0.005:
        raise measure.MeasureError(f"the ramp reached {control.min():.3f} to {control.max():.3f} V, "
                                   f"not {low} to {high} V")
    curve = _fit(control, frequency)
    grid = curve(np.linspace(low, high, 111))

    # charge into vctrl over the ramp, less its ends
    middle = (control >= low + 0.05) & (control <= high - 0.05)
    charge = np.sum(current[middle] / frequency[middle])
    capacitance = charge / (control[middle][-1] - control[middle][0])

    near = np.abs(control - MIDDLE) <= KVCO_SPAN
    return {
        "table": {voltage: float(curve(voltage)) for voltage in voltages},
        "curve": curve,
        "range": (float(grid.min()), float(grid.max())),
        "kvco": kvco(control, frequency),
        "capacitance": float(capacitance),
        "power": float(np.mean(drawn[near])) * supply,
    }


def _parallel(folder, name, runs, supply, processes):
    """Splits the runs over a few ngspice processes, each in its own folder so that none reads
    a header or netlist while another writes it."""
    groups = [runs[index::processes] for index in range(processes) if runs[index::processes]]
    if len(groups) == 1:
        return _run(folder, name, groups[0], supply)

    def one(index):
        part = folder / f"{name}_{index}"
        part.mkdir(exist_ok=True)
        return _run(part, name, groups[index], supply)

    waves = {}
    with ThreadPoolExecutor(len(groups)) as pool:
        for part in pool.map(one, range(len(groups))):
            waves.update(part)
    return waves


def _characterise(folder, bands, voltages, name, processes=1):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    voltages = sorted(set(float(voltage) for voltage in voltages) | {MIDDLE - KVCO_SPAN, MIDDLE + KVCO_SPAN})
    supply = kit.vdd()
    points, stop = _ramp(min(voltages) - RAMP_MARGIN, max(voltages) + RAMP_MARGIN)
    runs = [(f"{name}_band_{band:02d}", band, points, stop, 0) for band in bands]
    waves = _parallel(folder, name, runs, supply, processes)
    results = {}
    for band in bands:
        wave = waves[f"{name}_band_{band:02d}"]
        results[band] = _band_result(wave, voltages, supply)
        results[band]["quadrature"] = _quadrature(wave, stop - PHASE_TIME, stop, supply)
    return results


def characterise(folder, bands, voltages, name="characterise"):
    """Frequency table in Hz, Kvco at mid-window in Hz/V and the vctrl capacitance in F, measured here.
    results holds each band's fitted curve f(vctrl) as well."""
    results = _characterise(folder, bands, voltages, name, processes=min(4, len(bands)))
    return {
        "frequency": {band: {voltage: results[band]["table"][voltage] for voltage in map(float, voltages)}
                      for band in bands},
        "kvco": {band: results[band]["kvco"] for band in bands},
        "capacitance": max(results[band]["capacitance"] for band in bands),
        "results": results,
    }


def largest_kvco(folder):
    """The largest Kvco over the bands in Hz/V. Kvco rises with the band, as f cubed at a fixed
    varactor slope, so three bands are run and the rest only if that order fails."""
    probe = [BANDS[-1], BANDS[-5], BANDS[-9]]
    results = _characterise(folder, probe, [MIDDLE], "largest_kvco")
    gains = [results[band]["kvco"] for band in probe]
    if gains[0] >= gains[1] >= gains[2]:
        return gains[0]
    rest = [band for band in BANDS if band not in probe]
    more = _characterise(folder, rest, [MIDDLE], "largest_kvco_rest")
    return max(gains + [more[band]["kvco"] for band in rest])


def top_band_kvco(folder):
    """Kvco of the top band in Hz/V. largest_kvco's three-band probe finds it the largest at every
    corner, and mismatch moves it by far less than the 20 MHz between bands, so a mismatch sample
    of the detector-pump bench runs this band alone."""
    return _characterise(folder, [BANDS[-1]], [MIDDLE], "top_kvco")[BANDS[-1]]["kvco"]


def _startups(folder, results, supply):
    """The top and bottom bands at both ends of the window, from rest and from the wrong sequence."""
    runs = []
    for band in (BANDS[0], BANDS[-1]):
        for voltage in WINDOW:
            points = [(0, voltage), (1, voltage)]
            kick = float(results[band]["curve"](voltage))
            runs.append((f"start_wrong_{band:02d}_{voltage:.2f}", band, points, SEQUENCE_TIME, kick))
            runs.append((f"start_rest_{band:02d}_{voltage:.2f}", band, points, SEQUENCE_TIME, 0))
    waves = _parallel(folder, "startup", runs, supply, 2)

    # a wrong-sequence start that never had Q lagging would prove nothing
    for tag, wave in waves.items():
        if tag.startswith("start_wrong"):
            forced, _ = _quadrature(wave, KICK_END / 4, KICK_END, supply, outputs=False)
            if forced > 0:
                raise measure.MeasureError(f"{tag}: the forced start left Q leading by {forced:.0f} degrees")
    return {tag: _quadrature(wave, SEQUENCE_TIME - PHASE_TIME, SEQUENCE_TIME, supply) for tag, wave in waves.items()}


def _drift_run(folder, supply):
    """One band held at mid-window from rest for the whole drift window."""
    points = [(0, MIDDLE), (1, MIDDLE)]
    waves = _run(folder, "drift", [("drift", DRIFT_BAND, points, DRIFT_LATE[1] + 1e-9, 0)], supply)
    wave = waves["drift"]
    return drift(wave["time"], wave["ip"] - wave["in"])


def _write_table(path, results):
    grid = np.round(np.arange(WINDOW[0], WINDOW[1] + TABLE_STEP / 2, TABLE_STEP), 3)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_mhz", "kvco_mhz_per_v"])
        for band, result in sorted(results.items()):
            for voltage in grid:
                writer.writerow([band, f"{voltage:.2f}", f"{result['curve'](voltage) / 1e6:.2f}",
                                 f"{result['kvco'] / 1e6:.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.vco")
    parser.add_argument("--crossing", choices=sorted(kit.CROSSINGS),
                        help="a crossing beyond the specification's corners, run outside CI")
    parser.add_argument("--ideal-references", action="store_true",
                        help="at a crossing, 100 uA for the tail reference as in CI instead of the bias cell")
    arguments = parser.parse_args(argv)
    if arguments.crossing:
        kit.use_crossing(arguments.crossing, bias_references=not arguments.ideal_references)

    folder = ngspice.run_folder("vco" if not arguments.ideal_references else "vco_ideal_references")
    supply = kit.vdd()

    # A mismatch sample is judged on quadrature alone, so it runs the end bands and their start-ups.
    if os.environ.get("SIGNOFF_SEED"):
        results = _characterise(folder, [BANDS[0], BANDS[-1]], WINDOW, "bands", processes=2)
        startups = _startups(folder, results, supply)
        leads = [lead for result in results.values() for lead in result["quadrature"]]
        leads += [lead for pair in startups.values() for lead in pair]
        ngspice.emit("iq_error_deg", quadrature_error_deg(leads), "deg, end bands and start-ups")
        return

    results = _characterise(folder, BANDS, WINDOW, "bands", processes=4)
    _write_table(folder / "vco_table.csv", results)
    ranges = [results[band]["range"] for band in BANDS]
    ngspice.emit("fmin_mhz", min(low for low, _ in ranges) / 1e6, "MHz")
    ngspice.emit("fmax_mhz", max(high for _, high in ranges) / 1e6, "MHz")
    ngspice.emit("overlap_mhz", band_overlap(ranges) / 1e6, "MHz")
    for band in BANDS:
        ngspice.emit(f"kvco_b{band:02d}_mhz_per_v", results[band]["kvco"] / 1e6, "MHz/V")
    ngspice.emit("cvctrl_pf", max(result["capacitance"] for result in results.values()) * 1e12, "pF")
    ngspice.emit("power_mw", results[BANDS[len(BANDS) // 2]]["power"] * 1e3, "mW")

    settling = _drift_run(folder, supply)
    ngspice.emit("drift_mhz", settling / 1e6, f"MHz, band {DRIFT_BAND} at {MIDDLE} V, 250 ns against 50 ns")

    # The start-ups run last, so that a start that fails at a crossing leaves the figures above.
    startups = _startups(folder, results, supply)
    leads = [lead for result in results.values() for lead in result["quadrature"]]
    leads += [lead for pair in startups.values() for lead in pair]
    with open(folder / "vco_startups.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "tank_lead_deg", "output_lead_deg"])
        for band, result in sorted(results.items()):
            writer.writerow([f"ramp_{band:02d}", *(f"{lead:.3f}" for lead in result["quadrature"])])
        for tag, pair in startups.items():
            writer.writerow([tag, *(f"{lead:.3f}" for lead in pair)])
    ngspice.emit("iq_error_deg", quadrature_error_deg(leads), "deg")


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    main()
