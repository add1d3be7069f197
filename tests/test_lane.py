import numpy as np
import pytest

from benches import lane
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
