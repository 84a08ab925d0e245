# ---------------------------------------------------------------------------
# natiq/benches/model.py  block characterisation and the loop model
# ---------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import least_squares

from natiq import dtc_measure, edge_model, kit, loop, measure, ngspice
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


def fitted_filter(frequency, response):
    """Nominal values scaled by one resistor and one capacitor factor, fitted to the cell's response."""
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
    """Reset pulse, net charge at aligned edges beyond the current mismatch, and the lead that sets
    the window flop on either side, from one run of bias, detector, pump and filter at code 16."""
    from natiq.benches import pump
    supply = kit.vdd()
    leads = list(WINDOW_LEADS) + [-lead for lead in WINDOW_LEADS]
    wave = pump._transient(folder, "detector", [0.0] * ALIGNED_CYCLES + leads)
    reference, divider = pump._edges(wave, supply)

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
    return {"reset": reset, "aligned_charge": extra, "window": tuple(window), "net_charge": aligned}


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
    """Delay by code from the reference edge, and the flop threshold at mid trim with its step a
    trim code, from the DTC bench's curve run."""
    from natiq.benches import dtc
    wave, schedule = dtc.main_run(folder)
    delays, glitches, _ = dtc.curve_figures(wave, schedule)
    if glitches:
        raise measure.MeasureError(f"the DTC made {glitches} extra output edges")
    top = 2 ** trim_bits() - 1
    middle = (top + 1) // 2
    thresholds = {trim: dtc.flop_threshold(wave, schedule, trim) for trim in (0, middle, top)}
    step = (thresholds[top] - thresholds[0]) / top
    if step <= 0:
        raise measure.MeasureError("a higher trim does not delay the flop's reference side")
    return np.asarray(delays, dtype=float), thresholds[middle], step


def dtc_jitter(folder):
    """Rms jitter of the DTC output edge, estimated from .noise."""
    try:
        from natiq.benches.jitter import dtc_edge_jitter
    except ImportError as error:
        raise ngspice.SimulationError(f"no DTC edge noise estimate is available: {error}") from error
    value = float(dtc_edge_jitter(folder / "jitter"))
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


# ---------------------------------------------------------------- every block at the corner
def tuning_table(oscillator):
    """Each band's fitted curve as powers of (vctrl - TUNING_CENTRE), and the span of its fit."""
    from natiq.benches import vco
    shift = Polynomial([edge_model.TUNING_CENTRE, 1.0])
    tuning = [Polynomial(oscillator["results"][band]["curve"].convert().coef)(shift).coef.tolist()
              for band in BANDS]
    low, high = vco.WINDOW
    return tuning, (low - vco.RAMP_MARGIN, high + vco.RAMP_MARGIN)


def corner_blocks(folder, jitter=True):
    """The Blocks table of the present corner, from the block benches."""
    from natiq.benches import vco
    folder = Path(folder)
    supply = kit.vdd()
    oscillator = vco.characterise(folder, BANDS, [vco.WINDOW[0], supply / 2, vco.WINDOW[1]], name="bands")
    tuning, span = tuning_table(oscillator)

    frequency, response = filter_response(folder)
    corner_filter, factors = fitted_filter(frequency, response)
    varactor = oscillator["capacitance"]

    up, down = pump_table(folder)
    detector = detector_figures(folder, up, down)
    delays, flop_offset, trim_step = dtc_figures(folder)
    levels, taps = preset_figures(folder)
    edge_jitter = dtc_jitter(folder) if jitter else 0.0

    blocks = edge_model.Blocks(
        corner=kit.corner_name(), vdd=supply, tuning=tuning, tuning_span=span,
        kvco=[oscillator["kvco"][band] for band in BANDS], filter=corner_filter.loaded(varactor),
        varactor=varactor, pump_up=up.tolist(), pump_down=down.tolist(),
        aligned_charge=detector["aligned_charge"], reset=detector["reset"], window=detector["window"],
        dtc_curve=delays.tolist(), flop_offset=flop_offset, trim_step=trim_step, preset_levels=levels,
        preset_conductance=taps, dtc_jitter=edge_jitter,
        source=f"schematic benches at {kit.corner_name()}" + ("" if jitter else ", without the DTC edge jitter"))
    extra = {"resistor_factor": factors[0], "capacitor_factor": factors[1], "net_charge": detector["net_charge"],
             "oscillator": oscillator}
    return blocks, extra


def write_blocks(path, blocks, command):
    data = {"generator": f"{command} (schematic benches at the {blocks.corner} corner)"}
    data.update(blocks.to_dict())
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# ---------------------------------------------------------------- model
def run(folder, channel, hop):
    from natiq.benches import vco
    supply = kit.vdd()
    oscillator = vco.characterise(folder, BANDS, [0.35, supply / 2, 1.45], name="bands")
    curves = {band: oscillator["results"][band]["curve"] for band in BANDS}
    kvco = np.array([oscillator["kvco"][band] for band in BANDS])

    frequency, response = filter_response(folder)
    corner_filter, factors = fitted_filter(frequency, response)
    corner_filter = corner_filter.loaded(oscillator["capacitance"])
    nominal = FILTER_NOMINAL.loaded(oscillator["capacitance"])
    currents, measured = pump_currents(folder)

    result = loop.sweep(lambda band, v: float(curves[band](v)), kvco, corner_filter, currents,
                        vdd=supply, nominal_filter=nominal)
    ngspice.emit("resistor_factor", factors[0])
    ngspice.emit("capacitor_factor", factors[1])
    ngspice.emit("varactor_pf", oscillator["capacitance"] * 1e12, "pF")
    ngspice.emit("pump_ua_code16", measured[PUMP_CODES.index(16)] * 1e6, "uA")
    ngspice.emit("bandwidth_min_mhz", result.bandwidth_low / 1e6, "MHz, model")
    ngspice.emit("bandwidth_max_mhz", result.bandwidth_high / 1e6, "MHz, model")
    ngspice.emit("phase_margin_deg", result.phase_margin_min, "deg, model")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.model",
                                     description="block figures of the present corner for the edge model")
    parser.add_argument("--write-blocks", metavar="PATH", required=True, help="JSON file to write")
    parser.add_argument("--no-jitter", action="store_true", help="leave the DTC edge jitter at zero")
    arguments = parser.parse_args()
    command = f"CORNER={kit.corner_name()} python3 -m natiq.benches.model --write-blocks {arguments.write_blocks}"
    if arguments.no_jitter:
        command += " --no-jitter"
    folder = ngspice.run_folder("blocks")
    try:
        blocks, _ = corner_blocks(folder, jitter=not arguments.no_jitter)
    except (ngspice.SimulationError, measure.MeasureError, edge_model.ModelError) as error:
        sys.exit(f"model: {error}")
    write_blocks(arguments.write_blocks, blocks, command)


if __name__ == "__main__":
    main()
