# ---------------------------------------------------------------------------
# tests/test_logic.py  loop logic against its golden model
# ---------------------------------------------------------------------------
import re

import pytest

from natiq import logic_model as model
from natiq import rtl

RESULT = re.compile(r"^RESULT (.*)$", re.M)
CHANNELS = (2402, 2441, 2480, 2400)
FRACTIONAL = (2402, 2441, 2480)
LSB_FAST = 3.75                      # 480 ps over 128 codes
LSB_SLOW = 8.33                      # about 50 LSB per period at ss
JITTER_PS = 0.3                      # rms at the sampling flop, seeded
GEAR = (4000, 9)                     # LMS step 2^-6 until this cycle, then 2^-9
CYCLES = 14000
WINDOW = 2000

# Listed misses of the noiseless and jittered loops, kept as cases.
MISSES = {
    (2402, LSB_SLOW, 0.0): "residual 2.02 LSB peak to peak, gain 0.51% low (sign-LMS bias from the quantization pattern)",
    (2402, LSB_SLOW, JITTER_PS): "residual 2.03 LSB peak to peak, gain 0.50% low (sign-LMS bias from the quantization pattern)",
    (2480, LSB_SLOW, 0.0): "gain 1.52% low in a dead zone of the period-6 sign pattern; 0.3 ps of jitter removes it",
}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return rtl.build("natiq_loop_tb", tmp_path_factory.mktemp("rtl"))


def result(text):
    found = RESULT.findall(text)
    assert len(found) == 1, text
    words = found[0].split()
    return dict(zip(words[::2], words[1::2]))


def preset_for(channel, lsb_ps, ratio=0.9):
    return model.gain_preset_word(ratio * 1e6 / channel / lsb_ps)


# ---------------------------------------------------------------- golden model
def test_channel_split_covers_the_band():
    for channel in range(2390, 2496):
        quotient, step = model.split_channel(channel)
        assert 96 * (quotient * model.MODULUS + step) == channel * model.MODULUS
        assert quotient in (24, 25)
        assert 0 <= step < model.MODULUS
    assert model.split_channel(2400) == (25, 0)
    assert model.split_channel(2402) == (25, 128)


def test_ratio_bits_take_24_25_26():
    seen = set()
    for channel in (2390, 2402, 2495):
        logic = model.LoopLogic(model.Settings(channel, 0x6F00, lms_enable=False))
        for _ in range(200):
            logic.rise(0)
            logic.fall()
            seen.add(model.RATIO_BASE + logic.ratio)
    assert seen == {24, 25, 26}


def test_error_feedback_keeps_the_running_sum():
    # With the gain fixed, the codes add up to the exact delays within one LSB.
    settings = model.Settings(2402, model.gain_preset_word(107.3), lms_enable=False)
    logic = model.LoopLogic(settings)
    gain = model.gain_lsb(logic.gain)
    exact = 0.0
    total = 0
    residues = []
    for cycle in range(500):
        logic.rise(0)
        residues.append(logic.residue)
        logic.fall()
        if cycle >= 1:
            exact += gain * (model.MODULUS - residues[cycle - 1]) / model.MODULUS
            total += logic.code
            assert abs(total - exact) < 1.0
    assert logic.error != 0


def test_gain_step_has_the_sign_of_the_residue():
    settings = model.Settings(2402, 0x6F00, step_shift=6)
    logic = model.LoopLogic(settings)
    start = logic.gain
    logic.edge_residue = 1000              # r above one half
    logic.rise(1)
    assert logic.gain - start == ((model.HALF_MODULUS - 1000) << 16) >> 6
    logic.edge_residue = 1000
    logic.rise(0)
    assert logic.gain == start


def test_model_converges_and_inverted_sign_does_not():
    channel = 2441
    target = 1e6 / channel / LSB_FAST
    settings = model.Settings(channel, preset_for(channel, LSB_FAST))
    records, logic = model.run_closed_loop(settings, model.LinearDtc(channel, LSB_FAST), 6000)
    assert abs(model.gain_lsb(logic.gain) / target - 1) < 0.01

    # a loop that feeds the sign back inverted runs away from T / LSB
    logic = model.LoopLogic(settings)
    dtc = model.LinearDtc(channel, LSB_FAST)
    sign = 0
    for _ in range(6000):
        logic.rise(1 - sign)
        _, sign = dtc.edge(logic.code, logic.ratio)
        logic.fall()
    assert abs(model.gain_lsb(logic.gain) / target - 1) > 0.05


# ---------------------------------------------------------------- RTL against the golden model
@pytest.mark.parametrize("channel", CHANNELS)
def test_every_ratio_code_and_gain_match(bench, tmp_path, channel):
    settings = model.Settings(channel, preset_for(channel, LSB_FAST))
    dtc = model.LinearDtc(channel, LSB_FAST, jitter_ps=JITTER_PS)
    records, _ = model.run_closed_loop(settings, dtc, 3000, gear=(1500, 9))
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(f"{sign} {ratio} {code} {gain:x}\n" for sign, ratio, code, gain, _ in records))

    text = rtl.run(bench, ["mode=vectors", f"vectors={vectors}", f"channel={channel}",
                           f"gain={settings.gain_preset}", "mu=6", "mu_final=9", "gear=1500", "cycles=3000"])
    found = result(text)
    assert found["failures"] == "0", text
    assert found["unknowns"] == "0"
    if channel == 2400:
        assert {ratio for _, ratio, _, _, _ in records} == {9}
    else:
        assert {ratio for _, ratio, _, _, _ in records} >= {9, 10}


@pytest.mark.parametrize("bow_lsb, preset_lsb, clipped", [(20, 126.0, 127), (-20, 100.0, 0)])
def test_bow_term_and_code_limits_match(bench, tmp_path, bow_lsb, preset_lsb, clipped):
    settings = model.Settings(2441, model.gain_preset_word(preset_lsb), bow=bow_lsb * 2**16)
    records, _ = model.run_closed_loop(settings, model.LinearDtc(2441, LSB_FAST), 600)
    assert clipped in {code for _, _, code, _, _ in records}
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(f"{sign} {ratio} {code} {gain:x}\n" for sign, ratio, code, gain, _ in records))

    found = result(rtl.run(bench, ["mode=vectors", f"vectors={vectors}", "channel=2441",
                                   f"gain={settings.gain_preset}", f"bow={settings.bow}", "cycles=600"]))
    assert found["failures"] == "0"


def test_a_wrong_vector_is_reported(bench, tmp_path):
    settings = model.Settings(2402, preset_for(2402, LSB_FAST))
    records, _ = model.run_closed_loop(settings, model.LinearDtc(2402, LSB_FAST), 200)
    lines = [f"{sign} {ratio} {code} {gain:x}" for sign, ratio, code, gain, _ in records]
    sign, ratio, code, gain = lines[150].split()
    lines[150] = f"{sign} {ratio} {int(code) + 1} {gain}"
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")
    found = result(rtl.run(bench, ["mode=vectors", f"vectors={vectors}", "channel=2402",
                                   f"gain={settings.gain_preset}", "cycles=200"]))
    assert found["failures"] == "1"
    assert found["verdict"] == "FAIL"


def test_a_missing_vector_file_fails(bench, tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.run(bench, ["mode=vectors", f"vectors={tmp_path / 'absent.txt'}", "cycles=10"])


def test_a_short_vector_file_fails(bench, tmp_path):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("0 9 0 0\n")
    found = result(rtl.run(bench, ["mode=vectors", f"vectors={vectors}", "cycles=5"]))
    assert found["verdict"] == "FAIL"


# ---------------------------------------------------------------- pipeline around a linear DTC
PIPELINE_CASES = [(channel, lsb_ps, jitter_ps) for channel in FRACTIONAL
                  for lsb_ps in (LSB_FAST, LSB_SLOW) for jitter_ps in (0.0, JITTER_PS)]


@pytest.mark.parametrize("channel, lsb_ps, jitter_ps", PIPELINE_CASES)
def test_gain_loop_converges_with_the_pipeline(bench, tmp_path, channel, lsb_ps, jitter_ps):
    preset = preset_for(channel, lsb_ps)
    trace = tmp_path / "trace.txt"
    text = rtl.run(bench, ["mode=loop", f"channel={channel}", f"gain={preset}", "mu=6",
                           f"mu_final={GEAR[1]}", f"gear={GEAR[0]}", f"lsb_ps={lsb_ps}",
                           f"jitter_ps={jitter_ps}", f"cycles={CYCLES}", f"window={WINDOW}",
                           f"trace={trace}"])
    found = result(text)
    assert found["failures"] == "0", text
    assert found["stuck"] == "0"

    # the same signs through the golden model give every ratio, code and gain
    rows = [line.split() for line in trace.read_text().splitlines()]
    signs = [int(row[0]) for row in rows]
    seen = model.replay(model.Settings(channel, preset), signs, gear=GEAR)
    assert [(int(row[1]), int(row[2]), int(row[3], 16)) for row in rows] == seen

    # convergence, with the listed misses kept as expected failures
    missed = []
    if float(found["residual_pp_lsb"]) > 2.0:
        missed.append(f"residual {found['residual_pp_lsb']} LSB peak to peak")
    if abs(float(found["error_percent"])) >= 1.0:
        missed.append(f"gain error {found['error_percent']}%")
    assert (found["verdict"] == "CALFAIL") == bool(missed), found
    reason = MISSES.get((channel, lsb_ps, jitter_ps))
    if reason:
        assert missed, f"a listed miss now passes: {reason}"
        pytest.xfail(f"{reason}; bench: {', '.join(missed)}")
    assert not missed, found


def test_integer_channel_holds_the_gain(bench):
    preset = preset_for(2400, LSB_FAST)
    found = result(rtl.run(bench, ["mode=loop", "channel=2400", f"gain={preset}", f"lsb_ps={LSB_FAST}",
                                   "cycles=3000", "hold=1"]))
    assert found["verdict"] == "PASS", found
    assert float(found["residual_pp_lsb"]) <= 2.0


def test_stuck_sign_is_reported_as_a_calibration_failure(bench):
    preset = preset_for(2441, LSB_FAST)
    text = rtl.run(bench, ["mode=loop", "channel=2441", f"gain={preset}", f"lsb_ps={LSB_FAST}",
                           "cycles=8000", "stuck=1"])
    found = result(text)
    assert found["verdict"] == "CALFAIL"
    assert found["stuck"] == "1"
    assert "CALFAIL channel 2441: sign stuck" in text
    assert abs(float(found["error_percent"])) > 1.0 or float(found["residual_pp_lsb"]) > 2.0


def test_stuck_flag_waits_for_its_limit():
    logic = model.LoopLogic(model.Settings(2402, 0x6F00))
    for _ in range(model.STUCK_LIMIT):
        logic.rise(1)
        logic.fall()
    assert not logic.stuck
    logic.rise(1)
    assert logic.stuck
