# ---------------------------------------------------------------------------
# tests/test_edge_model.py  edge-by-edge loop model
# ---------------------------------------------------------------------------
import math
import time

import numpy as np
import pytest
from scipy import signal
from scipy.linalg import expm

from natiq import edge_model as em
from natiq import logic_model, loop

FILTER = loop.design(200e-6, 80e6, 25.4)
FINE_CURVE = np.arange(1024) * (500e-12 / 1023)
SEVEN_BIT = np.arange(128) * (480e-12 / 127)


def params(**changes):
    settings = dict(filter=FILTER, dtc_curve=FINE_CURVE, channel=2402)
    settings.update(changes)
    return em.Params(**settings)


# ---------------------------------------------------------------------------
# Logic arithmetic
# ---------------------------------------------------------------------------

def test_accumulator_at_2402():
    residue, carry = em.accumulator(128, 6144, 0, 100)
    assert residue[:3].tolist() == [0, 128, 256]
    assert residue[47] == 6016 and residue[48] == 0
    assert carry[48] == 1 and carry[:48].sum() == 0 and carry.sum() == 2


def test_dtc_codes_carry_their_rounding_error():
    codes = em.dtc_codes([0] * 8, 6144, 2.5)
    assert codes.tolist() == [3, 2, 3, 2, 3, 2, 3, 2]
    codes = em.dtc_codes([0] * 300, 6144, 10.3)
    assert codes.mean() == pytest.approx(10.3, abs=0.01)
    assert em.dtc_codes([3072], 6144, 100.0).tolist() == [50]
    assert em.dtc_codes([0], 6144, 0.0, bow=12.0).tolist() == [2]


@pytest.mark.parametrize("channel, gain, bow", [(2402, 110.25, 0.0), (2480, 120.5, 5.5)])
def test_golden_logic_gives_the_same_ratios_and_codes(channel, gain, bow):
    # the plain logic takes the gain and bow that the logic's preset words hold
    gain = logic_model.gain_preset_word(gain) * 3 / 1024
    bow = logic_model.bow_preset_word(bow) * 9 / 2048
    p = params(channel=channel, dtc_gain=gain, dtc_bow=bow)
    word = channel * 64 % 6144
    residues, ratios, codes = em.plain_logic(p, em.Start(accumulator=word), 3000)
    golden = em.golden_logic(p, em.Start(), 3000)
    assert np.array_equal(golden[0], residues)
    assert np.array_equal(golden[1], ratios)
    # Error feedback may start from a different remainder, so the codes can differ by one LSB.
    # The logic rounds each target to 1/256 LSB, and a channel that visits few residues keeps
    # the same rounding at each, a constant offset of at most 1/512 LSB a code. About it the
    # running sums differ by no more than the two error bounds allow: the logic's running
    # error of 5/8 LSB at either end (it starts from the error of the codes dropped after
    # reset) and the plain arithmetic's 1/2.
    assert np.max(np.abs(golden[2] - codes)) <= 1
    running = np.cumsum(golden[2] - codes)
    offset = running[-1] / running.size
    assert abs(offset) <= 1 / 512
    assert np.max(np.abs(running - offset * np.arange(1, running.size + 1))) <= 2 * 5 / 8 + 1 / 2


def test_golden_logic_saturates_and_refuses_what_it_lacks():
    _, _, codes = em.golden_logic(params(channel=2400, dtc_gain=140.0), em.Start(), 4)
    assert codes.tolist() == [127] * 4
    with pytest.raises(em.ModelError):
        em.golden_logic(params(fine=3), em.Start(), 4)
    with pytest.raises(em.ModelError):
        em.golden_logic(params(), em.Start(accumulator=5), 4)


def test_channel_word_and_lock_voltage():
    p = params(channel=2402, f0=2442e6)
    assert p.word == 153728
    assert p.target == pytest.approx(2402e6)
    assert p.lock_voltage() == pytest.approx(0.4)
    assert params(channel=2400, fine=3).target == pytest.approx(2400e6 + 3 * 15625.0)


# ---------------------------------------------------------------------------
# Filter and VCO state
# ---------------------------------------------------------------------------

def test_interval_update_matches_matrix_exponential():
    p = params(f0=2.45e9, c_vctrl=1e-12)
    plant = em._Plant(p, 0.7)
    plant.modes = [float(x) for x in np.linalg.solve(plant.to_nodes, [0.9, 0.6, 0.75])]
    current, span = 150e-6, 3.7e-9

    c1, c2, c3 = FILTER.c1, FILTER.c2, FILTER.c3 + 1e-12
    g1, g2 = 1 / FILTER.r1, 1 / FILTER.r2
    system = np.zeros((5, 5))
    system[0, :3] = [-(g1 + g2) / c1, g1 / c1, g2 / c1]
    system[1, :3] = [g1 / c2, -g1 / c2, 0]
    system[2, :3] = [g2 / c3, 0, -g2 / c3]
    system[0, 4] = current / c1
    system[3, 2] = p.kvco
    system[3, 4] = p.free_running - p.kvco * p.v0
    expected = expm(system * span) @ np.array([0.9, 0.6, 0.75, 0.0, 1.0])

    plant.advance(span, current)
    assert plant.nodes() == pytest.approx(expected[:3], abs=1e-9)
    assert plant.phase == pytest.approx(expected[3], abs=1e-9)


def test_charge_is_conserved_on_the_filter():
    plant = em._Plant(params(), 0.9)
    plant.advance(1e-9, 100e-6)
    plant.advance(50e-9, 0.0)
    stored = np.dot([FILTER.c1, FILTER.c2, FILTER.c3], plant.nodes() - 0.9)
    assert stored == pytest.approx(100e-6 * 1e-9, rel=1e-9, abs=0)


# ---------------------------------------------------------------------------
# Lock and step response
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("channel", [2400, 2402])
def test_locks_from_a_100_ps_step(channel):
    run = em.simulate(params(channel=channel), 1500, em.Start(step=100e-12))
    assert run.phase_error[0] == pytest.approx(-100e-12, abs=1e-15)
    ppm, peak = em.lock_metrics(run)
    assert peak < 1.0
    assert abs(ppm) < 0.5
    assert run.saturated == 0


@pytest.mark.parametrize("logic", [em.plain_logic, em.golden_logic])
def test_seven_bit_dtc_leaves_under_one_lsb(logic):
    p = params(dtc_curve=SEVEN_BIT, logic=logic)
    run = em.simulate(p, 1500, em.Start(step=100e-12))
    assert em.lock_metrics(run)[1] < p.lsb * 1e12 + 0.5
    assert run.saturated == 0


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_correction_opposes_the_step(step):
    p = params()
    run = em.simulate(p, 10, em.Start(step=step))
    assert run.pump_charge[0] == pytest.approx(-p.icp_down * step, rel=1e-6, abs=0)
    assert np.sign(run.vctrl[0] - p.lock_voltage()) == -np.sign(step)
    assert np.sign(run.frequency[2] - p.target) == -np.sign(step)
    assert abs(run.phase_error[9]) < abs(step)


def test_step_response_follows_the_linear_loop():
    p = params(channel=2400, dtc_curve=np.arange(200000) * 1e-15, t_reset=0.0)
    error = em.step_response(p, 100e-12, cycles=200)

    f = FILTER
    ladder = np.poly1d([f.r1 * f.c2, 1])
    pole = np.poly1d([f.r2 * f.c3, 1])
    s = np.poly1d([1, 0])
    admittance = s * f.c1 * ladder * pole + s * f.c2 * pole + s * f.c3 * ladder
    gain = p.icp_up * p.kvco / 25.0
    numerator = s * admittance * pole
    linear = signal.lti(numerator.coeffs, (numerator + gain * ladder * pole).coeffs)
    _, expected = signal.step(linear, T=(np.arange(200) + 0.5) / 96e6)
    assert np.max(np.abs(error + 100e-12 * expected)) < 6e-12


def test_pump_mismatch_shifts_the_balance_point():
    run = em.simulate(params(icp_down=210e-6, t_reset=250e-12), 1500)
    assert np.mean(run.phase_error[-96:]) == pytest.approx(250e-12 * 0.05, abs=0.3e-12)


def test_dtc_pipeline_errors_are_seen():
    def one_cycle_late(p, start, cycles):
        residues, ratios, codes = em.plain_logic(p, start, cycles)
        return residues, ratios, np.roll(codes, 1)

    def reversed_sign(p, start, cycles):
        residues, ratios, _ = em.plain_logic(p, start, cycles)
        return residues, ratios, em.dtc_codes((6144 - residues) % 6144, 6144, p.gain)

    for logic in (one_cycle_late, reversed_sign):
        run = em.simulate(params(logic=logic), 600)
        assert np.max(np.abs(run.phase_error[-96:])) > 100e-12


def test_varactor_load_adds_to_c3():
    shared = dict(f0=2.41e9)
    split = em.simulate(params(c_vctrl=1e-12, **shared), 200, em.Start(step=50e-12))
    whole = em.simulate(params(filter=FILTER.loaded(1e-12), **shared), 200, em.Start(step=50e-12))
    assert split.phase_error == pytest.approx(whole.phase_error, abs=1e-18)


def test_two_thousand_cycles_run_fast():
    began = time.process_time()
    em.simulate(params(channel=2441, dtc_curve=SEVEN_BIT), 2000, em.Start(step=100e-12))
    assert time.process_time() - began < 2.0


# ---------------------------------------------------------------------------
# Garbled inputs
# ---------------------------------------------------------------------------

def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        params(filter=loop.Filter(r1=10e3, r2=7e3, c1=2.9e-12, c2=-86e-12, c3=2e-12))
    with pytest.raises(em.ModelError):
        params(dtc_curve=[])
    with pytest.raises(em.ModelError):
        params(dtc_curve=[0.0, math.nan, 2e-12])
    with pytest.raises(em.ModelError):
        params(dtc_curve=np.arange(128)[::-1] * 3e-12).gain
    with pytest.raises(em.ModelError):
        params(icp_down=-1e-6)
    with pytest.raises(em.ModelError):
        em.simulate(params(), 0)
    with pytest.raises(em.ModelError):
        em.simulate(params(f0=2.4e9, kvco=4e9, v0=0.9), 50, em.Start(vctrl=0.1))


# ---------------------------------------------------------------- pump excess transfer
def test_excess_within_a_band_acts_as_a_larger_current():
    # an excess of half the phase error within +-50 ps is a pump 1.5 times stronger for small errors
    leads = [-50e-12, 50e-12]
    excess = [-25e-12, 25e-12]
    stronger = em.simulate(params(icp_up=300e-6, icp_down=300e-6), 120, em.Start(step=10e-12, step_cycle=10))
    shaped = em.simulate(params(pump_excess=(leads, excess)), 120, em.Start(step=10e-12, step_cycle=10))
    plain = em.simulate(params(), 120, em.Start(step=10e-12, step_cycle=10))
    assert np.max(np.abs(shaped.phase_error - stronger.phase_error)) < 0.1 * 10e-12
    assert np.max(np.abs(plain.phase_error - stronger.phase_error)) > 0.15 * 10e-12


def test_excess_charge_reads_its_table_and_holds_its_ends():
    table = ([-10e-12, 0.0, 10e-12], [-2e-12, 0.0, 4e-12])
    assert em.excess_charge(table, 5e-12, 100e-6) == pytest.approx(2e-16)
    assert em.excess_charge(table, -40e-12, 100e-6) == pytest.approx(-2e-16)
    assert em.excess_charge(None, 5e-12, 100e-6) == 0.0


@pytest.mark.parametrize("table", [([0.0], [0.0]), ([1e-12, 0.0], [0.0, 0.0]), ([0.0, 1e-12], [0.0]),
                                   ([0.0, 1e-12], [0.0, float("nan")]), ([0.0, 1e-12, 2e-12],)])
def test_excess_table_refuses_garbled_input(table):
    with pytest.raises(em.ModelError):
        params(pump_excess=table)
