import math

import numpy as np
import skrf as rf
from skrf.network import a2s, z2s

from model import channel
from model.measure import check_number, check_signal

# Everything here is one leg of the differential lane in odd mode, at 50 ohm, which carries
# the differential voltages unchanged as ratios.
Z0 = 50.0
SOURCE_RESISTANCE = 50.0  # back-termination of the current-mode driver
PAD_CAPACITANCE = 200e-15
SYMBOL_VOLTS = 1.0  # open-circuit differential step of a full symbol, 10 mA steered through 2 x 50 ohm
EDGE = 100e-12
UI = 1 / 1.65e9
DC_STAND_IN = 1e3  # the networks are evaluated here in place of 0 Hz
RECORD_BEFORE = 10  # UI kept before the pulse peak
RECORD_AFTER = 60  # UI kept after it


# RESPONSE TABLES
def check_response(freqs, values, name):
    """A measured response as (increasing frequencies, finite complex values)."""
    freqs = check_signal(f"{name} frequencies", freqs, min_length=4)
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ValueError(f"{name} frequencies must be positive and increase strictly")
    values = np.asarray(values, dtype=complex)
    if values.shape != freqs.shape:
        raise ValueError(f"{name} holds {values.size} values for {freqs.size} frequencies")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ValueError(f"{name} holds NaN, infinite or zero values")
    return freqs, values


def resample(freqs, values, grid, name="response", above=None):
    """Complex response moved onto another frequency grid.

    Log magnitude and unwrapped phase are interpolated over log frequency. Below the table
    the lowest entry holds; above it the value is `above` (the highest entry when None),
    so a response measured to well past the signal band can be cut to zero there.
    """
    freqs, values = check_response(freqs, values, name)
    grid = np.asarray(grid, dtype=float)
    log_f = np.log(freqs)
    log_grid = np.log(np.clip(grid, freqs[0], freqs[-1]))
    magnitude = np.exp(np.interp(log_grid, log_f, np.log(np.abs(values))))
    phase = np.interp(log_grid, log_f, np.unwrap(np.angle(values)))
    result = magnitude * np.exp(1j * phase)
    if above is not None:
        result = np.where(grid > freqs[-1], above, result)
    return result


# NETWORKS
def frequency(freqs):
    return rf.Frequency.from_f(np.maximum(np.asarray(freqs, dtype=float), DC_STAND_IN), unit="hz")


def media(freqs):
    return rf.media.DefinedGammaZ0(frequency=frequency(freqs), z0_port=Z0, z0=Z0)


def source_network(freqs):
    return media(freqs).resistor(SOURCE_RESISTANCE)


def cable_network(freqs, cable_db):
    """The project's RLGC cable model as a two-port."""
    f = frequency(freqs)
    return rf.Network(frequency=f, s=a2s(channel.abcd(f.f, cable_db), z0=Z0), z0=Z0)


def pad_network(freqs, capacitance=PAD_CAPACITANCE):
    return media(freqs).shunt_capacitor(capacitance)


def receiver_network(freqs, z_leg):
    """The receiver's input (termination and CTLE input) as a shunt impedance to ground."""
    f = frequency(freqs)
    z_leg = np.asarray(z_leg, dtype=complex)
    if z_leg.shape != f.f.shape:
        raise ValueError(f"{z_leg.size} receiver impedances for {f.f.size} frequencies")
    load = rf.Network(frequency=f, s=z2s(z_leg[:, None, None], z0=Z0), z0=Z0)
    return media(freqs).shunt(load)


def link_network(freqs, cable_db, z_leg, pad=PAD_CAPACITANCE):
    """Source resistance, cable, pad and receiver in cascade, open at the far port."""
    network = source_network(freqs) ** cable_network(freqs, cable_db)
    if pad:
        network = network ** pad_network(freqs, pad)
    return network ** receiver_network(freqs, z_leg)


def pin_transfer(freqs, cable_db, z_leg, pad=PAD_CAPACITANCE):
    """Pin voltage per volt of open-circuit source. With the far port open, V2/V1 = 1/A."""
    return 1.0 / link_network(freqs, cable_db, z_leg, pad).a[:, 0, 0]


# PULSE RESPONSE
def fft_grid(cable_db, ui=UI, dt=5e-12, span_ui=RECORD_AFTER + 20):
    span = channel.delay_s(cable_db) + span_ui * ui
    n = 1 << math.ceil(math.log2(span / dt))
    return n, dt


def dc_from_first_bin(response):
    """A response on an FFT grid with its DC bin set to the first bin's value.

    The dcoc loop takes the CTLE's gain to zero below its corner, which lies under 1 MHz
    while the grid's first bin lies near 3 MHz. In the record's periodic sum a DC bin of zero
    would pull every cursor down by the pulse's whole area spread over the record, where the
    real tail spreads it over microseconds. The DC bin therefore follows the first bin, and
    the loop's slow wander on PRBS7 is left to the margin budget.
    """
    response = np.array(response, dtype=complex)
    if response.size < 2:
        raise ValueError("a response needs a DC bin and at least one more")
    response[0] = response[1]
    return response


def pulse_response(ac_freqs, ctle, z_leg, cable_db, ui=UI, dt=5e-12, edge=EDGE, pad=PAD_CAPACITANCE):
    """Differential CTLE output for one full symbol, from the launch of its leading edge.

    ctle is the measured transfer from the pins to the CTLE output and z_leg the receiver's
    input impedance of one leg, both on ac_freqs. The source swings the open-circuit voltage
    by SYMBOL_VOLTS for one UI with linear edges of `edge` centred on both transitions, so
    the result is the pulse for a source of +-A that the peak-distortion code expects.
    The record is cut to RECORD_BEFORE UI before its peak (or its start) and RECORD_AFTER
    UI after.
    """
    ui = check_number("ui", ui, positive=True)
    dt = check_number("dt", dt, positive=True)
    if not 0 <= edge < ui:
        raise ValueError("edge must lie in [0, ui)")
    n, dt = fft_grid(cable_db, ui, dt)
    freqs = np.fft.rfftfreq(n, dt)

    # Symbol spectrum
    s = 2j * np.pi * freqs
    safe_s = np.where(freqs > 0, s, 1.0)
    symbol = SYMBOL_VOLTS * np.where(freqs > 0, (1 - np.exp(-s * ui)) / safe_s, ui) * np.sinc(freqs * edge)

    # Link and CTLE
    z_grid = resample(ac_freqs, z_leg, freqs, "receiver impedance")
    ctle_grid = dc_from_first_bin(resample(ac_freqs, ctle, freqs, "CTLE response", above=0.0))
    spectrum = symbol * pin_transfer(freqs, cable_db, z_grid, pad) * ctle_grid

    t = np.arange(n) * dt
    v = np.fft.irfft(spectrum, n) / dt
    peak = int(np.argmax(v))
    keep = (t >= t[peak] - RECORD_BEFORE * ui) & (t <= t[peak] + RECORD_AFTER * ui)
    if t[keep][-1] >= t[-1]:
        raise ValueError("pulse record is too short for the cable's delay")
    return t[keep], v[keep]


# DC CONTENT
MIDBAND = 10e6  # a decade above the dcoc loop's highest corner, still below the CTLE's zero


def held_symbol_level(ac_freqs, ctle, z_leg, cable_db, f_mid=MIDBAND, pad=PAD_CAPACITANCE):
    """CTLE output for a full symbol held for good, as the dcoc loop meets it.

    The pins see the symbol through the link at DC. The front end passes it with its gain at
    f_mid, where the loop no longer acts and the CTLE has not yet lifted, so this is the gain
    that the loop's correction has to cancel.
    """
    freqs, ctle = check_response(ac_freqs, ctle, "CTLE response")
    _, z_leg = check_response(freqs, z_leg, "receiver impedance")
    f_mid = check_number("f_mid", f_mid, positive=True)
    if not freqs[0] < f_mid < freqs[-1]:
        raise ValueError(f"{f_mid:g} Hz lies outside the CTLE response's {freqs[0]:g} to {freqs[-1]:g} Hz")
    gain = abs(resample(freqs, ctle, [f_mid])[0])
    pins = abs(pin_transfer(np.array([0.0]), cable_db, z_leg[:1], pad)[0])
    return SYMBOL_VOLTS * pins * gain


def blanking_shift(level, ones, bits=10):
    """Data against the threshold after the dcoc loop has settled on a stream of `ones` in
    `bits`, for a held-symbol level `level`.

    The loop has cancelled the stream's mean, which balanced data no longer carry, so a
    stream heavy in ones leaves the data low.
    """
    level = check_number("level", level, positive=True)
    if not (isinstance(bits, int) and bits > 0 and isinstance(ones, int) and 0 <= ones <= bits):
        raise ValueError(f"{ones} ones in {bits} bits is no stream")
    return -(2 * ones / bits - 1) * level


# PULSE FROM A SEQUENCE
def fitted_pulse(t, v, bits, t_start, ui, first_cursor, cursors, step):
    """The linear pulse that best explains a record of a sequence, by least squares.

    The record v(t) holds the response to bits sent from t_start, one each ui, with bit n's
    leading edge at t_start + n * ui. At each offset in steps of `step` over one ui, the record
    sampled at t_start + n * ui + offset is fitted by sum over k of p(k * ui + offset) times
    the symbol of bit n - k, plus a constant, for k from first_cursor on for `cursors` terms.
    Only samples whose whole history lies inside the sequence are fitted. Returns the pulse
    on a grid from first_cursor * ui, for a symbol of +1 against the balanced line, and the
    rms of what the fit leaves.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("the record needs rising times and one value each")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits must be 0 or 1")
    ui = check_number("ui", ui, positive=True)
    step = check_number("step", step, positive=True)
    if cursors < 2 or first_cursor < 0:
        raise ValueError("at least two cursors from a cursor at or after the launch")
    symbols = 2.0 * bits - 1.0
    rows = np.arange(first_cursor + cursors - 1, len(bits))
    if rows.size < 2 * (cursors + 1):
        raise ValueError(f"{rows.size} samples for {cursors + 1} unknowns")
    design = np.ones((rows.size, cursors + 1))
    for column in range(cursors):
        design[:, column] = symbols[rows - first_cursor - column]
    offsets = np.arange(0.0, ui - step / 2, step)
    times = t_start + rows[:, None] * ui + offsets[None, :]
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("the record does not cover every fitted sample")
    samples = np.interp(times, t, v)
    solution, _, rank, _ = np.linalg.lstsq(design, samples, rcond=None)
    if rank < cursors + 1:
        raise ValueError("the sequence does not tell the cursors apart")
    residual = float(np.sqrt(np.mean((design @ solution - samples) ** 2)))
    grid = (first_cursor + np.arange(cursors))[:, None] * ui + offsets[None, :]
    return grid.reshape(-1), solution[:cursors].reshape(-1), residual
