import re

import numpy as np
import pytest

from benches import lane, ngspice, sources
from model import channel
from model.prbs import prbs7

UI = lane.UI
VDD = 1.8
START = 16 * UI
CURSOR = 40 * UI
LATENCY = 36  # bits from a bit's sampling instant to the word that carries it


def record(bits, levels, flips=()):
    """A lane record whose slicers sample `levels` (one a bit) and whose words carry `bits`,
    with the bit indexes in `flips` received wrong."""
    stop = START + len(bits) * UI
    t = np.arange(0.0, stop + CURSOR + 60 * UI, UI / 8)
    instants = START + CURSOR + np.arange(len(bits)) * UI
    raw = {"time": t}

    # CTLE output held at each bit's level around its sampling instant
    which = np.clip(np.floor((t - START - CURSOR) / UI + 0.5).astype(int), 0, len(bits) - 1)
    raw["v(xdut.xdata.ctle_p)"] = np.asarray(levels)[which] / 2
    raw["v(xdut.xdata.ctle_n)"] = -np.asarray(levels)[which] / 2

    # ck0 rises at even bits' instants, ck180 at odd ones
    phase = (t - instants[0] + UI / 16) / UI % 2
    raw["v(xdut.xdata.ck0)"] = np.where(phase < 1, VDD, 0.0) * (t > instants[0] - UI / 2)
    raw["v(xdut.xdata.ck180)"] = np.where(phase >= 1, VDD, 0.0) * (t > instants[0] + UI / 2)

    # Words of 16 bits, oldest first in word0, word8, word1, word9 and so on
    received = np.array(bits)
    received[list(flips)] ^= 1
    edges = instants[0] + (LATENCY + 16 * np.arange(len(bits) // 16)) * UI
    raw["v(word_clk)"] = np.where(((t - edges[0]) / UI % 16 < 8) & (t > edges[0] - 0.5 * UI), VDD, 0.0)
    for i in range(16):
        position = 2 * i if i < 8 else 2 * (i - 8) + 1
        level = np.zeros_like(t)
        for k, edge in enumerate(edges):
            if 16 * k + position < len(bits):
                level[(t > edge - 8 * UI) & (t < edge + 8 * UI)] = VDD * received[16 * k + position]
        raw[f"v(word{i})"] = level

    raw["v(vctrl)"] = np.full_like(t, 0.9)
    for name in ("i(vvdd)", "i(vvdd_det)", "i(vvdd_ckterm)", "i(vbench)"):
        raw[name] = np.full_like(t, -1e-3)
    raw["v(rxp)"] = raw["v(rxn)"] = np.full_like(t, VDD - 0.25)
    return raw, stop


def tokens_then_prbs(shift=0.0):
    lead = lane.token_bits(6)
    bits = np.concatenate([lead, prbs7(196)])
    levels = 0.2 * (2 * bits - 1.0)
    levels[len(lead):] += shift
    return bits, levels, len(lead)


def test_token_bits_carry_their_ones():
    assert sum(lane.token_bits(6, 1)) == 6
    assert sum(lane.token_bits(4, 1)) == 4
    assert len(lane.token_bits(6)) == 10 * lane.TOKENS_SENT
    with pytest.raises(ValueError):
        lane.token_bits(5)


@pytest.mark.parametrize("shift", [-0.03, 0.03])
def test_judged_bits_leave_out_the_tokens(shift):
    bits, levels, lead = tokens_then_prbs(shift)
    raw, stop = record(bits, levels)
    results, sampled = lane.analyse(raw, bits, START, stop, CURSOR, 0.0, 0.9, VDD, 50.0, judged_from=lead)
    assert results["errors"] == 0
    assert sampled["indexes"].min() >= lead
    assert results["bits"] == len(sampled["indexes"])
    assert results["eye_mv"] == pytest.approx(400, abs=1)
    assert results["eye_offset_mv"] == pytest.approx(shift * 1e3, abs=1)


def test_errors_count_only_judged_bits():
    bits, levels, lead = tokens_then_prbs()
    raw, stop = record(bits, levels, flips=(lead + 20, lead + 21, lead + 60))
    judged = lane.analyse(raw, bits, START, stop, CURSOR, 0.0, 0.9, VDD, 50.0, judged_from=lead)[0]
    assert judged["errors"] == 3
    flipped_token = record(bits, levels, flips=(lead - 2,))[0]
    assert lane.analyse(flipped_token, bits, START, stop, CURSOR, 0.0, 0.9, VDD, 50.0, judged_from=lead)[0]["errors"] == 0


def test_a_whole_record_is_judged_without_tokens():
    bits, levels, lead = tokens_then_prbs(0.03)
    raw, stop = record(bits, levels)
    whole = lane.analyse(raw, bits, START, stop, CURSOR, 0.0, 0.9, VDD, 50.0)[0]
    judged = lane.analyse(raw, bits, START, stop, CURSOR, 0.0, 0.9, VDD, 50.0, judged_from=lead)[0]
    assert whole["bits"] > judged["bits"]
    # Tokens sit unshifted, so the whole record's eye is shorter and its centre lower
    assert whole["eye_mv"] < judged["eye_mv"]


# CABLE DELAY TAKEN OFF THE DECK

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}
CODES = {"ep": -8, "en": 8, "op": -8, "on": 8}
HOLD = {"xdut.xclock.vbh": 1.27}


def deck(cut, cable_db=16.0):
    return lane.lane_deck(ENV, "Hutqal lane", "* data", 1e-9, START, 260e-9, CODES, HOLD, ["v(vctrl)"],
                          cable_db, cut_s=cut)


def t_line_delays(text):
    return [float(match.group(2)) for match in lane.T_LINE_DELAY.finditer(text)]


def pulse_delay(text, name):
    return float(re.search(rf"^v{name} \S+ 0 pulse\(0 \S+ ([0-9.]+)n", text, re.M).group(1)) * 1e-9


def reset_release(text):
    return float(re.search(r"^vrst rst 0 pwl\(0 \S+ (\S+) ", text, re.M).group(1))


def tran_stop(text):
    return float(re.search(r"^tran \S+ (\S+) ", text, re.M).group(1))


@pytest.mark.parametrize("cable_db", [4.0, 10.0, 16.0, 18.0])
def test_cut_is_the_most_whole_clock_periods_that_fit(cable_db):
    period = lane.CLOCK_PERIOD_BITS * UI
    cut = lane.cable_cut(START, cable_db)
    assert cut / period == pytest.approx(round(cut / period)) and cut >= period
    clocks_on = START + channel.delay_s(cable_db) - lane.WAKE_BITS * UI
    t_line = min(t_line_delays(channel.spice_subckt(cable_db)))
    assert clocks_on - cut >= lane.IDLE_BITS * UI and t_line - cut > 0
    assert clocks_on - (cut + period) < lane.IDLE_BITS * UI or t_line - (cut + period) <= 0
    assert min(t_line_delays(lane.shortened(channel.spice_subckt(cable_db), cut))) > 0


def test_long_cable_loses_190_bits_of_delay():
    assert lane.cable_cut(START) == pytest.approx(190 * UI)


def test_nothing_is_cut_when_the_clocks_start_early(monkeypatch):
    monkeypatch.setattr(lane.channel, "delay_s", lambda cable_db: (lane.WAKE_BITS + 1) * UI - START)
    assert lane.cable_cut(START) == 0


@pytest.mark.parametrize("form", [channel.spice_subckt, channel.fitted_subckt])
def test_every_t_line_and_nothing_else_loses_the_cut(form):
    whole = form(16.0, name="cable")
    cut = lane.shortened(whole, 50e-9)
    before, after = t_line_delays(whole), t_line_delays(cut)
    assert len(before) == 2
    assert np.array(after) == pytest.approx(np.array(before) - 50e-9, abs=1e-15)
    changed = [pair for pair in zip(whole.splitlines(), cut.splitlines()) if pair[0] != pair[1]]
    assert len(changed) == 2 and all(line.startswith("t") for line, _ in changed)
    assert lane.shortened(whole, 0.0) == whole


def test_a_cut_past_the_t_line_or_a_cable_without_one_fails():
    with pytest.raises(ValueError):
        lane.shortened(channel.spice_subckt(4.0, name="cable"), 40e-9)
    with pytest.raises(ValueError):
        lane.shortened(".subckt cable a b c d\nr1 a c 50\n.ends cable\n", 1e-9)


def test_deck_moves_the_receiver_side_by_the_cut():
    cut = 20 * UI
    whole, shorter = deck(0.0), deck(cut)
    assert np.array(t_line_delays(shorter)) == pytest.approx(np.array(t_line_delays(whole)) - cut, abs=1e-15)
    for name in ("ck0", "ck180"):
        assert pulse_delay(shorter, name) == pytest.approx(pulse_delay(whole, name) - cut, abs=1e-12)
    assert reset_release(shorter) == pytest.approx(reset_release(whole) - cut, abs=1e-12)
    assert tran_stop(shorter) == pytest.approx(tran_stop(whole) - cut, abs=1e-12)
    assert "* data" in shorter


def test_hold_starts_higher_by_its_drift_over_the_cut():
    state = lane.cut_state({**HOLD, "xdut.other": 0.5}, 9e4, 100e-9)
    assert state == {"xdut.xclock.vbh": pytest.approx(1.279), "xdut.other": 0.5}
    assert lane.cut_state(HOLD, 9e4, 0.0) == HOLD
    with pytest.raises(ValueError):
        lane.cut_state({"xdut.other": 0.5}, 9e4, 100e-9)


# SAMPLING CLOCKS

def printed_delays(text):
    return [float(value) for value in re.findall(r"pulse\(0 \S+ ([0-9.]+)n", text)]


def test_ck180_meets_ck0_edges_exactly_where_separate_clocks_miss():
    start = 5e-9
    missed = 0
    for k in range(400):
        phase = 7.36206e-9 + k * 1.37e-15 + (k % 7) * 1e-10
        separate = printed_delays(sources.sampling_clock("ck0", "ck0_in", phase, UI, start_s=start)
                                  + sources.sampling_clock("ck180", "ck180_in", phase + UI, UI, start_s=start))
        ck0, ck180 = printed_delays(sources.sampling_clocks(phase, UI, start))
        missed += round(abs(separate[1] - separate[0]), 5) != 0.60606
        assert round(abs(ck180 - ck0), 5) == 0.60606
        # the same first edges after the start, within the 10 fs of printing
        assert ck0 == separate[0]
        assert ck180 == pytest.approx(separate[1], abs=1.1e-5)
        assert start * 1e9 <= ck180 < start * 1e9 + 1.21212
    assert missed > 0


def test_ck180_goes_first_when_ck0_starts_late():
    start = 5e-9
    ck0, ck180 = printed_delays(sources.sampling_clocks(start + 0.9e-9, UI, start))
    assert ck180 == pytest.approx(ck0 - 0.60606, abs=1e-9)


# HOLD START FROM THE MODEL'S DRIFT RECORD

def write_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    header = "".join([
        "Title: drift\nPlotname: Transient Analysis\nFlags: real\n",
        f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n",
        *(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)),
        "Binary:\n",
    ])
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())


@pytest.mark.parametrize("slope", [9e4, -9e4])
def test_hold_starts_from_the_slope_after_the_first_50_ns(tmp_path, slope):
    t = np.linspace(0, 200e-9, 201)
    # a fast rise over the first 50 ns, then the slope
    v = 1.27 + slope * t + 5e-3 * np.exp(-t / 5e-9) * (t < 50e-9)
    write_raw(tmp_path / "drift.raw", {"time": t, "v(xclock.vbh)": v})
    state = lane.cut_state(HOLD, lane.corner_model.drift_slope(tmp_path), 100e-9)
    assert state["xdut.xclock.vbh"] == pytest.approx(1.27 + slope * 100e-9, abs=1e-9)


def test_missing_drift_record_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        lane.corner_model.drift_slope(tmp_path)
