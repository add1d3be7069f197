import numpy as np
import pytest

from model import prbs
from benches.short import best_phase, eye_with_h1, h1_estimate, sample, scan_phase

UI = 1 / 1.65e9
CURSOR = 0.2
H1 = 0.06


def prbs7(count):
    return np.array(prbs.prbs7(count))


def symbols(bits):
    return 2.0 * bits - 1.0


def sampled(bits, cursor=CURSOR, h1=H1, h2=0.0, offset=0.01):
    d = symbols(bits)
    previous = np.concatenate(([0.0], d[:-1]))
    before = np.concatenate(([0.0, 0.0], d[:-2]))
    return offset + cursor * d + h1 * previous + h2 * before


def waveform(bits, peak, cursor=CURSOR, h1=H1, step=1e-12):
    """Sum of piecewise-linear pulses through (peak - UI, 0), (peak, cursor), (peak + UI, h1)
    and (peak + 2 UI, 0), one a bit, launched each UI from t = 0."""
    t = np.arange(0.0, (len(bits) + 4) * UI, step)
    corners = np.array([-UI, 0.0, UI, 2 * UI]) + peak
    levels = np.array([0.0, cursor, h1, 0.0])
    v = np.zeros_like(t)
    for index, symbol in enumerate(symbols(bits)):
        v += symbol * np.interp(t - index * UI, corners, levels, left=0.0, right=0.0)
    return t, v


# H1 AND EYE

def test_h1_is_the_previous_bit():
    bits = prbs7(254)
    assert h1_estimate(sampled(bits), bits) == pytest.approx(H1, abs=1e-9)
    assert h1_estimate(sampled(bits, h1=-H1), bits) == pytest.approx(-H1, abs=1e-9)


def test_eye_with_h1_removed():
    bits = prbs7(254)
    eye, h1 = eye_with_h1(sampled(bits), bits)
    assert h1 == pytest.approx(H1, abs=1e-9)
    assert eye == pytest.approx(2 * CURSOR, abs=1e-9)


def test_eye_with_a_second_tap():
    # h2 stays in the eye, so the height is 2 (cursor - h2) once h1 is taken off.
    bits = prbs7(254)
    eye, h1 = eye_with_h1(sampled(bits, h2=0.03), bits)
    assert h1 == pytest.approx(H1, abs=3e-3)
    assert eye == pytest.approx(2 * (CURSOR - 0.03), abs=6e-3)


@pytest.mark.parametrize("where", [5, 200])
def test_eye_finds_the_worst_sample(where):
    bits = prbs7(254)
    samples = sampled(bits)
    ones = np.flatnonzero(bits[1:] == 1) + 1
    low = ones[np.searchsorted(ones, where)]
    samples[low] -= 0.05
    assert eye_with_h1(samples, bits)[0] == pytest.approx(2 * CURSOR - 0.05, abs=2e-3)


# PHASE SCAN

def test_best_phase_both_orders():
    phases = np.arange(5) * 1e-12
    assert best_phase(phases, [0.1, 0.3, 0.2, 0.25, 0.0]) == 1
    assert best_phase(phases, [0.0, 0.25, 0.2, 0.3, 0.1]) == 3


def test_best_phase_at_the_end_fails():
    phases = np.arange(4) * 1e-12
    with pytest.raises(ValueError, match="end of the scan"):
        best_phase(phases, [0.1, 0.2, 0.3, 0.4])
    with pytest.raises(ValueError, match="end of the scan"):
        best_phase(phases, [0.4, 0.3, 0.2, 0.1])


def test_scan_finds_the_cursor():
    bits = prbs7(160)
    peak = 1.3e-9
    t, v = waveform(bits, peak)
    indexes = np.arange(10, 150)
    launches = indexes * UI
    phases = np.arange(0.5e-9, 0.5e-9 + 2.5 * UI, 2e-12)
    phase, eye, h1, heights = scan_phase(t, v, launches, bits[indexes], phases)
    assert phase == pytest.approx(peak, abs=2.5e-12)
    assert eye == pytest.approx(2 * CURSOR, abs=2e-3)
    assert h1 == pytest.approx(H1, abs=1e-3)
    assert len(heights) == len(phases)


def test_scan_outside_the_record_fails():
    bits = prbs7(40)
    t, v = waveform(bits, 0.5e-9)
    launches = np.arange(5, 40) * UI
    with pytest.raises(ValueError, match="outside"):
        scan_phase(t, v, launches, bits[5:40], np.arange(0.0, 5 * UI, 10e-12))


# BAD INPUT

def test_missing_or_garbled_input_fails():
    bits = prbs7(64)
    samples = sampled(bits)
    with pytest.raises(ValueError):
        h1_estimate(samples[:-1], bits)
    with pytest.raises(ValueError):
        h1_estimate(np.where(np.arange(64) == 7, np.nan, samples), bits)
    with pytest.raises(ValueError):
        h1_estimate(samples, np.where(np.arange(64) == 7, 2, bits))
    with pytest.raises(ValueError):
        h1_estimate([], [])
    with pytest.raises(ValueError):
        h1_estimate(["a", "b", "c", "d"], [0, 1, 0, 1])
    with pytest.raises(ValueError, match="separate"):
        h1_estimate(samples[:8], [0, 1, 0, 1, 0, 1, 0, 1])
    with pytest.raises(ValueError):
        sample([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5])
    with pytest.raises(ValueError):
        sample([0.0, 1.0], [0.0], [0.5])
    with pytest.raises(ValueError):
        scan_phase([0.0, 1.0], [0.0, 1.0], [0.1, 0.2, 0.3, 0.4], [0, 1, 1, 0], [0.2, 0.1, 0.3])
