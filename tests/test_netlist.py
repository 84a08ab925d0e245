# ---------------------------------------------------------------------------
# tests/test_netlist.py  parallel-device merge of extracted netlists
# ---------------------------------------------------------------------------
import pytest

from natiq.netlist import NetlistError, main, merge_parallel

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.84 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.1 ps=1 w=0.84 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1.68 l=0.15
X3 y vss sky130_fd_pr__cap_mim_m3_1 l=1.1 w=1.1
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.1 w=1.1
X5 y vss sky130_fd_pr__cap_mim_m3_1 l=1.1 w=1.1
X6 y a sky130_fd_pr__cap_mim_m3_1 l=2.2 w=1.1
C0 y vss 1.5e-15
.ends cell
"""


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_with_swapped_perimeters():
    lines = _instances(merge_parallel(EXTRACTED))
    nfets = [line for line in lines if "sky130_fd_pr__nfet_01v8" in line]
    assert len(nfets) == 1
    nfet = nfets[0]
    assert nfet[1:5] == ["vss", "a", "y", "vss"]
    assert "m=2" in nfet
    # vss side: as=0.3 of X0 and ad=0.5 of X1, averaged
    assert "ad=0.4" in nfet and "as=0.1" in nfet and "pd=4" in nfet and "ps=1" in nfet


def test_mim_units_merge_and_dummies_drop():
    lines = _instances(merge_parallel(EXTRACTED))
    mims = [line for line in lines if "sky130_fd_pr__cap_mim_m3_1" in line]
    assert len(mims) == 2
    assert any("l=1.1" in mim and "m=3" not in mim and "m=2" in mim for mim in mims)
    assert any("l=2.2" in mim and not any(field.startswith("m=") for field in mim) for mim in mims)
    assert not any(mim[1] == mim[2] for mim in mims)


def test_wiring_and_ports_kept():
    text = merge_parallel(EXTRACTED)
    assert ".subckt cell vdd vss a y" in text
    assert "C0 y vss 1.5e-15" in text
    assert text.rstrip().endswith(".ends cell")
    assert len(_instances(text)) == 4


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace("w=0.84 l=0.15\nX1", "w=0.84\nX1"),
    EXTRACTED.replace("ad=0.2 pd=2", "ad= pd=2"),
    EXTRACTED.replace("X6 y a", "X6 y a vdd"),
    EXTRACTED.replace("X2 y a vdd vdd sky130_fd_pr__pfet_01v8", "X2 y a vdd vdd pfet"),
    EXTRACTED.replace(".ends cell\n", ""),
    EXTRACTED.replace("w=1.68 l=0.15", "w=1.68 l=0.15 m=2"),
    "",
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(NetlistError):
        merge_parallel(broken)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


SCHEMATIC = """\
.subckt cell vdd vss a y
xdown  y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
xup    vdd a y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xload  y vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xtall  y a sky130_fd_pr__cap_mim_m3_1 w=1.1 l=2.2
.ends
"""


def test_names_and_drains_follow_the_schematic():
    text = merge_parallel(EXTRACTED, SCHEMATIC)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "Xx"}
    assert set(lines) == {"xdown", "xup", "xload", "xtall"}
    assert lines["xdown"][1:5] == ["y", "a", "vss", "vss"]
    # y side: ad=0.1 of X0 and as=0.1 of X1; vss side 0.3 and 0.5
    assert "ad=0.1" in lines["xdown"] and "as=0.4" in lines["xdown"]
    assert lines["xup"][1:5] == ["vdd", "a", "y", "vdd"]
    assert "m=2" in lines["xload"]


def test_ambiguous_names_stay_numbered():
    twice = SCHEMATIC.replace("xtall", "xother y vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1\nxtall")
    names = [line.split()[0] for line in merge_parallel(EXTRACTED, twice).splitlines() if line[:1] in "Xx"]
    assert names == ["xdown", "xup", "X2", "xtall"]
