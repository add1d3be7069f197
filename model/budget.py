import math

import numpy as np
from scipy.stats import norm

from model.measure import check_bits, check_number, check_signal, check_time, crossings

BER = 1e-12
Q_BER = float(norm.isf(BER))  # 7.03 sigma on one side for 1e-12
PHASE_STEP = 0.5e-12
BATHTUB_SPAN = 0.5  # UI either side of the pulse peak searched for the sampling phase
WIDTH_SPAN = 1.0  # UI either side of the chosen phase scanned for the eye's width


# NOISE
def integrated_noise(freqs, density, f_stop):
    """RMS of a noise density in V/sqrt(Hz), integrated from the first frequency to f_stop.

    The power density is integrated by trapezoids over frequency, and its value at f_stop
    is interpolated on log scales. The table must reach f_stop.
    """
    freqs = check_time(freqs, "noise frequencies")
    density = check_signal("noise density", density, length=len(freqs))
    f_stop = check_number("f_stop", f_stop, positive=True)
    if freqs[0] <= 0:
        raise ValueError("noise frequencies must be positive")
    if np.any(density < 0):
        raise ValueError("noise density must not be negative")
    if not freqs[0] < f_stop <= freqs[-1] * (1 + 1e-9):
        raise ValueError(f"noise table {freqs[0]:g}..{freqs[-1]:g} Hz does not reach {f_stop:g} Hz")

    power = density ** 2
    inside = freqs < f_stop
    end = np.exp(np.interp(np.log(f_stop), np.log(freqs), np.log(np.maximum(power, 1e-300))))
    f = np.append(freqs[inside], f_stop)
    p = np.append(power[inside], end)
    return float(math.sqrt(np.trapezoid(p, f)))


# PATTERN SAMPLES
def pattern_samples(t, pulse, ui, phases, bits):
    """Samples and their time slopes for a repeating pattern, at each phase.

    samples[i, n] is the voltage at phases[i] + n * ui for bit n of one period of the
    pattern, repeated without end. Cursors that leave the record at any phase are dropped,
    so the record must hold the pulse's whole tail at every phase.
    """
    t = check_time(t)
    pulse = check_signal("pulse", pulse, length=len(t))
    ui = check_number("ui", ui, positive=True)
    phases = check_signal("phases", np.atleast_1d(phases), min_length=1)
    bits = check_bits("bits", bits, min_length=3)

    first = math.ceil((t[0] - phases.min()) / ui)
    last = math.floor((t[-1] - phases.max()) / ui)
    indexes = np.arange(first, last + 1)
    if indexes.size == 0 or indexes[0] > 0 or indexes[-1] < 1:
        raise ValueError("record does not hold the main cursor and the first post-cursor at every phase")

    instants = phases[:, None] + indexes[None, :] * ui
    levels = np.interp(instants, t, pulse)
    gradients = np.interp(instants, t, np.gradient(pulse, t))
    symbols = 2.0 * bits - 1.0
    history = symbols[(np.arange(len(bits))[None, :] - indexes[:, None]) % len(bits)]
    return levels @ history, gradients @ history


def statistical_eye(samples, slopes, bits, h1, noise_rms=0.0, jitter_rms=0.0, q=Q_BER):
    """Eye height with h1 removed, each sample widened by q sigma of noise and jitter.

    A sample of slope s has sigma = sqrt(noise_rms^2 + (s * jitter_rms)^2). The height is the
    lowest one less q sigma, less the highest zero plus q sigma, so with no jitter the noise
    costs exactly 2 q noise_rms. samples and slopes are (phases, bits) arrays of a repeating
    pattern, so bit 0 follows the last bit. h1 is one value or one per phase.
    """
    samples = np.atleast_2d(np.asarray(samples, dtype=float))
    slopes = np.atleast_2d(np.asarray(slopes, dtype=float))
    bits = check_bits("bits", bits, min_length=3)
    if samples.shape != slopes.shape or samples.shape[1] != len(bits):
        raise ValueError("samples, slopes and bits do not match in shape")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(slopes))):
        raise ValueError("samples or slopes hold NaN or infinite values")
    h1 = np.broadcast_to(np.asarray(h1, dtype=float), (samples.shape[0],))
    if not np.all(np.isfinite(h1)):
        raise ValueError("h1 must be finite")
    noise_rms = check_number("noise_rms", noise_rms, nonnegative=True)
    jitter_rms = check_number("jitter_rms", jitter_rms, nonnegative=True)
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("bits must hold both ones and zeros")

    previous = 2.0 * np.roll(bits, 1) - 1.0
    corrected = samples - h1[:, None] * previous[None, :]
    spread = q * np.sqrt(noise_rms ** 2 + (slopes * jitter_rms) ** 2)
    low = np.min(np.where(ones, corrected - spread, np.inf), axis=1)
    high = np.max(np.where(ones, -np.inf, corrected + spread), axis=1)
    return low - high


# SAMPLING PHASE
def phase_grid(t, pulse, span, step=PHASE_STEP, centre=None):
    t = check_time(t)
    pulse = check_signal("pulse", pulse, length=len(t))
    if centre is None:
        peak = int(np.argmax(pulse))
        if pulse[peak] <= 0:
            raise ValueError("pulse has no positive peak")
        centre = t[peak]
    count = int(round(2 * span / step))
    return centre + (np.arange(count + 1) - count / 2) * step


def bathtub(t, pulse, ui, bits, noise_rms, jitter_rms, offset, sensitivity, span=BATHTUB_SPAN):
    """Margin at BER over phases within span UI of the pulse peak, with h1 trained at each phase.

    The margin is the statistical eye less twice the trimmed offset and twice the slicer's
    sensitivity, because either can eat into both sides of the eye. Returns (phases,
    margins, h1s).
    """
    offset = check_number("offset", offset, nonnegative=True)
    sensitivity = check_number("sensitivity", sensitivity, nonnegative=True)
    phases = phase_grid(t, pulse, span * ui)
    h1 = np.interp(phases + ui, t, pulse)
    samples, slopes = pattern_samples(t, pulse, ui, phases, bits)
    eye = statistical_eye(samples, slopes, bits, h1, noise_rms, jitter_rms)
    return phases, eye - 2 * offset - 2 * sensitivity, h1


def choose_phase(t, pulse, ui, bits, noise_rms, jitter_rms, offset, sensitivity):
    """Phase of the largest margin on the bathtub, with its h1 and margin."""
    phases, margins, h1 = bathtub(t, pulse, ui, bits, noise_rms, jitter_rms, offset, sensitivity)
    best = int(np.argmax(margins))
    if best in (0, len(phases) - 1):
        raise ValueError("the largest margin lies at the end of the phase search")
    return float(phases[best]), float(h1[best]), float(margins[best])


def eye_over_phase(t, pulse, ui, bits, h1, centre, span=WIDTH_SPAN):
    """Pattern eye with a fixed h1, over phases within span UI of centre."""
    phases = phase_grid(t, pulse, span * ui, centre=centre)
    samples, slopes = pattern_samples(t, pulse, ui, phases, bits)
    return phases, statistical_eye(samples, slopes, bits, h1)


def eye_width(phases, heights, t0, level):
    """Interval about t0 where heights stay at or above level, edges interpolated.

    Returns (width, left, right), and a width of zero when the eye at t0 lies below level.
    An interval that reaches either end of the scan cannot be measured and raises.
    """
    phases = check_time(phases, "phases")
    heights = check_signal("heights", heights, length=len(phases))
    t0 = check_number("t0", t0)
    level = check_number("level", level)
    if not phases[0] <= t0 <= phases[-1]:
        raise ValueError("t0 lies outside the scan")
    start = int(np.argmin(np.abs(phases - t0)))
    if heights[start] < level:
        return 0.0, float(t0), float(t0)

    def edge(step):
        index = start
        while 0 <= index + step < len(phases):
            if heights[index + step] < level:
                a, b = index, index + step
                fraction = (heights[a] - level) / (heights[a] - heights[b])
                return phases[a] + fraction * (phases[b] - phases[a])
            index += step
        raise ValueError(f"eye stays above {level:g} to the end of the phase scan")

    left, right = edge(-1), edge(+1)
    return float(right - left), float(left), float(right)


# MARGIN AT 1E-12
def margin(t, pulse, ui, t0, bits, h1, noise_rms, jitter_rms, offset, sensitivity):
    """Margin at t0 as the pattern eye less each cost, each cost given on its own.

    The eye is taken with the h1 that the DAC applies. The noise costs 2 q noise_rms, the
    jitter what it adds to that through each sample's slope, and offset and sensitivity
    twice their value.
    """
    offset = check_number("offset", offset, nonnegative=True)
    sensitivity = check_number("sensitivity", sensitivity, nonnegative=True)
    samples, slopes = pattern_samples(t, pulse, ui, [t0], bits)
    eye = statistical_eye(samples, slopes, bits, h1)[0]
    with_noise = statistical_eye(samples, slopes, bits, h1, noise_rms)[0]
    with_jitter = statistical_eye(samples, slopes, bits, h1, noise_rms, jitter_rms)[0]
    costs = {
        "noise": float(eye - with_noise),
        "jitter": float(with_noise - with_jitter),
        "offset": 2 * offset,
        "sensitivity": 2 * sensitivity,
    }
    return float(eye - sum(costs.values())), float(eye), costs


# SLICER
def decision_delays(t, clock, one, zero, expected, level):
    """Clock-to-decision delay of each evaluation, math.inf where it fails.

    Evaluation k starts at the k-th rising edge of clock and ends at the next falling edge.
    The decision is the first rising crossing of `one` or `zero` in that window, and it
    must be the output that expected[k] names (1 for one, 0 for zero).
    """
    rises = crossings(t, clock, level)
    falls = crossings(t, clock, level, rising=False)
    expected = check_bits("expected", expected)
    if len(rises) < len(expected):
        raise ValueError(f"{len(rises)} clock edges for {len(expected)} evaluations")
    one_rises = crossings(t, one, level)
    zero_rises = crossings(t, zero, level)
    delays = []
    for edge, want in zip(rises, expected):
        later = falls[falls > edge]
        end = later[0] if later.size else t[-1]
        first_one = one_rises[(one_rises > edge) & (one_rises < end)]
        first_zero = zero_rises[(zero_rises > edge) & (zero_rises < end)]
        times = {1: first_one[0] if first_one.size else math.inf,
                 0: first_zero[0] if first_zero.size else math.inf}
        delays.append(times[want] - edge if times[want] < times[1 - want] else math.inf)
    return np.array(delays)


def sensitivity(overdrives, delays, budget):
    """Overdrive at which the slowest decision takes exactly the budget.

    Regeneration makes the delay linear in ln(overdrive), so the crossing is interpolated
    between the last overdrive within budget and the first beyond it. When every overdrive
    is within budget the smallest is returned, which bounds the sensitivity from above.
    """
    overdrives = check_signal("overdrives", overdrives, min_length=1)
    delays = np.asarray(delays, dtype=float)
    budget = check_number("budget", budget, positive=True)
    if delays.shape != overdrives.shape or np.any(np.isnan(delays)) or np.any(delays <= 0):
        raise ValueError("delays must be positive, one for each overdrive (inf for a missed decision)")
    if np.any(overdrives <= 0):
        raise ValueError("overdrives must be positive")
    order = np.argsort(-overdrives)
    overdrives, delays = overdrives[order], delays[order]
    if delays[0] > budget:
        raise ValueError(f"the slicer misses {budget:g} s even at {overdrives[0]:g} V of overdrive")
    for index in range(1, len(overdrives)):
        if delays[index] > budget:
            if not math.isfinite(delays[index]):
                return float(overdrives[index - 1])
            x = np.log(overdrives[[index - 1, index]])
            fraction = (budget - delays[index - 1]) / (delays[index] - delays[index - 1])
            return float(np.exp(x[0] + fraction * (x[1] - x[0])))
    return float(overdrives[-1])
