import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from benches import slicer_offset as bench
from benches.ngspice import SimulationError

VDD = 1.8
LSB = 2.5e-3    # the tests' own step, so the known codes stay whole numbers
PERIOD = bench.PERIOD


def slicer(offsets, scale=1.0):
    """Judge of ideal slicers: mostly ones while the threshold lies below the offset."""
    calls = []

    def judge(values):
        calls.append(dict(values))
        return {key: value * scale < offsets[key] for key, value in values.items()}
    judge.calls = calls
    return judge


# DECISIONS

def clock(t, first):
    """Rail-to-rail clock, high for one UI from each rising edge at FIRST + k PERIOD."""
    return np.where(((t - first) % PERIOD < bench.UI) & (t >= first), VDD, 0.0)


def record(bits_even, bits_odd, stop=None):
    """Clocks and dout of both phases. A decision appears 0.3 ns after its edge and stays one period."""
    t = np.arange(0, stop or bench.FIRST_EDGE + bench.UI + (len(bits_even) + 1) * PERIOD, 1e-12)
    raw = {"time": t}
    for phase, bits, first in (("even", bits_even, bench.FIRST_EDGE), ("odd", bits_odd, bench.FIRST_EDGE + bench.UI)):
        raw[f"v({bench.CLOCKS[phase]})"] = clock(t, first)
        dout = np.zeros_like(t)
        for k, bit in enumerate(bits):
            dout[t >= first + k * PERIOD + 0.3e-9] = bit * VDD
        raw[f"v(dout_{phase})"] = dout
    return raw


def test_decisions_skip_the_first_and_read_each_before_the_next_edge():
    raw = record([1, 0, 1, 1, 0], [0, 1, 0, 0, 1])
    assert bench.decisions(raw, "even", VDD, count=3, skip=1).tolist() == [0, 1, 1]
    assert bench.decisions(raw, "odd", VDD, count=3, skip=1).tolist() == [1, 0, 0]


def test_decisions_without_enough_edges_fail():
    bits = [1, 0, 1, 1]
    raw = record(bits, bits, stop=bench.FIRST_EDGE + 2.5 * PERIOD)
    with pytest.raises(SimulationError, match="sampling edges"):
        bench.decisions(raw, "even", VDD, count=3, skip=1)


def test_decisions_fail_when_the_run_ends_before_the_last_read():
    bits = [1, 0, 1, 1]
    stop = bench.FIRST_EDGE + 3 * PERIOD + 0.5e-9
    with pytest.raises(SimulationError, match="ends before"):
        bench.decisions(record(bits, bits, stop), "even", VDD, count=3, skip=1)


@pytest.mark.parametrize("ones, judged, count, known", [
    (2, 2, 3, True), (0, 2, 3, True), (1, 2, 3, False), (1, 3, 3, True), (0, 1, 1, True),
    (1, 1, 3, False), (3, 3, 5, True), (2, 4, 5, False), (1, 4, 5, True)])
def test_settled_when_the_rest_cannot_turn_the_majority(ones, judged, count, known):
    assert bench.settled(ones, judged, count) is known


@pytest.mark.parametrize("ones, judged, count", [(3, 2, 3), (-1, 2, 3), (0, 0, 3), (1, 4, 3)])
def test_settled_refuses_impossible_counts(ones, judged, count):
    with pytest.raises(ValueError):
        bench.settled(ones, judged, count)


def test_decisions_fail_on_a_missing_vector():
    raw = record([1, 0, 1, 1], [0, 1, 0, 0])
    del raw["v(dout_odd)"]
    with pytest.raises(SimulationError):
        bench.decisions(raw, "odd", VDD)


# FINE OFFSET

def test_offsets_are_found_within_the_resolution():
    truth = {"even": 12.34e-3, "odd": -17.71e-3}
    found = bench.find_offsets(slicer(truth), {"even": 11.25e-3, "odd": -16.25e-3})
    for key in truth:
        assert found[key] == pytest.approx(truth[key], abs=bench.RESOLUTION / 2)


@pytest.mark.parametrize("truth", [{"even": 20e-3, "odd": -30e-3}, {"even": -30e-3, "odd": 20e-3}])
def test_a_bracket_that_misses_moves_outward(truth):
    judge = slicer(truth)
    found = bench.find_offsets(judge, {"even": 0.0, "odd": 0.0}, half_width=5e-3, tries=4)
    for key in truth:
        assert found[key] == pytest.approx(truth[key], abs=bench.RESOLUTION / 2)


def test_no_turn_fails():
    with pytest.raises(ValueError, match="odd"):
        bench.find_offsets(lambda values: {"even": values["even"] < 1e-3, "odd": True}, {"even": 0.0, "odd": 0.0})


# FIGURES

@pytest.mark.parametrize("offsets, codes", [
    ({"a": {1: -9e-3, 0: -7e-3}, "b": {1: 6e-3, 0: 2e-3}}, {"a": -3, "b": 0}),
    ({"b": {0: 2e-3, 1: 6e-3}, "a": {0: -7e-3, 1: -9e-3}}, {"b": 0, "a": -3}),
])
def test_summary_takes_the_worst_of_each_figure(offsets, codes):
    raw, trimmed, shift = bench.summary(offsets, codes, LSB)
    assert raw == pytest.approx(9e-3)
    assert trimmed == pytest.approx(6e-3)
    assert shift == pytest.approx(4e-3)


def test_summary_keeps_the_sign_of_the_residual():
    raw, trimmed, shift = bench.summary({"a": {1: 1e-3}, "b": {1: 2e-3}}, {"a": 2, "b": 1}, LSB)
    assert trimmed == pytest.approx(4e-3)
    assert shift == 0


@pytest.mark.parametrize("codes", [{"a": 0}, {"a": 0, "c": 1}])
def test_summary_needs_every_slicer(codes):
    with pytest.raises(ValueError):
        bench.summary({"a": {1: 1e-3}, "b": {1: 2e-3}}, codes)


def test_summary_needs_an_offset_for_each_slicer():
    with pytest.raises(ValueError):
        bench.summary({"a": {1: 1e-3}, "b": {}}, {"a": 0, "b": 0})


# NGSPICE SESSION

FAKE_NGSPICE = textwrap.dedent("""\
    import sys
    for line in sys.stdin:
        line = line.strip()
        if line.startswith("echo "):
            print(line[5:], flush=True)
        elif line == "quit":
            break
        elif line == "die":
            sys.exit(3)
        elif line == "bad":
            print("Error: no such vector v(x)", flush=True)
        else:
            print(f"ngspice -> {line}", flush=True)
""")


@pytest.fixture
def fake(tmp_path):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE)
    return (sys.executable, str(script))


def test_session_returns_the_output_of_a_command(tmp_path, fake):
    with bench.Session("* deck\n.end\n", tmp_path, "run", program=fake) as session:
        assert session.command(["tran 1p 1n"]) == ["ngspice -> tran 1p 1n"]
    assert (tmp_path / "run.sp").read_text() == "* deck\n.end\n"


def test_session_error_line_fails(tmp_path, fake):
    with bench.Session("* deck\n", tmp_path, "run", program=fake) as session:
        with pytest.raises(SimulationError, match="no such vector"):
            session.command(["bad"])


def test_session_early_end_fails(tmp_path, fake):
    with bench.Session("* deck\n", tmp_path, "run", program=fake) as session:
        with pytest.raises(SimulationError):
            session.command(["die"])


def test_session_that_fails_to_load_fails_and_ends(tmp_path):
    script = tmp_path / "broken_ngspice.py"
    script.write_text('print("Error: could not find include file header.spice", flush=True)\n'
                      'import sys\nfor line in sys.stdin:\n    print(line.strip()[5:], flush=True)\n')
    with pytest.raises(SimulationError, match="could not find"):
        bench.Session("* deck\n", tmp_path, "run", program=(sys.executable, str(script)))


# ONE STEP

def write_raw(path, raw):
    names = list(raw)
    points = len(raw["time"])
    header = ["Title: step", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    data = np.column_stack([raw[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


class FakeSession:
    def __init__(self, folder, write):
        self.folder = folder
        self.write = write
        self.sent = []

    def command(self, lines):
        self.sent += lines
        self.write(self.folder / "step.raw")
        return []


def test_step_sets_each_threshold_half_on_each_side_and_counts_ones(tmp_path):
    raw = record([0, 1, 1, 1], [1, 0, 0, 1])
    session = FakeSession(tmp_path, lambda path: write_raw(path, raw))
    pair = bench.PairBench(session, VDD)
    pair.thresholds[("even", "a")] = 5e-3
    pair.thresholds[("odd", "b")] = -2e-3
    assert pair.step(0) == {"even": 3, "odd": 1}
    assert "alter @vthp_ea[dc] = 1.3525000" in session.sent
    assert "alter @vthn_ea[dc] = 1.3475000" in session.sent
    assert "alter @vthp_ob[dc] = 1.3490000" in session.sent
    assert "alter @vforce_val[dc] = 0" in session.sent


def test_step_judges_only_the_phases_asked(tmp_path):
    bits = [1, 1, 0, 1]
    session = FakeSession(tmp_path, lambda path: write_raw(path, record(bits, bits)))
    pair = bench.PairBench(session, VDD)
    assert pair.step(1, count=1, phases=("odd",)) == {"odd": 1}
    stop = float(next(line for line in session.sent if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(bench.FIRST_EDGE + bench.UI + 2 * PERIOD - bench.READ_AHEAD + bench.END_MARGIN)


def tran_stops(session):
    return [float(line.split()[2]) for line in session.sent if line.startswith("tran")]


def trim_stop(judged):
    return bench.FIRST_EDGE + bench.UI + (bench.WARM_UP + judged) * PERIOD - bench.READ_AHEAD + bench.END_MARGIN


def test_vote_ends_the_run_once_two_decisions_agree(tmp_path):
    raw = record([0, 1, 1, 0, 0], [1, 0, 0, 1, 1])
    session = FakeSession(tmp_path, lambda path: write_raw(path, raw))
    pair = bench.PairBench(session, VDD)
    assert pair.vote(1) == {"even": True, "odd": False}
    assert tran_stops(session) == pytest.approx([trim_stop(2)])
    assert "ones of 2: even 2 odd 0" in (tmp_path / "steps.txt").read_text()


@pytest.mark.parametrize("bits_even, bits_odd, majorities, last", [
    ([0, 1, 0, 1, 0], [1, 0, 0, 0, 1], {"even": True, "odd": False}, "even"),
    ([1, 1, 1, 1, 1], [0, 0, 1, 0, 1], {"even": True, "odd": False}, "odd"),
    ([1, 1, 0, 0, 1], [0, 1, 1, 1, 0], {"even": False, "odd": True}, "even"),
    ([0, 1, 0, 1, 0], [0, 1, 0, 0, 1], {"even": True, "odd": False}, "odd")])
def test_vote_runs_to_the_last_decision_where_a_phase_splits(tmp_path, bits_even, bits_odd, majorities, last):
    session = FakeSession(tmp_path, lambda path: write_raw(path, record(bits_even, bits_odd)))
    pair = bench.PairBench(session, VDD)
    assert pair.vote(0) == majorities
    full = bench.first_edge(last) + (bench.WARM_UP + 3) * PERIOD - bench.READ_AHEAD + bench.END_MARGIN
    assert tran_stops(session) == pytest.approx([trim_stop(2), full])


def test_vote_of_one_decision_takes_one_run(tmp_path):
    bits = [1, 0, 1]
    session = FakeSession(tmp_path, lambda path: write_raw(path, record(bits, bits)))
    pair = bench.PairBench(session, VDD)
    assert pair.vote(1, count=1, phases=("even",)) == {"even": False}
    assert len(tran_stops(session)) == 1


@pytest.mark.parametrize("slicer, beside, other_level, neighbour_level",
                         [("a", 1, -bench.FIRM, -bench.FIRM), ("a", 0, -bench.FIRM, bench.FIRM),
                          ("b", 1, bench.FIRM, -bench.FIRM), ("b", 0, bench.FIRM, bench.FIRM)])
def test_other_slicers_are_held_at_the_select_value_and_the_neighbour_state(tmp_path, slicer, beside, other_level,
                                                                          neighbour_level):
    pair = bench.PairBench(FakeSession(tmp_path, lambda path: None), VDD)
    pair.hold_others("even", slicer, beside)
    neighbour = "b" if slicer == "a" else "a"
    assert pair.thresholds[("odd", "a")] == pair.thresholds[("odd", "b")] == other_level
    assert pair.thresholds[("even", neighbour)] == neighbour_level
    assert pair.thresholds[("even", slicer)] == 0.0


@pytest.mark.parametrize("write", [lambda path: None, lambda path: path.write_text("Title: step\nBinary:\n")])
def test_step_without_a_readable_output_fails(tmp_path, write):
    pair = bench.PairBench(FakeSession(tmp_path, write), VDD)
    with pytest.raises(SimulationError):
        pair.step(1)


def test_judge_sets_thresholds_half_a_step_low_in_the_search():
    pair = bench.PairBench.__new__(bench.PairBench)
    pair.thresholds = {}
    pair.step = lambda force_val, count, phases: {phase: count for phase in phases}
    judge = pair.judge("a", bench.LSB, shift=bench.CAL_SHIFT)
    assert judge({"even": 3, "odd": -2}) == {"even": True, "odd": True}
    assert pair.thresholds[("even", "a")] == pytest.approx(2.5 * bench.LSB)
    assert pair.thresholds[("odd", "a")] == pytest.approx(-2.5 * bench.LSB)
    pair.judge("b", bench.LSB)({"even": 3})
    assert pair.thresholds[("even", "b")] == pytest.approx(3 * bench.LSB)
