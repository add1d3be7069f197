import argparse
import dataclasses
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import hierarchy, ngspice, sources  # noqa: E402
from benches.hierarchy import THRESHOLDS, wire_estimates  # noqa: E402
from benches.model import code_bits  # noqa: E402
from benches.ngspice import Session, SimulationError, figure, read_raw  # noqa: E402
from model import prbs  # noqa: E402
from model.bitlevel import search_codes  # noqa: E402
from model.measure import crossings, majority  # noqa: E402

UI = 1 / 1.65e9
FULL_BOOST_VCTRL = 1.3      # M3,4 current saturated, peaking within 0.03 dB of its ceiling at tt
BALANCED = 10e-3            # bench source current in each pin
LSB = 3.2e-3                # nominal DAC step, where the step above the trim can't be measured
STEP = 10e-12
MAX_STEP = 40e-12

# DECISIONS
# Each test starts from the DC point with the sampling clocks low, so every slicer starts
# in reset. The clocks then rise at FIRST_EDGE. The first decision of each phase is left
# out, as it can land up to 1.5 mV away from the later ones, which agree to 0.1 mV. dout
# is read 1.25 UI after its edge, past the 500 ps of slicer, latch and mux, while the
# keeper holds it with the clock low.
FIRST_EDGE = 0.15e-9
SKIPPED = 1
DECISIONS = 1               # judged in each phase at each step of the trim search
FLIP_DECISIONS = 1          # judged in each phase at each test of the flip search
READ_DELAY = 1.25 * UI
LOOKAHEAD = 25e-12          # levels are read this long before each sampling edge, ahead of the kickback


# DECISION SETTINGS
# The short settings end each record sooner after its last read and take larger gmin steps to
# its DC point, which moves no node by more than 20 uV, so every decision stays as it was. A
# longer time step or a sooner first edge would move flips by 0.1 mV or more, which changes
# trim codes and the raw flips' 2 mV brackets.
@dataclasses.dataclass(frozen=True)
class DecisionSettings:
    record_tail: float      # past the last read, for the clock buffer's delay (74 ps at tt)
    gmin_factor: float      # dynamic gmin stepping factor of ngspice for each DC point


SHORT_DECISIONS = DecisionSettings(record_tail=0.1e-9, gmin_factor=15)
REFERENCE_DECISIONS = DecisionSettings(record_tail=0.2e-9, gmin_factor=10)

# FLIP SEARCH
# Tests step current from rxp to rxn on top of the balanced 10 mA just after the DC point,
# so the pins see the bench source's own impedance and the dcoc loop, whose corner lies
# below 1 MHz, moves the slicer input by under 2 % of the step before the judged decision.
# The level of each phase is read at its own edges, because the high-pass branch of each
# stage is still settling. Resolutions and margins are at the slicer input.
PROBE_STEER = 0.2e-3        # for the front end's gains after a step, about 10 mV at the pins
TRIM_RESOLUTION = 0.25e-3
BRACKET_MARGIN = 0.3e-3
# The raw flip has no limit, so it is found to 2 mV, 1 mV either side of the figure. Its search
# starts from the trimmed flip less the threshold that the trim adds, and the neighbour's code,
# which is the trim there and 0 here, moved the raw flip from that by -3.5 to +3.2 mV in the 120
# slicers of a CI run, so the expected bracket reaches 4 mV either way.
RAW_RESOLUTION = 2e-3
RAW_SPREAD = 4e-3
MAX_BAND = 1e-3             # widest band of mixed decisions accepted at a flip
MAX_TESTS = 40              # a flip search with more tests than this has gone wrong

# TRIM OVER TEMPERATURE
# The ends of the range, and the room that a flip may have moved between them beyond the
# half step, for the first brackets of the flip search.
TEMPERATURE_MOVES = {"cold_to_hot": (0.0, 85.0), "hot_to_cold": (85.0, 0.0)}
TEMPERATURE_SPREAD = 3e-3

# DATA-LEAK RUN
# Each step of the logic's trim search is restarted from the DC point. The PRBS runs
# LEAD_BITS before the judged window, long past the CTLE's memory, and the window holds
# the logic's 16 words, 128 decisions a phase.
LEAD_BITS = 16
JUDGED_WORDS = 16
WORD_BITS = 16
CHECK_BITS = 32             # decisions are counted every 32 UI while a step runs

SLICERS = ("ep", "en", "op", "on")
GROUPS = {"a": ("ep", "op"), "b": ("en", "on")}
ERROR_LINE = re.compile(r"no such command|simulation\(s\) aborted|simulation not started|interrupted due to error|"
                        r"unable to open|undefined parameter|is not available", re.I)


# DECISION RULE
def decided(ones, count, total):
    """The logic's outcome once it can no longer change: True to keep, False to clear, None while open."""
    if not 0 <= ones <= count <= total:
        raise ValueError(f"{ones} ones of {count} decisions, {total} judged")
    if 2 * ones > total:
        return True
    if 2 * (ones + total - count) <= total:
        return False
    return None


# FLIP SEARCH
def flip_search(test, brackets, resolution, max_band=MAX_BAND, max_tests=MAX_TESTS):
    """The slicer-input level at which each phase's decisions turn to ones.

    test(x) returns ({phase: True for ones}, level) at the input x, where level is the slicer
    input that the decisions saw, one value for every phase or a {phase: value} of its own, and
    ones rise with x. brackets gives each phase's expected (low, high), taken as a zero and a
    one until a test says otherwise. Each test serves the phase with the widest bracket, and its
    decision narrows every phase's bracket that it falls in.

    A phase ends when its highest zero and lowest one, both tested, lie within resolution of each
    other. An expected end is tested only once the bracket has closed on it, and a flip found
    beyond it is approached in doubling steps. Near its flip a slicer can also give a one below a
    zero. Such a band ends the phase too, and one wider than max_band fails. Returns
    {phase: (level, half width)}, the level midway between the highest zero and the lowest one.
    """
    if not brackets:
        raise ValueError("no phase to search")
    if any(not high > low for low, high in brackets.values()):
        raise ValueError("each bracket's high must lie above its low")
    if not resolution > 0:
        raise ValueError("resolution must be positive")
    phases = tuple(sorted(brackets))
    seen = {}

    def run(x):
        if len(seen) >= max_tests:
            raise SimulationError(f"flip search: no bracket within {max_tests} tests")
        outcome, level = test(x)
        if tuple(sorted(outcome)) != phases:
            raise ValueError("a test returned other phases")
        if isinstance(level, dict):
            if tuple(sorted(level)) != phases:
                raise ValueError("a test returned levels of other phases")
            levels = {phase: float(level[phase]) for phase in phases}
        else:
            levels = dict.fromkeys(phases, float(level))
        seen[x] = (dict(outcome), levels)

    def bracket(phase):
        """Highest zero and lowest one, and whether they are crossed."""
        ones = [x for x, (outcome, _) in seen.items() if outcome[phase]]
        zeros = [x for x, (outcome, _) in seen.items() if not outcome[phase]]
        x_low, x_high = (max(zeros) if zeros else None), (min(ones) if ones else None)
        crossed = x_low is not None and x_high is not None and x_low > x_high
        if crossed and abs(seen[x_low][1][phase] - seen[x_high][1][phase]) > max_band:
            raise SimulationError(f"flip search: phase {phase} gives ones at {seen[x_high][1][phase] * 1e3:.3f} mV "
                                  f"and zeros at {seen[x_low][1][phase] * 1e3:.3f} mV above it")
        return x_low, x_high, crossed

    steps = {phase: high - low for phase, (low, high) in brackets.items()}
    while True:
        wanted = []
        for phase in phases:
            x_low, x_high, crossed = bracket(phase)
            expected_low, expected_high = brackets[phase]
            if crossed:
                continue
            if x_low is not None and x_high is not None:
                width = seen[x_high][1][phase] - seen[x_low][1][phase]
                if width <= resolution:
                    continue

            # BEYOND THE BRACKET
            if x_high is not None and x_high <= expected_low:
                x, widening = x_high - steps[phase], True
                if x_low is not None and x <= x_low:
                    x, widening = (x_low + x_high) / 2, False
                wanted.append((np.inf if x_low is None else width, phase, x, widening))
                continue
            if x_low is not None and x_low >= expected_high:
                x, widening = x_low + steps[phase], True
                if x_high is not None and x >= x_high:
                    x, widening = (x_low + x_high) / 2, False
                wanted.append((np.inf if x_high is None else width, phase, x, widening))
                continue

            # INSIDE IT
            # A test beyond an expected end, made for another phase, tells this one nothing new.
            low_expected = x_low is None or x_low < expected_low
            high_expected = x_high is None or x_high > expected_high
            low = expected_low if low_expected else x_low
            high = expected_high if high_expected else x_high
            if low_expected or high_expected:
                width = high - low
                if width <= resolution:
                    wanted.append((width, phase, low if low_expected else high, False))
                    continue
            wanted.append((width, phase, (low + high) / 2, False))
        if not wanted:
            break
        _, phase, x, widening = max(wanted)
        if widening:
            steps[phase] *= 2
        run(x)

    flips = {}
    for phase in phases:
        x_low, x_high, _ = bracket(phase)
        low, high = seen[x_low][1][phase], seen[x_high][1][phase]
        flips[phase] = ((low + high) / 2, abs(high - low) / 2)
    return flips


def worst(values):
    """The largest magnitude of a non-empty set of finite values."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst of an empty or unfinished set")
    return float(np.max(np.abs(values)))


# DECISIONS FROM A RECORD
def decisions(t, clock, dout, vdd, after=0.0, count=None):
    """dout READ_DELAY after each rising edge of clock from after on, as 0 or 1 about vdd/2.
    With count, exactly that many are returned and a record that holds fewer fails."""
    edges = crossings(t, clock, vdd / 2)
    reads = edges[edges >= after] + READ_DELAY
    reads = reads[reads <= t[-1]]
    if count is not None:
        if len(reads) < count:
            raise SimulationError(f"{len(reads)} decisions in the record, {count} wanted")
        reads = reads[:count]
    return (np.interp(reads, t, dout) > vdd / 2).astype(int)


def sampled_level(t, clock, level, vdd, skipped, count):
    """Mean of level LOOKAHEAD before the rising edges of clock that the judged decisions
    follow, the skipped ones left out. A record with too few edges fails."""
    edges = crossings(t, clock, vdd / 2)
    if len(edges) < skipped + count:
        raise SimulationError(f"{len(edges)} clock edges in the record, {skipped + count} wanted")
    reads = edges[skipped:skipped + count] - LOOKAHEAD
    return float(np.mean(np.interp(reads, t, level)))


# DECK
def deck(env, vctrl, source_lines, phase_s, settings=SHORT_DECISIONS):
    """The data lane without its deserialisers and divider, every control on its own source
    so that the search can alter it. Their clock and data inputs stay as estimated loads. The
    blocks are wired by the data lane's own instance lines."""
    lines = [
        "* Hutqal slicer offset with the front end",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        sources.supplies(),
        f"vvctrl vctrl 0 {vctrl}",
        "* DATA SOURCE AND PADS",
        source_lines,
        sources.pad("pad_rxp", "rxp"),
        sources.pad("pad_rxn", "rxn"),
        "* STEERING STEP",
        # Zero at the DC point, so the dcoc loop settles with the pins balanced, and stepped
        # before the first sampling edge by step_source.
        "istep_p rxp 0 pulse(0 0 0 50p 50p 1 2)",
        "istep_n rxn 0 pulse(0 0 0 50p 50p 1 2)",
        "* SAMPLING CLOCKS",
        sources.sampling_clocks(phase_s, UI),
        "* CONTROLS",
        "vcal cal 0 0",
        "vforce_en0 force_en0 0 {vdd}",
        "vforce_en1 force_en1 0 {vdd}",
        "vforce_val0 force_val0 0 {vdd}",
        "vforce_val1 force_val1 0 {vdd}",
        *(f"vcode_{name}{bit} code_{name}{bit} 0 0" for name in SLICERS for bit in range(7, -1, -1)),
        "* LOOP BIAS",
        # A bench short that takes the dcoc loop's bias away, for stage 1's own terms.
        "rloop_off ibias_dcoc 0 1e12",
        "* DATA LANE",
        hierarchy.instances(["xterm", "xctle1", "xctle2", "xdcoc", "xdac_ep", "xdac_en", "xdac_op", "xdac_on",
                             "xslice_even", "xslice_odd", "xclk"]),
        "xbias ibias_ctle1 ibias_ctle2 vss vss vss vss ibias_dac ibias_dcoc vdd vss bias",
        "xiref iref_dac0 iref_dac1 iref_dac2 iref_dac3 dac_vcm ibias_dac vdd vss iref",
        "* WIRE ESTIMATES",
        wire_estimates(),
        "* DESERIALISER AND DIVIDER INPUTS",
        # Charge drawn over a rail-to-rail edge at tt: 1.5 fF at a deserialiser's data input,
        # 25 fF at its clock and 12 fF at the divider's, which runs on ck0.
        "cdeser_even dout_even vss 1.5f",
        "cdeser_odd dout_odd vss 1.5f",
        "cdeser_ck0 ck0 vss 37f",
        "cdeser_ck180 ck180 vss 25f",
        ".nodeset v(dout_even)=0 v(dout_odd)=0",
        # Every DC point of this deck needs gmin stepping, so the plain Newton start is skipped.
        f".options klu noinit noopiter gminfactor={settings.gmin_factor:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def balanced_source():
    lines = [
        f"rsrc_p bench rxp {sources.PIN_RESISTANCE:g}",
        f"rsrc_n bench rxn {sources.PIN_RESISTANCE:g}",
        f"isrc_p rxp 0 {BALANCED:g}",
        f"isrc_n rxn 0 {BALANCED:g}",
    ]
    return "\n".join(lines) + "\n"


def record_end(decisions_per_phase, settings):
    """End of a test's record: the odd phase's last read, with its clock one UI after ck0's."""
    return FIRST_EDGE + (2 * decisions_per_phase - 1) * UI + READ_DELAY + settings.record_tail


class Lane:
    """The lane deck in one session, with the controls that the logic would drive."""

    PROBES = ("ck0", "ck180", "dout_even", "dout_odd", "ctle_p", "ctle_n", "stage1_p", "stage1_n", "rxp", "rxn")

    def __init__(self, env, folder, name, vctrl, source_lines=None, phase_s=FIRST_EDGE, settings=SHORT_DECISIONS):
        self.vdd = float(env["SIGNOFF_VDD"])
        self.settings = settings
        self.session = Session(deck(env, vctrl, source_lines or balanced_source(), phase_s, settings), folder, name,
                               errors=ERROR_LINE)
        self.folder = pathlib.Path(folder)
        self.name = name
        self.phase_s = phase_s
        self.codes = dict.fromkeys(SLICERS, 0)
        thresholds = [f"v(th{side}_{node})" for node in THRESHOLDS.values() for side in "pn"]
        self.command("save " + " ".join([f"v({node})" for node in self.PROBES] + thresholds))
        self.tests = 0
        self.leak = 0.0
        self.cal = False
        self.group = "a"
        self.step = 0.0
        self.loop = True
        self.temperature = float(env["SIGNOFF_TEMP"])
        self.levels = {}
        self.trace = open(self.folder / f"{name}_tests.csv", "w")
        self.trace.write("test,temp_c,loop,cal,group,code_ep,code_en,code_op,code_on,step_ma,level_mv,"
                         "ones_even,count_even,ones_odd,count_odd\n")

    def command(self, text):
        return "\n".join(self.session.command([text]))

    def set_codes(self, **codes):
        for name, code in codes.items():
            for bit, (old, new) in enumerate(zip(code_bits(self.codes[name]), code_bits(code))):
                if old != new:
                    self.command(f"alter vcode_{name}{7 - bit} dc = {new * self.vdd}")
            self.codes[name] = code

    def set_cal(self, on):
        self.command(f"alter vcal dc = {self.vdd if on else 0}")
        self.cal = on

    def set_group(self, group):
        level = self.vdd if group == "a" else 0
        for phase in (0, 1):
            self.command(f"alter vforce_val{phase} dc = {level}")
        self.group = group

    def set_step(self, current, at_dc=False):
        """Step current from rxp to rxn just after the DC point, so a positive current raises rxp
        over rxn for the decisions that follow, while the dcoc loop still holds its DC level.
        With at_dc the current flows from the start, for a DC point with the loop unbiased."""
        for pin, sign in (("p", -1), ("n", 1)):
            start = sign * current if at_dc else 0.0
            self.command(f"alter @istep_{pin}[pulse] = [ {start:.9e} {sign * current:.9e} 0 50p 50p 1 2 ]")
        self.step = current

    def set_loop(self, on):
        """The dcoc loop biased, or its bias shorted to ground by the bench so that stage 1's own
        output offset shows."""
        self.command(f"alter rloop_off = {1e12 if on else 1.0:g}")
        self.loop = on

    def set_temperature(self, celsius):
        self.command(f"option temp = {celsius:g}")
        self.temperature = celsius

    def log(self, level, counts):
        self.tests += 1
        codes = ",".join(str(self.codes[name]) for name in SLICERS)
        self.trace.write(f"{self.tests},{self.temperature:g},{int(self.loop)},{int(self.cal)},{self.group},{codes},"
                         f"{self.step * 1e3:.6f},{level * 1e3:.4f},"
                         f"{','.join(str(value) for value in counts)}\n")
        self.trace.flush()

    def operating_point(self):
        self.command("destroy all")
        self.command("op")
        return {name: float(values[0]) for name, values in self._record("op").items()}

    def transient(self, stop, breaks=()):
        """A transient from the DC point to stop, yielding the record at each time in breaks
        and at the end. The caller ends it early by leaving the loop.

        delete all would drop the save list too, so the session deletes each stop by number.
        ngspice warns that the first stop of a run lies in the past of the run before it, and
        sets it all the same.
        """
        self.command("destroy all")
        tran = f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"
        yield from self.session.paused_transient(tran, breaks, f"{self.name}_tran.raw")

    def _record(self, kind):
        path = self.folder / f"{self.name}_{kind}.raw"
        self.command(f"write {path.name}")
        return read_raw(path)

    def judge(self, count=DECISIONS, skipped=SKIPPED):
        """Ones and decisions of each phase in one short run from the DC point, with the slicer
        input (ctle_p - ctle_n) that the judged decisions of each phase saw. The levels of both
        stages at those edges stay in self.levels."""
        record = list(self.transient(record_end(skipped + count, self.settings)))[-1]
        t = record["time"]
        even = decisions(t, record["v(ck0)"], record["v(dout_even)"], self.vdd, count=skipped + count)[skipped:]
        odd = decisions(t, record["v(ck180)"], record["v(dout_odd)"], self.vdd, count=skipped + count)[skipped:]
        self.levels = {
            stage: {phase: sampled_level(t, record[f"v({clock})"], record[f"v({stage}_p)"] - record[f"v({stage}_n)"],
                                         self.vdd, skipped, count)
                    for phase, clock in (("even", "ck0"), ("odd", "ck180"))}
            for stage in ("ctle", "stage1")}
        counts = (int(even.sum()), count, int(odd.sum()), count)
        self.log(float(np.mean(list(self.levels["ctle"].values()))), counts)
        return (*counts, dict(self.levels["ctle"]))

    def iterations(self):
        """Newton iterations of every analysis in the session so far, a cost that the machine's load can't move."""
        found = re.search(r"Total iterations\s*=\s*(\d+)", self.command("rusage totiter"))
        if not found:
            raise SimulationError(f"{self.name}: ngspice gave no iteration count")
        return int(found[1])

    def close(self):
        self.trace.close()
        status = self.session.close()
        if status != 0:
            raise SimulationError(f"{self.name}: ngspice exited with {status}")


# ONE SAMPLE
def trim_search(lane, judge=None):
    """Both groups in turn with stage 1 in cal, group a first. judge() gives the ones and
    decisions of each phase, (ones_even, count_even, ones_odd, count_odd). Returns the four codes."""
    judge = judge or (lambda: lane.judge()[:4])
    lane.set_cal(True)
    lane.set_codes(**dict.fromkeys(SLICERS, 0))
    for group, (even, odd) in GROUPS.items():
        lane.set_group(group)

        def step(codes):
            lane.set_codes(**codes)
            counts = judge()
            if len(counts) != 4:
                raise ValueError("a judgement gives ones and count for each phase")
            return {even: majority(counts[0], counts[1]), odd: majority(counts[2], counts[3])}

        lane.set_codes(**search_codes(step, (even, odd)))
    return dict(lane.codes)


def front_end(lane):
    """DC levels of both stages with the pins balanced, live and in cal, with the dcoc loop
    and without it, the slicer input per steering current for the decisions just after a step
    in each phase, and stage 2's DC gain with the loop unbiased."""
    lane.set_step(0.0)

    # STAGE 1'S OWN TERMS AND STAGE 2'S DC GAIN
    lane.set_loop(False)
    lane.set_cal(False)
    own_live = lane.operating_point()
    lane.set_step(PROBE_STEER, at_dc=True)
    own_probe = lane.operating_point()
    lane.set_step(0.0)
    lane.set_cal(True)
    own_cal = lane.operating_point()
    lane.set_loop(True)

    # LEVELS HELD BY THE LOOP
    cal = lane.operating_point()
    lane.set_cal(False)
    live = lane.operating_point()

    # GAINS AFTER A STEP
    lane.set_step(PROBE_STEER)
    lane.judge(count=FLIP_DECISIONS)
    lane.set_step(0.0)
    sampled = lane.levels

    def diff(point, node):
        return point[f"v({node}_p)"] - point[f"v({node}_n)"]

    gain_steer = {phase: (sampled["ctle"][phase] - diff(live, "ctle")) / PROBE_STEER for phase in ("even", "odd")}
    gain_stage2 = ((diff(own_probe, "ctle") - diff(own_live, "ctle"))
                   / (diff(own_probe, "stage1") - diff(own_live, "stage1")))
    return {
        "slicer_live": diff(live, "ctle"), "slicer_cal": diff(cal, "ctle"),
        "stage1_live": diff(own_live, "stage1"), "stage1_cal": diff(own_cal, "stage1"),
        "gain_steer": gain_steer, "gain_stage2": gain_stage2, "point": live,
    }


def threshold_levels(point):
    return {name: point[f"v(thp_{node})"] - point[f"v(thn_{node})"] for name, node in THRESHOLDS.items()}


def flips(lane, front, brackets, resolution):
    """Slicer-input level at which each slicer flips with stage 1 live, and its half width,
    both groups in turn, each searched from its own (low, high) bracket of slicer-input levels.
    Each test steps the pins from balance just after the DC point, so the dcoc loop, which
    takes out any DC steer, has no time to move."""
    lane.set_cal(False)
    gain = float(np.mean(list(front["gain_steer"].values())))
    found = {}
    for group, (even, odd) in GROUPS.items():
        lane.set_group(group)

        def test(level):
            lane.set_step((level - front["slicer_live"]) / gain)
            ones_even, count_even, ones_odd, count_odd, levels = lane.judge(count=FLIP_DECISIONS)
            return ({even: majority(ones_even, count_even), odd: majority(ones_odd, count_odd)},
                    {even: levels["even"], odd: levels["odd"]})

        found.update(flip_search(test, {name: brackets[name] for name in (even, odd)}, resolution))
    lane.set_step(0.0)
    return found


def dac_steps(lane, codes):
    """Each DAC's threshold at its code and its step to the next code, at DC with cal released."""
    lane.set_cal(False)
    lane.set_codes(**codes)
    levels = threshold_levels(lane.operating_point())
    lane.set_codes(**{name: min(code + 1, 127) for name, code in codes.items()})
    above = threshold_levels(lane.operating_point())
    lane.set_codes(**codes)
    return levels, {name: above[name] - levels[name] if codes[name] < 127 else LSB for name in SLICERS}


def trimmed_flips(lane, front, codes, cal_level, steps, spread=0.0):
    """Flips at the trimmed codes with cal released. With cal the DAC's threshold sits half a
    step lower, so the search leaves each flip within half a step of the cal level; spread
    widens that bracket where the trim was made elsewhere."""
    lane.set_codes(**codes)
    brackets = {}
    for name in SLICERS:
        half = max(steps[name], 0.0) / 2 + BRACKET_MARGIN + spread
        brackets[name] = (cal_level - half, cal_level + half)
    return flips(lane, front, brackets, TRIM_RESOLUTION)


def sample(env, folder, settings=SHORT_DECISIONS):
    lane = Lane(env, folder, "sample", FULL_BOOST_VCTRL, settings=settings)
    front = front_end(lane)

    # TRIM SEARCH WITH STAGE 1 IN CAL
    codes = trim_search(lane)

    # RESIDUAL WITH CAL RELEASED AND THE LOOP SETTLED
    trimmed_levels, steps = dac_steps(lane, codes)
    trimmed = trimmed_flips(lane, front, codes, front["slicer_cal"], steps)

    # RAW OFFSET AT CODE 0
    # Expected at the trimmed flip less the threshold that the trim adds at the DAC output.
    lane.set_codes(**dict.fromkeys(SLICERS, 0))
    zero_levels = threshold_levels(lane.operating_point())
    brackets = {}
    for name in SLICERS:
        expected = trimmed[name][0] - (trimmed_levels[name] - zero_levels[name])
        brackets[name] = (expected - RAW_SPREAD, expected + RAW_SPREAD)
    raw = flips(lane, front, brackets, RAW_RESOLUTION)
    iterations = lane.iterations()
    lane.close()

    return {
        "codes": codes, "front": front, "tests": lane.tests, "iterations": iterations,
        "residual": {name: trimmed[name][0] - front["slicer_live"] for name in SLICERS},
        "raw": {name: raw[name][0] - front["slicer_live"] for name in SLICERS},
        "steps": steps,
        "uncertainty": max(half for _, half in trimmed.values()),
    }


# TRIM OVER TEMPERATURE
def moved_trim(env, folder, trim_c, use_c, settings=SHORT_DECISIONS):
    """The trim made at trim_c and used at use_c, with stage 1 live and the loop settled there.
    Returns each slicer's residual."""
    lane = Lane(env, folder, f"trim_{trim_c:g}c_use_{use_c:g}c", FULL_BOOST_VCTRL, settings=settings)
    lane.set_temperature(trim_c)
    codes = trim_search(lane)
    lane.set_temperature(use_c)
    front = front_end(lane)
    _, steps = dac_steps(lane, codes)
    trimmed = trimmed_flips(lane, front, codes, front["slicer_live"], steps, spread=TEMPERATURE_SPREAD)
    lane.close()
    return {name: trimmed[name][0] - front["slicer_live"] for name in SLICERS}


# DATA-LEAK RUN
def leak_judge(lane, vdd):
    """The logic's judgement of one step on PRBS7: LEAD_BITS of data, then 16 words. The run
    pauses every CHECK_BITS and ends as soon as both phases' outcomes are fixed, which gives
    the outcome of all 128 decisions exactly. Returns (ones, count) of each phase as the
    whole window would read for that outcome, and keeps the largest excursion of the slicer
    input from its DC level at the sampling edges in lane.leak."""
    first = LEAD_BITS * UI + lane.phase_s
    total = JUDGED_WORDS * WORD_BITS // 2
    stop = first + (2 * total - 1) * UI + READ_DELAY + lane.settings.record_tail
    breaks = [first + bits * UI for bits in range(CHECK_BITS, 2 * total, CHECK_BITS)]
    for record in lane.transient(stop, breaks):
        t = record["time"]
        counts = []
        for clock, dout, offset in (("ck0", "dout_even", 0.0), ("ck180", "dout_odd", UI)):
            found = decisions(t, record[f"v({clock})"], record[f"v({dout})"], vdd, after=first + offset - UI / 2)
            found = found[:total]
            counts.append((int(found.sum()), len(found)))
        outcomes = [decided(ones, count, total) for ones, count in counts]
        if all(outcome is not None for outcome in outcomes):
            break
    else:
        raise SimulationError("leak: a step ended with an open outcome")

    level = record["v(ctle_p)"] - record["v(ctle_n)"]
    edges = np.concatenate([crossings(t, record[f"v({clock})"], vdd / 2) for clock in ("ck0", "ck180")])
    edges = edges[edges > first - UI / 2] - LOOKAHEAD
    lane.leak = max(lane.leak, float(np.max(np.abs(np.interp(edges, t, level) - level[0]))))
    lane.log(level[0], [value for pair in counts for value in pair])
    return tuple(value for outcome in outcomes for value in ((total, total) if outcome else (0, total)))


def leak(env, folder, vctrl):
    """Both searches with the reference decisions, which the data-leak run's record was made with."""
    vdd = float(env["SIGNOFF_VDD"])
    folder = pathlib.Path(folder)

    # BALANCED INPUT
    lane = Lane(env, folder, "balanced", vctrl, settings=REFERENCE_DECISIONS)
    balanced = trim_search(lane)
    lane.close()

    # PRBS7 AT THE PINS
    bits = prbs.prbs7(LEAD_BITS + JUDGED_WORDS * WORD_BITS + 8)
    start = UI
    data = sources.data_source("data", "rxp", "rxn", bits, UI, start, "bench")
    phase = start + UI / 2      # the clock buffer's delay about matches the filter's, so the slicers sample mid-bit
    lane = Lane(env, folder, "prbs", vctrl, source_lines=data, phase_s=phase, settings=REFERENCE_DECISIONS)
    on_data = trim_search(lane, judge=lambda: leak_judge(lane, vdd))
    lane.close()
    return balanced, on_data, lane.leak


# MAIN
def arguments(argv=None):
    parser = argparse.ArgumentParser(description="Slicer offset of the lane with stage 1's cal, under mismatch")
    parser.add_argument("--leak", action="store_true",
                        help="the logic's full 16-word trim search on PRBS7 against the balanced search, at "
                             "Vctrl = $SIGNOFF_LEAK_VCTRL")
    parser.add_argument("--temperature", action="store_true",
                        help="the trim made at one end of 0 to 85 C and used at the other, both ways")
    parser.add_argument("--reference-decisions", action="store_true",
                        help="the longer record and default gmin stepping that the short decisions are compared "
                             "with (make offset-decisions)")
    args = parser.parse_args(argv)
    if args.leak and args.reference_decisions:
        parser.error("the data-leak run always takes the reference decisions")
    if args.leak and args.temperature:
        parser.error("choose the data-leak run or the temperature run")
    args.settings = REFERENCE_DECISIONS if args.reference_decisions else SHORT_DECISIONS
    return args


def main():
    args = arguments()
    env = ngspice.signoff_environment("offset")
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    if args.leak:
        if not os.environ.get("SIGNOFF_LEAK_VCTRL"):
            raise SystemExit("offset: SIGNOFF_LEAK_VCTRL not set")
        vctrl = float(os.environ["SIGNOFF_LEAK_VCTRL"])
        balanced, on_data, excursion = leak(env, folder, vctrl)
        for name in SLICERS:
            figure(f"code_balanced_{name}", balanced[name])
            figure(f"code_prbs_{name}", on_data[name])
        figure("trim_move_codes", worst(on_data[name] - balanced[name] for name in SLICERS))
        figure("leak_sampled_mv", excursion * 1e3)
        figure("cpu_s", ngspice.cpu_s())
        return

    if args.temperature:
        moved = []
        for name, (trim_c, use_c) in TEMPERATURE_MOVES.items():
            residual = moved_trim(env, folder, trim_c, use_c, args.settings)
            for slicer in SLICERS:
                figure(f"{name}_{slicer}_mv", residual[slicer] * 1e3)
            figure(f"{name}_mv", worst(residual.values()) * 1e3)
            moved += residual.values()
        figure("moved_trim_mv", worst(moved) * 1e3)
        figure("cpu_s", ngspice.cpu_s())
        return

    result = sample(env, folder, args.settings)
    front = result["front"]
    for name in SLICERS:
        figure(f"code_{name}", result["codes"][name])
        figure(f"residual_{name}_mv", result["residual"][name] * 1e3)
        figure(f"raw_{name}_mv", result["raw"][name] * 1e3)
        figure(f"dac_step_{name}_mv", result["steps"][name] * 1e3)
    figure("trimmed_mv", worst(result["residual"].values()) * 1e3)
    figure("trimmed_uncertainty_mv", result["uncertainty"] * 1e3)
    figure("raw_mv", worst(result["raw"].values()) * 1e3)
    figure("stage1_live_mv", front["stage1_live"] * front["gain_stage2"] * 1e3)
    figure("stage1_cal_mv", front["stage1_cal"] * front["gain_stage2"] * 1e3)
    figure("loop_residual_mv", (front["slicer_live"] - front["slicer_cal"]) * 1e3)
    figure("slicer_live_mv", front["slicer_live"] * 1e3)
    figure("slicer_cal_mv", front["slicer_cal"] * 1e3)
    figure("stage2_gain", front["gain_stage2"])
    figure("tests", result["tests"])
    figure("iterations", result["iterations"], digits=9)
    figure("cpu_s", ngspice.cpu_s())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        raise SystemExit(f"offset: {error}")
