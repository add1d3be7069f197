import re
import shutil

import numpy as np
import pytest

from benches import sources
from benches.ngspice import SimulationError
from benches.ngspice import Session
from benches.offset import (ERROR_LINE, READ_DELAY, UI, Lane, code_bits, decided, decisions, flip_search, trim_search,
                            wire_estimates, worst)

STEP = 2.5e-3


class FakeLane:
    """Ideal slicers whose threshold is code * STEP: ones while the threshold lies below the
    slicer's offset, 128 decisions each, like the logic's 16 words."""

    def __init__(self, offsets):
        self.offsets = offsets
        self.codes = dict.fromkeys(offsets, 99)
        self.group = None
        self.cal = False
        self.seen = []

    def set_cal(self, on):
        self.cal = on

    def set_group(self, group):
        self.group = group

    def set_codes(self, **codes):
        self.codes.update(codes)

    def judge(self):
        assert self.cal
        even, odd = {"a": ("ep", "op"), "b": ("en", "on")}[self.group]
        self.seen.append((self.group, self.codes[even], self.codes[odd]))
        return tuple(value for name in (even, odd)
                     for value in (128 * (self.codes[name] * STEP < self.offsets[name]), 128)) + (0.0,)


def offsets(ep, op, en=0.0, on=0.0):
    return {"ep": ep, "en": en, "op": op, "on": on}


# DECISION RULE

def test_outcome_is_fixed_once_half_is_passed():
    assert decided(65, 65, 128) is True
    assert decided(0, 64, 128) is False
    assert decided(64, 128, 128) is False
    assert decided(64, 127, 128) is None
    assert decided(10, 20, 128) is None


def test_outcome_needs_a_sane_count():
    with pytest.raises(ValueError):
        decided(5, 4, 128)
    with pytest.raises(ValueError):
        decided(0, 129, 128)


# TRIM SEARCH

def test_search_follows_the_logic_step_by_step():
    lane = FakeLane(offsets(27.6e-3, -10.1e-3))
    assert trim_search(lane) == {"ep": 11, "en": -1, "op": -5, "on": -1}
    group_a = [(even, odd) for group, even, odd in lane.seen if group == "a"]
    assert [even for even, _ in group_a] == [0, 64, 32, 16, 8, 12, 10, 11]
    assert [odd for _, odd in group_a] == [0, -64, -32, -16, -8, -4, -6, -5]


def test_search_keeps_each_phase_and_group_to_its_own_slicer():
    codes = trim_search(FakeLane(offsets(-10.1e-3, 27.6e-3, en=5.1e-3, on=-7.4e-3)))
    assert codes == {"ep": -5, "en": 2, "op": 11, "on": -3}


def test_search_runs_group_a_before_group_b():
    lane = FakeLane(offsets(0.0, 0.0))
    trim_search(lane)
    assert [group for group, _, _ in lane.seen] == ["a"] * 8 + ["b"] * 8


def test_search_truncates_to_the_step_below_the_offset():
    assert trim_search(FakeLane(offsets(2.4e-3, 0.1e-3))) == {"ep": 0, "en": -1, "op": 0, "on": -1}
    assert trim_search(FakeLane(offsets(2.6e-3, -0.1e-3))) == {"ep": 1, "en": -1, "op": -1, "on": -1}


def test_search_reaches_both_rails():
    assert trim_search(FakeLane(offsets(0.4, -0.4, en=-0.4, on=0.4))) == {"ep": 127, "en": -128, "op": -128, "on": 127}


def test_search_refuses_a_short_judgement():
    with pytest.raises(ValueError):
        trim_search(FakeLane(offsets(0.0, 0.0)), judge=lambda: (1, 2))


def test_code_bits_are_twos_complement():
    assert code_bits(-1) == [1] * 8
    assert code_bits(-128) == [1] + [0] * 7
    assert code_bits(127) == [0] + [1] * 7
    assert code_bits(5) == [0, 0, 0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        code_bits(128)


# FLIP SEARCH

def comparators(flips, gain=1.0, shift=0.0, tests=None):
    """Ideal slicers that flip at the given inputs, and a slicer level of gain * x + shift."""
    def test(x):
        if tests is not None:
            tests.append(x)
        return {phase: x > flip for phase, flip in flips.items()}, gain * x + shift
    return test


def both(low, high):
    return {"ep": (low, high), "op": (low, high)}


def test_flips_are_found_within_the_resolution():
    found = flip_search(comparators({"ep": 1.234e-3, "op": -0.5e-3}), both(-3e-3, 3e-3), 0.1e-3)
    assert found["ep"][0] == pytest.approx(1.234e-3, abs=0.05e-3)
    assert found["op"][0] == pytest.approx(-0.5e-3, abs=0.05e-3)
    for _, half in found.values():
        assert 0 < half <= 0.05e-3


def test_flip_level_comes_from_the_measured_level():
    found = flip_search(comparators({"ep": 1e-3, "op": 2e-3}, gain=0.5, shift=7e-3), both(0.0, 4e-3), 0.1e-3)
    assert found["ep"][0] == pytest.approx(0.5 * 1e-3 + 7e-3, abs=0.05e-3)
    assert found["op"][0] == pytest.approx(0.5 * 2e-3 + 7e-3, abs=0.05e-3)


def test_flips_in_either_order_give_the_same_brackets():
    first = flip_search(comparators({"ep": 0.3e-3, "op": 2.1e-3}), both(-3e-3, 3e-3), 0.2e-3)
    second = flip_search(comparators({"ep": 2.1e-3, "op": 0.3e-3}), both(-3e-3, 3e-3), 0.2e-3)
    assert first["ep"] == pytest.approx(second["op"])
    assert first["op"] == pytest.approx(second["ep"])


def test_flips_outside_their_brackets_are_reached():
    found = flip_search(comparators({"ep": -9e-3, "op": 14e-3}), both(-1e-3, 1e-3), 0.2e-3)
    assert found["ep"][0] == pytest.approx(-9e-3, abs=0.1e-3)
    assert found["op"][0] == pytest.approx(14e-3, abs=0.1e-3)


def test_apart_brackets_are_searched_apart():
    tests = []
    brackets = {"ep": (-31e-3, -29e-3), "op": (19e-3, 21e-3)}
    found = flip_search(comparators({"ep": -30.3e-3, "op": 20.6e-3}, tests=tests), brackets, 0.3e-3)
    assert found["ep"][0] == pytest.approx(-30.3e-3, abs=0.15e-3)
    assert found["op"][0] == pytest.approx(20.6e-3, abs=0.15e-3)
    assert len(tests) <= 10


def test_a_flip_just_outside_its_bracket_costs_few_tests():
    tests = []
    brackets = {"ep": (-62.7e-3, -58.6e-3), "op": (-26.4e-3, -24.3e-3)}
    found = flip_search(comparators({"ep": -61.4e-3, "op": -27.1e-3}, tests=tests), brackets, 1e-3)
    assert found["op"][0] == pytest.approx(-27.1e-3, abs=0.5e-3)
    assert len(tests) <= 10


def test_close_flips_share_their_tests():
    close, apart = [], []
    flip_search(comparators({"ep": 1.00e-3, "op": 1.01e-3}, tests=close), both(0.0, 3.2e-3), 0.2e-3)
    flip_search(comparators({"ep": 0.55e-3, "op": 2.65e-3}, tests=apart), both(0.0, 3.2e-3), 0.2e-3)
    assert len(close) < len(apart)


def test_a_narrow_band_of_mixed_decisions_ends_at_its_middle():
    def test(x):
        ones = x > 1.0e-3 and not 1.3e-3 < x < 1.5e-3
        return {"ep": ones, "op": x > -1e-3}, x
    found = flip_search(test, both(0.0, 2.0e-3), 0.05e-3)
    level, half = found["ep"]
    assert 1.0e-3 <= level <= 1.5e-3
    assert half <= 0.25e-3


def test_ones_falling_with_input_fail():
    def test(x):
        return {"ep": x < 1e-3, "op": x > 0}, x
    with pytest.raises(SimulationError):
        flip_search(test, both(-3e-3, 3e-3), 0.1e-3)


def test_a_search_without_a_flip_stops_at_its_limit():
    with pytest.raises(SimulationError):
        flip_search(lambda x: ({"ep": True, "op": True}, x), both(-3e-3, 3e-3), 0.1e-3, max_tests=12)


def test_bad_bracket_or_resolution_fails():
    with pytest.raises(ValueError):
        flip_search(comparators({"ep": 0.0}), {"ep": (1e-3, -1e-3)}, 0.1e-3)
    with pytest.raises(ValueError):
        flip_search(comparators({"ep": 0.0}), {"ep": (-1e-3, 1e-3)}, 0.0)
    with pytest.raises(ValueError):
        flip_search(comparators({"ep": 0.0}), {}, 0.1e-3)


# WORST SLICER

@pytest.mark.parametrize("values", [[1e-3, -3e-3, 2e-3], [-3e-3, 2e-3, 1e-3], [2e-3, 1e-3, -3e-3]])
def test_worst_takes_the_largest_magnitude_in_any_order(values):
    assert worst(values) == pytest.approx(3e-3)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(ValueError):
        worst(values)


# DECISIONS FROM A RECORD

def clocked_record(bits, vdd=1.8, first=0.2e-9):
    """A ck0-like clock rising every 2 UI from first, and dout taking bit k 300 ps after edge k."""
    t = np.arange(0, first + 2 * UI * len(bits) + UI, 1e-12)
    phase = (t - first) % (2 * UI)
    clock = np.where((t >= first) & (phase < UI), vdd, 0.0)
    dout = np.zeros_like(t)
    for k, bit in enumerate(bits):
        dout[t >= first + 2 * UI * k + 300e-12] = bit * vdd
    return t, clock, dout


def test_decisions_read_after_each_rising_edge():
    bits = [1, 0, 0, 1, 1, 0]
    t, clock, dout = clocked_record(bits)
    assert decisions(t, clock, dout, 1.8).tolist() == bits
    assert decisions(t, clock, dout, 1.8, count=3).tolist() == bits[:3]


def test_decisions_start_after_the_given_time():
    bits = [1, 0, 1, 1, 0]
    t, clock, dout = clocked_record(bits)
    assert decisions(t, clock, dout, 1.8, after=0.2e-9 + 3 * UI).tolist() == bits[2:]


def test_read_falls_between_the_edges():
    assert 300e-12 < READ_DELAY < 2 * UI


def test_too_few_decisions_fail():
    t, clock, dout = clocked_record([1, 0])
    with pytest.raises(SimulationError):
        decisions(t, clock, dout, 1.8, count=4)


# WIRE ESTIMATES

def test_wire_estimates_keep_the_deck_nets(tmp_path):
    hierarchy = tmp_path / "lane.sp"
    hierarchy.write_text(".subckt lane\ncw_ctle_p ctle_p vss 10f $ stage 2 out\ncw_word_clk word_clk vss 20f\n"
                         "xdac a b c thr_dac\n.ends\n")
    assert wire_estimates(hierarchy) == "cw_ctle_p ctle_p vss 10f\n"


def test_missing_wire_estimates_fail(tmp_path):
    hierarchy = tmp_path / "lane.sp"
    hierarchy.write_text(".subckt lane\n.ends\n")
    with pytest.raises(ValueError):
        wire_estimates(hierarchy)


# SAMPLING CLOCKS

def test_ck180_rises_one_ui_after_ck0():
    lines = sources.sampling_clocks(0.4e-9, UI).splitlines()
    delays = {line.split()[0]: float(line.split()[5].rstrip("n")) * 1e-9 for line in lines if line.startswith("v")}
    edge = sources.SAMPLING_EDGE
    assert delays["vck0"] == pytest.approx(0.4e-9 - edge / 2, abs=1e-14)
    assert delays["vck180"] == pytest.approx(0.4e-9 + UI - edge / 2, abs=1e-14)
    assert {line.split()[2] for line in lines if line.startswith("r")} == {"ck0_in", "ck180_in"}


# NGSPICE SESSION

@pytest.fixture
def session(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "* divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    running = Session(deck, tmp_path, "divider", errors=ERROR_LINE)
    yield running
    running.close()


def printed(lines):
    return float(re.search(r"v\(b\) = (\S+)", "\n".join(lines))[1])


def test_session_keeps_its_circuit_between_commands(session):
    session.command(["op"])
    assert printed(session.command(["print v(b)"])) == pytest.approx(0.75)
    session.command(["alter v1 dc = 2"])
    session.command(["op"])
    assert printed(session.command(["print v(b)"])) == pytest.approx(1.5)


def test_session_fails_on_an_unknown_command(session):
    with pytest.raises(SimulationError):
        session.command(["frobnicate"])


def test_session_fails_on_a_missing_vector(session):
    session.command(["op"])
    with pytest.raises(SimulationError):
        session.command(["print v(nowhere)"])


def test_session_takes_a_list_of_commands(session):
    with pytest.raises(TypeError):
        session.command("op")


def test_transient_pauses_at_each_break_and_ends(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "* rc\nv1 a 0 pulse(0 1 0 0.1n 0.1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
    lane = Lane.__new__(Lane)
    lane.session = Session(deck, tmp_path, "rc", errors=ERROR_LINE)
    lane.folder, lane.name = tmp_path, "rc"
    ends = [record["time"][-1] for record in lane.transient(2e-9, breaks=[0.5e-9, 1e-9])]
    lane.session.close()
    assert len(ends) == 3
    assert ends[0] == pytest.approx(0.5e-9, abs=50e-12)
    assert ends[1] == pytest.approx(1e-9, abs=50e-12)
    assert ends[2] == pytest.approx(2e-9, abs=1e-12)
