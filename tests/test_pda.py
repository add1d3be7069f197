import numpy as np

from model import prbs
import pytest

import pulses
from pulses import POSTCURSOR_STEEP, PRECURSOR_STEEP
from model.measure import eye_height
from model.pda import choose_phase, cursors, h1_code, pattern_eye, sequence_eye

UI = 1 / 1.65e9
STEP = UI / 64
T_MAIN = 5 * UI
KNOWN = {-1: 0.02, 0: 0.3, 1: 0.1, 2: 0.01}


def prbs7(count):
    return np.array(prbs.prbs7(count))


def synthetic_pulse(levels=KNOWN, t_main=T_MAIN, length=24 * UI):
    return pulses.synthetic_pulse(levels, t_main, length)


# CURSORS

def test_cursors_known_values():
    t, pulse = synthetic_pulse()
    samples = cursors(t, pulse, T_MAIN, UI)
    assert sorted(samples) == list(range(-2, 11))
    expected = {k: KNOWN.get(k, 0.0) for k in range(-2, 11)}
    assert samples == pytest.approx(expected, abs=1e-12)


def test_cursors_one_ui_late_moves_every_cursor():
    t, pulse = synthetic_pulse()
    samples = cursors(t, pulse, T_MAIN + UI, UI)
    assert samples[0] == pytest.approx(0.1)
    assert samples[-1] == pytest.approx(0.3)


def test_cursors_outside_record_fail():
    t, pulse = synthetic_pulse()
    with pytest.raises(ValueError, match="outside the record"):
        cursors(t, pulse, 1 * UI, UI)


# CHOOSE_PHASE

def test_phase_known_pulse():
    t, pulse = synthetic_pulse()
    t0, h1, eye = choose_phase(t, pulse, UI)
    assert t0 == pytest.approx(T_MAIN, abs=1e-3 * UI)
    assert h1 == pytest.approx(0.1, abs=1e-4)
    assert eye == pytest.approx(2 * (0.3 - 0.02 - 0.01), abs=1e-4)


def test_phase_without_dfe_counts_h1():
    t, pulse = synthetic_pulse()
    t0, h1, eye = choose_phase(t, pulse, UI, dfe_taps=0)
    assert t0 == pytest.approx(T_MAIN, abs=1e-3 * UI)
    assert eye == pytest.approx(2 * (0.3 - 0.02 - 0.1 - 0.01), abs=1e-4)


@pytest.mark.parametrize("shift", [37 * STEP, 0.3137 * UI, -1.71 * UI])
def test_phase_follows_shifted_pulse(shift):
    t, pulse = synthetic_pulse()
    t_shifted, pulse_shifted = synthetic_pulse(t_main=T_MAIN + 2 * UI + shift)
    t0, _, eye = choose_phase(t, pulse, UI)
    t0_shifted, _, eye_shifted = choose_phase(t_shifted, pulse_shifted, UI)
    # An off-grid kink is rounded to the record's own time step, which also blunts the peak.
    assert t0_shifted - t0 == pytest.approx(2 * UI + shift, abs=STEP)
    assert eye_shifted == pytest.approx(eye, abs=0.01)


def test_phase_negative_h1():
    t, pulse = synthetic_pulse({-1: 0.02, 0: 0.3, 1: -0.05, 2: 0.01})
    t0, h1, eye = choose_phase(t, pulse, UI)
    assert t0 == pytest.approx(T_MAIN, abs=1e-3 * UI)
    assert h1 == pytest.approx(-0.05, abs=1e-4)
    assert eye == pytest.approx(0.54, abs=1e-4)




@pytest.mark.parametrize(
    "levels, offset",
    [(PRECURSOR_STEEP, -0.375), (POSTCURSOR_STEEP, 0.375)],
)
def test_phase_moves_away_from_the_steeper_cursor(levels, offset):
    t, pulse = synthetic_pulse(levels)
    t0, h1, eye = choose_phase(t, pulse, UI)
    assert t0 == pytest.approx(T_MAIN + offset * UI, abs=1e-3 * UI)
    assert h1 == pytest.approx(0.1, abs=1e-4)
    assert eye == pytest.approx(2 * (0.299 - 0.02), abs=1e-4)


def test_phase_garbled_input_fails():
    t, pulse = synthetic_pulse()
    with pytest.raises(ValueError):
        choose_phase(t, pulse[:-1], UI)
    with pytest.raises(ValueError, match="NaN"):
        choose_phase(t, np.where(t > T_MAIN, np.nan, pulse), UI)
    with pytest.raises(ValueError, match="positive peak"):
        choose_phase(t, -pulse, UI)
    with pytest.raises(ValueError, match="10 UI after"):
        choose_phase(t[t < T_MAIN + 6 * UI], pulse[t < T_MAIN + 6 * UI], UI)
    with pytest.raises(ValueError, match="increase"):
        choose_phase(t[::-1], pulse, UI)
    with pytest.raises(ValueError):
        choose_phase(t, pulse, 0.0)


# PATTERN_EYE

def test_pattern_samples_by_superposition():
    t, pulse = synthetic_pulse()
    bits = prbs7(127)
    symbols = 2 * bits - 1
    samples, eye = pattern_eye(t, pulse, UI, T_MAIN, bits, 0.1)
    expected = (
        0.3 * symbols
        + 0.1 * np.roll(symbols, 1)
        + 0.01 * np.roll(symbols, 2)
        + 0.02 * np.roll(symbols, -1)
    )
    assert samples == pytest.approx(expected, abs=1e-12)
    assert eye == pytest.approx(0.54, abs=1e-9)


def test_pattern_eye_h1_sign_matters():
    t, pulse = synthetic_pulse()
    _, eye = pattern_eye(t, pulse, UI, T_MAIN, prbs7(127), -0.1)
    assert eye == pytest.approx(0.54 - 0.4, abs=1e-9)


def test_pattern_eye_matches_worst_case():
    t, pulse = synthetic_pulse({-1: 0.015, 0: 0.25, 1: 0.12, 2: 0.03, 3: -0.02})
    t0, h1, worst = choose_phase(t, pulse, UI)
    _, eye = pattern_eye(t, pulse, UI, t0, prbs7(127), h1)
    assert eye == pytest.approx(worst, abs=1e-6)


def test_pattern_garbled_input_fails():
    t, pulse = synthetic_pulse()
    with pytest.raises(ValueError):
        pattern_eye(t, pulse, UI, T_MAIN, [1, 0, 2, 1], 0.1)
    with pytest.raises(ValueError):
        pattern_eye(t, pulse, UI, T_MAIN, prbs7(127), float("nan"))
    with pytest.raises(ValueError, match="main cursor"):
        pattern_eye(t, pulse, UI, t[-1], prbs7(127), 0.1)


# SEQUENCE_EYE

def test_sequence_inside_a_long_run_matches_the_pattern():
    t, pulse = synthetic_pulse({-1: 0.015, 0: 0.25, 1: 0.12, 2: 0.03, 3: -0.02})
    bits = prbs7(3 * 127)
    samples, eye = sequence_eye(t, pulse, UI, T_MAIN, bits, 0.12, np.arange(127, 254))
    periodic, periodic_eye = pattern_eye(t, pulse, UI, T_MAIN, prbs7(127), 0.12)
    assert samples == pytest.approx(periodic, abs=1e-12)
    # The first sample serves only as the bit before the second, so the eye can only be wider.
    assert eye == pytest.approx(eye_height(samples, bits[127:254], 0.12), abs=1e-12)
    assert eye >= periodic_eye - 1e-12


def test_sequence_starts_from_a_balanced_line():
    t, pulse = synthetic_pulse()
    bits = np.array([1, 0, 0, 1, 1, 0])
    samples, _ = sequence_eye(t, pulse, UI, T_MAIN, bits, 0.1, np.arange(0, 6))
    symbols = 2 * bits - 1
    assert samples[0] == pytest.approx(0.3 * symbols[0] + 0.02 * symbols[1], abs=1e-12)
    assert samples[5] == pytest.approx(0.3 * symbols[5] + 0.1 * symbols[4] + 0.01 * symbols[3], abs=1e-12)


@pytest.mark.parametrize("indexes", [[0, 2, 3, 4], [4, 5, 6, 7], [-1, 0, 1, 2], [0, 1]])
def test_sequence_garbled_indexes_fail(indexes):
    t, pulse = synthetic_pulse()
    with pytest.raises(ValueError):
        sequence_eye(t, pulse, UI, T_MAIN, [1, 0, 0, 1, 1, 0, 1], 0.1, np.array(indexes))


# H1_CODE

@pytest.mark.parametrize(
    "h1, code",
    [(0.1, 40), (0.10125, 41), (-0.10125, -41), (-0.0999, -40), (0.3174, 127), (-0.32, -128)],
)
def test_h1_code_rounds(h1, code):
    assert h1_code(h1, 2.5e-3) == code


@pytest.mark.parametrize("h1, lsb", [(0.32, 2.5e-3), (-0.3213, 2.5e-3), (0.1, 0.0), (float("nan"), 2.5e-3), ("x", 2.5e-3)])
def test_h1_code_out_of_range_or_garbled_fails(h1, lsb):
    with pytest.raises(ValueError):
        h1_code(h1, lsb)
