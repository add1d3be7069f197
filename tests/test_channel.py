import subprocess

import numpy as np
import pytest

from benches import sources
from model import prbs
from model import channel

UI = 1 / 1.65e9
EDGE = 100e-12
AMPLITUDE = 20e-3
T_START = 1e-9
SUPPLY = 1.8
PULSE_CABLES = {"cable_short": 4.0, "cable_long": 16.0}
SMALL_PULSE = 1e-3
TOLERANCE = 0.03  # of the reference peak


# PULSE TRANSIENT
@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    t_stop = T_START + max(channel.delay_s(db) for db in PULSE_CABLES.values()) + 25 * UI

    lines = ["cable pulse check", f"vbench bench 0 {SUPPLY}"]
    for name, db in PULSE_CABLES.items():
        lines.append(channel.spice_subckt(db, name=name))
        lines.append(sources.data_source(f"tx_{name}", f"{name}_ip", f"{name}_in", [1], UI, T_START, "bench",
                                         amplitude=AMPLITUDE, edge=EDGE))
        lines.append(f"x{name} {name}_ip {name}_in {name}_op {name}_on {name}")
        lines.append(f"r{name}_fp {name}_op bench 50")
        lines.append(f"r{name}_fn {name}_on bench 50")

    # Small pulse on a second short cable
    lines.append(sources.pulse_source("tx_small", "small_ip", "small_in", T_START, UI, "bench",
                                      delta=SMALL_PULSE, amplitude=AMPLITUDE, edge=EDGE))
    lines.append("xsmall small_ip small_in small_op small_on cable_short")
    lines.append("rsmall_fp small_op bench 50")
    lines.append("rsmall_fn small_on bench 50")

    output = folder / "far_end.txt"
    names = list(PULSE_CABLES) + ["small"]
    probes = " ".join(f"v({name}_op)-v({name}_on)" for name in names)
    lines += [
        f".tran 10p {t_stop:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        f"wrdata {output} {probes}",
        ".endc",
        ".end",
    ]
    deck = folder / "cable_pulse.sp"
    deck.write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert output.exists(), result.stdout[-2000:]
    data = np.loadtxt(output)
    return {name: (data[:, 0], data[:, 1 + index]) for index, name in enumerate(names)}


def reference(db, times):
    """Expected far-end differential voltage, positive because a 1 pulls the n pin low."""
    t, v = channel.pulse_response(db, ui=UI, dt=2e-12, edge=EDGE)
    return AMPLITUDE * 50.0 * np.interp(times - T_START, t, v, left=0.0)


def worst_error(simulated, expected):
    return np.max(np.abs(simulated - expected)) / np.max(np.abs(expected))


@pytest.mark.parametrize("name", list(PULSE_CABLES))
def test_pulse_matches_fft(transient, name):
    times, simulated = transient[name]
    db = PULSE_CABLES[name]
    expected = reference(db, times)

    assert abs(simulated[0]) < 1e-6  # balanced before the pulse
    assert worst_error(simulated, expected) < TOLERANCE

    peak = times[np.argmax(simulated)]
    assert abs(peak - times[np.argmax(expected)]) < 20e-12
    assert channel.delay_s(db) < peak - T_START < channel.delay_s(db) + 3 * UI


@pytest.mark.parametrize("name", list(PULSE_CABLES))
def test_comparison_rejects_wrong_cable(transient, name):
    times, simulated = transient[name]
    db = PULSE_CABLES[name]

    # Twice the loss, with the delay put back so only the loss differs
    shift = channel.delay_s(2 * db) - channel.delay_s(db)
    assert worst_error(simulated, reference(2 * db, times + shift)) > 3 * TOLERANCE

    # A quarter UI of delay error
    assert worst_error(simulated, reference(db, times - UI / 4)) > 3 * TOLERANCE


def test_small_pulse_scales(transient):
    times, simulated = transient["small"]
    expected = reference(PULSE_CABLES["cable_short"], times) * SMALL_PULSE / (AMPLITUDE / 2)
    assert abs(simulated[0]) < 1e-6
    assert worst_error(simulated, expected) < TOLERANCE


# LOSS AND DELAY
@pytest.mark.parametrize("db", [4, 10, 16, 18])
def test_loss_at_nyquist(db):
    assert abs(channel.loss_db(825e6, db) - db) < 0.1


@pytest.mark.parametrize("db", [4, 16])
def test_loss_rises_with_frequency(db):
    loss = channel.loss_db(np.geomspace(10e6, 5e9, 200), db)
    assert np.all(np.diff(loss) > 0)


def test_delay_and_length_grow_with_loss():
    cables = [4, 10, 16, 18]
    delays = [channel.delay_s(db) for db in cables]
    lengths = [channel.length_m(db) for db in cables]
    assert np.all(np.diff(delays) > 0)
    assert np.all(np.diff(lengths) > 0)
    assert 20 < channel.length_m(16) < 25
    assert 100e-9 < channel.delay_s(16) < 125e-9


# BAD INPUT
@pytest.mark.parametrize("bad", [-4.0, 0.0, float("nan"), float("inf"), None, "16 dB"])
def test_bad_cable_db_raises(bad):
    with pytest.raises((ValueError, TypeError)):
        channel.loss_db(825e6, bad)
    with pytest.raises((ValueError, TypeError)):
        channel.spice_subckt(bad)


def test_bad_frequency_raises():
    with pytest.raises(ValueError):
        channel.s21([1e9, float("nan")], 16)


# PRBS7
def test_prbs7_period_and_weight():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))


def test_prbs7_first_bits():
    first = "0000001" "0000011" "0000101" "0001111"
    assert "".join(map(str, prbs.prbs7(len(first)))) == first


def test_prbs7_zero_seed_raises():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
