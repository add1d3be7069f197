import importlib.util
import pathlib

import numpy as np
import pytest

from benches import lane, model, sweep
from benches.ngspice import SimulationError
from model import budget, channel
from tests.pulses import synthetic_pulse

NOISE = 1e-3
SENSITIVITY = 5e-3
MAIN_AND_H1 = {-1: 0.0, 0: 0.3, 1: 0.1, 2: 0.0}


# EYE AND MARGIN ON ONE CABLE

@pytest.mark.parametrize("lsb, h1_code, residual", [(2.5e-3, 40, 0.0), (3e-3, 33, 1e-3)])
def test_eye_and_margin_known(monkeypatch, lsb, h1_code, residual):
    monkeypatch.setattr(model, "JITTER_RMS", 0.0)
    t, pulse = synthetic_pulse(MAIN_AND_H1)
    found = sweep.eye_and_margin(t, pulse, lsb, NOISE, SENSITIVITY)
    assert found["t0"] == pytest.approx(5 * sweep.UI, abs=1e-12)
    assert found["h1"] == pytest.approx(0.1, abs=1e-4)
    assert found["h1_code"] == h1_code
    # Main cursor of 0.3 V on both sides with h1 removed
    assert found["eye"] == pytest.approx(0.6, abs=1e-3)
    assert found["eye_dac"] == pytest.approx(0.6 - 2 * residual, abs=1e-3)
    costs = 2 * budget.Q_BER * NOISE + 2 * model.OFFSET + 2 * SENSITIVITY
    assert found["margin"] == pytest.approx(0.6 - 2 * residual - costs, abs=1e-3)


def test_eye_and_margin_pays_for_jitter(monkeypatch):
    t, pulse = synthetic_pulse(MAIN_AND_H1)
    monkeypatch.setattr(model, "JITTER_RMS", 0.0)
    still = sweep.eye_and_margin(t, pulse, 2.5e-3, NOISE, SENSITIVITY)
    monkeypatch.setattr(model, "JITTER_RMS", 20e-12)
    jittered = sweep.eye_and_margin(t, pulse, 2.5e-3, NOISE, SENSITIVITY)
    assert jittered["margin"] < still["margin"] - 10e-3


def test_eye_and_margin_closed(monkeypatch):
    monkeypatch.setattr(model, "JITTER_RMS", 0.0)
    # A narrow main cursor between a flat precursor and a flat second post-cursor
    t, pulse = synthetic_pulse({-1.5: 0.08, -1: 0.08, -0.5: 0.08, 0: 0.1, 0.5: 0.0, 1: 0.025, 1.5: 0.05, 2: 0.05,
                                2.5: 0.05})
    found = sweep.eye_and_margin(t, pulse, 2.5e-3, NOISE, SENSITIVITY)
    assert found["eye"] == pytest.approx(2 * (0.1 - 0.08 - 0.05), abs=2e-3)
    assert found["margin"] < found["eye"] < 0


def test_eye_and_margin_without_a_pulse_fails():
    t, _ = synthetic_pulse(MAIN_AND_H1)
    with pytest.raises(ValueError):
        sweep.eye_and_margin(t, np.zeros_like(t), 2.5e-3, NOISE, SENSITIVITY)


# FIGURES OF ONE LOSS

FIGURES = {"vctrl_v": 0.61, "peaking_error_db": 0.2, "eye_mv": 120.0, "margin_mv": 60.0}


def test_report_names_each_figure_by_loss(capsys):
    sweep.report(4.0, FIGURES)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["vctrl_v_4db = 0.61", "peaking_error_db_4db = 0.2", "eye_mv_4db = 120", "margin_mv_4db = 60"]


@pytest.mark.parametrize("eye, margin, note", [
    (-12.0, -80.0, "eye closed on the 18 dB cable"),
    (0.0, -70.0, "eye closed on the 18 dB cable"),
    (30.0, -5.0, "no margin on the 18 dB cable"),
])
def test_report_notes_a_closed_eye(capsys, eye, margin, note):
    sweep.report(18.0, {**FIGURES, "eye_mv": eye, "margin_mv": margin})
    out = capsys.readouterr().out
    assert note in out
    assert "margin_mv_18db" in out


def test_report_without_a_value_fails():
    with pytest.raises(SimulationError, match="eye_mv_10db"):
        sweep.report(10.0, {**FIGURES, "eye_mv": float("nan")})


def test_losses_run_from_4_to_18_db():
    assert sweep.LOSSES == (4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0)
    assert [sweep.label(loss) for loss in (4.0, 18.0)] == ["4db", "18db"]


# LANE DECK ON ANOTHER CABLE

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}


def deck(**cable):
    return lane.lane_deck(ENV, "Hutqal lane", "* data", 1e-9, 10e-9, 200e-9, model.LOAD_CODES, {}, ["v(vctrl)"], **cable)


def test_lane_deck_defaults_to_the_long_cable():
    assert deck() == deck(cable_db=16.0)


def test_lane_deck_takes_the_cable():
    text = deck(cable_db=4.0)
    assert channel.spice_subckt(4.0, name="cable_data") in text
    assert channel.fitted_subckt(4.0, name="cable_clock") in text
    assert channel.spice_subckt(16.0, name="cable_data") not in text


# RECORDS OF MAKE SWEEP

def plot_script():
    path = pathlib.Path(__file__).resolve().parents[1] / "doc" / "plots" / "plot_sweep.py"
    spec = importlib.util.spec_from_file_location("plot_sweep", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sweep_run(corner, lines, status=0):
    out = f"build/signoff/sweep_{corner}"
    return [f"== signoff sim benches/sweep.toml sweep --corner {corner} --out {out}", f"sweep {corner}: dac_lsb_mv=2.5",
            f"exit status {status}", f"== cat {out}/spec/sweep/{corner}/command.log", *lines, "exit status 0"]


def loss_lines(loss, eye, margin):
    return [f"vctrl_v_{loss}db = 0.7", f"eye_mv_{loss}db = {eye}", f"margin_mv_{loss}db = {margin}"]


def lane_run(cable, lines, status=0):
    out = f"build/signoff/sweep_lane_{cable}db"
    return [f"== signoff sim benches/sweep.toml lane_cable --corner tt -D sweep_cable_db={cable} --out {out}",
            "lane_cable tt: errors=0", f"exit status {status}", f"== cat {out}/spec/lane_cable/tt/command.log",
            *lines, "exit status 0"]


def record(*runs):
    return "\n".join(["Written by make sweep: test record", *(line for run in runs for line in run)]) + "\n"


ALL_LOSSES = [line for loss in range(4, 20, 2) for line in loss_lines(loss, 200 - 10 * loss, 120 - 10 * loss)]


def test_record_reads_losses_and_lanes():
    text = record(sweep_run("tt", ALL_LOSSES),
                  lane_run(18, ["errors = 3", "bits = 160", "eye_mv = -4.5", "model_eye_mv = 2"], status=1),
                  lane_run(4, ["errors = 0", "bits = 144", "eye_mv = 210", "model_eye_mv = 220"]))
    sweep_figures, failed, lanes = plot_script().read_record(text)
    assert sorted(sweep_figures["tt"]) == list(range(4, 20, 2))
    assert sweep_figures["tt"][4] == {"vctrl_v": 0.7, "eye_mv": 160.0, "margin_mv": 80.0}
    assert sweep_figures["tt"][18]["margin_mv"] == -60.0
    assert failed == {"tt": []}
    assert lanes[4] == {"corner": "tt", "status": 0, "errors": 0, "bits": 144, "eye_mv": 210, "model_eye_mv": 220}
    assert lanes[18]["status"] == 1 and lanes[18]["errors"] == 3


def test_record_keeps_failed_and_cut_losses():
    lines = [line for line in ALL_LOSSES if not line.endswith(("_8db = 0.7", "_8db = 120", "_8db = 40"))]
    lines = [line for line in lines if "_16db" not in line and "_18db" not in line]
    lines.insert(3, "vctrl_v_8db = 0.7")
    lines.insert(4, "sweep: 8 dB cable failed: figure eye_mv_8db has no value")
    sweep_figures, failed, _ = plot_script().read_record(record(sweep_run("ss", lines, status=1)))
    assert failed == {"ss": [8, 16, 18]}
    assert 8 not in sweep_figures["ss"] and 14 in sweep_figures["ss"]


@pytest.mark.parametrize("text, message", [
    ("== signoff sim x\nexit status 0\n", "first line"),
    (record(sweep_run("tt", ALL_LOSSES)).replace("exit status 0\n", "", 1), "no exit status"),
    (record(sweep_run("tt", ALL_LOSSES))[:-len("exit status 0\n")], "no exit status"),
    (record(sweep_run("tt", ALL_LOSSES[3:])), "no result at 4"),
    (record(sweep_run("tt", [line for line in ALL_LOSSES if line != "margin_mv_10db = 20"])), "lacks margin_mv"),
    (record(sweep_run("tt", ALL_LOSSES)[:3]), "not followed"),
    (record(sweep_run("tt", ALL_LOSSES)).replace(" --corner tt", ""), "names no corner"),
])
def test_record_missing_or_garbled_fails(text, message):
    with pytest.raises(ValueError, match=message):
        plot_script().read_record(text)
