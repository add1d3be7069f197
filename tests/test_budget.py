import math

import numpy as np
import pytest

from model import prbs
from model import budget, pda
from pulses import POSTCURSOR_STEEP, PRECURSOR_STEEP, synthetic_pulse

UI = 1 / 1.65e9
T_MAIN = 5 * UI
PRBS7 = np.array(prbs.prbs7(127))




# Flat top over +-0.375 UI and a main cursor alone
FLAT = {-0.625: 0.0, -0.375: 0.3, 0: 0.3, 0.375: 0.3, 0.625: 0.0, 1: 0.0}


# NOISE INTEGRATION

def test_white_noise_to_5ghz():
    freqs = np.geomspace(1e6, 5e9, 186)
    rms = budget.integrated_noise(freqs, np.full(freqs.size, 10e-9), 5e9)
    assert rms == pytest.approx(10e-9 * math.sqrt(5e9 - 1e6), rel=1e-9)


def test_noise_scales_with_density_not_its_square():
    freqs = np.geomspace(1e6, 5e9, 186)
    single = budget.integrated_noise(freqs, np.full(freqs.size, 10e-9), 5e9)
    double = budget.integrated_noise(freqs, np.full(freqs.size, 20e-9), 5e9)
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_one_pole_noise():
    freqs = np.geomspace(1e6, 10e9, 201)
    pole = 1e9
    density = 30e-9 / np.sqrt(1 + (freqs / pole) ** 2)
    expected = 30e-9 * math.sqrt(pole * (math.atan(5e9 / pole) - math.atan(1e6 / pole)))
    assert budget.integrated_noise(freqs, density, 5e9) == pytest.approx(expected, rel=2e-3)


def test_noise_stops_at_5ghz_inside_a_longer_table():
    freqs = np.geomspace(1e6, 20e9, 300)
    rms = budget.integrated_noise(freqs, np.full(freqs.size, 10e-9), 5e9)
    assert rms == pytest.approx(10e-9 * math.sqrt(5e9 - 1e6), rel=1e-9)


@pytest.mark.parametrize("case", ["short", "nan", "negative", "decreasing", "length", "zero_frequency"])
def test_garbled_noise_table_fails(case):
    freqs = np.geomspace(1e6, 5e9, 186)
    density = np.full(freqs.size, 10e-9)
    if case == "short":
        freqs = freqs[:-5]
        density = density[:-5]
    elif case == "nan":
        density[3] = np.nan
    elif case == "negative":
        density[3] = -1e-9
    elif case == "decreasing":
        freqs = freqs[::-1]
    elif case == "length":
        density = density[:-1]
    else:
        freqs = np.concatenate(([0.0], freqs[1:]))
    with pytest.raises(ValueError):
        budget.integrated_noise(freqs, density, 5e9)


def test_q_for_1e12():
    assert budget.Q_BER == pytest.approx(7.034, abs=1e-3)


# STATISTICAL EYE

def test_noise_costs_exactly_2_q_sigma():
    samples = np.array([[0.3, -0.3, 0.25, -0.28, 0.3]])
    bits = np.array([1, 0, 1, 0, 1])
    eye = budget.statistical_eye(samples, np.zeros_like(samples), bits, 0.0, noise_rms=1e-3)[0]
    assert eye == pytest.approx(0.25 - (-0.28) - 2 * budget.Q_BER * 1e-3, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_takes_the_worst_sample_in_either_order(order):
    samples = np.array([0.3, 0.2, 0.25, -0.1, -0.3, -0.2])[::order]
    bits = np.array([1, 1, 1, 0, 0, 0])[::order]
    eye = budget.statistical_eye(samples[None, :], np.zeros((1, 6)), bits, 0.0)[0]
    assert eye == pytest.approx(0.2 - (-0.1), abs=1e-12)


def test_jitter_acts_through_each_slope():
    samples = np.array([[0.3, -0.3, 0.3, -0.3]])
    slopes = np.array([[1e9, 0.0, -2e9, 0.0]])  # V/s
    bits = np.array([1, 0, 1, 0])
    eye = budget.statistical_eye(samples, slopes, bits, 0.0, noise_rms=1e-3, jitter_rms=2e-12)[0]
    worst_one = 0.3 - budget.Q_BER * math.hypot(1e-3, 2e9 * 2e-12)
    assert eye == pytest.approx(worst_one - (-0.3 + budget.Q_BER * 1e-3), abs=1e-12)


def test_h1_comes_off_by_the_previous_bit():
    # the pattern repeats, so the first bit follows the last
    samples = np.array([[0.4, -0.2, 0.2, -0.4]])
    bits = np.array([1, 0, 1, 0])
    eye = budget.statistical_eye(samples, np.zeros_like(samples), bits, 0.1)[0]
    assert eye == pytest.approx((0.2 + 0.1) - (-0.2 - 0.1), abs=1e-12)
    wrong_sign = budget.statistical_eye(samples, np.zeros_like(samples), bits, -0.1)[0]
    assert wrong_sign == pytest.approx(0.1 - (-0.1), abs=1e-12)


def test_statistical_eye_without_noise_is_the_pattern_eye():
    t, pulse = synthetic_pulse({-1: 0.015, 0: 0.25, 1: 0.12, 2: 0.03, 3: -0.02})
    samples, slopes = budget.pattern_samples(t, pulse, UI, [T_MAIN], PRBS7)
    eye = budget.statistical_eye(samples, slopes, PRBS7, 0.12)[0]
    assert eye == pytest.approx(pda.pattern_eye(t, pulse, UI, T_MAIN, PRBS7, 0.12)[1], abs=1e-12)


def test_garbled_eye_input_fails():
    samples = np.array([[0.3, -0.3, 0.3]])
    with pytest.raises(ValueError):
        budget.statistical_eye(samples, np.zeros((1, 2)), [1, 0, 1], 0.0)
    with pytest.raises(ValueError):
        budget.statistical_eye(samples, np.zeros((1, 3)), [1, 1, 1], 0.0)
    with pytest.raises(ValueError):
        budget.statistical_eye(samples * np.nan, np.zeros((1, 3)), [1, 0, 1], 0.0)
    with pytest.raises(ValueError):
        budget.statistical_eye(samples, np.zeros((1, 3)), [1, 0, 1], 0.0, noise_rms=-1e-3)


# PHASE CHOICE

@pytest.mark.parametrize("levels, offset", [(PRECURSOR_STEEP, -0.375), (POSTCURSOR_STEEP, 0.375)])
def test_phase_without_noise_matches_peak_distortion(levels, offset):
    t, pulse = synthetic_pulse(levels)
    t0, h1, margin = budget.choose_phase(t, pulse, UI, PRBS7, 0.0, 0.0, 0.0, 0.0)
    assert t0 == pytest.approx(T_MAIN + offset * UI, abs=budget.PHASE_STEP)
    assert h1 == pytest.approx(0.1, abs=1e-3)
    assert margin == pytest.approx(2 * (0.299 - 0.02), abs=2e-3)


@pytest.mark.parametrize("levels, inward", [(PRECURSOR_STEEP, +1), (POSTCURSOR_STEEP, -1)])
def test_jitter_moves_the_phase_off_the_steep_side(levels, inward):
    t, pulse = synthetic_pulse(levels)
    quiet, _, _ = budget.choose_phase(t, pulse, UI, PRBS7, 1e-3, 0.0, 0.0, 0.0)
    t0, _, margin = budget.choose_phase(t, pulse, UI, PRBS7, 1e-3, 3e-12, 0.0, 0.0)
    assert inward * (t0 - quiet) > 5e-12
    # the jittered choice beats the quiet one under jitter
    quiet_margin = budget.margin(t, pulse, UI, quiet, PRBS7, 0.1, 1e-3, 3e-12, 0.0, 0.0)[0]
    assert margin > quiet_margin


def test_offset_and_sensitivity_lower_the_bathtub_evenly():
    t, pulse = synthetic_pulse(POSTCURSOR_STEEP)
    phases, bare, _ = budget.bathtub(t, pulse, UI, PRBS7, 1e-3, 2e-12, 0.0, 0.0)
    _, budgeted, _ = budget.bathtub(t, pulse, UI, PRBS7, 1e-3, 2e-12, 10e-3, 3e-3)
    assert budgeted == pytest.approx(bare - 2 * 10e-3 - 2 * 3e-3, abs=1e-12)


def test_best_phase_at_the_search_edge_fails():
    # h2 at the peak falls away toward the late end of the search
    t, pulse = synthetic_pulse({-0.05: 0.0, 0: 0.3, 0.5: 0.29, 1: 0.2, 1.5: 0.1, 2: 0.2, 2.5: 0.0})
    with pytest.raises(ValueError, match="end of the phase search"):
        budget.choose_phase(t, pulse, UI, PRBS7, 0.0, 0.0, 0.0, 0.0)


# EYE WIDTH

def tent(phases, apex, left_slope, right_slope, height=0.1):
    return np.where(phases < apex, height - left_slope * (apex - phases), height - right_slope * (phases - apex))


@pytest.mark.parametrize("mirror", [1, -1])
def test_width_and_centre_of_an_uneven_eye(mirror):
    phases = np.arange(-150e-12, 150.01e-12, 0.5e-12)
    slopes = (2e9, 1e9)[::mirror]  # V/s
    heights = tent(phases, mirror * 5e-12, *slopes)
    width, left, right = budget.eye_width(phases, heights, 0.0, 0.06)
    assert width == pytest.approx(40e-3 / 2e9 + 40e-3 / 1e9, abs=1e-15)
    _, left, right = budget.eye_width(phases, heights, 0.0, 0.0)
    centre = (left + right) / 2
    assert centre == pytest.approx(mirror * (5e-12 + (0.1 / 1e9 - 0.1 / 2e9) / 2), abs=1e-15)


def test_width_is_zero_below_the_level():
    phases = np.arange(-150e-12, 150.01e-12, 0.5e-12)
    heights = tent(phases, 0.0, 1e9, 1e9, height=0.05)
    assert budget.eye_width(phases, heights, 0.0, 0.06)[0] == 0.0


def test_width_beyond_the_scan_fails():
    phases = np.arange(-50e-12, 50.01e-12, 0.5e-12)
    heights = tent(phases, 0.0, 1e9, 1e9)
    with pytest.raises(ValueError, match="end of the phase scan"):
        budget.eye_width(phases, heights, 0.0, 0.0)
    with pytest.raises(ValueError):
        budget.eye_width(phases, heights, 80e-12, 0.06)
    with pytest.raises(ValueError):
        budget.eye_width(phases, heights * np.nan, 0.0, 0.06)


# MARGIN AT 1E-12

def test_margin_budget_of_a_flat_eye():
    t, pulse = synthetic_pulse(FLAT)
    total, eye, costs = budget.margin(t, pulse, UI, T_MAIN, PRBS7, 0.0, 1e-3, 2e-12, 10e-3, 3e-3)
    assert eye == pytest.approx(0.6, abs=1e-12)
    assert costs["noise"] == pytest.approx(2 * budget.Q_BER * 1e-3, abs=1e-12)
    assert costs["jitter"] == pytest.approx(0.0, abs=1e-12)
    assert costs["offset"] == pytest.approx(20e-3)
    assert costs["sensitivity"] == pytest.approx(6e-3)
    assert total == pytest.approx(0.6 - 2 * budget.Q_BER * 1e-3 - 20e-3 - 6e-3, abs=1e-12)


def test_margin_charges_jitter_on_a_slope():
    t, pulse = synthetic_pulse(FLAT)
    # The main cursor falls by 0.3 V over a quarter UI while the next bit's rises as fast,
    # so the worst one (a one before a zero) moves at twice that slope.
    late = T_MAIN + 0.4375 * UI
    total, eye, costs = budget.margin(t, pulse, UI, late, PRBS7, 0.0, 1e-3, 2e-12, 0.0, 0.0)
    slope = 2 * 0.3 / (0.25 * UI)
    assert eye == pytest.approx(2 * (0.225 - 0.075), abs=1e-9)
    spread = budget.Q_BER * math.hypot(1e-3, slope * 2e-12)
    assert costs["noise"] + costs["jitter"] == pytest.approx(2 * spread, rel=1e-6)


# SLICER SENSITIVITY

def regeneration(overdrives, start=150e-12, tau=50e-12, reference=0.1):
    return start + tau * np.log(reference / np.asarray(overdrives))


def test_sensitivity_of_a_regenerating_latch():
    overdrives = np.array([5e-3, 4e-3, 3.2e-3, 2.5e-3, 2e-3, 1.6e-3])
    expected = 0.1 * math.exp(-(350e-12 - 150e-12) / 50e-12)
    assert budget.sensitivity(overdrives, regeneration(overdrives), 350e-12) == pytest.approx(expected, rel=1e-9)


def test_sensitivity_in_either_order():
    overdrives = np.array([1.6e-3, 2.5e-3, 5e-3, 2e-3, 4e-3, 3.2e-3])
    expected = 0.1 * math.exp(-(350e-12 - 150e-12) / 50e-12)
    assert budget.sensitivity(overdrives, regeneration(overdrives), 350e-12) == pytest.approx(expected, rel=1e-9)


def test_a_wrong_decision_stops_at_the_last_good_overdrive():
    overdrives = np.array([5e-3, 4e-3, 3.2e-3, 2.5e-3])
    delays = np.array([300e-12, 320e-12, math.inf, 340e-12])
    assert budget.sensitivity(overdrives, delays, 350e-12) == pytest.approx(4e-3)


def test_sensitivity_below_the_ladder_is_bounded_by_its_smallest_step():
    overdrives = np.array([5e-3, 4e-3])
    assert budget.sensitivity(overdrives, [200e-12, 210e-12], 350e-12) == pytest.approx(4e-3)


def test_sensitivity_garbled_or_slow_fails():
    with pytest.raises(ValueError, match="even at"):
        budget.sensitivity([5e-3, 4e-3], [400e-12, 450e-12], 350e-12)
    with pytest.raises(ValueError):
        budget.sensitivity([5e-3, 4e-3], [300e-12, np.nan], 350e-12)
    with pytest.raises(ValueError):
        budget.sensitivity([5e-3, 4e-3], [300e-12], 350e-12)


# DECISION DELAYS

def square(t, rises, width):
    return np.where(np.any([(t >= r) & (t < r + width) for r in rises], axis=0), 1.8, 0.0)


def test_decision_delays_known_and_wrong():
    t = np.arange(0, 6e-9, 1e-12)
    rises = np.array([1e-9, 2.2e-9, 3.4e-9, 4.6e-9])
    clock = square(t, rises, 0.6e-9)
    one = square(t, [rises[1] + 300e-12, rises[3] + 320e-12], 0.2e-9)
    zero = square(t, [rises[0] + 250e-12, rises[2] + 260e-12], 0.2e-9)
    delays = budget.decision_delays(t, clock, one, zero, [0, 1, 0, 1], 0.9)
    assert delays == pytest.approx([250e-12, 300e-12, 260e-12, 320e-12], abs=1.5e-12)
    swapped = budget.decision_delays(t, clock, zero, one, [0, 1, 0, 1], 0.9)
    assert np.all(np.isinf(swapped))


def test_decision_after_the_clock_falls_is_missed():
    t = np.arange(0, 3e-9, 1e-12)
    clock = square(t, [1e-9], 0.3e-9)
    one = square(t, [1.4e-9], 0.2e-9)
    assert np.isinf(budget.decision_delays(t, clock, one, np.zeros_like(t), [1], 0.9)[0])


def test_decision_delays_need_enough_edges():
    t = np.arange(0, 3e-9, 1e-12)
    clock = square(t, [1e-9], 0.3e-9)
    with pytest.raises(ValueError):
        budget.decision_delays(t, clock, clock, clock, [1, 0], 0.9)
