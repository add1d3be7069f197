import io
import re
import shutil

import numpy as np
import pytest

from benches import sources
from benches.ngspice import SimulationError
from benches.ngspice import Session
from benches import offset_decisions
from benches.offset import (ERROR_LINE, FIRST_EDGE, LOOKAHEAD, READ_DELAY, REFERENCE_DECISIONS, SHORT_DECISIONS, UI, Lane,
                            arguments, code_bits, decided, decisions, deck, flip_search, record_end, trim_search,
                            sampled_level, worst)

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


# SAMPLING CLOCKS

def test_ck180_rises_one_ui_after_ck0():
    lines = sources.sampling_clocks(0.4e-9, UI).splitlines()
    delays = {line.split()[0]: float(line.split()[5].rstrip("n")) * 1e-9 for line in lines if line.startswith("v")}
    edge = sources.SAMPLING_EDGE
    assert delays["vck0"] == pytest.approx(0.4e-9 - edge / 2, abs=1e-14)
    assert delays["vck180"] == pytest.approx(0.4e-9 + UI - edge / 2, abs=1e-14)
    assert {line.split()[2] for line in lines if line.startswith("r")} == {"ck0_in", "ck180_in"}


def test_sampling_clocks_take_a_suffix():
    lines = sources.sampling_clocks(0.4e-9, UI, suffix="_even").splitlines()
    assert [line.split()[:3] for line in lines] == [["vck0_even", "ck0_even_src", "0"],
                                                    ["rck0_even", "ck0_even_src", "ck0_in_even"],
                                                    ["vck180_even", "ck180_even_src", "0"],
                                                    ["rck180_even", "ck180_even_src", "ck180_in_even"]]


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


def test_iterations_are_counted_by_ngspice(session):
    lane = Lane.__new__(Lane)
    lane.session, lane.name = session, "divider"
    before = lane.iterations()
    session.command(["op"])
    assert lane.iterations() > before


def test_missing_iteration_count_fails():
    lane = Lane.__new__(Lane)
    lane.name = "fake"
    lane.command = lambda text: "Total analysis time (seconds) = 0.1"
    with pytest.raises(SimulationError):
        lane.iterations()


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


# DECISION SETTINGS

def test_reference_keeps_the_longer_record_and_default_gmin_stepping():
    assert REFERENCE_DECISIONS.record_tail == pytest.approx(0.2e-9)
    assert REFERENCE_DECISIONS.gmin_factor == 10


def test_record_ends_past_the_last_read_by_its_tail():
    last_read = FIRST_EDGE + 3 * UI + READ_DELAY
    assert record_end(2, SHORT_DECISIONS) == pytest.approx(last_read + 0.1e-9)
    assert record_end(2, REFERENCE_DECISIONS) == pytest.approx(last_read + 0.2e-9)
    assert record_end(2, SHORT_DECISIONS) == pytest.approx(2.826e-9, abs=1e-12)


def test_short_record_still_holds_the_clock_buffers_delay():
    assert SHORT_DECISIONS.record_tail > 74e-12 + 20e-12


def test_deck_takes_the_gmin_factor_of_its_settings(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    options = {settings.gmin_factor: [line for line in deck(env, 1.3, "", FIRST_EDGE, settings).splitlines()
                                      if line.startswith(".options")]
               for settings in (SHORT_DECISIONS, REFERENCE_DECISIONS)}
    assert options == {15: [".options klu noinit noopiter gminfactor=15"],
                        10: [".options klu noinit noopiter gminfactor=10"]}


def test_short_decisions_are_the_default_and_reference_is_asked_for():
    assert arguments([]).settings is SHORT_DECISIONS
    assert arguments(["--reference-decisions"]).settings is REFERENCE_DECISIONS
    assert arguments(["--temperature"]).temperature
    with pytest.raises(SystemExit):
        arguments(["--leak", "--reference-decisions"])
    with pytest.raises(SystemExit):
        arguments(["--leak", "--temperature"])


def test_level_is_read_ahead_of_the_judged_edges_only():
    t = np.linspace(0, 4e-9, 4001)
    clock = (np.sin(2 * np.pi * t / 1e-9 - np.pi / 2) > 0) * 1.8    # rising at 0.25, 1.25, 2.25 and 3.25 ns
    level = 1e6 * t
    assert sampled_level(t, clock, level, 1.8, 1, 2) == pytest.approx(1e6 * (1.75e-9 - LOOKAHEAD), abs=2e-6)
    assert sampled_level(t, clock, level, 1.8, 0, 1) == pytest.approx(1e6 * (0.25e-9 - LOOKAHEAD), abs=2e-6)


def test_level_needs_its_edges():
    t = np.linspace(0, 2e-9, 2001)
    clock = (np.sin(2 * np.pi * t / 1e-9 - np.pi / 2) > 0) * 1.8
    with pytest.raises(SimulationError):
        sampled_level(t, clock, t, 1.8, 1, 2)


SLOPE = 1e6     # V/s on ctle_p, 1 mV a ns, so each phase's edges read their own level


def judging_lane(settings, bits_even, bits_odd):
    """A Lane whose transient returns clocked records of the given decisions and keeps each stop."""
    lane = Lane.__new__(Lane)
    lane.vdd, lane.settings, lane.tests, lane.trace = 1.8, settings, 0, io.StringIO()
    lane.codes, lane.cal, lane.group, lane.step = dict.fromkeys(("ep", "en", "op", "on"), 0), False, "a", 0.0
    lane.loop, lane.temperature, lane.levels = True, 25.0, {}
    lane.stops = []
    t, ck0, dout_even = clocked_record(bits_even, first=FIRST_EDGE)
    t_odd, ck180, dout_odd = clocked_record(bits_odd, first=FIRST_EDGE + UI)
    ck180, dout_odd = np.interp(t, t_odd, ck180), np.interp(t, t_odd, dout_odd)

    def transient(stop):
        lane.stops.append(stop)
        kept = t <= stop
        yield {"time": t[kept], "v(ck0)": ck0[kept], "v(ck180)": ck180[kept], "v(dout_even)": dout_even[kept],
               "v(dout_odd)": dout_odd[kept], "v(ctle_p)": 0.9 + 3e-3 + SLOPE * t[kept],
               "v(ctle_n)": np.full(kept.sum(), 0.9), "v(stage1_p)": np.full(kept.sum(), 1.2 + 5e-3),
               "v(stage1_n)": np.full(kept.sum(), 1.2)}
    lane.transient = transient
    return lane


@pytest.mark.parametrize("settings", [SHORT_DECISIONS, REFERENCE_DECISIONS])
def test_judge_reads_the_second_decision_of_each_phase(settings):
    lane = judging_lane(settings, [1, 0, 1], [0, 1, 0])
    assert lane.judge()[:4] == (0, 1, 1, 1)
    levels = lane.judge()[4]
    second_even = FIRST_EDGE + 2 * UI - LOOKAHEAD
    assert levels["even"] == pytest.approx(3e-3 + SLOPE * second_even, abs=2e-5)
    assert levels["odd"] == pytest.approx(3e-3 + SLOPE * (second_even + UI), abs=2e-5)
    assert lane.levels["stage1"]["odd"] == pytest.approx(5e-3)
    assert lane.stops == [record_end(2, settings)] * 2


def test_judge_fails_when_the_record_ends_before_the_read():
    lane = judging_lane(SHORT_DECISIONS, [1, 0, 1], [0, 1, 0])
    lane.settings = type(SHORT_DECISIONS)(record_tail=-0.2e-9, gmin_factor=15)
    with pytest.raises(SimulationError):
        lane.judge()


# SHORT AGAINST REFERENCE DECISIONS

def printout(codes=(-11, 13, 1, 11), residual=(2.94, 2.98, 2.26, 2.98), raw=(26.2, -25.1, -0.8, -21.2), live=6.93,
             cpu=60.0):
    lines = [f"code_{name} = {code}" for name, code in zip(offset_decisions.SLICERS, codes)]
    lines += [f"residual_{name}_mv = {value}" for name, value in zip(offset_decisions.SLICERS, residual)]
    lines += [f"raw_{name}_mv = {value}" for name, value in zip(offset_decisions.SLICERS, raw)]
    lines += [f"slicer_live_mv = {live}", f"cpu_s = {cpu}", f"iterations = {int(cpu * 700)}", "ngspice note: not a figure"]
    return "\n".join(lines) + "\n"


def test_figures_are_read_by_name():
    found = offset_decisions.figures(printout())
    assert found["code_en"] == 13
    assert found["raw_on_mv"] == pytest.approx(-21.2)
    assert "ngspice" not in found


@pytest.mark.parametrize("text", ["cpu_s = 1\ncpu_s = 2\n", "cpu_s = nan\n"])
def test_repeated_or_unfinished_figures_fail(text):
    with pytest.raises(ValueError):
        offset_decisions.figures(text)


def test_same_runs_agree():
    found = offset_decisions.figures(printout())
    result = offset_decisions.compare(found, found)
    assert result["problems"] == []
    assert result["codes"] == {"short": "-11/13/1/11", "reference": "-11/13/1/11"}


def test_a_moved_code_is_caught():
    result = offset_decisions.compare(offset_decisions.figures(printout(codes=(-11, 13, 2, 11))),
                                      offset_decisions.figures(printout()))
    assert result["problems"] == ["codes differ"]


@pytest.mark.parametrize("order", [0, 1])
def test_largest_flip_move_is_found_in_either_order(order):
    moved = printout(residual=(2.94 + 0.1, 2.98, 2.26 - 0.3, 2.98), raw=(26.2, -25.1 + 0.2, -0.8, -21.2))
    runs = [offset_decisions.figures(moved), offset_decisions.figures(printout())]
    result = offset_decisions.compare(*runs[::1 - 2 * order])
    assert result["trimmed"] == (pytest.approx(0.3), "op")
    assert result["raw"] == (pytest.approx(0.2), "en")
    assert result["problems"] == ["trimmed flip of op moved 0.300 mV"]


def test_flips_include_the_live_level():
    short = offset_decisions.figures(printout(live=7.23))
    result = offset_decisions.compare(short, offset_decisions.figures(printout()))
    assert result["trimmed"][0] == pytest.approx(0.3)
    assert len(result["problems"]) == 2


def sample_folder(root, bench, number, text, seed=None):
    folder = root / "spec" / bench / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt sample {number}\n.option seed={seed or number} \n")
    if text is not None:
        (folder / "command.log").write_text(text)


def test_report_compares_each_sample_and_adds_up_cpu(tmp_path):
    for number in (1, 2):
        sample_folder(tmp_path, "offset", number, printout(cpu=50.0))
        sample_folder(tmp_path, "offset_reference", number, printout(cpu=60.0))
    lines, good = offset_decisions.report(tmp_path)
    assert good
    assert len(lines) == 6
    assert lines[1].split()[:4] == ["1", "1", "-11/13/1/11", "-11/13/1/11"]
    assert lines[1].endswith("same")
    assert lines[3] == "CPU seconds in all: short 100, reference 120, -16.7 %"
    assert lines[4] == "ngspice iterations in all: short 70000, reference 84000, -16.7 %"


def test_report_lists_a_failed_run(tmp_path):
    sample_folder(tmp_path, "offset", 1, "offset: flip search: no bracket within 40 tests\n")
    sample_folder(tmp_path, "offset_reference", 1, printout())
    sample_folder(tmp_path, "offset", 2, printout())
    lines, good = offset_decisions.report(tmp_path)
    assert not good
    assert "short run failed: no cpu_s" in lines[1]
    assert lines[1].endswith("ends with: offset: flip search: no bracket within 40 tests")
    assert "reference run failed" in lines[2]


def test_report_needs_matching_seeds(tmp_path):
    sample_folder(tmp_path, "offset", 1, printout())
    sample_folder(tmp_path, "offset_reference", 1, printout(), seed=7)
    lines, good = offset_decisions.report(tmp_path)
    assert not good
    assert "no common seed" in lines[1]


def test_report_of_an_empty_folder_fails(tmp_path):
    assert offset_decisions.report(tmp_path)[1] is False


def test_levels_of_each_phase_set_their_own_brackets():
    # Even decisions see the level x, odd ones x + 1 mV, so the odd flip reads 1 mV higher.
    def test(x):
        return {"ep": x > 1e-3, "op": x > 1e-3}, {"ep": x, "op": x + 1e-3}
    found = flip_search(test, both(-3e-3, 3e-3), 0.1e-3)
    assert found["ep"][0] == pytest.approx(1e-3, abs=0.05e-3)
    assert found["op"][0] == pytest.approx(2e-3, abs=0.05e-3)


def test_levels_of_other_phases_fail():
    with pytest.raises(ValueError):
        flip_search(lambda x: ({"ep": x > 0, "op": x > 0}, {"ep": x, "en": x}), both(-3e-3, 3e-3), 0.1e-3)


def test_leak_run_returns_both_searches(monkeypatch, tmp_path):
    # With fake lanes, so only the bench's own flow runs: two searches, balanced first.
    from benches import offset
    made = []

    class FakeRun:
        def __init__(self, env, folder, name, vctrl, source_lines=None, phase_s=None, settings=None):
            made.append((name, source_lines is not None))
            self.leak = 1.5e-3

        def close(self):
            pass

    codes = iter([{"ep": 1, "en": 0, "op": 0, "on": 0}, {"ep": 2, "en": 0, "op": 0, "on": 0}])
    monkeypatch.setattr(offset, "Lane", FakeRun)
    monkeypatch.setattr(offset, "trim_search", lambda lane, judge=None: next(codes))
    balanced, on_data, excursion = offset.leak({"SIGNOFF_VDD": "1.8"}, tmp_path, 1.3)
    assert made == [("balanced", False), ("prbs", True)]
    assert (balanced["ep"], on_data["ep"], excursion) == (1, 2, 1.5e-3)


def test_expected_ends_are_tested_only_when_reached():
    tests = []
    found = flip_search(comparators({"ep": 0.4e-3, "op": -0.7e-3}, tests=tests), both(-1.9e-3, 1.9e-3), 0.25e-3)
    assert found["ep"][0] == pytest.approx(0.4e-3, abs=0.125e-3)
    assert found["op"][0] == pytest.approx(-0.7e-3, abs=0.125e-3)
    assert -1.9e-3 not in tests and 1.9e-3 not in tests
    assert len(tests) <= 7


def test_a_flip_next_to_an_expected_end_has_that_end_tested():
    tests = []
    found = flip_search(comparators({"ep": -1.85e-3}, tests=tests), {"ep": (-1.9e-3, 1.9e-3)}, 0.25e-3)
    assert -1.9e-3 in tests
    assert found["ep"][0] == pytest.approx(-1.85e-3, abs=0.125e-3)
