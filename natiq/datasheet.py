# ---------------------------------------------------------------------------
# natiq/datasheet.py  datasheet from the last sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m natiq.datasheet"
GENERATOR = "natiq/datasheet.py"
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
NOT_RUN = "not run"
ABSENT = "–"
PICTURES = "datasheet"
PLOTS = ("tuning", "lock_transient", "phase_noise", "fractional_spur")


class DatasheetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Sign-off run
# ---------------------------------------------------------------------------
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:\$\s*(.*))?$")


@dataclass
class Run:
    """One sign-off run: its report, the values of its rows and its run folders."""
    report_path: Path
    report: dict
    values: dict

    @property
    def folder(self):
        return self.report_path.parent

    @property
    def verdict(self):
        return self.report["verdict"]

    def items(self):
        for check, body in self.report["checks"].items():
            for item in body.get("items", []):
                yield check, item

    def item(self, check, name):
        for item in self.report["checks"].get(check, {}).get("items", []):
            if item.get("name") == name:
                return item
        return None

    def note(self, check, start):
        for text in self.report["checks"].get(check, {}).get("notes", []):
            if text.startswith(start):
                return text
        return None

    def figure(self, name):
        """A figure of the report by its name, from the top table or from any check's own."""
        if name in self.report.get("figures", {}):
            return float(self.report["figures"][name])
        for body in self.report["checks"].values():
            entry = body.get("figures", {}).get(name)
            if entry is not None:
                return float(entry["value"] if isinstance(entry, dict) else entry)
        return None

    def bench_folder(self, bench, where):
        return self.folder / "spec" / bench / where.replace(" sample ", "_sample_")

    def bench_figures(self, bench, where):
        """What the bench printed at a corner, name to (value, comment); empty if it did not run there."""
        log = self.bench_folder(bench, where) / "command.log"
        if not log.exists():
            return {}
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE_LINE.match(line)
            if found:
                figures[found[1].lower()] = (float(found[2]), (found[3] or "").strip())
        return figures


def load_run(path):
    """The report at path and its row values. A report that cannot be read or has no verdict raises."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read the sign-off report {path}: {error}") from error
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{path} holds no verdict")
    if not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path} holds no checks")
    values = read_values(path.parent / "spec" / "values.csv") if "spec" in report["checks"] else {}
    return Run(path, report, values)


def read_values(path):
    """values.csv of a run's spec check: row name to a list of (where, value, netlist)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"the spec check ran but its table cannot be read: {error}") from error
    values = {}
    for number, line in enumerate(lines, 2):
        try:
            name, where, netlist = line["row"].strip(), line["where"].strip(), line["netlist"].strip()
            value = float(line["value"])
        except (KeyError, AttributeError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}, line {number}: garbled ({error})") from error
        if not name or not where or not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: garbled")
        values.setdefault(name, []).append((where, value, netlist))
    return values


def run_label(run):
    written = datetime.fromtimestamp(run.report_path.stat().st_mtime, timezone.utc)
    return f"signoff {run.report.get('version', '?')}, SIGNOFF {run.verdict}, written {written:%Y-%m-%d %H:%M} UTC"


def commit():
    """The checked-out commit, marked when tracked files differ from it; None outside git."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=10)
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=ROOT, capture_output=True, timeout=10)
    except (OSError, subprocess.SubprocessError):
        return None
    if done.returncode != 0:
        return None
    return done.stdout.strip() + (" with local changes" if changed.returncode == 1 else "")


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
@dataclass
class Configuration:
    rows: list
    corner_entries: list
    benches: dict
    layouts: set

    @property
    def corners(self):
        return [corner["name"] for corner in self.corner_entries]


def load_configuration(path):
    """A sign-off configuration with its included files; paths are taken from the project's root."""
    tables = []

    def read(file):
        try:
            data = tomllib.loads((ROOT / file).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read the configuration {file}: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        tables.append(data)

    read(path)
    rows, corners, benches, layouts = [], [], {}, set()
    for data in tables:
        rows += data.get("spec", [])
        corners += data.get("corner", [])
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        layouts |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
        if data.get("library", {}).get("layout"):
            layouts |= set(data["library"].get("cells", []))
    if not corners:
        raise DatasheetError(f"{path} and its includes name no corner")
    return Configuration(rows, corners, benches, layouts)


def bench_of(row):
    return row["figure"].rpartition(".")[0]


def quantity_of(row):
    return row["figure"].rpartition(".")[2].lower()


def bench_cells(configuration, bench):
    cells = configuration.benches.get(bench, {}).get("cell", [])
    return [cells] if isinstance(cells, str) else list(cells)


def source(configuration, bench):
    """Where a bench's figures come from: the model, the schematic or the extracted layout."""
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL around the model"
    if bench == "flow":
        return "logic layout"
    cells = bench_cells(configuration, bench)
    drawn = [cell for cell in cells if cell in configuration.layouts]
    if not drawn:
        return "schematic"
    if len(drawn) == len(cells):
        return "extracted"
    others = [cell for cell in cells if cell not in drawn]
    return f"extracted {', '.join(drawn)}, " + (f"schematic {', '.join(others)}" if len(others) < 3
                                                  else "other cells schematic")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars, default=0.0)


def row_figures(run, row):
    """The row's figure at each corner, corner to (value, runs): the worst of its samples."""
    found = {}
    for where, value, _ in run.values.get(row["name"], []):
        found.setdefault(where.split()[0], []).append(value)
    return {corner: (min(numbers, key=lambda value: margin(row, value)), len(numbers))
            for corner, numbers in found.items()}


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.1f}" if abs(value) >= 1000 else f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {number(row['min'])}{unit}"
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def row_label(row, rows):
    """A short name for the row, from its description or that of the row with the same figure."""
    about = row.get("about") or next((other.get("about") for other in rows
                                      if other["figure"] == row["figure"] and other.get("about")), "")
    if not about:
        return row["name"].replace("_", " ")
    return re.sub(r"\s*\([^)]*\)\s*$", "", about.split(";")[0]).strip()


def row_status(run, row, figures):
    """The report's word on the row, and the reason given for a row that was not run."""
    if row.get("stretch"):
        note = run.note("spec", f"stretch row {row['name']},")
        if note is None:
            return "stretch, " + NOT_RUN, not_run_reason(run, "spec")
        status, _, text = note.partition(", ")[2].partition(": ")
        if not figures:
            return "stretch, " + NOT_RUN, text
        return "stretch, " + ("missed" if status.startswith("missed") else "met"), ""
    item = run.item("spec", row["name"])
    if item is None:
        return NOT_RUN, not_run_reason(run, "spec")
    pending = ", pending" if item.get("pending") else ""
    if not figures:
        return NOT_RUN + pending, item.get("text", "")
    return ("met" if item.get("status") == "pass" else "missed") + pending, ""


# A row whose report figure comes from the noiseless model, with the model bench's figure that holds
# the same bound with the DTC's edge jitter in the plant: row to (bench, quantity, bound, unit, what).
# hop_noise_khz is the largest 1 us mean error over the last 20 us of a 60 us hop run, so a value
# over 1 kHz means that the hop has not settled within 1 kHz by 40 us.
NOISELESS_ROWS = {"hop": ("model", "hop_noise_khz", 1.0, "kHz",
                          "largest 1 us mean error over the last 20 us of the 60 us hop run")}


def with_jitter(run, row_name, corners):
    """The noiseless row's figure with the DTC's jitter: (corners over the bound with their values,
    corners within it, corners without the figure), or None for a row that is not noiseless."""
    if row_name not in NOISELESS_ROWS:
        return None
    bench, quantity, bound, _, _ = NOISELESS_ROWS[row_name]
    found = {corner: bench_value(run, bench, quantity, corner) for corner in corners}
    over = {corner: value for corner, value in found.items() if value is not None and value > bound}
    within = [corner for corner, value in found.items() if value is not None and value <= bound]
    missing = [corner for corner, value in found.items() if value is None]
    return over, within, missing


def jitter_words(run, row_name, corners):
    """The words that the row's status adds for the DTC's jitter, empty for a row that is not noiseless."""
    verdict = with_jitter(run, row_name, corners)
    if verdict is None:
        return ""
    over, within, missing = verdict
    _, _, bound, unit, _ = NOISELESS_ROWS[row_name]
    parts = []
    if over:
        values = ", ".join(f"{value:.2f}" for value in over.values())
        parts.append(f"missed at {corner_list(list(over))} with the DTC's jitter "
                     f"({values} {unit} against {number(bound)} {unit})")
    if within:
        parts.append(f"met at {corner_list(within)} with the DTC's jitter")
    if missing:
        parts.append(f"with the DTC's jitter {NOT_RUN} at {corner_list(missing)}")
    return "; ".join(parts)


def hop_text(run, configuration):
    """The words on the hop row in section 5: judged noiseless, and its status with the DTC's jitter."""
    row = next((row for row in configuration.rows if row["name"] == "hop"), None)
    if row is None:
        return "The configuration has no hop row."
    _, _, bound, unit, what = NOISELESS_ROWS["hop"]
    return (f"The sign-off run judges the hop row on the noiseless figure. With the DTC's edge jitter in the "
            f"plant the hop has settled by {number(row['max'])} {row.get('unit', '')} only where the {what} "
            f"stays within {number(bound)} {unit}, so for a chip, whose DTC has that jitter, the row is "
            f"{jitter_words(run, 'hop', asked_corners(row, configuration))}.")


def not_run_reason(run, check):
    if check in run.report.get("not_run", []):
        return f"the {check} check was left out of the run"
    return f"the report holds no {check} item for it"


def run_text(run, configuration, row, figures):
    """The bench and its run that made the row's figure, and whether model, schematic or extracted."""
    bench = bench_of(row)
    words = f"{bench} bench"
    corner = next(iter(figures), None)
    if corner:
        comment = run.bench_figures(bench, corner).get(quantity_of(row), (0, ""))[1]
        parts = [part.strip() for part in comment.split(",") if re.search(r"\brun\b|\bcore\b", part)]
        words += ", " + parts[0] if parts else ""
    noiseless = ", noiseless, ideal divider restart" if row["name"] in NOISELESS_ROWS else ""
    return f"{words} ({source(configuration, bench)}{noiseless})"


def asked_corners(row, configuration):
    """The corners that a row is judged at: its own, else tt alone for mismatch samples, else all."""
    if row.get("corners"):
        return row["corners"]
    return ["tt"] if row.get("samples") else configuration.corners


def spec_table(run, configuration):
    """Every row of the configuration: limit, figure at each corner, status and run."""
    lines = []
    reasons = []
    for row in configuration.rows:
        figures = row_figures(run, row)
        status, reason = row_status(run, row, figures)
        asked = asked_corners(row, configuration)
        cells = []
        for corner in configuration.corners:
            if corner not in asked:
                cells.append(ABSENT)
            elif corner in figures:
                value, count = figures[corner]
                cells.append(number(value) + (f" (worst of {count} seeds)" if count > 1 else ""))
            else:
                cells.append(NOT_RUN)
        if reason:
            status += f" ({reason})"
        noisy = jitter_words(run, row["name"], asked)
        if noisy:
            status = f"{noisy}; noiseless: {status}"
        if row.get("reason"):
            reasons.append(f"{row['name']}: {row['reason']}")
        lines.append([f"`{row['name']}`", row_label(row, configuration.rows), limit_text(row), *cells, status,
                      run_text(run, configuration, row, figures)])
    return lines, reasons


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
def bench_value(run, bench, quantity, corner):
    found = run.bench_figures(bench, corner).get(quantity)
    return None if found is None else found[0]


def bench_rows(run, corners, entries):
    """One table row an entry (label, bench, quantity, digits), a figure a corner or "not run"."""
    lines = []
    for label, bench, quantity, digits in entries:
        cells = []
        for corner in corners:
            value = bench_value(run, bench, quantity, corner)
            cells.append(NOT_RUN if value is None else f"{value:.{digits}f}")
        lines.append([label, *cells])
    return lines


def flow_figure(run, quantity):
    """A flow figure at tt: from the report's figures, else from the flow bench's printout."""
    value = run.figure(f"flow.{quantity}")
    return value if value is not None else bench_value(run, "flow", quantity, "tt")


# ---------------------------------------------------------------------------
# Sources beside the report
# ---------------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def markdown_table(text, header):
    """The first table in a markdown text whose header row starts with the given cells. References to the
    text's own sections are dropped from the cells, because they mean nothing in another document."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.lstrip().startswith("|") and cells[:len(header)] == list(header):
            rows = []
            for body in lines[index + 2:]:
                if not body.lstrip().startswith("|"):
                    break
                rows.append([re.sub(r"\s*\(sections? [\d.]+(?: and [\d.]+)?\)", "", cell).strip()
                             for cell in body.strip().strip("|").split("|")])
            return cells, rows
    raise DatasheetError(f"no table headed {' | '.join(header)}")


def rtl_ports(path):
    """(direction, width, name) of each port of the module at path."""
    text = re.sub(r"//.*", "", read_text(path))
    ports = []
    for direction, width, name in re.findall(r"\b(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", text):
        size = re.fullmatch(r"\[(\d+):0\]", width.replace(" ", ""))
        ports.append((direction, int(size[1]) + 1 if size else 1, name))
    if not ports:
        raise DatasheetError(f"{path} declares no port")
    return ports


def rtl_addresses(path):
    """Register address to name, from the map's localparams."""
    found = re.findall(r"localparam\s+logic\s*\[7:0\]\s*(\w+)\s*=\s*8'h([0-9A-Fa-f]+)", read_text(path))
    if not found:
        raise DatasheetError(f"{path} holds no register map")
    return {int(address, 16): name.removesuffix("_ADDRESS") for name, address in found}


def subcircuit_ports(path, cell):
    text = re.sub(r"\n\+", " ", read_text(path))
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise DatasheetError(f"{path} has no subcircuit {cell}")
    return [word for word in found[1].split() if "=" not in word]


def pending_rows(path):
    """The pending list as (key, reason)."""
    rows = []
    for line in read_text(path).splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def filter_values():
    from natiq import filter_values as values
    return [("R1", values.R1 / 1e3, "kOhm"), ("R2", values.R2 / 1e3, "kOhm"), ("C1", values.C1 * 1e12, "pF"),
            ("C2", values.C2 * 1e12, "pF"), ("C3", values.C3 * 1e12, "pF")]


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def produced(run, configuration, figure, corner):
    """Whether a row of this figure has a value at the corner, so that the bench ran through there."""
    return any(where.split()[0] == corner for row in configuration.rows if row["figure"] == figure
               for where, _, _ in run.values.get(row["name"], []))


def read_columns(path):
    """A CSV file with a header row as name to a list of floats; a missing or garbled file raises."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"a plot needs {path}: {error}") from error
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds fewer than two rows")
    header = lines[0]
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields for {len(header)} columns")
        try:
            for name, field in zip(header, line):
                columns[name].append(float(field))
        except ValueError as error:
            raise DatasheetError(f"{path}, line {number}: {error}") from error
    return columns


def column(columns, name, path):
    if name not in columns:
        raise DatasheetError(f"{path} has no column {name}")
    return columns[name]


def plot_data(run, configuration, figure, file):
    """The file at each corner where the figure's bench ran; a corner that ran without it raises."""
    bench = figure.split(".")[0]
    data = {}
    for corner in configuration.corners:
        if produced(run, configuration, figure, corner):
            path = run.bench_folder(bench, corner) / bench / file
            data[corner] = (path, read_columns(path))
    return data


class Plotter:
    """Small PNGs of the run into one folder, each captioned with what made it."""

    def __init__(self, folder, caption):
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        self.pyplot = pyplot
        self.folder = Path(folder)
        self.caption = caption
        self.folder.mkdir(parents=True, exist_ok=True)

        # a plot that this run cannot make must not survive from an earlier one
        for name in PLOTS:
            (self.folder / f"{name}.png").unlink(missing_ok=True)

    def save(self, figure, name):
        figure.text(0.01, 0.995, f"Generated by {COMMAND} from\n{self.caption}", fontsize=6, color="0.4", va="top")
        figure.tight_layout(rect=(0, 0, 1, 0.93))
        path = self.folder / f"{name}.png"
        figure.savefig(path)
        self.pyplot.close(figure)
        return path

    def tuning(self, data, edges):
        figure, axes = self.pyplot.subplots(1, len(data), figsize=(max(6.4, 3.2 * len(data)), 3.2), dpi=90, sharey=True,
                                            squeeze=False)
        for axis, (corner, (path, columns)) in zip(axes[0], data.items()):
            bands = column(columns, "band", path)
            voltage = column(columns, "vctrl_v", path)
            frequency = column(columns, "frequency_mhz", path)
            for band in sorted(set(bands)):
                points = [(v, f) for b, v, f in zip(bands, voltage, frequency) if b == band]
                axis.plot(*zip(*points), linewidth=0.9)
            for edge in edges:
                axis.axhline(edge, color="black", linestyle="--", linewidth=0.7)
            axis.set_title(f"{corner}, {len(set(bands))} bands (schematic)", fontsize=9)
            axis.set_xlabel("vctrl (V)")
            axis.grid(True, color="0.88", linewidth=0.5)
        axes[0][0].set_ylabel("frequency (MHz)")
        return self.save(figure, "tuning")

    def transient(self, data):
        figure, axes = self.pyplot.subplots(1, len(data), figsize=(max(6.4, 3.2 * len(data)), 3.0), dpi=90, sharey=True,
                                            squeeze=False)
        for axis, (corner, (path, columns)) in zip(axes[0], data.items()):
            cycle = column(columns, "cycle", path)
            axis.plot(cycle, column(columns, "run_ps", path), color="tab:blue", linewidth=1.0,
                      label="settling run")
            axis.plot(cycle, column(columns, "model_ps", path), color="tab:orange", linestyle="--", linewidth=1.0,
                      label="edge model")
            axis.plot(cycle, column(columns, "step_ps", path), color="0.6", linewidth=0.7, label="reference step")
            axis.set_title(f"{corner}, settling run and model", fontsize=9)
            axis.set_xlabel("reference cycle from the meeting edge")
            axis.grid(True, color="0.88", linewidth=0.5)
        axes[0][0].set_ylabel("time error (ps)")
        axes[0][0].legend(fontsize=7)
        return self.save(figure, "lock_transient")

    def phase_noise(self, corner, path, columns):
        figure, axis = self.pyplot.subplots(figsize=(6.4, 3.8), dpi=90)
        offsets = column(columns, "offset_hz", path)
        carrier = column(columns, "carrier_mhz", path)[0]
        for name in [name for name in columns if name.endswith("_dbc_hz")]:
            source_name = name.removesuffix("_dbc_hz")
            style = {"free_running": {"color": "0.6", "linestyle": "--", "label": "VCO, free running"},
                     "total": {"color": "black", "linewidth": 2, "label": "total"}}.get(
                source_name, {"label": source_name.replace("_", " ")})
            axis.semilogx(offsets, columns[name], **style)
        axis.axvspan(10e3, 10e6, color="0.93", zorder=0)
        axis.set_xlim(1e4, offsets[-1])
        axis.set_ylim(-170, -60)
        axis.set_xlabel("offset (Hz)")
        axis.set_ylabel("L (dBc/Hz)")
        axis.set_title(f"Phase noise by source at {carrier:.0f} MHz, {corner} (model estimate)", fontsize=9)
        axis.grid(True, which="both", color="0.88", linewidth=0.5)
        axis.legend(fontsize=7, ncol=2, loc="upper right")
        return self.save(figure, "phase_noise")

    def spur(self, corner, path, columns, span=12.0):
        figure, axis = self.pyplot.subplots(figsize=(6.4, 3.4), dpi=90)
        offsets = column(columns, "offset_mhz", path)
        window = [index for index, offset in enumerate(offsets) if abs(offset) <= span]
        own = column(columns, "curve_dbc", path)
        cases = [name for name in columns if name.endswith("_dbc")]

        # the case with the largest sideband beside the corner's own curve
        def largest(name):
            return max(columns[name][index] for index in window if abs(offsets[index]) > 0.5)
        worst = max(cases, key=largest)
        axis.plot([offsets[index] for index in window], [own[index] for index in window], linewidth=0.8,
                  label=f"DTC curve of {corner}")
        if worst != "curve_dbc":
            axis.plot([offsets[index] for index in window], [columns[worst][index] for index in window],
                      linewidth=0.8, alpha=0.7, label=f"worst case ({worst.removesuffix('_dbc')})")
        axis.axhline(-40, color="black", linestyle="--", linewidth=0.7)
        axis.set_ylim(-130, 5)
        axis.set_xlabel("offset from 2402 MHz (MHz)")
        axis.set_ylabel("level (dBc)")
        axis.set_title(f"Output spectrum at 2402 MHz after the LMS loops, {corner} (model)", fontsize=9)
        axis.grid(True, color="0.88", linewidth=0.5)
        axis.legend(fontsize=7, loc="upper right")
        return self.save(figure, "fractional_spur")


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------
def table(header, rows):
    def cell(value):
        return str(value).replace("|", "\\|")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_text(corner):
    passives = f", passives {corner['res']}" if corner.get("res") else ""
    return f"{corner['name']} ({corner['vdd']} V, {corner['temp']} C{passives})"


def corner_list(corners):
    return ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]


def picture(path, output, alt):
    return f"![{alt}]({Path(os.path.relpath(Path(path).resolve(), Path(output).resolve().parent)).as_posix()})"


BLOCK_DIAGRAM = """\
```
ref_in ─ ref_buffer ─┬─ dtc ─ ref_del ─┬─ pfd ─ pump ─ loop_filter ─ vctrl ─ qvco ─ lo_buffer x4 ─ I+ I- Q+ Q-
                     │   ▲ code  sign ─┤    ▲                                  │
                     │   │             └────┼──── div ─ divider ─ div_tap (I) ─┘  (Q: dummy taps)
                     └── logic (96 MHz) ────┴── ratio, band, pump code, preset
bias: pump, CML and VCO tail references
```"""

PORTING = [
    ["Reference", "1 MHz", "96 MHz"],
    ["Division", "N from 2048 to 4095, N = base + sum of b_n 2^n",
     "a chain of four 2/3 cells dividing by 24 to 26, two CML cells then two CMOS cells"],
    ["Output", "integer channels of the reference", "2390 to 2495 MHz, N/96 from 24.90 to 25.99 with a "
     "first-order accumulator's 0/+1 swing"],
    ["Loop filter", "25 kHz, third order, off chip", "on chip in cap_mim_m3_1 and res_high_po, sized by the "
     "original's equations for a 0.6 to 1.5 MHz loop"],
    ["Band bank", "3 bits", "16 bands of switched MIM capacitors, resized for the SKY130 corners"],
    ["Quantization", "none, integer-N", "a 7-bit DTC delays each reference edge by the complement of the "
     "accumulator residue, and LMS loops trim its gain and bow"],
]


@dataclass
class Sources:
    report: Path
    dtc_report: Path
    configuration: Path
    pending: Path
    logic_doc: Path
    logic_top: Path
    registers: Path
    circuits: Path
    dtc_picture: Path


def default_sources():
    return Sources(report=ROOT / "build/signoff/natiq/report.json", dtc_report=ROOT / "build/signoff/dtc/report.json",
                   configuration=Path("signoff/natiq.toml"), pending=ROOT / "signoff/pending",
                   logic_doc=ROOT / "doc/logic.md", logic_top=ROOT / "rtl/natiq_logic.sv",
                   registers=ROOT / "rtl/natiq_registers.sv", circuits=ROOT / "circuits",
                   dtc_picture=ROOT / "doc/dtc_layout.png")


def generate(sources, output, pictures=None):
    """Write the datasheet to output and its plots beside it; return the text."""
    output = Path(output)
    pictures = Path(pictures) if pictures else output.parent / PICTURES
    run = load_run(sources.report)
    dtc_run = load_run(sources.dtc_report) if Path(sources.dtc_report).exists() else None
    configuration = load_configuration(sources.configuration)
    corners = configuration.corners
    pending = pending_rows(sources.pending)
    logic_doc = read_text(sources.logic_doc)
    if not Path(sources.dtc_picture).exists():
        raise DatasheetError(f"the DTC layout picture {sources.dtc_picture} is missing (python3 layout/png.py)")
    revision = commit()
    report_name = Path(sources.report).resolve()
    report_name = report_name.relative_to(ROOT).as_posix() if report_name.is_relative_to(ROOT) else str(report_name)
    label = run_label(run)
    plotter = Plotter(pictures, f"{report_name} ({label})")
    text = []

    def add(*parts):
        text.extend(parts)

    # ---------------------------------------------------------------- heading and porting note
    add(f"Generated by `{COMMAND}` ({GENERATOR}) from {report_name} ({label})"
        + (f" at commit {revision}" if revision else "") + ".", "",
        "# natiq datasheet", "",
        "natiq is a 2.4 GHz quadrature LO synthesizer IP for a Bluetooth transceiver in SKY130 at 1.8 V. It "
        "starts from a classic integer-N charge-pump synthesizer designed in a 0.25 um process, with a "
        "cross-coupled quadrature LC VCO and a chain of 2/3 cells, and carries it to a 96 MHz reference as "
        "a fractional-N loop. The original used a 1 MHz reference, N from 2048 to 4095, a 25 kHz off-chip "
        "third-order filter and a 3-bit bank. Here the output spans 2390 to 2495 MHz, so N/96 runs from "
        "24.90 to 25.99, and a four-cell chain divides by 24 to 26. The filter sits on chip and keeps the "
        "original's equations, the bank grows to 16 bands to cover the SKY130 corners, and a "
        "digital-to-time converter (DTC) takes up the divider's quantization error.", "",
        "The porting steps are listed below.", "",
        table(["Feature", "0.25 um original", "natiq"], PORTING), "")

    # ---------------------------------------------------------------- 1 description
    add("## 1. Description", "",
        "The reference buffer squares the 96 MHz input, and the DTC delays each reference edge by the "
        "complement of the accumulator residue, 7 bits over one VCO period. The phase detector compares the "
        "delayed edge with the divider output and drives a charge pump of 31 codes into the on-chip "
        "filter, whose output tunes a complementary quadrature LC VCO with 16 bands. CMOS buffers drive the "
        "four phases, each into 200 fF of mixer input, and a tap of the I phase feeds the divider, two CML "
        "2/3 cells on nfet_01v8_lvt followed by two static CMOS cells. A sampling flop beside the detector "
        "gives the sign of the error that the DTC leaves. The logic runs from the reference clock and holds "
        "the accumulator, the sequencer with its band calibration and search, the LMS loops on the DTC's "
        "gain and bow, the offset loop on the flop's trim and the register block.", "",
        "The block diagram is shown below.", "", BLOCK_DIAGRAM, "")

    # ---------------------------------------------------------------- 2 pins and registers
    _, port_rows = markdown_table(logic_doc, ["Port", "Dir", "Width", "Function"])
    described = {name.strip() for row in port_rows for name in row[0].split(",")}
    ports = rtl_ports(sources.logic_top)
    missing = [name for _, _, name in ports if name not in described]
    if missing:
        raise DatasheetError(f"the logic's ports {', '.join(missing)} have no description in {sources.logic_doc}")
    add("## 2. Pins and registers", "", "### 2.1 Logic", "",
        "The ports of natiq_logic, the logic's top module, are listed below. The reset is synchronous and "
        "active high.", "",
        table(["Port", "Dir", "Width", "Function"], port_rows), "")

    cell_names = list(dict.fromkeys(cell for bench in configuration.benches.values()
                                    for cell in bench_cells(configuration, bench["name"])))
    cell_names += [name for name in ("oscillator", "divider") if name not in cell_names]
    cell_rows = [[f"`{name}`", " ".join(subcircuit_ports(Path(sources.circuits) / f"{name}.spice", name))]
                 for name in cell_names]
    add("### 2.2 Analog cells", "",
        "The analog cells and their ports are listed below in the order of their subcircuit lines. "
        "The reference enters ref_buffer at in, and the four phases leave the oscillator at lo_ip, lo_in, "
        "lo_qp and lo_qn.", "",
        table(["Cell", "Ports"], cell_rows), "")

    header, register_rows = markdown_table(logic_doc, ["Address", "Name", "Access", "Reset", "Contents"])
    addresses = rtl_addresses(sources.registers)
    documented = {int(row[0], 16): row[1] for row in register_rows}
    if documented != addresses:
        raise DatasheetError(f"the register map of {sources.registers} and the table of {sources.logic_doc} differ")
    _, status_rows = markdown_table(logic_doc, ["Bits", "Name", "Meaning"])
    add("### 2.3 Registers", "",
        "The register map is shown below. A write to a read-only or unknown address, or of a channel "
        "outside 2390 to 2495 MHz, sets pslverr and changes nothing.", "",
        table(header, register_rows), "",
        "The STATUS bits are listed below.", "", table(["Bits", "Name", "Meaning"], status_rows), "")

    # ---------------------------------------------------------------- 3 electrical characteristics
    rows, reasons = spec_table(run, configuration)
    add("## 3. Electrical characteristics", "",
        f"The corners are {corner_list([corner_text(corner) for corner in configuration.corner_entries])}. "
        "Every row of the specification is listed below with its figure at each corner. A row with "
        "mismatch samples gives the worst of them, a dash marks a corner that the row does not ask for, "
        "and the run says whether the figure comes from the model, the schematic or an extracted layout.", "",
        table(["Row", "Parameter", "Limit", *corners, "Status", "Run"], rows), "")
    noiseless = [row["name"] for row in configuration.rows if row["name"] in NOISELESS_ROWS]
    if noiseless:
        add(f"The figures of {corner_list([f'`{name}`' for name in noiseless])} are the noiseless edge "
            "model's, from an ideal divider restart (section 5), and the sign-off run judges the row on them. "
            "The status also gives the row with the DTC's edge jitter in the model: a chip, whose DTC has "
            "that jitter, meets the row only at the corners where it is met with the jitter.", "")
    if reasons:
        add("The rows that ask for fewer corners give these reasons:", "",
            *[f"- {reason}" for reason in reasons], "")
    edges = [row.get(bound) for row in configuration.rows for name, bound in (("band_low", "max"), ("band_high", "min"))
             if row["name"] == name and row.get(bound) is not None]
    data = plot_data(run, configuration, "vco.fmin_mhz", "vco_table.csv")
    if data:
        path = plotter.tuning(data, edges)
        add(f"The tuning curves of every band at {corner_list(list(data))} are shown below, from the VCO "
            "bench's ramps on the schematic, with the channel range dashed.", "",
            picture(path, output, "tuning curves"), "")
    else:
        add(f"The tuning curves are {NOT_RUN}: the VCO bench gave no figure in this run.", "")

    # ---------------------------------------------------------------- 4 loop
    add("## 4. Loop", "",
        "The filter is a third-order passive network (C1 from filterin to ground, R1 in series with C2, "
        "and R2 into C3 at vctrl with the varactor load). Its nominal values are listed below.", "",
        table(["Element", "Value", "Unit"], [[name, f"{value:g}", unit] for name, value, unit in filter_values()]),
        "",
        "The model bench fits the filter cell at each corner and measures the pump. Its figures are "
        "listed below.", "",
        table(["Figure", *corners], bench_rows(run, corners, [
            ("Resistor factor, fitted", "model", "resistor_factor", 3),
            ("Capacitor factor, fitted", "model", "capacitor_factor", 3),
            ("Varactor load (pF)", "model", "varactor_pf", 2),
            ("Pump current at code 16 (uA)", "model", "pump_ua_code16", 1),
            ("Pump charge gain near aligned edges over DC", "model", "pump_small_signal_factor", 3),
            ("Reset pulse (ps)", "model", "reset_ps", 0)])), "")
    loop_rows = [row for row in rows if row[0].strip("`") in ("bandwidth_low", "bandwidth_high", "phase_margin")]
    if not loop_rows:
        raise DatasheetError("the configuration has no bandwidth_low, bandwidth_high or phase_margin row")
    add("The model sweeps the channels from 2390 to 2495 MHz with the pump codes that CAL picks, at both "
        "worst count phases and with every code one step high. The bandwidth and phase margin over that "
        "range are shown below.", "",
        table(["Row", "Parameter", "Limit", *corners, "Status", "Run"], loop_rows), "")
    data = plot_data(run, configuration, "loop.model_error_pct", "settling_model.csv")
    if data:
        path = plotter.transient(data)
        step = max(max(column(columns, "step_ps", table_path)) for table_path, columns in data.values())
        add("The settling run (transistor reference path, DTC, detector, pump and filter with the fitted "
            "oscillator and divider, and the logic in co-simulation) starts near lock and takes a "
            f"{number(step)} ps reference step. Its error at each divider edge is shown below beside the "
            "edge model's from the same start.", "", picture(path, output, "lock transient"), "")
    else:
        add(f"The lock transient is {NOT_RUN}: the loop bench gave no model agreement in this run.", "")

    # ---------------------------------------------------------------- 5 calibration
    add("## 5. Calibration", "",
        "A sequencer in the logic takes the loop from OFF through BIAS, CAL, SEARCH, CLOSE and ACQUIRE to "
        "LOCKED. BIAS turns on the bias and the VCO for 2 us. CAL "
        "counts every band for 20 us with the filter preset at one third and at two thirds of the supply, "
        "from the beats of the divider at ratio 21 against the reference, and keeps each band's slope and "
        "the pump code that holds the product of Kvco and pump current near its design value. It checks the "
        "table for order, holes and span, and any bad entry leads to FAIL with its cause in STATUS. SEARCH "
        "picks the band for the channel from the table and confirms it by a 5 us count at mid-rail, which "
        "also measures the band's drift since CAL. CLOSE releases the preset and restarts the divider, and "
        "ACQUIRE waits for the detector's window flop to stay quiet for 256 cycles.", "",
        "CAL sets the pump codes once, from the slopes that it counts at start-up, and SEARCH refreshes "
        "only the band. At the specification's corners the codes hold the bandwidth rows at the "
        "temperature at which CAL ran, and the rows of section 4 are made that way, with CAL counting at "
        "each corner's own temperature. Held while the temperature moves across the range they miss them, "
        "because a band's slope and "
        "the pump's current at a code both move with temperature and the pump's current follows the bias "
        "cell, which falls when cold and rises when hot. At ss (1.71 V, passives high) CAL picks 15 for "
        "band 0 and 11 for band 15 at 85 C (clean-clone CI run of 18c42aa) and 19 and 13 at -40 C "
        "(crossing run of the note on the crossings, section 3.5, model on schematic block figures, "
        "outside CI), and with its own codes of -40 C the lowest bandwidth there is already 0.588 MHz, "
        "under the 0.6 MHz. The codes of 85 C give less pump current than those, so held at -40 C they "
        "miss the row further. At ff the pump gives 213.3 uA at code 16 at -40 C and 1.89 V (the same CI "
        "run) and 289.6 uA at 85 C and 1.71 V (the crossing run), so with the codes of -40 C held the "
        "current alone takes the highest bandwidth of 1.10 MHz to about 1.5 MHz at 85 C, the row's limit, "
        "with no margin left for the slope's own change. No model run holds the codes of one temperature "
        "at the other, so the figure at ff is that estimate.", "",
        "CAL is run again by clearing CTRL.enable and setting it again. The sequencer then passes through "
        "OFF and BIAS to CAL, which counts the table afresh at the present temperature in about 0.8 ms with "
        "the loop open, and SEARCH and CLOSE lock to CHANNEL again. A system whose temperature moves while "
        "the synthesizer is on runs CAL again between packets; the project has no figure for how far the "
        "temperature may move before the codes miss. The pump code override (CTRL[4] with ICODE) holds a "
        "code that the host chooses instead.", "",
        "In LOCKED the offset loop first trims the sampling flop alone for 1024 cycles. The sign-LMS loops "
        "then trim the DTC gain and, once the gain has geared down to its fine step, the DTC bow, while "
        "the sign stays balanced. A channel write rescales the gain to the new channel and starts a new "
        "search, and loss of lock returns to SEARCH.", "",
        "The sequencer's states are listed below. Every wait is a count of reference cycles.", "",
        table(*markdown_table(logic_doc, ["Code", "State", "Action", "Leaves"])), "",
        "The causes that STATUS gives in FAIL are listed below.", "",
        table(*markdown_table(logic_doc, ["Cause", "Name", "Meaning"])), "",
        "The model bench runs the whole logic from reset around the edge model. Its figures are listed below.",
        "",
        table(["Figure", *corners], bench_rows(run, corners, [
            ("Cold start at 2402 MHz to LOCKED, ideal divider restart (us)", "model", "cold_start_us", 1),
            ("Hop to 2480 MHz, write to LOCKED, ideal divider restart (us)", "model", "hop_locked_us", 1),
            ("Hop to 2480 MHz, within 1 kHz, noiseless, ideal divider restart (us)", "model", "hop_us", 1),
            ("Largest 1 us mean error over the last 20 us of the hop run, noiseless (kHz)", "model",
             "hop_floor_khz", 2),
            ("The same with the DTC's edge jitter (kHz)", "model", "hop_noise_khz", 2),
            ("CAL pump code, band 0", "model", "cal_code_b00", 0),
            ("CAL pump code, band 15", "model", "cal_code_b15", 0),
            ("DTC edge jitter (fs rms)", "model", "dtc_jitter_fs", 0)])), "",
        hop_text(run, configuration), "",
        "The cold start, the hop and the time from the write to LOCKED assume an ideal divider restart. At "
        "CLOSE the model starts the divider so that its first edge comes a whole period after the delayed "
        "reference edge of the restart cycle, with the detector cleared. On transistors divider_restart "
        "holds the divider in reset for the whole restart period, so its delayed reference edge arrives "
        "while the divider is held, the detector keeps that up pulse, "
        "and the first divider edge after the release is not aligned with the next delayed edge; the pump, "
        "whose code turns on at CLOSE, also sinks charge over its first cycles. The loop then starts further "
        "from lock than the model assumes. The model has not been run here from such a start, so these "
        "figures are those of the ideal restart, and a chip may take longer.", "")
    data = plot_data(run, configuration, "model.frac_spur_dbc", "spur_spectrum.csv")
    spur_corner = "tt" if "tt" in data else next(iter(data), None)
    if spur_corner:
        path = plotter.spur(spur_corner, *data[spur_corner])
        add(f"The output spectrum at 2402 MHz after the LMS loops have converged is shown below for "
            f"{spur_corner}, from the model with the corner's DTC curve, the worst flop offset of the mismatch "
            "seeds and the DTC's edge jitter. The fractional spur lies at multiples of 2 MHz.", "",
            picture(path, output, "fractional spur spectrum"), "")
    else:
        add(f"The fractional spur spectrum is {NOT_RUN}: the model bench gave no spur in this run.", "")
    data = plot_data(run, configuration, "model.jitter_ps", "jitter/phase_noise.csv")
    noise_corner = "tt" if "tt" in data else next(iter(data), None)
    if noise_corner:
        path = plotter.phase_noise(noise_corner, *data[noise_corner])
        add(f"The phase noise by source at {noise_corner} is shown below. It is an estimate from .noise at "
            "bias points of the settled loop and from simulated sensitivities, because ngspice has no "
            "periodic noise analysis, and the grey band is the 10 kHz to 10 MHz of the jitter row.", "",
            picture(path, output, "phase noise by source"), "")
    else:
        add(f"The phase noise by source is {NOT_RUN}: the model bench gave no jitter in this run.", "")

    # ---------------------------------------------------------------- 6 power
    power = bench_rows(run, corners, [
        (f"{', '.join(bench_cells(configuration, bench))} ({bench} bench)", bench, "power_mw", 2)
        for bench in ("vco", "pump", "divider") if bench in configuration.benches])
    # the synthesizer's dtc bench measures the range alone, so the DTC's power comes from its own sign-off
    power[1:1] = bench_rows(dtc_run, corners, [("ref_buffer, dtc (dtc bench of signoff/dtc.toml, extracted)", "dtc",
                                                "power_mw", 2)]) if dtc_run else [
        ["ref_buffer, dtc (dtc bench of signoff/dtc.toml)", *[NOT_RUN] * len(corners)]]
    power += bench_rows(run, corners, [("Whole core, buffers and mixer loads (loop bench, core run)", "loop",
                                        "power_mw", 2)])
    logic_power = flow_figure(run, "power_mw")
    power.append(["Logic (flow, tt)", NOT_RUN if logic_power is None else f"{logic_power:.3f}",
                  *[ABSENT] * (len(corners) - 1)])
    area, cells = flow_figure(run, "area_um2"), flow_figure(run, "cells")
    add("## 6. Power", "",
        "The supply power of each block bench, with the cells that it holds, is listed below in mW. The "
        "benches share cells, so their figures overlap. The whole core's figure comes from the transistor "
        "core run and is the one that the power row holds to its limit.", "",
        table(["Block", *corners], power), "",
        "The logic's area and cell count at tt come from the flow and are listed below.", "",
        table(["Figure", "tt"], [["Area (um2)", NOT_RUN if area is None else f"{area:.0f}"],
                                 ["Cells", NOT_RUN if cells is None else f"{cells:.0f}"]]), "")

    # ---------------------------------------------------------------- 7 layout
    add("## 7. Layout", "",
        "The DTC and its sampling flop are drawn in Magic from the kit's device generators. The drawn cell "
        "is shown below.", "", picture(sources.dtc_picture, output, "DTC layout"), "")
    if dtc_run:
        lines = []
        for check in ("drc", "lvs", "pex"):
            item = dtc_run.item(check, "dtc")
            lines.append([check.upper() if check != "pex" else "Extraction",
                          NOT_RUN if item is None else f"{item.get('status')}: {item.get('text', '')}"])
        for name, unit in (("dtc.wiring_fF", "fF"), ("dtc.area_um2", "um2")):
            value = dtc_run.figure(name)
            lines.append([f"{name} ({unit})", NOT_RUN if value is None else f"{value:.0f}"])
        dtc_configuration = load_configuration(Path(sources.configuration).parent / "dtc.toml")
        dtc_rows, _ = spec_table(dtc_run, dtc_configuration)
        add(f"The DTC's own sign-off run ({run_label(dtc_run)}) found the results below.", "",
            table(["Check", "Result"], lines), "",
            "The rows of the DTC's configuration, simulated on its netlist, are listed below.", "",
            table(["Row", "Parameter", "Limit", *dtc_configuration.corners, "Status", "Run"], dtc_rows), "")
    else:
        add(f"The DTC's sign-off run (DRC, LVS and wiring) is {NOT_RUN}: there is no "
            f"{Path(sources.dtc_report).name} of signoff/dtc.toml.", "")

    # ---------------------------------------------------------------- 8 not met
    failed = []
    for check_run, name in ((run, "natiq"), (dtc_run, "dtc")):
        if check_run is None:
            continue
        for check, item in check_run.items():
            if item.get("status") != "pass":
                failed.append([f"{name}:{check}:{item.get('name')}", item.get("text", ""),
                               item.get("pending", "not on the pending list")])
    for row in configuration.rows:
        if row.get("stretch"):
            status, reason = row_status(run, row, row_figures(run, row))
            note = run.note("spec", f"stretch row {row['name']},") or ""
            if status != "stretch, met":
                failed.append([f"natiq:spec:{row['name']} (stretch)", note.partition(": ")[2] or reason or status,
                               "a stretch row, which gates nothing"])
    listed = {entry[0].split(" ")[0] for entry in failed}
    own = [[f"`{key}`", reason] for key, reason in pending if key not in listed]
    verdict = f"The run ended SIGNOFF {run.verdict}"
    if run.report.get("not_run"):
        verdict += f", with the checks {', '.join(run.report['not_run'])} left out"
    add("## 8. Not met", "",
        f"{verdict}. Every item that did not pass is listed below with the run's figure or reason and the "
        "reason that the pending list gives.", "",
        table(["Item", "Figure or reason", "Pending"], failed or [["none", "", ""]]), "",
        "The parts and figures below stand on the pending list beside the run's items.", "",
        table(["Key", "Figure or reason"], own or [["none", ""]]), "")

    document = "\n".join(text).rstrip() + "\n"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(document)
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the datasheet from the last sign-off run")
    sources = default_sources()
    parser.add_argument("--report", type=Path, default=sources.report)
    parser.add_argument("--dtc-report", type=Path, default=sources.dtc_report)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args(argv)
    sources.report, sources.dtc_report = arguments.report, arguments.dtc_report
    try:
        generate(sources, arguments.output)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
