import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import hierarchy, ngspice  # noqa: E402
from benches import model as corner_model  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import channel, measure  # noqa: E402

VCTRL_WINDOW = 0.05


def main():
    parser = argparse.ArgumentParser(description="Detector settling and CTLE peaking on one cable")
    parser.add_argument("--source-ma", type=float, default=hierarchy.SOURCE_AMPLITUDE * 1e3,
                        help="clock source current steered between the pins, mA")
    parser.add_argument("--clock-cable", choices=sorted(hierarchy.CABLE_FORMS), default="fit",
                        help="form of the clock lane's cable: the vector fit, or the ladder that it stands for")
    args = parser.parse_args()

    env = ngspice.signoff_environment("detector")
    if not os.environ.get("SIGNOFF_CABLE_DB"):
        raise SystemExit("detector: SIGNOFF_CABLE_DB not set")
    cable_db = float(os.environ["SIGNOFF_CABLE_DB"])
    vdd = float(env["SIGNOFF_VDD"])
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    amplitude = args.source_ma * 1e-3

    started = ngspice.cpu_s()

    # SETTLING
    settled = corner_model.settle(env, cable_db, folder, amplitude, args.clock_cable)
    raw = settled["record"]
    t = raw["time"]
    settle_s = measure.settle_time(t, raw["v(vctrl)"], settled["release"], final_window=corner_model.FINAL_WINDOW,
                                   min_run=corner_model.SETTLE_MIN_RUN)

    # PEAKING FROM THE SETTLED HOLD
    peaking_value, deviation = corner_model.peaking(env, cable_db, folder, settled, amplitude, args.clock_cable)
    cable_loss = float(channel.loss_db(hierarchy.F_HI, cable_db))
    cpu = ngspice.cpu_s() - started

    figure("settle_us", settle_s * 1e6)
    figure("peaking_db", peaking_value, digits=6)
    figure("cable_loss_db", cable_loss)
    figure("peaking_error_db", peaking_value - cable_loss)
    figure("vbh_v", settled["vbh"])
    figure("vref_v", settled["vref"])
    figure("vctrl_v", settled["vctrl"], digits=6)
    figure("vbh_headroom_v", vdd - settled["vbh"])
    figure("ck_present", float(raw["v(ck_present)"][-1] > vdd / 2))
    figure("settle_run_us", (t[-1] - settled["release"]) * 1e6)
    figure("vctrl_peaking_dev_pct", deviation * 100)
    figure("cpu_s", cpu)
    if deviation > VCTRL_WINDOW:
        raise SystemExit(f"detector: Vctrl left {VCTRL_WINDOW:.0%} of its settled level in the peaking window")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"detector: {error}")
