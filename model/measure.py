import math
from pathlib import Path

import numpy as np

LANE_SUPPLY_WEIGHTS = {
    "vdd": 1.0,
    "vdd_det": 1.0 / 3.0,
    "vdd_ckterm": 0.0,  # clock-pin termination, reported apart
    "bench": 0.0,  # source and back-termination
}

# A supply that absorbs more than this on average is taken as a current passed with the wrong sign.
ABSORBED_POWER_LIMIT = 1e-6


# INPUT CHECKS

def check_signal(name, values, min_length=2, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional array")
    if array.size < min_length:
        raise ValueError(f"{name} holds {array.size} points, at least {min_length} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    if length is not None and array.size != length:
        raise ValueError(f"{name} holds {array.size} points, the time axis {length}")
    return array


def check_time(values, name="t"):
    t = check_signal(name, values)
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return t


def check_number(name, value, positive=False, nonnegative=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    if nonnegative and number < 0:
        raise ValueError(f"{name} must not be negative, got {number}")
    return number


def check_count(name, value, minimum=0):
    number = check_number(name, value)
    if isinstance(value, bool) or not number.is_integer():
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    count = int(number)
    if minimum is not None and count < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {count}")
    return count


def check_bits(name, values, min_length=1):
    array = check_signal(name, values, min_length=min_length)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _window(t, t_start, t_stop):
    t_start = check_number("t_start", t_start)
    t_stop = check_number("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"window is empty: t_start {t_start:g} s, t_stop {t_stop:g} s")
    # Accept a rounding error at the record ends, since callers often pass them as typed.
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(
            f"window {t_start:g}..{t_stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s"
        )
    return max(t_start, t[0]), min(t_stop, t[-1])


def _time_average(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    t_window = np.concatenate(([t_start], t[inside], [t_stop]))
    y_window = np.interp(t_window, t, y)
    return np.trapezoid(y_window, t_window) / (t_stop - t_start)


# NGSPICE WRDATA FILES

def _vector_key(name):
    key = name.strip().lower()
    if key.endswith("#branch"):
        return f"i({key[:-len('#branch')]})"
    if key.startswith("v(") and key.endswith(")") and "," not in key:
        return key[2:-1]
    return key


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, min_rows=2):
    """Read vectors from an ngspice wrdata file written with wr_vecnames set.

    Both layouts are read: one scale column (wr_singlescale set) or a scale
    column before every vector. Names match without regard to case, and
    v(node) matches node, src#branch matches i(src). The result maps the
    scale name (time for a transient) and each requested name to its array.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [
        (number, line.split())
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    header = lines[0][1]
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line holds no vector names (set wr_vecnames before wrdata)")
    rows = lines[1:]
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {min_rows} are needed")

    # Data rows
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise ValueError(
                f"{path} line {number}: {len(fields)} fields, the header names {len(header)}"
            )
        try:
            table[index] = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: non-numeric field") from error
        if not np.all(np.isfinite(table[index])):
            raise ValueError(f"{path} line {number}: NaN or infinite value")

    # Scale columns
    scale_name = header[0]
    scale_columns = [index for index, name in enumerate(header) if name == scale_name]
    if len(scale_columns) > 1:
        if scale_columns != list(range(0, len(header), 2)):
            raise ValueError(f"{path}: scale and vector columns do not alternate")
        for index in scale_columns[1:]:
            if not np.array_equal(table[:, index], table[:, 0]):
                raise ValueError(f"{path}: column {index + 1} has a different {scale_name} axis")
        vector_columns = list(range(1, len(header), 2))
    else:
        vector_columns = list(range(1, len(header)))

    # Name lookup
    exact = {}
    normalised = {}
    for index in [0] + vector_columns:
        exact.setdefault(header[index].lower(), index)
        normalised.setdefault(_vector_key(header[index]), index)
    result = {scale_name: table[:, 0].copy()}
    for name in names:
        column = exact.get(name.strip().lower(), normalised.get(_vector_key(name)))
        if column is None:
            available = ", ".join(header[index] for index in vector_columns)
            raise ValueError(f"{path}: no vector {name!r} (file holds {available})")
        result[name] = table[:, column].copy()
    return result


# BIT COMPARISON

def compare_bits(sent, received, max_shift, min_bits=32):
    """Align the received bits with the sent bits and count the errors.

    received[k + shift] is compared with sent[k] for every k where both
    exist, for each shift from 0 to max_shift. The shift with the lowest
    error ratio wins (the smallest shift on a tie), because the overlap
    shrinks as the shift grows. Every shift must leave at least min_bits
    overlapping. Returns (errors, bits_compared, shift).
    """
    sent = check_bits("sent", sent)
    received = check_bits("received", received)
    max_shift = check_count("max_shift", max_shift)
    min_bits = check_count("min_bits", min_bits, minimum=1)

    shortest = min(len(sent), len(received) - max_shift)
    if shortest < min_bits:
        raise ValueError(
            f"shift {max_shift} leaves {shortest} overlapping bits, at least {min_bits} are needed"
        )

    best = None
    for shift in range(max_shift + 1):
        compared = min(len(sent), len(received) - shift)
        errors = int(np.count_nonzero(received[shift:shift + compared] != sent[:compared]))
        if best is None or errors * best[1] < best[0] * compared:
            best = (errors, compared, shift)
    return best


# EDGES AND DECISIONS

def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, by linear interpolation."""
    t = check_time(t)
    v = check_signal("v", v, length=len(t))
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def majority(ones, count):
    """True when more than half the decisions are ones, the sequencer's rule for keeping a trial bit."""
    if count <= 0 or not 0 <= ones <= count:
        raise ValueError(f"{ones} ones of {count} decisions")
    return 2 * ones > count


# EYE AND SETTLING

def eye_height(samples, bits, h1):
    """Eye height with the first post-cursor removed.

    samples[n] is the differential voltage at the sampling instant of bit n,
    and bits[n] the sent bit aligned to it. Each sample from the second on
    has h1 * (2 * bits[n - 1] - 1) taken off. The height is the lowest one
    less the highest zero, negative when the eye is closed.
    """
    lowest_one, highest_zero = _eye_edges(samples, bits, h1)
    return lowest_one - highest_zero


def eye_centre(samples, bits, h1):
    """Middle of the eye with the first post-cursor removed, taken as eye_height takes the
    height: halfway between the lowest one and the highest zero. A positive centre lies above
    the threshold at zero."""
    lowest_one, highest_zero = _eye_edges(samples, bits, h1)
    return (lowest_one + highest_zero) / 2


def _eye_edges(samples, bits, h1):
    samples = check_signal("samples", samples, min_length=3)
    bits = check_bits("bits", bits, min_length=3)
    if len(bits) != len(samples):
        raise ValueError(f"{len(samples)} samples but {len(bits)} bits")
    h1 = check_number("h1", h1)

    previous = 2.0 * bits[:-1] - 1.0
    corrected = samples[1:] - h1 * previous
    current = bits[1:]
    if not np.any(current == 1) or not np.any(current == 0):
        raise ValueError("bits must contain both ones and zeros after the first")
    return float(np.min(corrected[current == 1])), float(np.max(corrected[current == 0]))


def final_spread(t, v, window=1e-6):
    """Final value (the time average over the last window of the record) and the largest
    departure from it within that window, relative to |final|."""
    t = check_time(t)
    v = check_signal("v", v, length=len(t))
    window = check_number("window", window, positive=True)
    if t[-1] - t[0] < window:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is shorter than the {window:g} s window")
    start = t[-1] - window
    final = _time_average(t, v, start, t[-1])
    if final == 0:
        raise ValueError("final value is zero, so a relative spread is undefined")
    inside = np.concatenate(([start], t[t > start]))
    return float(final), float(np.max(np.abs(np.interp(inside, t, v) - final)) / abs(final))


def settle_time(t, v, t_release, tolerance=0.05, final_window=1e-6, min_run=6e-6):
    """Time after t_release from which v stays within tolerance * |final| of its final value.

    The final value is the time average over the last final_window of the
    record. Returns 0 when v is already inside the band at release and
    math.inf when the last sample lies outside it.
    """
    t = check_time(t)
    v = check_signal("v", v, length=len(t))
    t_release = check_number("t_release", t_release)
    tolerance = check_number("tolerance", tolerance, positive=True)
    final_window = check_number("final_window", final_window, positive=True)
    min_run = check_number("min_run", min_run, nonnegative=True)
    if t_release < t[0]:
        raise ValueError(f"release at {t_release:g} s precedes the record start {t[0]:g} s")
    if t[-1] - t_release < min_run:
        raise ValueError(
            f"record holds {t[-1] - t_release:g} s after release, at least {min_run:g} s are needed"
        )
    if final_window > t[-1] - t_release:
        raise ValueError("final window reaches back before the release")

    final = _time_average(t, v, t[-1] - final_window, t[-1])
    band = tolerance * abs(final)
    if band == 0:
        raise ValueError("final value is zero, so a relative band is undefined")

    # Last excursion after release
    t_after = np.concatenate(([t_release], t[t > t_release]))
    excess = np.abs(np.interp(t_after, t, v) - final) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t_after) - 1:
        return math.inf

    fraction = excess[last] / (excess[last] - excess[last + 1])
    t_enter = t_after[last] + fraction * (t_after[last + 1] - t_after[last])
    return float(t_enter - t_release)


# TONES

def tone_amplitude(t, v, f, t_start, t_stop):
    """Amplitude of the tone at f, by a DFT over whole periods from t_start.

    The window is cut to the largest whole number of periods that fits in
    t_start..t_stop, and v is resampled onto a uniform grid first because
    ngspice steps are not uniform.
    """
    t = check_time(t)
    v = check_signal("v", v, length=len(t))
    f = check_number("f", f, positive=True)
    t_start, t_stop = _window(t, t_start, t_stop)

    periods = math.floor((t_stop - t_start) * f * (1 + 1e-12))
    if periods < 1:
        raise ValueError(f"window {t_stop - t_start:g} s holds no whole period of {f:g} Hz")
    duration = periods / f

    raw_points = np.count_nonzero((t >= t_start) & (t <= t_start + duration))
    points = max(64 * periods, 2 * raw_points)
    grid = t_start + np.arange(points) * (duration / points)
    uniform = np.interp(grid, t, v)
    phasor = np.sum(uniform * np.exp(-2j * np.pi * f * grid)) / points
    return float(2 * abs(phasor))


def peaking_db(t, vout, f_hi, f_lo, t_start, t_stop):
    """Gain at f_hi over gain at f_lo, in dB, from one output record with both tones.

    The two input tones are assumed equal in amplitude, so the ratio of the
    output amplitudes is the ratio of the gains. Both tones are taken over
    the same whole number of f_lo periods, and f_hi must be a whole multiple
    of f_lo so that neither tone leaks into the other's DFT.
    """
    f_hi = check_number("f_hi", f_hi, positive=True)
    f_lo = check_number("f_lo", f_lo, positive=True)
    ratio = f_hi / f_lo
    if ratio < 1.5 or abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise ValueError(f"f_hi {f_hi:g} Hz must be a whole multiple of f_lo {f_lo:g} Hz")
    t_start = check_number("t_start", t_start)
    t_stop = check_number("t_stop", t_stop)
    periods = math.floor((t_stop - t_start) * f_lo * (1 + 1e-12))
    if periods < 1:
        raise ValueError(f"window {t_stop - t_start:g} s holds no whole period of {f_lo:g} Hz")
    t_stop = t_start + periods / f_lo

    high = tone_amplitude(t, vout, f_hi, t_start, t_stop)
    low = tone_amplitude(t, vout, f_lo, t_start, t_stop)
    if high == 0 or low == 0:
        raise ValueError("a tone has zero amplitude at the output")
    return float(20 * math.log10(high / low))


# ENERGY

def average_power(t, volts, current, t_start, t_stop):
    """Average power in W that a voltage source delivers over the window.

    ngspice gives the current into the positive node of the source, so a
    supply that delivers power shows a negative current and P = -V * I.
    """
    t = check_time(t)
    current = check_signal("current", current, length=len(t))
    if np.ndim(volts) == 0:
        volts = np.full(len(t), check_number("volts", volts))
    else:
        volts = check_signal("volts", volts, length=len(t))
    t_start, t_stop = _window(t, t_start, t_stop)
    return float(_time_average(t, -volts * current, t_start, t_stop))


def energy_pj_per_bit(t, supplies, t_start, t_stop, bit_rate=1.65e9):
    """Weighted average supply power over the window, per bit, in pJ.

    supplies maps a name to (volts, current, weight) with the current as
    ngspice reports it for the source.
    """
    if not supplies:
        raise ValueError("no supplies given")
    bit_rate = check_number("bit_rate", bit_rate, positive=True)

    total = 0.0
    for name, entry in supplies.items():
        try:
            volts, current, weight = entry
        except (TypeError, ValueError) as error:
            raise ValueError(f"supply {name!r} must be (volts, current, weight)") from error
        weight = check_number(f"weight of {name}", weight, nonnegative=True)
        power = average_power(t, volts, current, t_start, t_stop)
        if power < -ABSORBED_POWER_LIMIT:
            raise ValueError(
                f"supply {name!r} absorbs {-power * 1e3:.3g} mW, check the sign of its current"
            )
        total += weight * power
    return total / bit_rate * 1e12


def lane_energy(t, currents, volts, t_start, t_stop, bit_rate=1.65e9):
    """Energy per bit of the lane, with vdd counted fully and vdd_det by a third.

    currents maps the supply names vdd, vdd_det and optionally vdd_ckterm
    and bench to the source currents. volts is one voltage for all or a
    dict by the same names. Returns (energy in pJ, power of each supply in
    mW), where the powers are unweighted.
    """
    unknown = set(currents) - set(LANE_SUPPLY_WEIGHTS)
    if unknown:
        raise ValueError(f"unknown lane supplies: {', '.join(sorted(unknown))}")
    missing = {"vdd", "vdd_det"} - set(currents)
    if missing:
        raise ValueError(f"missing lane supplies: {', '.join(sorted(missing))}")
    if isinstance(volts, dict):
        absent = set(currents) - set(volts)
        if absent:
            raise ValueError(f"no voltage given for {', '.join(sorted(absent))}")
        supply_volts = {name: volts[name] for name in currents}
    else:
        supply_volts = {name: volts for name in currents}

    supplies = {
        name: (supply_volts[name], current, LANE_SUPPLY_WEIGHTS[name])
        for name, current in currents.items()
    }
    energy = energy_pj_per_bit(t, supplies, t_start, t_stop, bit_rate)
    powers_mw = {
        name: average_power(t, supply_volts[name], current, t_start, t_stop) * 1e3
        for name, current in currents.items()
    }
    return energy, powers_mw


# LANE RUN LENGTH

def _lead_bits(delay_s, ui, pipeline_bits, guard_bits):
    delay_s = check_number("delay_s", delay_s, nonnegative=True)
    ui = check_number("ui", ui, positive=True)
    pipeline_bits = check_count("pipeline_bits", pipeline_bits)
    guard_bits = check_count("guard_bits", guard_bits)
    # Round the delay to 1e-9 UI first, so that a delay of whole UIs does not gain a bit.
    delay_bits = math.ceil(round(delay_s / ui, 9))
    return delay_bits + pipeline_bits + guard_bits


def bits_to_simulate(delay_s, ui, pipeline_bits, min_compared=127, guard_bits=32):
    """Bits the lane bench must simulate, in whole 16-bit words.

    The channel delay, the pipeline and the guard bits pass before the
    first compared bit, and min_compared bits must follow.
    """
    min_compared = check_count("min_compared", min_compared, minimum=1)
    needed = _lead_bits(delay_s, ui, pipeline_bits, guard_bits) + min_compared
    return 16 * math.ceil(needed / 16)


def compared_bits(n_sim, delay_s, ui, pipeline_bits, guard_bits=32):
    """Bits left for comparison after delay, pipeline and guard in n_sim simulated bits."""
    n_sim = check_count("n_sim", n_sim, minimum=1)
    compared = n_sim - _lead_bits(delay_s, ui, pipeline_bits, guard_bits)
    if compared < 1:
        raise ValueError(f"{n_sim} simulated bits leave none to compare")
    return compared
