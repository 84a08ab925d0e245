# ---------------------------------------------------------------------------
# natiq/benches/jitter.py  edge noise and the jitter estimate
# ---------------------------------------------------------------------------
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from natiq import jitter, kit, ngspice
from natiq.benches import dtc

REFERENCE = 96e6
PERIOD = 1 / REFERENCE
MID_CODE = 64
TRIM = 8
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
# is AC coupled and slow, so its own noise is read as a voltage at the crossing as well.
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
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd*{TRIM >> bit & 1}}}" for bit in range(4))
    return f"""
vdd vdd 0 {{vdd}}
{source}
rref source rin {dtc.SOURCE_OHMS}
xref vdd 0 rin din clk ref_buffer
xdtc vdd 0 din code6 code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 div out sign dtc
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


def edge_noise(folder):
    """Time-error spectra (s^2/Hz, one-sided, at OFFSETS) of the reference buffer's output edge and the
    DTC's output edge at mid code, stage by stage, from .noise at each stage's crossing bias. Both
    paths come from one pair of runs, held for the rest of the process."""
    folder = Path(folder).resolve()
    key = (folder, kit.corner_name(), os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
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


def main():
    folder = ngspice.run_folder("jitter")
    stages = edge_noise(folder)
    report_edges(stages)
    for cell, name in (("dtc", "dtc_edge_jitter_fs"), ("ref_buffer", "ref_edge_jitter_fs")):
        rms = jitter.edge_rms(OFFSETS, path_spectrum(stages, cell), EDGE_LOW, REFERENCE / 2)
        ngspice.emit(name, rms * 1e15, "fs rms, 10 kHz to 48 MHz, model estimate from .noise and simulated slews")


if __name__ == "__main__":
    main()
