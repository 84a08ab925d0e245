# ---------------------------------------------------------------------------
# natiq/benches/logic.py  logic bench around the plant and reset test
# ---------------------------------------------------------------------------
import argparse
import json
import re
import resource
import sys
from pathlib import Path

from .. import ngspice, rtl
from ..kit import ROOT

CASES_FOLDER = ROOT / "tests" / "logic"
CASES_MODULE = "logic_cases"
EXPECTED_CASES = 21
RESET = re.compile(r"^RESULT reset_unknown (\d+) states_missed (\d+)$", re.M)


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- cocotb cases
# The cases run in groups side by side, one Icarus process each on a free core of the machine; a
# case that no group names is missing from the count and counts as failed.
GROUPS = [r"cold_start_locks.*tt", r"cold_start_locks.*ss", r"cold_start_locks.*ff", r"gain_converges.*2402",
          r"gain_converges.*2441", r"gain_converges.*2480", r"hop_and_back|offset_removed",
          r"channel_out_of_range|loss_of_lock|calibration_fails"]


def run_cases(folder, only=None, environment=None):
    """Every case's record, from the cocotb runs of natiq_logic around the plant. environment
    holds variables for the cases beyond their results file."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in rtl.SOURCES], hdl_toplevel="natiq_logic",
                 build_dir=str(folder / "sim"), timescale=("1ps", "1ps"), always=True,
                 log_file=str(folder / "build.log"))
    # the runner hands its own sys.path to the simulator's Python
    for entry in (str(ROOT), str(CASES_FOLDER)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    groups = [only] if only else GROUPS
    results = ngspice.side_by_side(*[(run_group, folder, index, pattern, environment)
                                     for index, pattern in enumerate(groups)])
    cases = sum(count for count, _, _ in results)
    failed = sum(count for _, count, _ in results)
    return cases, failed, [record for *_, records in results for record in records]


def run_group(folder, index, pattern, environment=None):
    """One group's cases in a runner and folder of their own: cases run, cases failed, records."""
    from cocotb_tools.runner import get_results, get_runner

    place = folder / f"cases_{index}"
    place.mkdir(exist_ok=True)
    results = place / "cases.jsonl"
    results.unlink(missing_ok=True)
    with ngspice.CORES.take():
        xml = get_runner("icarus").test(
            hdl_toplevel="natiq_logic", hdl_toplevel_lang="verilog", test_module=CASES_MODULE, test_dir=str(place),
            build_dir=str(folder / "sim"),
            results_xml=str(place / "results.xml"),
            extra_env={**(environment or {}), "NATIQ_LOGIC_RESULTS": str(results)},
            test_filter=pattern, timescale=("1ps", "1ps"), log_file=str(place / "cases.log"))
    cases, failed = get_results(xml)
    return cases, failed, read_records(results)


def read_records(path):
    """The cases' own records; a case that stopped on an exception leaves none."""
    if not Path(path).exists():
        return []
    records = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            records.append(json.loads(line))
        except ValueError as error:
            raise BenchError(f"line {number} of {path} is not a result: {error}") from error
    return records


def count_failures(cases, failed, records, expected=EXPECTED_CASES):
    """Failed cases: those cocotb failed, plus every expected case that left no record."""
    if cases < 0 or failed < 0 or failed > cases:
        raise BenchError(f"{failed} failed of {cases} cases is not a result")
    return failed + max(0, expected - cases) + max(0, cases - failed - sum(r["passed"] for r in records))


# ---------------------------------------------------------------- reset test
def parse_reset(text):
    found = RESET.findall(text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed no single result:\n{text[-2000:]}")
    unknown, missed = map(int, found[0])
    if missed:
        raise BenchError(f"the reset test reached {8 - missed} of 8 states")
    return unknown


def run_reset(folder):
    target = rtl.build("natiq_reset_tb", folder / "reset")
    text = rtl.run(target)
    (folder / "reset.log").write_text(text)
    return parse_reset(text)


# ---------------------------------------------------------------- command line
def main():
    parser = argparse.ArgumentParser(description="the logic's cases around the plant, and its reset test")
    parser.add_argument("--case", help="run one cocotb case only (for debugging; no figures judged)")
    arguments = parser.parse_args()
    folder = ngspice.run_folder("logic")

    try:
        before = cpu_seconds()
        unknown = run_reset(folder)
        reset_cpu = cpu_seconds() - before

        cases, failed, records = run_cases(folder, arguments.case)
        failures = count_failures(cases, failed, records, 1 if arguments.case else EXPECTED_CASES)
    except (BenchError, rtl.RtlError) as error:
        sys.exit(f"logic: {error}")

    for entry in records:
        figures = {key: value for key, value in entry.items() if key not in ("case", "passed", "misses")}
        verdict = "pass" if entry["passed"] else "FAIL: " + "; ".join(entry["misses"])
        print(f"case {entry['case']} (model plant, RTL in Icarus): {verdict}")
        for key, value in figures.items():
            print(f"  {key}: {value}")
    ngspice.emit("cases", cases)
    ngspice.emit("failures", failures, "failed cases, RTL around the model plant")
    ngspice.emit("reset_unknown", unknown, "output bits unknown after reset, RTL in Icarus")
    ngspice.emit("reset_cpu_s", reset_cpu, "s")
    ngspice.emit("cases_cpu_s", cpu_seconds() - before - reset_cpu, "s")


if __name__ == "__main__":
    import atexit
    atexit.register(ngspice.emit_cpu)
    main()
