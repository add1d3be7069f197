import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[2]
STATES = ["WAIT", "PRESET", "SETTLE", "CAL", "H1", "READY", "FAIL"]
TRIMS = {"trim0": "trim ep", "trim1": "trim en", "trim2": "trim op", "trim3": "trim on"}

# Makes doc/plots/training_trace.png from the trace of one case of the logic bench, for example
# python3 doc/plots/plot_training.py build/signoff/hutqal.sim.logic/spec/logic/tt/trace_offsets_1.csv
if len(sys.argv) != 2:
    raise SystemExit("usage: plot_training.py TRACE_CSV")
path = pathlib.Path(sys.argv[1])
with path.open(newline="") as handle:
    rows = [row for row in csv.DictReader(handle) if row["state"] != ""]
if not rows:
    raise SystemExit(f"{path}: no register reads in the trace")


def column(name):
    return [int(row[name]) if row[name] != "" else float("nan") for row in rows]


time_us = [float(row["time_us"]) for row in rows]
figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True, height_ratios=[1, 2])

# STATE
top.step(time_us, column("state"), where="post", color="k", lw=1.2)
top.fill_between(time_us, -0.5, 6.5, where=[row["ck_present"] == "0" for row in rows], step="post",
                 color="0.88", lw=0, label="clock absent")
top.set_yticks(range(len(STATES)), STATES, fontsize=8)
top.set_ylim(-0.5, 6.5)
top.set_title(f"Wake-up of the logic against the lane model, case {path.stem.removeprefix('trace_')}")
top.legend(loc="lower right", fontsize=8)

# TRIMS AND H1 FROM THE REGISTERS
for name, label in TRIMS.items():
    bottom.step(time_us, column(name), where="post", lw=1.0, label=label)
bottom.step(time_us, column("h1"), where="post", color="k", lw=1.4, label="h1")
# Room above the codes for the legend
codes = [value for name in (*TRIMS, "h1") for value in column(name) if value == value]
bottom.set_ylim(min(codes) - 8, max(codes) + 30)
bottom.set_xlabel("time from reset (us)")
bottom.set_ylabel("code (2.5 mV steps)")
bottom.legend(loc="upper left", fontsize=8, ncol=5)
bottom.grid(alpha=0.3)

figure.tight_layout()
figure.savefig(ROOT / "doc/plots/training_trace.png")
