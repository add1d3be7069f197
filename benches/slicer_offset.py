import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from benches.ngspice import Session, SimulationError, figure  # noqa: E402
from model.bitlevel import search_codes  # noqa: E402
from model.measure import crossings, majority  # noqa: E402

UI = 1 / 1.65e9
PERIOD = 2 * UI
CLOCK_EDGE = 50e-12
FIRST_EDGE = 0.3e-9          # first rising edge of ck0, ck180 follows one UI later
READ_AHEAD = 0.15e-9         # before the phase's next rising edge, while the keeper holds dout
END_MARGIN = 20e-12
WARM_UP = 1                  # the first decision after the DC point sits a few tenths of a mV off the rest
DECISIONS = 3                # judged, a phase, each step of the trim search
FIRM_DECISIONS = 1           # judged in the fine search, where every other slicer is held firm
STEP = 10e-12
MAX_STEP = 50e-12

LSB = 3.2e-3
CAL_SHIFT = -0.5             # threshold of the DAC in cal, in steps, so the search ends within half a step
CTLE_DROP = 0.44             # CTLE output common mode below vdd at tt
DAC_DROP = 0.45              # threshold DAC output common mode below vdd
RESOLUTION = 0.25e-3          # a tenth of a step, above the bench's own spread of about 0.15 mV
BRACKET = 4.8e-3             # half width of the first fine search, around the trim's threshold
# With its neighbour firm at zero a slicer turns 0.69 to 1.10 mV higher than beside a one (120
# slicers at tt), so the second fine search is centred that much above the first result.
NEIGHBOUR_SHIFT = 0.9e-3
NEIGHBOUR_BRACKET = 0.8e-3   # half width of the second search
BRACKET_TRIES = 4
FIRM = 40 * LSB              # a threshold this far from zero gives the same decision every time

PHASES = ("even", "odd")
SLICERS = ("a", "b")
CLOCKS = {"even": "ck0", "odd": "ck180"}
SELECT = {"a": 1, "b": 0}    # force_val, and the other phase's last decision, that passes each slicer
SAVED = ("v(ck0)", "v(ck180)", "v(dout_even)", "v(dout_odd)")
LOAD = (("p", "vdd", "pfet_01v8", "w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26"),
        ("n", "0", "nfet_01v8", "w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42"))
FAILED = re.compile(r"aborted|no such|unknown|cannot|can't", re.I)


# DECISIONS

def decisions(raw, phase, vdd, count=DECISIONS, skip=WARM_UP):
    """dout of one phase after COUNT rising clock edges that follow the first SKIP, 1 above half the supply."""
    for name in ("time", f"v({CLOCKS[phase]})", f"v(dout_{phase})"):
        if name not in raw:
            raise SimulationError(f"vector {name} is missing")
    t = raw["time"]
    edges = crossings(t, raw[f"v({CLOCKS[phase]})"], vdd / 2)[skip:skip + count]
    instants = edges + PERIOD - READ_AHEAD
    if len(edges) < count:
        raise SimulationError(f"{phase}: {len(edges)} sampling edges after the first {skip}, {count} needed")
    if instants[-1] > t[-1]:
        raise SimulationError(f"{phase}: the run ends before its last decision is read")
    return (np.interp(instants, t, raw[f"v(dout_{phase})"]) > vdd / 2).astype(int)


def settled(ones, judged, count):
    """True when the first JUDGED of COUNT decisions, ONES of them ones, already fix their majority."""
    if not 0 < judged <= count or not 0 <= ones <= judged:
        raise ValueError(f"{ones} ones of the first {judged} of {count} decisions")
    return 2 * ones > count or 2 * (ones + count - judged) <= count


# SEARCHES

def find_offsets(judge, centres, half_width=BRACKET, resolution=RESOLUTION, tries=BRACKET_TRIES):
    """Threshold of each key where its decisions turn from mostly ones to mostly zeros, side by side.

    A bisection narrows each bracket below RESOLUTION. An end that no step has judged is judged
    last, and a bracket that misses the turn moves outward by its first width, at most TRIES times.
    """
    keys = list(centres)
    low = {key: centres[key] - half_width for key in keys}
    high = {key: centres[key] + half_width for key in keys}
    low_seen = {key: False for key in keys}
    high_seen = {key: False for key in keys}
    for attempt in range(tries + 1):
        while any(high[key] - low[key] > resolution for key in keys):
            middle = {key: (low[key] + high[key]) / 2 for key in keys}
            ones = judge(middle)
            for key in keys:
                if high[key] - low[key] > resolution:
                    if ones[key]:
                        low[key], low_seen[key] = middle[key], True
                    else:
                        high[key], high_seen[key] = middle[key], True

        unseen = [key for key in keys if not (low_seen[key] and high_seen[key])]
        if not unseen:
            return {key: (low[key] + high[key]) / 2 for key in keys}
        if attempt == tries:
            raise ValueError(f"no turn of the decisions found for {', '.join(map(str, unseen))}")

        # UNJUDGED ENDS
        ends = {key: (high[key] if low_seen[key] else low[key]) if key in unseen else (low[key] + high[key]) / 2
                for key in keys}
        ones = judge(ends)
        for key in unseen:
            if not low_seen[key]:
                if ones[key]:
                    low_seen[key] = True
                else:
                    low[key], high[key], high_seen[key] = low[key] - 2 * half_width, low[key], True
            else:
                if not ones[key]:
                    high_seen[key] = True
                else:
                    low[key], high[key], low_seen[key] = high[key], high[key] + 2 * half_width, True


def summary(offsets, codes, lsb=LSB):
    """Worst offset before trim, worst residual after it and worst shift between states, in volts.

    OFFSETS holds for each slicer its offset in every state measured, CODES its trim code.
    """
    if not offsets or set(offsets) != set(codes) or not all(offsets.values()):
        raise ValueError("every slicer needs a trim code and at least one offset")
    values = [(value, codes[key] * lsb) for key, states in offsets.items() for value in states.values()]
    shift = max(max(states.values()) - min(states.values()) for states in offsets.values())
    return max(abs(value) for value, _ in values), max(abs(value - trim) for value, trim in values), shift


# NGSPICE SESSION

# BENCH

def source_name(phase, slicer):
    return f"{phase[0]}{slicer}"


def first_edge(phase):
    return FIRST_EDGE + (UI if phase == "odd" else 0)


def deck(env, vdd):
    lines = [
        "* Hutqal slicer pair offset and trim search",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f"vdd vdd 0 {vdd}",
        "",
        "* SAMPLING CLOCKS",
    ]
    for phase, clock in CLOCKS.items():
        start = first_edge(phase) - CLOCK_EDGE / 2
        # Full precision, so that each clock's edges meet the other's exactly. With 7 digits they
        # lay 0.2 fs apart, and ngspice cut its step to 2e-17 s at every such pair.
        timing = f"{start:.15e} {CLOCK_EDGE:.15e} {CLOCK_EDGE:.15e} {UI - CLOCK_EDGE:.15e} {PERIOD:.15e}"
        lines += [f"v{clock} {clock}_source 0 pulse(0 {vdd} {timing})",
                  f"v{clock}b {clock}b_source 0 pulse({vdd} 0 {timing})",
                  f"r{clock} {clock}_source {clock} 50",
                  f"r{clock}b {clock}b_source {clock}b 50"]

    lines += [
        "",
        "* CTLE OUTPUT, BALANCED",
        f"vctle ctle_cm 0 {vdd - CTLE_DROP:.4f}",
        "xrdp ctle_cm inp 0 sky130_fd_pr__res_high_po w=4 l=4.76",
        "xrdn ctle_cm inn 0 sky130_fd_pr__res_high_po w=4 l=4.76",
        "* Stage 2's own output capacitance, about 100 fF from an .ac of its output impedance at tt.",
        "* It carries part of the kickback, which RD alone would send back into the slicers.",
        "xcdp inp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
        "xcdn inn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
        "",
        "* THRESHOLDS",
    ]
    for phase in PHASES:
        for slicer in SLICERS:
            for side in ("thp", "thn"):
                net = f"{side}_{source_name(phase, slicer)}"
                lines += [f"v{net} {net}_dac 0 {vdd - DAC_DROP:.4f}",
                          f"xr{net} {net}_dac {net} 0 sky130_fd_pr__res_high_po w=0.69 l=22.8",
                          f"xc{net} {net} 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16"]

    lines += [
        "",
        "* SLICER PAIRS IN CALIBRATION",
        f"vforce_en force_en 0 {vdd}",
        f"vforce_val force_val 0 {vdd}",
        "xeven inp inn thp_ea thn_ea thp_eb thn_eb ck0 ck0b dout_odd dout_even force_en force_val vdd 0 dfe_slice",
        "xodd inp inn thp_oa thn_oa thp_ob thn_ob ck180 ck180b dout_even dout_odd force_en force_val vdd 0 dfe_slice",
        "",
        "* DESERIALISER INPUT GATES",
        *(f"xload_{device}_{phase} load_{phase} dout_{phase} {rail} {rail} sky130_fd_pr__{kind} {size}"
          for phase in PHASES for device, rail, kind, size in LOAD),
        "",
        f".save {' '.join(SAVED)}",
        "* At the default reltol the turn of a slicer moves by up to 1 mV with the time step.",
        ".options klu reltol=1e-4",
        ".nodeset v(dout_even)=0 v(dout_odd)=0",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class PairBench:
    """Both placed pairs in one session. Each step restarts from the DC point."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.thresholds = {(phase, slicer): 0.0 for phase in PHASES for slicer in SLICERS}
        self.raw = session.folder / "step.raw"
        self.history = session.folder / "steps.txt"
        self.history.write_text("")

    def step(self, force_val, count=DECISIONS, phases=PHASES):
        """Ones among COUNT judged decisions of each of PHASES, at the present thresholds."""
        stop = max(first_edge(phase) for phase in phases) + (WARM_UP + count) * PERIOD - READ_AHEAD + END_MARGIN
        commands = [f"alter @vforce_val[dc] = {force_val * self.vdd:g}"]
        for (phase, slicer), value in self.thresholds.items():
            name = source_name(phase, slicer)
            centre = self.vdd - DAC_DROP
            commands += [f"alter @vthp_{name}[dc] = {centre + value / 2:.7f}",
                         f"alter @vthn_{name}[dc] = {centre - value / 2:.7f}"]
        commands += [f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}", f"write {self.raw.name}", "destroy all"]
        self.raw.unlink(missing_ok=True)
        self.session.command(commands)
        raw = ngspice.read_raw(self.raw)
        ones = {phase: int(decisions(raw, phase, self.vdd, count).sum()) for phase in phases}
        levels = " ".join(f"{source_name(*key)} {value * 1e3:+.3f}" for key, value in self.thresholds.items())
        counts = " ".join(f"{phase} {ones[phase]}" for phase in phases)
        with open(self.history, "a") as history:
            history.write(f"force_val {force_val}  {levels} mV  ones of {count}: {counts}\n")
        return ones

    def vote(self, force_val, count=DECISIONS, phases=PHASES):
        """Majority of COUNT judged decisions of each of PHASES, at the present thresholds.

        A shorter run ends with the first decision that can settle every majority. ngspice takes
        the same time points in it as in the full run up to its stop, so its decisions are those of
        the full run. A phase whose decisions split there is judged again in a full run.
        """
        first = count // 2 + 1
        ones = self.step(force_val, first, phases)
        split = tuple(phase for phase in phases if not settled(ones[phase], first, count))
        if split:
            ones.update(self.step(force_val, count, split))
        return {phase: majority(ones[phase], count) for phase in phases}

    def judge(self, slicer, scale=1.0, count=DECISIONS, shift=0.0):
        """Judge of one slicer in the phases it is given, with thresholds of (value + shift) times
        SCALE volts."""
        def run(values):
            for phase, value in values.items():
                self.thresholds[(phase, slicer)] = (value + shift) * scale
            return self.vote(SELECT[slicer], count, tuple(values))
        return run

    def hold_others(self, phase, slicer, beside):
        """Every other slicer firm: the other phase at this slicer's select value, its neighbour at BESIDE."""
        other_phase = PHASES[1 - PHASES.index(phase)]
        neighbour = SLICERS[1 - SLICERS.index(slicer)]
        for other in SLICERS:
            self.thresholds[(other_phase, other)] = -FIRM if SELECT[slicer] else FIRM
        self.thresholds[(phase, neighbour)] = -FIRM if beside else FIRM


def main():
    env = ngspice.signoff_environment("slicer_offset")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    with Session(deck(env, vdd), folder, "slicer_offset", errors=FAILED) as session:
        bench = PairBench(session, vdd)

        # TRIM SEARCH, SLICERS A THEN B
        codes = {}
        for slicer in SLICERS:
            found = search_codes(bench.judge(slicer, LSB, shift=CAL_SHIFT), PHASES)
            for phase, code in found.items():
                codes[(phase, slicer)] = code
                bench.thresholds[(phase, slicer)] = code * LSB

        # OFFSETS IN USE
        # The kickback of every other slicer moves a slicer's turn by a few mV. Its decision is used
        # after the other phase decided its select value, while its neighbour decides either way with
        # the sign of h1, so each slicer is measured with its neighbour firm at one and at zero.
        offsets = {key: {} for key in codes}
        for phase, slicer in codes:
            centre, half_width = codes[(phase, slicer)] * LSB, BRACKET
            for beside in (1, 0):
                bench.hold_others(phase, slicer, beside)
                found = find_offsets(bench.judge(slicer, count=FIRM_DECISIONS), {phase: centre}, half_width)
                offsets[(phase, slicer)][beside] = found[phase]
                centre, half_width = found[phase] + NEIGHBOUR_SHIFT, NEIGHBOUR_BRACKET
                bench.thresholds.update({key: code * LSB for key, code in codes.items()})

        # NGSPICE'S OWN COUNTS
        # Iterations and time points in the log give the bench's cost apart from the machine's load.
        session.command(["rusage totiter traniter tranpoints"])

    raw_offset, trimmed, shift = summary(offsets, codes)
    figure("raw_mv", raw_offset * 1e3)
    figure("trimmed_mv", trimmed * 1e3)
    figure("neighbour_shift_mv", shift * 1e3)
    for (phase, slicer), states in offsets.items():
        figure(f"code_{phase}_{slicer}", codes[(phase, slicer)])
        for beside, name in ((1, "one"), (0, "zero")):
            figure(f"offset_{phase}_{slicer}_beside_{name}_mv", states[beside] * 1e3)
    figure("cpu_s", ngspice.cpu_s())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        raise SystemExit(f"slicer_offset: {error}")
