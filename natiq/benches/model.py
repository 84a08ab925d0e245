# ---------------------------------------------------------------------------
# natiq/benches/model.py  block characterisation and the loop model
# ---------------------------------------------------------------------------
import argparse
import copy
import csv
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import least_squares

from natiq import dtc_measure, edge_model, kit, logic_model, loop, measure, ngspice
from natiq import pump_measure as pm

BANDS = list(range(16))
PUMP_CODES = [1, 8, 16, 24, 31]
FILTER_NOMINAL = loop.Filter(r1=10.4e3, r2=7.4e3, c1=2.9e-12, c2=86e-12, c3=0.5e-12)

# ---------------------------------------------------------------- detector runs
ALIGNED_CYCLES = 5
WINDOW_LEADS = np.round(np.arange(0.3e-9, 2.05e-9, 0.1e-9), 12)
PRESET_TEST_CURRENT = 10e-6


# ---------------------------------------------------------------- filter at the corner
def filter_response(folder):
    """Transimpedance from the pump node to vctrl of the filter cell, by AC analysis."""
    body = """
vsupply vdd 0 {vdd}
xfilter vdd 0 in out 0 0 loop_filter
iinject 0 in dc 0 ac 1
.ac dec 20 1e3 1e9
.control
run
wrdata filter_ac.txt v(out)
.endc
"""
    ngspice.simulate(folder, "filter_ac", body, ["loop_filter"])
    data = np.loadtxt(folder / "filter_ac.txt", ndmin=2)
    if data.shape[1] != 3:
        raise ngspice.SimulationError("filter_ac.txt has the wrong columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def fitted_filter(frequency, response, lowest=0.0):
    """Nominal values scaled by one resistor and one capacitor factor, fitted to the cell's response
    from lowest (Hz) up."""
    keep = np.asarray(frequency) >= lowest
    frequency, response = np.asarray(frequency)[keep], np.asarray(response)[keep]
    s = 2j * np.pi * frequency

    def error(factors):
        model = FILTER_NOMINAL.scaled(factors[0], factors[1])
        ratio = model.impedance(s) * model.transfer(s) / response
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    fit = least_squares(error, [1.0, 1.0], bounds=([0.5, 0.5], [2.0, 2.0]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.1:
        raise ngspice.SimulationError(f"the filter cell does not fit its nominal form (worst {np.max(np.abs(fit.fun)):.3f})")
    return FILTER_NOMINAL.scaled(*fit.x), fit.x


# ---------------------------------------------------------------- pump current by code
def pump_currents(folder):
    """Mean of up and down currents at mid-rail by code, and at PUMP_CODES alone."""
    up, down = pump_table(folder)
    mean = (up + down) / 2
    return mean, mean[PUMP_CODES]


def pump_table(folder):
    """Up and down currents at mid-rail for every code, by DC runs of bias and pump. Code 0 turns
    every source off and counts as no current."""
    codes = list(range(1, 32))
    body = f"""
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en ib_pump ib1 ib2 ib3 bias
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
{"".join(f"vcode{bit} icode{bit} 0 0{chr(10)}" for bit in range(5))}
xpump vdd 0 ib_pump up upb dn dnb icode4 icode3 icode2 icode1 icode0 out pump
vout out 0 {{vdd/2}}
.control
{chr(10).join(_pump_steps(codes))}
.endc
"""
    text = ngspice.simulate(folder, "pump_dc", body, ["bias", "pump"])
    values = ngspice.measures(text)
    try:
        up = np.array([values[f"up{code}"] for code in codes])
        down = np.array([-values[f"dn{code}"] for code in codes])
    except KeyError as error:
        raise ngspice.SimulationError(f"pump_dc printed no current for {error}") from error
    if np.any(up <= 0) or np.any(down <= 0):
        raise ngspice.SimulationError(f"the pump gives no current in one direction: up {up}, down {down}")
    return np.concatenate([[0.0], up]), np.concatenate([[0.0], down])


def _pump_steps(codes):
    supply = kit.vdd()
    for code in codes:
        for bit in range(5):
            yield f"alter vcode{bit} dc = {supply if code >> bit & 1 else 0}"
        yield f"alter vup dc = {supply}"
        yield "alter vupb dc = 0"
        yield "op"
        yield f"let up{code} = i(vout)"
        yield f"print up{code}"
        yield "alter vup dc = 0"
        yield f"alter vupb dc = {supply}"
        yield f"alter vdn dc = {supply}"
        yield "alter vdnb dc = 0"
        yield "op"
        yield f"let dn{code} = i(vout)"
        yield f"print dn{code}"
        yield "alter vdn dc = 0"
        yield f"alter vdnb dc = {supply}"


# ---------------------------------------------------------------- detector at the corner
def detector_figures(folder, up, down):
    """Reset pulse, net charge at aligned edges beyond the current mismatch, and the phase lead that
    sets the window flop on either side, from one run of bias, detector, pump and filter at code 16."""
    from natiq.benches import pump
    supply = kit.vdd()
    leads = list(WINDOW_LEADS) + [-lead for lead in WINDOW_LEADS]
    # the transfer's small offsets come straight after the aligned cycles, before the window's
    # leads of up to 2 ns move the filter
    transfer = list(np.repeat(pump.TRANSFER_OFFSETS, pump.TRANSFER_SEGMENT))
    wave = pump._transient(folder, "detector", [0.0] * ALIGNED_CYCLES + transfer + leads)
    reference, divider = pump._edges(wave, supply)
    offsets, transferred = pump.transfer_points(wave, supply, first=ALIGNED_CYCLES)
    keep = np.r_[0:ALIGNED_CYCLES, ALIGNED_CYCLES + len(transfer):reference.size]
    reference, divider = reference[keep], divider[keep]

    reset = pump.reset_pulse(wave, reference, supply)
    charges = pm.cycle_charges(wave["time"], wave["current"], reference[:ALIGNED_CYCLES], pump.PERIOD)
    aligned = float(np.mean(charges[pump.SKIP:]))
    code = pump.NOMINAL_CODE
    extra = aligned - (up[code] - down[code]) * reset

    # wide is taken half a period after each reference edge, once the reset has clocked it
    wide = dtc_measure.levels(wave["time"], wave["wide"], reference[ALIGNED_CYCLES:] + pump.PERIOD / 2, supply)
    lead = divider[ALIGNED_CYCLES:] - reference[ALIGNED_CYCLES:]
    reference_first = lead > 0
    window = []
    for side in (reference_first, ~reference_first):
        middle, _ = dtc_measure.threshold(np.abs(lead[side]), wide[side])
        window.append(middle)
    excess = pm.excess_times(offsets, transferred, up[code], down[code])
    return {"reset": reset, "aligned_charge": extra, "window": tuple(window), "net_charge": aligned,
            "excess": tuple(values.tolist() for values in excess)}


# ---------------------------------------------------------------- DTC at the corner
def trim_bits():
    """Width of the flop trim in the DTC schematic."""
    text = (kit.CIRCUITS / "dtc.spice").read_text()
    found = re.search(r"^\.subckt\s+dtc\s+(.*)$", text, re.M)
    if not found:
        raise ngspice.SimulationError("circuits/dtc.spice holds no dtc subcircuit")
    bits = [word for word in found[1].split() if re.fullmatch(r"trim\d+", word)]
    if not bits:
        raise ngspice.SimulationError("the dtc subcircuit has no trim port")
    return len(bits)


def dtc_figures(folder):
    """Delay by code from the reference edge, the flop threshold at mid trim over the curve's
    divider edges, and its step a trim code, from the DTC bench's code runs."""
    from natiq.benches import dtc
    runs = dtc.codes_run(folder)
    delays, glitches, _ = dtc.curve_figures(runs)
    if glitches:
        raise measure.MeasureError(f"the DTC made {glitches} extra output edges")
    middle = 2 ** (trim_bits() - 1)
    step = dtc.trim_step(runs)
    if step <= 0:
        raise measure.MeasureError("a higher trim does not delay the flop's reference side")
    return np.asarray(delays, dtype=float), dtc.flop_threshold(runs, middle), step


def dtc_jitter(folder):
    """Rms jitter of the DTC output edge, estimated from .noise."""
    try:
        from natiq.benches.jitter import dtc_edge_jitter
    except ImportError as error:
        raise ngspice.SimulationError(f"no DTC edge noise estimate is available: {error}") from error
    (Path(folder) / "jitter").mkdir(parents=True, exist_ok=True)
    value = float(dtc_edge_jitter(Path(folder) / "jitter"))
    if not np.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"the DTC edge jitter estimate is {value!r}")
    return value


# ---------------------------------------------------------------- filter preset
def preset_figures(folder):
    """Level of each preset at vctrl, and the tap conductances at in and out, by DC runs of the
    filter cell. The taps come from the 2 x 2 impedance seen at in and out with preset 2 on."""
    supply = kit.vdd()
    lines = []
    for preset in edge_model.PRESETS:
        lines += [f"alter vp1 dc = {supply if preset >> 1 & 1 else 0}",
                  f"alter vp0 dc = {supply if preset & 1 else 0}", "op",
                  f"let level{preset} = v(out)", f"print level{preset}"]
    for name, source in (("rest", None), ("fromin", "iin"), ("fromout", "iout")):
        if source:
            lines.append(f"alter {source} dc = {PRESET_TEST_CURRENT}")
        lines += ["op", f"let {name}_in = v(in)", f"let {name}_out = v(out)",
                  f"print {name}_in", f"print {name}_out"]
        if source:
            lines.append(f"alter {source} dc = 0")
    body = f"""
vsupply vdd 0 {{vdd}}
vp1 p1 0 0
vp0 p0 0 0
iin 0 in dc 0
iout 0 out dc 0
xfilter vdd 0 in out p1 p0 loop_filter
.control
{chr(10).join(lines)}
.endc
"""
    values = ngspice.measures(ngspice.simulate(folder, "preset_dc", body, ["loop_filter"]))
    try:
        levels = tuple(values[f"level{preset}"] for preset in edge_model.PRESETS)
        impedance = np.array([[values["fromin_in"] - values["rest_in"], values["fromout_in"] - values["rest_in"]],
                              [values["fromin_out"] - values["rest_out"], values["fromout_out"] - values["rest_out"]]])
    except KeyError as error:
        raise ngspice.SimulationError(f"preset_dc printed no {error}") from error
    admittance = np.linalg.inv(impedance / PRESET_TEST_CURRENT)
    between = -0.5 * (admittance[0, 1] + admittance[1, 0])
    taps = (admittance[0, 0] - between, admittance[1, 1] - between)
    if not all(np.isfinite(taps)) or min(taps) <= 0:
        raise measure.MeasureError(f"the preset taps do not conduct: {taps}")
    return levels, taps


# ---------------------------------------------------------------- flop threshold with mismatch
FLOP_SWEEP = np.round(np.arange(-24e-12, 24.5e-12, 2e-12), 15)


def flop_threshold(folder):
    """Flop threshold at the schematic's mid trim and code 0, from a short sweep of divider edges."""
    from natiq.benches import dtc
    middle = 2 ** (trim_bits() - 1)
    fall_offset, guide = dtc.timing(folder)
    first = np.polyval(guide, 0)
    schedule = dtc.Schedule()
    for _ in range(dtc.SETTLE):
        schedule.add(0, middle)
    for offset in FLOP_SWEEP:
        schedule.add(0, middle, div_time=first + offset, part="sweep")
    schedule.add(0, middle)
    wave = dtc._simulate(folder, "flop_sweep", schedule, fall_offset)
    return dtc.flop_threshold([(wave, schedule)], middle)


def flop_mismatch(folder, seeds):
    """Flop threshold without mismatch and with each seed, at the present corner. Each seed's run
    takes its own header, with the kit's mismatch section and the seed."""
    import os
    if os.environ.get("SIGNOFF_HEADER"):
        raise ngspice.SimulationError("the mismatch runs write their own headers; unset SIGNOFF_HEADER")
    folder = Path(folder)
    (folder / "nominal").mkdir(parents=True, exist_ok=True)
    nominal = flop_threshold(folder / "nominal")
    thresholds = []
    try:
        for seed in seeds:
            run = folder / f"seed_{seed}"
            run.mkdir(parents=True, exist_ok=True)
            header = run / "seed_header.spice"
            header.write_text(kit.header_text(kit.corner(), seed))
            os.environ["SIGNOFF_HEADER"] = str(header)
            thresholds.append(flop_threshold(run))
    finally:
        os.environ.pop("SIGNOFF_HEADER", None)
    return nominal, thresholds


# ---------------------------------------------------------------- every block at the corner
def tuning_table(oscillator):
    """Each band's fitted curve as powers of (vctrl - TUNING_CENTRE), and the span of its fit."""
    from natiq.benches import vco
    shift = Polynomial([edge_model.TUNING_CENTRE, 1.0])
    tuning = [Polynomial(oscillator["results"][band]["curve"].convert().coef)(shift).coef.tolist()
              for band in BANDS]
    low, high = vco.WINDOW
    return tuning, (low - vco.RAMP_MARGIN, high + vco.RAMP_MARGIN)


def block_runs(pool, folder):
    """The block runs of the present corner, started side by side in pool, each in a folder of its own."""
    from natiq.benches import vco
    folder = Path(folder)
    supply = kit.vdd()

    def place(name):
        path = folder / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    def detector(path):
        up, down = pump_table(path)
        return up, down, detector_figures(path, up, down)

    return {
        "oscillator": pool.submit(vco.characterise, folder, BANDS, [vco.WINDOW[0], supply / 2, vco.WINDOW[1]], "bands"),
        "filter": pool.submit(filter_response, place("filter")),
        "detector": pool.submit(detector, place("detector")),
        "dtc": pool.submit(dtc_figures, folder),
        "preset": pool.submit(preset_figures, place("preset")),
    }


def blocks_of(runs, edge_jitter=None):
    """The Blocks table from the block runs; edge_jitter None leaves the DTC's edge jitter out."""
    oscillator = runs["oscillator"].result()
    tuning, span = tuning_table(oscillator)
    corner_filter, factors = fitted_filter(*runs["filter"].result())
    varactor = oscillator["capacitance"]
    up, down, detector = runs["detector"].result()
    delays, flop_offset, trim_step = runs["dtc"].result()
    levels, taps = runs["preset"].result()

    blocks = edge_model.Blocks(
        corner=kit.corner_name(), vdd=kit.vdd(), tuning=tuning, tuning_span=span,
        kvco=[oscillator["kvco"][band] for band in BANDS], filter=corner_filter.loaded(varactor),
        varactor=varactor, pump_up=up.tolist(), pump_down=down.tolist(),
        aligned_charge=detector["aligned_charge"], reset=detector["reset"], window=detector["window"],
        dtc_curve=delays.tolist(), flop_offset=flop_offset, trim_step=trim_step, preset_levels=levels,
        preset_conductance=taps, dtc_jitter=edge_jitter or 0.0, pump_excess=detector["excess"],
        source=f"schematic benches at {kit.corner_name()}" + ("" if edge_jitter else ", without the DTC edge jitter"))
    extra = {"resistor_factor": factors[0], "capacitor_factor": factors[1], "net_charge": detector["net_charge"],
             "oscillator": oscillator}
    return blocks, extra


def corner_blocks(folder, jitter=True):
    """The Blocks table of the present corner, from the block benches."""
    with ThreadPoolExecutor(6) as pool:
        runs = block_runs(pool, folder)
        edge_jitter = pool.submit(dtc_jitter, folder) if jitter else None
        return blocks_of(runs, edge_jitter.result() if jitter else None)


def write_blocks(path, blocks, command, dtc_source="schematic"):
    data = {"generator": f"{command} (schematic benches with the {dtc_source} DTC at the {blocks.corner} corner)"}
    data.update(blocks.to_dict())
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# ---------------------------------------------------------------- pump codes from CAL
def logic_pump_code(low, high):
    """The pump code that the logic's calibration takes for two beat counts, divided out by
    the golden model's code sequence."""
    calibration = logic_model.Calibration()
    calibration.entry_low, calibration.entry_high = low, high
    calibration.rise(False, False, 0)
    calibration.begin_code()
    while calibration.phase == calibration.CODE:
        calibration.rise(False, False, 0)
    return calibration.icode[0]


def cal_codes(blocks, bias=0, seed=1):
    """The pump code of every band from 20 us beat counts at presets 1 and 3. bias 0 takes a
    seeded random count phase, +1 and -1 the phases that read Kvco one beat high or low."""
    random = np.random.default_rng(seed)
    low, high = blocks.preset_levels[0], blocks.preset_levels[2]
    codes = []
    for band in BANDS:
        counts = []
        for level, lean in ((low, -bias), (high, bias)):
            frequency = blocks.frequency(band, level)[0]
            beats = (frequency / loop.COUNT_RATIO - loop.F_REF) * loop.COUNT_TIME
            if lean > 0:
                phase = (1.0 - beats % 1.0) % 1.0
            elif lean < 0:
                phase = 0.0
            else:
                phase = float(random.uniform())
            counts.append(loop.beat_count(frequency, phase=phase))
        codes.append(logic_pump_code(*counts))
    return codes


def small_signal_factor(blocks):
    """The pump's charge gain near aligned edges over its DC currents, one where not measured."""
    return pm.small_signal_factor(*blocks.pump_excess) if blocks.pump_excess else 1.0


def bandwidth_cases(blocks, table_codes=None, channels=range(2390, 2496)):
    """Bandwidth and phase margin over the channels with CAL's codes, from the cold start's table
    where given, and at both worst count phases, each also with every code one step high."""
    # in lock the pump works within a few ps of aligned edges, where its charge gain is its own
    current = (np.asarray(blocks.pump_up) + np.asarray(blocks.pump_down)) / 2 * small_signal_factor(blocks)
    tables = {"cal": table_codes if table_codes is not None else cal_codes(blocks),
              "kvco_low": cal_codes(blocks, -1), "kvco_high": cal_codes(blocks, 1)}
    cases = {}
    for name, codes in tables.items():
        for step in (0, 1):
            result = loop.sweep(lambda band, vctrl: blocks.frequency(band, vctrl)[0], blocks.kvco, blocks.filter,
                                current, channels=channels, vdd=blocks.vdd, codes=codes, code_offset=step)
            cases[name + ("_code_high" if step else "")] = result
    return cases


# ---------------------------------------------------------------- hop
HOP_FROM = 2402
HOP_TO = 2480
START_LIMIT = 200000
LOCKED_HOLD = 3000
HOP_CYCLES = 96 * 60
HOP_HOLD = 20e-6
HOP_LIMIT = 200e-6


def cold_start(blocks, channel):
    """The whole logic from reset around the plant: gain preset, channel and enable written, then
    run to LOCKED and on for LOCKED_HOLD cycles."""
    logic = logic_model.Logic()
    run = edge_model.LogicRun(blocks, logic)
    lsb = (blocks.dtc_curve[-1] - blocks.dtc_curve[0]) / (edge_model.DTC_CODES - 1)
    run.step(edge_model.write_bus(logic_model.GAIN, logic_model.gain_preset_word(1 / (channel * 1e6 * lsb))))
    run.step(edge_model.write_bus(logic_model.CHANNEL, channel))
    run.step(edge_model.write_bus(logic_model.CTRL, 7))
    if not run.run_until(lambda step: step.logic.state in (logic_model.LOCKED, logic_model.FAIL), START_LIMIT):
        raise measure.MeasureError(f"no lock at {channel} MHz within {START_LIMIT} cycles")
    if logic.state == logic_model.FAIL:
        raise measure.MeasureError(f"the logic failed at {channel} MHz ({logic_model.CAUSES[logic.sequencer.cause]})")
    locked_at = run.cycle
    run.run_until(lambda step: False, LOCKED_HOLD)
    return run, locked_at


def hop(run, channel):
    """Hop time (s) from the channel write until the 1 us mean frequency stays within 1 kHz for
    HOP_HOLD, and the time to LOCKED. The run goes on in steps of 10 us up to HOP_LIMIT while
    the frequency has not held."""
    written = run.cycle
    run.step(edge_model.write_bus(logic_model.CHANNEL, channel))
    run.run_until(lambda step: False, HOP_CYCLES)
    while True:
        try:
            time = edge_model.settling_time(run.record["phase"], 1 / loop.F_REF, channel * 1e6, written,
                                            hold=HOP_HOLD)
            break
        except edge_model.ModelError:
            if run.cycle - written >= HOP_LIMIT * loop.F_REF:
                # A hop that never settles is printed as the run's length, a lower bound that fails
                # the row, rather than stopping the bench.
                print(f"model: the 1 us mean frequency does not stay within 1 kHz of {channel} MHz for "
                      f"{HOP_HOLD * 1e6:g} us within {HOP_LIMIT * 1e6:g} us; it reaches "
                      f"{frequency_floor(run, channel) / 1e3:.2f} kHz over the last 20 us", file=sys.stderr)
                time = HOP_LIMIT
                break
            run.run_until(lambda step: False, 960)
    states = np.array(run.record["state"][written + 1:])
    if states[-1] != logic_model.LOCKED or np.all(states == logic_model.LOCKED):
        raise measure.MeasureError(f"the logic ends the hop in {logic_model.STATES[states[-1]]}")
    left = int(np.argmax(states != logic_model.LOCKED))
    locked = (left + int(np.argmax(states[left:] == logic_model.LOCKED)) + 1) / loop.F_REF
    return time, locked


def frequency_floor(run, channel, cycles=96 * 20):
    """Largest 1 us mean frequency error (Hz) over the last cycles."""
    return edge_model.largest_mean_error(run.record["phase"], channel * 1e6, cycles)


# ---------------------------------------------------------------- fractional spur
SPUR_CHANNEL = 2402
SPUR_PERIOD = 48
SPUR_PERIODS = 64
SPUR_SETTLE = 12000
FULL_SCALES = [1000e-12, 1025e-12, 1050e-12, 1065e-12, 1072e-12, 1078e-12, 1085e-12, 1091e-12, 1100e-12,
               540e-12, 545e-12, 550e-12, 555e-12, 560e-12]
CASES = kit.ROOT / "tests" / "cases"


def scaled_curve(curve, full_scale):
    """The curve stretched about its first code to the given full scale, its shape kept."""
    curve = np.asarray(curve, dtype=float)
    return curve[0] + (curve - curve[0]) * full_scale / (curve[-1] - curve[0])


def load_case(name):
    path = CASES / name
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read the case {path}: {error}") from error
    if not isinstance(data, dict):
        raise measure.MeasureError(f"{path} does not hold a table")
    return data


def bowed_curve(curve, channel, peak):
    """The curve plus a parabola of the given peak over the codes that one VCO period spans, zero
    at both ends of that span and outside it."""
    curve = np.asarray(curve, dtype=float)
    codes = np.arange(curve.size)
    span = (1 / (channel * 1e6)) / ((curve[-1] - curve[0]) / (curve.size - 1))
    share = np.clip(codes / span, 0.0, 1.0)
    return curve + 4 * peak * share * (1 - share)


def worst_flop_offset(data):
    """The seeds' largest departure of the flop threshold from its nominal, with its sign."""
    try:
        nominal = float(data["nominal"])
        seeds = np.asarray(data["thresholds"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"the flop mismatch case is garbled: {error}") from error
    if seeds.ndim != 1 or seeds.size == 0 or not np.all(np.isfinite(seeds)) or not np.isfinite(nominal):
        raise measure.MeasureError("the flop mismatch case holds no finite thresholds")
    departures = seeds - nominal
    return float(departures[np.argmax(np.abs(departures))])


def spur_case(blocks, codes, channel=SPUR_CHANNEL, settle=SPUR_SETTLE, seed=1):
    """Output spur (dBc) at the channel after the logic's loops have run for settle cycles, and the trace."""
    band, vctrl = edge_model.lock_point(blocks, channel)
    lsb = (blocks.dtc_curve[-1] - blocks.dtc_curve[0]) / (edge_model.DTC_CODES - 1)
    settings = logic_model.Settings(channel=channel,
                                    gain_preset=logic_model.gain_preset_word(1 / (channel * 1e6 * lsb)))
    logic = logic_model.LoopLogic(settings)
    cycles = settle + SPUR_PERIOD * SPUR_PERIODS + 1
    trace = edge_model.close_loop(blocks, logic, channel, band, codes[band], cycles, vctrl, seed=seed)
    return edge_model.spur_dbc(trace.deviation, SPUR_PERIOD, SPUR_PERIODS), trace


def converged(trace, cycles=SPUR_PERIOD * SPUR_PERIODS):
    """Gain (LSBs) and bow (LSBs) over the measured cycles, with their drift over them."""
    gain = logic_model.gain_lsb(trace.gain[-cycles:])
    bow = logic_model.bow_lsb(trace.bow[-cycles:])
    return {"gain": float(gain[-1]), "gain_drift": float(np.ptp(gain)), "bow": float(bow[-1]),
            "bow_drift": float(np.ptp(bow)), "trim": int(trace.trim[-1]),
            "sign": float(np.mean(trace.sign[-cycles:]))}


def spur_cases(blocks, codes, offset):
    """The corner's curve, the full-scale sweeps and the bow case, each with the worst flop offset."""
    skewed = replace(blocks, flop_offset=blocks.flop_offset + offset)
    bow = load_case("dtc_bow.json")
    peak = float(bow["peak_ps"]) * 1e-12
    cases = {"curve": skewed.dtc_curve,
             "bow": bowed_curve(skewed.dtc_curve, SPUR_CHANNEL, peak)}
    for full_scale in FULL_SCALES:
        cases[f"fs{full_scale * 1e12:.0f}"] = scaled_curve(skewed.dtc_curve, full_scale)
    results = {}
    for name, curve in cases.items():
        results[name] = spur_case(replace(skewed, dtc_curve=list(curve)), codes)
    return results


def write_spur_spectra(path, results):
    """The output spectrum about the carrier of each spur case, from the record that its spur comes from."""
    columns = {}
    for name, (_, trace) in results.items():
        offsets, columns[name] = edge_model.spur_spectrum(trace.deviation, SPUR_PERIOD, SPUR_PERIODS)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_mhz", *(f"{name}_dbc" for name in columns)])
        for index, offset in enumerate(offsets):
            writer.writerow([f"{offset * loop.F_REF / 1e6:.6f}", *(f"{levels[index]:.2f}" for levels in columns.values())])


# ---------------------------------------------------------------- crossings
LEAK_BAND = 10e3


@dataclass
class LoopBlocks:
    """The blocks that set the loop's bandwidth: oscillator, filter, pump and presets."""
    vdd: float
    tuning: list
    tuning_span: tuple
    kvco: list
    filter: loop.Filter
    pump_up: list
    pump_down: list
    preset_levels: tuple

    frequency = edge_model.Blocks.frequency


def loop_blocks(folder):
    from natiq.benches import vco
    supply = kit.vdd()
    oscillator = vco.characterise(folder, BANDS, [vco.WINDOW[0], supply / 2, vco.WINDOW[1]], name="bands")
    tuning, span = tuning_table(oscillator)
    # At ff and 85 C the filter cell leaks about 8 MOhm at its input, which bends the response
    # below 10 kHz, far under the crossover.
    frequency, response = filter_response(folder)
    corner_filter, factors = fitted_filter(frequency, response, lowest=LEAK_BAND)
    up, down = pump_table(folder)
    levels, _ = preset_figures(folder)
    blocks = LoopBlocks(vdd=supply, tuning=tuning, tuning_span=span, kvco=[oscillator["kvco"][band] for band in BANDS],
                        filter=corner_filter.loaded(oscillator["capacitance"]), pump_up=up.tolist(),
                        pump_down=down.tolist(), preset_levels=levels)
    return blocks, factors


def crossing(name):
    """The bandwidth rows at a crossing of process, temperature and passives outside the
    specification's corners."""
    kit.use_crossing(name)
    folder = ngspice.run_folder("model")
    blocks, factors = loop_blocks(folder)
    ngspice.emit("resistor_factor", factors[0], f"filter cell fitted from {LEAK_BAND / 1e3:.0f} kHz, {name}, schematic")
    ngspice.emit("capacitor_factor", factors[1], f"filter cell fitted from {LEAK_BAND / 1e3:.0f} kHz, {name}, schematic")
    ngspice.emit("pump_ua_code16", (blocks.pump_up[16] + blocks.pump_down[16]) / 2 * 1e6, f"uA, {name}, schematic")
    ngspice.emit("pump_ua_code31", (blocks.pump_up[31] + blocks.pump_down[31]) / 2 * 1e6, f"uA, {name}, schematic")
    codes = cal_codes(blocks)
    for band in (0, 5, 10, 15):
        ngspice.emit(f"cal_code_b{band:02d}", codes[band], "pump code from counts at a random phase, model")
    cases = bandwidth_cases(blocks)
    for case, result in cases.items():
        ngspice.emit(f"bandwidth_min_{case}_mhz", result.bandwidth_low / 1e6, "MHz, model")
        ngspice.emit(f"bandwidth_max_{case}_mhz", result.bandwidth_high / 1e6, "MHz, model")
        ngspice.emit(f"phase_margin_{case}_deg", result.phase_margin_min, "deg, model")
    ngspice.emit("bandwidth_min_mhz", min(r.bandwidth_low for r in cases.values()) / 1e6, f"MHz, {name}, model")
    ngspice.emit("bandwidth_max_mhz", max(r.bandwidth_high for r in cases.values()) / 1e6, f"MHz, {name}, model")
    ngspice.emit("phase_margin_deg", min(r.phase_margin_min for r in cases.values()), f"deg, {name}, model")


# ---------------------------------------------------------------- model bench
JITTER_CHANNEL = 2441


def run(folder, channel, hop_channel):
    """Block characterisation and the model's rows. The rows fix the spur at 2402 MHz and the hop's
    start there, so channel, the loop bench's own channel, is not used. The block runs, the DTC's
    edge noise and the jitter estimate's runs go side by side, and the model runs once the blocks are in."""
    stage(f"block runs (oscillator bands, detector, DTC, filter, preset), the DTC's edge noise and the jitter "
          f"estimate side by side, DTC {kit.dtc_source()}")
    with ThreadPoolExecutor(8) as pool:
        runs = block_runs(pool, folder)
        edge_jitter = pool.submit(dtc_jitter, folder)
        estimate = pool.submit(jitter_estimate, folder, runs)
        blocks, extra = blocks_of(runs)
        stage("edge model and linear loop model (bandwidth, lock, hop, spur)")
        model_rows(folder, hop_channel, blocks, extra, edge_jitter, estimate)


def stage(text):
    """A line on the error stream as a stage of the bench starts."""
    print(f"model at {kit.corner_name()}: {text}", file=sys.stderr, flush=True)


def jitter_estimate(folder, runs):
    """Integrated jitter at JITTER_CHANNEL by source, from this corner's oscillator, filter and pump."""
    from natiq.benches import jitter as jitter_bench
    fitted, _ = fitted_filter(*runs["filter"].result(), lowest=LEAK_BAND)
    up, down, _ = runs["detector"].result()
    return jitter_bench.estimate(folder / "jitter", JITTER_CHANNEL, oscillator=runs["oscillator"].result(),
                                 filter_values=fitted, pump_current=(np.asarray(up) + np.asarray(down)) / 2)


def model_rows(folder, hop_channel, blocks, extra, edge_jitter, estimate):
    failures = []
    try:
        noisy = replace(blocks, dtc_jitter=edge_jitter.result(), source=f"schematic benches at {blocks.corner}")
    except (ngspice.SimulationError, measure.MeasureError) as error:
        failures.append(f"DTC edge jitter: {error}")
        noisy = None
    ngspice.emit("resistor_factor", extra["resistor_factor"])
    ngspice.emit("capacitor_factor", extra["capacitor_factor"])
    ngspice.emit("varactor_pf", blocks.varactor * 1e12, "pF")
    ngspice.emit("pump_ua_code16", (blocks.pump_up[16] + blocks.pump_down[16]) / 2 * 1e6, "uA")
    ngspice.emit("pump_mismatch_code16_pct", 200 * (blocks.pump_up[16] - blocks.pump_down[16])
                 / (blocks.pump_up[16] + blocks.pump_down[16]), "%, up over down, mid-rail")
    ngspice.emit("reset_ps", blocks.reset * 1e12, "ps, detector and pump at code 16, schematic")
    ngspice.emit("window_ns", min(blocks.window) * 1e9, "ns, lead that sets wide, schematic")
    ngspice.emit("pump_small_signal_factor", small_signal_factor(blocks),
                 "charge gain within 10 ps of aligned edges over the DC current, code 16, schematic")
    ngspice.emit("flop_offset_ps", blocks.flop_offset * 1e12, f"ps, at mid trim, {kit.dtc_source()}")
    if noisy:
        ngspice.emit("dtc_jitter_fs", noisy.dtc_jitter * 1e15, "fs rms, model estimate from .noise")

    # cold start and hop, noiseless; the same hop again with the DTC's jitter
    try:
        started, locked_at = cold_start(blocks, HOP_FROM)
        ngspice.emit("cold_start_us", locked_at / loop.F_REF * 1e6, f"us to LOCKED at {HOP_FROM} MHz, model")
        table = list(started.logic.calibration.icode)
        for band in (0, 5, 10, 15):
            ngspice.emit(f"cal_code_b{band:02d}", table[band], "pump code from CAL at the cold start, model")
        branch = copy.deepcopy(started)
        try:
            hop_time, relocked = hop(started, hop_channel)
        finally:
            ngspice.emit("hop_floor_khz", frequency_floor(started, hop_channel) / 1e3,
                         "kHz, largest 1 us mean error over the last 20 us of the hop run, model, noiseless")
        ngspice.emit("hop_locked_us", relocked * 1e6, f"us from the write of {hop_channel} MHz to LOCKED, model")
        ngspice.emit("hop_us", hop_time * 1e6, "us to a 1 us mean within 1 kHz, model, noiseless"
                     + (", not settled within the run (lower bound)" if hop_time >= HOP_LIMIT else ""))
        if noisy:
            branch.plant.blocks = noisy
            branch.step(edge_model.write_bus(logic_model.CHANNEL, hop_channel))
            branch.run_until(lambda step: False, HOP_CYCLES)
            ngspice.emit("hop_noise_khz", frequency_floor(branch, hop_channel) / 1e3,
                         "kHz, largest 1 us mean error over the last 20 us with the DTC jitter, model")
    except (measure.MeasureError, edge_model.ModelError) as error:
        failures.append(f"hop: {error}")
        table = None

    # bandwidth and phase margin with CAL's codes
    cases = bandwidth_cases(blocks, table)
    for name, result in cases.items():
        ngspice.emit(f"bandwidth_min_{name}_mhz", result.bandwidth_low / 1e6, "MHz, model")
        ngspice.emit(f"bandwidth_max_{name}_mhz", result.bandwidth_high / 1e6, "MHz, model")
        ngspice.emit(f"phase_margin_{name}_deg", result.phase_margin_min, "deg, model")
    about = "model, CAL's codes at the cold start and at both worst count phases, and one code high"
    ngspice.emit("bandwidth_min_mhz", min(r.bandwidth_low for r in cases.values()) / 1e6, "MHz, " + about)
    ngspice.emit("bandwidth_max_mhz", max(r.bandwidth_high for r in cases.values()) / 1e6, "MHz, " + about)
    ngspice.emit("phase_margin_deg", min(r.phase_margin_min for r in cases.values()), "deg, " + about)

    # fractional spur at 2402 MHz
    if noisy:
        codes = table if table is not None else cal_codes(blocks)
        offset = worst_flop_offset(load_case("flop_mismatch.json"))
        ngspice.emit("flop_mismatch_offset_ps", offset * 1e12, "ps, worst seed against nominal, schematic")
        results = spur_cases(noisy, codes, offset)
        for name, (spur, trace) in results.items():
            state = converged(trace)
            ngspice.emit(f"frac_spur_{name}_dbc", spur, "dBc, model")
            ngspice.emit(f"frac_gain_{name}_lsb", state["gain"], f"LSB, drift {state['gain_drift']:.4f} over the "
                         f"measured cycles, bow {state['bow']:.3f} LSB, trim {state['trim']}, sign {state['sign']:.2f}")
        ngspice.emit("frac_spur_dbc", max(spur for spur, _ in results.values()),
                     "dBc, model, worst of the corner's curve, its full-scale sweeps and the 10 ps bow")
        write_spur_spectra(folder / "spur_spectrum.csv", results)
        cpu = np.mean([trace.cpu for _, trace in results.values()])
        ngspice.emit("model_cpu_us_per_cycle", cpu * 1e6, "us of CPU a reference cycle, golden logic and plant")
    # integrated jitter at 2441 MHz by source
    try:
        from natiq.benches import jitter as jitter_bench
        result = estimate.result()
        for name, value, unit in jitter_bench.figure_lines(result):
            ngspice.emit(name, value, unit)
        jitter_bench.write_table(result, folder / "jitter" / "phase_noise.csv")
    except (ngspice.SimulationError, measure.MeasureError) as error:
        failures.append(f"jitter: {error}")
    if failures:
        raise ngspice.SimulationError("; ".join(failures))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.model",
                                     description="block figures of the present corner for the edge model")
    parser.add_argument("--write-blocks", metavar="PATH", help="JSON file of the Blocks table to write")
    parser.add_argument("--no-jitter", action="store_true", help="leave the DTC edge jitter at zero")
    parser.add_argument("--dtc-netlist", metavar="PATH",
                        help="the DTC's extracted netlist (make dtc dtc-netlist) in place of its schematic")
    parser.add_argument("--write-flop-mismatch", metavar="PATH",
                        help="JSON file of the flop threshold with each mismatch seed")
    parser.add_argument("--seeds", type=int, default=10, help="mismatch seeds, 1 to N")
    parser.add_argument("--crossing", choices=sorted(kit.CROSSINGS), help="bandwidth rows at a crossing, outside CI")
    arguments = parser.parse_args()
    if not (arguments.write_blocks or arguments.write_flop_mismatch or arguments.crossing):
        parser.error("nothing to do")
    corner = kit.corner_name()
    if arguments.dtc_netlist:
        kit.use_dtc_netlist(Path(arguments.dtc_netlist))
    try:
        if arguments.crossing:
            try:
                crossing(arguments.crossing)
            finally:
                ngspice.emit_cpu()
            return
        if arguments.write_blocks:
            command = f"CORNER={corner} python3 -m natiq.benches.model --write-blocks {arguments.write_blocks}"
            if arguments.no_jitter:
                command += " --no-jitter"
            if arguments.dtc_netlist:
                command += f" --dtc-netlist {arguments.dtc_netlist}"
            blocks, _ = corner_blocks(ngspice.run_folder("blocks"), jitter=not arguments.no_jitter)
            write_blocks(arguments.write_blocks, blocks, command,
                         "extracted" if arguments.dtc_netlist else "schematic")
        if arguments.write_flop_mismatch:
            seeds = list(range(1, arguments.seeds + 1))
            nominal, thresholds = flop_mismatch(ngspice.run_folder("flop_mismatch"), seeds)
            data = {"generator": f"CORNER={corner} python3 -m natiq.benches.model --write-flop-mismatch "
                                 f"{arguments.write_flop_mismatch} --seeds {arguments.seeds} (DTC schematic, "
                                 f"code 0, mid trim, the kit's mismatch section)",
                    "corner": corner, "seeds": seeds, "nominal": nominal, "thresholds": thresholds}
            Path(arguments.write_flop_mismatch).write_text(json.dumps(data, indent=1) + "\n")
    except (ngspice.SimulationError, measure.MeasureError, edge_model.ModelError, loop.LoopError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
