# ---------------------------------------------------------------------------
# tests/test_logic.py  loop core against its golden model
# ---------------------------------------------------------------------------
import re

import numpy as np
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

# Listed misses of the noiseless and jittered loops, kept as cases; none at present.
MISSES = {}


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


def vector_lines(records):
    return "".join(f"{sign} {ratio} {code} {gain:x} {trim} {bow}\n"
                   for sign, ratio, code, gain, _, trim, bow in records)


def close_loop(logic, dtc, cycles, sign=0, weights=None):
    """Signs and trims of the model around a linear DTC, from the logic's present state. The
    weight that the logic gives each sign is added to weights where given."""
    signs, trims = [], []
    for _ in range(cycles):
        if weights is not None:
            weights.append(model.sign_weight(sign, logic.edge_expected))
        logic.rise(sign)
        _, sign = dtc.edge(logic.code, logic.ratio, logic.trim)
        signs.append(sign)
        trims.append(logic.trim)
        logic.fall()
    return np.array(signs), np.array(trims)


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


@pytest.mark.parametrize("fine", [0, 1, 3, 21, 32, 63])
def test_visited_residues_match_a_direct_walk(fine):
    for channel in range(2390, 2496):
        step = model.accumulator_step(channel, fine)
        residues, residue = set(), 0
        while residue not in residues:
            residues.add(residue)
            residue = (residue + step) % model.MODULUS
        spans = model.SPAN - (np.array(sorted(residues), dtype=np.int64) >> 3)
        squares = (model.SPAN - spans - model.HALF_SPAN) ** 2 - model.SPAN_OFFSET
        twice_mean, spread = model.visited(channel, fine)
        spacing = model.MODULUS // len(residues)
        if spacing % 8 == 0 or 8 % spacing == 0:
            assert twice_mean == 2 * spans.mean()
            assert 0 <= squares.mean() - spread < 1
        else:
            assert abs(twice_mean - 2 * spans.mean()) <= 1
            assert abs(squares.mean() - spread) <= 0.5
    assert model.visited(2402) == (model.SPAN + 16, 42)
    assert model.visited(2400) == (2 * model.SPAN, model.SPAN**2 // 6)


def test_channel_unit_gives_the_constants_of_every_channel():
    # the sequential unit, one bit a cycle, against the direct formulas
    unit = model.ChannelUnit()
    assert unit.ready and unit.constants == model.channel_constants(2441, 0)
    for channel in list(range(2390, 2496)) + [96, 4095]:
        for fine in (0, 1, 3, 8, 21, 32, 63):
            unit.rise(True, channel, fine)
            cycles = 1
            while not unit.ready:
                unit.rise(False, 0, 0)
                cycles += 1
            assert cycles == 27
            assert unit.constants == model.channel_constants(channel, fine), (channel, fine)


def test_code_target_follows_the_exact_delay():
    # The products take q = a >> 3, so the target lies up to 7/6144 of g above the exact delay,
    # and it is rounded to 1/256 LSB; on whole-MHz channels (steps of 64) it is exact to that.
    for lsb in (75.8, 107.3, 127.9):
        gain = model.gain_preset_word(lsb)
        g = gain * 3 / 1024
        for residue in range(0, model.MODULUS, 7):
            target = model.code_target(gain, 0, model.span_left(residue), model.parabola(residue)) / 256
            exact = g * (model.MODULUS - residue) / model.MODULUS
            assert -0.5 / 256 <= target - exact <= g * (residue % 8) / model.MODULUS + 0.5 / 256
    bow = model.bow_preset_word(10.0)
    for residue, shape in ((0, 1 / 6), (model.HALF_MODULUS, -1 / 12)):
        curve = model.code_target(0, bow, model.span_left(residue), model.parabola(residue)) / 256
        assert curve == pytest.approx(10.0 * shape, abs=0.01)


def test_error_feedback_keeps_the_running_sum():
    # With the gain fixed, the codes add up to the targets within one LSB.
    settings = model.Settings(2402, model.gain_preset_word(107.3), lms_enable=False)
    logic = model.LoopLogic(settings)
    exact = 0.0
    total = 0
    for cycle in range(500):
        target = logic.target
        logic.rise(0)
        logic.fall()
        exact += target / model.UNIT
        total += logic.code
        assert abs(total - exact) < 1.0
    assert logic.error != 0


def test_error_feedback_step_is_limited():
    # With the gain fixed, the shaped error steps by at most 15/16 LSB and runs within 5/8 LSB.
    # At these two gains the limit acts, so the error passes 1/2 LSB.
    for gain in (120.2, 88.4):
        logic = model.LoopLogic(model.Settings(2402, model.gain_preset_word(gain), lms_enable=False))
        steps, errors = [], []
        for _ in range(2000):
            previous = logic.error
            logic.rise(0)
            logic.fall()
            steps.append(abs(previous - logic.error))
            errors.append(abs(logic.error))
        assert max(steps) <= model.STEP_LIMIT
        assert model.UNIT // 2 < max(errors) <= model.ERROR_BOUND


@pytest.mark.parametrize("fraction, error, code, left", [
    (16, 0, 41, -16),                   # a plain step of 1/2
    (1, 15, 40, 16),                    # 31/32 up is taken as 1/32 down
    (31, -16, 41, -17),                 # 31/32 down is taken as 1/32 up
    (1, 20, 41, -11),                   # the running error would leave 5/8, so the step stays
])
def test_a_step_beyond_the_limit_goes_the_other_way(fraction, error, code, left):
    # a target of 40 + fraction/32 LSB, and a running error of error/32 LSB before the edge
    logic = model.LoopLogic(model.Settings(2402, 0x2800, lms_enable=False))
    logic.target = 40 * model.UNIT + fraction * model.UNIT // 32
    logic.error = error * model.UNIT // 32
    logic.rise(0)
    assert (logic.code_next, logic.error) == (code, left * model.UNIT // 32)


@pytest.mark.parametrize("step, expected", [
    (0, 8),                             # no step, half a sign
    (15, 10),                           # 15/256 LSB, 2.1 sixteenths
    (29, 12),                           # 1/9 LSB up
    (-28, 4),
    (57, 14),                           # 2/9 LSB and up are held at 14
    (256, 14),
    (-256, 2),
])
def test_expected_sign_follows_the_step(step, expected):
    assert model.expected_sign(step) == expected


def test_expected_sign_travels_with_its_edge():
    # The step of each code reaches the loops a rising edge later, with its residue terms.
    logic = model.LoopLogic(model.Settings(2402, model.gain_preset_word(75.8), lms_enable=False))
    steps = []
    for _ in range(40):
        held = logic.span_held, logic.parabola_held
        logic.rise(0)
        assert (logic.code_span, logic.code_parabola) == held
        if steps:
            assert logic.edge_expected == model.expected_sign(steps[-1])
        steps.append(logic.error - logic.error_before)
        logic.fall()
    assert len({model.expected_sign(step) for step in steps}) > 3


@pytest.mark.parametrize("geared", [False, True])
def test_a_sign_against_its_step_moves_the_geared_gain_most(geared):
    # The coarse gain takes the bare sign, one step either way.
    toward = 7 * 300
    moves = {}
    for sign in (0, 1):
        for expected in (2, 14):
            logic = model.LoopLogic(model.Settings(2402, 0x9000, settle_cycles=0))
            logic.toward, logic.gain_expected_part, logic.geared = toward, toward * expected, geared
            logic.sign_seen = sign
            logic.rise(sign)
            moves[sign, expected] = logic.gain_delta
    if not geared:
        assert moves[1, 2] == moves[1, 14] == 8 * toward
        assert moves[0, 2] == moves[0, 14] == -8 * toward
        return
    shift = model.GAIN_FINE_SHIFT - model.STEP_SHIFT_MIN
    assert moves[1, 2] == 14 * toward >> shift
    assert moves[1, 14] == 2 * toward >> shift
    assert moves[0, 14] == -14 * toward >> shift
    assert moves[0, 2] == -2 * toward >> shift
    assert moves[1, 2] > moves[1, 14] > 0 > moves[0, 2] > moves[0, 14]


def test_gain_regressor_has_the_sign_of_the_centred_residue():
    logic = model.LoopLogic(model.Settings(2402, 0x9000, settle_cycles=0))
    twice_mean, _ = model.visited(2402)
    logic.code_span = 700                   # q small, r above its mean
    logic.rise(0)
    assert logic.gain_regressor == 7 * (1400 - twice_mean) > 0
    logic.code_span = 100
    logic.rise(0)
    assert logic.gain_regressor < 0 < logic.toward


@pytest.mark.parametrize("delta", [1, -1, 5000, -5000, 70000, -70000])
def test_sliced_gain_adds_a_step_exactly(delta):
    # the lower slice takes the step and its carry reaches the upper slice a cycle later
    logic = model.LoopLogic(model.Settings(2402, 0x9000, lms_enable=False))
    start = logic.gain
    logic.gain_delta = delta
    logic.rise(0)
    assert logic.gain_low == (delta & (2**model.SLICE - 1))
    logic.rise(0)
    assert logic.gain == start + delta
    logic.rise(0)
    assert logic.gain == start + delta


def test_bow_step_has_the_sign_of_the_parabola():
    settings = model.Settings(2441, 0x9000, settle_cycles=0)
    logic = model.LoopLogic(settings)
    _, spread = model.visited(2441)
    logic.code_parabola = model.parabola(0)  # an end of the range, above its mean
    logic.rise(0)
    assert logic.bow_regressor == 7 * (model.parabola(0) - model.PARABOLA_ROUND - spread) > 0
    toward = logic.bow_regressor
    logic.bow_toward, logic.bow_expected_part, logic.sign_seen, logic.geared = toward, 8 * toward, 1, True
    logic.rise(1)
    assert logic.bow_delta == 8 * toward >> (model.BOW_SHIFT - model.STEP_SHIFT_MIN) > 0
    logic.code_parabola = model.parabola(model.HALF_MODULUS)
    logic.rise(1)
    assert logic.bow_regressor < 0


def test_centred_regressors_add_to_nothing_over_the_channel():
    for channel in (2402, 2441, 2480, 2391):
        _, step = model.split_channel(channel)
        twice_mean, spread = model.visited(channel)
        count = model.MODULUS // np.gcd(step, model.MODULUS)
        residues = (np.arange(count, dtype=np.int64) * step) % model.MODULUS
        assert np.sum(2 * (model.SPAN - (residues >> 3)) - twice_mean) == 0
        assert 0 <= np.sum(((residues >> 3) - model.HALF_SPAN) ** 2 - model.SPAN_OFFSET - spread) < count


def test_one_sided_sign_closes_the_gate():
    settings = model.Settings(2402, 0x6F00, settle_cycles=0, offset_enable=False)
    logic = model.LoopLogic(settings)
    gains = []
    for _ in range(2000):
        logic.rise(1)
        logic.fall()
        gains.append(logic.gain)
    assert not logic.sign_balanced
    assert not logic.lms_running()
    assert len(set(gains[100:])) == 1


def test_lms_waits_for_the_offset_loop():
    settings = model.Settings(2441, preset_for(2441, LSB_FAST), settle_cycles=1024)
    logic = model.LoopLogic(settings)
    dtc = model.LinearDtc(2441, LSB_FAST, offset_ps=10.0)
    start = logic.gain
    close_loop(logic, dtc, 1024)
    assert logic.gain == start and logic.bow == 0
    assert logic.trim != model.TRIM_MIDDLE
    close_loop(logic, dtc, 200)
    assert logic.gain != start


@pytest.mark.parametrize("channel", CHANNELS)
@pytest.mark.parametrize("offset_ps", [25.0, -25.0])
@pytest.mark.parametrize("lsb_ps", [LSB_FAST, LSB_SLOW])
def test_offset_loop_balances_a_one_sided_sign(channel, offset_ps, lsb_ps):
    # The linear DTC starts with a slow phase transient, so the trim waits for it to pass.
    settings = model.Settings(channel, model.gain_preset_word(1e6 / channel / lsb_ps), offset_enable=False,
                              lms_enable=False)
    logic = model.LoopLogic(settings)
    dtc = model.LinearDtc(channel, lsb_ps, offset_ps=offset_ps)
    signs, _ = close_loop(logic, dtc, 600)
    assert np.all(signs[-100:] == (offset_ps > 0))

    # The trim balances each sign less the part that the code's step explains, within a tenth of
    # a sign (1.6 sixteenths), not the bare signs.
    settings.offset_enable = True
    weights = []
    signs, trims = close_loop(logic, dtc, 1000, signs[-1], weights)
    assert abs(trims[250] - (model.TRIM_MIDDLE + offset_ps)) <= 3
    assert abs(np.mean(weights[251:])) <= 1.6


def test_offset_loop_slows_under_the_lms_loops():
    # An integer channel and a whole preset send one code without a step, so every sign weighs 8.
    settle = 60
    # The sign is registered on arrival, so the first edge counts the reset's low sign.
    settings = model.Settings(2400, 0x9000, settle_cycles=settle, lms_enable=False)
    logic = model.LoopLogic(settings)
    trims = []
    for _ in range(settle + 8 * model.OFFSET_SLOW):
        logic.rise(1)
        logic.fall()
        trims.append(logic.trim)
    assert trims[settle - 1] - model.TRIM_MIDDLE == (settle - 1) // model.OFFSET_FAST
    assert trims[-1] - trims[settle - 1] in (7, 8)


def test_trim_stops_at_its_limits_and_flags_them():
    settings = model.Settings(2441, 0x6F00, lms_enable=False)
    logic = model.LoopLogic(settings)
    for _ in range(model.STUCK_LIMIT + 400):
        logic.rise(1)
        logic.fall()
    assert logic.trim == model.TRIM_TOP and logic.trim_limit and logic.one_sided
    settings = model.Settings(2441, 0x6F00, lms_enable=False)
    logic = model.LoopLogic(settings)
    for _ in range(400):
        logic.rise(0)
        logic.fall()
    assert logic.trim == 0 and logic.trim_limit and not logic.one_sided


def test_gain_is_held_per_reference_period_across_a_hop():
    settings = model.Settings(2402, preset_for(2402, LSB_FAST, 1.0), lms_enable=False)
    logic = model.LoopLogic(settings)
    logic.rise(0)
    logic.fall()
    before = logic.gain
    settings.channel = 2480
    logic.rise(0, channel_load=True)
    for _ in range(model.GAIN_BITS + model.PRODUCT_BITS - 1):
        assert logic.busy and logic.gain == before
        logic.rise(0)
    logic.rise(0)
    assert not logic.busy
    assert logic.gain == model.rescaled(before, 2402, 2480)
    assert model.gain_lsb(logic.gain) == pytest.approx(model.gain_lsb(before) * 2402 / 2480, rel=1e-8)
    assert logic.learnt_channel == 2480


def test_integer_channel_holds_gain_and_bow():
    settings = model.Settings(2400, 0x9000, bow=model.bow_preset_word(3.0), settle_cycles=0)
    records, logic = model.run_closed_loop(settings, model.LinearDtc(2400, LSB_FAST), 3000)
    assert logic.gain == model.preset_gain(0x9000)
    assert logic.bow == model.bow_preset_word(3.0) << model.SLICE


def test_model_converges_and_inverted_sign_does_not():
    channel = 2441
    target = 1e6 / channel / LSB_FAST
    settings = model.Settings(channel, preset_for(channel, LSB_FAST))
    records, logic = model.run_closed_loop(settings, model.LinearDtc(channel, LSB_FAST), 8000)
    assert abs(model.gain_lsb(logic.gain) / target - 1) < 0.01

    # a loop that feeds the sign back inverted runs away from T / LSB
    logic = model.LoopLogic(settings)
    dtc = model.LinearDtc(channel, LSB_FAST)
    sign = 0
    for _ in range(8000):
        logic.rise(1 - sign)
        _, sign = dtc.edge(logic.code, logic.ratio, logic.trim)
        logic.fall()
    assert abs(model.gain_lsb(logic.gain) / target - 1) > 0.05


def test_stuck_flag_waits_for_its_limit():
    # the monitor sees each sign a cycle after it arrives
    logic = model.LoopLogic(model.Settings(2402, 0x9000))
    for _ in range(model.STUCK_LIMIT + 1):
        logic.rise(1)
        logic.fall()
    assert not logic.one_sided
    logic.rise(1)
    assert logic.one_sided
    logic.rise(0)
    assert logic.one_sided
    logic.rise(0)
    assert not logic.one_sided


# ---------------------------------------------------------------- RTL against the golden model
def run_vectors(bench, tmp_path, records, settings, extra=()):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text(vector_lines(records))
    text = rtl.run(bench, ["mode=vectors", f"vectors={vectors}", f"channel={settings.channel}",
                           f"gain={settings.gain_preset}", f"bow={settings.bow}", f"mu={settings.step_shift}",
                           f"wait={settings.settle_cycles}", f"trim={settings.trim_preset}",
                           f"offset={int(settings.offset_enable)}", f"fine_mu={settings.gain_fine_shift}",
                           f"bow_mu={settings.bow_shift}", f"bow_fine_mu={settings.bow_fine_shift}",
                           f"coarse={settings.coarse_cycles}", f"cycles={len(records)}", *extra])
    return result(text), text


@pytest.mark.parametrize("channel", CHANNELS)
def test_every_register_matches_with_an_offset(bench, tmp_path, channel):
    # long enough for the gain to gear and the bow loop to start
    settings = model.Settings(channel, preset_for(channel, LSB_FAST), settle_cycles=1024)
    dtc = model.LinearDtc(channel, LSB_FAST, jitter_ps=JITTER_PS, offset_ps=20.0)
    records, _ = model.run_closed_loop(settings, dtc, 5000)
    found, text = run_vectors(bench, tmp_path, records, settings)
    assert found["failures"] == "0", text
    assert found["unknowns"] == "0"
    assert {trim for *_, trim, _ in records} >= {model.TRIM_MIDDLE, model.TRIM_MIDDLE + 15}
    if channel == 2400:
        assert {record[1] for record in records} == {9}
    else:
        assert {record[1] for record in records} >= {9, 10}
        assert len({record[6] for record in records}) > 10


def test_offset_loop_matches_on_a_sign_stream(bench, tmp_path):
    settings = model.Settings(2441, preset_for(2441, LSB_FAST), settle_cycles=300)
    random = np.random.default_rng(7)
    chances = np.concatenate([np.full(400, 0.9), np.full(400, 0.1), np.full(1200, 0.5)])
    signs = (random.random(len(chances)) < chances).astype(int)
    seen = model.replay_all(settings, signs)
    records = [(sign, ratio, code, gain, 0.0, trim, bow) for sign, (ratio, code, gain, trim, bow) in zip(signs, seen)]
    found, text = run_vectors(bench, tmp_path, records, settings)
    assert found["failures"] == "0", text
    trims = [record[5] for record in records]
    assert max(trims) >= model.TRIM_MIDDLE + 20 and min(trims[400:800]) < max(trims[:400])


def test_hop_rescale_matches(bench, tmp_path):
    settings = model.Settings(2402, preset_for(2402, LSB_FAST), settle_cycles=200)
    records, logic = model.run_closed_loop(settings, model.LinearDtc(2402, LSB_FAST, jitter_ps=JITTER_PS),
                                           1500, hop=(1000, 2480))
    found, text = run_vectors(bench, tmp_path, records, settings, ["hop=2480", "hop_cycle=1000"])
    assert found["failures"] == "0", text
    assert records[1001][3] == records[999][3] or records[1000][3] == records[999][3]
    assert records[1000 + model.GAIN_BITS + model.PRODUCT_BITS + 1][3] != records[999][3]


@pytest.mark.parametrize("bow_lsb, preset_lsb, clipped", [(20, 126.0, 127), (-20, 100.0, 0)])
def test_bow_term_and_code_limits_match(bench, tmp_path, bow_lsb, preset_lsb, clipped):
    settings = model.Settings(2441, model.gain_preset_word(preset_lsb), bow=model.bow_preset_word(bow_lsb))
    records, _ = model.run_closed_loop(settings, model.LinearDtc(2441, LSB_FAST), 600)
    assert clipped in {record[2] for record in records}
    found, text = run_vectors(bench, tmp_path, records, settings)
    assert found["failures"] == "0", text


# Listed differences of the random channels, by case index; none at present.
RANDOM_MISSES = {}


def test_random_channels_and_fine_words_match(bench, tmp_path):
    # 100 channels and FINE words, each with a channel write while the pipeline is full, and
    # presets and bows that drive the code to 0 and to 127 in some of them
    random = np.random.default_rng(11)
    differing, clipped = {}, set()
    for index in range(100):
        channel, hop = (int(value) for value in random.integers(2390, 2496, size=2))
        fine = int(random.integers(0, 64))
        preset = float(random.uniform(60.0, 126.0))
        bow = float(random.choice([0.0, random.uniform(-30.0, 30.0)]))
        settings = model.Settings(channel, model.gain_preset_word(preset), bow=model.bow_preset_word(bow),
                                  settle_cycles=40, fine=fine)
        dtc = model.LinearDtc(channel, LSB_FAST, jitter_ps=JITTER_PS, seed=index)
        records, _ = model.run_closed_loop(settings, dtc, 300, hop=(150, hop))
        clipped |= {record[2] for record in records} & {0, 127}
        found, _ = run_vectors(bench, tmp_path, records, settings,
                               [f"fine={fine}", f"hop={hop}", "hop_cycle=150"])
        if found["failures"] != "0":
            differing[index] = int(found["failures"])
    assert clipped == {0, 127}
    assert set(differing) == set(RANDOM_MISSES), f"differing cycles by case: {differing}"


def test_a_wrong_vector_is_reported(bench, tmp_path):
    settings = model.Settings(2402, preset_for(2402, LSB_FAST))
    records, _ = model.run_closed_loop(settings, model.LinearDtc(2402, LSB_FAST), 200)
    records[150] = records[150][:2] + (records[150][2] + 1,) + records[150][3:]
    found, _ = run_vectors(bench, tmp_path, records, settings)
    assert found["failures"] == "1"
    assert found["verdict"] == "FAIL"


def test_a_wrong_trim_is_reported(bench, tmp_path):
    settings = model.Settings(2402, preset_for(2402, LSB_FAST))
    records, _ = model.run_closed_loop(settings, model.LinearDtc(2402, LSB_FAST, offset_ps=-9.0), 200)
    records[120] = records[120][:5] + (records[120][5] - 1, records[120][6])
    found, _ = run_vectors(bench, tmp_path, records, settings)
    assert found["failures"] == "1"


def test_a_missing_vector_file_fails(bench, tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.run(bench, ["mode=vectors", f"vectors={tmp_path / 'absent.txt'}", "cycles=10"])


def test_a_short_vector_file_fails(bench, tmp_path):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("0 9 0 0 32 0\n")
    found = result(rtl.run(bench, ["mode=vectors", f"vectors={vectors}", "cycles=5"]))
    assert found["verdict"] == "FAIL"


# ---------------------------------------------------------------- pipeline around a linear DTC
PIPELINE_CASES = [(channel, lsb_ps, jitter_ps) for channel in FRACTIONAL
                  for lsb_ps in (LSB_FAST, LSB_SLOW) for jitter_ps in (0.0, JITTER_PS)]


def run_pipeline(bench, tmp_path, channel, lsb_ps, jitter_ps, offset_ps=0.0):
    preset = preset_for(channel, lsb_ps)
    trace = tmp_path / "trace.txt"
    text = rtl.run(bench, ["mode=loop", f"channel={channel}", f"gain={preset}", "mu=6", "fine_mu=6",
                           f"mu_final={GEAR[1]}", f"gear={GEAR[0]}", f"lsb_ps={lsb_ps}",
                           f"jitter_ps={jitter_ps}", f"offset_ps={offset_ps}", f"cycles={CYCLES}",
                           f"window={WINDOW}", f"trace={trace}"])
    found = result(text)
    assert found["failures"] == "0", text
    assert found["stuck"] == "0"

    # the same signs through the golden model give every ratio, code, gain, trim and bow
    rows = [line.split() for line in trace.read_text().splitlines()]
    signs = [int(row[0]) for row in rows]
    seen = model.replay_all(model.Settings(channel, preset, gain_fine_shift=6), signs, gear=GEAR)
    assert [(int(row[1]), int(row[2]), int(row[3], 16), int(row[4]), int(row[5])) for row in rows] == seen
    return found, rows


def misses(found):
    missed = []
    if float(found["residual_pp_lsb"]) > 2.0:
        missed.append(f"residual {found['residual_pp_lsb']} LSB peak to peak")
    if abs(float(found["error_percent"])) >= 1.0:
        missed.append(f"gain error {found['error_percent']}%")
    assert (found["verdict"] == "CALFAIL") == bool(missed), found
    return missed


@pytest.mark.parametrize("channel, lsb_ps, jitter_ps", PIPELINE_CASES)
def test_gain_loop_converges_with_the_pipeline(bench, tmp_path, channel, lsb_ps, jitter_ps):
    found, _ = run_pipeline(bench, tmp_path, channel, lsb_ps, jitter_ps)
    missed = misses(found)
    reason = MISSES.get((channel, lsb_ps, jitter_ps, 0.0))
    if reason:
        assert missed, f"a listed miss now passes: {reason}"
        pytest.xfail(f"{reason}; bench: {', '.join(missed)}")
    assert not missed, found


@pytest.mark.parametrize("channel", FRACTIONAL)
def test_offset_loop_removes_a_static_offset(bench, tmp_path, channel):
    found, rows = run_pipeline(bench, tmp_path, channel, LSB_FAST, JITTER_PS, offset_ps=20.0)
    trims = [int(row[4]) for row in rows[-WINDOW:]]
    assert all(abs(trim - model.TRIM_MIDDLE - 20) <= 2 for trim in trims)
    missed = misses(found)
    reason = MISSES.get((channel, LSB_FAST, JITTER_PS, 20.0))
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
    assert found["trim"] == str(model.TRIM_TOP)
    assert "CALFAIL channel 2441: sign stuck" in text
    assert abs(float(found["error_percent"])) > 1.0 or float(found["residual_pp_lsb"]) > 2.0


# ---------------------------------------------------------------- gear
def test_gear_waits_for_a_balanced_window():
    channel = 2441
    settings = model.Settings(channel, preset_for(channel, LSB_FAST), settle_cycles=0)
    logic = model.LoopLogic(settings)
    dtc = model.LinearDtc(channel, LSB_FAST)
    sign, shifted = 0, None
    for cycle in range(8000):
        logic.rise(sign)
        if logic.geared and shifted is None:
            shifted = cycle
        _, sign = dtc.edge(logic.code, logic.ratio, logic.trim)
        logic.fall()

    # 10% low moves the gain one way for more than one window
    assert shifted is not None and shifted >= 2 * settings.coarse_cycles
    target = 1e6 / channel / LSB_FAST
    assert abs(model.gain_lsb(logic.gain) / target - 1) < 0.01

    # the gear holds across a channel write and a relock, and a gain load restarts it
    logic.rise(sign, channel_load=True)
    logic.rise(sign, locked=False)
    assert logic.geared
    logic.rise(sign, gain_load=True)
    assert not logic.geared


def test_gear_shifts_on_a_balanced_tally_only():
    settings = model.Settings(2441, 0x9000, settle_cycles=0, offset_enable=False)
    logic = model.LoopLogic(settings)
    for cycle in range(4000):
        logic.rise(cycle % 2)
        logic.fall()
    assert logic.geared

    # a sign that follows the regressor it will meet
    logic = model.LoopLogic(settings)
    for cycle in range(4000):
        logic.rise(int(logic.gain_regressor > 0))
        logic.fall()
    assert not logic.geared


def test_bow_waits_for_the_gain_gear():
    settings = model.Settings(2441, 0x9000, settle_cycles=0, offset_enable=False, bow_shift=13, bow_fine_shift=16)
    logic = model.LoopLogic(settings)
    window = settings.coarse_cycles

    def step(sign):
        seen, toward, part = logic.sign_seen, logic.bow_toward, logic.bow_expected_part
        logic.rise(sign)
        logic.fall()
        return logic.bow_delta, toward * 16 - part if seen else -part, toward, seen

    # a balanced window gears the gain, with the bow held throughout
    cycle = 0
    while not logic.geared and cycle <= window:
        assert step(cycle % 2)[0] == 0
        cycle += 1
    assert logic.geared and not logic.bow_geared

    # one window at the bow's acquisition step, then its fine step
    for cycle in range(2):
        moved, weighted, toward, seen = step(cycle % 2)
        assert moved == weighted >> (13 - model.STEP_SHIFT_MIN)
        assert moved * toward > 0 if seen else moved * toward < 0
    for cycle in range(window):
        step(cycle % 2)
    assert logic.bow_geared
    moved, weighted, toward, seen = step(1)
    assert moved == weighted >> (16 - model.STEP_SHIFT_MIN)

    logic.rise(0, channel_load=True)
    assert logic.geared and logic.bow_geared
    logic.rise(0, gain_load=True)
    assert not logic.geared and not logic.bow_geared


def test_rtl_follows_the_gear(bench, tmp_path):
    settings = model.Settings(2402, preset_for(2402, LSB_FAST), settle_cycles=200, bow_shift=14, bow_fine_shift=16)
    records, logic = model.run_closed_loop(settings, model.LinearDtc(2402, LSB_FAST, jitter_ps=JITTER_PS), 5000)
    assert logic.geared and logic.bow_geared
    found, text = run_vectors(bench, tmp_path, records, settings)
    assert found["failures"] == "0", text
