import argparse
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ngspice import cpu_s  # noqa: E402
from model.bitlevel import vote_allowance  # noqa: E402
from verif import run_logic  # noqa: E402


def describe(record):
    failed = [check for check in record["checks"] if not check["ok"]]
    trims = " ".join(str(record["trims"][name]) for name in ("ep", "en", "op", "on"))
    ready = ", ".join("never" if value is None else f"{value:.2f} us" for value in record["ready_us"])
    line = (f"case {record['name']}: {'fail' if failed else 'pass'}, {record['state']} cause {record['cause']}, "
            f"ready after {ready or 'no wake-up'}, h1 {record['h1']}, trims {trims}, {len(record['checks'])} checks")
    if record.get("window"):
        line += f", model window {record['window'][0]}..{record['window'][1]}"
    lines = [line]
    if record.get("residuals_mv"):
        lines.append("  trim residuals " + ", ".join(f"{name} {value:+.2f}" for name, value in record["residuals_mv"].items())
                     + f" mV, limit {record['residual_limit_mv']:.2f} mV")
    if record.get("sequence"):
        lines.append("  steps " + ", ".join(f"{name} {cycles}" for name, cycles in record["sequence"]) + " word clocks")
    return lines + [f"  failed: {check['check']} ({check['detail']})" for check in failed]


def main():
    parser = argparse.ArgumentParser(description="The logic against the bit-level lane model in cocotb on Icarus")
    parser.add_argument("--out", help="run folder when not run by signoff")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        raise SystemExit("logic: SIGNOFF_DIR not set and no --out given")

    started = time.monotonic()
    records = run_logic.run_cases(pathlib.Path(folder))
    allowance = vote_allowance(run_logic.NOISE_RMS, run_logic.CAL_DECISIONS)
    print(f"Lane model noise {run_logic.NOISE_RMS * 1e3:g} mV rms at the slicer unless a case states its own, "
          f"DAC step {run_logic.LSB * 1e3:g} mV, trims held to half a step plus 3 sigma of a "
          f"{run_logic.CAL_DECISIONS}-decision vote ({allowance * 1e3:.2f} mV at {run_logic.NOISE_RMS * 1e3:g} mV rms)")
    for record in records.values():
        print("\n".join(describe(record)))

    # A case that must reach link ready and never does counts at the wait limit of its case.
    failures = sum(not check["ok"] for record in records.values() for check in record["checks"])
    slowest = 0.0
    for record in records.values():
        if record["must_ready"]:
            times = [run_logic.WAIT_LIMIT_US if value is None else value for value in record["ready_us"]]
            slowest = max(slowest, max(times, default=run_logic.WAIT_LIMIT_US))
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"ready_us = {slowest:.3f}")
    print(f"cpu_s = {cpu_s():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (run_logic.LogicBenchError, ValueError) as error:
        raise SystemExit(f"logic: {error}")
