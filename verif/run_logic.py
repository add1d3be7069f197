import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "verif" / "cocotb"
for path in (str(ROOT), str(TESTBENCH)):
    if path not in sys.path:
        sys.path.append(path)

from cocotb_tools.runner import get_results, get_runner  # noqa: E402

from model import pda  # noqa: E402
from model.bitlevel import SLICERS, read_pulse, vote_allowance  # noqa: E402

TOP = "hutqal_logic"
UI = 1 / 1.65e9
LSB = 3.2e-3
NOISE_RMS = 3e-3  # CTLE noise at the slicer at full boost, the plan's figure for standalone cases
CAL_DECISIONS = 128  # of each slicer in one trim step, 16 words of 8 bits
READY_LIMIT_US = 20.0
WAIT_LIMIT_US = 25.0  # a slow wake-up is still measured before the case gives up
CASE_FILES = ROOT / "tests" / "cases"

NO_OFFSET = {name: 0.0 for name in SLICERS}

# Six offset cases put every value on every slicer once, with signs mixed in each case
OFFSET_VALUES_MV = (60, -60, 75, -75, 100, -100)
OFFSET_SHIFTS = {"ep": 0, "en": 2, "op": 4, "on": 3}


def offsets_mv(**values):
    return {name: values.get(name, 0.0) * 1e-3 for name in SLICERS}


def offsets_steps(**values):
    return {name: values.get(name, 0.0) * LSB for name in SLICERS}


# CASES
# Each seed is named after its case. A checked trim must end within half a step of its offset,
# plus the width inside which a 128-decision vote can still err under the model's noise.
# Under 3 mV rms that width is 1 mV, too wide to tell a search that ends within half a step from
# one that ends 0 to 1 step low, so the half-step case runs at 0.5 mV rms. Two of its offsets sit
# 0.75 steps above a code, which a search without the half-step shift ends 0.75 steps low, and two
# 0.25 steps above, which a doubled shift ends 0.75 steps high. The largest trim that calibration
# accepts is 34 codes, so with the h1 sweep at 80 no search can overflow the DAC, and the overflow
# cause is reached through manual overrides.
# The pulled cable takes ck_detect's delays on the schematic (ck_present falls about 240 ns after
# the clock stops and rises about 20 ns after it starts), with the data gone for that time.
CASES = [
    {"name": "cable_4db", "kind": "ready", "pulse": "pulse_4db.txt", "offsets": NO_OFFSET},
    {"name": "cable_16db", "kind": "ready", "pulse": "pulse_16db.txt", "offsets": NO_OFFSET},
    *({"name": f"offsets_{index + 1}", "kind": "ready", "pulse": "pulse_16db.txt", "trims_checked": True,
       "offsets": offsets_mv(**{slicer: OFFSET_VALUES_MV[(index + shift) % 6] for slicer, shift in OFFSET_SHIFTS.items()})}
      for index in range(6)),
    {"name": "trim_range_ep", "kind": "fail", "pulse": "pulse_16db.txt", "offsets": offsets_mv(ep=230), "cause": "TRIM_RANGE"},
    {"name": "trim_range_en", "kind": "fail", "pulse": "pulse_16db.txt", "offsets": offsets_mv(en=-230), "cause": "TRIM_RANGE"},
    {"name": "trim_range_op", "kind": "fail", "pulse": "pulse_16db.txt", "offsets": offsets_mv(op=-230), "cause": "TRIM_RANGE"},
    {"name": "trim_range_on", "kind": "fail", "pulse": "pulse_16db.txt", "offsets": offsets_mv(on=230), "cause": "TRIM_RANGE"},
    {"name": "trim_rail_ep", "kind": "fail", "pulse": "pulse_16db.txt", "offsets": offsets_mv(ep=450), "cause": "TRIM_RAIL"},
    {"name": "trim_rail_on", "kind": "fail", "pulse": "pulse_16db.txt", "offsets": offsets_mv(on=-450), "cause": "TRIM_RAIL"},
    {"name": "half_step", "kind": "ready", "pulse": "pulse_16db.txt", "trims_checked": True,
     "offsets": offsets_steps(ep=10.75, en=-10.25, op=5.25, on=-20.75), "noise_rms": 0.5e-3},
    {"name": "cal_sequence", "kind": "ready", "pulse": "pulse_16db.txt", "offsets": offsets_mv(ep=60, on=-75),
     "sequence": "automatic"},
    {"name": "no_clock", "kind": "no_clock", "pulse": "pulse_16db.txt", "offsets": NO_OFFSET, "run_us": 45.0},
    {"name": "drop_in_preset", "kind": "clock_drop", "pulse": "pulse_16db.txt", "offsets": NO_OFFSET,
     "drop_in": "PRESET", "drop_after": 4, "gap_us": 3.0},
    {"name": "drop_in_settle", "kind": "clock_drop", "pulse": "pulse_16db.txt", "offsets": NO_OFFSET,
     "drop_in": "SETTLE", "drop_after": 100, "gap_us": 3.0},
    {"name": "drop_in_cal", "kind": "clock_drop", "pulse": "pulse_16db.txt", "offsets": offsets_mv(ep=60, on=-75),
     "drop_in": "CAL", "drop_after": 100, "gap_us": 3.0, "trims_checked": True},
    {"name": "drop_in_dcoc", "kind": "clock_drop", "pulse": "pulse_16db.txt", "offsets": NO_OFFSET,
     "drop_in": "DCOC", "drop_after": 100, "gap_us": 3.0},
    {"name": "drop_in_h1", "kind": "clock_drop", "pulse": "pulse_16db.txt", "offsets": NO_OFFSET,
     "drop_in": "H1", "drop_after": 100, "gap_us": 3.0},
    {"name": "cable_pulled", "kind": "pulled", "pulse": "pulse_16db.txt", "offsets": NO_OFFSET, "gap_us": 5.0,
     "detect_fall_ns": 240.0, "detect_rise_ns": 20.0},
    {"name": "seven_ones", "kind": "ready", "pulse": "pulse_seven_ones.txt", "offsets": NO_OFFSET, "window_check": True},
    {"name": "largest_trim", "kind": "ready", "pulse": "pulse_large_h1.txt", "offsets": offsets_steps(ep=34),
     "trims_checked": True, "code_monitor": True},
    {"name": "manual", "kind": "manual", "pulse": "pulse_16db.txt", "offsets": offsets_steps(ep=10, on=-6),
     "overrides": {"trims": {"ep": 10, "en": 0, "op": 0, "on": -6}, "h1": "centre"}, "sequence": "manual"},
    {"name": "overflow_manual", "kind": "manual", "pulse": "pulse_16db.txt", "offsets": NO_OFFSET,
     "overrides": {"trims": {"ep": 100, "en": 0, "op": 0, "on": 0}, "h1": 40}, "cause": "OVERFLOW"},
]


class LogicBenchError(RuntimeError):
    """Icarus or cocotb could not run, or a case did not finish."""


def plan_case(case_name, kind, t, v, t0, offsets, seed, lsb=LSB, noise_rms=NOISE_RMS, ui=UI, **options):
    return {"name": case_name, "kind": kind, "t": [float(x) for x in t], "v": [float(x) for x in v], "t0": float(t0),
            "ui": float(ui), "lsb": float(lsb), "offsets": {name: float(offsets[name]) for name in SLICERS},
            "noise_rms": float(noise_rms), "seed": seed, **options}


def standalone_case(case):
    t, v = read_pulse(CASE_FILES / case["pulse"])
    t0, _, _ = pda.choose_phase(t, v, UI)
    options = {key: value for key, value in case.items() if key not in ("name", "kind", "pulse", "offsets")}
    if case.get("trims_checked"):
        options["trim_allowance"] = vote_allowance(case.get("noise_rms", NOISE_RMS), CAL_DECISIONS)
    return plan_case(case["name"], case["kind"], t, v, t0, case["offsets"], f"logic-{case['name']}", **options)


def rtl_sources(rtl):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise LogicBenchError(f"no SystemVerilog in {rtl}")
    # Packages first, so every module can import them
    return sorted(sources, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def simulate(folder, cases, rtl=ROOT / "rtl"):
    """Build the logic from rtl and run the planned cases in folder. Returns the case records by name."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("case_*.json")) + list(folder.glob("trace_*.csv")):
        stale.unlink()
    plan = folder / "plan.json"
    plan.write_text(json.dumps({"folder": str(folder), "ready_limit_us": READY_LIMIT_US,
                                "wait_limit_us": WAIT_LIMIT_US, "cases": cases}))

    runner = get_runner("icarus")
    results = folder / "results.xml"
    try:
        runner.build(sources=rtl_sources(rtl), hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module="logic_tb", hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                    results_xml=str(results), extra_env={"HUTQAL_LOGIC_PLAN": str(plan)}, log_file=folder / "sim.log")
    except (SystemExit, OSError, RuntimeError) as error:
        raise LogicBenchError(f"Icarus or cocotb failed ({error!r}); see {folder}/build.log and sim.log") from None

    try:
        tests, failed = get_results(results)
    except RuntimeError as error:
        raise LogicBenchError(f"no cocotb results: {error}") from None
    records = {}
    for case in cases:
        path = folder / f"case_{case['name']}.json"
        if not path.is_file():
            raise LogicBenchError(f"case {case['name']} did not finish; see {folder}/sim.log")
        records[case["name"]] = json.loads(path.read_text())
    if tests != len(cases) or failed:
        raise LogicBenchError(f"cocotb ran {tests} tests for {len(cases)} cases, {failed} crashed; see {folder}/sim.log")
    return records


def run_cases(folder, names=None, rtl=ROOT / "rtl"):
    chosen = [case for case in CASES if names is None or case["name"] in names]
    if names is not None and len(chosen) != len(set(names)):
        raise LogicBenchError(f"unknown cases among {', '.join(names)}")
    return simulate(folder, [standalone_case(case) for case in chosen], rtl)


def read_trace(path):
    """A case's trace as lists by column; empty register reads stay None."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise LogicBenchError(f"{path}: empty trace")
    return {key: [float(row[key]) if row[key] != "" else None for row in rows] for key in rows[0]}


def train(pulse_t, pulse_v, t0, ui, lsb, noise_rms, offsets, seed_name, folder):
    """One wake-up of the logic against a lane model built from these inputs, the clock present from 1 us.

    Returns ready_us (None if link ready never rose within 25 us), the four codes on the
    ports at the end, the trims and h1 from the registers, the final state and cause, the
    checks of the wake-up and the trace by column (time_us, state, trim0..3, h1, codes).
    """
    case = plan_case("train", "ready", pulse_t, pulse_v, t0, offsets, seed_name, lsb=lsb, noise_rms=noise_rms, ui=ui)
    record = simulate(folder, [case])["train"]
    return {
        "ready_us": record["ready_us"][0],
        "codes": record["codes"],
        "trims": record["trims"],
        "h1": record["h1"],
        "state": record["state"],
        "cause": record["cause"],
        "checks": record["checks"],
        "trace": read_trace(record["trace"]),
    }
