# ---------------------------------------------------------------------------
# natiq/benches/crossing_start.py  logic's cold start at a crossing
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

from natiq import edge_model, kit, loop, measure, ngspice, rtl
from natiq.benches import logic, model

CASE = r"crossing_cold_start"
BLOCKS_VARIABLE = "NATIQ_CROSSING_BLOCKS"
DTC_NETLIST = kit.ROOT / "build" / "dtc" / "dtc_merged.spice"
POINT_KEYS = ("band", "vctrl", "frequency_hz", "counts", "right")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    """CPU of this process and of the simulators it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------- counted range
def checked_points(points):
    """CAL's count points as (tank frequency, right), each checked for its keys and types."""
    if not isinstance(points, list) or not points:
        raise measure.MeasureError("the count points must be a list of one point or more")
    checked = []
    for index, point in enumerate(points):
        if not isinstance(point, dict) or any(key not in point for key in POINT_KEYS):
            raise measure.MeasureError(f"count point {index} lacks one of {', '.join(POINT_KEYS)}: {point!r}")
        frequency, right = point["frequency_hz"], point["right"]
        if isinstance(frequency, bool) or not isinstance(frequency, (int, float)):
            raise measure.MeasureError(f"count point {index} has no tank frequency: {frequency!r}")
        if not math.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"count point {index} has a tank frequency of {frequency!r} Hz")
        if not isinstance(right, bool) or not isinstance(point["counts"], list):
            raise measure.MeasureError(f"count point {index} is garbled: {point!r}")
        checked.append((float(frequency), right))
    return checked


def divider_limit(points):
    """Highest VCO frequency that the divider counts (Hz): midway between the lowest wrong point
    and the highest right point below it, or None when every point is right."""
    checked = checked_points(points)
    wrong = [frequency for frequency, right in checked if not right]
    if not wrong:
        return None
    stop = min(wrong)
    below = [frequency for frequency, right in checked if right and frequency < stop]
    if not below:
        raise measure.MeasureError(f"no point below {stop / 1e6:.1f} MHz counted right, so the divider's "
                                   "counted range has no lower bound")
    return 0.5 * (max(below) + stop)


def read_points(path):
    """The count points of a JSON file, a list or a table holding one under points."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read count points from {path}: {error}") from error
    if isinstance(data, dict):
        data = data.get("points")
    checked_points(data)
    return data


# ---------------------------------------------------------------- bench
def run(folder, points, condition=None):
    """The blocks characterised at the present condition with the divider's counted range from
    points, and the logic's cold start around them in Icarus: the case's record."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    limit = divider_limit(points)
    name = condition or kit.corner_name()

    # blocks at the condition
    stage(name, f"block characterisation, DTC {kit.dtc_source()}")
    started = cpu_seconds()
    (folder / "blocks").mkdir(exist_ok=True)
    blocks, _ = model.corner_blocks(folder / "blocks", jitter=False)
    characterise_cpu = cpu_seconds() - started
    blocks = replace(blocks, corner=name, divider_limit=limit,
                     source=f"schematic benches at {name}, without the DTC edge jitter, divider limit "
                            + ("none" if limit is None else f"{limit / 1e6:.1f} MHz from the count points"))
    path = folder / "blocks.json"
    model.write_blocks(path, blocks, f"python3 -m natiq.benches.crossing_start --crossing {name}", kit.dtc_source())

    # cold start of the RTL around the plant
    stage(name, "cold start of the RTL in Icarus around the model plant")
    started = cpu_seconds()
    cases, failed, records = logic.run_cases(folder, only=CASE, environment={BLOCKS_VARIABLE: str(path)})
    case_cpu = cpu_seconds() - started
    if cases != 1 or len(records) != 1:
        raise BenchError(f"{cases} cases ran and {len(records)} left a record, not one; see {folder / 'cases_0'}")
    record = dict(records[0])
    if record["passed"] != (failed == 0):
        raise BenchError(f"the case's record and cocotb disagree ({failed} failed)")
    record.update(characterise_cpu_s=round(characterise_cpu, 1), case_cpu_s=round(case_cpu, 1))
    return record


def stage(name, text):
    print(f"crossing_start at {name}: {text}", file=sys.stderr, flush=True)


def report(record):
    verdict = "LOCKED" if record["passed"] else "FAIL: " + "; ".join(record["misses"])
    print(f"case {record['case']} (model plant, RTL in Icarus): {verdict}", file=sys.stderr)
    for key, value in record.items():
        if key not in ("case", "passed", "misses"):
            print(f"  {key}: {value}", file=sys.stderr)
    ngspice.emit("cold_start_locked", int(record["passed"]), "1 at LOCKED, RTL around the model plant")
    ngspice.emit("fail_cause", record["cause_code"], f"STATUS cause ({record['cause']}), 0 without a FAIL")
    if record["divider_limit_mhz"] is not None:
        ngspice.emit("divider_limit_mhz", record["divider_limit_mhz"], "MHz, from the count points")
    if record["lock_us"] is not None:
        ngspice.emit("lock_us", record["lock_us"], "us from reset to LOCKED, RTL around the model plant")
    # the loops' figures after the lock, where the case reached them
    for name, unit in (("trim", "offset loop's trim code at 2402 MHz"),
                       ("error_ps", "ps, mean divider edge minus delayed reference edge over the spur's record"),
                       ("one_sided", "STATUS.one_sided at the end of the spur's record"),
                       ("gain_error_pct", "%, gain register against the DTC's own gain at 2402 MHz"),
                       ("gain_drift_pct", "%, its move over the spur's record"),
                       ("spur_2402_dbc", "dBc, fractional spur at 2402 MHz, RTL around the model plant"),
                       ("hop_2480_us", "us from the write to LOCKED at 2480 MHz"),
                       ("hop_2480_khz", "kHz, largest 1 us mean error over the last 20 us of 60 us")):
        if record.get(name) is not None:
            ngspice.emit(name, record[name], unit)
    ngspice.emit("characterise_cpu_s", record["characterise_cpu_s"], "s, block benches")
    ngspice.emit("case_cpu_s", record["case_cpu_s"], "s, RTL build and the case in Icarus")


# ---------------------------------------------------------------- command line
def main():
    parser = argparse.ArgumentParser(prog="python3 -m natiq.benches.crossing_start",
                                     description="the logic's cold start around the blocks of a crossing, with "
                                                 "the divider's counted range from CAL's count points")
    parser.add_argument("--crossing", required=True, choices=sorted(kit.CROSSINGS))
    parser.add_argument("--points", required=True, metavar="FILE", help="JSON file of CAL's count points")
    parser.add_argument("--dtc-netlist", metavar="PATH",
                        help=f"the drawn DTC's merged extraction (default NATIQ_DTC_NETLIST, else {DTC_NETLIST})")
    arguments = parser.parse_args()

    given = arguments.dtc_netlist or os.environ.get("NATIQ_DTC_NETLIST", "").strip()
    netlist = Path(given) if given else DTC_NETLIST
    if not netlist.is_file():
        sys.exit(f"crossing_start: no DTC netlist at {netlist}; make dtc draws and extracts it")
    kit.use_dtc_netlist(netlist)
    try:
        points = read_points(arguments.points)
        kit.use_crossing(arguments.crossing)
        record = run(ngspice.run_folder("crossing_start"), points, arguments.crossing)
    except (BenchError, ngspice.SimulationError, measure.MeasureError, edge_model.ModelError, loop.LoopError,
            logic.BenchError, rtl.RtlError) as error:
        sys.exit(f"crossing_start: {error}")
    report(record)


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    main()
