# ---------------------------------------------------------------------------
# natiq/benches/bias.py  bias reference currents and start-up bench
# ---------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from natiq import kit, measure, ngspice
from natiq import pump_measure as pm

OUTPUTS = {"ib_pump": 25e-6, "ib_cml1": 100e-6, "ib_cml2": 100e-6, "ib_vco": 100e-6}
STOP = 5e-6
STEP_MAX = 5e-9
ENABLE_AT = 100e-9
TOLERANCE = 0.05

# ---------------------------------------------------------------- fixture
# Each output feeds a copy of its receiving cell's diode.
DIODES = {
    "ib_pump": "sky130_fd_pr__nfet_01v8 w=24 l=2 m=2 ad=6.96 as=6.96 pd=48.58 ps=48.58",
    "ib_cml1": "sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58",
    "ib_cml2": "sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58",
    "ib_vco":  "sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
}

# Start-up states: the enable edge from rest, then the core's two gate lines
# held at each pair of rails until the transient begins.
STARTS = {
    "enable": None,
    "off":    ("vdd", "0"),
    "full":   ("0", "vdd"),
    "high":   ("vdd", "vdd"),
    "low":    ("0", "0"),
}


def _deck(start):
    outputs = " ".join(OUTPUTS)
    loads = "".join(f"vm{name} {name} {name}_d 0\nx{name} {name}_d {name}_d 0 0 {DIODES[name]}\n" for name in OUTPUTS)
    if start is None:
        enable = f"ven en 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 1e-9:.3e} {{vdd}})"
        held = ""
    else:
        enable = "ven en 0 {vdd}"
        pg, ng = ("{vdd}" if level == "vdd" else "0" for level in start)
        held = f".ic v(xbias.pg)={pg} v(xbias.ng)={ng}"
    return f"""
vdd vdd 0 {{vdd}}
{enable}
xbias vdd 0 en {outputs} bias
{loads}{held}
.option method=trap
.control
tran 1n {STOP:.3e} 0 {STEP_MAX:.3g}
wrdata run.txt {' '.join(f'i(vm{name})' for name in OUTPUTS)} i(vdd)
.endc
"""


def run_start(folder, tag, start):
    path = folder / tag
    path.mkdir(parents=True, exist_ok=True)
    ngspice.simulate(path, tag, _deck(start), ["bias"])
    table = ngspice.read_table(path / "run.txt", len(OUTPUTS) + 1)
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(OUTPUTS)}, -table[:, -1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.bias")
    parser.add_argument("--crossing", choices=sorted(kit.CROSSINGS),
                        help="a crossing beyond the specification's corners, run outside CI")
    arguments = parser.parse_args(argv)
    if arguments.crossing:
        kit.use_crossing(arguments.crossing)

    folder = ngspice.run_folder("bias")
    supply = kit.vdd()

    # every start must end on the currents reached from the enable edge
    settle = {}
    final = power = None
    for tag, start in STARTS.items():
        time, currents, supply_current = run_start(folder, tag, start)
        if final is None:
            final = {name: current[-1] for name, current in currents.items()}
            power = supply * supply_current[-1]
        begin = ENABLE_AT if start is None else 0.0
        times = [pm.settling_time(time, currents[name], TOLERANCE, final[name]) for name in OUTPUTS]
        settle[tag] = max(times) - begin

    for name, current in final.items():
        ngspice.emit(f"{name}_ua", current * 1e6, "uA")
    ngspice.emit("power_mw", power * 1e3, "mW")
    ngspice.emit("startup_us", settle["enable"] * 1e6, "us")
    ngspice.emit("recovery_us", max(settle.values()) * 1e6, "us")

    # The currents are printed first, so that a run at a crossing shows how far they moved.
    for name, current in final.items():
        if abs(current / OUTPUTS[name] - 1) > 0.3:
            raise measure.MeasureError(f"{name} settles at {current * 1e6:.1f} uA, over 30% from nominal")
    return 0


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
