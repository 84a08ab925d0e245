# ---------------------------------------------------------------------------
# tests/test_deck_cache.py  ngspice runs made once in a sign-off run
# ---------------------------------------------------------------------------
import pytest

from natiq import deck_cache, ngspice

NETLIST = """* cells
.subckt used a b
r1 a b 1k
xinner a b inner
.ends used
.subckt inner a b
c1 a b 1p
.ends inner
.subckt unused a b
r1 a b 2k
.ends unused
"""


def write_deck(folder, netlist, body="x1 in 0 used\nvin in 0 1\n.control\nop\nwrdata out.txt v(in)\n.endc"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    deck = folder / "run.sp"
    deck.write_text(f"* title\n.include \"{folder / 'cells.spice'}\"\n{body}\n.end\n")
    return deck


def test_equal_decks_in_other_folders_share_a_key(tmp_path):
    first = write_deck(tmp_path / "a", NETLIST)
    second = write_deck(tmp_path / "b", "* another comment\n\n" + NETLIST)
    assert deck_cache.key(first, first.parent, "set x") == deck_cache.key(second, second.parent, "set x")
    assert deck_cache.key(first, first.parent, "set x") != deck_cache.key(first, first.parent, "set y")


def test_a_change_in_a_used_subcircuit_changes_the_key(tmp_path):
    base = write_deck(tmp_path / "a", NETLIST)
    inner = write_deck(tmp_path / "b", NETLIST.replace("c1 a b 1p", "c1 a b 2p"))
    unused = write_deck(tmp_path / "c", NETLIST.replace("r1 a b 2k", "r1 a b 3k"))
    continued = write_deck(tmp_path / "d", NETLIST.replace("r1 a b 1k", "r1 a b\n+ 1k"))
    spaced = write_deck(tmp_path / "e", NETLIST.replace("r1 a b 1k", "r1   a\tb  1k"))
    keys = [deck_cache.key(deck, deck.parent, "") for deck in (base, inner, unused, continued, spaced)]
    assert keys[0] != keys[1]
    assert keys[0] == keys[2] == keys[3] == keys[4]
    text = deck_cache.canonical(base, base.parent)
    assert "unused" not in text and ".subckt inner" in text and "title" not in text


def test_a_subcircuit_named_in_any_form_is_taken(tmp_path):
    deck = write_deck(tmp_path / "a", NETLIST, "x1 in 0 used params: w=1\nxu in 0 unused\n.control\nop\n.endc")
    text = deck_cache.canonical(deck, deck.parent)
    assert ".subckt used" in text and ".subckt inner" in text and ".subckt unused" in text


def test_kit_files_go_by_path_and_project_files_by_content(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text(".model n nmos\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    body = f".include {kit / 'models.spice'}\nx1 in 0 used\n.control\nop\n.endc"
    deck = write_deck(tmp_path / "a", NETLIST, body)
    text = deck_cache.canonical(deck, deck.parent)
    assert ".include kit:models.spice" in text and ".model n nmos" not in text
    assert "r1 a b 1k" in text


def test_a_quoted_file_is_taken_by_content(tmp_path):
    body = 'x1 in 0 used\n.model logic d_cosim sim_args=["logic.vvp"]\n.control\nop\n.endc'
    deck = write_deck(tmp_path / "a", NETLIST, body)
    (deck.parent / "logic.vvp").write_text("one")
    first = deck_cache.key(deck, deck.parent, "")
    (deck.parent / "logic.vvp").write_text("two")
    assert deck_cache.key(deck, deck.parent, "") != first


def test_a_missing_include_or_broken_subcircuit_fails(tmp_path):
    deck = write_deck(tmp_path / "a", NETLIST, '.include "nowhere.spice"\nx1 in 0 used')
    with pytest.raises(deck_cache.DeckError):
        deck_cache.canonical(deck, deck.parent)
    deck = write_deck(tmp_path / "b", ".subckt open a b\nr1 a b 1\n")
    with pytest.raises(deck_cache.DeckError):
        deck_cache.canonical(deck, deck.parent)


def test_outputs_are_the_wrdata_and_write_files():
    assert deck_cache.outputs(".control\nrun\nwrdata a.txt v(x)\nwrite b.raw v(y)\nprint v(z)\n.endc") == ["a.txt", "b.raw"]
    assert deck_cache.outputs(".control\nrun\nwrs2p s.s2p\n.endc") is None
    assert deck_cache.outputs(".control\nrun\nprint v(z) > z.txt\n.endc") is None
    assert deck_cache.outputs(".control\nrun\nwrdata /tmp/a.txt v(x)\n.endc") is None
    assert deck_cache.outputs(".control\nrun\nwrdata ../a.txt v(x)\n.endc") is None


def test_a_second_equal_run_is_copied_and_a_changed_one_is_made(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("NATIQ_RUNS", str(tmp_path / "runs"))
    body = "x1 in 0 used\nvin in 0 {vdd}\n.control\nop\nwrdata out.txt v(in)\nlet level = v(in)\nprint level\n.endc"
    for name in ("first", "second", "third"):
        (tmp_path / name).mkdir()
    before = ngspice.reused()
    first = ngspice.simulate(tmp_path / "first", "run", body, [])
    second = ngspice.simulate(tmp_path / "second", "run", body, [])
    assert ngspice.reused()[0] == before[0] + 1
    assert (tmp_path / "second" / "out.txt").read_text() == (tmp_path / "first" / "out.txt").read_text()
    assert ngspice.measures(first)["level"] == ngspice.measures(second)["level"] == 1.8
    ngspice.simulate(tmp_path / "third", "run", body.replace("{vdd}", "1.5"), [])
    assert ngspice.reused()[0] == before[0] + 1
    assert "1.500000" in (tmp_path / "third" / "out.txt").read_text()


def test_without_a_shared_folder_every_run_is_made(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("NATIQ_RUNS", raising=False)
    body = "x1 in 0 used\nvin in 0 {vdd}\n.control\nop\nwrdata out.txt v(in)\n.endc"
    for name in ("first", "second"):
        (tmp_path / name).mkdir()
    before = ngspice.reused()
    ngspice.simulate(tmp_path / "first", "run", body, [])
    ngspice.simulate(tmp_path / "second", "run", body, [])
    assert ngspice.reused() == before
    assert not (tmp_path / "runs").exists()


def test_a_waiter_marks_the_entry_with_its_level(tmp_path):
    with deck_cache.entry(tmp_path, "abc") as place:
        assert place == tmp_path / "abc"
    assert deck_cache.wanted_level(tmp_path, "abc") == 0
    with deck_cache.entry(tmp_path, "abc", level=2):
        pass
    with deck_cache.entry(tmp_path, "abc", level=1):
        pass
    assert deck_cache.wanted_level(tmp_path, "abc") == 2
