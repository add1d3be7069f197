import numpy as np
import pytest

from model import channel, link

UI = 1 / 1.65e9
AC_FREQS = np.geomspace(1e5, 40e9, 561)


def one_pole(freqs, pole=2e9, delay=80e-12, gain=1.5):
    return gain / (1 + 1j * freqs / pole) * np.exp(-2j * np.pi * freqs * delay)


# NETWORK CASCADE

@pytest.mark.parametrize("db", [4.0, 16.0])
def test_matched_receiver_sees_half_of_s21(db):
    freqs = np.array([1e6, 100e6, 825e6, 3e9])
    transfer = link.pin_transfer(freqs, db, np.full(freqs.size, 50.0 + 0j), pad=0.0)
    assert transfer == pytest.approx(channel.s21(freqs, db) / 2, rel=1e-9)


def test_pad_pole_and_divider():
    # 50 ohm source into the pad and a 75 ohm shunt: R/(R + 50) and a pole at 1/(2 pi (50 || 75) C)
    freqs = np.array([1e6, 1e9, 1 / (2 * np.pi * 30.0 * link.PAD_CAPACITANCE)])
    network = link.source_network(freqs) ** link.pad_network(freqs) ** link.receiver_network(freqs, np.full(3, 75.0 + 0j))
    transfer = 1 / network.a[:, 0, 0]
    expected = 0.6 / (1 + 2j * np.pi * freqs * 30.0 * link.PAD_CAPACITANCE)
    assert transfer == pytest.approx(expected, rel=1e-9)
    assert abs(transfer[2]) == pytest.approx(0.6 / np.sqrt(2), rel=1e-9)


def test_termination_mismatch_lowers_the_dc_level():
    freqs = np.array([1e3])
    high = link.pin_transfer(freqs, 4.0, np.array([58.5 + 0j]), pad=0.0)
    low = link.pin_transfer(freqs, 4.0, np.array([42.5 + 0j]), pad=0.0)
    dc = channel.abcd(freqs, 4.0)[0, 0, 1].real  # series resistance of one leg at DC
    assert high.real == pytest.approx(58.5 / (58.5 + 50 + dc), rel=1e-4)
    assert low.real == pytest.approx(42.5 / (42.5 + 50 + dc), rel=1e-4)


def test_receiver_needs_one_impedance_per_frequency():
    with pytest.raises(ValueError):
        link.receiver_network(np.array([1e6, 1e9]), np.array([50.0 + 0j]))


# RESAMPLING

def test_resample_one_pole_onto_a_linear_grid():
    grid = np.arange(0, 20e9, 6.1e6)
    values = link.resample(AC_FREQS, one_pole(AC_FREQS), grid)
    expected = one_pole(np.maximum(grid, AC_FREQS[0]))
    assert np.max(np.abs(values - expected)) < 2e-4


def test_resample_above_the_table():
    grid = np.array([1e9, 50e9])
    assert link.resample(AC_FREQS, one_pole(AC_FREQS), grid, above=0.0)[1] == 0
    assert link.resample(AC_FREQS, one_pole(AC_FREQS), grid)[1] == pytest.approx(one_pole(AC_FREQS[-1]))


@pytest.mark.parametrize("case", ["decreasing", "nan", "zero", "short", "length"])
def test_resample_garbled_table_fails(case):
    freqs, values = AC_FREQS.copy(), one_pole(AC_FREQS)
    if case == "decreasing":
        freqs = freqs[::-1]
    elif case == "nan":
        values[10] = np.nan
    elif case == "zero":
        values[10] = 0
    elif case == "short":
        freqs, values = freqs[:2], values[:2]
    else:
        values = values[:-1]
    with pytest.raises(ValueError):
        link.resample(freqs, values, np.array([1e9]))


# PULSE AT THE CTLE OUTPUT

@pytest.fixture(scope="module")
def flat_pulse():
    flat = np.full(AC_FREQS.size, 1.0 + 0j)
    return link.pulse_response(AC_FREQS, flat, np.full(AC_FREQS.size, 50.0 + 0j), 16.0, pad=0.0)


def test_pulse_of_a_matched_flat_receiver_is_the_cable_pulse(flat_pulse):
    t, v = flat_pulse
    t_ref, v_ref = channel.pulse_response(16.0, ui=UI, edge=link.EDGE)
    expected = 1.0 * np.interp(t, t_ref, v_ref)  # 1 V open-circuit step per symbol
    assert np.max(np.abs(v - expected)) < 2e-3 * np.max(expected)


def test_full_symbol_is_half_a_volt_into_a_match_on_a_short_cable():
    # 10 mA steered through two 50 ohm back-terminations, 1 Vppd into a matched load
    flat = np.full(AC_FREQS.size, 1.0 + 0j)
    t, v = link.pulse_response(AC_FREQS, flat, np.full(AC_FREQS.size, 50.0 + 0j), 0.05, pad=0.0)
    middle = np.argmin(np.abs(t - (channel.delay_s(0.05) + UI / 2)))
    assert v[middle] == pytest.approx(0.5, rel=0.01)


def test_pulse_keeps_the_cable_delay(flat_pulse):
    t, v = flat_pulse
    peak = t[np.argmax(v)]
    assert channel.delay_s(16.0) < peak < channel.delay_s(16.0) + 3 * UI
    assert t[0] == pytest.approx(peak - link.RECORD_BEFORE * UI, abs=5e-12)


def test_pulse_follows_the_ctle_gain_and_delay(flat_pulse):
    t, v = flat_pulse
    delayed = 2.0 * np.exp(-2j * np.pi * AC_FREQS * 100e-12)
    t_ctle, v_ctle = link.pulse_response(AC_FREQS, delayed, np.full(AC_FREQS.size, 50.0 + 0j), 16.0, pad=0.0)
    assert np.max(v_ctle) == pytest.approx(2 * np.max(v), rel=1e-3)
    assert t_ctle[np.argmax(v_ctle)] - t[np.argmax(v)] == pytest.approx(100e-12, abs=5e-12)


def test_dc_bin_follows_the_first_bin():
    response = np.array([0.0, 0.5 + 0.1j, 0.7, 0.9])
    fixed = link.dc_from_first_bin(response)
    assert fixed[0] == 0.5 + 0.1j
    assert np.array_equal(fixed[1:], response[1:])
    assert response[0] == 0.0
    with pytest.raises(ValueError):
        link.dc_from_first_bin([1.0])


def test_a_loop_corner_below_the_first_bin_leaves_the_pulse():
    freqs = np.logspace(5, 10.5, 400)
    flat = np.full(freqs.size, 1.0 + 0j)
    high_pass = flat * (1j * freqs / 3e5) / (1 + 1j * freqs / 3e5)
    z_leg = np.full(freqs.size, 50.0 + 0j)
    t, plain = link.pulse_response(freqs, flat, z_leg, 4)
    _, looped = link.pulse_response(freqs, high_pass, z_leg, 4)
    # Summed over every cursor, as peak distortion sums them. A zero DC bin gives about 0.6.
    step = int(round(link.UI / (t[1] - t[0])))
    assert np.sum(np.abs(looped - plain)[::step]) < 0.05 * np.max(plain)


# PULSE FROM A SEQUENCE

def record_of(bits, pulse, t_start=1e-9, ui=link.UI, dt=2e-12, offset=0.0):
    """The superposed response to bits with a known pulse(t) from each bit's launch, plus an offset."""
    t = np.arange(0.0, t_start + (len(bits) + 40) * ui, dt)
    symbols = 2.0 * np.asarray(bits) - 1.0
    v = offset + sum(s * pulse(t - t_start - n * ui) for n, s in enumerate(symbols))
    return t, v


def known_pulse(t):
    return np.where(t > 0, 0.3 * np.exp(-((t - 3 * link.UI) / link.UI) ** 2) - 0.05 * np.exp(-((t - 5 * link.UI) / (2 * link.UI)) ** 2), 0.0)


def test_a_linear_record_gives_back_its_pulse():
    from model import prbs
    bits = prbs.prbs7(300)
    t, v = record_of(bits, known_pulse, offset=0.02)
    grid, pulse, residual = link.fitted_pulse(t, v, bits, 1e-9, link.UI, 0, 12, 20e-12)
    assert residual < 1e-4
    assert np.max(np.abs(pulse - known_pulse(grid))) < 2e-3
    assert grid[np.argmax(pulse)] == pytest.approx(3 * link.UI, abs=45e-12)


def test_an_inverted_record_gives_an_inverted_pulse():
    from model import prbs
    bits = prbs.prbs7(300)
    t, v = record_of(bits, lambda x: -known_pulse(x))
    grid, pulse, _ = link.fitted_pulse(t, v, bits, 1e-9, link.UI, 0, 12, 20e-12)
    assert np.max(np.abs(pulse + known_pulse(grid))) < 2e-3
    assert np.min(pulse) < -0.25


def test_a_short_or_garbled_sequence_fails():
    from model import prbs
    bits = prbs.prbs7(300)
    t, v = record_of(bits, known_pulse)
    with pytest.raises(ValueError):
        link.fitted_pulse(t, v, bits[:20], 1e-9, link.UI, 0, 12, 20e-12)
    with pytest.raises(ValueError):
        link.fitted_pulse(t, v, [2] * 300, 1e-9, link.UI, 0, 12, 20e-12)
    with pytest.raises(ValueError):
        link.fitted_pulse(t[:1000], v[:1000], bits, 1e-9, link.UI, 0, 12, 20e-12)


# DC CONTENT

def flat_front_end(gain=0.4, loop_corner=300e3):
    """A front end flat at `gain` above a first-order loop corner, with a zero far above."""
    s = 1j * AC_FREQS
    return gain * (s / loop_corner) / (1 + s / loop_corner) * (1 + s / 500e6)


def test_held_symbol_takes_the_midband_gain_and_the_pins_at_dc():
    z_leg = np.full(AC_FREQS.size, 50.0 + 0j)
    level = link.held_symbol_level(AC_FREQS, flat_front_end(), z_leg, 16.0, pad=0.0)
    pins = abs(link.pin_transfer(np.array([0.0]), 16.0, z_leg[:1], pad=0.0)[0])
    assert pins == pytest.approx(0.5, rel=0.05)
    assert level == pytest.approx(0.4 * pins, rel=0.01)


def test_held_symbol_follows_the_gain_and_the_termination():
    match = np.full(AC_FREQS.size, 50.0 + 0j)
    high = np.full(AC_FREQS.size, 75.0 + 0j)
    base = link.held_symbol_level(AC_FREQS, flat_front_end(0.4), match, 4.0, pad=0.0)
    assert link.held_symbol_level(AC_FREQS, flat_front_end(0.8), match, 4.0, pad=0.0) == pytest.approx(2 * base, rel=1e-6)
    assert link.held_symbol_level(AC_FREQS, flat_front_end(0.4), high, 4.0, pad=0.0) > 1.15 * base


@pytest.mark.parametrize("f_mid", [1e3, 50e9, -1.0, float("nan")])
def test_held_symbol_outside_the_response_fails(f_mid):
    with pytest.raises(ValueError):
        link.held_symbol_level(AC_FREQS, flat_front_end(), np.full(AC_FREQS.size, 50.0 + 0j), 16.0, f_mid=f_mid)


def test_held_symbol_of_a_garbled_response_fails():
    ctle = flat_front_end()
    ctle[10] = np.nan
    with pytest.raises(ValueError):
        link.held_symbol_level(AC_FREQS, ctle, np.full(AC_FREQS.size, 50.0 + 0j), 16.0)


def test_blanking_shift_of_control_tokens():
    # 6 ones in 10 leave the data a fifth of the held level low, 4 in 10 as far high
    assert link.blanking_shift(0.2, 6) == pytest.approx(-0.04)
    assert link.blanking_shift(0.2, 4) == pytest.approx(0.04)
    assert link.blanking_shift(0.2, 5) == 0.0
    assert link.blanking_shift(0.2, 10) == pytest.approx(-0.2)


@pytest.mark.parametrize("ones, bits", [(11, 10), (-1, 10), (3, 0), (2.5, 10)])
def test_blanking_shift_of_no_stream_fails(ones, bits):
    with pytest.raises(ValueError):
        link.blanking_shift(0.2, ones, bits)
