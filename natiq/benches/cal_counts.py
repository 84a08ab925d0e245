# ---------------------------------------------------------------------------
# natiq/benches/cal_counts.py  oscillator into divider at CAL's count points
# ---------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from natiq import divider_measure, edge_model, kit, measure, ngspice
from natiq.benches import beat_counts, crossing_start
from natiq.benches.bias import DIODES
from natiq.benches.divider import DIVIDER
from natiq.benches.vco import BAND_RESISTOR, MIXER_LOAD, SOURCE_RESISTOR
from natiq.measure import MeasureError

CELLS  = ["qvco", "coil", "lo_buffer", "div_tap", "cml_div23", "cml_to_cmos", "cmos_div23", "prog_latch",
          "bias"]
BANDS  = list(range(16))
RATIO  = 21
POINTS = "cal_counts.json"

# ---------------------------------------------------------------- timing
# The tank is at full swing within 40 ns of rest, and the first div edge comes up to 12 ns after
# the release. A window holds nine div periods at the lowest point (band 0 at vdd/3, near 2.1 GHz
# at ss_cold), so that it gives eight whole periods whatever the phase of its first edge. After
# vctrl's step the frequency is within about 2% of its move by 15 ns. 7 ps is 50 steps a cycle at
# 2.86 GHz.
STEP         = 7e-12
FINER_STEP   = 6e-12
EDGE         = 100e-12
RELEASE      = 40e-9
FIRST_START  = RELEASE + 14e-9
WINDOW       = 9 * 21 / 2.1e9
CONTROL_STEP = FIRST_START + WINDOW
CONTROL_RAMP = 1e-9
SETTLE       = 15e-9
SECOND_START = CONTROL_STEP + CONTROL_RAMP + SETTLE
STOP         = SECOND_START + WINDOW + 1e-9
FEWEST       = 8

# ---------------------------------------------------------------- fixture
SIGNALS = ["v(xosc.ip)", "v(xosc.in)", "v(div)", "v(vctrl)"]


def levels(supply):
    """vctrl of the two count points, vdd/3 and 2*vdd/3."""
    return supply / 3, 2 * supply / 3


def deck(band, supply, table, step=STEP):
    low, high = levels(supply)
    control = (f"0 {low:.6g} {CONTROL_STEP:.6e} {low:.6g} "
               f"{CONTROL_STEP + CONTROL_RAMP:.6e} {high:.6g} {STOP:.6e} {high:.6g}")
    band_bits = "\n".join(f"vband{bit} bsource{bit} 0 {supply if band >> bit & 1 else 0}\n"
                          f"xrband{bit} bsource{bit} band{bit} 0 sky130_fd_pr__res_high_po {BAND_RESISTOR}"
                          for bit in range(4))
    ratio_bits = "\n".join(f"v{name} {name}_source 0 {supply * level}\n"
                           f"r{name} {name}_source {name} 1k\n"
                           f"cw{name} {name} 0 10f"
                           for name, level in zip(("d3", "d2", "d1", "d0"), divider_measure.bits(RATIO)))
    return f"""
.include "{kit.CIRCUITS / 'oscillator.spice'}"
.include "{DIVIDER}"

* ---------------------------------------------------------------- supply and references
vsupply  vdd 0 {supply}
xbias    vdd 0 vdd ibpump ibcml1 ibcml2 ibvco bias
xdpump   ibpump ibpump 0 0 {DIODES["ib_pump"]}

* ---------------------------------------------------------------- control and band
vcontrol vsource 0 pwl({control})
xrsource vsource vctrl 0 sky130_fd_pr__res_high_po {SOURCE_RESISTOR}
{band_bits}

* ---------------------------------------------------------------- oscillator and loads
xosc vdd 0 vctrl band3 band2 band1 band0 ibvco lo_ip lo_in lo_qp lo_qn tap_p tap_n oscillator
xmixip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixin lo_in 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
xmixqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 {MIXER_LOAD}
cwclkp tap_p 0 8f
cwclkn tap_n 0 8f

* ---------------------------------------------------------------- divider at ratio {RATIO}
{ratio_bits}
vrst rst_source 0 pwl(0 {supply} {RELEASE:.6e} {supply} {RELEASE + EDGE:.6e} 0)
rrst rst_source rst 1k
cwrst rst 0 10f
xdivider vdd 0 ibcml1 ibcml2 rst tap_p tap_n d3 d2 d1 d0 div divider
cwdiv div 0 20f

.ic v(xosc.ip)=1.0 v(xosc.in)=0.9
.option klu method=trap xmu=0.49 reltol=2e-3
.save {' '.join(SIGNALS)}
.tran {step:.3g} {STOP:.6e} 0 {step:.3g}
.control
run
wrdata {table} {' '.join(SIGNALS)}
.endc
"""


# ---------------------------------------------------------------- measurements
def window_cycles(time, tank, start, stop):
    """The tank's rising zero crossings, and the indices of the first and last of them from start
    to stop."""
    time, tank = measure._checked(time, tank)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4e} to {stop:.4e} s does not lie inside the waveform")
    cycles = measure.crossings(time, tank, 0.0)
    first = int(np.searchsorted(cycles, start, side="left"))
    last = int(np.searchsorted(cycles, stop, side="right")) - 1
    if last - first < 2:
        raise MeasureError(f"only {max(last - first + 1, 0)} tank cycles between {start:.4e} and {stop:.4e} s")
    return cycles, first, last


def expected_periods(cycles, first, last, edges, ratio=RATIO):
    """Whole div periods that a divider by ratio gives between tank crossings first and last, in
    step with the first div edge after crossing first. Without a div edge it is the fewest that any
    phase gives."""
    span = last - first
    if span < ratio:
        raise MeasureError(f"{span} tank cycles in the window, fewer than one div period")
    slots = np.searchsorted(cycles, edges, side="left")
    slots = slots[(slots > first) & (slots <= last)]
    if slots.size == 0:
        return span // ratio - 1
    phase = (int(slots[0]) - first - 1) % ratio
    return (span - 1 - phase) // ratio


def window_counts(time, tank, div, div_level, start, stop, ratio=RATIO, fewest=FEWEST):
    """Tank frequency, div periods in tank cycles and their expected number between start and stop.
    The point is right when it gives the expected number of periods and every one holds ratio
    cycles."""
    time, tank = measure._checked(time, tank)
    _, div = measure._checked(time, div)
    cycles, first, last = window_cycles(time, tank, start, stop)
    low, high = cycles[first], cycles[last]
    frequency = (last - first) / (high - low)
    edges = measure.crossings(time, div, div_level)
    expected = expected_periods(cycles, first, last, edges, ratio)
    if expected < fewest:
        raise MeasureError(f"the window holds {expected} div periods at {frequency / 1e6:.1f} MHz, "
                           f"{fewest} needed")

    # period_counts takes a slice that holds the window's div edges alone, with up to two tank
    # cycles either side so that it can choose its clock edges at the window's ends.
    inside = edges[(edges > low) & (edges <= high)]
    if inside.size >= 3:
        margin = 2 / frequency
        before, after = edges[edges <= low], edges[edges > high]
        begin = max(low - margin, 0.5 * (before[-1] + inside[0])) if before.size else low - margin
        end = min(high + margin, 0.5 * (inside[-1] + after[0])) if after.size else high + margin
        keep = (time >= begin) & (time <= end)
        found, counts = divider_measure.period_counts(time[keep], tank[keep], 0.0, div[keep], div_level)
        if found.size != inside.size:
            raise MeasureError(f"{found.size} div edges in the slice against {inside.size} in the window")
    else:
        counts = np.diff(np.searchsorted(cycles, inside))

    right = counts.size == expected and bool(np.all(counts == ratio))
    return {"frequency_hz": float(frequency), "counts": [int(count) for count in counts],
            "expected": int(expected), "right": right}


KEYS = ("band", "vctrl", "frequency_hz", "counts", "right")


def write_points(folder, points):
    """The count points as JSON in folder, for count_points to read."""
    path = Path(folder) / POINTS
    path.write_text(json.dumps([{key: point[key] for key in KEYS} for point in points], indent=1))
    return path


def count_points(folder):
    """The bench's count points from its run folder: band, vctrl, frequency_hz, counts and right."""
    path = Path(folder) / POINTS
    if not path.is_file():
        raise MeasureError(f"no count points at {path}")
    try:
        points = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    if not isinstance(points, list) or not points:
        raise MeasureError(f"{path} holds no list of count points")
    for point in points:
        if not isinstance(point, dict) or not set(KEYS) <= point.keys():
            raise MeasureError(f"{path}: a count point lacks one of {', '.join(KEYS)}")
        numbers = (point["vctrl"], point["frequency_hz"])
        if (not isinstance(point["band"], int) or not isinstance(point["right"], bool)
                or not all(isinstance(number, (int, float)) and np.isfinite(number) for number in numbers)
                or not isinstance(point["counts"], list)
                or not all(isinstance(count, int) for count in point["counts"])):
            raise MeasureError(f"{path}: the point of band {point['band']} at {point['vctrl']} V is garbled")
    return points


# ---------------------------------------------------------------- runs
def run_band(folder, band, supply):
    """One run of the band from rest and both of its count points."""
    place = Path(folder) / f"band_{band:02d}"
    place.mkdir(parents=True, exist_ok=True)
    table = place / f"band_{band:02d}.txt"
    table.unlink(missing_ok=True)

    # The varactor model's cosh can overflow in a trap step and stall the run, at a point that
    # moves with the step, so a stalled run is made again at a finer step.
    for step in (STEP, FINER_STEP):
        try:
            ngspice.simulate(place, f"band_{band:02d}", deck(band, supply, table, step), CELLS)
            break
        except ngspice.SimulationError:
            log = (place / f"band_{band:02d}.log").read_text()
            if step == FINER_STEP or ("Timestep too small" not in log and "out of range for cosh" not in log):
                raise
            print(f"note: band {band} stalled at a {step * 1e12:.0f} ps step", file=sys.stderr)
    data = ngspice.distinct_times(ngspice.read_table(table, len(SIGNALS)))
    time, tank, div = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]

    points = []
    for vctrl, start in zip(levels(supply), (FIRST_START, SECOND_START)):
        point = window_counts(time, tank, div, supply / 2, start, start + WINDOW)
        points.append({"band": band, "vctrl": round(vctrl, 4), **point})
    return points, ngspice.cpu_under(place)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.cal_counts")
    parser.add_argument("--crossing", choices=sorted(kit.CROSSINGS),
                        help="a crossing beyond the specification's corners, run outside CI")
    parser.add_argument("--dtc-netlist", metavar="PATH",
                        help="outside sign-off, the drawn DTC's merged extraction for the cold start's blocks")
    arguments = parser.parse_args(argv)
    if arguments.dtc_netlist:
        kit.use_dtc_netlist(Path(arguments.dtc_netlist))
    if arguments.crossing:
        kit.use_crossing(arguments.crossing)

    folder = ngspice.run_folder("cal_counts")
    supply = kit.vdd()
    results = ngspice.side_by_side(*[(run_band, folder, band, supply) for band in BANDS])
    points = [point for band_points, _ in results for point in band_points]
    write_points(folder, points)

    # per-point table
    print(f"{'band':>4} {'vctrl':>6} {'MHz':>8} {'expected':>8}  periods", file=sys.stderr)
    for point in points:
        counts = point["counts"]
        summary = " ".join(str(count) for count in counts) if counts else "none"
        print(f"{point['band']:4d} {point['vctrl']:6.3f} {point['frequency_hz'] / 1e6:8.1f} "
              f"{point['expected']:8d}  {summary}{'' if point['right'] else '  wrong'}", file=sys.stderr)
    print(f"cpu by band: {' '.join(f'{seconds:.0f}' for _, seconds in results)} s", file=sys.stderr)

    right = [point["frequency_hz"] for point in points if point["right"]]
    wrong = [point["frequency_hz"] for point in points if not point["right"]]
    ngspice.emit("count_errors", len(wrong), f"of {len(points)} points")
    if wrong:
        ngspice.emit("stop_mhz", min(wrong) / 1e6, "MHz, lowest tank frequency of a wrong point")
    if not right:
        raise MeasureError("no count point is right")
    ngspice.emit("counted_max_mhz", max(right) / 1e6, "MHz, highest tank frequency of a right point")

    # the logic's cold start around the model, with the divider's counted range from these points;
    # then CAL's beat count at the upper count points on transistors and the plant's count at the
    # same points with the cold start's block figures. They run one after the other, because the
    # cold start's CPU figures are the process's own and its children's.
    upper = beat_counts.upper_points(points)
    record = crossing_start.run(folder / "cold_start", points, arguments.crossing or kit.corner_name())
    counted = beat_counts.transistor_counts(folder / "beats", upper, supply)
    blocks = edge_model.Blocks.load(folder / "cold_start" / "blocks.json")
    report_beats(beat_counts.rows(upper, counted, blocks))
    crossing_start.report(record)


def report_beats(rows):
    print(f"CAL's beat count over {beat_counts.CYCLES} reference cycles at code {beat_counts.CODE}, "
          f"trim {beat_counts.TRIM} and ratio {RATIO}", file=sys.stderr)
    print(f"{'band':>4} {'vctrl':>6} {'MHz':>8} {'beats':>6} {'rising':>6} {'falling':>7} {'plant':>5}",
          file=sys.stderr)
    for row in rows:
        print(f"{row['band']:4d} {row['vctrl']:6.3f} {row['frequency_hz'] / 1e6:8.1f} {row['expected']:6.1f} "
              f"{row['transistor_rise']:6d} {row['transistor_fall']:7d} {row['plant']:5d}", file=sys.stderr)
    gap, worst = beat_counts.largest_gap(rows)
    ngspice.emit("beat_gap", gap, f"beats, transistors read at clk's rising edge against the plant, largest at "
                                  f"band {worst['band']} and {worst['frequency_hz'] / 1e6:.1f} MHz")
    ngspice.emit("beat_cpu_s", sum(row["cpu_s"] for row in rows), "s, transistor runs of the beat count")


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    try:
        main()
    except (ngspice.SimulationError, MeasureError, crossing_start.BenchError, edge_model.ModelError) as error:
        sys.exit(f"cal_counts: {error}")
