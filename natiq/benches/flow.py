# ---------------------------------------------------------------------------
# natiq/benches/flow.py  routed logic's violations, slack, area and power
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from .. import ngspice
from ..kit import ROOT

FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "natiq_logic" / "base"
TIMED_CORNERS = ("slow", "fast")

FIGURE = re.compile(r"^natiq (\S+) (.*)$", re.M)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
VIOLATION = re.compile(r"^\s*violation type:", re.M)
BOX = re.compile(r"^\s*bbox = \(", re.M)
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
UNANNOTATED = re.compile(r"^Found (\S+) unannotated drivers\.$", re.M)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", re.M)
SLACK_LIMIT_NS = 1e3


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def number(text, what):
    if not NUMBER.match(text.strip()):
        raise BenchError(f"{what}: {text!r} is not a number")
    return float(text)


# ---------------------------------------------------------------- flow reports
def count_drc(text):
    """Violations in the detailed router's DRC report; a clean route leaves it empty."""
    found = len(VIOLATION.findall(text))
    if found != len(BOX.findall(text)):
        raise BenchError(f"the DRC report holds {found} violations but {len(BOX.findall(text))} boxes")
    if found == 0 and text.strip():
        raise BenchError(f"the DRC report holds no violation but is not empty:\n{text[:400]}")
    return found


def count_antennas(log):
    """Net violations of the last antenna check in the routing log."""
    found = ANTENNA.findall(log)
    if not found:
        raise BenchError("the routing log holds no antenna check")
    return int(number(found[-1], "antenna violations"))


def parse_power(text):
    """Total power in W from the Total row of OpenSTA's report_power."""
    rows = POWER_TOTAL.findall(text)
    if len(rows) != 1:
        raise BenchError(f"the power report holds {len(rows)} Total rows, not one")
    internal, switching, leakage, total = (number(value, "power") for value in rows[0].split())
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise BenchError(f"the power report's Total row does not add up: {rows[0].strip()}")
    return total


def parse_corner(text):
    """One corner's figures from flow/corner.tcl."""
    figures = {}
    instances = {}
    for key, value in FIGURE.findall(text):
        if key == "instances":
            words = value.split()
            if len(words) != 2:
                raise BenchError(f"garbled instance count: {value!r}")
            instances[words[0]] = int(number(words[1], "instances"))
            continue
        if key in figures:
            raise BenchError(f"{key} printed twice")
        figures[key] = number(value, key)
    for key in ("setup_slack_ns", "hold_slack_ns", "setup_tns_ns", "die_um2", "cell_area_um2"):
        if key not in figures:
            raise BenchError(f"the STA run printed no {key}")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        # an unconstrained design reports an infinite slack
        if abs(figures[key]) > SLACK_LIMIT_NS:
            raise BenchError(f"{key} of {figures[key]:g} ns: no path was timed")
    if instances.get("CORE", 0) <= 0:
        raise BenchError("the STA run counted no standard cell")
    figures["cells"] = instances["CORE"]
    figures["power_w"] = parse_power(text)
    unannotated = UNANNOTATED.findall(text)
    if len(unannotated) != 1:
        raise BenchError("the STA run did not report its parasitic annotation once")
    figures["unannotated_drivers"] = int(number(unannotated[0], "unannotated drivers"))
    return figures


def worst(slacks):
    """The corner with the least slack, and that slack."""
    missing = [corner for corner in TIMED_CORNERS if corner not in slacks]
    if missing:
        raise BenchError(f"no slack at {', '.join(missing)}")
    corner = min(TIMED_CORNERS, key=lambda name: slacks[name])
    return corner, slacks[corner]


# ---------------------------------------------------------------- runs
def flow_variable(name):
    """A variable of the flow's configuration, as the stock flow sets it."""
    done = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                           f"NATIQ_ROOT={ROOT}", f"WORK_HOME={WORK}", f"print-{name}"], capture_output=True, text=True)
    found = re.findall(rf"^{name}: (\S+)\s*$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1 or not Path(found[0]).exists():
        raise BenchError(f"the flow gives no single existing file as {name}: {done.stdout}{done.stderr}")
    return found[0]


def run_flow(work):
    done = subprocess.run([str(FLOW / "run.sh"), str(work)], capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"flow/run.sh failed:\n{done.stderr[-3000:]}")


def run_corner(work, folder, corner, liberty):
    results = work / "results" / STAGE
    environment = dict(os.environ, NATIQ_LIBERTY=liberty, NATIQ_ODB=str(results / "6_final.odb"),
                       NATIQ_SPEF=str(results / "6_final.spef"), NATIQ_SDC=str(FLOW / "constraint.sdc"),
                       NATIQ_PATHS=str(folder / corner))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "corner.tcl")],
                          env=environment, capture_output=True, text=True, timeout=1800)
    text = done.stdout + done.stderr
    (folder / f"{corner}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise BenchError(f"the STA run at {corner} failed; see {folder / (corner + '.log')}")
    return parse_corner(text)


def finished(work):
    """The final database, parasitics and route reports of a finished run."""
    needed = [work / "results" / STAGE / name for name in ("6_final.odb", "6_final.spef", "6_final.gds")]
    needed += [work / "reports" / STAGE / "5_route_drc.rpt", work / "logs" / STAGE / "5_2_route.log",
               work / "logs" / STAGE / "6_report.log"]
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        raise BenchError("the flow left no " + ", ".join(missing))
    return needed


# ---------------------------------------------------------------- command line
def main():
    parser = argparse.ArgumentParser(description="the logic's routed violations, slack, area and power")
    parser.add_argument("work", nargs="?", type=Path, help="a finished run's folder (default: run flow/run.sh)")
    arguments = parser.parse_args()
    folder = ngspice.run_folder("flow")

    try:
        before = cpu_seconds()
        if arguments.work is None:
            work = WORK
            run_flow(work)
        else:
            work = arguments.work.resolve()
        flow_cpu = cpu_seconds() - before
        finished(work)

        drc = count_drc((work / "reports" / STAGE / "5_route_drc.rpt").read_text())
        antennas = count_antennas((work / "logs" / STAGE / "5_2_route.log").read_text())

        figures = {}
        for corner, variable in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES"), ("typical", "LIB_FILES")):
            start = cpu_seconds()
            figures[corner] = run_corner(work, folder, corner, flow_variable(variable))
            figures[corner]["cpu_s"] = cpu_seconds() - start
        setup_corner, setup = worst({corner: figures[corner]["setup_slack_ns"] for corner in TIMED_CORNERS})
        hold_corner, hold = worst({corner: figures[corner]["hold_slack_ns"] for corner in TIMED_CORNERS})
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"flow: {error}")

    typical = figures["typical"]
    layout = "routed layout, extracted RC, 5% derate"
    ngspice.emit("violations", drc + antennas, "router DRC and antenna violations, routed layout")
    ngspice.emit("drc_violations", drc, "routed layout")
    ngspice.emit("antenna_violations", antennas, "routed layout")
    ngspice.emit("setup_slack_ns", setup, f"ns, {layout}, worst at {setup_corner}")
    ngspice.emit("hold_slack_ns", hold, f"ns, {layout}, worst at {hold_corner}")
    for corner in TIMED_CORNERS:
        ngspice.emit(f"setup_slack_{corner}_ns", figures[corner]["setup_slack_ns"], f"ns, {layout}")
        ngspice.emit(f"hold_slack_{corner}_ns", figures[corner]["hold_slack_ns"], f"ns, {layout}")
        ngspice.emit(f"setup_tns_{corner}_ns", figures[corner]["setup_tns_ns"], f"ns, {layout}")
    ngspice.emit("unannotated_drivers", max(figures[corner]["unannotated_drivers"] for corner in figures),
                 "nets without extracted parasitics, routed layout")
    ngspice.emit("area_um2", typical["die_um2"], "um2, die of the routed layout")
    ngspice.emit("cell_area_um2", typical["cell_area_um2"], "um2, standard cells of the routed layout")
    ngspice.emit("cells", typical["cells"], "standard cells of the routed layout, without fill and taps")
    ngspice.emit("power_mw", typical["power_w"] * 1e3,
                 "mW, routed layout at tt, vectorless at OpenSTA's default activity")
    for corner in figures:
        ngspice.emit(f"sta_{corner}_cpu_s", figures[corner]["cpu_s"], "s")
    ngspice.emit("flow_cpu_s", flow_cpu, "s")
    ngspice.emit_cpu()


if __name__ == "__main__":
    main()
