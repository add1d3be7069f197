import subprocess

import numpy as np
import pytest

from benches import clock_cable, ngspice
from model import channel

HARMONICS = channel.clock_check_freqs()


# FITTED FORM
@pytest.mark.parametrize("db", [4.0, 16.0])
def test_fit_follows_the_ladder_at_the_clock_harmonics(db):
    fitted = channel.fitted_s21(HARMONICS, db)
    assert np.max(np.abs(fitted - channel.s21(HARMONICS, db))) < channel.FIT_MAX_ERROR
    assert channel.fit_gain(channel.ladder_fit(db)) <= 1 + channel.FIT_GAIN_MARGIN


def test_fit_of_another_cable_misses():
    wrong = channel.fit_response(channel.ladder_fit(4.0), HARMONICS)
    assert np.max(np.abs(wrong - channel.ladder_s(HARMONICS, 10.0))) > 30 * channel.FIT_MAX_ERROR


def test_fit_keeps_the_delay_of_the_t_line():
    freqs = np.array([824.5e6, 825.5e6])
    phase = np.unwrap(np.angle(channel.fitted_s21(freqs, 16.0)))
    delay = -(phase[1] - phase[0]) / (2 * np.pi * (freqs[1] - freqs[0]))
    assert delay == pytest.approx(channel.delay_s(16.0), rel=2e-3)


def test_fitted_subckt_in_ngspice_matches_the_ladder(tmp_path):
    """Both forms of the 10 dB cable between 50 ohm ends, at DC and at 165 and 825 MHz."""
    lines = ["cable forms", "vbias bias 0 1.8",
             channel.spice_subckt(10.0, name="ladder"), channel.fitted_subckt(10.0, name="fit")]
    for name in ("ladder", "fit"):
        lines += [f"v{name} {name}_src bias dc 0 ac 1", f"r{name}_s {name}_src {name}_in 50",
                  f"r{name}_sn bias {name}_inn 50", f"x{name} {name}_in {name}_inn {name}_out {name}_outn {name}",
                  f"r{name}_l {name}_out 0 50", f"r{name}_ln {name}_outn 0 50"]
    lines += [".control", "set num_threads=1", "op", "print v(ladder_out) v(fit_out)",
              "ac lin 5 165e6 825e6", "print mag(v(ladder_out)) mag(v(fit_out))", ".endc", ".end"]
    (tmp_path / "forms.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "forms.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    dc = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("v(") and "=" in line]
    assert len(dc) == 2 and dc[0] == pytest.approx(dc[1], abs=1e-4)
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit() and len(line.split()) == 4]
    assert len(rows) == 5
    for _, _, ladder, fit in rows:
        assert float(fit) == pytest.approx(float(ladder), abs=channel.FIT_MAX_ERROR / 2)


# COMPARISON RECORD
def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_figures_reads_each_name(tmp_path):
    path = write_log(tmp_path / "command.log", "settle_us = 0.96\nvctrl_v = 0.9266\nnot a figure\npeaking_db = 16.33\n")
    assert clock_cable.figures(path) == {"settle_us": 0.96, "vctrl_v": 0.9266, "peaking_db": 16.33}


@pytest.mark.parametrize("text", ["vctrl_v = 0.9\nvctrl_v = 0.8\n", "vctrl_v = nine\n"])
def test_figures_garbled_fails(tmp_path, text):
    with pytest.raises(clock_cable.RecordError):
        clock_cable.figures(write_log(tmp_path / "command.log", text))


def test_figures_missing_fails(tmp_path):
    with pytest.raises(clock_cable.RecordError):
        clock_cable.figures(tmp_path / "none.log")


def test_compare_signs_and_limits():
    ladder = {"vctrl_v": 0.9300, "peaking_db": 16.30, "cpu_s": 100.0}
    fit = {"vctrl_v": 0.9315, "peaking_db": 16.25, "cpu_s": 40.0}
    result = clock_cable.compare(ladder, fit)
    assert result["vctrl_mv"] == pytest.approx(1.5)
    assert result["peaking_db"] == pytest.approx(-0.05)
    assert result["cpu_ratio"] == pytest.approx(0.4)
    assert result["met"]
    swapped = clock_cable.compare(fit, ladder)
    assert swapped["vctrl_mv"] == pytest.approx(-1.5) and swapped["met"]


@pytest.mark.parametrize("vctrl, peaking", [(0.9330, 16.30), (0.9270, 16.30), (0.9300, 16.45), (0.9300, 16.15)])
def test_compare_outside_either_limit(vctrl, peaking):
    ladder = {"vctrl_v": 0.9300, "peaking_db": 16.30, "cpu_s": 100.0}
    assert not clock_cable.compare(ladder, {"vctrl_v": vctrl, "peaking_db": peaking, "cpu_s": 40.0})["met"]


def test_compare_missing_figure_fails():
    with pytest.raises(clock_cable.RecordError):
        clock_cable.compare({"vctrl_v": 0.93, "peaking_db": 16.3}, {"vctrl_v": 0.93, "peaking_db": 16.3, "cpu_s": 1.0})


# PAUSED TRANSIENT
RC_DECK = "rc pauses\nv1 in 0 pwl(0 0 1n 1)\nr1 in out 1k\nc1 out 0 1p\n.end\n"


def test_paused_transient_yields_at_each_pause_and_the_end(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        records = [raw["time"][-1] for raw in session.paused_transient("tran 10p 10n", [2e-9, 5e-9], "rc.raw")]
    assert len(records) == 3
    assert records[0] == pytest.approx(2e-9, abs=0.05e-9)
    assert records[1] == pytest.approx(5e-9, abs=0.05e-9)
    assert records[2] == pytest.approx(10e-9, rel=1e-6)


def test_paused_transient_ends_where_the_caller_leaves(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        for raw in session.paused_transient("tran 10p 10n", [3e-9, 6e-9], "rc.raw"):
            if raw["v(out)"][-1] > 0.5:
                break
    assert raw["time"][-1] == pytest.approx(3e-9, abs=0.05e-9)


def test_paused_transient_pause_after_the_stop_fails(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        with pytest.raises(ngspice.SimulationError):
            list(session.paused_transient("tran 10p 10n", [20e-9], "rc.raw"))
