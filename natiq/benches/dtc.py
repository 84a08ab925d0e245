# ---------------------------------------------------------------------------
# natiq/benches/dtc.py  DTC transfer curve, sampling flop and glitches
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from natiq import dtc_measure, kit, ngspice
from natiq.measure import MeasureError, crossings

CELLS = ["ref_buffer", "dtc"]
PERIOD = 1 / 96e6
CODES = 128
SETTLE = 6
MAX_STEP = "20p"

# ---------------------------------------------------------------- stimulus
SOURCE_AMPLITUDE = 0.4
SOURCE_OHMS = 50
LOGIC_OHMS = 500
LOGIC_EDGE = 60e-12
DIV_HIGH = 5e-9

# ---------------------------------------------------------------- loads
# PFD input estimated as one inverter gate, the logic clock as its tree root
LOADS = """\
cpfd     out   0  5f
cw_out   out   0  10f
cw_ref   din   0  10f
cclock   clk   0  10f
cw_clk   clk   0  20f
cw_div   div   0  10f
clogic   sign  0  5f
cw_sign  sign  0  10f
"""

# ---------------------------------------------------------------- sweeps
GLITCH_CODES = [127, 0, 64, 63]
GLITCH_OFFSETS = [-30e-12, 40e-12, 150e-12]
# The held bank puts the mid-trim threshold 12 to 16 ps behind the output edge, and a trim
# step is about 0.7 ps (ff) to 1.1 ps (ss) either side of it.
CURVE_SPAN = 30e-12
TRIM_BITS = 6
TRIM_MIDDLE = 32
TRIM_TOP = 2**TRIM_BITS - 1
TRIM_OFFSETS = {0: np.arange(-50e-12, 0, 2e-12), TRIM_TOP: np.arange(10e-12, 70e-12, 2e-12)}

# The flop threshold moves by up to 0.7 ps from code to code (seen at ss and -40 C), so points
# taken along the curve may disagree by that much.
THRESHOLD_SPREAD = 1e-12


class Schedule:
    """Per-period code, trim, code step time, divider edge and part of one run."""

    def __init__(self):
        self.codes = []
        self.trims = []
        self.code_offsets = []
        self.div_times = []
        self.parts = []

    def add(self, code, trim=TRIM_MIDDLE, code_offset=0.0, div_time=None, part="settle"):
        """One period; part names what it measures: "settle", "curve", "glitch" or "sweep"."""
        self.codes.append(code)
        self.trims.append(trim)
        self.code_offsets.append(code_offset)
        self.div_times.append(div_time)
        self.parts.append(part)

    def __len__(self):
        return len(self.codes)


def _pwl(points):
    pairs = [f"{time:.6e} {value:.4g}" for time, value in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def _word_source(name, values, times, vdd):
    """A logic bit that holds values[n] from times[n] on, with real edges."""
    level = values[0] * vdd
    points = [(0.0, level)]
    for value, time in zip(values[1:], times[1:]):
        new = value * vdd
        if new != level:
            points += [(time - LOGIC_EDGE / 2, level), (time + LOGIC_EDGE / 2, new)]
            level = new
    return f"v{name} {name}_drive 0 {_pwl(points)}\nr{name} {name}_drive {name} {LOGIC_OHMS}"


def _deck(schedule, fall_offset, vdd, max_step, probes=()):
    """Deck body for one schedule; codes and trims step at the falling edge of the DTC input.
    probes names nodes inside the DTC that are written after the bench's own."""
    periods = len(schedule)
    change_times = [(n - 1) * PERIOD + fall_offset + schedule.code_offsets[n] for n in range(periods)]
    body = ["vdd vdd 0 {vdd}",
            f"vref source 0 sin({{vdd/2}} {SOURCE_AMPLITUDE} 96e6)",
            f"rref source rin {SOURCE_OHMS}",
            "xref vdd 0 rin din clk ref_buffer",
            "xdtc vdd 0 din code6 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0 div out sign dtc",
            LOADS]

    # code and trim words
    for bit in range(7):
        values = [(code >> bit) & 1 for code in schedule.codes]
        body.append(_word_source(f"code{bit}", values, change_times, vdd))
    for bit in range(TRIM_BITS):
        values = [(trim >> bit) & 1 for trim in schedule.trims]
        body.append(_word_source(f"trim{bit}", values, change_times, vdd))

    # divider edges, idle low where none is planned
    points = [(0.0, 0.0)]
    for n, time in enumerate(schedule.div_times):
        if time is not None:
            rise = n * PERIOD + time
            points += [(rise - LOGIC_EDGE / 2, 0.0), (rise + LOGIC_EDGE / 2, vdd),
                       (rise + DIV_HIGH - LOGIC_EDGE / 2, vdd), (rise + DIV_HIGH + LOGIC_EDGE / 2, 0.0)]
    body.append(f"vdiv div_drive 0 {_pwl(points)}\nrdiv div_drive div {LOGIC_OHMS}")

    # Trap with a tight truncation tolerance and a 20 ps step limit. Looser settings leave 20 to
    # 100 ps between points on the slow node ahead of the output, which moves delays by 1 to 2 ps.
    body += [".option method=trap trtol=1",
             f".tran 10p {periods * PERIOD:.6e} 0 {max_step}",
             ".control", "run",
             "wrdata data.txt v(rin) v(din) v(out) v(div) v(sign) v(clk) i(vdd)"
             + "".join(f" v(xdtc.{node})" for node in probes),
             ".endc"]
    return "\n".join(body)


def _simulate(folder, name, schedule, fall_offset, max_step=MAX_STEP, probes=()):
    """One run; the waveforms by name, the probed DTC nodes by their own."""
    run = Path(folder) / name
    run.mkdir(exist_ok=True)
    ngspice.simulate(run, name, _deck(schedule, fall_offset, kit.vdd(), max_step, probes), CELLS)
    names = ["time", "rin", "din", "out", "div", "sign", "clk", "ivdd", *probes]
    table = ngspice.read_table(run / "data.txt", len(names) - 1)
    return {key: table[:, index] for index, key in enumerate(names)}


def _reference_rises(wave, periods, vdd):
    """Rising crossings of the source, one each period, checked against the period grid."""
    rises = crossings(wave["time"], wave["rin"], vdd / 2, "rise")
    found = []
    for time in np.arange(periods) * PERIOD:
        near = rises[np.abs(rises - time) < PERIOD / 4]
        if near.size != 1:
            raise MeasureError(f"the source has {near.size} rising edges near {time:.4g} s")
        found.append(near[0])
    return np.array(found)


def _edges_after(starts, edges):
    """Time from each source edge to the next given edge. The buffer's coupled input leads the
    source, so the search opens a quarter period early and an edge ahead of the source comes out
    negative. It stays open for three quarters of a period, because the output at code 127 comes
    2.9 ns after the source at ss and -40 C, and 3 ns after it at ss with the extracted DTC."""
    return dtc_measure.edge_delays(starts - PERIOD / 4, edges, 3 * PERIOD / 4) - PERIOD / 4


# ---------------------------------------------------------------- runs
def timing(folder):
    """Falling edge of the DTC input at code 0, and the output's rising edge at codes 0, 64 and 127."""
    vdd = kit.vdd()
    schedule = Schedule()
    for _ in range(SETTLE + 2):
        schedule.add(0)
    schedule.add(64)
    schedule.add(CODES - 1)
    wave = _simulate(folder, "dtc_timing", schedule, PERIOD / 2)
    starts = _reference_rises(wave, len(schedule), vdd)[SETTLE + 1:]
    falls = crossings(wave["time"], wave["din"], vdd / 2, "fall")
    fall = _edges_after(starts[:1] + PERIOD / 2, falls)[0]
    outs = crossings(wave["time"], wave["out"], vdd / 2, "rise")
    guide = np.polyfit([0, 64, CODES - 1], _edges_after(starts, outs), 2)
    return PERIOD / 2 + fall, guide


# The curve run is made in segments side by side, each from its own start: the codes in three
# parts, then the glitch steps with the low trim's sweep, then the high trim's sweep. A segment
# holds the code (and divider edge) that precedes it in the sweep for its first periods,
# so each code is taken after the same code step as in one run through every code. Each segment
# starts from the operating point, and after six periods the reference buffer's coupled input
# still moved the first code's edge by 0.55 ps at ff (0.13 ps a period later, 0.04 ps two
# later). At ss what remains only halves each period, and after nine the first codes of the later
# code parts still read 0.27 ps late against one run through every code (make dtc-joins), so every
# segment settles for twelve (0.03 ps).
CURVE_PARTS = 3
CURVE_SETTLE = 12

# The code runs of the model and loop benches step the trim while their first segment settles at
# code 0: two periods at trim 0 and two at the top, each pair timed in its second period, and the
# middle trim again seven periods ahead of the first code.
TRIM_SETTLE = [(TRIM_MIDDLE, "settle"), (0, "settle"), (0, "trim"), (TRIM_TOP, "settle"), (TRIM_TOP, "trim")]
# The arbiter's NAND switches above mid-rail (series pull-down), and the trim slows the edge on a
# as well as delaying it. Timed at 60% of the supply the step matches fine flop sweeps within 0.5%
# at ss, tt and ff; timed at mid-rail it reads 2 to 3% low.
TRIM_LEVEL = 0.6


def _div_time(guide, code):
    """The divider edge of a curve period, swept across the expected output edge over the codes."""
    return np.polyval(guide, code) + CURVE_SPAN * (2 * code / (CODES - 1) - 1)


def _curve_part(guide, codes, trims=()):
    """Settling at the code before the first, then one code a period, each with its divider edge.
    trims gives (trim, part) for the first settling periods; the rest settle at the middle trim."""
    schedule = Schedule()
    first = codes[0]
    for n in range(CURVE_SETTLE):
        trim, part = trims[n] if n < len(trims) else (TRIM_MIDDLE, "settle")
        if first == 0:
            schedule.add(0, trim, part=part)
        else:
            schedule.add(first - 1, trim, div_time=_div_time(guide, first - 1), part=part)
    for code in codes:
        schedule.add(code, div_time=_div_time(guide, code), part="curve")
    schedule.add(codes[-1])
    return schedule


def _curve_parts(guide, trims=()):
    """The codes in CURVE_PARTS segments by name; trims goes to the first (see _curve_part)."""
    parts = {}
    for index, codes in enumerate(np.array_split(np.arange(CODES), CURVE_PARTS)):
        parts[f"dtc_curve_{index + 1}"] = _curve_part(guide, [int(code) for code in codes], trims if index == 0 else ())
    return parts


def segments(guide):
    """The curve run's segments by name: every code once a period, then code steps across the
    falling input edge, then the trim sweeps.

    The divider edge in each curve period is placed around the expected output edge, so the
    curve also sweeps the flop at the middle trim. The offsets that count are measured afterwards.
    """
    first = np.polyval(guide, 0)
    parts = _curve_parts(guide)

    steps = Schedule()
    for _ in range(CURVE_SETTLE):
        steps.add(CODES - 1)
    for offset in GLITCH_OFFSETS:
        for code in GLITCH_CODES:
            steps.add(code, code_offset=offset, part="glitch")
    steps.add(0, 0)
    for offset in TRIM_OFFSETS[0]:
        steps.add(0, 0, div_time=first + offset, part="sweep")
    steps.add(0)
    parts[f"dtc_curve_{CURVE_PARTS + 1}"] = steps

    high = Schedule()
    for _ in range(CURVE_SETTLE):
        high.add(0, TRIM_TOP)
    for offset in TRIM_OFFSETS[TRIM_TOP]:
        high.add(0, TRIM_TOP, div_time=first + offset, part="sweep")
    high.add(0)
    parts[f"dtc_curve_{CURVE_PARTS + 2}"] = high
    return parts


def main_run(folder):
    """The curve run's segments side by side, as a list of (waveforms, schedule)."""
    fall_offset, guide = timing(folder)
    jobs = [(_simulate, folder, name, schedule, fall_offset) for name, schedule in segments(guide).items()]
    waves = ngspice.side_by_side(*jobs)
    return [(wave, job[3]) for wave, job in zip(waves, jobs)]


def code_segments(guide):
    """The code runs' segments by name: the curve's code parts at the middle trim, the first
    stepping the trim while it settles."""
    return _curve_parts(guide, TRIM_SETTLE)


def codes_run(folder):
    """The model and loop benches' DTC runs side by side, as a list of (waveforms, schedule)."""
    fall_offset, guide = timing(folder)
    jobs = [(_simulate, folder, name, schedule, fall_offset, MAX_STEP, ("a",) if "trim" in schedule.parts else ())
            for name, schedule in code_segments(guide).items()]
    waves = ngspice.side_by_side(*jobs)
    return [(wave, job[3]) for wave, job in zip(waves, jobs)]


def curve_figures(runs):
    """Delay by code from the source edge, extra output edges over the code and glitch steps, and
    supply power over the curve, from the curve run's segments."""
    vdd = kit.vdd()
    delays = np.full(CODES, np.nan)
    glitches = 0
    currents = []
    for wave, schedule in runs:
        starts = _reference_rises(wave, len(schedule), vdd)
        outs = crossings(wave["time"], wave["out"], vdd / 2, "rise")
        curve = [n for n in range(len(schedule)) if schedule.parts[n] == "curve"]
        if curve:
            delays[[schedule.codes[n] for n in curve]] = _edges_after(starts[curve], outs)
            window = (wave["time"] >= starts[curve[0]]) & (wave["time"] < starts[curve[-1] + 1])
            currents.append(wave["ivdd"][window])
        # whole periods from the first code step to the last glitch step
        stepped = [n for n in range(len(schedule)) if schedule.parts[n] in ("curve", "glitch")]
        if stepped:
            if stepped != list(range(stepped[0], stepped[-1] + 1)):
                raise MeasureError("the code and glitch steps of a curve segment are not one span")
            bounds = np.append(starts[stepped], starts[stepped[-1]] + PERIOD)
            glitches += dtc_measure.extra_edges(wave["time"], wave["out"], vdd / 2, bounds)
    if np.isnan(delays).any():
        raise MeasureError(f"the curve segments miss codes {np.flatnonzero(np.isnan(delays)).tolist()}")
    power = -vdd * float(np.mean(np.concatenate(currents)))
    return delays, glitches, power


def flop_threshold(runs, trim):
    """Div-minus-out offset at which sign turns to 1, for one trim, over the runs' sweeps."""
    vdd = kit.vdd()
    offsets, signs = [], []
    for wave, schedule in runs:
        periods = [n for n in range(len(schedule))
                   if schedule.parts[n] != "settle" and schedule.trims[n] == trim and schedule.div_times[n] is not None]
        if not periods:
            continue
        starts = _reference_rises(wave, len(schedule), vdd)
        begin = starts[periods]
        outs = crossings(wave["time"], wave["out"], vdd / 2, "rise")
        divs = crossings(wave["time"], wave["div"], vdd / 2, "rise")
        out_times = begin + _edges_after(begin, outs)
        div_times = begin + _edges_after(begin, divs)
        signs.append(dtc_measure.levels(wave["time"], wave["sign"], div_times + DIV_HIGH - 1e-9, vdd))
        offsets.append(div_times - out_times)
    if not offsets:
        raise MeasureError(f"no flop sweep at trim {trim}")
    middle, _ = dtc_measure.threshold(np.concatenate(offsets), np.concatenate(signs), THRESHOLD_SPREAD)
    return middle


def trim_step(runs):
    """Change a trim code of the delay from the output's rising edge to the arbiter's out-side
    input, over the trim periods of the runs."""
    vdd = kit.vdd()
    trims, delays = [], []
    for wave, schedule in runs:
        periods = [n for n in range(len(schedule)) if schedule.parts[n] == "trim"]
        if not periods:
            continue
        if "a" not in wave:
            raise MeasureError("a run with trim periods does not hold the arbiter's input a")
        begin = _reference_rises(wave, len(schedule), vdd)[periods]
        outs = crossings(wave["time"], wave["out"], vdd / 2, "rise")
        inputs = crossings(wave["time"], wave["a"], TRIM_LEVEL * vdd, "rise")
        delays.append(_edges_after(begin, inputs) - _edges_after(begin, outs))
        trims.append([schedule.trims[n] for n in periods])
    if not trims:
        raise MeasureError("no run holds trim periods")
    return dtc_measure.trim_step(np.concatenate(trims), np.concatenate(delays))


def curve(folder):
    """DTC delay in seconds by code, from the source's rising edge, at the run's corner, from the
    code runs, with the divider's edges beside the output's as in lock."""
    delays, _, _ = curve_figures(codes_run(folder))
    return delays


def figures_of(folder):
    """Every figure of the bench from one run in folder, by name."""
    runs = main_run(folder)
    delays, glitches, power = curve_figures(runs)
    figures = dtc_measure.linearity(delays)
    offsets = {trim: flop_threshold(runs, trim) for trim in (0, TRIM_MIDDLE, TRIM_TOP)}
    return delays, {
        "range_ps": figures["range"] * 1e12,
        "lsb_ps": figures["lsb"] * 1e12,
        "inl_ps": figures["inl"] * 1e12,
        "dnl_lsb": figures["dnl"],
        "delay0_ps": delays[0] * 1e12,
        "flop_offset_ps": offsets[TRIM_MIDDLE] * 1e12,
        "trim_step_ps": (offsets[TRIM_TOP] - offsets[0]) / TRIM_TOP * 1e12,
        "trim_low_ps": (offsets[0] - offsets[TRIM_MIDDLE]) * 1e12,
        "trim_high_ps": (offsets[TRIM_TOP] - offsets[TRIM_MIDDLE]) * 1e12,
        "glitches": glitches,
        "power_mw": power * 1e3,
    }


def schematic_figures(folder):
    with kit.dtc_schematic():
        return figures_of(folder)


NOTES = {"trim_low_ps": "ps from the middle trim", "trim_high_ps": "ps from the middle trim"}
BESIDE = ("range_ps", "lsb_ps", "inl_ps", "dnl_lsb", "delay0_ps", "flop_offset_ps", "trim_step_ps", "power_mw")


# ---------------------------------------------------------------- range alone
# The range run takes the timing run's input edge and divider placement, as the curve does. A
# divider edge from 60 ps ahead of the output to 30 ps behind it brings the output 0.2 to 1.0 ps
# earlier (ff), so with the divider idle the range read 0.5 to 0.7 ps below the curve's.
def range_schedule(guide):
    """Code 0 settled as in the curve's first segment, then code 127 right after code 126."""
    schedule = Schedule()
    for _ in range(CURVE_SETTLE):
        schedule.add(0)
    schedule.add(0, div_time=_div_time(guide, 0), part="curve")
    schedule.add(CODES - 2, div_time=_div_time(guide, CODES - 2))
    schedule.add(CODES - 1, div_time=_div_time(guide, CODES - 1), part="curve")
    schedule.add(CODES - 1)
    return schedule


def range_figures(wave, schedule):
    """Delay at code 0 and full scale from the range run, which must make one output edge a period
    from code 0 to the top code."""
    vdd = kit.vdd()
    curve = [n for n in range(len(schedule)) if schedule.parts[n] == "curve"]
    if [schedule.codes[n] for n in curve] != [0, CODES - 1]:
        raise MeasureError("the range run does not take code 0 and then the top code")
    starts = _reference_rises(wave, len(schedule), vdd)
    outs = crossings(wave["time"], wave["out"], vdd / 2, "rise")
    first, last = _edges_after(starts[curve], outs)
    bounds = np.append(starts[curve[0]:curve[-1] + 1], starts[curve[-1]] + PERIOD)
    extra = dtc_measure.extra_edges(wave["time"], wave["out"], vdd / 2, bounds)
    if extra:
        raise MeasureError(f"the DTC made {extra} extra output edges in the range run")
    return first, last - first


def range_of(folder):
    fall_offset, guide = timing(folder)
    schedule = range_schedule(guide)
    return range_figures(_simulate(folder, "dtc_range", schedule, fall_offset), schedule)


# ---------------------------------------------------------------- segment joins, outside CI
def joins_of(folder):
    """Curve from the code segments and from one run through every code, side by side."""
    fall_offset, guide = timing(folder)
    parts = _curve_parts(guide)
    parts["dtc_whole"] = _curve_part(guide, list(range(CODES)))
    jobs = [(_simulate, folder, name, schedule, fall_offset) for name, schedule in parts.items()]
    runs = [(wave, job[3]) for wave, job in zip(ngspice.side_by_side(*jobs), jobs)]
    pieces, _, _ = curve_figures(runs[:-1])
    whole, _, _ = curve_figures(runs[-1:])
    firsts = [parts[name].codes[parts[name].parts.index("curve")] for name in list(parts)[1:CURVE_PARTS]]
    return whole, pieces, firsts


def show_joins(folder):
    whole, pieces, firsts = joins_of(folder)
    with open(folder / "dtc_joins.csv", "w") as table:
        table.write("code,whole_ps,segments_ps\n")
        for code, (one, other) in enumerate(zip(whole, pieces)):
            table.write(f"{code},{one * 1e12:.3f},{other * 1e12:.3f}\n")
    worst, code, joins = dtc_measure.join_differences(whole, pieces, firsts)
    source = kit.dtc_source()
    ngspice.emit("largest_difference_ps", worst * 1e12, f"ps at code {code}, segments less one run, {source}")
    for first, (before, at, step) in joins.items():
        ngspice.emit(f"join_{first}_step_ps", step * 1e12,
                     f"ps, step {first - 1} to {first}, segments less one run ({before * 1e12:+.3f} and {at * 1e12:+.3f} ps)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.dtc")
    parser.add_argument("--crossing", choices=sorted(kit.CROSSINGS),
                        help="a crossing beyond the specification's corners, run outside CI")
    parser.add_argument("--beside-schematic", action="store_true",
                        help="where the DTC is extracted, run its schematic too and print both")
    parser.add_argument("--range-only", action="store_true",
                        help="only the short run that the range row reads, code 0 and the top code")
    parser.add_argument("--joins", action="store_true",
                        help="the curve's code segments against one run through every code, outside CI")
    arguments = parser.parse_args(argv)
    if arguments.crossing:
        kit.use_crossing(arguments.crossing)

    folder = ngspice.run_folder("dtc_joins" if arguments.joins else "dtc")
    source = kit.dtc_source()
    try:
        if arguments.range_only:
            delay0, full_scale = range_of(folder)
            ngspice.emit("range_ps", full_scale * 1e12, source)
            ngspice.emit("delay0_ps", delay0 * 1e12, source)
            return 0
        if arguments.joins:
            show_joins(folder)
            return 0
        beside = None
        if arguments.beside_schematic and source == "extracted":
            schematic = folder / "schematic"
            schematic.mkdir(exist_ok=True)
            (delays, figures), (_, beside) = ngspice.side_by_side((figures_of, folder), (schematic_figures, schematic))
            netlist = kit.netlist_path(folder, CELLS).read_text()
            wiring = dtc_measure.node_wiring(netlist, "dtc", "x")
        else:
            delays, figures = figures_of(folder)
    except (ngspice.SimulationError, MeasureError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        return 1

    with open(folder / "dtc_curve.csv", "w") as table:
        table.write("code,delay_ps\n")
        for code, delay in enumerate(delays - delays[0]):
            table.write(f"{code},{delay * 1e12:.3f}\n")

    for name, value in figures.items():
        ngspice.emit(name, value, ", ".join(filter(None, [NOTES.get(name), source])))
    if beside:
        for name in BESIDE:
            ngspice.emit(f"schematic_{name}", beside[name], ", ".join(filter(None, [NOTES.get(name), "schematic"])))
        ngspice.emit("x_wiring_ff", wiring * 1e15, "fF of extracted wiring on x, coupling included")
    return 0


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    sys.exit(main())
