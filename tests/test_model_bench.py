import numpy as np
import pytest

from benches import model
from benches.ngspice import SimulationError

LOG = """Note: Simulation executed from .control section
v(thp_high)-v(thn_high) = 1.560000e-01
v(thp_low)-v(thn_low) = -1.556000e-01
0.5/i(vpin) = 5.002251e+01
onoise_total = 1.156000e-03
"""


# PRINTED VALUES

def test_printed_values_in_order():
    names = ["0.5/i(vpin)", "v(thp_high)-v(thn_high)", "onoise_total"]
    assert model.printed(LOG, names, "deck") == pytest.approx([50.02251, 0.156, 1.156e-3])


@pytest.mark.parametrize("text, message", [
    (LOG.replace("onoise_total = 1.156000e-03\n", ""), "0 times"),
    (LOG + "onoise_total = 1.2e-03\n", "2 times"),
    (LOG.replace("1.156000e-03", "nan(ind)"), "not a number"),
    (LOG.replace("1.156000e-03", "nan"), "not a number"),
])
def test_printed_value_missing_twice_or_garbled_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        model.printed(text, ["onoise_total"], "deck")


def test_klu_in_the_noise_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="KLU"):
        model.front_end_results(tmp_path, [16.0], LOG + "Using KLU as Direct Linear Solver\n", 1.8)


def test_front_end_runs_the_noise_cable_alone_then_the_other_cables(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(model.ngspice, "run", lambda text, folder, name: decks.setdefault(name, text) and "")
    (tmp_path / "front_end.log").write_text("")
    monkeypatch.setattr(model, "front_end_results", lambda folder, cables, text, vdd: cables)
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8"}
    cables = model.front_end(env, tmp_path, {16.0: 0.93, 18.0: 0.99, 4.0: 0.61}, 16.0)
    assert cables == [16.0, 18.0, 4.0]

    def analyses(name):
        lines = decks[name].splitlines()
        return ([line.split()[-1] for line in lines if line.startswith("alter vvctrl")],
                [line.split()[1] for line in lines if line.startswith("wrdata")],
                [line.split()[0] for line in lines if line.startswith(("noise ", "tran "))])

    assert analyses("front_end") == (["0.930000", "0.930000"], ["ac_16db.txt", "noise.txt"], ["noise", "tran"])
    assert analyses("front_end_ac") == (["0.990000", "0.610000"], ["ac_18db.txt", "ac_4db.txt"], [])
    decks.clear()
    model.front_end(env, tmp_path, {16.0: 0.93}, 16.0)
    assert list(decks) == ["front_end"]
    with pytest.raises(ValueError, match="18 dB"):
        model.front_end(env, tmp_path, {16.0: 0.93}, 18.0)


# CLOCK DELAYS

def clocks(delays, periods=4, vdd=1.8, step=1e-12):
    """Clock pins and buffered clocks as 50 ps ramps, the buffered ones later by delays."""
    t = np.arange(0, 2 * model.UI * periods + 100e-12, step)
    raw = {"time": t}
    for phase, offset, delay in (("ck0", 0.0, delays[0]), ("ck180", model.UI, delays[1])):
        for name, shift in ((f"v({phase}_in)", 0.0), (f"v(xdata.{phase})", delay)):
            position = ((t - offset - shift - 200e-12) % (2 * model.UI)) / 50e-12
            rising = np.clip(position, 0, 1)
            falling = np.clip(position - model.UI / 50e-12, 0, 1)
            raw[name] = vdd * (rising - falling)
    return raw


@pytest.mark.parametrize("delays", [(83e-12, 81e-12), (55e-12, 67e-12)])
def test_clock_delays_known(delays):
    assert model.clock_delays(clocks(delays), 1.8) == pytest.approx(delays, abs=1.5e-12)


def test_clock_delays_need_edges():
    raw = clocks((83e-12, 81e-12))
    raw["v(xdata.ck180)"] = np.zeros_like(raw["time"])
    with pytest.raises(SimulationError, match="ck180"):
        model.clock_delays(raw, 1.8)


# SLICER DECK

def test_slicer_deck_expects_alternating_decisions():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text, expected = model.slicer_deck(env, model.OVERDRIVES)
    assert expected == [0, 1, 0][:model.SLICER_PERIODS]
    assert text.count("\ntran ") == len(model.OVERDRIVES)
    assert "\n.options noopiter\n" in text
    # the first half of the period holds -overdrive on the p side, so the first decision is a zero
    assert f"vodp src_p cm pulse({-model.OVERDRIVES[0] / 2:g} {model.OVERDRIVES[0] / 2:g}" in text


def test_sequence_deck_runs_the_live_front_end_behind_the_cable(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    deck = model.sequence_deck(env, 16.0, 0.93, [1, 0, 1, 1, 0], 1e-9, 5e-9)
    lines = deck.splitlines()
    assert "vvctrl vctrl 0 0.930000" in lines
    assert any(line.startswith("xctle1 rxp rxn stage1_p stage1_n vctrl vss ") for line in lines)
    assert any(line.split()[-1:] == ["dcoc"] for line in lines)
    assert any(line.startswith("tran ") and line.split()[2] == "5.000000e-09" for line in lines)


def test_large_signal_pulse_window_follows_the_small_signal_peak(monkeypatch, tmp_path):
    # The deck is not run: the fit sees a record whose pulse is known, so only the window's
    # placement around the small-signal peak is checked.
    seen = {}

    def fake_run(text, folder, name):
        seen["deck"] = text

    def fake_fit(t, v, bits, start, ui, first_cursor, cursors, step):
        seen["first"], seen["cursors"], seen["bits"] = first_cursor, cursors, len(bits)
        return np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.0

    monkeypatch.setattr(model.ngspice, "run", fake_run)
    monkeypatch.setattr(model.ngspice, "read_raw", lambda path: {"time": np.array([0.0]), "v(ctle_p)": np.zeros(1),
                                                                 "v(ctle_n)": np.zeros(1)})
    monkeypatch.setattr(model.link, "fitted_pulse", fake_fit)
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    t = np.arange(0, 200) * model.UI
    v = np.exp(-((t - 150.3 * model.UI) / model.UI) ** 2)
    model.large_signal_pulse(env, tmp_path, 16.0, 0.9, (t, v))
    assert seen["first"] == 150 - model.link.RECORD_BEFORE
    assert seen["cursors"] == model.FIT_CURSORS
    assert seen["bits"] == seen["first"] + model.FIT_CURSORS - 1 + model.SEQUENCE_PERIODS * 127


# DAC STEP AND TERMINATION

def test_step_deck_runs_an_operating_point_alone():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    lines = model.step_deck(env).splitlines()
    assert "op" in lines
    assert not any(line.startswith(("tran", "ac ", "noise")) for line in lines)
    assert any(line.startswith("xterm ") for line in lines)
    # code +64 is 01000000 and -64 is 11000000, MSB first
    assert any(line.startswith("xhigh vss vdd vss vss vss vss vss vss vss thp_high ") for line in lines)
    assert any(line.startswith("xlow vdd vdd vss vss vss vss vss vss vss thp_low ") for line in lines)


def test_slicer_deck_leaves_the_step_out():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    lines = model.slicer_deck(env, model.OVERDRIVES)[0].splitlines()
    assert "op" not in lines
    assert not any(line.startswith(("xhigh", "xlow", "xterm", "print")) for line in lines)


def test_step_results_known():
    lsb, term = model.step_results(LOG)
    assert lsb == pytest.approx((0.156 + 0.1556) / 128)
    assert term == pytest.approx(50.02251)


def test_step_results_need_the_termination():
    with pytest.raises(SimulationError, match="0 times"):
        model.step_results(LOG.replace("0.5/i(vpin) = 5.002251e+01\n", ""))


# MODEL WITHOUT THE SLICER'S TIMING

def corner_result(sensitivity=None):
    """A measured corner on one cable, with a pulse of a main cursor and one postcursor."""
    t = np.arange(0, 40 * model.UI, model.UI / 64)
    v = (0.25 * np.exp(-((t - 12 * model.UI) / (0.7 * model.UI)) ** 2)
         + 0.06 * np.exp(-((t - 13 * model.UI) / (0.9 * model.UI)) ** 2))
    freqs = np.geomspace(1e5, 1e10, 6)
    result = {"cables": (16.0,), "long_cable": 16.0, "eye_pda": {}, "noise_rms": 1e-3, "dac_lsb": 3.2e-3,
              "large_signal": (t, v),
              "responses": {16.0: (freqs, np.array([0.1, 0.4, 0.4, 2.0, 2.0, 0.5]), np.full(freqs.size, 50.0))}}
    if sensitivity is not None:
        result["sensitivity"] = sensitivity
    return result


def test_phase_and_h1_do_not_need_the_sensitivity():
    full = model.run_model(corner_result(7.9e-3))
    bare = model.run_model(corner_result())
    assert bare["t0"] == full["t0"]
    assert bare["h1"] == full["h1"]
    assert bare["h1_code"] == full["h1_code"]
    assert "margin" in full and "margin" not in bare


def test_measure_corner_without_timing_runs_no_slicer_transient(monkeypatch, tmp_path):
    calls = []
    t, v = corner_result()["large_signal"]
    response = (np.array([1e5, 1e9]), np.array([0.1, 2.0]), np.array([50.0, 50.0]))
    noise = (np.array([1e6, 5e9]), np.array([1e-8, 1e-8]), 1e-3)
    monkeypatch.setattr(model, "settle_detector", lambda env, cable, folder: (0.9, {"v(x)": 1.0}, 1e5))
    monkeypatch.setattr(model, "front_end",
                        lambda env, folder, vctrls, cable: ({16.0: response}, noise, (70e-12, 69e-12)))
    monkeypatch.setattr(model.budget, "integrated_noise", lambda freqs, density, stop: 1e-3)
    monkeypatch.setattr(model, "dac_and_term", lambda env, folder: calls.append("step") or (3.2e-3, 50.0))
    monkeypatch.setattr(model, "slicer_delays", lambda env, folder: calls.append("slicer") or {})
    monkeypatch.setattr(model.link, "pulse_response", lambda *args, **kwargs: (t, v))
    monkeypatch.setattr(model, "large_signal_pulse", lambda env, folder, cable, vctrl, small: (t, v, 1e-3))
    result = model.measure_corner({}, tmp_path, cables=(16.0,), long_cable=16.0, slicer_timing=False)
    assert calls == ["step"]
    assert (result["dac_lsb"], result["term_ohm"]) == (3.2e-3, 50.0)
    assert "sensitivity" not in result and "margin" not in result


# BLANKING

def test_blanking_shift_costs_the_margin_twice():
    result = model.run_model(corner_result(7.9e-3))
    blanking = result["blanking"][16.0]
    freqs, ctle, z_leg = result["responses"][16.0]
    level = model.link.held_symbol_level(freqs, ctle, z_leg, 16.0)
    assert blanking["level"] == pytest.approx(level)
    # 0.4 of gain at 10 MHz behind about half a volt at the pins
    assert level == pytest.approx(0.2, rel=0.1)
    assert blanking["shifts"] == {4: pytest.approx(0.2 * level), 6: pytest.approx(-0.2 * level)}
    assert blanking["margin"] == result["margin"]
    assert blanking["margin_shifted"] == pytest.approx(result["margin"] - 0.4 * level)
    assert blanking["eye_shifted"] == pytest.approx(result["eye"] - 0.4 * level)
    assert blanking["tolerance"] == pytest.approx((result["margin"] - model.MARGIN_TARGET) / (4 * level))


def test_blanking_needs_the_sensitivity():
    assert "blanking" not in model.run_model(corner_result())


def test_short_cable_gets_a_budget_of_its_own():
    result = corner_result(7.9e-3)
    t, v = result["large_signal"]
    result["cables"] = (16.0, 4.0)
    result["fitted"] = {4.0: (t, 1.5 * v)}
    result["responses"][4.0] = result["responses"][16.0]
    result = model.run_model(result)
    long, short = result["blanking"][16.0], result["blanking"][4.0]
    # The larger pulse gives a larger eye and margin on the same gain at DC
    assert short["eye"] == pytest.approx(1.5 * long["eye"], rel=1e-6)
    assert short["margin"] > long["margin"]
    assert short["level"] == pytest.approx(long["level"] * abs(model.link.pin_transfer(np.array([0.0]), 4.0, np.array([50.0 + 0j]))[0])
                                           / abs(model.link.pin_transfer(np.array([0.0]), 16.0, np.array([50.0 + 0j]))[0]))
