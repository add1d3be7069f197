import math
import re
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq, nnls

# CABLE PER METRE, ONE LEG (ODD MODE)
Z0 = 50.0
DELAY_PER_M = 5.0e-9
L_PER_M = Z0 * DELAY_PER_M  # 250 nH/m
C_PER_M = DELAY_PER_M / Z0  # 100 pF/m
R_DC_PER_M = 0.21  # 28 AWG copper, one conductor
R_SKIN_825 = 5.3  # ohm/m at 825 MHz, skin and proximity together
TAN_DELTA = 0.002

F_NYQUIST = 825e6
F_FIT_LOW = 10e6
F_FIT_HIGH = 5e9

# LUMPED FORM
MIN_SECTIONS = 16
SECTION_DELAY = 30e-12  # LC cell cutoff near 10 GHz
MIN_LADDER_DELAY = 0.3e-9
LADDER_FRACTION = 0.01  # of the cable delay, so the ladder C stays well above the dielectric branch C
SKIN_CORNERS = np.geomspace(3e6, 20e9, 6)
DIELECTRIC_CORNERS = np.geomspace(3e6, 20e9, 6)


def _check_db(cable_db):
    value = float(cable_db)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"cable_db must be a positive finite number, got {cable_db!r}")
    return value


# BRANCH FITS
@lru_cache(maxsize=None)
def _skin_branches():
    """R_k || L_k branches per metre whose sum fits R_SKIN_825*sqrt(f/825 MHz)."""
    freqs = np.geomspace(F_FIT_LOW, F_FIT_HIGH, 200)
    target = R_SKIN_825 * np.sqrt(freqs / F_NYQUIST)
    x = (freqs[:, None] / SKIN_CORNERS[None, :]) ** 2
    basis = x / (1.0 + x)  # real part of R||L per ohm of R
    weights, _ = nnls(basis / target[:, None], np.ones_like(freqs))
    keep = weights > 0.0
    resistances = weights[keep]
    inductances = resistances / (2 * np.pi * SKIN_CORNERS[keep])
    return tuple(zip(resistances, inductances))


@lru_cache(maxsize=None)
def _dielectric_branches():
    """Series R_k-C_k branches per metre whose sum fits w*C*tan(delta)."""
    freqs = np.geomspace(F_FIT_LOW, F_FIT_HIGH, 200)
    target = 2 * np.pi * freqs * C_PER_M * TAN_DELTA
    x = (freqs[:, None] / DIELECTRIC_CORNERS[None, :]) ** 2
    basis = x / (1.0 + x)  # real part of R-C per siemens of 1/R
    weights, _ = nnls(basis / target[:, None], np.ones_like(freqs))
    keep = weights > 0.0
    resistances = 1.0 / weights[keep]
    capacitances = weights[keep] / (2 * np.pi * DIELECTRIC_CORNERS[keep])
    return tuple(zip(resistances, capacitances))


# SECTION VALUES
@lru_cache(maxsize=None)
def _network(length):
    """Element values of the ladder and the T line delay for a cable of this length."""
    physical_delay = length * DELAY_PER_M
    ladder_delay = min(max(MIN_LADDER_DELAY, LADDER_FRACTION * physical_delay), 0.5 * physical_delay)
    sections = max(MIN_SECTIONS, math.ceil(ladder_delay / SECTION_DELAY))

    # Ladder L and C are scaled down to the ladder delay, while R and G keep the whole length.
    ladder_l = Z0 * ladder_delay
    ladder_c = ladder_delay / Z0
    dielectric = [(r / length, c * length) for r, c in _dielectric_branches()]

    # Take the dielectric branches' own capacitance at 825 MHz out of the shunt C to hold 50 ohm there.
    w = 2 * np.pi * F_NYQUIST
    branch_y = sum(1j * w * c / (1 + 1j * w * r * c) for r, c in dielectric)
    shunt_c = ladder_c - branch_y.imag / w
    if shunt_c <= 0.2 * ladder_c:
        raise ValueError("dielectric branches outweigh the ladder capacitance")

    series = {
        "r": R_DC_PER_M * length,
        "l": ladder_l,
        "skin": [(r * length, l * length) for r, l in _skin_branches()],
    }
    shunt = {"c": shunt_c, "diel": dielectric}
    network = {
        "length": length,
        "sections": sections,
        "series": series,
        "shunt": shunt,
        "ladder_delay": ladder_delay,
    }
    network["td"] = physical_delay - _group_delay(_ladder_abcd, network, F_NYQUIST)
    return network


def _scaled_series(series, fraction):
    return {
        "r": series["r"] * fraction,
        "l": series["l"] * fraction,
        "skin": [(r * fraction, l * fraction) for r, l in series["skin"]],
    }


def _scaled_shunt(shunt, fraction):
    return {"c": shunt["c"] * fraction, "diel": [(r / fraction, c * fraction) for r, c in shunt["diel"]]}


def _cells(network):
    """Ladder as symmetric T cells: half series, shunt, half series, merged between cells."""
    sections = network["sections"]
    half = _scaled_series(network["series"], 0.5 / sections)
    full = _scaled_series(network["series"], 1.0 / sections)
    shunt = _scaled_shunt(network["shunt"], 1.0 / sections)
    cells = [("series", half)]
    for index in range(sections):
        cells.append(("shunt", shunt))
        cells.append(("series", full if index < sections - 1 else half))
    return cells


# ABCD ANALYSIS
def _series_z(series, s):
    z = series["r"] + s * series["l"]
    for r, l in series["skin"]:
        z = z + r * s * l / (r + s * l)
    return z


def _shunt_y(shunt, s):
    y = s * shunt["c"]
    for r, c in shunt["diel"]:
        y = y + s * c / (1 + s * r * c)
    return y


def _ladder_abcd(network, freqs):
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    a = np.ones_like(s)
    b = np.zeros_like(s)
    c = np.zeros_like(s)
    d = np.ones_like(s)
    for kind, values in _cells(network):
        if kind == "series":
            z = _series_z(values, s)
            b = a * z + b
            d = c * z + d
        else:
            y = _shunt_y(values, s)
            a = a + b * y
            c = c + d * y
    return a, b, c, d


def _s21_from_abcd(a, b, c, d):
    return 2.0 / (a + b / Z0 + c * Z0 + d)


def _group_delay(abcd_function, network, freq, step=1e6):
    freqs = np.array([freq - step, freq + step])
    phase = np.unwrap(np.angle(_s21_from_abcd(*abcd_function(network, freqs))))
    return -(phase[1] - phase[0]) / (2 * np.pi * (freqs[1] - freqs[0]))


def _cable_abcd(network, freqs):
    a, b, c, d = _ladder_abcd(network, freqs)
    theta = 2 * np.pi * np.asarray(freqs, dtype=float) * network["td"]
    line_a = np.cos(theta)
    line_b = 1j * Z0 * np.sin(theta)
    line_c = 1j * np.sin(theta) / Z0
    return a * line_a + b * line_c, a * line_b + b * line_a, c * line_a + d * line_c, c * line_b + d * line_a


def _s21_length(freqs, length):
    return _s21_from_abcd(*_cable_abcd(_network(length), freqs))


# PUBLIC API
@lru_cache(maxsize=None)
def length_m(cable_db):
    """Length whose lumped model has cable_db of insertion loss at 825 MHz."""
    target = _check_db(cable_db)

    def error(length):
        return -20 * np.log10(abs(_s21_length(np.array([F_NYQUIST]), length)[0])) - target

    upper = 1.0
    while error(upper) < 0:
        upper *= 2
    return brentq(error, 1e-3, upper, xtol=1e-6)


def delay_s(cable_db):
    """One-way group delay of the lumped model at 825 MHz (ladder plus T line)."""
    network = _network(length_m(cable_db))
    return float(_group_delay(_cable_abcd, network, F_NYQUIST))


def s21(freqs_hz, cable_db):
    """Differential S21 (100 ohm reference) of the lumped model, equal to one leg's S21 at 50 ohm."""
    freqs = np.asarray(freqs_hz, dtype=float)
    if np.any(~np.isfinite(freqs)) or np.any(freqs < 0):
        raise ValueError("frequencies must be finite and not negative")
    return _s21_length(freqs, length_m(cable_db))


def abcd(freqs_hz, cable_db):
    """ABCD matrices of one leg of the lumped model, shape (frequencies, 2, 2)."""
    freqs = np.asarray(freqs_hz, dtype=float)
    if np.any(~np.isfinite(freqs)) or np.any(freqs < 0):
        raise ValueError("frequencies must be finite and not negative")
    a, b, c, d = _cable_abcd(_network(length_m(cable_db)), freqs)
    return np.stack([np.stack([a, b], axis=-1), np.stack([c, d], axis=-1)], axis=-2)


def loss_db(freq_hz, cable_db):
    return -20 * np.log10(np.abs(s21(freq_hz, cable_db)))


def pulse_response(cable_db, ui=1 / 1.65e9, dt=5e-12, n=None, edge=0.0):
    """Far-end voltage per volt of open-circuit source for a 1-UI pulse.

    The source has 50 ohm and the far end is 50 ohm to ground, so the far end sees s21/2
    of the open-circuit voltage. Time zero is the middle of the pulse's leading edge, and
    edge is the 0-100% time of linear ramps centred on both transitions.
    """
    for value in (ui, dt):
        if not (math.isfinite(value) and value > 0):
            raise ValueError("ui and dt must be positive")
    if not (math.isfinite(edge) and 0 <= edge < ui):
        raise ValueError("edge must lie in [0, ui)")
    if n is None:
        span = delay_s(cable_db) + 40 * ui
        n = 1 << math.ceil(math.log2(span / dt))

    freqs = np.fft.rfftfreq(n, dt)
    s = 2j * np.pi * freqs
    safe_s = np.where(freqs > 0, s, 1.0)
    pulse = np.where(freqs > 0, (1 - np.exp(-s * ui)) / safe_s, ui)
    spectrum = 0.5 * s21(freqs, cable_db) * pulse * np.sinc(freqs * edge)

    t = np.arange(n) * dt
    v = np.fft.irfft(spectrum, n) / dt
    return t, v


# SPICE TEXT
def spice_subckt(cable_db, name="cable"):
    network = _network(length_m(cable_db))
    cells = _cells(network)
    lines = [
        f"* {cable_db:g} dB at 825 MHz, {network['length']:.3f} m of 28 AWG pair, "
        f"{delay_s(cable_db) * 1e9:.3f} ns",
        f".subckt {name} in_p in_n out_p out_n",
    ]
    for leg in ("p", "n"):
        lines.extend(_leg_lines(leg, cells, network["td"]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _leg_lines(leg, cells, td):
    # The delay comes first, so the ladder stays quiet until the signal arrives and the
    # simulator can take long steps through the flight time.
    lines = [f"* LEG {leg.upper()}", f"t{leg} in_{leg} 0 {leg}_far 0 z0={Z0:g} td={td:.6e} rel=10"]
    node = f"{leg}_far"
    series_index = 0
    shunt_index = 0
    for kind, values in cells:
        if kind == "series":
            tag = f"{leg}{series_index}"
            after_r = f"{leg}_r{series_index}"
            after_l = f"{leg}_l{series_index}"
            end = f"{leg}_c{series_index}"
            lines.append(f"r{tag} {node} {after_r} {values['r']:.6e}")
            lines.append(f"l{tag} {after_r} {after_l} {values['l']:.6e}")
            previous = after_l
            if not values["skin"]:
                end = after_l
            for k, (r, l) in enumerate(values["skin"]):
                following = end if k == len(values["skin"]) - 1 else f"{leg}_s{series_index}_{k}"
                lines.append(f"r{tag}s{k} {previous} {following} {r:.6e}")
                lines.append(f"l{tag}s{k} {previous} {following} {l:.6e}")
                previous = following
            node = end
            series_index += 1
        else:
            tag = f"{leg}{shunt_index}"
            lines.append(f"c{tag} {node} 0 {values['c']:.6e}")
            for k, (r, c) in enumerate(values["diel"]):
                middle = f"{leg}_d{shunt_index}_{k}"
                lines.append(f"r{tag}d{k} {node} {middle} {r:.6e}")
                lines.append(f"c{tag}d{k} {middle} 0 {c:.6e}")
            shunt_index += 1
    last = re.compile(rf"(?<=\s){re.escape(node)}(?=\s|$)")
    return [last.sub(f"out_{leg}", line) for line in lines]


# FITTED FORM FOR THE CLOCK LANE
# The clock lane needs the cable's response at the harmonics of 165 MHz only, and the ladder's
# hundreds of small branches set the simulator's step and matrix size. A vector fit of the
# ladder's own S-matrix, behind the same lossless T line, replaces them. The ladder's delay is
# left inside the fit, because a fit of S21 advanced by that delay is no longer causal and
# the poles cannot follow it.
FIT_HIGH = 4e9
FIT_POINTS = 801
FIT_REAL_POLES = 2
FIT_COMPLEX_POLES = 16
FIT_MAX_ERROR = 1e-3  # largest |S| error at DC and at the clock's odd harmonics to FIT_HIGH
# A series resistance has a singular value of exactly 1 at DC (both ports driven alike pass
# it without loss), so the fit sits on the passivity bound there and is allowed this much.
FIT_GAIN_MARGIN = 1e-6
CLOCK_FREQ = 165e6


def ladder_s(freqs, cable_db):
    """S-matrix (frequencies, 2, 2) of the ladder alone, without the T line, at 50 ohm."""
    network = _network(length_m(cable_db))
    a, b, c, d = _ladder_abcd(network, np.asarray(freqs, dtype=float))
    den = a + b / Z0 + c * Z0 + d
    s = np.empty((len(a), 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / Z0 - c * Z0 - d) / den
    s[:, 1, 1] = (-a + b / Z0 - c * Z0 + d) / den
    s[:, 0, 1] = (2 * (a * d - b * c)) / den
    s[:, 1, 0] = 2 / den
    return s


def clock_check_freqs():
    """DC and the odd harmonics of the forwarded clock up to the top of the fit."""
    harmonics = np.arange(1, int(FIT_HIGH / CLOCK_FREQ) + 1, 2) * CLOCK_FREQ
    return np.concatenate(([0.0], harmonics))


@lru_cache(maxsize=None)
def ladder_fit(cable_db):
    """Vector fit of the ladder's S-matrix with common poles, as a scikit-rf VectorFitting.

    Fails when a pole is unstable, when the largest singular value of the fitted S-matrix
    exceeds 1 + FIT_GAIN_MARGIN anywhere to three times the fit's top, or when the fit misses
    the ladder by more than FIT_MAX_ERROR at DC or at any odd harmonic of the clock.
    """
    import logging
    import warnings

    import skrf

    freqs = np.linspace(0.0, FIT_HIGH, FIT_POINTS)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), s=ladder_s(freqs, cable_db), z0=Z0)
    fit = skrf.vectorFitting.VectorFitting(network)
    skrf_log = logging.getLogger("skrf")
    level = skrf_log.level
    skrf_log.setLevel(logging.ERROR)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            fit.vector_fit(n_poles_real=FIT_REAL_POLES, n_poles_cmplx=FIT_COMPLEX_POLES,
                           fit_constant=True, fit_proportional=False)
    finally:
        skrf_log.setLevel(level)
    error = fit_error(fit, cable_db)
    if error > FIT_MAX_ERROR:
        raise ValueError(f"the {cable_db:g} dB ladder fit misses by {error:.2e} at the clock harmonics")
    if np.any(fit.poles.real >= 0):
        raise ValueError(f"the {cable_db:g} dB ladder fit has an unstable pole")
    gain = fit_gain(fit)
    if gain > 1 + FIT_GAIN_MARGIN:
        raise ValueError(f"the {cable_db:g} dB ladder fit has a gain of {gain:.7f}, so it is not passive")
    return fit


def fit_gain(fit):
    """Largest singular value of a fitted S-matrix from DC to three times the fit's top."""
    freqs = np.linspace(0.0, 3 * FIT_HIGH, 3 * FIT_POINTS)
    return float(np.max(np.linalg.svd(fit_response(fit, freqs), compute_uv=False)))


def fit_response(fit, freqs):
    freqs = np.asarray(freqs, dtype=float)
    return np.stack([np.stack([fit.get_model_response(i, j, freqs) for j in range(2)], axis=-1)
                     for i in range(2)], axis=-2)


def fit_error(fit, cable_db):
    """Largest |S| error of a ladder fit at DC and at the clock's odd harmonics."""
    freqs = clock_check_freqs()
    return float(np.max(np.abs(fit_response(fit, freqs) - ladder_s(freqs, cable_db))))


def fitted_s21(freqs_hz, cable_db):
    """S21 of the fitted form: the T line, then the fitted ladder."""
    freqs = np.asarray(freqs_hz, dtype=float)
    network = _network(length_m(cable_db))
    return fit_response(ladder_fit(cable_db), freqs)[:, 1, 0] * np.exp(-2j * np.pi * freqs * network["td"])


def fitted_subckt(cable_db, name="cable_fit"):
    """The cable's fitted form in SPICE: per leg the same T line as the ladder's, then the fit.

    Same ports as spice_subckt.
    """
    network = _network(length_m(cable_db))
    fit = ladder_fit(cable_db)
    inner = f"{name}_ladder"
    lines = [
        f"* {cable_db:g} dB at 825 MHz, {network['length']:.3f} m of 28 AWG pair, {delay_s(cable_db) * 1e9:.3f} ns, "
        f"ladder as a vector fit of order {fit.get_model_order(fit.poles)}",
        *_state_space_lines(fit, inner),
        f".subckt {name} in_p in_n out_p out_n",
    ]
    for leg in ("p", "n"):
        lines.append(f"t{leg} in_{leg} 0 {leg}_far 0 z0={Z0:g} td={network['td']:.6e} rel=10")
        lines.append(f"x{leg} {leg}_far out_{leg} {inner}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _state_space_lines(fit, name):
    """A two-port subcircuit (ports 1 and 2 to ground) whose S-matrix at Z0 is the fit's.

    Each port is Z0 from a current-sensing source to ground, fed by controlled sources that
    give the reflected wave b = D a + sum of residue times state. Each pole's state is driven
    by the port's incident wave a = (V + Z0 I) / (2 sqrt(Z0)). The states are scaled by the
    pole's magnitude, so they carry about the wave's own amplitude and the capacitors are
    1/|p| farads; unscaled states on 1 F capacitors lie far below the simulator's tolerances.
    """
    wave_v = 1 / (2 * math.sqrt(Z0))
    wave_i = math.sqrt(Z0) / 2
    reflected = 2 / math.sqrt(Z0)
    poles = fit.poles
    lines = [f".subckt {name} p1 p2"]
    for i in range(2):
        lines += [f"* PORT {i + 1}", f"vsense{i + 1} p{i + 1} s{i + 1} 0", f"rport{i + 1} s{i + 1} 0 {Z0:g}"]
        for j in range(2):
            response = 2 * i + j
            constant = fit.constant_coeff[response]
            if constant:
                lines.append(f"gd{i + 1}{j + 1} 0 s{i + 1} p{j + 1} 0 {reflected * constant * wave_v:.12e}")
                lines.append(f"fd{i + 1}{j + 1} 0 s{i + 1} vsense{j + 1} {reflected * constant * wave_i:.12e}")
            for k, pole in enumerate(poles):
                size = abs(pole)
                residue = fit.residues[response, k] / size
                if pole.imag == 0:
                    lines.append(f"gr{k}_{i + 1}{j + 1} 0 s{i + 1} x{k}_{j + 1} 0 {reflected * residue.real:.12e}")
                else:
                    lines.append(f"gr{k}r_{i + 1}{j + 1} 0 s{i + 1} x{k}r_{j + 1} 0 {reflected * residue.real:.12e}")
                    lines.append(f"gr{k}i_{i + 1}{j + 1} 0 s{i + 1} x{k}i_{j + 1} 0 {reflected * residue.imag:.12e}")
        lines.append(f"* STATES DRIVEN BY PORT {i + 1}")
        for k, pole in enumerate(poles):
            size = abs(pole)
            if pole.imag == 0:
                state = f"x{k}_{i + 1}"
                lines += [f"c{state} {state} 0 {1 / size:.12e}", f"r{state} {state} 0 1",
                          f"g{state} 0 {state} p{i + 1} 0 {wave_v:.12e}",
                          f"f{state} 0 {state} vsense{i + 1} {wave_i:.12e}"]
            else:
                real, imag = f"x{k}r_{i + 1}", f"x{k}i_{i + 1}"
                lines += [f"c{real} {real} 0 {1 / size:.12e}", f"r{real} {real} 0 {-size / pole.real:.12e}",
                          f"g{real} 0 {real} p{i + 1} 0 {2 * wave_v:.12e}",
                          f"f{real} 0 {real} vsense{i + 1} {2 * wave_i:.12e}",
                          f"g{real}x 0 {real} {imag} 0 {pole.imag / size:.12e}",
                          f"c{imag} {imag} 0 {1 / size:.12e}", f"r{imag} {imag} 0 {-size / pole.real:.12e}",
                          f"g{imag}x 0 {imag} {real} 0 {-pole.imag / size:.12e}"]
    lines.append(f".ends {name}")
    return lines
