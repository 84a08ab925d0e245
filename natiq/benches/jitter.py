# ---------------------------------------------------------------------------
# natiq/benches/jitter.py  edge noise and the jitter estimate
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from natiq import jitter, kit, loop, measure, ngspice
from natiq.benches import dtc

REFERENCE = 96e6
PERIOD = 1 / REFERENCE
MID_CODE = 64
TRIM = 32
EDGE_LOW = 10e3

# ---------------------------------------------------------------- edge runs
EDGE_CELLS = ["ref_buffer", "dtc"]
EDGE_PERIODS = 7
EDGE_STEP = "2p"
NOISE_SWEEP = "dec 10 1e3 1e11"


@dataclass(frozen=True)
class Stage:
    cell: str
    instance: str
    devices: str
    gate: str
    drain: str
    edge: str


# Each stage's output edge, in order from the source's rising edge. The ref_buffer's input node g
# is AC coupled and slow, so its noise voltage is added through the first stage's transconductance.
REFERENCE_STAGES = [
    Stage("ref_buffer", "xref", "xsquare1", "g",  "s1",  "fall"),
    Stage("ref_buffer", "xref", "xsquare2", "s1", "s2",  "rise"),
    Stage("ref_buffer", "xref", "xdtc1",    "s2", "o1",  "fall"),
    Stage("ref_buffer", "xref", "xdtc2",    "o1", "out", "rise"),
]
DTC_STAGES = [
    Stage("dtc", "xdtc", "xdrive", "in", "x",   "fall"),
    Stage("dtc", "xdtc", "xout1",  "x",  "y1",  "rise"),
    Stage("dtc", "xdtc", "xout2",  "y1", "y2",  "fall"),
    Stage("dtc", "xdtc", "xout3",  "y2", "out", "rise"),
]

# the deck's name for a cell's port, where the transient probes it
PORTS = {("xref", "out"): "din", ("xdtc", "in"): "din", ("xdtc", "out"): "out", ("xref", "in"): "rin"}


def node_name(stage_instance, node):
    return PORTS.get((stage_instance, node), f"{stage_instance}.{node}")


# ---------------------------------------------------------------------------
# Netlist devices
# ---------------------------------------------------------------------------

def device_lines(text, cell, names):
    """The device lines of the named instances inside one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", joined)
    if not match:
        raise ngspice.SimulationError(f"the netlist holds no subcircuit {cell}")
    found = {}
    for line in match[0].splitlines():
        words = line.split()
        if words and words[0].lower() in {name.lower() for name in names}:
            found[words[0].lower()] = words
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ngspice.SimulationError(f"{cell} has no device {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def stage_circuit(index, stage, netlist, gate_voltage, supply):
    """The stage's two devices with the gate and drain held at their values at the crossing. The
    drain returns through a 0 V sensor, whose current a unit transresistance turns into a voltage
    that .noise can report: the stage's short-circuit noise current."""
    lines = [f"* stage {index}: {stage.cell} {stage.devices}",
             f"vgate{index} gate{index} 0 dc {gate_voltage:.6f} ac 1",
             f"vdrain{index} hold{index} 0 dc {supply / 2:.6f}",
             f"vsense{index} hold{index} drain{index} 0",
             f"hsense{index} probe{index} 0 vsense{index} 1"]
    rails = {"vdd": "vdd", "vss": "0"}
    for words in device_lines(netlist, stage.cell, [f"{stage.devices}_n", f"{stage.devices}_p"]):
        drain, gate, source, bulk = words[1:5]
        if drain.lower() != stage.drain or gate.lower() != stage.gate:
            raise ngspice.SimulationError(f"{words[0]} runs from {gate} to {drain}, not {stage.gate} to {stage.drain}")
        ends = [rails.get(node.lower()) for node in (source, bulk)]
        if None in ends:
            raise ngspice.SimulationError(f"{words[0]} has its source or bulk off the rails")
        lines.append(" ".join([f"{words[0]}_{index}", f"drain{index}", f"gate{index}", *ends, *words[5:]]))
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Transient at mid code
# ---------------------------------------------------------------------------

def _fixture(source):
    """Reference source, ref_buffer and DTC at mid code with the DTC bench's loads."""
    code = "\n".join(f"vcode{bit} code{bit} 0 {{vdd*{MID_CODE >> bit & 1}}}" for bit in range(7))
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd*{TRIM >> bit & 1}}}" for bit in range(6))
    return f"""
vdd vdd 0 {{vdd}}
{source}
rref source rin {dtc.SOURCE_OHMS}
xref vdd 0 rin din clk ref_buffer
xdtc vdd 0 din code6 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0 div out sign dtc
vdiv div 0 0
{code}
{trim}
{dtc.LOADS}"""


EDGE_NODES = ["rin"] + [node_name(stage.instance, stage.gate) for stage in REFERENCE_STAGES[:1]] + \
    [node_name(stage.instance, stage.drain) for stage in REFERENCE_STAGES + DTC_STAGES]


def edge_transient(folder):
    source = f"vref source 0 sin({{vdd/2}} {dtc.SOURCE_AMPLITUDE} {REFERENCE})"
    stop = EDGE_PERIODS * PERIOD
    body = _fixture(source) + f"""
.option method=trap trtol=1
.tran 1p {stop:.6e} 0 {EDGE_STEP}
.control
run
wrdata edges.txt {' '.join(f'v({node})' for node in EDGE_NODES)}
.endc
"""
    ngspice.simulate(folder, "edges", body, EDGE_CELLS)
    table = ngspice.read_table(Path(folder) / "edges.txt", len(EDGE_NODES))
    return {"time": table[:, 0], **{node: table[:, index + 1] for index, node in enumerate(EDGE_NODES)}}


def edge_points(wave, supply):
    """Crossing time, slope, window and gate voltage of every stage on the last source edge."""
    time = wave["time"]
    start, _, _ = jitter.edge_at(time, wave["rin"], supply / 2, "rise", (EDGE_PERIODS - 1.5) * PERIOD)
    points = {}
    after = start - PERIOD / 4
    for stage in REFERENCE_STAGES + DTC_STAGES:
        drain = wave[node_name(stage.instance, stage.drain)]
        gate = wave[node_name(stage.instance, stage.gate)]
        crossing, slope, _ = jitter.edge_at(time, drain, supply / 2, stage.edge, after, after + PERIOD / 2)
        rail = supply if stage.edge == "fall" else 0.0
        window = jitter.transition_window(time, drain, crossing, rail, supply / 2)
        points[stage] = {"time": crossing, "slope": slope, "window": window,
                         "gate": float(np.interp(crossing, time, gate)),
                         "gate_slope": float(np.interp(crossing, time, np.gradient(gate, time)))}
        after = crossing - 50e-12
    return start, points


# ---------------------------------------------------------------------------
# Noise at the crossings
# ---------------------------------------------------------------------------

CONDUCTANCE_STEP = 0.02


def noise_run(folder, points, supply):
    """Short-circuit noise current, transconductance and output conductance of every stage at its
    crossing bias, and the voltage noise of the ref_buffer's input node at the operating point that
    its replica sets."""
    netlist = Path(kit.netlist_path(folder, EDGE_CELLS)).read_text()
    stages = list(points)
    count = len(stages)
    circuits = [stage_circuit(index, stage, netlist, points[stage]["gate"], supply)
                for index, stage in enumerate(stages)]

    # ngspice numbers its plots across analyses, so the noise runs come before the operating points
    lines = []
    analyses = [f"noise v(probe{index}) vgate{index} {NOISE_SWEEP}" for index in range(count)]
    analyses.append(f"noise v(xref.g) vref {NOISE_SWEEP}")
    for number, analysis in enumerate(analyses):
        plot = f"noise{2 * number + 1}"
        lines += [analysis, f"wrdata noise_{number}.txt {plot}.onoise_spectrum {plot}.inoise_spectrum"]

    # currents at the crossing and either side of it
    for tag, shift in (("mid", 0.0), ("high", CONDUCTANCE_STEP), ("low", -CONDUCTANCE_STEP)):
        lines += [f"alter vdrain{index} dc = {supply / 2 + shift:.6f}" for index in range(count)]
        lines.append("op")
        for index in range(count):
            lines += [f"let i{tag}{index} = i(vsense{index})", f"print i{tag}{index}"]

    # KLU gives wrong .noise results, so this run keeps the sparse solver.
    source = "vref source 0 dc {vdd/2} ac 1"
    body = (_fixture(source) + "\n" + "\n".join(circuits) + "\n.option sparse\n.control\n"
            + "\n".join(lines) + "\n.endc\n")
    text = ngspice.simulate(folder, "edge_noise", body, EDGE_CELLS)
    values = ngspice.measures(text)

    result = {}
    for index, stage in enumerate(stages):
        keys = [f"i{tag}{index}" for tag in ("mid", "high", "low")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise ngspice.SimulationError(f"edge_noise printed no {', '.join(missing)}")
        conductance = (values[keys[1]] - values[keys[2]]) / (2 * CONDUCTANCE_STEP)
        if conductance <= 0:
            raise jitter.JitterError(f"{stage.devices} shows no output conductance at its crossing")
        frequency, output, referred = _noise_table(Path(folder) / f"noise_{index}.txt")
        result[stage] = {"current": values[keys[0]], "conductance": conductance, "frequency": frequency,
                         "density": output ** 2, "transconductance": output / referred}
    frequency, output, _ = _noise_table(Path(folder) / f"noise_{count}.txt")
    result["input"] = {"frequency": frequency, "density": output ** 2}
    return result


def _noise_table(path):
    table = ngspice.read_table(path, 2)
    frequency, output, referred = table[:, 0], table[:, 1], table[:, 2]
    if not np.all(np.isfinite(table)) or np.any(output <= 0) or np.any(referred <= 0):
        raise ngspice.SimulationError(f"{path.name} holds a noise density that is zero, negative or not a number")
    return frequency, output, referred


# ---------------------------------------------------------------------------
# Edge noise spectra
# ---------------------------------------------------------------------------

OFFSETS = np.geomspace(1e3, REFERENCE / 2, 301)


_EDGE_RUNS = {}
_EDGE_LOCK = threading.Lock()


def edge_noise(folder):
    """Time-error spectra (s^2/Hz, one-sided, at OFFSETS) of the reference buffer's output edge and the
    DTC's output edge at mid code, stage by stage, from .noise at each stage's crossing bias. Both
    paths come from one pair of runs, held for the rest of the process."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    key = (folder, kit.corner_name(), os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    # a second caller waits for the first one's runs
    with _EDGE_LOCK:
        if key not in _EDGE_RUNS:
            _EDGE_RUNS[key] = _edge_noise(folder)
        return _EDGE_RUNS[key]


def _edge_noise(folder):
    supply = kit.vdd()
    wave = edge_transient(folder)
    _, points = edge_points(wave, supply)
    noise = noise_run(folder, points, supply)

    stages = {}
    for stage, point in points.items():
        measured = noise[stage]
        current = measured["current"]
        # a stage pulls its node the way the edge goes: current leaves the node on a falling edge
        if np.sign(current) != (1 if stage.edge == "fall" else -1):
            raise jitter.JitterError(f"{stage.devices} drives its node against its {stage.edge} at the crossing")
        capacitance = abs(current / point["slope"])
        time_constant = capacitance / measured["conductance"]
        density = measured["density"]
        name = f"{stage.cell}.{stage.devices}"
        spectrum = jitter.slewing_edge_spectrum(measured["frequency"], density, current, point["window"],
                                                REFERENCE, OFFSETS, time_constant)
        stages[name] = {"spectrum": spectrum, "current": abs(current), "slope": point["slope"],
                        "window": point["window"], "capacitance": capacitance, "time_constant": time_constant,
                        "frequency": measured["frequency"], "density": density}

        # The first squarer turns the input node's noise into a current through its transconductance.
        if stage == REFERENCE_STAGES[0]:
            referred = jitter.interpolate(noise["input"]["frequency"], noise["input"]["density"],
                                          measured["frequency"]) * measured["transconductance"] ** 2
            stages["ref_buffer.input"] = {
                "spectrum": jitter.slewing_edge_spectrum(measured["frequency"], referred, current, point["window"],
                                                         REFERENCE, OFFSETS, time_constant),
                "slope": point["gate_slope"], "frequency": noise["input"]["frequency"],
                "density": noise["input"]["density"]}
    return stages


def path_spectrum(stages, cell):
    return sum(value["spectrum"] for key, value in stages.items() if key.startswith(cell + "."))


def dtc_edge_jitter(folder):
    """rms time jitter (s) of the DTC's output edge at mid code, from 10 kHz to half the reference.
    A model estimate from .noise at the stages' crossing bias points, divided by their slew."""
    stages = edge_noise(folder)
    return jitter.edge_rms(OFFSETS, path_spectrum(stages, "dtc"), EDGE_LOW, REFERENCE / 2)


def reference_edge_jitter(folder):
    """rms time jitter (s) of the reference buffer's output edge into the DTC, estimated the same way."""
    stages = edge_noise(folder)
    return jitter.edge_rms(OFFSETS, path_spectrum(stages, "ref_buffer"), EDGE_LOW, REFERENCE / 2)


def report_edges(stages, handle=sys.stdout):
    print(f"{'stage':<24}{'slew V/ns':>11}{'I uA':>9}{'C fF':>8}{'window ps':>11}{'tau ps':>9}{'rms fs':>9}",
          file=handle)
    for name, value in stages.items():
        rms = jitter.edge_rms(OFFSETS, value["spectrum"], EDGE_LOW, REFERENCE / 2)
        current = f"{value['current'] * 1e6:9.1f}" if "current" in value else f"{'':>9}"
        capacitance = f"{value['capacitance'] * 1e15:8.1f}" if "capacitance" in value else f"{'':>8}"
        window = f"{value['window'] * 1e12:11.1f}" if "window" in value else f"{'':>11}"
        leak = f"{min(value['time_constant'], 1e-6) * 1e12:9.1f}" if "time_constant" in value else f"{'':>9}"
        print(f"{name:<24}{value['slope'] / 1e9:11.2f}{current}{capacitance}{window}{leak}{rms * 1e15:9.1f}",
              file=handle)


# ---------------------------------------------------------------------------
# Oscillator: impulse sensitivity from kicks
# ---------------------------------------------------------------------------

OSCILLATOR_STEP = 2e-12
OSCILLATOR_SETTLE = 14e-9
KICK_SPACING = 12
KICK_WINDOWS = ((5.0, 0.5), (6.0, 11.5))
TANK_KICKS = 24
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
DRIFT_LIMIT = 0.15
TANK_HARMONICS = 6
BIAS_PHASES = 12
OSCILLATOR_SWEEP = "dec 10 1e3 1e10"
SIGN_FREQUENCY = 1e4
IB_CURRENT = "100u"

TANK_NODES = ["ip", "in", "qp", "qn"]
GATE_NODES = ["gip", "gin", "gqp", "gqn"]
OSCILLATOR_PROBES = TANK_NODES + GATE_NODES


def _probe(node):
    return f"v(xosc.{node})" if node in TANK_NODES else f"v(xosc.xcore.{node})"


def oscillator_run(folder, name, band, vctrl, stop, supply, sources=""):
    """The VCO bench's fixture at one band and control voltage, with the given extra sources."""
    from natiq.benches import vco
    lines = [f"alter vband{bit} dc = {supply if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"alter @vcontrol[pwl] = [ 0 {vctrl:.6f} 1 {vctrl:.6f} ]",
              f"tran {OSCILLATOR_STEP:.3g} {stop:.6e} 0 {OSCILLATOR_STEP:.3g}",
              f"wrdata {name}.txt {' '.join(_probe(node) for node in OSCILLATOR_PROBES)}"]
    body = vco._fixture(supply) + sources + "\n.control\n" + "\n".join(lines) + "\n.endc\n"
    ngspice.simulate(folder, name, body, vco.CELLS)
    table = ngspice.read_table(Path(folder) / f"{name}.txt", len(OSCILLATOR_PROBES))
    wave = {"time": table[:, 0], **{node: table[:, index + 1] for index, node in enumerate(OSCILLATOR_PROBES)}}
    wave["i"] = wave["ip"] - wave["in"]
    wave["q"] = wave["qp"] - wave["qn"]
    return wave


def kick_schedule(start, period):
    """Kick times and nodes: the tank node ip at TANK_KICKS phases, then a slot without charge that
    shows the phase still drifting from the kicks before it."""
    plan = [("ip", index / TANK_KICKS) for index in range(TANK_KICKS)] + [(None, 0.5)]
    return [(start + (KICK_SPACING * (index + 1) + fraction) * period, node)
            for index, (node, fraction) in enumerate(plan)]


def _kick_sources(schedule):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = []
    for node, probe in (("ip", "xosc.ip"),):
        points = ["0 0"]
        for time, target in schedule:
            if target == node:
                points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick_{node} 0 {probe} pwl({' '.join(points)})")
    return "\n* ---------------------------------------------------------------- kicks\n" + "\n".join(lines) + "\n"


def impulse_sensitivity(folder, band, vctrl, supply):
    """ISF of the tank node ip (rad/C, Fourier coefficients against the phase of ip - in), Q's lead over
    I, the period and the settled cycle's node voltages."""
    settled = oscillator_run(folder, "isf_settle", band, vctrl, OSCILLATOR_SETTLE, supply)
    rising = measure.crossings(settled["time"], settled["i"], 0.0)
    rising = rising[rising > OSCILLATOR_SETTLE / 2]
    if rising.size < 8:
        raise jitter.JitterError(f"the oscillator made only {rising.size} cycles in the second half of its settling")
    period = float(np.mean(np.diff(rising[-8:])))
    lead = np.radians(measure.phase_lead_deg(settled["time"], settled["q"], settled["i"], 0.0, cycles=6))
    if not 0.25 * np.pi < lead < 0.75 * np.pi:
        raise jitter.JitterError(f"Q leads I by {np.degrees(lead):.0f} degrees, not about 90")

    schedule = kick_schedule(rising[-1], period)
    stop = schedule[-1][0] + (KICK_SPACING - 0.2) * period
    kicked = oscillator_run(folder, "isf_kicks", band, vctrl, stop, supply, _kick_sources(schedule))
    crossings = measure.crossings(kicked["time"], kicked["i"], 0.0)
    times = np.array([time for time, _ in schedule])
    phases, steps = jitter.kick_phase_shifts(crossings, times, period, *KICK_WINDOWS)
    nodes = [node for _, node in schedule]

    result = {"period": period, "lead": lead, "settled": settled, "last_crossing": rising[-1], "kicks": []}
    chosen = np.array([target == "ip" for target in nodes])
    sensitivity = steps[chosen] / KICK_CHARGE
    result["ip"] = jitter.fourier_fit(phases[chosen], sensitivity, TANK_HARMONICS)
    result["kicks"] = list(zip(phases[chosen], sensitivity))
    drift = np.abs(steps[np.array([target is None for target in nodes])])
    peak = np.max(np.abs(steps[np.array([target == "ip" for target in nodes])]))
    if drift.max() > DRIFT_LIMIT * peak:
        raise jitter.JitterError(f"the run drifts by {drift.max():.2e} rad between kicks, over "
                                 f"{DRIFT_LIMIT:.0%} of the largest step ({peak:.2e} rad)")
    result["drift"] = float(drift.max())
    return result


def node_sensitivity(isf, node, phases):
    """ISF (rad/C) of a tank node, from that of ip by the cell's symmetry: in runs half a cycle from ip,
    and the Q tank leads by the measured angle."""
    shift = {"ip": 0.0, "in": np.pi, "qp": isf["lead"], "qn": isf["lead"] + np.pi}
    return jitter.fourier_value(isf["ip"], phases, shift[node])


# ---------------------------------------------------------------------------
# Oscillator: device noise at the cycle's bias points
# ---------------------------------------------------------------------------

def read_raw(path):
    """The vectors of an ASCII ngspice raw file, by name."""
    path = Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ngspice.SimulationError(f"{path.name} is not an ASCII raw file") from error
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise ngspice.SimulationError(f"{path.name} holds {len(numbers)} numbers, not {points * (count + 1)}")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def subcircuit(text, cell):
    """Ports, parameters and body lines (as words) of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)$(.*?)^\.ends\b", joined)
    if not match:
        raise ngspice.SimulationError(f"the netlist holds no subcircuit {cell}")
    header = match[1].split()
    ports = [word for word in header if "=" not in word]
    parameters = [word for word in header if "=" in word]
    body = [line.split() for line in match[2].splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return ports, parameters, body


def frozen_oscillator(text, supply, vctrl, band):
    """The QVCO cell at the top level with its tank nodes held through 0 V sensors. Each RC lag
    resistor gets a series source that sets its gate node's level, so that the lag's own noise still
    reaches the coupling gate. bphase gives the weighted sum of the tank currents (rad/s)."""
    ports, parameters, body = subcircuit(text, "qvco")
    for port in TANK_NODES + ["vdd", "vss", "vctrl", "ib"]:
        if port not in ports:
            raise ngspice.SimulationError(f"the qvco cell has no port {port}")
    lines = [".param " + " ".join(parameters)] if parameters else []
    terminals, lags = {}, {}
    for words in body:
        if (words[0].lower().startswith("xr") and len(words) > 3 and words[1] in TANK_NODES
                and words[2] in GATE_NODES):
            lags[words[2]] = words[1]
            words = [words[0], f"lag_{words[2]}"] + words[2:]
        if words[0].lower().startswith("x") and any("fet" in word for word in words[1:7]):
            terminals[words[0].lower()] = (words[1], words[3])
        lines.append(" ".join(words))
    if sorted(lags) != sorted(GATE_NODES):
        raise ngspice.SimulationError(f"the qvco cell's lag resistors reach {sorted(lags)}, not {GATE_NODES}")

    lines += [f"vsupply vdd 0 {supply}", "vground vss 0 0", f"vcontrol vctrl 0 dc {vctrl:.6f} ac 1",
              f"ibias vdd ib {IB_CURRENT}"]
    lines += [f"vband{bit} band{bit} 0 {supply if band >> bit & 1 else 0}" for bit in range(4)]
    for node in TANK_NODES:
        lines += [f"vhold_{node} hold_{node} 0 dc 0", f"vsense_{node} hold_{node} {node} 0",
                  f"vweight_{node} weight_{node} 0 dc 0"]
    lines += [f"vlag_{gate} lag_{gate} {tank} dc 0" for gate, tank in lags.items()]
    lines.append("bphase rate 0 v = " + " + ".join(f"v(weight_{node})*i(vsense_{node})" for node in TANK_NODES))
    return "\n".join(lines), terminals, lags


def coil_circuit():
    """Both halves of one tank's coil between two held nodes; hcoil reads the loop current."""
    return "\n".join(["vcoil_p coil_hold_p 0 dc 0.9", "vcoil_sense_p coil_hold_p coil_p 0",
                      "vcoil_n coil_hold_n 0 dc 0.9", "vcoil_sense_n coil_hold_n coil_n 0",
                      "xcoil_a coil_p coil_mid coil", "xcoil_b coil_mid coil_n coil",
                      "hcoil coil_rate 0 vcoil_sense_p 1"])


def oscillator_noise(folder, isf, band, vctrl, supply):
    """Phase-rate noise of the QVCO from .noise at BIAS_PHASES points of its settled cycle, each run with
    the tank currents weighted by the ISF, device by device, and the coils' noise."""
    from natiq.benches import vco
    folder = Path(folder)
    text = Path(kit.netlist_path(folder, vco.CELLS)).read_text()
    circuit, terminals, lags = frozen_oscillator(text, supply, vctrl, band)

    # the bias points, from the last settled cycle before the kicks
    settled = isf["settled"]
    phases = 2 * np.pi * np.arange(BIAS_PHASES) / BIAS_PHASES
    times = isf["last_crossing"] - isf["period"] + phases / (2 * np.pi) * isf["period"]
    voltages = {node: np.interp(times, settled["time"], settled[node]) for node in TANK_NODES + GATE_NODES}
    weights = {node: node_sensitivity(isf, node, phases) for node in TANK_NODES}

    # ngspice numbers its plots across analyses, so each run's spectra sit in noise1, noise3 and so on
    lines = ["set filetype=ascii"]
    for index in range(BIAS_PHASES):
        lines += [f"alter vhold_{node} dc = {voltages[node][index]:.6f}" for node in TANK_NODES]
        lines += [f"alter vlag_{gate} dc = {voltages[gate][index] - voltages[tank][index]:.6f}"
                  for gate, tank in lags.items()]
        lines += [f"alter vweight_{node} dc = {weights[node][index]:.6e}" for node in TANK_NODES]
        lines += [f"noise v(rate) vcontrol {OSCILLATOR_SWEEP} 1", f"setplot noise{2 * index + 1}",
                  f"write oscillator_noise_{index}.raw"]
    lines += [f"noise v(coil_rate) vcontrol {OSCILLATOR_SWEEP}", f"setplot noise{2 * BIAS_PHASES + 1}",
              "write coil_noise.raw"]

    # Signed transfer of a unit current through each top-level device, drain to source, at each point:
    # .noise gives each device's share only as a density, and flicker adds over the cycle with its sign.
    for index in range(BIAS_PHASES):
        lines += [f"alter vhold_{node} dc = {voltages[node][index]:.6f}" for node in TANK_NODES]
        lines += [f"alter vlag_{gate} dc = {voltages[gate][index] - voltages[tank][index]:.6f}"
                  for gate, tank in lags.items()]
        lines += [f"alter vweight_{node} dc = {weights[node][index]:.6e}" for node in TANK_NODES]
        for instance in terminals:
            lines += [f"alter itest_{instance} ac = 1", f"ac lin 1 {SIGN_FREQUENCY:g} {SIGN_FREQUENCY:g}",
                      f"let x_{index}_{instance} = real(v(rate))", f"print x_{index}_{instance}",
                      f"alter itest_{instance} ac = 0"]

    # KLU gives wrong .noise results, so this run keeps the sparse solver.
    tests = [f"itest_{instance} {drain} {source} dc 0 ac 0" for instance, (drain, source) in terminals.items()]
    body = "\n".join([circuit, *tests, coil_circuit(), ".option sparse", ".control", *lines, ".endc"])
    values = ngspice.measures(ngspice.simulate(folder, "oscillator_noise", body, vco.CELLS))
    transfers = {}
    for instance in terminals:
        keys = [f"x_{index}_{instance}" for index in range(BIAS_PHASES)]
        if any(key not in values for key in keys):
            raise ngspice.SimulationError(f"oscillator_noise printed no transfer for {instance}")
        transfers[instance] = np.array([values[key] for key in keys])
    signs = {instance: np.sign(transfer) for instance, transfer in transfers.items()}

    carrier = 1 / isf["period"]
    white, flicker, devices = [], {}, {}
    for index in range(BIAS_PHASES):
        raw = read_raw(folder / f"oscillator_noise_{index}.raw")
        frequency = raw["frequency"]
        total = raw["onoise_spectrum"] ** 2
        if not np.all(np.isfinite(total)) or np.any(total <= 0):
            raise ngspice.SimulationError(f"oscillator_noise_{index}.raw holds a density that is not positive")
        flicker_total = np.zeros_like(total)
        for name, amplitude in raw.items():
            if not name.startswith("onoise") or not name.endswith("1overf"):
                continue
            base = name[:-len("1overf") - 1]
            parts = base[len("onoise") + 1:].split(".")
            instance = parts[1].lower() if len(parts) > 1 else parts[0].lower()
            sign = signs[instance][index] if instance in signs else None
            entry = flicker.setdefault(base, {"sum": np.zeros_like(total), "bound": sign is None})
            entry["sum"] = entry["sum"] + (1.0 if sign is None else sign) * amplitude / BIAS_PHASES
            flicker_total = flicker_total + amplitude ** 2
            devices.setdefault(instance, 0.0)
        white.append(float(jitter.interpolate(frequency, np.maximum(total - flicker_total, 1e-300), [carrier])[0]))

    coil = read_raw(folder / "coil_noise.raw")
    coil_density = float(jitter.interpolate(coil["frequency"], coil["onoise_spectrum"] ** 2, [carrier])[0])
    differential = weights["ip"] - weights["in"]
    coil_rate = 2 * float(np.mean(differential ** 2)) * coil_density

    flicker_rate = sum(entry["sum"] ** 2 for entry in flicker.values())
    ranked = sorted(((float(jitter.interpolate(frequency, entry["sum"] ** 2 + 1e-300, [1e6])[0]), base,
                      entry["bound"]) for base, entry in flicker.items()), reverse=True)
    return {"frequency": frequency, "white_rate": float(np.mean(white)), "coil_rate": coil_rate,
            "flicker_rate": flicker_rate, "white_by_phase": np.array(white), "phases": phases,
            "flicker_ranked": ranked[:8], "carrier": carrier, "transfers": transfers, "terminals": terminals}


PUSH_CURRENT = 1e-6


def pushing(folder, isf, band, vctrl, supply, noise):
    """Frequency pushing by the tail bias current (Hz/A), from a second settling run with PUSH_CURRENT
    more into ib, against the same figure from the .noise transfer of the mirror diode. A diode's
    channel noise is indistinguishable from noise on ib, so the second is the sensitivity that the
    estimate gives that diode's flicker."""
    diode = [name for name, (drain, _) in noise["terminals"].items() if drain == "ib"]
    if len(diode) != 1:
        raise jitter.JitterError(f"the qvco cell has {len(diode)} devices with the drain on ib, not one")
    pushed = oscillator_run(folder, "isf_pushed", band, vctrl, OSCILLATOR_SETTLE, supply,
                            f"\nipush vdd ib {PUSH_CURRENT:g}\n")
    frequencies = []
    for wave in (isf["settled"], pushed):
        edges = measure.crossings(wave["time"], wave["i"], 0.0)
        edges = edges[edges > OSCILLATOR_SETTLE / 2]
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    transient = (frequencies[1] - frequencies[0]) / PUSH_CURRENT
    return transient, float(np.mean(noise["transfers"][diode[0]])) / (2 * np.pi)


# ---------------------------------------------------------------------------
# Loop at the corner
# ---------------------------------------------------------------------------

def lock_plan(folder, channel, oscillator=None, filter_values=None, pump_current=None):
    """Band, control voltage, Kvco, pump code and the loop model at the corner for one channel. The
    characterisations come from the given results where the caller has them, else they are run here."""
    from natiq.benches import loop as loop_bench
    from natiq.benches import model
    supply = kit.vdd()
    target = channel * 1e6
    if oscillator is None:
        band, result = loop_bench.choose_band(folder, channel, supply)
        varactor = result["varactor"]
    else:
        results = oscillator["results"]
        band = min(results, key=lambda key: abs(float(results[key]["curve"](supply / 2)) - target))
        result = results[band]
        varactor = oscillator["capacitance"]
    curve = result["curve"]
    vctrl = loop_bench.lock_voltage(curve, target)
    kvco = float(curve.deriv()(vctrl))

    if filter_values is None:
        frequency, response = model.filter_response(folder)
        filter_values, _ = model.fitted_filter(frequency, response)
    if pump_current is None:
        pump_current, _ = model.pump_currents(folder)
    nominal = model.FILTER_NOMINAL.loaded(varactor)
    code = loop.pump_code(result["kvco"], float(curve(supply / 2)) / REFERENCE, nominal)
    icp = float(pump_current[code])
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "code": code, "icp": icp, "varactor": varactor,
            "loop": loop.Loop(filter_values.loaded(varactor), icp, kvco, target / REFERENCE)}


# ---------------------------------------------------------------------------
# Pump and filter noise
# ---------------------------------------------------------------------------

LOOP_SWEEP = "dec 10 1e3 1e11"
MIM_DENSITY = 2e-3


def reset_width(folder):
    """Time for which both pump switches conduct each cycle with aligned edges (the PFD reset), from the
    pump bench's fixture."""
    from natiq.benches import pump
    wave = pump._transient(folder, "reset", np.zeros(pump.SEGMENT))
    reference, _ = pump._edges(wave, kit.vdd())
    return pump.reset_pulse(wave, reference, kit.vdd())


def pump_noise(folder, code, vctrl):
    """Output noise current (A^2/Hz) of the bias cell and pump with both switches on, the output held at
    the lock voltage."""
    from natiq.benches import pump
    bits = "\n".join(f"vcode{bit} code{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(5))
    body = f"""
vdd vdd 0 {{vdd}}
{pump._bias_loads("", "vdd")}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
{bits}
xpump vdd 0 ib up upb dn dnb code4 code3 code2 code1 code0 pout pump
vhold hold 0 dc {vctrl:.6f} ac 1
vsense hold pout 0
hsense probe 0 vsense 1
.option sparse
.control
noise v(probe) vhold {LOOP_SWEEP}
wrdata pump_noise.txt noise1.onoise_spectrum
.endc
"""
    ngspice.simulate(folder, "pump_noise", body, ["bias", "pump"])
    frequency, output = _noise_table_single(Path(folder) / "pump_noise.txt")
    return frequency, output ** 2


def filter_noise(folder, varactor):
    """Noise voltage (V^2/Hz) on vctrl of the filter cell with its preset off, the pump side open and the
    varactors stood in for by a MIM plate of the measured capacitance."""
    side = math.sqrt(varactor / MIM_DENSITY) * 1e6
    body = f"""
vdd vdd 0 {{vdd}}
iin 0 in dc 0 ac 1
xfilter vdd 0 in out 0 0 loop_filter
xvaractor out 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}
.option sparse
.control
noise v(out) iin {LOOP_SWEEP}
wrdata filter_noise.txt noise1.onoise_spectrum
.endc
"""
    ngspice.simulate(folder, "filter_noise", body, ["loop_filter"])
    frequency, output = _noise_table_single(Path(folder) / "filter_noise.txt")
    return frequency, output ** 2


def _noise_table_single(path):
    table = ngspice.read_table(path, 1)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise ngspice.SimulationError(f"{path.name} holds a noise density that is zero, negative or not a number")
    return table[:, 0], table[:, 1]


# ---------------------------------------------------------------------------
# Detector edges in lock
# ---------------------------------------------------------------------------

# Every node from each flop's clock input to its pump switch gate, in order. Each node's stage is
# every device whose channel reaches it, through stack nodes that gate nothing.
DETECTOR_PATHS = {"up": ["rckb", "rck", "rs1", "qu", "qub", "upx", "up"],
                  "dn": ["dckb", "dck", "ds1", "qd", "qdb", "dnx", "dn"]}
DETECTOR_PORTS = ["vdd", "vss", "ref", "div", "up", "upb", "dn", "dnb", "wide"]
DETECTOR_CYCLES = 2
DETECTOR_START = 3e-9


def channel_stage(body, node, ports):
    """The devices whose channels reach node, directly or through stack nodes (nodes that are no port
    and gate no device), and the stack nodes passed."""
    devices = [words for words in body if words[0].lower().startswith("x") and len(words) > 5
               and "fet" in words[5]]
    gates = {words[2] for words in devices}
    rails = {"vdd", "vss"}
    stage, stack, frontier = [], set(), [node]
    while frontier:
        current = frontier.pop()
        for words in devices:
            if words in stage or current not in (words[1], words[3]):
                continue
            stage.append(words)
            for far in (words[1], words[3]):
                if far != node and far not in rails and far not in ports and far not in gates and far not in stack:
                    stack.add(far)
                    frontier.append(far)
    if not stage:
        raise ngspice.SimulationError(f"no device drives {node}")
    return stage, stack


def held_nodes(stage, node, stack):
    return sorted({word for words in stage for word in words[1:5]} - {node, "vdd", "vss"} - stack)


def detector_stage_circuit(index, stage, node, stack, voltages, supply):
    """A stage of the detector with every outside node held at its value at the crossing and the
    output held at mid-rail through a 0 V sensor."""
    names = {"vdd": "vdd", "vss": "0", node: f"drain{index}"}
    names.update({name: f"stack{index}_{name}" for name in stack})
    lines = [f"* stage {index}: pfd {node}",
             f"vdrain{index} hold{index} 0 dc {supply / 2:.6f}",
             f"vsense{index} hold{index} drain{index} 0",
             f"hsense{index} probe{index} 0 vsense{index} 1"]
    for held in held_nodes(stage, node, stack):
        names[held] = f"held{index}_{held}"
        lines.append(f"vheld{index}_{held} held{index}_{held} 0 dc {voltages[held]:.6f} ac 1")
    for words in stage:
        lines.append(" ".join([f"{words[0]}_{index}", *(names[word] for word in words[1:5]), *words[5:]]))
    return "\n".join(lines), f"vheld{index}_{held_nodes(stage, node, stack)[0]}"


def _detector_probe(node):
    return node if node in DETECTOR_PORTS else f"xpfd.{node}"


def detector_edges(folder, code, vctrl):
    """Time-error spectra (s^2/Hz at OFFSETS) of the up and dn rising edges with aligned inputs, stage by
    stage, by the same estimate as the DTC's edges."""
    from natiq.benches import pump
    folder = Path(folder)
    supply = kit.vdd()
    text = Path(kit.netlist_path(folder, ["bias", "pfd", "pump"])).read_text()
    _, _, body = subcircuit(text, "pfd")
    stages = {}
    for side, path in DETECTOR_PATHS.items():
        for node in path:
            stage, stack = channel_stage(body, node, DETECTOR_PORTS)
            stages[node] = (side, stage, stack)
    probes = sorted({held for _, stage, stack in stages.values() for held in held_nodes(stage, None, stack)}
                    | set(stages))
    probes = [node for node in probes if node not in ("vdd", "vss")]

    # aligned edges, the pump output held at the lock voltage
    edges = DETECTOR_START + PERIOD * np.arange(DETECTOR_CYCLES)
    bits = "\n".join(f"vcode{bit} code{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(5))
    fixture = f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
{pump._clock("ref", edges)}{pump._clock("div", edges)}
xpfd vdd 0 ref div up upb dn dnb wide pfd
{pump._bias_loads("", "vdd")}
{bits}
xpump vdd 0 ib up upb dn dnb code4 code3 code2 code1 code0 pout pump
vout pout 0 dc {vctrl:.6f}
"""
    stop = edges[-1] + 2e-9
    deck = fixture + f"""
.option method=trap trtol=1
.tran 1p {stop:.6e} 0 {EDGE_STEP}
.control
run
wrdata detector.txt {' '.join(f'v({_detector_probe(node)})' for node in probes)}
.endc
"""
    ngspice.simulate(folder, "detector", deck, ["bias", "pfd", "pump"])
    table = ngspice.read_table(folder / "detector.txt", len(probes))
    time = table[:, 0]
    wave = {node: table[:, index + 1] for index, node in enumerate(probes)}

    # crossings along each path from the last aligned edge
    points = {}
    for side, path in DETECTOR_PATHS.items():
        after = edges[-1] - 50e-12
        for node in path:
            value = wave[node]
            direction = "fall" if np.interp(after, time, value) > supply / 2 else "rise"
            crossing, slope, _ = jitter.edge_at(time, value, supply / 2, direction, after, after + 2e-9)
            rail = supply if direction == "fall" else 0.0
            points[node] = {"time": crossing, "slope": slope, "edge": direction,
                            "window": jitter.transition_window(time, value, crossing, rail, supply / 2),
                            "voltages": {name: float(np.interp(crossing, time, wave[name])) for name in probes}}
            after = crossing - 50e-12

    # noise at each crossing
    circuits, inputs = [], []
    for index, node in enumerate(stages):
        side, stage, stack = stages[node]
        circuit, source = detector_stage_circuit(index, stage, node, stack, points[node]["voltages"], supply)
        circuits.append(circuit)
        inputs.append(source)
    count = len(stages)
    lines = [f"noise v(probe{index}) {inputs[index]} {NOISE_SWEEP}" for index in range(count)]
    lines = [line for index, analysis in enumerate(lines)
             for line in (analysis, f"wrdata detector_noise_{index}.txt noise{2 * index + 1}.onoise_spectrum")]
    for tag, shift in (("mid", 0.0), ("high", CONDUCTANCE_STEP), ("low", -CONDUCTANCE_STEP)):
        lines += [f"alter vdrain{index} dc = {supply / 2 + shift:.6f}" for index in range(count)]
        lines.append("op")
        lines += [f"let i{tag}{index} = i(vsense{index})\nprint i{tag}{index}" for index in range(count)]
    body_text = "vdd vdd 0 {vdd}\n" + "\n".join(circuits) + "\n.option sparse\n.control\n" + "\n".join(lines) + "\n.endc\n"
    values = ngspice.measures(ngspice.simulate(folder, "detector_noise", body_text, ["pfd"]))

    spectra = {}
    for index, node in enumerate(stages):
        side = stages[node][0]
        point = points[node]
        keys = [f"i{tag}{index}" for tag in ("mid", "high", "low")]
        if any(key not in values for key in keys):
            raise ngspice.SimulationError(f"detector_noise printed no current for {node}")
        current = values[keys[0]]
        if np.sign(current) != (1 if point["edge"] == "fall" else -1):
            raise jitter.JitterError(f"the pfd stage at {node} drives against its {point['edge']} at the crossing")
        conductance = (values[keys[1]] - values[keys[2]]) / (2 * CONDUCTANCE_STEP)
        if conductance <= 0:
            raise jitter.JitterError(f"the pfd stage at {node} shows no output conductance at its crossing")
        frequency, output = _noise_table_single(folder / f"detector_noise_{index}.txt")
        capacitance = abs(current / point["slope"])
        spectra[f"pfd.{node}"] = {
            "spectrum": jitter.slewing_edge_spectrum(frequency, output ** 2, current, point["window"], REFERENCE,
                                                     OFFSETS, capacitance / conductance),
            "current": abs(current), "slope": point["slope"], "window": point["window"],
            "capacitance": capacitance, "time_constant": capacitance / conductance, "side": side}
    return spectra


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

REFERENCE_FLOOR = -150.0
BAND = (10e3, 10e6)
SOURCES = ["vco", "pump", "pfd", "dtc", "ref_buffer", "filter", "reference"]
CAVEAT = ("model estimate from .noise and simulated sensitivities: ngspice has no periodic noise analysis, "
          "so each source's noise comes from .noise at bias points taken from a transient")


def cpu_seconds():
    """CPU of this thread's ngspice runs, since the model bench runs the estimate beside others."""
    return ngspice.cpu_of_thread()


def estimate(folder, channel=2441, oscillator=None, filter_values=None, pump_current=None):
    """Integrated jitter at the channel (s, 10 kHz to 10 MHz) by source, each through its closed-loop
    transfer. oscillator (the VCO bench's characterise result), filter_values (the corner's fitted
    filter) and pump_current (the pump current by code) are measured here where not given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    supply = kit.vdd()
    carrier = channel * 1e6
    plan = lock_plan(folder, channel, oscillator, filter_values, pump_current)
    model_loop = plan["loop"]
    offsets = OFFSETS
    timing = {"plan": cpu_seconds() - started}

    # oscillator
    isf = impulse_sensitivity(folder, plan["band"], plan["vctrl"], supply)
    noise = oscillator_noise(folder, isf, plan["band"], plan["vctrl"], supply)
    flicker = jitter.interpolate(noise["frequency"], noise["flicker_rate"], offsets)
    free = jitter.oscillator_phase_noise(offsets, noise["white_rate"] + noise["coil_rate"], flicker)
    push = pushing(folder, isf, plan["band"], plan["vctrl"], supply, noise)
    timing["oscillator"] = cpu_seconds() - started - sum(timing.values())

    # pump, switched on for the reset pulse each cycle
    width = reset_width(folder)
    frequency, density = pump_noise(folder, plan["code"], plan["vctrl"])
    pump_current_noise = jitter.switched_spectrum(frequency, density, width * REFERENCE, REFERENCE, offsets)

    # detector, reference edge, DTC edge and filter
    detector = detector_edges(folder, plan["code"], plan["vctrl"])
    stages = edge_noise(folder)
    frequency, filter_density = filter_noise(folder, plan["varactor"])
    timing["other"] = cpu_seconds() - started - sum(timing.values())

    closed = jitter.reference_transfer(model_loop, offsets) / model_loop.n
    sources = {
        "vco": free * jitter.oscillator_transfer(model_loop, offsets) ** 2,
        "pump": pump_current_noise * jitter.pump_transfer(model_loop, offsets) ** 2,
        "pfd": (2 * np.pi * carrier) ** 2 * path_spectrum(detector, "pfd") * closed ** 2,
        "dtc": (2 * np.pi * carrier) ** 2 * path_spectrum(stages, "dtc") * closed ** 2,
        "ref_buffer": (2 * np.pi * carrier) ** 2 * path_spectrum(stages, "ref_buffer") * closed ** 2,
        "filter": jitter.interpolate(frequency, filter_density, offsets)
        * jitter.control_transfer(model_loop, offsets) ** 2,
        "reference": 2 * 10 ** (REFERENCE_FLOOR / 10) * jitter.reference_transfer(model_loop, offsets) ** 2,
    }
    total = sum(sources.values())
    figures = {f"jitter_{name}_ps": jitter.rms_jitter(offsets, spectrum, carrier, *BAND) * 1e12
               for name, spectrum in sources.items()}
    figures["jitter_ps"] = jitter.rms_jitter(offsets, total, carrier, *BAND) * 1e12
    return {"figures": figures, "offsets": offsets, "sources": sources, "total": total, "free_running": free,
            "plan": plan, "isf": isf, "oscillator_noise": noise, "stages": {**stages, **detector},
            "reset_width": width,
            "carrier": carrier, "cpu": timing, "pushing": push}


# ---------------------------------------------------------------------------
# Report and plot
# ---------------------------------------------------------------------------

def report(result, handle=sys.stdout):
    plan, isf, noise = result["plan"], result["isf"], result["oscillator_noise"]
    model_loop = plan["loop"]
    grid = np.linspace(0, 2 * np.pi, 721)
    sensitivity = jitter.fourier_value(isf["ip"], grid)
    print(f"# {CAVEAT}", file=handle)
    print(f"# corner {kit.corner_name()}, channel {result['carrier'] / 1e6:.0f} MHz: band {plan['band']}, "
          f"vctrl {plan['vctrl']:.3f} V, Kvco {plan['kvco'] / 1e6:.1f} MHz/V, pump code {plan['code']} "
          f"({plan['icp'] * 1e6:.1f} uA), bandwidth {model_loop.bandwidth() / 1e6:.2f} MHz, "
          f"phase margin {model_loop.phase_margin():.1f} deg", file=handle)
    print(f"# ISF of ip from {TANK_KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC: peak {np.max(np.abs(sensitivity)):.3e} "
          f"rad/C, rms {np.sqrt(np.mean(sensitivity ** 2)):.3e}, mean {isf['ip'][0]:.3e}, drift after the kicks "
          f"{isf['drift']:.1e} rad, Q leads I by {np.degrees(isf['lead']):.1f} deg", file=handle)
    print(f"# oscillator phase-rate densities: devices {noise['white_rate']:.3g}, coils {noise['coil_rate']:.3g} "
          f"(rad/s)^2/Hz white; largest flicker at 1 MHz:", file=handle)
    for value, name, bound in noise["flicker_ranked"][:4]:
        print(f"#   {name:<52}{value:10.3g}{'  (bound, sign not known)' if bound else ''}", file=handle)
    transient, modelled = result["pushing"]
    print(f"# pushing by the tail bias current: {transient / 1e12:.3f} MHz/uA from two transients, "
          f"{modelled / 1e12:.3f} MHz/uA from the .noise transfer of the mirror diode", file=handle)
    print(f"# pump on {result['reset_width'] * 1e12:.0f} ps a cycle", file=handle)
    offsets = result["offsets"]
    print(f"# {'offset':>10}{'free VCO':>10}" + "".join(f"{name:>11}" for name in SOURCES) + f"{'total':>10}",
          file=handle)
    for point in (1e4, 1e5, 1e6, 3e6, 1e7):
        values = [float(np.interp(point, offsets, spectrum)) for spectrum in
                  [result["free_running"], *(result["sources"][name] for name in SOURCES), result["total"]]]
        print(f"# {point:10.0e}" + "".join(f"{jitter.dbc(value):10.1f} " for value in values) + " dBc/Hz",
              file=handle)


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    offsets = result["offsets"]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(offsets, jitter.dbc(result["free_running"]), color="0.6", linestyle="--", label="VCO, free running")
    for name in SOURCES:
        axes.semilogx(offsets, jitter.dbc(result["sources"][name]), label=name.replace("_", " "))
    axes.semilogx(offsets, jitter.dbc(result["total"]), color="black", linewidth=2, label="total")
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_xlim(1e4, offsets[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"natiq phase noise by source, {result['carrier'] / 1e6:.0f} MHz, {kit.corner_name()} "
                   f"(model estimate)", fontsize=9)
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.text(0.01, 0.99, f"Generated by CORNER={kit.corner_name()} python3 -m natiq.benches.jitter --plot {path}",
                fontsize=6, color="0.4", va="top")
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(path)
    pyplot.close(figure)


def write_table(result, path):
    """The phase noise by source in dBc/Hz, offset by offset, as the plot draws it."""
    names = ["free_running", *SOURCES, "total"]
    spectra = [result["free_running"], *(result["sources"][name] for name in SOURCES), result["total"]]
    carrier = result["carrier"] / 1e6
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["carrier_mhz", "offset_hz", *(f"{name}_dbc_hz" for name in names)])
        for index, offset in enumerate(result["offsets"]):
            writer.writerow([f"{carrier:.0f}", f"{offset:.6g}",
                             *(f"{float(jitter.dbc(spectrum[index])):.2f}" for spectrum in spectra)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.jitter",
                                     description="jitter estimate at the present corner (CORNER=tt|ss|ff)")
    parser.add_argument("--channel", type=int, default=2441)
    parser.add_argument("--plot", metavar="PNG", help="write the phase noise by source to this file")
    arguments = parser.parse_args(argv)
    folder = ngspice.run_folder("jitter")
    try:
        result = estimate(folder, arguments.channel)
    except (ngspice.SimulationError, measure.MeasureError, loop.LoopError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    report(result)
    report_edges(result["stages"])
    if arguments.plot:
        plot(result, arguments.plot)
    for name, value, unit in figure_lines(result):
        ngspice.emit(name, value, unit)
    return 0


def figure_lines(result):
    """The estimate's figures as (name, value, unit) for the bench's printout."""
    lines = [(f"jitter_{name}_ps", result["figures"][f"jitter_{name}_ps"], "ps rms, " + CAVEAT) for name in SOURCES]
    lines.append(("jitter_ps", result["figures"]["jitter_ps"], "ps rms, 10 kHz to 10 MHz, " + CAVEAT))
    stages = result["stages"]
    for cell, name in (("dtc", "dtc_edge_jitter_fs"), ("ref_buffer", "ref_edge_jitter_fs")):
        rms = jitter.edge_rms(OFFSETS, path_spectrum(stages, cell), EDGE_LOW, REFERENCE / 2)
        lines.append((name, rms * 1e15, "fs rms per edge, 10 kHz to 48 MHz, model estimate"))
    vco_1mhz = float(np.interp(1e6, result["offsets"], result["free_running"]))
    lines.append(("vco_noise_1mhz_dbc", float(jitter.dbc(vco_1mhz)), "dBc/Hz free running, model estimate"))
    lines.append(("jitter_cpu_s", sum(result["cpu"].values()), "s"))
    return lines


if __name__ == "__main__":
    sys.exit(main())
