import csv
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.bitlevel import LaneModel, trim_residuals  # noqa: E402

PLAN = json.loads(Path(os.environ["HUTQAL_LOGIC_PLAN"]).read_text())
FOLDER = Path(PLAN["folder"])

CLOCK_PS = 9697
CLOCK_HIGH_PS = 4848
RESET_CYCLES = 5
IDLE_US = 1.0  # reset released, clock absent, before the clock first appears
READY_LIMIT_US = PLAN["ready_limit_us"]
WAIT_LIMIT_US = PLAN["wait_limit_us"]
CHECK_WORDS = 64  # error count after link ready, four PRBS7 cycles of both phases
SYNC_CYCLES = 8  # ck_present through the synchroniser to the state and link_ready
SETTLED_CYCLES = 4  # distance from a state change before the codes are judged
H1_LIMIT = 80  # end of the h1 sweep
MANUAL = 0x2  # CTRL bit

# WAKE-UP STEPS IN WORD CLOCKS, WITH cal IN EACH
# CAL and H1 last as long as their searches, and the automatic run alone has them.
SEQUENCES = {
    "automatic": [("PRESET", 32, 0), ("SETTLE", 240, 1), ("CAL", None, 1), ("DCOC", 310, 0), ("H1", None, 0),
                  ("READY", None, 0)],
    "manual": [("PRESET", 32, 0), ("SETTLE", 240, 1), ("DCOC", 310, 0), ("READY", None, 0)],
}

STATES = {"WAIT": 0, "PRESET": 1, "SETTLE": 2, "CAL": 3, "H1": 4, "READY": 5, "FAIL": 6, "DCOC": 7}
CAUSES = {"NONE": 0, "TRIM_RANGE": 1, "TRIM_RAIL": 2, "NO_H1": 3, "OVERFLOW": 4, "CLOCK_LOST": 5, "TIMEOUT": 6}
STATE_NAMES = {number: name for name, number in STATES.items()}
CAUSE_NAMES = {number: name for name, number in CAUSES.items()}
REGISTERS = {"CTRL": 0, "STATUS": 1, "H1": 2, "TRIM0": 3, "TRIM1": 4, "TRIM2": 5, "TRIM3": 6, "ERRORS": 7}
TRIMS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3")  # ep, en, op, on
SLICERS = ("ep", "en", "op", "on")

# STATUS every other cycle, the others in turn
POLL_ORDER = [name for other in ("H1", *TRIMS, "ERRORS") for name in ("STATUS", other)]


def signed8(value):
    value &= 0xFF
    return value - 256 if value & 0x80 else value


class Bench:
    """The logic with its lane model, driven and read once a word clock at the falling edge."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.model = LaneModel(case["t"], case["v"], case["t0"], case["ui"], case["lsb"], case["offsets"],
                               case["noise_rms"], case["seed"])
        self.origin_ns = get_sim_time("ns")  # cases share one simulation
        self.cycle = 0
        self.clock_on = False
        self.reset_done = False
        self.registers = {}  # name -> (value, cycle read)
        self.poll = 0
        self.addressed = POLL_ORDER[0]  # register on the bus since the last clock, None after a write
        self.writes = []
        self.unknown_cycles = 0
        self.ready_seen = False
        self.rows = []
        self.codes = {name: 0 for name in SLICERS}
        self.link_ready = 0
        self.cal = 0
        self.sequencer_state = None
        self.rise_us = None
        self.checks = []
        self.wake_ups = []  # ready_us of each wake-up, None where link ready never rose

    # TIME
    def now_us(self):
        return (get_sim_time("ns") - self.origin_ns) / 1e3

    # DRIVE AND READ
    def read(self, name):
        handle = getattr(self.dut, name)
        if not handle.value.is_resolvable:
            if self.reset_done:
                self.unknown_cycles += 1
            return None
        return int(handle.value)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ck_present.value = 0
        dut.word.value = 0
        dut.bus_write.value = 0
        dut.bus_addr.value = REGISTERS["STATUS"]
        dut.bus_wdata.value = 0
        cocotb.start_soon(Clock(dut.clk, CLOCK_PS, unit="ps", period_high=CLOCK_HIGH_PS).start())
        for _ in range(RESET_CYCLES):
            await self.step()
        dut.rst_n.value = 1
        self.reset_done = True
        await self.run_us(IDLE_US)

    async def step(self):
        """One word clock: model word from this clock's outputs, one register read, one trace row."""
        dut = self.dut
        await FallingEdge(dut.clk)
        self.cycle += 1

        codes = {name: self.read(f"code_{name}") for name in SLICERS}
        cal, force_en, force_val, preset = (self.read(name) for name in ("cal", "force_en", "force_val", "preset"))
        link_ready = self.read("link_ready")
        if None in (*codes.values(), cal, force_en, force_val, preset, link_ready):
            codes = {name: value or 0 for name, value in codes.items()}
            cal, force_en, force_val, preset, link_ready = (value or 0 for value in (cal, force_en, force_val, preset, link_ready))
        self.codes = {name: signed8(value) for name, value in codes.items()}
        self.cal = cal
        self.link_ready = link_ready
        self.ready_seen |= bool(link_ready)
        internal = self.dut.sequencer.state.value
        self.sequencer_state = int(internal) if internal.is_resolvable else None

        dut.word.value = self.model.step(self.codes, cal, force_en, force_val, preset, self.clock_on)

        # Register read of the address set one clock ago, then the next read or a write
        rdata = self.read("bus_rdata")
        if self.addressed is not None and rdata is not None and self.reset_done:
            self.registers[self.addressed] = (rdata, self.cycle)
        if self.writes:
            name, data = self.writes.pop(0)
            dut.bus_write.value = 1
            dut.bus_addr.value = REGISTERS[name]
            dut.bus_wdata.value = data
            self.addressed = None
        else:
            dut.bus_write.value = 0
            self.poll = (self.poll + 1) % len(POLL_ORDER)
            self.addressed = POLL_ORDER[self.poll]
            dut.bus_addr.value = REGISTERS[self.addressed]

        self.rows.append(self.row())

    def row(self):
        status = self.value("STATUS")
        row = {
            "cycle": self.cycle,
            "time_us": round(self.now_us(), 5),
            "ck_present": int(self.clock_on),
            "state": status & 0xF if status is not None else "",
            "cause": (status >> 8) & 0xF if status is not None else "",
            "link_ready": self.link_ready,
            "cal": self.cal,
            "sequencer_state": "" if self.sequencer_state is None else self.sequencer_state,
            "h1": self.signed("H1", ""),
        }
        for index, name in enumerate(TRIMS):
            row[f"trim{index}"] = self.signed(name, "")
        row["trims_read"] = min((self.registers.get(name, (None, -1))[1] for name in TRIMS))
        for name in SLICERS:
            row[f"code_{name}"] = self.codes[name]
        return row

    def value(self, name):
        entry = self.registers.get(name)
        return None if entry is None else entry[0]

    def signed(self, name, missing=None):
        value = self.value(name)
        return missing if value is None else signed8(value)

    def state(self):
        status = self.value("STATUS")
        return None if status is None else status & 0xF

    def cause(self):
        status = self.value("STATUS")
        return None if status is None else (status >> 8) & 0xF

    async def run_cycles(self, count):
        for _ in range(count):
            await self.step()

    async def run_us(self, microseconds):
        await self.run_cycles(round(microseconds * 1e6 / CLOCK_PS))

    async def until(self, condition, limit_us):
        """Run until condition() holds, at most limit_us. Returns whether it held."""
        for _ in range(round(limit_us * 1e6 / CLOCK_PS)):
            if condition():
                return True
            await self.step()
        return condition()

    async def fresh(self, name):
        """Run until the register has been read after this clock."""
        asked = self.cycle
        while self.registers.get(name, (None, -1))[1] <= asked:
            await self.step()
        return self.value(name)

    async def write_register(self, name, data):
        self.writes.append((name, data))
        while self.writes:
            await self.step()
        await self.step()

    async def clock_appears(self, detect_ns=0.0):
        """Clock and data reach the pins, and ck_present rises detect_ns later."""
        self.clock_on = True
        await self.run_cycles(round(detect_ns * 1e3 / CLOCK_PS))
        self.dut.ck_present.value = 1
        self.rise_us = self.now_us()

    async def clock_goes(self, detect_ns=0.0):
        """Clock and data leave the pins, and ck_present falls detect_ns later."""
        self.clock_on = False
        await self.run_cycles(round(detect_ns * 1e3 / CLOCK_PS))
        self.dut.ck_present.value = 0

    # CHECKS
    def check(self, what, ok, detail=""):
        self.checks.append({"check": what, "ok": bool(ok), "detail": detail})

    def status_text(self):
        state, cause = self.state(), self.cause()
        return f"state {STATE_NAMES.get(state, state)}, cause {CAUSE_NAMES.get(cause, cause)}"

    async def wake_up(self, label, carried=False):
        """Link ready within the limit, then no PRBS7 error over CHECK_WORDS words.

        ERRORS is cleared by a write once it has been read at link ready, as a user would. Where
        an earlier link was lost (carried), the count read at link ready holds its errors.
        """
        reached = await self.until(lambda: self.link_ready == 1, WAIT_LIMIT_US)
        ready_us = self.now_us() - self.rise_us
        self.wake_ups.append(ready_us if reached else None)
        self.check(f"{label}: link ready within {READY_LIMIT_US:g} us", reached and ready_us <= READY_LIMIT_US,
                   f"{ready_us:.2f} us" if reached else f"not ready after {ready_us:.1f} us, {self.status_text()}")
        if not reached:
            return None
        await self.fresh("STATUS")
        self.check(f"{label}: STATUS reads READY", self.state() == STATES["READY"] and self.value("STATUS") & 0x10,
                   self.status_text())
        first = await self.fresh("ERRORS")
        await self.write_register("ERRORS", 0)
        held = True
        for _ in range(CHECK_WORDS):
            await self.step()
            held &= self.link_ready == 1
        last = await self.fresh("ERRORS")
        self.check(f"{label}: ERRORS stays 0 over {CHECK_WORDS} words after ready", (carried or first == 0) and last == 0,
                   f"ERRORS {first} at ready, cleared, {last} after")
        self.check(f"{label}: link ready held over those words", held)
        return ready_us

    async def settle_in_fail(self, cause):
        reached = await self.until(lambda: self.state() == STATES["FAIL"], WAIT_LIMIT_US)
        await self.fresh("STATUS")
        self.check(f"FAIL with cause {cause}", reached and self.cause() == CAUSES[cause], self.status_text())
        await self.run_cycles(CHECK_WORDS)
        self.check("stays in FAIL", self.state() == STATES["FAIL"], self.status_text())

    def codes_follow_trims(self):
        """Cycles in H1, away from state changes, whose codes are not trim +/- one common h1."""
        states = [row["state"] for row in self.rows]
        bad = []
        judged = 0
        entered = None
        for index, row in enumerate(self.rows):
            if row["state"] != STATES["H1"]:
                entered = None
                continue
            if entered is None:
                entered = row["cycle"]
            # Trims read before H1 may predate the last search step
            window = states[max(0, index - SETTLED_CYCLES):index + SETTLED_CYCLES + 1]
            if any(state != STATES["H1"] for state in window) or row["trims_read"] < entered + SETTLED_CYCLES:
                continue
            judged += 1
            trims = [row[f"trim{k}"] for k in range(4)]
            steps = {row["code_ep"] - trims[0], trims[1] - row["code_en"], row["code_op"] - trims[2], trims[3] - row["code_on"]}
            if len(steps) != 1:
                bad.append(row)
        return judged, bad

    def write(self, extra):
        name = self.case["name"]
        trace = FOLDER / f"trace_{name}.csv"
        with trace.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(self.rows[0]))
            writer.writeheader()
            writer.writerows(self.rows)
        record = {
            "name": name,
            "kind": self.case["kind"],
            "checks": self.checks,
            "ready_us": self.wake_ups,
            "must_ready": self.case["kind"] in ("ready", "clock_drop", "pulled") or (
                self.case["kind"] == "manual" and "cause" not in self.case),
            "state": STATE_NAMES.get(self.state(), self.state()),
            "cause": CAUSE_NAMES.get(self.cause(), self.cause()),
            "h1": self.signed("H1"),
            "trims": {slicer: self.signed(register) for slicer, register in zip(SLICERS, TRIMS)},
            "codes": self.codes,
            "cycles": self.cycle,
            "trace": str(trace),
            "completed": True,
            **extra,
        }
        (FOLDER / f"case_{name}.json").write_text(json.dumps(record, indent=1))


# SCENARIOS

async def judge_training(bench):
    """Trims against the offsets and h1 against the model's noiseless window, after link ready."""
    case = bench.case
    for register in ("H1", *TRIMS):
        await bench.fresh(register)
    trims = {slicer: bench.signed(register) for slicer, register in zip(SLICERS, TRIMS)}
    extra = {}
    if case.get("trims_checked"):
        residuals = trim_residuals(trims, case["offsets"], case["lsb"])
        limit = case["lsb"] / 2 + case["trim_allowance"]
        for slicer in SLICERS:
            bench.check(f"trim {slicer} within {limit * 1e3:.2f} mV of its offset", abs(residuals[slicer]) <= limit,
                        f"trim {trims[slicer]}, residual {residuals[slicer] * 1e3:+.2f} mV")
        extra["residuals_mv"] = {slicer: round(residuals[slicer] * 1e3, 3) for slicer in SLICERS}
        extra["residual_limit_mv"] = round(limit * 1e3, 3)
    window = bench.model.error_free_codes(trims, range(-128, 128))
    if not window:
        if case.get("window_check"):
            bench.check("h1 within one code of the model's window centre", False, "the model has no window")
        return {**extra, "window": None}
    contiguous = window == list(range(window[0], window[-1] + 1))
    centre = (window[0] + window[-1]) / 2
    h1 = bench.signed("H1")
    if case.get("window_check"):
        bench.check("h1 within one code of the model's window centre", contiguous and abs(h1 - centre) <= 1,
                    f"h1 {h1}, window {window[0]}..{window[-1]} (centre {centre:g})")
    return {**extra, "window": [window[0], window[-1]], "window_centre": centre}


async def ready_case(bench):
    await bench.clock_appears()
    if await bench.wake_up("wake-up") is None:
        return {}
    extra = await judge_training(bench)
    if bench.case.get("code_monitor"):
        await judge_overflow(bench)
    return extra


async def manual_case(bench):
    """Overrides written while the clock is absent, then a wake-up in manual mode."""
    case = bench.case
    trims = case["overrides"]["trims"]
    h1 = case["overrides"]["h1"]
    if h1 == "centre":
        window = bench.model.error_free_codes(trims, range(-128, 128))
        if not window:
            bench.check("the model has a window for the override trims", False, f"trims {trims}")
            return {}
        h1 = round((window[0] + window[-1]) / 2)
    for register, slicer in zip(TRIMS, SLICERS):
        await bench.write_register(register, trims[slicer] & 0xFF)
    await bench.write_register("H1", h1 & 0xFF)
    await bench.write_register("CTRL", MANUAL)
    await bench.clock_appears()

    if "cause" in case:
        await bench.settle_in_fail(case["cause"])
        bench.check("link ready never high", not bench.ready_seen)
        written = [row for row in bench.rows if any(row[f"code_{slicer}"] != 0 for slicer in SLICERS)]
        bench.check("no code written", not written,
                    f"{len(written)} clocks" + (", first at {time_us} us".format(**written[0]) if written else ""))
        return {"h1_override": h1}

    if await bench.wake_up("manual wake-up") is None:
        return {"h1_override": h1}
    expected = {"ep": trims["ep"] + h1, "en": trims["en"] - h1, "op": trims["op"] + h1, "on": trims["on"] - h1}
    bench.check("codes are the override trims +/- the override h1", bench.codes == expected,
                f"codes {bench.codes}, expected {expected}")
    for register in ("H1", *TRIMS):
        await bench.fresh(register)
    read = {slicer: bench.signed(register) for slicer, register in zip(SLICERS, TRIMS)}
    bench.check("H1 and TRIM registers read the overrides", read == trims and bench.signed("H1") == h1,
                f"H1 {bench.signed('H1')}, trims {read}")
    return {"h1_override": h1}


async def fail_case(bench):
    case = bench.case
    await bench.clock_appears()
    await bench.settle_in_fail(case["cause"])
    bench.check("link ready never high", not bench.ready_seen)
    if case.get("code_monitor"):
        await judge_overflow(bench)
    return {}


async def judge_overflow(bench):
    """Codes on the ports around H1 against the trims: never wrapped, clamped or out of step."""
    for register in TRIMS:
        await bench.fresh(register)
    trims = [bench.signed(register) for register in TRIMS]
    judged, bad = bench.codes_follow_trims()
    bench.check("every code in H1 is trim +/- one h1", judged > 0 and not bad,
                f"{len(bad)} of {judged} cycles differ" + (f", first at {bad[0]['time_us']} us" if bad else ""))
    states = [row["state"] for row in bench.rows]
    near = [row for index, row in enumerate(bench.rows)
            if STATES["H1"] in states[max(0, index - SETTLED_CYCLES):index + SETTLED_CYCLES + 1]]
    wrapped = [row for row in near
               if not all(abs(step) <= H1_LIMIT for step in (row["code_ep"] - trims[0], trims[1] - row["code_en"],
                                                             row["code_op"] - trims[2], trims[3] - row["code_on"]))]
    bench.check(f"every clock near H1 holds codes within trim +/- {H1_LIMIT}", near and not wrapped,
                f"{len(wrapped)} of {len(near)} clocks outside" + (
                    ", first at {time_us} us: ep {code_ep}, en {code_en}, op {code_op}, on {code_on}".format(**wrapped[0])
                    if wrapped else f", trims {trims}"))


async def no_clock_case(bench):
    states = set()
    causes = set()
    for _ in range(round(bench.case["run_us"] * 1e6 / CLOCK_PS)):
        await bench.step()
        states.add(bench.state())
        causes.add(bench.cause())
    bench.check("stays in WAIT", states == {STATES["WAIT"]}, f"states {sorted(s for s in states if s is not None)}")
    bench.check("no cause written, no time-out", causes == {CAUSES["NONE"]}, f"causes {sorted(c for c in causes if c is not None)}")
    bench.check("link ready never high", not bench.ready_seen)
    return {}


async def lose_clock(bench, label, gap_us, detect_ns):
    """Clock gone for gap_us: link ready low, WAIT with cause CLOCK_LOST while it is gone."""
    await bench.clock_goes(detect_ns)
    await bench.run_cycles(SYNC_CYCLES)
    dropped = bench.link_ready == 0
    states = set()
    causes = set()
    ready = False
    for _ in range(round(gap_us * 1e6 / CLOCK_PS) - SYNC_CYCLES):
        await bench.step()
        states.add(bench.state())
        causes.add(bench.cause())
        ready |= bool(bench.link_ready)
    bench.check(f"{label}: link ready low within {SYNC_CYCLES} clocks of ck_present and while the clock is gone",
                dropped and not ready)
    bench.check(f"{label}: WAIT with cause CLOCK_LOST while the clock is gone",
                states == {STATES["WAIT"]} and causes == {CAUSES["CLOCK_LOST"]},
                f"states {sorted(s for s in states if s is not None)}, causes {sorted(c for c in causes if c is not None)}")


async def clock_drop_case(bench):
    case = bench.case
    await bench.clock_appears()
    target = STATES[case["drop_in"]]
    reached = await bench.until(lambda: bench.state() == target, WAIT_LIMIT_US)
    bench.check(f"reaches {case['drop_in']}", reached, bench.status_text())
    if not reached:
        return {}
    await bench.run_cycles(case["drop_after"])
    bench.check(f"still in {case['drop_in']} when the clock drops", bench.state() == target, bench.status_text())
    await lose_clock(bench, f"clock dropped in {case['drop_in']}", case["gap_us"], 0.0)
    await bench.clock_appears()
    if await bench.wake_up("after the clock returns") is None:
        return {}
    return await judge_training(bench)


async def pulled_case(bench):
    # ck_detect's own delays: the data goes with the clock, ck_present follows later
    case = bench.case
    await bench.clock_appears(case["detect_rise_ns"])
    if await bench.wake_up("first wake-up") is None:
        return {}
    await lose_clock(bench, "cable pulled", case["gap_us"], case["detect_fall_ns"])
    await bench.clock_appears(case["detect_rise_ns"])
    if await bench.wake_up("cable plugged back", carried=True) is None:
        return {}
    return await judge_training(bench)


def judge_sequence(bench, mode):
    """Steps of the last wake-up from the sequencer's own state, each with its length and cal."""
    states = [row["sequencer_state"] for row in bench.rows]
    starts = [index for index in range(1, len(states))
              if states[index] == STATES["PRESET"] and states[index - 1] != STATES["PRESET"]]
    if not starts:
        bench.check("a wake-up starts with PRESET", False, "PRESET never seen")
        return {"sequence": []}
    runs = []
    for index in range(starts[-1], len(states)):
        if runs and runs[-1]["state"] == states[index]:
            runs[-1]["cycles"] += 1
            runs[-1]["cal"].add(bench.rows[index]["cal"])
        else:
            runs.append({"state": states[index], "cycles": 1, "cal": {bench.rows[index]["cal"]}})
    names = [STATE_NAMES.get(run["state"], run["state"]) for run in runs]

    expected = SEQUENCES[mode]
    bench.check(f"{mode} wake-up steps " + ", ".join(name for name, _, _ in expected),
                names == [name for name, _, _ in expected], ", ".join(str(name) for name in names))
    for (name, cycles, cal), run, seen in zip(expected, runs, names):
        last = run is runs[-1]
        length_ok = cycles is None or last or run["cycles"] == cycles
        bench.check(f"{name}" + (f" {cycles} word clocks" if cycles else "") + f" with cal {cal} throughout",
                    seen == name and length_ok and run["cal"] == {cal},
                    f"{seen} for {run['cycles']} word clocks, cal {sorted(run['cal'])}")
    return {"sequence": [[name, run["cycles"]] for name, run in zip(names, runs)]}


SCENARIOS = {
    "ready": ready_case,
    "manual": manual_case,
    "fail": fail_case,
    "no_clock": no_clock_case,
    "clock_drop": clock_drop_case,
    "pulled": pulled_case,
}


def make_test(case):
    async def run_case(dut):
        bench = Bench(dut, case)
        await bench.start()
        extra = await SCENARIOS[case["kind"]](bench)
        if case.get("sequence"):
            extra.update(judge_sequence(bench, case["sequence"]))
        if not case.get("code_monitor"):
            judged, bad = bench.codes_follow_trims()
            if judged:
                bench.check("every code in H1 is trim +/- h1", not bad, f"{len(bad)} of {judged} cycles differ")
        bench.check("no unknown output after reset", bench.unknown_cycles == 0, f"{bench.unknown_cycles} reads")
        bench.write(extra)

    run_case.__name__ = case["name"]
    run_case.__qualname__ = case["name"]
    return cocotb.test(timeout_time=2, timeout_unit="ms", name=case["name"])(run_case)


for _case in PLAN["cases"]:
    globals()[f"case_{_case['name']}"] = make_test(_case)
