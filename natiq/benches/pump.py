# ---------------------------------------------------------------------------
# natiq/benches/pump.py  detector, pump and filter bench
# ---------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from natiq import kit, measure, ngspice
from natiq import pump_measure as pm

CELLS = ["bias", "pfd", "pump", "loop_filter"]
REFERENCE = 96e6
PERIOD = 1 / REFERENCE
WINDOW = (0.35, 1.45)
MIDDLE = 0.9
# SEARCH picks the band whose mid-rail frequency lies nearest the channel, so the loop locks
# within about 0.15 V of mid-rail, where the offset must fit the flop's trim.
LOCK_RANGE = (0.75, 1.05)
NOMINAL_CODE = 16
EDGE_CODES = (1, 31)

# ---------------------------------------------------------------- timing
EDGE = 50e-12
START = 20e-9
PRESET_END = 10e-9
STEP_MAX = 50e-12
SEGMENT = 5
SKIP = 2
SMALL = 5e-12
LARGE = 100e-12
LOCK_CYCLES = 12
RIPPLE_CYCLES = 8
RAMP_START = 0.2e-6
RAMP_TIME = 8e-6
RAMP_STEP = 40e-9
HOLD = 2e-6

# ---------------------------------------------------------------- fixture
# The varactors of the VCO add about 1.5 pF to C3 on vctrl. A MIM plate
# stands in for them until the VCO bench's measured value is wired in.
VARACTOR_LOAD = "w=27.2 l=27.2"
WIRE_LOAD = 5e-15


def _bias_loads(tag, vdd_node):
    return f"""
xbias{tag} {vdd_node} 0 vdd ib{tag} cml1{tag} cml2{tag} vco{tag} bias
xcml1{tag} cml1{tag} cml1{tag} 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcml2{tag} cml2{tag} cml2{tag} 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvco{tag}  vco{tag}  vco{tag}  0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
"""


def _code_sources(tag, code):
    return "".join(f"vc{tag}{bit} c{tag}{bit} 0 {{vdd*{code >> bit & 1}}}\n" for bit in range(5))


def _code_ports(tag):
    return " ".join(f"c{tag}{bit}" for bit in range(4, -1, -1))


# ---------------------------------------------------------------- static currents

def _steps(levels):
    """A logic level that holds each (start time, level) until the next, with 1 ns edges."""
    points = []
    for start, level in levels:
        value = "{vdd}" if level else "0"
        before = points[-1].split()[1] if points else value
        points += [f"{start:.4e} {before}", f"{start + 1e-9:.4e} {value}"]
    return "pwl(" + " ".join(points) + ")"


def static_currents(folder):
    """Up and down currents of one pump against the output voltage at code 16, and at
    mid-window at codes 1 and 31."""
    low, high = WINDOW[0] - 0.05, WINDOW[1] + 0.05
    ramp = RAMP_START + RAMP_TIME
    holds = [2 * ramp + RAMP_START + index * HOLD for index in range(5)]
    segments = [(0.0, NOMINAL_CODE, "up"), (ramp, NOMINAL_CODE, "dn")]
    # the codes' holds start once out has come back to mid-window
    segments += [(holds[index], code, direction) for index, (code, direction)
                 in enumerate((code, direction) for code in EDGE_CODES for direction in ("up", "dn"))]
    stop = holds[-1]

    output = [(0.0, low), (RAMP_START, low), (ramp, high), (ramp + RAMP_START, low), (2 * ramp, high),
              (2 * ramp + RAMP_START, MIDDLE), (stop, MIDDLE)]
    sources = [f"vout out 0 pwl({' '.join(f'{time:.4e} {value}' for time, value in output)})"]
    for name, active in (("up", "up"), ("upb", "dn"), ("dn", "dn"), ("dnb", "up")):
        sources.append(f"v{name} {name} 0 {_steps([(start, direction == active) for start, _, direction in segments])}")
    for bit in range(5):
        sources.append(f"vc{bit} c{bit} 0 {_steps([(start, code >> bit & 1) for start, code, _ in segments])}")

    body = ["vdd vdd 0 {vdd}", *sources, _bias_loads("", "vdd"),
            f"xpump vdd 0 ib up upb dn dnb {_code_ports('')} pout pump", "vm pout out 0",
            # A slow ramp stands in for a DC sweep, which needs gmin stepping at every point.
            # Gear integration, because trap leaves the current of the output source ringing
            # from step to step after each corner of the ramp.
            ".option method=gear", ".control", f"tran 1n {stop:.4e} 0 {RAMP_STEP:.3g}",
            "wrdata static.txt v(out) i(vm)", ".endc"]
    ngspice.simulate(folder, "static", "\n".join(body), ["bias", "pump"])

    # current into the output node: up sources (positive), down sinks
    table = ngspice.read_table(folder / "static.txt", 2)
    time, voltage, current = table[:, 0], table[:, 1], table[:, 2]
    sweeps = {}
    for direction, start in (("up", RAMP_START), ("dn", ramp + RAMP_START)):
        inside = (time >= start) & (time <= start + RAMP_TIME)
        sweeps[direction] = (voltage[inside], current[inside] * (1 if direction == "up" else -1))
    points = {}
    for start, code, direction in segments[2:]:
        settled = (time >= start + HOLD / 2) & (time <= start + HOLD)
        points[code, direction] = float(np.mean(current[settled])) * (1 if direction == "up" else -1)
    return sweeps, points


# ---------------------------------------------------------------- transient fixture

def _clock(name, edges):
    """A generator edge train buffered by two kit inverters, as from a logic output."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - EDGE / 2:.6e} 0", f"{edge + EDGE / 2:.6e} {{vdd}}",
                   f"{edge + PERIOD / 2 - EDGE / 2:.6e} {{vdd}}", f"{edge + PERIOD / 2 + EDGE / 2:.6e} 0"]
    return f"""
vg{name} g{name} 0 pwl({' '.join(points)})
xp{name}1 h{name} g{name} vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn{name}1 h{name} g{name} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp{name}2 {name} h{name} vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn{name}2 {name} h{name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw{name} {name} 0 {WIRE_LOAD}
"""


def _filter_start(hold):
    """The filter preset by its own switch, or its nodes held at a given voltage until the clocks start."""
    if hold is None:
        return f"vpreset1 preset1 0 pwl(0 {{vdd}} {PRESET_END:.3e} {{vdd}} {PRESET_END + EDGE:.3e} 0)"
    lines = ["vpreset1 preset1 0 0"]
    for index, node in enumerate(("fin", "vctrl", "xfilter.zero")):
        lines.append(f"bhold{index} {node} 0 i = 0.1*(v({node}) - {hold:.5f})*0.5*(1 - tanh((time - {PRESET_END:.3e})/20p))")
    return "\n".join(lines)


def _transient(folder, name, offsets, varactor=VARACTOR_LOAD, hold=None):
    """PFD, pump, filter and bias with the divider edge offset from the reference, one entry a cycle."""
    reference = START + PERIOD * np.arange(len(offsets))
    divider = reference + np.asarray(offsets)
    stop = reference[-1] + PERIOD
    body = f"""
* ---------------------------------------------------------------- supplies
vdrv  vdrv  0 {{vdd}}
vpfd  vpfd  0 {{vdd}}
vpump vpump 0 {{vdd}}
vbias vbias 0 {{vdd}}
vdd   vdd   0 {{vdd}}

* ---------------------------------------------------------------- clocks
{_clock("ref", reference)}{_clock("div", divider)}
* ---------------------------------------------------------------- blocks
xpfd vpfd 0 ref div up upb dn dnb wide pfd
{_bias_loads("", "vbias")}
vib ib ibp 0
{_code_sources("", NOMINAL_CODE)}
xpump vpump 0 ibp up upb dn dnb {_code_ports("")} cp pump
vcp cp fin 0
{_filter_start(hold)}
xfilter vdd 0 fin vctrl preset1 0 loop_filter
xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 {varactor}
* a tight truncation tolerance holds the charges within 2% at this step
.option method=trap trtol=1
.control
tran 1p {stop:.6e} 0 {STEP_MAX:.3g}
wrdata {name}.txt v(ref) v(div) v(up) v(dn) i(vcp) v(vctrl) i(vpfd) i(vpump) i(vib) v(wide)
.endc
"""
    ngspice.simulate(folder, name, body, CELLS)
    table = ngspice.read_table(folder / f"{name}.txt", 10)
    names = ["time", "ref", "div", "up", "dn", "current", "vctrl", "ipfd", "ipump", "iref", "wide"]
    return {key: table[:, index] for index, key in enumerate(names)}


def _edges(wave, supply):
    reference = measure.crossings(wave["time"], wave["ref"], supply / 2)
    divider = measure.crossings(wave["time"], wave["div"], supply / 2)
    if reference.size != divider.size or reference.size == 0:
        raise measure.MeasureError(f"{reference.size} reference edges against {divider.size} divider edges")
    return reference, divider


# ---------------------------------------------------------------- phase run

def phase_run(folder, supply):
    """Charge per cycle at 0, +-5 and +-100 ps of phase error, and the waveforms."""
    plan = [0.0, SMALL, -SMALL, LARGE, -LARGE]
    offsets = np.repeat(plan, SEGMENT)
    wave = _transient(folder, "phase", offsets)
    reference, divider = _edges(wave, supply)
    charges = pm.cycle_charges(wave["time"], wave["current"], reference, PERIOD)

    result = {}
    for index, offset in enumerate(plan):
        cycles = slice(index * SEGMENT + SKIP, (index + 1) * SEGMENT)
        result[offset] = (float(np.mean(divider[cycles] - reference[cycles])), float(np.mean(charges[cycles])))
    return result, wave, reference


# Pairs of offsets alternate in sign so that the filter stays near its start, and the first two
# cycles of each are left out.
TRANSFER_OFFSETS = (0.0, 3e-12, -3e-12, 10e-12, -10e-12, 30e-12, -30e-12, 100e-12, -100e-12, 200e-12, -200e-12)
TRANSFER_SEGMENT = 4


def transfer_points(wave, supply, first=0, segment=TRANSFER_SEGMENT):
    """Mean phase error (divider minus reference) and mean charge a cycle of each offset of
    TRANSFER_OFFSETS, from cycle first of a run on."""
    reference, divider = _edges(wave, supply)
    charges = pm.cycle_charges(wave["time"], wave["current"], reference, PERIOD)
    offsets, means = [], []
    for index in range(len(TRANSFER_OFFSETS)):
        cycles = slice(first + index * segment + SKIP, first + (index + 1) * segment)
        offsets.append(float(np.mean(divider[cycles] - reference[cycles])))
        means.append(float(np.mean(charges[cycles])))
    return np.array(offsets), np.array(means)


def transfer(folder, vctrl, name="transfer"):
    """The pump's charge transfer with the filter started at vctrl (transfer_points)."""
    wave = _transient(folder, name, np.repeat(TRANSFER_OFFSETS, TRANSFER_SEGMENT), hold=vctrl)
    return transfer_points(wave, kit.vdd())


def reset_pulse(wave, reference, supply):
    """Time for which up and dn are both high with aligned edges."""
    time = wave["time"]
    aligned = (time > reference[SKIP] - PERIOD / 2) & (time < reference[SEGMENT - 1] + PERIOD / 2)
    both = np.minimum(wave["up"][aligned], wave["dn"][aligned])
    return float(np.mean(pm.pulse_widths(time[aligned], both, supply / 2)))


def power(wave, reference, supply):
    """Detector and pump with their 25 uA reference, over whole aligned cycles."""
    start, stop = reference[SKIP] - PERIOD / 2, reference[SEGMENT - 1] + PERIOD / 2
    drawn = -(wave["ipfd"] + wave["ipump"]) + wave["iref"]
    charge = pm.cycle_charges(wave["time"], drawn, [0.5 * (start + stop)], stop - start)[0]
    return supply * charge / (stop - start)


# ---------------------------------------------------------------- lock run

def lock_run(folder, offset):
    """Control ripple with the divider edge placed where the pump's net charge is zero."""
    wave = _transient(folder, "lock", np.full(LOCK_CYCLES, offset))
    amplitude = pm.tone_amplitude(wave["time"], wave["vctrl"], REFERENCE, RIPPLE_CYCLES)
    return amplitude, wave


def lock_point(wave, supply):
    """Mean phase error and charge a cycle of a lock run, after the first cycles."""
    reference, divider = _edges(wave, supply)
    charges = pm.cycle_charges(wave["time"], wave["current"], reference, PERIOD)
    cycles = slice(SKIP, None)
    return float(np.mean(divider[cycles] - reference[cycles])), float(np.mean(charges[cycles]))


def largest_kvco(folder, kvco=None, sample=False):
    """The VCO bench's largest Kvco at this corner in Hz/V (the top band's alone in a mismatch
    sample), or the given value in MHz/V."""
    if kvco is not None:
        return kvco * 1e6
    from natiq.benches import vco
    return float((vco.top_band_kvco if sample else vco.largest_kvco)(folder / "vco"))


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.pump")
    parser.add_argument("--kvco", type=float, help="Kvco in MHz/V instead of the VCO bench's largest")
    parser.add_argument("--crossing", choices=sorted(kit.CROSSINGS),
                        help="a crossing beyond the specification's corners, run outside CI")
    arguments = parser.parse_args(argv)
    if arguments.crossing:
        kit.use_crossing(arguments.crossing)

    folder = ngspice.run_folder("pump")
    supply = kit.vdd()

    # A mismatch sample serves the reference spur row alone, so it makes only the runs that the
    # spur reads: the phase run, whose +-100 ps points bracket the zero of the charge for the
    # lock run, the lock run and the top band's Kvco (doc/notes/pump-sample-bracket.md).
    sample = kit.seed() is not None

    # static currents
    if not sample:
        sweeps, points = static_currents(folder)
        (voltage, up), (voltage_down, down) = sweeps["up"], sweeps["dn"]
        down = np.interp(voltage, voltage_down, down)
        ngspice.emit("iup_ua", pm.value_at(voltage, up, MIDDLE) * 1e6, "uA")
        ngspice.emit("idn_ua", pm.value_at(voltage, down, MIDDLE) * 1e6, "uA")
        ngspice.emit("mismatch_pct", abs(pm.window_mismatch_pct(voltage, up, down, *WINDOW)), "%")
        for code in EDGE_CODES:
            for direction in ("up", "dn"):
                ngspice.emit(f"i{direction}_code{code}_ua", points[code, direction] * 1e6, "uA")

    # gain at small and large phase errors
    charges, wave, reference = phase_run(folder, supply)
    small = pm.charge_gain(*charges[SMALL], *charges[-SMALL])
    rises = pm.transfer_rises(list(charges.values()))
    if not sample:
        large = pm.charge_gain(*charges[LARGE], *charges[-LARGE])
        ngspice.emit("small_gain_ratio", pm.dead_zone_ratio(small, large, rises))

    # A broken detector ends the bench here with its failing ratio printed; the figures that
    # need a working transfer are then missing, so their rows fail too.
    if not rises:
        print(f"pump: broken detector, the charge does not rise with the phase error: {sorted(charges.items())}",
              file=sys.stderr)
        return 0

    # static offset, the lock run adding a point near the zero of the charge
    offset = charges[0.0][0] - charges[0.0][1] / small
    amplitude, lock = lock_run(folder, offset)
    transfer = list(charges.values()) + [lock_point(lock, supply)]

    # An offset beyond the small-signal range leaves the first lock run short of the zero (seen
    # at ss and -40 C), so a second run goes to the secant of the two points nearest it.
    if not pm.brackets_zero(transfer):
        amplitude, lock = lock_run(folder, pm.secant_zero(transfer))
        transfer.append(lock_point(lock, supply))
    ngspice.emit("net_charge_fc", charges[0.0][1] * 1e15, "fC")
    ngspice.emit("static_offset_ps", pm.zero_crossing(transfer) * 1e12, "ps")

    # reference spur in lock
    kvco = largest_kvco(folder, arguments.kvco, sample)
    ngspice.emit("ref_spur_dbc", pm.spur_dbc(kvco, amplitude, REFERENCE),
                 "dBc, top band's Kvco, mismatch sample" if sample else "dBc")
    reset = reset_pulse(wave, reference, supply)
    ngspice.emit("reset_ps", reset * 1e12, "ps")
    if not sample:
        ngspice.emit("window_offset_ps", pm.window_offset(voltage, up, down, *WINDOW, reset) * 1e12,
                     "ps, mismatch times reset pulse at the worst point of the window")
        ngspice.emit("lock_offset_ps", pm.window_offset(voltage, up, down, *LOCK_RANGE, reset) * 1e12,
                     "ps, the same within 0.15 V of mid-rail")
    ngspice.emit("power_mw", power(wave, reference, supply) * 1e3, "mW")
    return 0


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
