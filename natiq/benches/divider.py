# ---------------------------------------------------------------------------
# natiq/benches/divider.py  divider chain under a stepping ratio
# ---------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from .. import divider_measure, kit, ngspice
from ..measure import MeasureError
from .bias import DIODES

CELLS   = ["cml_div23", "cml_to_cmos", "cmos_div23", "prog_latch", "div_tap"]
DIVIDER = kit.CIRCUITS / "divider.spice"

FREQUENCY = 2.75e9
FIRST     = 25
SEQUENCE  = (25, 26, 24, 25, 26, 26, 24, 24, 25, 24, 26, 25)

RESET_END = 2e-9
EDGE      = 100e-12
GUARD     = 2e-9

# ---------------------------------------------------------------- CML references
# the bias cell with its other outputs into copies of their diodes, or 100 uA each on request
IDEAL_REFERENCES = """iib1 vdd ib1 100u
iib2 vdd ib2 100u"""
BIAS_REFERENCES = f"""xbias vdd 0 vdd ibpump ib1 ib2 ibvco bias
xdpump ibpump ibpump 0 0 {DIODES["ib_pump"]}
xdvco ibvco ibvco 0 0 {DIODES["ib_vco"]}"""

# ---------------------------------------------------------------- deck


def _pwl(level, changes):
    points = [(0.0, level(FIRST))]
    for moment, value in changes:
        points += [(moment, points[-1][1]), (moment + EDGE, level(value))]
    return " ".join(f"{moment:.6e} {value}" for moment, value in points)


def deck(stop, changes, table, references=IDEAL_REFERENCES, frequency=FREQUENCY):
    vdd = kit.vdd()
    period = 1 / frequency
    bit_sources = []
    for index, name in enumerate(("d3", "d2", "d1", "d0")):
        wave = _pwl(lambda value, index=index: vdd * divider_measure.bits(value)[index], changes)
        bit_sources += [f"v{name} {name}_source 0 pwl({wave})",
                        f"r{name} {name}_source {name} 1k",
                        f"cw{name} {name} 0 10f"]
    bits = "\n".join(bit_sources)
    return f"""
* supplies, taps apart from the divider
vdd vdd 0 {{vdd}}
vtap vddtap 0 {{vdd}}
{references}

* tank stand-in through its source impedance
vsourcep sourcep 0 sin(0.9 0.6 {frequency} 0 0 0)
vsourcen sourcen 0 sin(0.9 0.6 {frequency} 0 0 180)
rsourcep sourcep inp 200
rsourcen sourcen inn 200
xtapp vddtap 0 inp clkp div_tap
xtapn vddtap 0 inn clkn div_tap
cwclkp clkp 0 8f
cwclkn clkn 0 8f

* logic outputs with real edges
vrst rst_source 0 pwl(0 {vdd} {RESET_END:.6e} {vdd} {RESET_END + EDGE:.6e} 0)
rrst rst_source rst 1k
cwrst rst 0 10f
{bits}

.include "{DIVIDER}"
xdivider vdd 0 ib1 ib2 rst clkp clkn d3 d2 d1 d0 div divider
* PFD and sampling flop inputs with their route
cwdiv div 0 20f

.option method=trap
.tran {period / 50:.4e} {stop:.6e} 0 {period / 50:.4e}
.control
run
wrdata {table} v(inp) v(inn) v(div) i(vdd)
.endc
"""


# ---------------------------------------------------------------- runs


def simulate(folder, name, stop, changes, frequency=FREQUENCY, ideal=False):
    table = folder / f"{name}.txt"
    if ideal:
        ngspice.simulate(folder, name, deck(stop, changes, table, IDEAL_REFERENCES, frequency), CELLS)
    else:
        ngspice.simulate(folder, name, deck(stop, changes, table, BIAS_REFERENCES, frequency), CELLS + ["bias"])
    data = ngspice.distinct_times(ngspice.read_table(table, 4))
    return data[:, 0], data[:, 1] - data[:, 2], data[:, 3], -data[:, 4]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.divider")
    parser.add_argument("--crossing", choices=sorted(kit.CROSSINGS),
                        help="a crossing beyond the specification's corners, run outside CI")
    parser.add_argument("--ideal-references", action="store_true",
                        help="100 uA for each CML cell instead of the bias cell, outside CI")
    parser.add_argument("--frequency", type=float, metavar="MHZ",
                        help=f"input frequency in MHz instead of {FREQUENCY / 1e6:.0f}, outside CI")
    arguments = parser.parse_args(argv)
    if arguments.crossing:
        kit.use_crossing(arguments.crossing)
    ideal = arguments.ideal_references
    frequency = arguments.frequency * 1e6 if arguments.frequency else FREQUENCY
    # The reference runs at the mean ratio, so the div edges stay within two
    # input cycles of its rising edges and the bits change near mid-period.
    period = 1 / frequency
    reference = 25 * period

    name = "divider" + (f"_{arguments.frequency:.0f}mhz" if arguments.frequency else "")
    folder = ngspice.run_folder(name + ("_ideal_references" if arguments.ideal_references else ""))
    vdd = kit.vdd()

    # Start-up run, to place the reference on the div edges. It holds four and a half periods of
    # 25, because at ss the first div edge comes up to 12 ns after reset.
    start_run = RESET_END + 4.5 * 25 / frequency
    time, clock, div, _ = simulate(folder, "divider_start", start_run, [], frequency, ideal)
    kept = divider_measure.within_clock(time, clock, 0.0)
    edges, _ = divider_measure.period_counts(time[:kept], clock[:kept], 0.0, div[:kept], vdd / 2)
    start = edges[1]

    # ratio changes on the falling edges of the reference
    changes = [(start + (number + 0.5) * reference, value) for number, value in enumerate(SEQUENCE)]
    stop = start + (len(SEQUENCE) + 1.5) * reference
    time, clock, div, current = simulate(folder, "divider", stop, changes, frequency, ideal)

    edges, counts = divider_measure.period_counts(time, clock, 0.0, div, vdd / 2)
    first = int(np.searchsorted(edges, start - period))
    edges, counts = edges[first:], counts[first:]
    if edges.size < len(SEQUENCE) + 2:
        raise MeasureError(f"{edges.size} div edges after the start, {len(SEQUENCE) + 2} needed")

    expected = divider_measure.expected_counts(edges, changes, FIRST, GUARD)
    print("counts   " + " ".join(str(count) for count in counts), file=sys.stderr)
    print("expected " + " ".join(str(value) for value in expected), file=sys.stderr)
    ngspice.emit("count_errors", divider_measure.count_errors(counts, expected))

    bit0 = divider_measure.latency(edges, counts, changes, FIRST, GUARD, bit=0)
    bit1 = divider_measure.latency(edges, counts, changes, FIRST, GUARD, bit=1)
    if bit0 != bit1:
        raise MeasureError(f"b0 takes {bit0} div edges and b1 takes {bit1}")
    ngspice.emit("latency_edges", bit0)

    window = (time >= edges[0]) & (time <= edges[-1])
    energy = np.trapezoid(current[window], time[window]) * vdd
    ngspice.emit("power_mw", energy / (time[window][-1] - time[window][0]) * 1e3,
                 "mW" + ("" if ideal else ", the bias cell included"))


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    main()
