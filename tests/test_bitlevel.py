from pathlib import Path

import numpy as np
import pytest

from model import prbs
import pulses
from model.bitlevel import (LATENCY_WORDS, LaneModel, read_pulse, search_codes, seed_from_name, trim_residuals,
                            vote_allowance, word_position)

UI = 1 / 1.65e9
STEP = UI / 32
T_MAIN = 6 * UI
LSB = 2.5e-3
ZERO = {"ep": 0.0, "en": 0.0, "op": 0.0, "on": 0.0}
CASES = Path(__file__).resolve().parent / "cases"
SEVEN_ONES_RUN = 120  # first bit of the run of seven ones in prbs.prbs7(127)


def synthetic_pulse(levels):
    return pulses.synthetic_pulse(levels, T_MAIN, 30 * UI, STEP)


def model(levels, offsets=ZERO, noise=0.0, seed="bitlevel-test", lsb=LSB):
    t, pulse = synthetic_pulse(levels)
    return LaneModel(t, pulse, T_MAIN, UI, lsb, offsets, noise, seed)


def dfe_codes(h1, trims=None):
    trims = trims or {"ep": 0, "en": 0, "op": 0, "on": 0}
    return {"ep": trims["ep"] + h1, "en": trims["en"] - h1, "op": trims["op"] + h1, "on": trims["on"] - h1}


def line_word(bits):
    """Word that holds 16 line bits, oldest first."""
    return sum(int(bit) << word_position(index) for index, bit in enumerate(bits))


def run(lane, words, **inputs):
    settings = {"cal": 0, "force_en": 0, "force_val": 0, "preset": 0, "clock_on": 1}
    settings.update(inputs)
    codes = settings.pop("codes")
    return [lane.step(codes, **settings) for _ in range(words)]


# WORD ORDER

def test_word_position_interleaves_phases():
    assert [word_position(index) for index in range(16)] == [0, 8, 1, 9, 2, 10, 3, 11, 4, 12, 5, 13, 6, 14, 7, 15]


# DECISIONS

def test_known_cursors_give_prbs7_after_two_words():
    # h1 close to the main cursor, so a slip of h1's sign or of the DFE select closes the eye
    lane = model({0: 0.1, 1: 0.08, 2: 0.01})
    words = run(lane, 20, codes=dfe_codes(32))
    bits = prbs.prbs7(16 * 18)
    expected = [0] * LATENCY_WORDS + [line_word(bits[16 * k:16 * k + 16]) for k in range(18)]
    # The first select is 0 while the line's last bit was a one, so only the very first bit errs
    assert words[LATENCY_WORDS] ^ expected[LATENCY_WORDS] == 1
    assert words[LATENCY_WORDS + 1:] == expected[LATENCY_WORDS + 1:]
    assert words[:LATENCY_WORDS] == [0, 0]


def test_wrong_h1_sign_errs():
    lane = model({0: 0.1, 1: 0.08, 2: 0.01})
    words = run(lane, 20, codes=dfe_codes(-32))[LATENCY_WORDS:]
    bits = prbs.prbs7(16 * 18)
    expected = [line_word(bits[16 * k:16 * k + 16]) for k in range(18)]
    assert sum(bin(got ^ want).count("1") for got, want in zip(words, expected)) > 20


def test_forced_select_ignores_dfe():
    # Slicer a alone at +h1 misses every one that follows a zero
    lane = model({0: 0.1, 1: 0.08})
    words = run(lane, 10, codes=dfe_codes(32), force_en=3, force_val=3)[LATENCY_WORDS:]
    bits = np.array(prbs.prbs7(16 * 8))
    previous = np.roll(bits, 1)
    previous[0] = 0
    expected = bits & previous
    assert words == [line_word(expected[16 * k:16 * k + 16]) for k in range(8)]


def test_force_holds_one_phase_only():
    # Even bits forced onto slicer a (+80 mV), odd bits on the DFE select from the even decision
    lane = model({0: 0.1, 1: 0.08})
    words = run(lane, 10, codes=dfe_codes(32), force_en=1, force_val=1)[LATENCY_WORDS:]
    bits = prbs.prbs7(16 * 8)
    decisions = []
    for n, bit in enumerate(bits):
        previous_bit = bits[n - 1] if n else 0
        select = 1 if n % 2 == 0 else decisions[-1]
        decisions.append(bit & previous_bit if select else bit | previous_bit)
    assert words == [line_word(decisions[16 * k:16 * k + 16]) for k in range(8)]


@pytest.mark.parametrize("force_val, low, high", [(3, "ep", "op"), (0, "en", "on"), (1, "ep", "on"), (2, "en", "op")])
def test_offsets_reach_their_own_slicer(force_val, low, high):
    offsets = {"ep": 11e-3, "en": -6e-3, "op": 4e-3, "on": -16e-3}
    # Largest code whose cal threshold (code - 1/2) * LSB each offset still exceeds:
    # 11 > 8.75, -6 > -6.25, 4 > 3.75, -16 > -16.25 mV
    below = {"ep": 4, "en": -2, "op": 2, "on": -6}
    lane = model({0: 0.1, 1: 0.02}, offsets=offsets)
    # The slicers not observed sit at the far end of the range, so they would give the other answer
    for shift, byte, unused in [(0, 0xFF, 127), (1, 0x00, -128)]:
        codes = {name: below[name] + shift if name in (low, high) else unused for name in below}
        words = run(lane, 3, codes=codes, cal=1, force_en=3, force_val=force_val)
        assert words[-1] & 0xFF == byte, (shift, low)
        assert words[-1] >> 8 == byte, (shift, high)


def test_offset_sign_moves_the_threshold():
    lane = model({0: 0.1, 1: 0.02}, offsets={"ep": -11e-3, "en": 0.0, "op": 0.0, "on": 0.0})
    codes = {"ep": -3, "en": 0, "op": 0, "on": 0}
    assert run(lane, 3, codes=codes, cal=1, force_en=3, force_val=3)[-1] & 0xFF == 0x00
    codes["ep"] = -4
    assert run(lane, 3, codes=codes, cal=1, force_en=3, force_val=3)[-1] & 0xFF == 0xFF


def test_cal_lowers_the_threshold_by_half_a_step():
    # Offsets of -0.4, -0.6, +0.4 and +0.6 steps against code 0 and 1, with no signal and no noise
    lsb = 3.2e-3
    offsets = {"ep": -0.4 * lsb, "en": -0.6 * lsb, "op": 0.4 * lsb, "on": 0.6 * lsb}
    lane = model({0: 0.1, 1: 0.02}, offsets=offsets, lsb=lsb)
    zero = {"ep": 0, "en": 0, "op": 0, "on": 0}
    one = {"ep": 1, "en": 1, "op": 1, "on": 1}

    def decided(codes, cal, force_val):
        word = run(lane, 3, codes=codes, cal=cal, clock_on=0, force_en=3, force_val=force_val)[-1]
        return word & 0xFF, word >> 8

    # In cal the threshold of code 0 is -0.5 steps and of code 1 +0.5 steps
    assert decided(zero, 1, 3) == (0xFF, 0xFF)
    assert decided(zero, 1, 0) == (0x00, 0xFF)
    assert decided(one, 1, 3) == (0x00, 0x00)
    assert decided(one, 1, 0) == (0x00, 0xFF)
    # Out of cal code 0 sits at 0
    assert decided(zero, 0, 3) == (0x00, 0xFF)
    assert decided(zero, 0, 0) == (0x00, 0xFF)


def search_in_cal(lane):
    """The logic's trim search on slicers ep and op: eight steps from code 0, 16 words each, ones above 64."""
    trial = {"ep": 0, "op": 0}
    for bit in range(7, -1, -1):
        codes = {"ep": trial["ep"], "en": 0, "op": trial["op"], "on": 0}
        words = run(lane, 16 + LATENCY_WORDS, codes=codes, cal=1, force_en=3, force_val=3)[LATENCY_WORDS:]
        ones = {"ep": sum(bin(word & 0xFF).count("1") for word in words),
                "op": sum(bin(word >> 8).count("1") for word in words)}
        for name in trial:
            if ones[name] <= 64:
                trial[name] -= 1 << bit
            if bit:
                trial[name] += 1 << (bit - 1)
    return trial


@pytest.mark.parametrize("steps", [-127.4, -40.3, -5.75, -0.45, 0.3, 0.55, 9.9, 33.25, 126.4])
def test_search_in_cal_ends_within_half_a_step(steps):
    lsb = 3.2e-3
    lane = model({0: 0.1, 1: 0.02}, offsets=dict(ZERO, ep=steps * lsb, op=-steps * lsb), lsb=lsb)
    trims = search_in_cal(lane)
    assert trims == {"ep": round(steps), "op": -round(steps)}


@pytest.mark.parametrize("steps, ep, op", [(130.0, 127, -128), (-140.0, -128, 127)])
def test_search_in_cal_rails_beyond_the_reach(steps, ep, op):
    lsb = 3.2e-3
    lane = model({0: 0.1, 1: 0.02}, offsets=dict(ZERO, ep=steps * lsb, op=-steps * lsb), lsb=lsb)
    assert search_in_cal(lane) == {"ep": ep, "op": op}


def test_codes_take_effect_two_words_later():
    lane = model({0: 0.1, 1: 0.02})
    ones = {"ep": -1, "en": -1, "op": -1, "on": -1}
    zeros = {"ep": 1, "en": 1, "op": 1, "on": 1}
    words = run(lane, 5, codes=ones, cal=1) + run(lane, 4, codes=zeros, cal=1)
    assert words == [0, 0, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0, 0]


def test_clock_absent_leaves_noise_only():
    lane = model({0: 0.1, 1: 0.02})
    high = {"ep": 1, "en": 1, "op": 1, "on": 1}
    low = {"ep": -1, "en": -1, "op": -1, "on": -1}
    assert run(lane, 6, codes=high, clock_on=0)[LATENCY_WORDS:] == [0] * 4
    assert run(lane, 6, codes=low, clock_on=0)[LATENCY_WORDS:] == [0xFFFF] * 4
    assert run(lane, 6, codes=high, clock_on=0, preset=1)[LATENCY_WORDS:] == [0] * 4


def test_noise_rms_sets_the_ones_fraction():
    # 3 mV offset against 3 mV rms gives Phi(1) = 0.841 ones; half or twice the noise gives 0.977 or 0.691
    lane = model({0: 0.1, 1: 0.02}, offsets={"ep": 3e-3, "en": 0.0, "op": 0.0, "on": 0.0}, noise=3e-3)
    words = run(lane, 502, codes={"ep": 0, "en": 0, "op": 0, "on": 0}, clock_on=0, force_en=3, force_val=3)[LATENCY_WORDS:]
    low_ones = sum(bin(word & 0xFF).count("1") for word in words) / (8 * len(words))
    high_ones = sum(bin(word >> 8).count("1") for word in words) / (8 * len(words))
    assert low_ones == pytest.approx(0.841, abs=0.02)
    assert high_ones == pytest.approx(0.5, abs=0.03)


def test_named_seed_repeats():
    first = run(model({0: 0.1, 1: 0.02}, noise=3e-3, seed="one"), 40, codes=dfe_codes(8))
    again = run(model({0: 0.1, 1: 0.02}, noise=3e-3, seed="one"), 40, codes=dfe_codes(8), cal=0)
    assert first == again
    assert seed_from_name("one") == seed_from_name("one") != seed_from_name("two")
    one = run(model({0: 0.1, 1: 0.02}, noise=3e-3, seed="one"), 40, codes=dfe_codes(0), cal=1)
    two = run(model({0: 0.1, 1: 0.02}, noise=3e-3, seed="two"), 40, codes=dfe_codes(0), cal=1)
    assert one != two


# NOISELESS WINDOW

def test_window_of_a_known_pulse():
    # |h * LSB - h1| < p0: (-69, 131) mV is codes -27 to 52
    lane = model({0: 0.1, 1: 0.031})
    trims = {"ep": 0, "en": 0, "op": 0, "on": 0}
    assert lane.error_free_codes(trims, range(-60, 61)) == list(range(-27, 53))


def test_window_shrinks_by_a_trim_and_returns_with_its_offset():
    trims = {"ep": 2, "en": 2, "op": 2, "on": 2}
    lane = model({0: 0.1, 1: 0.031})
    assert lane.error_free_codes(trims, range(-60, 61)) == list(range(-25, 51))
    lane = model({0: 0.1, 1: 0.031}, offsets={"ep": 5e-3, "en": 5e-3, "op": 5e-3, "on": 5e-3})
    assert lane.error_free_codes(trims, range(-60, 61)) == list(range(-27, 53))


def test_window_skips_codes_out_of_range():
    lane = model({0: 0.1, 1: 0.031}, offsets=dict(ZERO, ep=0.25))
    trims = {"ep": 100, "en": 0, "op": 0, "on": 0}
    assert max(lane.error_free_codes(trims, range(-60, 61))) == 27


def test_seven_ones_pulse_errs_only_after_the_run():
    t, pulse = read_pulse(CASES / "pulse_seven_ones.txt")
    lane = LaneModel(t, pulse, 10 * UI, UI, LSB, ZERO, 0.0, "seven-ones")
    trims = {"ep": 0, "en": 0, "op": 0, "on": 0}
    window = lane.error_free_codes(trims, range(-60, 61))
    assert window == list(range(window[0], window[-1] + 1))
    for h1 in range(window[0] - 6, window[0]):
        assert {index % 127 for index in lane.decision_errors(trims, h1)} == {(SEVEN_ONES_RUN + 7) % 127}
    for h1 in range(window[-1] + 1, window[-1] + 7):
        assert {index % 127 for index in lane.decision_errors(trims, h1)} == {(SEVEN_ONES_RUN + 8) % 127}


# TRIM JUDGEMENT

def test_vote_allowance_of_a_known_vote():
    # 3 sigma of 128 decisions under 3 mV rms: 3 * 3 mV * sqrt(pi / 256) = 0.997 mV
    assert vote_allowance(3e-3, 128) == pytest.approx(0.997e-3, rel=0.005)
    assert vote_allowance(3e-3, 512) == pytest.approx(0.4985e-3, rel=0.005)
    assert vote_allowance(0.5e-3, 128, sigmas=1.0) == pytest.approx(0.0554e-3, rel=0.01)
    assert vote_allowance(0.0, 128) == 0.0


@pytest.mark.parametrize("noise, decisions, sigmas", [(-1e-3, 128, 3.0), (float("nan"), 128, 3.0), (3e-3, 0, 3.0),
                                                      (3e-3, 12.5, 3.0), (3e-3, True, 3.0), (3e-3, 128, 0.0)])
def test_vote_allowance_garbled(noise, decisions, sigmas):
    with pytest.raises(ValueError):
        vote_allowance(noise, decisions, sigmas)


def test_trim_residuals_are_threshold_less_offset():
    trims = {"ep": 11, "en": -10, "op": 5, "on": -21}
    offsets = {"ep": 34.4e-3, "en": -32.8e-3, "op": 16.8e-3, "on": -66.4e-3}
    residuals = trim_residuals(trims, offsets, 3.2e-3)
    expected = {"ep": 0.8e-3, "en": 0.8e-3, "op": -0.8e-3, "on": -0.8e-3}
    assert residuals == pytest.approx(expected, abs=1e-9)


def test_trim_residuals_garbled():
    trims = {"ep": 0, "en": 0, "op": 0, "on": 0}
    with pytest.raises(ValueError):
        trim_residuals(dict(trims, ep=128), ZERO, 3.2e-3)
    with pytest.raises(ValueError):
        trim_residuals({"ep": 0, "en": 0, "op": 0}, ZERO, 3.2e-3)
    with pytest.raises(ValueError):
        trim_residuals(trims, dict(ZERO, on=None), 3.2e-3)
    with pytest.raises(ValueError):
        trim_residuals(trims, ZERO, 0.0)


# TRIM SEARCH

def slicer(offsets, scale=1.0):
    """Judge of ideal slicers: mostly ones while the threshold lies below the offset."""
    calls = []

    def judge(values):
        calls.append(dict(values))
        return {key: value * scale < offsets[key] for key, value in values.items()}
    judge.calls = calls
    return judge


def test_search_finds_the_sequencer_code_of_known_offsets():
    judge = slicer({"even": 12.3e-3, "odd": -7.6e-3}, LSB)
    codes = search_codes(judge, ("even", "odd"))
    assert codes == {"even": 4, "odd": -4}
    assert len(judge.calls) == 8
    assert judge.calls[0] == {"even": 0, "odd": 0}
    assert judge.calls[1] == {"even": 64, "odd": -64}


def test_search_reaches_both_rails():
    codes = search_codes(slicer({"even": -0.4, "odd": 0.4}, LSB), ("even", "odd"))
    assert codes == {"even": -128, "odd": 127}


def test_search_code_lies_one_step_below_the_offset():
    for offset in np.linspace(-0.311, 0.309, 41):
        code = search_codes(slicer({"x": offset}, LSB), ("x",))["x"]
        assert code * LSB < offset <= (code + 1) * LSB


# INPUT FILES AND CHECKS

@pytest.mark.parametrize("name", ["pulse_4db.txt", "pulse_16db.txt", "pulse_seven_ones.txt", "pulse_large_h1.txt"])
def test_pulse_files_name_their_generator(name):
    path = CASES / name
    assert path.read_text().splitlines()[0].startswith("# Written by tests/cases/make_pulses.py")
    t, pulse = read_pulse(path)
    assert len(t) == len(pulse) > 1000
    assert 0.1 < pulse.max() < 0.3


def test_read_pulse_garbled(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_pulse(tmp_path / "absent.txt")
    cases = {
        "letters.txt": "# pulse\n0 0\n1e-12 x\n2e-12 0\n",
        "three.txt": "0 0\n1e-12 0 1\n2e-12 0\n",
        "backwards.txt": "2e-12 0\n1e-12 0\n0 0\n",
        "short.txt": "# pulse\n0 0\n",
        "nan.txt": "0 0\n1e-12 nan\n2e-12 0\n",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            read_pulse(tmp_path / name)


def test_garbled_inputs_raise():
    t, pulse = synthetic_pulse({0: 0.1, 1: 0.02})
    with pytest.raises(ValueError):
        LaneModel(t, pulse[:-1], T_MAIN, UI, LSB, ZERO, 0.0, "x")
    with pytest.raises(ValueError, match="main cursor"):
        LaneModel(t, pulse, t[-1], UI, LSB, ZERO, 0.0, "x")
    with pytest.raises(ValueError):
        LaneModel(t, pulse, T_MAIN, UI, 0.0, ZERO, 0.0, "x")
    with pytest.raises(ValueError):
        LaneModel(t, pulse, T_MAIN, UI, LSB, ZERO, -1e-3, "x")
    with pytest.raises(ValueError):
        LaneModel(t, pulse, T_MAIN, UI, LSB, {"ep": 0.0, "en": 0.0, "op": 0.0}, 0.0, "x")
    with pytest.raises(ValueError):
        LaneModel(t, pulse, T_MAIN, UI, LSB, dict(ZERO, on=float("nan")), 0.0, "x")
    with pytest.raises(ValueError, match="seed"):
        LaneModel(t, pulse, T_MAIN, UI, LSB, ZERO, 0.0, "")

    lane = LaneModel(t, pulse, T_MAIN, UI, LSB, ZERO, 0.0, "x")
    good = {"ep": 0, "en": 0, "op": 0, "on": 0}
    for codes in (dict(good, ep=128), dict(good, on=-129), dict(good, op=1.5), {"ep": 0, "en": 0, "op": 0},
                  dict(good, extra=0), dict(good, en=True)):
        with pytest.raises(ValueError):
            lane.step(codes, 0, 0, 0)
    for cal, force_en, force_val, clock_on in ((2, 0, 0, 1), (0, 4, 0, 1), (0, 0, -1, 1), (0, 0, 0, 2), (0, 1.0, 0, 1)):
        with pytest.raises(ValueError):
            lane.step(good, cal, force_en, force_val, clock_on=clock_on)
