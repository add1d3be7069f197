import math
from pathlib import Path

import numpy as np

from model import prbs
import pytest

from model.measure import (
    compare_bits,
    crossings,
    energy_pj_per_bit,
    eye_centre,
    eye_height,
    majority,
    peaking_db,
    read_wrdata,
    final_spread,
    settle_time,
    tone_amplitude,
)

CASES = Path(__file__).parent / "cases"


def prbs7(count):
    return np.array(prbs.prbs7(count))


def uneven_time(t_stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * t_stop / np.sum(steps)


# READ_WRDATA

def test_read_single_scale():
    data = read_wrdata(CASES / "wrdata_single.txt", ["i(vvdd)", "v(out)", "step"])
    assert data["time"] == pytest.approx([0, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9])
    assert data["i(vvdd)"] == pytest.approx([-5e-3] * 7)
    assert data["v(out)"] == pytest.approx([0.9] * 7)
    assert data["step"] == pytest.approx([0, 0, 0, 0.5, 1, 1, 1])


def test_read_pairs_matches_single_scale():
    single = read_wrdata(CASES / "wrdata_single.txt", ["v(step)", "vvdd#branch"])
    pairs = read_wrdata(CASES / "wrdata_pairs.txt", ["v(step)", "vvdd#branch"])
    for name in ("time", "v(step)", "vvdd#branch"):
        assert np.array_equal(single[name], pairs[name])


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


GOOD_HEADER = " time  v(a)  v(b)\n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" 0 1 2\n 1 1 2\n 2 1 2\n", "no vector names"),
        (GOOD_HEADER + " 0 1 2\n", "data rows"),
        (GOOD_HEADER + " 0 1 2\n 1 1\n", "fields"),
        (GOOD_HEADER + " 0 1 2\n 1 1 x\n", "non-numeric"),
        (GOOD_HEADER + " 0 1 2\n 1 nan 2\n", "NaN"),
        (" time v(a) time v(b)\n 0 1 0 2\n 1 1 2 2\n", "different time axis"),
    ],
)
def test_read_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_read_missing_column_fails():
    with pytest.raises(ValueError, match="no vector 'v\\(absent\\)'"):
        read_wrdata(CASES / "wrdata_single.txt", ["v(out)", "v(absent)"])


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# COMPARE_BITS

@pytest.mark.parametrize("lag", [1, 6])
def test_compare_finds_lag_and_errors(lag):
    sent = prbs7(254)
    received = np.concatenate((np.ones(lag, dtype=int), sent.copy()))
    received[lag + 40] ^= 1
    received[lag + 200] ^= 1
    errors, compared, shift = compare_bits(sent, received, max_shift=10)
    assert (errors, compared, shift) == (2, 254, lag)


def test_compare_counts_every_overlapping_bit():
    sent = prbs7(300)
    received = np.concatenate(([0, 1, 1], sent[:200]))
    assert compare_bits(sent, received, max_shift=8) == (0, 200, 3)


def test_compare_prefers_smallest_shift_on_a_tie():
    sent = prbs7(400)
    received = np.concatenate(([1, 0, 1], sent[:300]))
    assert compare_bits(sent, received, max_shift=140) == (0, 300, 3)


def test_compare_inverted_stream_is_not_clean():
    sent = prbs7(254)
    errors, compared, _ = compare_bits(sent, 1 - sent, max_shift=4)
    assert errors > 0.3 * compared


@pytest.mark.parametrize(
    "sent, received, max_shift",
    [
        (prbs7(100), prbs7(100), 80),
        ([], prbs7(100), 0),
        (prbs7(100), np.where(prbs7(100) == 1, 2, 0), 0),
        (prbs7(100), np.append(prbs7(99), np.nan), 0),
        (prbs7(100), prbs7(100), -1),
    ],
)
def test_compare_bad_input_fails(sent, received, max_shift):
    with pytest.raises(ValueError):
        compare_bits(sent, received, max_shift)


# CROSSINGS

def triangle(t, period=2e-9):
    """0 V up to 1 V over the first half of each period and back down over the second."""
    phase = (t % period) / period
    return np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


@pytest.mark.parametrize("level", [0.3, 0.6])
def test_crossings_land_on_the_edges_of_a_triangle(level):
    t = uneven_time(10e-9, 4000)
    starts = np.arange(5) * 2e-9
    assert crossings(t, triangle(t), level) == pytest.approx(starts + level * 1e-9, abs=1e-15)
    assert crossings(t, triangle(t), level, rising=False) == pytest.approx(starts + 2e-9 - level * 1e-9, abs=1e-15)


def test_crossings_without_an_edge_are_empty():
    t = uneven_time(10e-9, 100)
    assert crossings(t, np.full_like(t, 0.2), 0.5).size == 0
    assert crossings(t, np.full_like(t, 0.8), 0.5, rising=False).size == 0


@pytest.mark.parametrize(
    "t, v",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
        ([0.0, 1.0, 2.0], ["low", "high", "low"]),
        ([0.0], [0.0]),
    ],
)
def test_crossings_bad_input_fails(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


# MAJORITY

def test_majority_needs_more_than_half():
    assert majority(2, 3)
    assert not majority(1, 3)
    assert not majority(2, 4)


@pytest.mark.parametrize("ones, count", [(4, 3), (-1, 3), (0, 0)])
def test_majority_refuses_impossible_counts(ones, count):
    with pytest.raises(ValueError):
        majority(ones, count)


# EYE_HEIGHT

def test_eye_removes_h1_with_previous_bit_sign():
    bits = prbs7(127)
    symbols = 2 * bits - 1
    samples = 0.3 * symbols + 0.1 * np.roll(symbols, 1)
    assert eye_height(samples, bits, 0.1) == pytest.approx(0.6)
    assert eye_height(samples, bits, -0.1) == pytest.approx(0.2)
    assert eye_height(samples, bits, 0.0) == pytest.approx(0.4)


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_takes_lowest_one_and_highest_zero(reverse):
    bits = np.array([1, 0, 1, 0, 1, 0, 1])
    samples = np.array([0.5, -0.3, 0.2, -0.1, 0.4, -0.6, 0.45])
    if reverse:
        bits, samples = bits[::-1], samples[::-1]
    assert eye_height(samples, bits, 0.0) == pytest.approx(0.3)


def test_eye_skips_first_sample_without_history():
    bits = np.array([1, 1, 0, 1, 0])
    samples = np.array([-5.0, 0.3, -0.3, 0.3, -0.3])
    assert eye_height(samples, bits, 0.0) == pytest.approx(0.6)


def test_eye_closed_is_negative():
    bits = np.array([0, 1, 0, 1, 0])
    samples = np.array([0.0, -0.05, 0.02, 0.1, -0.1])
    assert eye_height(samples, bits, 0.0) == pytest.approx(-0.07)


@pytest.mark.parametrize(
    "samples, bits, h1",
    [
        ([0.1, -0.1, 0.1], [1, 0], 0.0),
        ([0.1, -0.1, 0.1], [1, 2, 1], 0.0),
        ([0.1, np.nan, 0.1], [1, 0, 1], 0.0),
        ([0.1, 0.2, 0.1], [1, 1, 1], 0.0),
        ([0.1, -0.1, 0.1], [1, 0, 1], float("nan")),
        ([], [], 0.0),
    ],
)
def test_eye_bad_input_fails(samples, bits, h1):
    with pytest.raises(ValueError):
        eye_height(samples, bits, h1)


# EYE_CENTRE

@pytest.mark.parametrize("shift", [0.04, -0.04])
def test_eye_centre_follows_a_shift_with_its_sign(shift):
    bits = prbs7(127)
    symbols = 2 * bits - 1
    samples = 0.3 * symbols + 0.1 * np.roll(symbols, 1) + shift
    assert eye_centre(samples, bits, 0.1) == pytest.approx(shift)
    assert eye_height(samples, bits, 0.1) == pytest.approx(0.6)


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_centre_between_lowest_one_and_highest_zero(reverse):
    bits = np.array([1, 0, 1, 0, 1, 0, 1])
    samples = np.array([0.5, -0.3, 0.2, -0.1, 0.4, -0.6, 0.45])
    if reverse:
        bits, samples = bits[::-1], samples[::-1]
    assert eye_centre(samples, bits, 0.0) == pytest.approx(0.05)


def test_eye_centre_of_swapped_labels_is_not_the_centre():
    bits = np.array([1, 0, 1, 0, 1, 0, 1])
    samples = np.array([0.5, -0.3, 0.2, -0.1, 0.4, -0.6, 0.45])
    assert eye_centre(samples, 1 - bits, 0.0) != pytest.approx(0.05)


@pytest.mark.parametrize("samples, bits", [([0.1, -0.1, 0.1], [1, 0]), ([0.1, np.nan, 0.1], [1, 0, 1]), ([], [])])
def test_eye_centre_bad_input_fails(samples, bits):
    with pytest.raises(ValueError):
        eye_centre(samples, bits, 0.0)


# SETTLE_TIME

@pytest.mark.parametrize("final", [1.2, -0.5])
def test_settle_exponential(final):
    tau = 0.4e-6
    t_release = 1e-6
    t = uneven_time(9e-6, 4000)
    v = np.where(t < t_release, 0.0, final * (1 - np.exp(-(t - t_release) / tau)))
    assert settle_time(t, v, t_release) == pytest.approx(tau * math.log(20), rel=2e-3)


def test_settle_counts_last_excursion():
    t = np.array([0, 1, 2, 2.2, 2.5, 3, 8]) * 1e-6
    v = np.array([0, 0.99, 0.99, 1.2, 0.99, 1, 1])
    assert settle_time(t, v, 0.0) == pytest.approx((2.2 + 0.3 * 0.15 / 0.19) * 1e-6)


def test_settle_inside_band_at_release_is_zero():
    t = np.linspace(0, 8e-6, 81)
    v = 1 + 0.01 * np.cos(t / 1e-6)
    assert settle_time(t, v, 1e-6) == 0.0


def test_settle_never_inside_is_infinite():
    t = np.linspace(0, 8e-6, 801)
    v = 1 + 0.5 * np.sign(np.sin(2 * np.pi * t / 0.2e-6) + 1e-9)
    assert settle_time(t, v, 0.0) == math.inf


@pytest.mark.parametrize(
    "t_stop, t_release, offset",
    [
        (6.5e-6, 1e-6, 1.0),
        (8e-6, -1e-6, 1.0),
        (8e-6, 1e-6, 0.0),
    ],
)
def test_settle_bad_record_fails(t_stop, t_release, offset):
    t = np.linspace(0, t_stop, 200)
    v = offset * np.ones_like(t)
    with pytest.raises(ValueError):
        settle_time(t, v, t_release)


def test_settle_nan_fails():
    t = np.linspace(0, 8e-6, 200)
    v = np.ones_like(t)
    v[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        settle_time(t, v, 0.0)


# TONE_AMPLITUDE AND PEAKING_DB

F_HI = 825e6
F_LO = 82.5e6


def two_tones(high, low):
    t = uneven_time(100e-9, 20000)
    v = 0.9 + high * np.sin(2 * np.pi * F_HI * t + 0.3) + low * np.sin(2 * np.pi * F_LO * t + 1.1)
    return t, v


def test_tone_amplitudes():
    t, v = two_tones(0.123, 0.031)
    assert tone_amplitude(t, v, F_HI, 20e-9, 95e-9) == pytest.approx(0.123, rel=1e-3)
    assert tone_amplitude(t, v, F_LO, 20e-9, 95e-9) == pytest.approx(0.031, rel=1e-3)


@pytest.mark.parametrize("high, low, expected", [(0.2, 0.05, 12.0412), (0.05, 0.2, -12.0412)])
def test_peaking_ratio_and_sign(high, low, expected):
    t, v = two_tones(high, low)
    assert peaking_db(t, v, F_HI, F_LO, 20e-9, 100e-9) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize(
    "f, t_start, t_stop",
    [
        (F_HI, 20e-9, 120e-9),
        (F_HI, -1e-9, 50e-9),
        (F_LO, 20e-9, 30e-9),
        (0.0, 20e-9, 90e-9),
        (F_HI, 50e-9, 20e-9),
    ],
)
def test_tone_bad_window_fails(f, t_start, t_stop):
    t, v = two_tones(0.1, 0.1)
    with pytest.raises(ValueError):
        tone_amplitude(t, v, f, t_start, t_stop)


def test_tone_unsorted_time_fails():
    t, v = two_tones(0.1, 0.1)
    t[[10, 11]] = t[[11, 10]]
    with pytest.raises(ValueError, match="increase"):
        tone_amplitude(t, v, F_HI, 20e-9, 90e-9)


def test_peaking_missing_tone_fails():
    t = np.linspace(0, 100e-9, 2001)
    with pytest.raises(ValueError, match="zero amplitude"):
        peaking_db(t, np.zeros_like(t), F_HI, F_LO, 0, 100e-9)


@pytest.mark.parametrize("f_hi, f_lo", [(F_HI, 50e6), (F_LO, F_HI), (F_HI, F_HI)])
def test_peaking_needs_whole_multiple(f_hi, f_lo):
    t, v = two_tones(0.1, 0.1)
    with pytest.raises(ValueError, match="whole multiple"):
        peaking_db(t, v, f_hi, f_lo, 20e-9, 100e-9)


# ENERGY_PJ_PER_BIT

def test_energy_time_average_on_uneven_steps():
    t = uneven_time(10e-9, 3000)
    steady = np.full_like(t, -10e-3)
    pulsed = np.where((t % 2e-9) < 1e-9, -20e-3, 0.0)
    supplies = {"vdd": (1.8, steady, 1.0), "vdd_det": (1.8, pulsed, 0.5)}
    expected = (18e-3 + 0.5 * 18e-3) / 1.65e9 * 1e12
    assert energy_pj_per_bit(t, supplies, 0, 10e-9) == pytest.approx(expected, rel=1e-2)


def test_energy_uses_window_only():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 4e-9, -1.0, -10e-3)
    energy = energy_pj_per_bit(t, {"vdd": (1.8, current, 1.0)}, 5e-9, 10e-9)
    assert energy == pytest.approx(18e-3 / 1.65e9 * 1e12)


def test_energy_wrong_current_sign_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="sign"):
        energy_pj_per_bit(t, {"vdd": (1.8, np.full_like(t, 10e-3), 1.0)}, 0, 10e-9)


@pytest.mark.parametrize(
    "supplies",
    [
        {},
        {"vdd": (1.8, np.full(101, -1e-3))},
        {"vdd": (1.8, np.full(100, -1e-3), 1.0)},
        {"vdd": (1.8, np.full(101, -1e-3), -1.0)},
        {"vdd": (float("nan"), np.full(101, -1e-3), 1.0)},
    ],
)
def test_energy_bad_supplies_fail(supplies):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, supplies, 0, 10e-9)


# FINAL_SPREAD

def test_final_spread_of_a_settled_tail():
    t = np.linspace(0, 4e-6, 4001)
    v = 1.0 + 0.02 * np.exp(-t / 0.2e-6)
    final, spread = final_spread(t, v)
    assert final == pytest.approx(1.0, abs=1e-5)
    assert spread == pytest.approx(0.02 * np.exp(-3e-6 / 0.2e-6), abs=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_final_spread_takes_the_largest_departure_either_side(sign):
    t = np.linspace(0, 2e-6, 2001)
    v = np.full_like(t, 0.5)
    v[(t > 1.2e-6) & (t < 1.3e-6)] += sign * 0.05
    final, spread = final_spread(t, v)
    assert spread == pytest.approx(0.05 * 0.9 / abs(final), rel=0.02)
    assert final == pytest.approx(0.5 + sign * 0.05 * 0.1, rel=0.01)


def test_final_spread_short_record_fails():
    t = np.linspace(0, 0.5e-6, 11)
    with pytest.raises(ValueError):
        final_spread(t, np.ones_like(t))
