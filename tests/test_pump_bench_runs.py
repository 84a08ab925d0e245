# ---------------------------------------------------------------------------
# tests/test_pump_bench_runs.py  runs of a detector-pump bench and its samples
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq.benches import pump

SMALL_CHARGE = 200e-6 * 5e-12


def fake_runs(monkeypatch, made):
    """The bench's runs replaced by fixed transfers; made records what each bench run asks for."""
    def static_currents(folder):
        made.append("static")
        voltage = np.linspace(0.3, 1.5, 13)
        flat = np.full_like(voltage, 200e-6)
        return {"up": (voltage, flat), "dn": (voltage, flat)}, {(code, side): 1e-6 * code for code in pump.EDGE_CODES
                                                                 for side in ("up", "dn")}

    def phase_run(folder, supply, large=True):
        made.append("phase" + ("" if large else " without the large errors"))
        charges = {0.0: (0.0, 1e-15), pump.SMALL: (pump.SMALL, SMALL_CHARGE + 1e-15),
                   -pump.SMALL: (-pump.SMALL, -SMALL_CHARGE + 1e-15)}
        if large:
            charges.update({pump.LARGE: (pump.LARGE, 20 * SMALL_CHARGE), -pump.LARGE: (-pump.LARGE, -20 * SMALL_CHARGE)})
        return charges, None, None

    def lock_run(folder, offset):
        made.append("lock")
        return 1e-4, None

    def largest_kvco(folder, kvco=None, sample=False):
        made.append("top band" if sample else "three bands")
        return 100e6

    monkeypatch.setattr(pump, "static_currents", static_currents)
    monkeypatch.setattr(pump, "phase_run", phase_run)
    monkeypatch.setattr(pump, "lock_run", lock_run)
    monkeypatch.setattr(pump, "lock_point", lambda wave, supply: (-4.9e-12, 2e-18))
    monkeypatch.setattr(pump, "largest_kvco", largest_kvco)
    monkeypatch.setattr(pump, "reset_pulse", lambda wave, reference, supply: 250e-12)
    monkeypatch.setattr(pump, "power", lambda wave, reference, supply: 1e-3)
    monkeypatch.setattr(pump.ngspice, "run_folder", lambda name: None)


def printed(text):
    return {line.split(" = ")[0] for line in text.splitlines() if " = " in line}


def test_corner_run_makes_every_run(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    made = []
    fake_runs(monkeypatch, made)
    assert pump.main([]) == 0
    assert made == ["static", "phase", "lock", "three bands"]
    names = printed(capsys.readouterr().out)
    assert {"iup_ua", "small_gain_ratio", "window_offset_ps", "ref_spur_dbc"} <= names


def test_mismatch_sample_makes_only_the_spur_runs(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    made = []
    fake_runs(monkeypatch, made)
    assert pump.main([]) == 0
    assert made == ["phase without the large errors", "lock", "top band"]
    names = printed(capsys.readouterr().out)
    assert "ref_spur_dbc" in names
    assert not names & {"iup_ua", "small_gain_ratio", "window_offset_ps", "lock_offset_ps"}


def test_garbled_seed_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "four")
    made = []
    fake_runs(monkeypatch, made)
    with pytest.raises(SystemExit):
        pump.main([])
    assert made == []
