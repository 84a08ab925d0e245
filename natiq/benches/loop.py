# ---------------------------------------------------------------------------
# natiq/benches/loop.py  closed-loop runs and the loop model
# ---------------------------------------------------------------------------
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from natiq import kit, lock_measure, measure, ngspice, rtl

REFERENCE         = 96e6
PERIOD            = 1 / REFERENCE
CONTROL_WINDOW    = (0.35, 1.45)
PUMP_CODE         = 16
PUMP_STEP         = 12.5e-6
SETTLING_CYCLES   = 220
SETTLING_STEP     = 100e-12
STEP_CYCLE        = 40
# A 40 ps step limit gives the edges of a 20 ps one within 0.64 ps rms and 1.4 ps at most over 60
# cycles at tt, in 0.72 of the time (doc/notes/loop-settling-tolerance.md); reltol 1e-3 with 100 ps
# steps left 8 ps rms.
SETTLING_MAX_STEP = 40e-12
SETTLING_RELTOL   = 2.5e-4
SIGN_CYCLES       = 64
LATCH_START       = 1.1
REFERENCE_SHIFT   = 2.5
SETTLING_LEAD     = 2
RESET_RATIO       = 25
XSPICE_TRTOL      = 3
CORE_CYCLES       = 10
CORE_STEP         = 20e-12
CORE_STEP_CYCLE   = 6

SETTLING_CELLS = ["bias", "ref_buffer", "dtc", "pfd", "pump", "loop_filter"]
ALL_CELLS = ["bias", "qvco", "coil", "lo_buffer", "div_tap", "cml_div23", "cml_to_cmos", "cmos_div23",
             "prog_latch", "ref_buffer", "dtc", "pfd", "pump", "loop_filter"]

# Bits of the logic's output vector, MSB first, as rtl/natiq_cosim.sv packs them.
OUTPUTS = ([f"code{bit}" for bit in range(6, -1, -1)] + [f"d{bit}" for bit in range(3, -1, -1)]
           + [f"band{bit}" for bit in range(3, -1, -1)] + [f"icode{bit}" for bit in range(4, -1, -1)]
           + ["preset1", "preset0"] + [f"trim{bit}" for bit in range(5, -1, -1)])


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))


# ---------------------------------------------------------------------------
# logic in the loop
# ---------------------------------------------------------------------------
def logic_model_file(folder):
    """The compiled logic, linked into the run folder: ngspice lowers the case of paths in sim_args."""
    link = Path(folder) / "natiq_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(rtl.build("natiq_cosim"))
    return link.name


STATIC = {"band": 4, "icode": 5, "preset": 2}
DRIVEN = ("code", "d", "trim")


def static_lines(settings):
    """The preset registers' outputs (band, pump code, filter preset), held from the start."""
    lines = []
    for name, width in STATIC.items():
        value = int(settings[name])
        for bit in range(width):
            level = "{vdd}" if value >> bit & 1 else "0"
            lines.append(f"vs_{name}{bit} s_{name}{bit} 0 {level}")
            lines.append(f"rs_{name}{bit} s_{name}{bit} {name}{bit} 500")
    return "\n".join(lines)


def _release_line(release):
    """The logic's reset, released at a fixed time (s) or at a time given as an expression."""
    if isinstance(release, str):
        return f"vrst_ground rst_ground 0 0\nbrst rst_source rst_ground v = {{vdd}}*0.5*(1 - tanh((time - ({release}))/25p))"
    return f"vrst rst_source 0 pwl(0 {{vdd}} {release * 1e12:.1f}p {{vdd}} {release * 1e12 + 100:.1f}p 0)"


def logic_lines(settings, folder, release):
    """The co-simulated loop logic; its DTC code, ratio bits and flop trim drive the blocks through 500 Ohm."""
    target = logic_model_file(folder)
    arguments = " ".join(f'"+{name}={value}"' for name, value in settings.items())
    digital = " ".join(f"l_{name}" for name in OUTPUTS)
    driven = " ".join(f"g_{name}" for name in OUTPUTS)
    series = "\n".join(f"rg_{name} g_{name} {name} 500" for name in OUTPUTS if name.startswith(DRIVEN))
    return f"""
* ---------------------------------------------------------------- loop logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
ain [clk sign] [l_clk l_sign] to_logic
{_release_line(release)}
ainr [rst_source] [l_rst] to_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["{target}" {arguments}]
alogic [l_clk l_rst l_sign] [{digital}] loop_logic
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=100p t_fall=100p
aout [{digital}] [{driven}] to_analog
{series}
{static_lines(settings)}
"""


# ---------------------------------------------------------------------------
# settling run: transistor reference path, detector, pump and filter
# ---------------------------------------------------------------------------
def oscillator_expression(curve):
    """The fitted oscillator, f(vctrl) in Hz, as an ngspice expression held inside the window."""
    coefficients = curve.convert().coef
    control = f"min(max(v(vctrl),{CONTROL_WINDOW[0] - 0.2}),{CONTROL_WINDOW[1] + 0.2})"
    return "+".join(f"({value:.9e})*pwr({control},{power})" if power else f"({value:.9e})"
                    for power, value in enumerate(coefficients))


def preset(vctrl):
    """The filter's nodes preset to the fitted lock voltage."""
    return " ".join(f"v({node})={vctrl:.4f}" for node in ("filterin", "vctrl", "xfilter.zero"))


def reference_gate(start):
    """Zero until start (an expression in time), then one. The reference rests at its mean and starts
    at a trough, where its AC-coupled squarer takes no bias step. Started at a zero crossing, the
    squarer's input bias settled over six edges and moved the delayed edges by 190, 76, 31 and 13 ps
    at tt, which read as a start error of 75 to 120 ps at the loop's meeting edge."""
    return f"0.5*(1 + tanh((time - ({start}))/20p))"


def settling_deck(plan):
    stop = (SETTLING_CYCLES + REFERENCE_SHIFT) * PERIOD
    ratio = "(16 + 8*v(n3)/{vdd} + 4*v(n2)/{vdd} + 2*v(n1)/{vdd} + v(n0)/{vdd})"
    frequency = oscillator_expression(plan["curve"])
    return f"""
* KLU gives the same edges within 0.7 ps rms in 0.85 of the time
.option method=trap klu
.option reltol={plan.get("reltol", SETTLING_RELTOL)}
.param fref={REFERENCE} shift={REFERENCE_SHIFT * PERIOD} tstep={(STEP_CYCLE + REFERENCE_SHIFT + 0.25) * PERIOD} step={SETTLING_STEP}

* ---------------------------------------------------------------- supply and reference
vsupply vdd 0 {{vdd}}
vpower en 0 {{vdd}}
* rests at its mean and starts at a trough, SETTLING_LEAD edges ahead of edge 0
bstep refstep 0 v = {{vdd/2}} + 0.4*sin(2*pi*fref*(time - shift - step*(time > tstep)))*{reference_gate(f'{(REFERENCE_SHIFT - SETTLING_LEAD - 0.25) * PERIOD:.6e}')}
rref refstep refin 50

* ---------------------------------------------------------------- transistor blocks
xbias vdd 0 en ib_pump ib_cml1 ib_cml2 ib_vco bias
xload1 ib_cml1 ib_cml1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xload2 ib_cml2 ib_cml2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xload3 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xref vdd 0 refin refout clk ref_buffer
xdtc vdd 0 refout {bus('code', 7)} {bus("trim", 6)} div refdel sign dtc
xpfd vdd 0 refdel div up upb dn dnb wide pfd
xpump vdd 0 ib_pump up upb dn dnb {bus('icode', 5)} pumpout pump
vfilter pumpout filterin 0
xfilter vdd 0 filterin vctrl preset1 preset0 loop_filter

* ---------------------------------------------------------------- fitted oscillator and divider
* the varactor load that the oscillator bench measured at this corner
cvaractor vctrl 0 {plan['varactor']:.4e}
* divider phase against the reference, in reference cycles
bphase 0 theta i = 1e-9*(({frequency})/{ratio} - fref)
cphase theta 0 1e-9
bdivider div 0 v = {{vdd}}*(0.5 + 0.5*tanh(60*sin(2*pi*(fref*time + v(theta)))))
* oscillator phase against the channel, in cycles
bdrift 0 drift i = 1e-9*(({frequency}) - {plan['channel'] * 1e6})
cdrift drift 0 1e-9
* the ratio bits load at each divider edge, as prog_latch does, once the logic drives them
.model to_divider adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
vlatching latching 0 pwl(0 0 {LATCH_START * PERIOD * 1e12:.1f}p 0 {LATCH_START * PERIOD * 1e12 + 10:.1f}p {{vdd}})
adivider [div latching] [l_div l_latching] to_divider
.model latch_gate d_and rise_delay=1p fall_delay=1p
agate [l_div l_latching] l_load latch_gate
.model ratio_low d_dff clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=10p fall_delay=10p
.model ratio_high d_dff clk_delay=50p set_delay=50p reset_delay=50p ic=1 rise_delay=10p fall_delay=10p
alatch3 l_d3 l_load null null m3 null ratio_high
alatch2 l_d2 l_load null null m2 null ratio_low
alatch1 l_d1 l_load null null m1 null ratio_low
alatch0 l_d0 l_load null null m0 null ratio_high
.model latch_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p
alatched [m3 m2 m1 m0] [n3 n2 n1 n0] latch_out
{logic_lines(plan['logic'], plan['folder'], (REFERENCE_SHIFT + 0.75) * PERIOD)}
{filter_hold(plan['vctrl'], f"{(REFERENCE_SHIFT + HOLD_RELEASE) * PERIOD:.6e}")}
.ic v(theta)={plan['theta']:.6f} v(drift)=0 {preset(plan['vctrl'])}
.tran 5p {stop * 1e12:.1f}p 0 {SETTLING_MAX_STEP * 1e12:.0f}p
.control
set xtrtol={plan.get("trtol", XSPICE_TRTOL)}
run
wrdata settling.txt v(refdel) v(div) v(vctrl) v(drift) i(vfilter) v(sign) v(theta) {" ".join(f"v(trim{bit})" for bit in range(5, -1, -1))}
.endc
"""


def _whole_cycles(time, phase):
    """Times at which a rising phase (in cycles) passes each whole number."""
    marks = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    if marks.size == 0 or np.any(np.diff(phase) <= 0):
        raise measure.MeasureError("the divider phase must rise through at least one whole cycle")
    return np.interp(marks, phase, time)


def settling_run(folder, plan, name="settling"):
    deck = settling_deck(plan).replace("wrdata settling.txt", f"wrdata {name}.txt")
    ngspice.simulate(folder, name, deck, SETTLING_CELLS, timeout=5400)
    table = ngspice.read_table(folder / f"{name}.txt", 13)
    supply = kit.vdd()
    time = table[:, 0]
    reference = measure.crossings(time, table[:, 1], supply / 2)
    # the fitted divider's edges, where its phase passes a whole cycle; its phase is smooth in time,
    # so it interpolates far better than its sharp output
    phase = REFERENCE * time + table[:, 7]
    divider = _whole_cycles(time, phase)
    stop = time[-1]
    start = stop - 20 * PERIOD

    # the flop's sign just before each of the last reference edges, long after its capture
    samples = reference[-SIGN_CYCLES:] - PERIOD / 4
    trim = (table[-1, 8:] > supply / 2) @ (1 << np.arange(5, -1, -1))
    step_at = (STEP_CYCLE + REFERENCE_SHIFT + 0.25) * PERIOD
    return {
        "lock_ppm": abs(lock_measure.frequency_error_ppm(time, table[:, 4], start, stop, plan["channel"] * 1e6)),
        "phase_error_ps": lock_measure.last_cycles_error(divider, reference, PERIOD) * 1e12,
        "sign_high": lock_measure.high_share(time, table[:, 6], samples, supply),
        "trim": int(trim),
        "vctrl": float(table[-1, 3]),
        "step_vctrl": float(np.interp(step_at, time, table[:, 3])),
        "step_time": step_at,
        "cpu": ngspice.cpu_under(folder),
        "table": table,
        "reference": reference,
        "divider": divider,
    }


def tolerance_check(folder, plan):
    """The settling run at its own tolerance and at a four times tighter one, side by side, and the
    difference of their divider-to-reference errors cycle by cycle."""
    runs = ngspice.side_by_side((settling_run, *part(folder, "settling", plan)),
                                (settling_run, *part(folder, "settling_tight", dict(plan, reltol=SETTLING_RELTOL / 4))))
    errors = [lock_measure.phase_errors(run["divider"], run["reference"], PERIOD)[1] for run in runs]
    count = min(error.size for error in errors)
    difference = (errors[0][:count] - errors[1][:count]) * 1e12
    ngspice.emit("tolerance_rms_ps", float(np.sqrt(np.mean(difference ** 2))), "ps, settling run against reltol/4")
    ngspice.emit("tolerance_max_ps", float(np.max(np.abs(difference))), "ps, settling run against reltol/4")
    for run, name in zip(runs, ("settling", "settling_tight")):
        ngspice.emit(f"{name}_cpu_s", run["cpu"], "s")


def part(folder, name, plan):
    """A run folder of its own below folder, and the plan pointed at it, for runs side by side."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    return place, dict(plan, folder=place)


# ---------------------------------------------------------------------------
# whole transistor core, started in lock
# ---------------------------------------------------------------------------
# The whole core's oscillator still rises by 1 to 2 MHz from 25 to 45 ns after a start from rest
# (tt and ff) and moves by under 0.3 MHz after that, so the divider leaves reset at 45 ns.
WARM_UP = 45e-9
# The run stops here and reads the oscillator's frequency from 1 ns after the divider's release.
TRIM_STOP  = WARM_UP + 16e-9
READ_START = WARM_UP + 1e-9
# The trim enters the filter hold through a tanh, because the kit varactor's cosh overflows on a
# sharp step; the reference is timed from the divider's first rising edge after it has settled.
TRIM_RAMP   = 0.4e-9
TRIM_CENTRE = TRIM_STOP + 2e-9
ARMED       = TRIM_STOP + 6e-9
# the longest wait for that edge, one divider period at the reset ratio and a margin
FIRST_EDGE = 12e-9
# The run's own frequency read and the written table's can differ by an edge at the window's ends,
# a few ppm; a cycle missed in the count moves it by about 3%.
TRIM_AGREEMENT = 100e-6
RESET_RELEASE = 0.75
# The reference starts at a trough (reference_gate) CORE_LEAD edges ahead of its edge 0, with the
# logic in reset, and the filter is held until just before the meeting edge, so that the two cycles
# at the reset ratio do not kick it. It cannot start before the divider's first edge, which sets its
# timing, so CORE_LEAD edges must fit into reference_offset.
CORE_LEAD = 0
HOLD_RELEASE = 1.5
MIXER_LOAD = "w=10 l=10"


def filter_hold(voltage, release):
    """The filter's nodes held at the lock voltage (volts, or an expression) until release (an
    expression in time), as the preset switch holds them at its own fractions of vdd in CAL and
    SEARCH. The tanks' start-up pushes charge through the varactors into vctrl, and without the hold
    that charge moved the oscillator by up to 1.4% over 40 ns."""
    target = f"({voltage})" if isinstance(voltage, str) else f"{voltage:.5f}"
    lines = []
    for index, node in enumerate(("filterin", "vctrl", "xfilter.zero")):
        lines.append(f"bhold{index} {node} 0 i = 0.1*(v({node}) - {target})*0.5*(1 - tanh((time - ({release}))/20p))")
    return "\n".join(lines)


def reference_offset(plan):
    """Time from the divider's first edge to the reference's first rising edge. The logic leaves reset
    after that edge and holds the reset ratio for two more divider periods, so the third delayed edge,
    the first that carries a cleared accumulator's code (about g), meets the divider's fourth edge."""
    delay = float(np.interp(float(plan["logic"]["gain"]), np.arange(plan["delays"].size), plan["delays"]))
    return 3 * RESET_RATIO / (plan["channel"] * 1e6) - delay - 2 * PERIOD


def trim_lines(target, slope, level, offset, length):
    """Control lines that run to TRIM_STOP, read the mean frequency of v(tap_p) from READ_START, set vtrim to (target - frequency)/slope and go on to the first rising edge after
    ARMED (v(seen)). There vshift is set to the reference's start, offset after that edge (tfirst, in
    ns), and the run ends length after the start. The whole cycles between the first and last edges
    come from the first period, which holds within 0.1% over the window."""
    start = f"{READ_START:.6e}"
    return f"""\
stop when time > {TRIM_STOP:.6e}
run
delete all
let trim_stop = time[length(time) - 1]
let trim_frequency = 0
meas tran trim_first when v(tap_p)={level:.6f} rise=1 from={start}
meas tran trim_second when v(tap_p)={level:.6f} rise=2 from={start}
meas tran trim_last when v(tap_p)={level:.6f} rise=last from={start}
let trim_frequency = floor((trim_last - trim_first)/(trim_second - trim_first) + 0.5)/(trim_last - trim_first)
let trim_vctrl = ({target:.9e} - trim_frequency)/{slope:.9e}
print trim_stop trim_frequency trim_vctrl
* A resume after the run's last time point starts the analysis again, which the co-simulated logic
* cannot follow, so each resume waits for the stop before it.
if trim_frequency > 0
  alter vtrim dc = trim_vctrl
  stop when v(seen) > 0.5
  resume
  delete all
  if v(seen)[length(time) - 1] > 0.5
    let trim_shift = v(tfirst)[length(time) - 1]*1e-9 + {offset:.6e}
    let trim_end = trim_shift + {length:.6e}
    alter vshift dc = trim_shift
    print trim_shift trim_end
    stop when time > $&trim_end
    resume
  end
end"""


def core_deck(plan, cycles, name):
    """Every analog block on transistors, in one run from rest. The filter is held at the curve's lock
    voltage while the oscillator warms up, and the divider leaves reset at WARM_UP. At TRIM_STOP the run
    reads the oscillator's frequency and moves the hold's target by the trim (trim_lines), and the
    bench notes the time of the divider's first rising edge after ARMED in tfirst (ns). The run stops
    there again and sets the time of the reference's edge 0 (v(shift), in s), reference_offset after
    that edge. The reference rests at its mean, which keeps the AC-coupled buffer settled, and starts
    CORE_LEAD edges before its edge 0. It is delayed by CORE_STEP from cycle CORE_STEP_CYCLE on. The
    filter is held until just before the meeting edge."""
    logic = plan["logic"]
    offset = reference_offset(plan)
    if offset < (CORE_LEAD + 0.5) * PERIOD:
        raise ngspice.SimulationError(f"the reference would start before the divider's first edge ({offset * 1e9:.2f} ns)")
    shift = "v(shift)"
    length = (cycles + 1.5) * PERIOD
    stop = ARMED + FIRST_EDGE + offset + length
    slope = float(plan["curve"].deriv()(plan["vctrl"]))
    control = trim_lines(plan["channel"] * 1e6, slope, kit.vdd() / 2, offset, length)
    target = f"{plan['vctrl']:.5f} + v(trim)*0.5*(1 + tanh((time - {TRIM_CENTRE:.6e})/{TRIM_RAMP * 1e12:.0f}p))"
    probes = " ".join(f"v(g_d{bit})" for bit in range(3, -1, -1))
    return f"""
.include "{kit.CIRCUITS / 'oscillator.spice'}"
.include "{kit.CIRCUITS / 'divider.spice'}"
* KLU gives the same edges within 0.1 ps in 0.6 of the time on this deck
.option {plan.get("method", CORE_METHODS[0])}
* A 1 TOhm shunt on every node gives the varactors' inner nodes a DC path; without it the
* operating point at ff with the drawn DTC found a singular matrix and failed at every step limit
.option rshunt=1e12
.param fref={REFERENCE} step={CORE_STEP}

* ---------------------------------------------------------------- supply and reference
vsupply vdd 0 {{vdd}}
vpower en 0 {{vdd}}
bref refstep 0 v = {{vdd/2}} + 0.4*sin(2*pi*fref*(time - {shift} - step*(time > {shift} + {(CORE_STEP_CYCLE + 0.25) * PERIOD:.6e})))*{reference_gate(f'{shift} - {(CORE_LEAD + 0.25) * PERIOD:.6e}')}
rref refstep refin 50

* ---------------------------------------------------------------- reference timing
* armed once the trim has settled and the divider output is low, seen at its next rising edge, and
* tfirst follows time (1 V a ns) until then
carmed armed 0 1p
barmed 0 armed i = 0.1*((v(div) < {{vdd/4}} && time > {ARMED:.6e}) || v(armed) > 0.5)*(1.1 - v(armed))
cseen seen 0 1p
bseen 0 seen i = 0.1*((v(div) > {{vdd/2}} && v(armed) > 0.5) || v(seen) > 0.5)*(1.1 - v(seen))
ctfirst tfirst 0 1p
btfirst 0 tfirst i = 1e-3*(v(seen) < 0.5)

* ---------------------------------------------------------------- trim and reference start
* Both are altered by the control lines, the trim (V) at the stop after the warm-up and the start (s)
* at the first edge after the trim; 1 s keeps the reference off until then. The expressions read
* them straight from independent sources: a B source in between cost 9% more Newton iterations in
* the warm-up, and tfirst in place of the start 20 to 30% more.
vtrim trim 0 0
vshift shift 0 1

* ---------------------------------------------------------------- blocks
xbias vdd 0 en ib_pump ib_cml1 ib_cml2 ib_vco bias
xref vdd 0 refin refout clk ref_buffer
xdtc vdd 0 refout {bus('code', 7)} {bus("trim", 6)} div refdel sign dtc
xpfd vdd 0 refdel div up upb dn dnb wide pfd
xpump vdd 0 ib_pump up upb dn dnb {bus('icode', 5)} pumpout pump
vfilter pumpout filterin 0
xfilter vdd 0 filterin vctrl preset1 preset0 loop_filter
xosc vdd 0 vctrl {bus('band', 4)} ib_vco lo_ip lo_in lo_qp lo_qn tap_p tap_n oscillator
xdiv vdd 0 ib_cml1 ib_cml2 divreset tap_p tap_n {bus('d', 4)} div divider
xmixip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixin lo_in 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}

* ---------------------------------------------------------------- sequencer steps played by the bench
* a smooth release, because the varactor model's cosh overflowed in the short steps that a
* source's corner forces there (ss, 30 ns)
vdivreset_ground divreset_ground 0 0
bdivreset divreset_source divreset_ground v = {{vdd}}*0.5*(1 - tanh((time - {WARM_UP + 50e-12:.6e})/25p))
rdivreset divreset_source divreset 500
{logic_lines(logic, plan['folder'], f"{shift} + {RESET_RELEASE * PERIOD:.6e}")}
{filter_hold(target, f"{shift} + {HOLD_RELEASE * PERIOD:.6e}")}

.ic v(xosc.ip)=1.0 v(xosc.in)=0.9 v(armed)=0 v(seen)=0 v(tfirst)=0 {preset(plan['vctrl'])}
.tran 4p {stop * 1e12:.1f}p 0 {plan.get('max_step', CORE_MAX_STEPS[0]) * 1e12:.0f}p
.control
{control}
wrdata {name}.txt v(refdel) v(div) v(tap_p) i(vfilter) i(vsupply) {probes} v(tfirst) v(vctrl)
.endc
"""


# The kit varactor's log(cosh()) can overflow in a step and stop the run, at a point that moves with
# the time steps (seen under trap at ss and, with the reference started at a trough, at tt, and under
# gear at tt). A run that stops so is made again from rest with a shorter step limit, and only then
# under gear, which runs the oscillator about 0.4% slow at 50 steps a cycle. Trap's own phase error at
# a step limit h is about (2 pi f h)^2 / 12, 1260 ppm at 8 ps and 965 ppm at 7 ps, so the frequency
# that sets the trim must come from the same method and step limit as the cycles after it, as it does
# in one run.
CORE_METHODS = ("method=trap klu xmu=0.49", "method=gear maxord=2 klu")
CORE_MAX_STEPS = (8e-12, 7e-12, 6e-12)


def core_run(folder, plan, cycles, name="core"):
    """The core deck, made again with shorter step limits if it stalls."""
    for max_step in CORE_MAX_STEPS:
        try:
            text = ngspice.simulate(folder, name, core_deck(dict(plan, max_step=max_step), cycles, name),
                                    ALL_CELLS, timeout=5400)
            break
        except ngspice.SimulationError:
            log = (Path(folder) / f"{name}.log").read_text()
            if "Timestep too small" not in log and "out of range for cosh" not in log:
                raise
            print(f"note: {name} stalled under {plan.get('method', CORE_METHODS[0])} at a "
                  f"{max_step * 1e12:.0f} ps step limit", file=sys.stderr)
    else:
        raise CoreMethodError(name)
    read = ngspice.measures(text)
    table = ngspice.read_table(folder / f"{name}.txt", 11)
    supply = kit.vdd()
    time = table[:, 0]
    oscillator = measure.crossings(time, table[:, 3], supply / 2)
    first = float(table[-1, 10]) * 1e-9
    if not ARMED < first < time[-1]:
        raise measure.MeasureError(f"{name}: the divider gave no rising edge after the trim")
    checked = trim_agrees(read, oscillator)
    return {
        "time": time,
        "reference": measure.crossings(time, table[:, 1], supply / 2),
        "divider": measure.crossings(time, table[:, 2], supply / 2),
        "oscillator": oscillator,
        "current": table[:, 4],
        "supply": table[:, 5],
        "bits": table[:, 6:10],
        "vctrl": table[:, 11],
        "first": first,
        "frequency": checked,
        "trim": read["trim_vctrl"],
        "max_step": max_step,
    }


def running_frequency(oscillator, start, stop):
    """Mean frequency of the oscillator's rising edges from start to stop, both included."""
    edges = np.asarray(oscillator, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the oscillator edges must rise from edge to edge")
    running = edges[(edges >= start) & (edges <= stop)]
    if running.size < 3:
        raise measure.MeasureError(f"{running.size} oscillator edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, three or more needed")
    return (running.size - 1) / (running[-1] - running[0])


def trim_agrees(read, oscillator):
    """The frequency that the run read at its stop (trim_lines), once the written table's edges over the
    same window give it within TRIM_AGREEMENT."""
    for name in ("trim_stop", "trim_frequency", "trim_vctrl"):
        if name not in read:
            raise measure.MeasureError(f"the run printed no {name}")
    frequency = read["trim_frequency"]
    table = running_frequency(oscillator, READ_START, read["trim_stop"])
    if not abs(frequency / table - 1) < TRIM_AGREEMENT:
        raise measure.MeasureError(f"the run read {frequency / 1e6:.3f} MHz at its stop, its table "
                                   f"{table / 1e6:.3f} MHz")
    return frequency


def expected_ratios(run, supply):
    """For each divider period, the ratio that the logic presented at the divider edge that opened it."""
    return lock_measure.ratios_at(run["time"], run["bits"], run["divider"][:-1], supply)


class CoreMethodError(RuntimeError):
    pass


def core_figures(folder, plan, cycles):
    try:
        return _core_figures(folder, plan, cycles)
    except CoreMethodError:
        print("note: the core run is made again under gear", file=sys.stderr)
        return _core_figures(folder, dict(plan, method=CORE_METHODS[1]), cycles)


def _core_figures(folder, plan, cycles):
    """One run gives the whole core's frequency at the curve's lock voltage, trims vctrl to the channel
    from it and times the reference from its first divider edge after the trim (reference_offset),
    delayed by CORE_STEP from cycle CORE_STEP_CYCLE on."""
    supply = kit.vdd()
    target = plan["channel"] * 1e6
    run = core_run(folder, plan, cycles)
    frequency = run["frequency"]
    shift = run["first"] + reference_offset(plan)
    # the step comes at a crest of the source, where the AC-coupled squarer sees no jump; at a zero
    # crossing a 20 ps step jumps the source by 4.8 mV, and the squarer's bias takes up part of it
    step_time = shift + (CORE_STEP_CYCLE + 0.75) * PERIOD
    trimmed = running_frequency(run["oscillator"], ARMED, shift)
    figures = {"cpu": ngspice.cpu_under(folder), "core_frequency": frequency, "vctrl": plan["vctrl"] + run["trim"],
               "method": plan.get("method", CORE_METHODS[0]), "max_step": run["max_step"],
               "frequency_error_ppm": (frequency / target - 1) * 1e6,
               "trimmed_error_ppm": (trimmed / target - 1) * 1e6,
               "core_frequency_trimmed": trimmed}
    meeting = shift

    # count over the periods after the first aligned edge
    edges = run["divider"][run["divider"] > meeting - PERIOD / 2]
    counts = lock_measure.periods_in_cycles(run["oscillator"], edges)
    figures["count_errors"] = lock_measure.count_errors(counts, expected_ratios({**run, "divider": edges}, supply))
    figures["periods"] = int(counts.size)

    # net pump charge a cycle, between the middles of reference periods, against its trend before the step
    bounds = run["reference"][run["reference"] > meeting - PERIOD / 2][:cycles + 1] + PERIOD / 2
    charges = lock_measure.charge_per_cycle(run["time"], run["current"], bounds)
    affected = run["reference"][run["reference"] > step_time]
    if affected.size == 0:
        raise measure.MeasureError("no reference edge follows the step")
    # the first cycle carries the reset kick, so the trend starts after it
    step_cycle = int(np.searchsorted(bounds, affected[0])) - 1
    figures["correction_sign"] = lock_measure.correction_sign(charges[1:], step_cycle - 1, CORE_STEP, plan["icp"])
    figures["step_charge_fc"] = lock_measure.step_charge(charges[1:], step_cycle - 1) * 1e15
    figures["charges"] = charges[1:]
    figures["step_cycle"] = step_cycle - 1

    # supply power over the same cycles
    inside = (run["time"] >= bounds[0]) & (run["time"] <= bounds[-1])
    figures["power_mw"] = float(-np.trapezoid(run["supply"][inside], run["time"][inside])
                                / (bounds[-1] - bounds[0]) * supply * 1e3)
    # errors from the first edge that follows the accumulator, the third after the reference starts
    divider, phase = lock_measure.phase_errors(run["divider"], run["reference"], PERIOD)
    figures["errors_ps"] = phase[divider > shift + 1.5 * PERIOD] * 1e12
    figures["run"] = run
    return figures


# ---------------------------------------------------------------------------
# block characterisation at this corner
# ---------------------------------------------------------------------------
def lock_voltage(curve, frequency):
    grid = np.linspace(CONTROL_WINDOW[0] - 0.1, CONTROL_WINDOW[1] + 0.1, 1201)
    values = curve(grid) - frequency
    crossing = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if crossing.size == 0:
        raise ngspice.SimulationError(f"the band does not reach {frequency / 1e6:.1f} MHz near the control window")
    index = crossing[np.argmin(np.abs(grid[crossing] - np.mean(CONTROL_WINDOW)))]
    return float(np.interp(0.0, [values[index], values[index + 1]], [grid[index], grid[index + 1]]))


def choose_band(folder, channel, supply):
    """The band whose mid-rail frequency lies nearest the channel, found from a few bands."""
    from natiq.benches import vco
    voltages = [CONTROL_WINDOW[0], supply / 2, CONTROL_WINDOW[1]]
    seen = {}

    def look(bands):
        missing = [band for band in bands if 0 <= band <= 15 and band not in seen]
        if missing:
            result = vco.characterise(folder, missing, voltages, name=f"bands_{'_'.join(map(str, missing))}")
            for band in missing:
                seen[band] = result["results"][band]
                seen[band]["varactor"] = result["capacitance"]

    # two bands give the step per band, the guess is run, and a neighbour only where the guess
    # lies more than half a step from the channel
    look([7, 8])
    middle = {band: float(seen[band]["curve"](supply / 2)) for band in seen}
    per_band = middle[8] - middle[7]
    guess = int(np.clip(round(8 + (channel * 1e6 - middle[8]) / per_band), 0, 15))
    look([guess])
    away = channel * 1e6 - float(seen[guess]["curve"](supply / 2))
    if abs(away) > per_band / 2:
        look([guess + int(np.sign(away))])
    middle = {band: float(seen[band]["curve"](supply / 2)) for band in seen}
    band = min(middle, key=lambda key: abs(middle[key] - channel * 1e6))
    return band, seen[band]


# ---------------------------------------------------------------------------
# the model on the same starts
# ---------------------------------------------------------------------------
def model_params(plan, filter_values, icp_up, icp_down, frequency=None, excess=None):
    from natiq import edge_model
    curve = plan["curve"]
    vctrl = plan["vctrl"]
    kvco = float(curve.deriv()(vctrl))
    return edge_model.Params(filter=filter_values, dtc_curve=plan["delays"] - plan["delays"][0],
                             channel=plan["channel"], icp_up=icp_up, icp_down=icp_down, kvco=kvco,
                             v0=vctrl, f0=frequency or plan["channel"] * 1e6, dtc_gain=float(plan["logic"]["gain"]), pump_excess=excess)


STEP_LEAD = 8


def meeting_index(divider, meeting_after):
    """Index of the first divider edge after the filter's release, the edge where the loop starts."""
    index = int(np.searchsorted(divider, meeting_after))
    if index >= divider.size:
        raise measure.MeasureError("no divider edge after the filter's release")
    return index


def write_settling_table(path, measured, modelled, step_index):
    """The settling run's and the model's divider-to-reference error by cycle from the meeting edge."""
    with open(path, "w") as handle:
        handle.write("cycle,step_ps,run_ps,model_ps\n")
        for cycle, (run, model) in enumerate(zip(measured, modelled)):
            step = SETTLING_STEP * 1e12 if cycle >= step_index else 0.0
            handle.write(f"{cycle},{step:.1f},{run * 1e12:.4f},{model * 1e12:.4f}\n")


def settling_gap(settled, params, table=None):
    """Largest gap between the model's and the settling run's response to the reference step, as a
    share of the step. The model starts at the run's meeting edge with the run's own lag there, so both
    carry the same start, and the gap is taken against its mean over the STEP_LEAD cycles before the step."""
    from natiq import edge_model
    divider, errors = lock_measure.phase_errors(settled["divider"], settled["reference"], PERIOD)
    first = meeting_index(divider, (REFERENCE_SHIFT + HOLD_RELEASE) * PERIOD)
    measured = errors[first:]
    step_index = int(np.searchsorted(divider, settled["step_time"])) - first
    if step_index < STEP_LEAD or step_index >= measured.size - 20:
        raise measure.MeasureError("the step must fall after the cycles that set its baseline and 20 cycles before the end")
    run = edge_model.simulate(params, measured.size, edge_model.Start(vctrl=params.v0, step=SETTLING_STEP,
                                                                       step_cycle=step_index, lag=float(measured[0])))
    if table:
        write_settling_table(table, measured, run.phase_error[:measured.size], step_index)
    return lock_measure.gap_after_step(measured, run.phase_error[:measured.size], step_index, STEP_LEAD, SETTLING_STEP)


def core_gap(core, params):
    """Largest gap between the model's and the core run's charge a cycle after the reference step, as a
    share of the pump current times the step. The model starts at the meeting edge with the run's lag there."""
    from natiq import edge_model
    charges = core["charges"]
    step_cycle = core["step_cycle"]
    run = edge_model.simulate(params, charges.size, edge_model.Start(vctrl=params.v0, step=CORE_STEP,
                                                                     step_cycle=step_cycle, lag=core["errors_ps"][0] * 1e-12))
    return lock_measure.gap_after_step(charges, run.pump_charge, step_cycle, step_cycle, params.icp_up * CORE_STEP)


def model_inputs(folder, plan):
    """The corner's fitted filter with the varactor load, the pump current at the plan's code and the
    pump's measured transfer beyond its straight line at the lock voltage."""
    from natiq import pump_measure
    from natiq.benches import model, pump
    frequency, response = model.filter_response(folder)
    filter_values, _ = model.fitted_filter(frequency, response)
    currents, _ = model.pump_currents(folder)
    icp = float(currents[int(plan["logic"]["icode"])])
    offsets, charges = pump.transfer(folder, plan["vctrl"])
    return {"filter": filter_values.loaded(plan["varactor"]), "icp": icp,
            "excess": pump_measure.excess_times(offsets, charges, icp, icp)}


def model_gaps(folder, plan, settled, core, inputs):
    """Both runs start from the held lock voltage, and the core's oscillator runs at its own trimmed
    frequency."""
    icp, excess = inputs["icp"], inputs["excess"]
    settling = model_params(plan, inputs["filter"], icp, icp, excess=excess)
    whole = model_params(dict(plan, vctrl=core["vctrl"]), inputs["filter"], icp, icp, core["core_frequency_trimmed"], excess)
    return {"settling": settling_gap(settled, settling, Path(folder) / "settling_model.csv"),
            "core": core_gap(core, whole)}


def start_phase(delays, gain, channel):
    """The fitted divider's phase at the start, in reference cycles. The logic leaves reset after the
    reference's edge 0 and the divider runs at the reset ratio of 25 until edge 2, which meets its
    delayed reference edge (the DTC holds the reset code, about g); later edges follow the accumulator.
    The phase runs at the divider's own rate from the start, so it is counted back from that meeting."""
    delay = float(np.interp(gain, np.arange(delays.size), delays))
    meeting = (REFERENCE_SHIFT + 2) * PERIOD + delay
    return -((channel * 1e6 / RESET_RATIO * meeting) % 1.0)


def band_plan(folder, channel):
    """Band, fitted oscillator and lock voltage for the channel, and the logic's settings."""
    supply = kit.vdd()
    bands = Path(folder) / "bands"
    bands.mkdir(parents=True, exist_ok=True)
    band, oscillator = choose_band(bands, channel, supply)
    curve = oscillator["curve"]
    return {
        "folder": folder,
        "channel": channel,
        "band": band,
        "curve": curve,
        "varactor": oscillator["varactor"],
        "vctrl": lock_voltage(curve, channel * 1e6),
        "icp": PUMP_CODE * PUMP_STEP,
        "logic": {"channel": channel, "lms": 1, "offset": 1, "band": band, "icode": PUMP_CODE, "preset": 0,
                  "trim": 32},
    }


def with_dtc(plan, delays):
    """The plan with the DTC's curve, the logic's gain from it and the fitted divider's start phase."""
    delays = np.asarray(delays, dtype=float)
    lsb = (delays[-1] - delays[0]) / (delays.size - 1)
    gain = 1 / (plan["channel"] * 1e6) / lsb
    if gain > 127:
        raise ngspice.SimulationError(f"the DTC spans {delays[-1] - delays[0]:.3e} s, under one VCO period")
    logic = {"channel": plan["channel"], "gain": f"{gain:.6f}", **plan["logic"]}
    return dict(plan, lsb=lsb, delays=delays, theta=start_phase(delays, gain, plan["channel"]), logic=logic)


def plan_for(folder, channel):
    """The plan, from the band choice and the DTC's curve side by side."""
    from natiq.benches import dtc
    early, delays = ngspice.side_by_side((band_plan, folder, channel), (dtc.curve, folder))
    return with_dtc(early, delays)


def closed_loop(folder, channel, cycles, settling=True):
    """The plan, the core's figures and, with settling, the settling run's and the model's block runs.
    Each run starts once what it needs is in: the model's block runs as soon as the band is known,
    and the settling run and the core runs side by side once the DTC's curve is in."""
    from natiq.benches import dtc
    stage(f"band choice and the DTC's code runs side by side, DTC {kit.dtc_source()}")
    with ThreadPoolExecutor(5) as pool:
        early = pool.submit(band_plan, folder, channel)
        delays = pool.submit(dtc.curve, folder)
        inputs = pool.submit(lambda: model_inputs(*part(folder, "inputs", early.result()))) if settling else None
        plan = with_dtc(early.result(), delays.result())
        stage(f"band {plan['band']}, {'the settling run beside ' if settling else ''}the whole-core run of "
              f"{cycles} reference cycles")
        settled = pool.submit(settling_run, *part(folder, "settling", plan)) if settling else None
        core = pool.submit(core_figures, *part(folder, "core", plan), cycles)
        return plan, core.result(), settled and settled.result(), inputs and inputs.result()


def stage(text):
    """A line on the error stream as a stage of the bench starts."""
    print(f"loop at {kit.corner_name()}: {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="closed-loop runs of the synthesizer at one corner")
    parser.add_argument("--channel", type=int, default=2441)
    parser.add_argument("--hop", type=int, default=2480)
    parser.add_argument("--model-only", action="store_true", help="characterise the blocks and run the loop model")
    parser.add_argument("--whole", action="store_true", help="only the whole transistor core, 40 reference cycles")
    parser.add_argument("--tolerance", action="store_true",
                        help="the settling run again at a four times tighter tolerance, and the difference")
    arguments = parser.parse_args()
    folder = ngspice.run_folder("model" if arguments.model_only else "loop")

    try:
        if arguments.model_only:
            from natiq.benches import model
            # the bit-swap fault's longest chain is the model bench's, so its runs go next after the loop's
            ngspice.take_cores_ahead(1)
            model.run(folder, arguments.channel, arguments.hop)
            return
        # the closed-loop runs are the longest chain in sign-off, so they take a larger share of the
        # cores and a free core ahead of every other bench's runs
        ngspice.set_priority(-5, "the closed-loop runs take an equal share of the cores")
        ngspice.take_cores_ahead(2)
        if arguments.tolerance:
            plan = plan_for(folder, arguments.channel)
            tolerance_check(folder, plan)
            return
        plan, core, settled, inputs = closed_loop(folder, arguments.channel, 40 if arguments.whole else CORE_CYCLES,
                                                  settling=not arguments.whole)
        ngspice.emit("band", plan["band"])
        ngspice.emit("lock_vctrl_v", plan["vctrl"], "V")
        plan_runs = [Path(folder) / "bands", Path(folder) / "dtc_timing", *Path(folder).glob("dtc_curve_*")]
        ngspice.emit("plan_cpu_s", sum(ngspice.cpu_under(run) for run in plan_runs),
                     "s, band choice and DTC curve")
        if settled:
            ngspice.emit("lock_ppm", settled["lock_ppm"], f"ppm, settling run, {kit.source_note()}")
            ngspice.emit("phase_error_ps", settled["phase_error_ps"], f"ps, settling run, {kit.source_note()}")
            ngspice.emit("sign_high_share", settled["sign_high"], f"of the last {SIGN_CYCLES} cycles, settling run, {kit.source_note()}")
            ngspice.emit("final_trim", settled["trim"])
            ngspice.emit("settling_cpu_s", settled["cpu"], "s")
            ngspice.emit("settling_cpu_ms_per_cycle", settled["cpu"] / SETTLING_CYCLES * 1e3,
                         "ms of CPU a reference cycle, settling run (the model's is model_cpu_us_per_cycle)")
        ngspice.emit("count_errors", core["count_errors"], f"whole transistor core, {kit.source_note()}")
        ngspice.emit("counted_periods", core["periods"])
        ngspice.emit("correction_sign", core["correction_sign"], f"whole transistor core, {kit.source_note()}")
        ngspice.emit("step_charge_fc", core["step_charge_fc"], "fC a cycle")
        ngspice.emit("power_mw", core["power_mw"], f"mW, whole transistor core, {kit.source_note()}")
        ngspice.emit("core_start_error_ps", core["errors_ps"][0], "ps")
        ngspice.emit("core_frequency_error_ppm", core["frequency_error_ppm"], "ppm at the curve's vctrl, before the trim")
        ngspice.emit("core_trimmed_error_ppm", core["trimmed_error_ppm"], "ppm after the trim, before the reference starts")
        ngspice.emit("core_cpu_s", core["cpu"], f"s, {core['method']}, {core['max_step'] * 1e12:.0f} ps step limit")
        if settled:
            gap = model_gaps(folder, plan, settled, core, inputs)
            ngspice.emit("settling_model_error_pct", gap["settling"] * 100, "%")
            ngspice.emit("core_model_error_pct", gap["core"] * 100, "%")
            ngspice.emit("model_error_pct", max(gap.values()) * 100, "%, model against schematic runs")
    except (ngspice.SimulationError, measure.MeasureError, rtl.RtlError) as error:
        sys.exit(f"loop: {error}")


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    main()
