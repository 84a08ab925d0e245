# ---------------------------------------------------------------------------
# natiq/benches/beat_counts.py  CAL's beat count on transistors against the plant's
# ---------------------------------------------------------------------------
# CAL counts the rising signs of the DTC's sampling flop over a window of reference cycles with
# the divider at ratio 21, and natiq_logic registers the sign at the rising edge of ref_buffer's
# clk. This bench gives that count on transistors at CAL's upper count points (the reference
# path, the drawn DTC with its flop at CAL's code and its PFD load, and div from a pulse source
# at the count point's frequency over 21 through two standard-cell inverters), and the plant's
# count at the same frequency, code, trim and ratio.
import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from natiq import edge_model, measure, ngspice
from natiq.benches import dtc
from natiq.measure import MeasureError

CELLS = ["ref_buffer", "dtc", "pfd"]
F_REF = 96e6
PERIOD = 1 / F_REF
RATIO = 21
# CAL counts with the DTC at the reset code of its gain preset, 53 at slow transistors, 1.71 V
# and -40 C (the cold start's blocks), and the flop trim at its middle
CODE = 53
TRIM = 32
SETTLE = 8                 # reference cycles before the count, as CAL's settling leaves the path
CYCLES = 200               # reference cycles counted
BANDS = 2                  # the upper count points: both points of the two highest bands

# ---------------------------------------------------------------- stimulus
SOURCE_AMPLITUDE = 0.4     # 0.8 V peak to peak
SOURCE_OHMS = 50
PAD = 0.5e-12
DIV_EDGE = 60e-12          # the pulse source's edges, squared by the inverters
DIV_DELAY = 3.1e-9         # first div edge, away from the reference's first edges
MAX_STEP = "20p"           # as the DTC bench, which finds 1 to 2 ps of delay error at looser steps
INVERTER = "sky130_fd_sc_hd__inv_2"
# the DTC bench's wiring and logic loads, with the PFD itself in place of its estimated input,
# and the pump's switch gates estimated on up and dn
LOADS = dtc.LOADS.replace("cpfd     out   0  5f\n", "") + "cw_up    up    0  5f\ncw_dn    dn    0  5f\n"
SIGNALS = ["v(clk)", "v(sign)", "v(out)", "v(div)"]


def inverter_text():
    """The standard-cell inverter's subcircuit, read from the kit at run time."""
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    found = re.search(rf"(?ims)^\.subckt\s+{INVERTER}\b.*?^\.ends\b[^\n]*$", path.read_text())
    if not found:
        raise MeasureError(f"{path} holds no {INVERTER}")
    return found[0]


def deck(frequency, supply, table, code=CODE, trim=TRIM):
    """The reference path, the DTC with its flop and the PFD, div at frequency over 21."""
    div_period = RATIO / frequency
    stop = (SETTLE + CYCLES + 2) * PERIOD
    words = "\n".join([f"vcode{bit} code{bit} 0 {supply if code >> bit & 1 else 0}" for bit in range(7)]
                      + [f"vtrim{bit} trim{bit} 0 {supply if trim >> bit & 1 else 0}" for bit in range(6)])
    pulse = (f"pulse(0 {supply} {DIV_DELAY:.6e} {DIV_EDGE:.3e} {DIV_EDGE:.3e} "
             f"{div_period / 2 - DIV_EDGE:.6e} {div_period:.6e})")
    return f"""
{inverter_text()}

* ---------------------------------------------------------------- supply and reference
vdd vdd 0 {supply}
vref source 0 sin({supply / 2} {SOURCE_AMPLITUDE} {F_REF:.6g})
rref source rin {SOURCE_OHMS}
cpad rin 0 {PAD:.3e}
xref vdd 0 rin din clk ref_buffer

* ---------------------------------------------------------------- DTC at code {code}, trim {trim}
{words}
xdtc vdd 0 din code6 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0 div out sign dtc
xpfd vdd 0 out div up upb dn dnb wide pfd

* ---------------------------------------------------------------- div at {frequency / 1e6:.1f} MHz over {RATIO}
vdiv divsource 0 {pulse}
xinv1 divsource 0 0 vdd vdd divb {INVERTER}
xinv2 divb 0 0 vdd vdd div {INVERTER}
{LOADS}
.option method=trap trtol=1
.tran 10p {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata {table} {' '.join(SIGNALS)}
.endc
"""


# ---------------------------------------------------------------- measurements
def rising_signs(samples):
    """Rising signs among samples after the first, as natiq_beat_counter counts them."""
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size < 2 or not np.all((samples == 0) | (samples == 1)):
        raise MeasureError("the signs must be a list of two or more zeros and ones")
    return int(np.count_nonzero((samples[1:] == 1) & (samples[:-1] == 0)))


def clock_samples(time, clk, sign, supply, edge="rise", settle=SETTLE, cycles=CYCLES):
    """The sign at clock edges settle to settle + cycles, the one before the window and the
    window's own; edge k is the first after (k - 1/2) reference periods, a rising edge or a
    falling one (whose edge k comes half a period later), each taken at the clock's crossing of
    half the supply, as a register clocked there takes it."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"a clock edge is 'rise' or 'fall', not {edge!r}")
    time, clk = measure._checked(time, clk)
    _, sign = measure._checked(time, sign)
    level = supply / 2
    edges = measure.crossings(time, clk if edge == "rise" else -clk, level if edge == "rise" else -level)
    edges = edges[edges > (settle - (0.5 if edge == "rise" else 0.0)) * PERIOD]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} {edge} edges of the clock in the window, {cycles + 1} needed")
    return (np.interp(edges[:cycles + 1], time, sign) > level).astype(int)


def expected_beats(frequency, cycles=CYCLES, ratio=RATIO):
    """Beats of div against the reference over cycles reference cycles."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"{frequency!r} Hz is not a frequency")
    return abs(frequency / ratio - F_REF) * cycles / F_REF


def upper_points(points, bands=BANDS):
    """Both count points of the highest bands that were counted, highest band first."""
    chosen = sorted({point["band"] for point in points}, reverse=True)[:bands]
    if len(chosen) < bands:
        raise MeasureError(f"count points of {len(chosen)} bands, {bands} needed")
    upper = [point for band in chosen for point in points if point["band"] == band]
    for point in upper:
        if not isinstance(point.get("frequency_hz"), (int, float)) or not math.isfinite(point["frequency_hz"]):
            raise MeasureError(f"the count point of band {point['band']} has no frequency")
    return upper


def largest_gap(rows):
    """The largest difference between the transistors' count and the plant's, and its row."""
    if not rows:
        raise MeasureError("no count to compare")
    worst = max(rows, key=lambda row: abs(row["transistor_rise"] - row["plant"]))
    return abs(worst["transistor_rise"] - worst["plant"]), worst


# ---------------------------------------------------------------- runs
def transistor_count(folder, point, supply):
    """The flop's rising signs read at clk's rising and falling edges on transistors."""
    name = f"beats_{point['band']:02d}_{point['vctrl']:.3f}".replace(".", "p")
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    table = place / f"{name}.txt"
    table.unlink(missing_ok=True)
    ngspice.simulate(place, name, deck(point["frequency_hz"], supply, table), CELLS)
    data = ngspice.distinct_times(ngspice.read_table(table, len(SIGNALS)))
    time, clk, sign = data[:, 0], data[:, 1], data[:, 2]
    return {"transistor_rise": rising_signs(clock_samples(time, clk, sign, supply, "rise")),
            "transistor_fall": rising_signs(clock_samples(time, clk, sign, supply, "fall")),
            "cpu_s": ngspice.cpu_under(place)}


def plant_count(blocks, band, frequency, code=CODE, trim=TRIM, settle=SETTLE, cycles=CYCLES):
    """The plant's rising signs, its oscillator held at frequency in the given band with the pump
    off, at ratio 21 and the given code and trim. Cycle j's sign is what the logic registers at
    rising edge j + 1, so rising edges settle to settle + cycles are cycles settle - 1 on."""
    tuning = list(blocks.tuning)
    tuning[band] = [float(frequency)]
    held = replace(blocks, tuning=tuning, dtc_jitter=0.0)
    plant = edge_model.Plant(held, band=band)
    signs = [plant.cycle(band, RATIO - 16, code, 0, 0, trim).sign for _ in range(settle + cycles)]
    return rising_signs(signs[settle - 1:])


def transistor_counts(folder, upper, supply):
    """The upper count points' counts on transistors, side by side."""
    return ngspice.side_by_side(*[(transistor_count, folder, point, supply) for point in upper])


def rows(upper, counted, blocks):
    """Each upper count point with its counts on transistors and the plant's count."""
    if len(counted) != len(upper):
        raise MeasureError(f"{len(counted)} transistor counts for {len(upper)} count points")
    found = []
    for point, count in zip(upper, counted):
        found.append({"band": point["band"], "vctrl": point["vctrl"], "frequency_hz": point["frequency_hz"],
                      "expected": round(expected_beats(point["frequency_hz"]), 2), **count,
                      "plant": plant_count(blocks, point["band"], point["frequency_hz"])})
    return found
