import math

import numpy as np
from scipy.optimize import minimize_scalar

from model.measure import (
    check_bits,
    check_count,
    check_number,
    check_signal,
    check_time,
    eye_height,
)

# A pulse is the response to one bit at +A with the line at zero on either side, for a source
# that swings +-A (A = 0.5 V for 1 Vppd). Scale a small-signal pulse of height a by A / a first.

DAC_CODE_MIN = -128
DAC_CODE_MAX = 127
PHASE_STEPS = 256  # grid over one UI before the local refinement


def _pulse(t, pulse):
    t = check_time(t)
    pulse = check_signal("pulse", pulse, length=len(t))
    return t, pulse


def _cursor_indexes(t, t_early, t_late, ui):
    first = math.ceil((t[0] - t_early) / ui)
    last = math.floor((t[-1] - t_late) / ui)
    return np.arange(first, last + 1)


def cursors(t, pulse, t0, ui, first=-2, last=10):
    """Pulse samples at t0 + k * ui for k from first to last, as a dict k -> volts."""
    t, pulse = _pulse(t, pulse)
    t0 = check_number("t0", t0)
    ui = check_number("ui", ui, positive=True)
    first = check_count("first", first, minimum=None)
    last = check_count("last", last, minimum=None)
    indexes = range(first, last + 1)
    if len(indexes) == 0:
        raise ValueError(f"cursor range {first}..{last} is empty")

    instants = t0 + np.array(indexes) * ui
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError(
            f"cursors {first}..{last} around {t0:g} s reach outside the record {t[0]:g}..{t[-1]:g} s"
        )
    return {k: float(value) for k, value in zip(indexes, np.interp(instants, t, pulse))}


def _worst_eye(t, pulse, t0, ui, indexes, dfe_taps):
    samples = np.interp(np.add.outer(np.atleast_1d(t0), indexes * ui), t, pulse)
    main = samples[:, indexes == 0][:, 0]
    residual = (indexes != 0) & ((indexes < 1) | (indexes > dfe_taps))
    return 2 * (main - np.sum(np.abs(samples[:, residual]), axis=1)), samples


def choose_phase(t, pulse, ui, dfe_taps=1):
    """Sampling instant within half a UI of the pulse peak that opens the worst-case eye most.

    eye(t0) = 2 * (p0 - sum of |pk| over every whole-UI cursor in the record
    except k = 0 and the DFE taps 1..dfe_taps), for a source of +-A and a
    pulse scaled to A. Returns (t0, h1, eye), with h1 the cursor at k = 1.
    """
    t, pulse = _pulse(t, pulse)
    ui = check_number("ui", ui, positive=True)
    dfe_taps = check_count("dfe_taps", dfe_taps)
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ValueError("pulse has no positive peak")

    t_early = t[peak] - ui / 2
    t_late = t[peak] + ui / 2
    indexes = _cursor_indexes(t, t_early, t_late, ui)
    if indexes[0] > -2 or indexes[-1] < max(10, dfe_taps + 1):
        raise ValueError("record must hold 2 UI before and 10 UI after the pulse peak")

    # Grid search
    grid = np.linspace(t_early, t_late, PHASE_STEPS + 1)
    eyes, _ = _worst_eye(t, pulse, grid, ui, indexes, dfe_taps)
    best = int(np.argmax(eyes))

    # Local refinement
    step = grid[1] - grid[0]
    refined = minimize_scalar(
        lambda t0: -_worst_eye(t, pulse, t0, ui, indexes, dfe_taps)[0][0],
        bounds=(max(t_early, grid[best] - step), min(t_late, grid[best] + step)),
        method="bounded",
        options={"xatol": step * 1e-4},
    )
    t0 = refined.x if -refined.fun > eyes[best] else grid[best]

    eye, samples = _worst_eye(t, pulse, t0, ui, indexes, dfe_taps)
    h1 = samples[0, indexes == 1][0]
    return float(t0), float(h1), float(eye[0])


def pattern_eye(t, pulse, ui, t0, bits, h1):
    """Samples of a repeating bit pattern at t0 by superposition, and its eye with h1 removed.

    bits is one period of the pattern (127 bits for PRBS7), repeated without
    end, so every bit has its full history. The pulse is scaled to A for a
    source of +-A. Returns (samples, eye) with samples[n] the voltage at the
    sampling instant of bits[n].
    """
    t, pulse = _pulse(t, pulse)
    ui = check_number("ui", ui, positive=True)
    t0 = check_number("t0", t0)
    bits = check_bits("bits", bits, min_length=3)
    indexes = _cursor_indexes(t, t0, t0, ui)
    if indexes.size == 0 or indexes[0] > 0 or indexes[-1] < 1:
        raise ValueError(f"record does not hold the main cursor and the first post-cursor at {t0:g} s")

    levels = np.interp(t0 + indexes * ui, t, pulse)
    symbols = 2.0 * bits - 1.0
    history = (np.arange(len(bits))[:, None] - indexes[None, :]) % len(bits)
    samples = symbols[history] @ levels

    # Prepend the last bit, which precedes the first in a repeating pattern
    eye = eye_height(np.concatenate((samples[-1:], samples)), np.concatenate((bits[-1:], bits)), h1)
    return samples, eye


def h1_code(h1_volts, lsb_volts):
    """Threshold DAC code for h1, rounded half away from zero; raises outside -128..127."""
    h1_volts = check_number("h1_volts", h1_volts)
    lsb_volts = check_number("lsb_volts", lsb_volts, positive=True)
    ratio = h1_volts / lsb_volts
    code = int(math.copysign(math.floor(abs(ratio) + 0.5), ratio))
    if not DAC_CODE_MIN <= code <= DAC_CODE_MAX:
        raise ValueError(
            f"h1 of {h1_volts * 1e3:.1f} mV is code {code}, outside {DAC_CODE_MIN}..{DAC_CODE_MAX}"
        )
    return code


def sequence_eye(t, pulse, ui, t0, bits, h1, indexes):
    """Eye with h1 removed over bits[indexes] of a sequence sent once, by superposition.

    The line is balanced before the first bit and after the last, as in a lane run, and
    bits[n] is sampled at t0 + n * ui. indexes must run in steps of one, since each sample
    takes h1 off by the bit before it. Returns (samples, eye) for the bits at indexes.
    """
    t, pulse = _pulse(t, pulse)
    ui = check_number("ui", ui, positive=True)
    t0 = check_number("t0", t0)
    h1 = check_number("h1", h1)
    bits = check_bits("bits", bits, min_length=3)
    indexes = np.asarray(indexes)
    if indexes.ndim != 1 or indexes.size < 3 or not np.issubdtype(indexes.dtype, np.integer):
        raise ValueError("indexes must be at least three whole numbers")
    if np.any(np.diff(indexes) != 1) or indexes[0] < 0 or indexes[-1] >= len(bits):
        raise ValueError("indexes must run in steps of one inside the bit sequence")

    # Superposition over every bit sent, with the pulse taken as zero outside its record
    symbols = 2.0 * bits - 1.0
    lags = indexes[:, None] - np.arange(len(bits))[None, :]
    levels = np.interp(t0 + lags * ui, t, pulse, left=0.0, right=0.0)
    samples = levels @ symbols
    return samples, eye_height(samples, bits[indexes], h1)
