import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import hierarchy, ngspice, sources  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import channel, measure  # noqa: E402

UI = 1 / 1.65e9
CLOCK_START = 20e-9
FINAL_WINDOW = 1e-6

# PRESET
# Preset pins the hold at vdd and Vctrl at its ceiling, and ck_present is up within 50 ns of the
# clock's arrival. From then on the lane repeats one clock period until release, so a longer
# preset gives the same record after release. 0.1 us lies 66 clock periods short of 0.5 us, so
# release also meets the clock at the same phase as a 0.5 us preset.
PRESET_AFTER_ARRIVAL = 0.1e-6

# SETTLING RUN
# The run lasts at least SETTLE_MIN_RUN past preset release and then goes on in steps of
# SETTLE_CHECK until Vctrl has held within SETTLE_BAND of its final value (the mean over the
# last FINAL_WINDOW) for that whole window. A run that has not settled by SETTLE_MAX_RUN fails.
SETTLE_MIN_RUN = 3e-6
SETTLE_CHECK = 0.5e-6
SETTLE_BAND = 0.01
SETTLE_MAX_RUN = 12e-6
SOURCE_AMPLITUDE = 20e-3
VCTRL_WINDOW = 0.05

# CTLE TONES
F_HI = 825e6
F_LO = 825e6 / 32
TONE_CURRENT = 0.2e-3  # 10 mV differential across the 25 ohm of each pin
SLICER_LOAD = 60e-15

# PEAKING RUN
# The window opens once the clock has reached the pins and the hold has taken up its first
# bottoms, and it holds whole periods of the low tone.
PEAKING_WAIT = 200e-9
PEAKING_PERIODS = 4

# The tones lose under 0.1 dB of amplitude at a 200 ps step, and the clock edges
# hold the average step near 60 ps anyway. The settling record takes a finer limit,
# because the hold integrates the diode current at every clock bottom. On the 16 dB
# cable at tt the settled Vctrl lies 5 mV below its converged level at a 200 ps limit
# and 1.4 mV above it at 100 ps.
STEP = 50e-12
MAX_STEP = 200e-12
SETTLE_MAX_STEP = 100e-12

# The clock lane takes the cable's fitted form. The ladder stays for the comparison that
# checks the fit (make clock-cable).
CABLE_FORMS = {"fit": channel.fitted_subckt, "ladder": channel.spice_subckt}

# The hold capacitor node as the lane deck names it, for its initial condition.
LANE_HOLD_NODE = "xdut.xclock.vbh"


def timing(cable_db):
    """Preset release, PRESET_AFTER_ARRIVAL past the clock's arrival, and the latest stop."""
    release = arrival(cable_db) + PRESET_AFTER_ARRIVAL
    return release, release + SETTLE_MAX_RUN


def arrival(cable_db):
    return CLOCK_START + channel.delay_s(cable_db)


def tone_source():
    """Balanced data-lane source with two small differential tones and no cable."""
    lines = [
        "rtone_p bench rxp 50",
        "rtone_n bench rxn 50",
        "itone_p rxp 0 dc 10m",
        "itone_n rxn 0 dc 10m",
    ]
    for name, freq in (("hi", F_HI), ("lo", F_LO)):
        lines.append(f"itone_{name}_p rxp 0 sin(0 {TONE_CURRENT:g} {freq:.6e})")
        lines.append(f"itone_{name}_n rxn 0 sin(0 {-TONE_CURRENT:g} {freq:.6e})")
    return "\n".join(lines) + "\n"


def front_end():
    """Termination, both CTLE stages and the dcoc loop, wired as in the data lane with stage 1 live."""
    term, stage1, stage2, loop = hierarchy.instances(["xterm", "xctle1", "xctle2", "xdcoc"]).splitlines()
    return "\n".join([term, hierarchy.replace_nets(stage1, {"cal": "vss"}), stage2, loop])


def ctle_lines():
    """Both CTLE stages and the dcoc loop on the tone source, with the slicer load."""
    return "\n".join([
        "* DATA LANE TONES",
        tone_source(),
        sources.pad("pad_rxp", "rxp"),
        sources.pad("pad_rxn", "rxn"),
        front_end(),
        "cw_stage1_p stage1_p vss 10f",
        "cw_stage1_n stage1_n vss 10f",
        f"cl_ctle_p ctle_p vss {SLICER_LOAD:g}",
        f"cl_ctle_n ctle_n vss {SLICER_LOAD:g}",
    ]) + "\n"


def tone_peaking(raw, t_start, t_stop):
    """CTLE peaking over the window, less the small tilt that the pins themselves show."""
    t = raw["time"]
    out = raw["v(ctle_p)"] - raw["v(ctle_n)"]
    pins = raw["v(rxp)"] - raw["v(rxn)"]
    return (measure.peaking_db(t, out, F_HI, F_LO, t_start, t_stop)
            - measure.peaking_db(t, pins, F_HI, F_LO, t_start, t_stop))


def clock_lane(env, cable_db, amplitude, stop, preset, ctle_bias="vss vss", cable_form="fit", dcoc_bias="vss"):
    """Cable, clock source, clock lane and bias, in the same order in every deck of a run.

    A mismatch sample draws its devices in the order of the netlist, so the settling and
    peaking decks keep the clock lane and bias first to give them the same draws.
    """
    return "\n".join([
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'clk_lane.sp'}",
        CABLE_FORMS[cable_form](cable_db, name="cable_clock"),
        sources.supplies(),
        "* CLOCK LANE",
        sources.clock_source("clock", "tx_cp", "tx_cn", UI, CLOCK_START, stop, "bench", amplitude=amplitude),
        "xcable tx_cp tx_cn ckp ckn cable_clock",
        sources.pad("pad_ckp", "ckp"),
        sources.pad("pad_ckn", "ckn"),
        preset,
        "xclock ckp ckn preset vctrl ck_present ibias_bh ibias_ref ibias_amp ibias_ckd vdd_det vdd_ckterm vss clk_lane",
        "cw_vctrl vctrl vss 150f",
        "* BIAS",
        f"xbias {ctle_bias} ibias_bh ibias_ref ibias_amp ibias_ckd vss {dcoc_bias} vdd vss bias",
    ])


def settle_deck(env, cable_db, amplitude=SOURCE_AMPLITUDE, cable_form="fit"):
    """The settling deck for a pipe session, with its release and latest stop."""
    release, stop = timing(cable_db)
    preset = f"vpreset preset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 1e-9:.6e} 0)"
    lines = [
        f"* Hutqal detector settling, {cable_db:g} dB cable, {amplitude * 1e3:g} mA clock source",
        clock_lane(env, cable_db, amplitude, stop, preset, cable_form=cable_form),
        ".end",
    ]
    return "\n".join(lines) + "\n", release, stop


def peaking_deck(env, cable_db, vbh, vctrl, amplitude=SOURCE_AMPLITUDE, cable_form="fit"):
    """Clock lane from the settled hold, with both CTLE stages on the tones.

    The window closes PEAKING_PERIODS low-tone periods after it opens, and the run goes on for
    a nanosecond so that the window lies inside the record.
    """
    start = arrival(cable_db) + PEAKING_WAIT
    stop = start + PEAKING_PERIODS / F_LO
    end = stop + 1e-9
    lines = [
        f"* Hutqal CTLE peaking from the settled hold, {cable_db:g} dB cable, {amplitude * 1e3:g} mA clock source",
        clock_lane(env, cable_db, amplitude, end, "vpreset preset 0 0", ctle_bias="ibias_ctle1 ibias_ctle2",
                   cable_form=cable_form, dcoc_bias="ibias_dcoc"),
        ctle_lines(),
        f".ic v(xclock.vbh)={vbh:.6f} v(vctrl)={vctrl:.6f}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(vctrl) v(xclock.vbh) v(rxp) v(rxn) v(ctle_p) v(ctle_n)",
        f"tran {STEP:.3e} {end:.6e} 0 {MAX_STEP:.3e}",
        "write peaking.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start, stop


def final_value(t, v):
    """Mean over the last microsecond of the record."""
    window = t >= t[-1] - FINAL_WINDOW
    return float(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))


def hold_drift(env, folder, vbh):
    """Slope of the hold while the clock pins sit balanced, starting from vbh.

    Before the clock has crossed the cable the diodes are off and only the bleed
    moves the hold, so a deck that starts from the settled level must
    start lower by this slope times the clock's arrival time.
    """
    text = "\n".join([
        "* Hutqal hold drift with balanced clock pins",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'clk_lane.sp'}",
        sources.supplies(),
        "rclock_p bench ckp 50",
        "rclock_n bench ckn 50",
        "iclock_p ckp 0 10m",
        "iclock_n ckn 0 10m",
        sources.pad("pad_ckp", "ckp"),
        sources.pad("pad_ckn", "ckn"),
        "xclock ckp ckn vss vctrl ck_present ibias_bh ibias_ref ibias_amp ibias_ckd vdd_det vdd_ckterm vss clk_lane",
        "cw_vctrl vctrl vss 150f",
        "xbias vss vss ibias_bh ibias_ref ibias_amp ibias_ckd vss vss vdd vss bias",
        f".ic v(xclock.vbh)={vbh:.6f}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(xclock.vbh)",
        "tran 1n 200n",
        "write drift.raw",
        ".endc",
        ".end",
    ]) + "\n"
    ngspice.run(text, folder, "drift")
    raw = ngspice.read_raw(pathlib.Path(folder) / "drift.raw")
    t, v = raw["time"], raw["v(xclock.vbh)"]
    fit = t >= 50e-9
    return float(np.polyfit(t[fit], v[fit], 1)[0])


def settled_record(env, cable_db, folder, amplitude=SOURCE_AMPLITUDE, cable_form="fit"):
    """The settling record, from the start to the first pause at which Vctrl has held, and the release.

    The run pauses at SETTLE_MIN_RUN past release and every SETTLE_CHECK after that, and ends at
    SETTLE_MAX_RUN.
    """
    text, release, stop = settle_deck(env, cable_db, amplitude, cable_form)
    pauses = np.arange(release + SETTLE_MIN_RUN, stop - SETTLE_CHECK / 2, SETTLE_CHECK)
    with ngspice.Session(text, folder, "settle") as session:
        session.command(["save v(vctrl) v(xclock.vbh) v(xclock.vref) v(ck_present)"])
        tran = f"tran {STEP:.3e} {stop:.6e} 0 {SETTLE_MAX_STEP:.3e}"
        for raw in session.paused_transient(tran, pauses, "settle.raw"):
            _, spread = measure.final_spread(raw["time"], raw["v(vctrl)"], FINAL_WINDOW)
            if spread <= SETTLE_BAND:
                return raw, release
    raise ngspice.SimulationError(f"settle: Vctrl still moves by {spread:.1%} in the last "
                                  f"{FINAL_WINDOW * 1e6:g} us at {SETTLE_MAX_RUN * 1e6:g} us past release")


def settle(env, cable_db, folder, amplitude=SOURCE_AMPLITUDE, cable_form="fit"):
    """Settled Vctrl and hold level at this corner, with the hold's drift before the clock arrives."""
    raw, release = settled_record(env, cable_db, folder, amplitude, cable_form)
    t = raw["time"]
    vbh = final_value(t, raw["v(xclock.vbh)"])
    return {
        "vctrl": final_value(t, raw["v(vctrl)"]),
        "state": {LANE_HOLD_NODE: vbh},
        "hold_drift_v_per_s": hold_drift(env, folder, vbh),
        "vbh": vbh,
        "vref": final_value(t, raw["v(xclock.vref)"]),
        "release": release,
        "record": raw,
    }


def peaking(env, cable_db, folder, settled, amplitude=SOURCE_AMPLITUDE, cable_form="fit"):
    """Peaking, and Vctrl's largest relative excursion in the window, in a short run from the settled hold."""
    vbh = settled["vbh"] - settled["hold_drift_v_per_s"] * arrival(cable_db)
    text, start, stop = peaking_deck(env, cable_db, vbh, settled["vctrl"], amplitude, cable_form)
    ngspice.run(text, folder, "peaking")
    raw = ngspice.read_raw(pathlib.Path(folder) / "peaking.raw")
    t = raw["time"]
    inside = t >= start
    deviation = float(np.max(np.abs(raw["v(vctrl)"][inside] - settled["vctrl"])) / settled["vctrl"])
    return tone_peaking(raw, start, stop), deviation


def main():
    parser = argparse.ArgumentParser(description="Detector settling and CTLE peaking on one cable")
    parser.add_argument("--source-ma", type=float, default=SOURCE_AMPLITUDE * 1e3,
                        help="clock source current steered between the pins, mA")
    parser.add_argument("--clock-cable", choices=sorted(CABLE_FORMS), default="fit",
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
    settled = settle(env, cable_db, folder, amplitude, args.clock_cable)
    raw = settled["record"]
    t = raw["time"]
    settle_s = measure.settle_time(t, raw["v(vctrl)"], settled["release"], final_window=FINAL_WINDOW,
                                   min_run=SETTLE_MIN_RUN)

    # PEAKING FROM THE SETTLED HOLD
    peaking_value, deviation = peaking(env, cable_db, folder, settled, amplitude, args.clock_cable)
    cable_loss = float(channel.loss_db(F_HI, cable_db))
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
