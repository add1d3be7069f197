import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import lane, ngspice  # noqa: E402
from model import measure, prbs  # noqa: E402

# Makes doc/plots/eye_16db_tt.png from the PRBS record of a lane run on the 16 dB cable, for example
# python3 doc/plots/plot_eye.py build/signoff/hutqal.sim.lane/spec/lane/tt/prbs 16
if len(sys.argv) != 3:
    raise SystemExit("usage: plot_eye.py PRBS_FOLDER CABLE_DB")
folder = pathlib.Path(sys.argv[1])
cable_db = float(sys.argv[2])
record = json.loads((folder / "run.json").read_text())
raw = ngspice.read_raw(folder / "lane.raw")
t = raw["time"]
vdd = record["vdd"]
differential = (raw["v(xdut.xdata.ctle_p)"] - raw["v(xdut.xdata.ctle_n)"]) * 1e3
bits = np.asarray(prbs.prbs7(record["n_bits"]))

# SAMPLING INSTANTS
instants = np.sort(np.concatenate([measure.crossings(t, raw["v(xdut.xdata.ck0)"], vdd / 2),
                                   measure.crossings(t, raw["v(xdut.xdata.ck180)"], vdd / 2)]))
index = np.rint((instants - record["start"] - record["cursor"]) / lane.UI).astype(int)
keep = (index >= 8) & (index < record["n_bits"]) & (instants + lane.UI < t[-1])
instants, index = instants[keep], index[keep]

figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80)

# EYE
offsets = np.linspace(-lane.UI, lane.UI, 121)
for instant in instants:
    left.plot(offsets * 1e12, np.interp(instant + offsets, t, differential), color="tab:blue", alpha=0.15, lw=0.8)
left.axvline(0, color="k", lw=0.8)
left.set_xlabel("time from sampling edge (ps)")
left.set_ylabel("CTLE output (mV)")
left.set_title(f"CTLE output, {cable_db:g} dB cable, {record['corner']}")

# SAMPLES WITH H1 REMOVED
samples = np.interp(instants, t, differential) - record["h1"] * 1e3 * (2 * bits[index - 1] - 1)
ones, zeros = samples[bits[index] == 1], samples[bits[index] == 0]
right.plot(index[bits[index] == 1], ones, ".", color="tab:green", label="sent 1")
right.plot(index[bits[index] == 0], zeros, ".", color="tab:red", label="sent 0")
right.axhspan(zeros.max(), ones.min(), color="0.85")
right.set_xlabel("bit")
right.set_ylabel("sample less h1 (mV)")
right.set_title("samples with h1 removed")
right.legend(loc="upper right", fontsize=8)

figure.tight_layout()
figure.savefig(ROOT / "doc/plots" / f"eye_{cable_db:g}db_{record['corner']}.png")
