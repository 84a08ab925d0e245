# ---------------------------------------------------------------------------
# tests/test_datasheet.py  datasheet generator on a report excerpt
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from natiq import datasheet as ds

CASE = Path("tests/cases/datasheet")


def sources(run=None, dtc_run=None):
    chosen = ds.default_sources()
    chosen.report = Path(run or ds.ROOT / CASE / "run") / "report.json"
    chosen.dtc_report = Path(dtc_run or ds.ROOT / CASE / "dtc_run") / "report.json"
    chosen.configuration = CASE / "natiq.toml"
    chosen.pending = ds.ROOT / CASE / "pending"
    return chosen


@pytest.fixture(scope="module")
def document(tmp_path_factory):
    output = tmp_path_factory.mktemp("datasheet") / "datasheet.md"
    return ds.generate(sources(), output), output


def table_row(text, name):
    for line in text.splitlines():
        if line.startswith(f"| `{name}` |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {name}")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def test_each_corner_takes_its_own_figure(document):
    text, _ = document
    row = table_row(text, "band_low")
    assert row[2:6] == ["at most 2390 MHz", "2301.2", "not run", "2289.1"]
    assert row[6] == "met"
    assert table_row(text, "dtc_range")[3:6] == ["512.4", "601.2", "479.7"]


def test_missing_figure_is_not_run_with_the_reason(document):
    text, _ = document
    row = table_row(text, "logic_setup")
    assert row[3:6] == ["not run", ds.ABSENT, ds.ABSENT]
    assert row[6] == "not run, pending (there is no [[bench]] named flow yet)"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_by_the_row_limit(order):
    values = [("tt sample 1", 3.0, "schematic"), ("tt sample 2", 5.0, "schematic"), ("tt sample 3", 4.0, "schematic")]
    run = ds.Run(Path("report.json"), {}, {"high": values[::order], "low": values[::order]})
    assert ds.row_figures(run, {"name": "high", "max": 10}) == {"tt": (5.0, 3)}
    assert ds.row_figures(run, {"name": "low", "min": 1}) == {"tt": (3.0, 3)}


def test_hop_row_given_with_the_dtc_jitter(document):
    text, _ = document
    row = table_row(text, "hop")
    assert row[3:6] == ["19.5", "21.9", "18.9"]
    assert row[6] == ("missed at tt with the DTC's jitter (1.31 kHz against 1 kHz); met at ss with the DTC's "
                      "jitter; with the DTC's jitter not run at ff; noiseless: met")
    assert row[7] == "model bench (model, noiseless, ideal divider restart)"
    assert table_row(text, "frac_spur")[6] == "met"
    assert ("for a chip, whose DTC has that jitter, the row is missed at tt with the DTC's jitter (1.31 kHz "
            "against 1 kHz); met at ss with the DTC's jitter; with the DTC's jitter not run at ff.") in text
    assert "| The same with the DTC's edge jitter (kHz) | 1.31 | 0.79 | not run |" in text


def hop_noise(tmp_path, tt, ss):
    run = copy_run(tmp_path)
    for corner, value in (("tt", tt), ("ss", ss)):
        log = run / "spec" / "model" / corner / "command.log"
        log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("hop_noise"))
                       + f"hop_noise_khz = {value}  $ kHz, model\n")
    return ds.load_run(run / "report.json")


@pytest.mark.parametrize("tt, ss, over", [(1.31, 0.79, ["tt"]), (0.79, 1.31, ["ss"]), (1.0, 2.0, ["ss"]),
                                          (2.0, 1.0, ["tt"]), (0.5, 0.6, [])])
def test_hop_with_jitter_over_the_bound_in_either_order(tmp_path, tt, ss, over):
    found_over, within, missing = ds.with_jitter(hop_noise(tmp_path, tt, ss), "hop", ["tt", "ss", "ff"])
    assert list(found_over) == over
    assert within == [corner for corner in ("tt", "ss") if corner not in over]
    assert missing == ["ff"]


def test_garbled_hop_with_jitter_is_not_run(tmp_path):
    run = hop_noise(tmp_path, "1.3x", 0.79)
    assert ds.with_jitter(run, "hop", ["tt", "ss"]) == ({}, ["ss"], ["tt"])
    assert "with the DTC's jitter not run at tt" in ds.jitter_words(run, "hop", ["tt", "ss"])
    assert ds.with_jitter(run, "frac_spur", ["tt"]) is None and ds.jitter_words(run, "frac_spur", ["tt"]) == ""


def test_sources_of_the_figures():
    configuration = ds.load_configuration(CASE / "natiq.toml")
    assert ds.source(configuration, "model") == "model"
    assert ds.source(configuration, "vco") == "schematic"
    assert ds.source(configuration, "dtc") == "extracted dtc, schematic ref_buffer"
    assert ds.source(configuration, "loop") == "extracted dtc, other cells schematic"
    configuration.layouts.add("ref_buffer")
    assert ds.source(configuration, "dtc") == "extracted"


def test_run_text_names_the_core_run(document):
    text, _ = document
    assert table_row(text, "power")[-1].startswith("loop bench, whole transistor core (")


def plain_row(text, label):
    for line in text.splitlines():
        if line.startswith(f"| {label} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {label}")


def test_dtc_power_from_the_drawn_dtc_run(document, tmp_path):
    text, _ = document
    row = plain_row(text, "ref_buffer, dtc (dtc bench of signoff/dtc.toml, extracted)")
    assert row[1:] == ["0.61", ds.NOT_RUN, ds.NOT_RUN]
    alone = ds.generate(sources(dtc_run=tmp_path / "nothing"), tmp_path / "datasheet.md")
    assert plain_row(alone, "ref_buffer, dtc (dtc bench of signoff/dtc.toml)")[1:] == [ds.NOT_RUN] * 3


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def test_first_line_names_generator_and_run(document):
    text, output = document
    first = text.splitlines()[0]
    assert "natiq/datasheet.py" in first and "tests/cases/datasheet/run/report.json" in first
    assert "SIGNOFF OPEN" in first
    assert output.read_text() == text


def test_plots_written_and_referenced(document):
    text, output = document
    for name in ("tuning", "lock_transient", "phase_noise", "fractional_spur"):
        assert (output.parent / ds.PICTURES / f"{name}.png").stat().st_size > 1000
        assert f"]({ds.PICTURES}/{name}.png)" in text
    assert "takes a 100 ps reference step" in text


def test_not_met_lists_failed_items_and_pending_rows(document):
    text, _ = document
    section = text[text.index("## 8. Not met"):]
    assert "SIGNOFF OPEN" in section
    assert "| natiq:spec:jitter | 3.16 ps" in section
    assert "| natiq:faults:lms_sign_inverted |" in section
    assert "quadrature_mismatch (stretch) | 2.21 deg" in section
    assert "| `bench_flow` | not built: the flow script |" in section
    assert "`natiq:spec:jitter`" not in section


def test_flow_figures_from_the_flow_bench(document):
    text, _ = document
    assert "| Area (um2) | 41250 |" in text and "| Cells | 3120 |" in text
    assert "| Logic (flow, tt) | 1.850 |" in text


def test_plot_of_an_earlier_run_is_removed(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "vco")
    table = run / "spec" / "values.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if not line.startswith("band_")))
    stale = tmp_path / ds.PICTURES / "tuning.png"
    stale.parent.mkdir()
    stale.write_bytes(b"earlier run")
    text = ds.generate(sources(run), tmp_path / "datasheet.md")
    assert "The tuning curves are not run" in text
    assert not stale.exists() and (tmp_path / ds.PICTURES / "phase_noise.png").exists()


def test_missing_dtc_report_is_not_run(tmp_path):
    text = ds.generate(sources(dtc_run=tmp_path / "nothing"), tmp_path / "datasheet.md")
    assert "The DTC's sign-off run (DRC, LVS and wiring) is not run" in text


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(ds.ROOT / CASE / "run", run)
    return run


@pytest.mark.parametrize("content", ["", "{\"verdict\": ", json.dumps({"checks": {}}),
                                     json.dumps({"verdict": "MAYBE", "checks": {}}), json.dumps({"verdict": "OPEN"})])
def test_unreadable_report_or_no_verdict_fails(tmp_path, content):
    (tmp_path / "report.json").write_text(content)
    with pytest.raises(ds.DatasheetError):
        ds.load_run(tmp_path / "report.json")


def test_main_exits_non_zero_without_a_report(tmp_path, capsys):
    assert ds.main(["--report", str(tmp_path / "report.json"), "--output", str(tmp_path / "datasheet.md")]) == 1
    assert "cannot read the sign-off report" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_garbled_value_fails(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "values.csv"
    table.write_text(table.read_text().replace("2289.1", "2289.1.5"))
    with pytest.raises(ds.DatasheetError, match="garbled"):
        ds.load_run(run / "report.json")


def test_spec_check_without_its_table_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(ds.DatasheetError, match="table"):
        ds.load_run(run / "report.json")


@pytest.mark.parametrize("missing", ["vco/ff/vco/vco_table.csv", "loop/ss/loop/settling_model.csv",
                                     "model/tt/model/jitter/phase_noise.csv"])
def test_bench_that_ran_without_its_plot_data_fails(tmp_path, missing):
    run = copy_run(tmp_path)
    (run / "spec" / missing).unlink()
    with pytest.raises(ds.DatasheetError, match="a plot needs"):
        ds.generate(sources(run), tmp_path / "datasheet.md")


def test_garbled_plot_data_fails(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "model" / "tt" / "model" / "spur_spectrum.csv"
    table.write_text(table.read_text().replace("-44.50", "low"))
    with pytest.raises(ds.DatasheetError, match="line 3"):
        ds.generate(sources(run), tmp_path / "datasheet.md")


def test_register_map_must_match_its_table(tmp_path):
    registers = tmp_path / "natiq_registers.sv"
    registers.write_text((ds.ROOT / "rtl" / "natiq_registers.sv").read_text().replace("8'h0D", "8'h0E"))
    chosen = sources()
    chosen.registers = registers
    with pytest.raises(ds.DatasheetError, match="register map"):
        ds.generate(chosen, tmp_path / "datasheet.md")
