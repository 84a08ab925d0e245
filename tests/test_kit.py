# ---------------------------------------------------------------------------
# tests/test_kit.py  crossing headers against the kit's own sections
# ---------------------------------------------------------------------------
import os
import threading
from pathlib import Path

import pytest

from natiq import kit

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def _model_lines(text):
    return [line for line in text.split("\n") if line.startswith((".include", ".param MC", ".param corner"))]


# ---------------------------------------------------------------- passive corners
@pytest.mark.parametrize("crossing, section", [("tt_high", "hh"), ("tt_low", "ll")])
def test_passive_crossing_matches_kit_section(crossing, section):
    header = kit.header_text(kit.CROSSINGS[crossing])
    assert _model_lines(header) == _model_lines("\n".join(kit._library_section(LIBRARY, section)))


def test_high_and_low_are_not_swapped():
    high = kit.header_text(kit.CROSSINGS["tt_high"])
    low = kit.header_text(kit.CROSSINGS["tt_low"])
    assert "parameters_res_high.spice" in high and "parameters_cap_high.spice" in high
    assert "parameters_res_low.spice" in low and "parameters_cap_low.spice" in low
    assert "res_nom" not in high + low and "cap_nom" not in high + low


# ---------------------------------------------------------------- process crossings
def test_cold_and_hot_crossings():
    cold = kit.header_text(kit.CROSSINGS["ss_cold"])
    hot = kit.header_text(kit.CROSSINGS["ff_hot"])
    assert "parameters_fet_ss.spice" in cold and "res_high__cap_high.spice" in cold
    assert ".temp -40" in cold and ".param vdd=1.71" in cold
    assert "parameters_fet_ff.spice" in hot and "res_low__cap_low.spice" in hot
    assert ".temp 85" in hot and ".param vdd=1.71" in hot


def test_use_crossing_points_the_run_at_it(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.setattr(kit, "_bias_cell", False)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "")
    folder = kit.use_crossing("ss_cold")
    assert folder == tmp_path / "build" / "crossings" / "ss_cold"
    assert kit.vdd() == 1.71 and kit.temperature() == -40
    assert kit.header_path(tmp_path) == folder / "header.spice"
    assert ".temp -40" in (folder / "header.spice").read_text()
    assert not list(folder.glob(".header.*"))
    assert kit.bias_cell()


def test_ideal_references_at_a_crossing(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.setattr(kit, "_bias_cell", False)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "")
    kit.use_crossing("ff_hot", bias_references=False)
    assert not kit.bias_cell()
    assert kit.vdd() == 1.71 and kit.temperature() == 85


def test_unknown_crossing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        kit.use_crossing("ss_hot")


# ---------------------------------------------------------------- mismatch seed
def test_standalone_seed_takes_mismatch_section(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    text = kit.header_path(tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=3" in text
    monkeypatch.setenv("SIGNOFF_SEED", "")
    text = kit.header_path(tmp_path).read_text()
    assert ".param MC_MM_SWITCH=0" in text and ".option seed=1" in text


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_garbled_seed_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    with pytest.raises(SystemExit):
        kit.seed()


# ---------------------------------------------------------------- the DTC's netlist
EXTRACTED_DTC = """\
* dtc, extracted by the project
.subckt dtc vdd vss in out
Cw0 in vss 1e-15
.ends dtc
"""


def test_extracted_dtc_is_named_and_swapped_for_its_schematic(tmp_path, monkeypatch):
    given = tmp_path / "netlist.spice"
    given.write_text(".subckt ref_buffer a b\n.ends ref_buffer\n" + EXTRACTED_DTC)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    assert kit.dtc_source() == "extracted"
    assert kit.netlist_path(tmp_path, ["ref_buffer", "dtc"]) == given
    with kit.dtc_schematic():
        text = kit.netlist_path(tmp_path, ["ref_buffer", "dtc"]).read_text()
    assert "Cw0" not in text and "xdrive_n" in text and ".subckt ref_buffer" in text
    assert kit.netlist_path(tmp_path, ["ref_buffer", "dtc"]) == given


def test_schematic_dtc_is_named_schematic(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert kit.dtc_source() == "schematic"


def test_netlist_without_one_dtc_fails(tmp_path, monkeypatch):
    given = tmp_path / "netlist.spice"
    given.write_text(".subckt ref_buffer a b\n.ends ref_buffer\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    with pytest.raises(SystemExit), kit.dtc_schematic():
        kit.netlist_path(tmp_path, ["ref_buffer", "dtc"])


def test_schematic_dtc_holds_in_its_own_thread_alone(tmp_path, monkeypatch):
    given = tmp_path / "netlist.spice"
    given.write_text(".subckt ref_buffer a b\n.ends ref_buffer\n" + EXTRACTED_DTC)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    inside, outside = threading.Event(), threading.Event()
    seen = {}

    def schematic():
        with kit.dtc_schematic():
            inside.set()
            outside.wait(5)
            seen["schematic"] = kit.netlist_path(tmp_path / "s", ["ref_buffer", "dtc"]).read_text()

    def extracted():
        inside.wait(5)
        seen["extracted"] = kit.netlist_path(tmp_path / "e", ["ref_buffer", "dtc"])
        outside.set()

    (tmp_path / "s").mkdir()
    (tmp_path / "e").mkdir()
    threads = [threading.Thread(target=schematic), threading.Thread(target=extracted)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert seen["extracted"] == given
    assert "xdrive_n" in seen["schematic"] and "Cw0" not in seen["schematic"]


def test_outside_sign_off_the_named_dtc_netlist_is_taken(tmp_path, monkeypatch):
    drawn = tmp_path / "dtc_merged.spice"
    drawn.write_text(EXTRACTED_DTC)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(kit, "_cell_files", {})
    monkeypatch.setenv("NATIQ_DTC_NETLIST", str(drawn))
    assert kit.dtc_source() == "extracted"
    text = kit.netlist_path(tmp_path, ["ref_buffer", "dtc"]).read_text()
    assert "Cw0" in text and "xdrive_n" not in text and ".subckt ref_buffer" in text
    with kit.dtc_schematic():
        assert "xdrive_n" in kit.netlist_path(tmp_path, ["dtc"]).read_text()


def test_missing_dtc_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(kit, "_cell_files", {})
    monkeypatch.setenv("NATIQ_DTC_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(SystemExit):
        kit.netlist_path(tmp_path, ["dtc"])
