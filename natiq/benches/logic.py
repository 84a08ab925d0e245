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
def run_cases(folder, only=None):
    """Every case's record, from the cocotb run of natiq_logic around the plant."""
    from cocotb_tools.runner import get_results, get_runner

    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in rtl.SOURCES], hdl_toplevel="natiq_logic",
                 build_dir=str(folder / "sim"), timescale=("1ps", "1ps"), always=True,
                 log_file=str(folder / "build.log"))
    # the runner hands its own sys.path to the simulator's Python
    for entry in (str(ROOT), str(CASES_FOLDER)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    xml = runner.test(hdl_toplevel="natiq_logic", test_module=CASES_MODULE, test_dir=str(folder),
                      build_dir=str(folder / "sim"), results_xml=str(folder / "results.xml"),
                      extra_env={"NATIQ_LOGIC_RESULTS": str(results)}, test_filter=only,
                      log_file=str(folder / "cases.log"))
    cases, failed = get_results(xml)
    records = read_records(results)
    return cases, failed, records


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
