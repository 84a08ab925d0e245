# ---------------------------------------------------------------------------
# tests/test_pump_bench_runs.py  runs of a detector-pump bench and its samples
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from natiq.benches import pump

SMALL_CHARGE = 200e-6 * 5e-12


# A transfer like that of tt mismatch seed 8 in a clean-clone CI run: the pump's offset puts the
# zero of the charge near -14 ps, beyond the +-5 ps points, and the lock run placed by the secant
# still ends on the positive side (+0.13 fC at -13.9 ps)
FAR_ZERO = {0.0: (0.6e-12, 3.8e-15), 5e-12: (5.5e-12, 5.2e-15), -5e-12: (-4.4e-12, 2.8e-15),
            100e-12: (100e-12, 30e-15), -100e-12: (-100e-12, -28e-15)}


def fake_runs(monkeypatch, made, transfer=None, lock=(-4.9e-12, 2e-18)):
    """The bench's runs replaced by fixed transfers; made records what each bench run asks for."""
    def static_currents(folder):
        made.append("static")
        voltage = np.linspace(0.3, 1.5, 13)
        flat = np.full_like(voltage, 200e-6)
        return {"up": (voltage, flat), "dn": (voltage, flat)}, {(code, side): 1e-6 * code for code in pump.EDGE_CODES
                                                                 for side in ("up", "dn")}

    def phase_run(folder, supply):
        made.append("phase")
        if transfer is not None:
            return dict(transfer), None, None
        return {0.0: (0.0, 1e-15), pump.SMALL: (pump.SMALL, SMALL_CHARGE + 1e-15),
                -pump.SMALL: (-pump.SMALL, -SMALL_CHARGE + 1e-15),
                pump.LARGE: (pump.LARGE, 20 * SMALL_CHARGE), -pump.LARGE: (-pump.LARGE, -20 * SMALL_CHARGE)}, None, None

    def lock_run(folder, offset):
        made.append("lock")
        return 1e-4, None

    def largest_kvco(folder, kvco=None, sample=False):
        made.append("top band" if sample else "three bands")
        return 100e6

    monkeypatch.setattr(pump, "static_currents", static_currents)
    monkeypatch.setattr(pump, "phase_run", phase_run)
    monkeypatch.setattr(pump, "lock_run", lock_run)
    monkeypatch.setattr(pump, "lock_point", lambda wave, supply: lock)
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
    assert made == ["phase", "lock", "top band"]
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


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0])
            for line in text.splitlines() if " = " in line}


def test_mismatch_sample_finds_a_zero_beyond_the_small_errors(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    made = []
    fake_runs(monkeypatch, made, transfer=FAR_ZERO, lock=(-13.9e-12, 0.13e-15))
    assert pump.main([]) == 0
    # the lock run ends on the positive side, and the -100 ps point brackets the zero with it
    assert made == ["phase", "lock", "top band"]
    printed_figures = figures(capsys.readouterr().out)
    assert "ref_spur_dbc" in printed_figures
    # between (-100 ps, -28 fC) and (-13.9 ps, +0.13 fC): -13.9 - 0.13 * 86.1 / 28.13 = -14.3 ps
    assert printed_figures["static_offset_ps"] == pytest.approx(-14.30, abs=0.01)


def test_mismatch_sample_with_a_transfer_that_never_turns_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    made = []
    positive = {offset: (phase, charge + 30e-15) for offset, (phase, charge) in FAR_ZERO.items()}
    fake_runs(monkeypatch, made, transfer=positive, lock=(-13.9e-12, 0.13e-15))
    with pytest.raises(pump.measure.MeasureError):
        pump.main([])
    assert "top band" not in made
