import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngspice, sources  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import channel, measure  # noqa: E402

UI = 1 / 1.65e9
CLOCK_START = 20e-9           # balanced source until the first edge
PRESET_AFTER_ARRIVAL = 0.5e-6
RUN_AFTER_RELEASE = 6.05e-6
FINAL_WINDOW = 1e-6
SOURCE_AMPLITUDE = 20e-3

# CTLE TONES
F_HI = 825e6
F_LO = 825e6 / 32
TONE_CURRENT = 0.2e-3         # 10 mV differential at each pin pair through 25 ohm
SLICER_LOAD = 60e-15

STEP = 20e-12
MAX_STEP = 40e-12

# Node of the hold capacitor in the lane deck, for its initial condition.
LANE_HOLD_NODE = "xdut.xclock.vbh"


def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"detector: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def timing(cable_db):
    arrival = CLOCK_START + channel.delay_s(cable_db)
    release = arrival + PRESET_AFTER_ARRIVAL
    return arrival, release, release + RUN_AFTER_RELEASE


def tone_source(vdd):
    """Balanced data-lane source with two small differential tones and no cable."""
    lines = ["* DATA LANE TONES",
             "rtone_p bench rxp 50",
             "rtone_n bench rxn 50",
             "itone_p rxp 0 dc 10m",
             "itone_n rxn 0 dc 10m"]
    for name, freq in (("hi", F_HI), ("lo", F_LO)):
        lines.append(f"itone_{name}_p rxp 0 sin(0 {TONE_CURRENT:g} {freq:.6e})")
        lines.append(f"itone_{name}_n rxn 0 sin(0 {-TONE_CURRENT:g} {freq:.6e})")
    return "\n".join(lines) + "\n"


def deck(env, cable_db, amplitude=SOURCE_AMPLITUDE, with_ctle=True):
    arrival, release, stop = timing(cable_db)
    ctle_bias = "ibias_ctle1 ibias_ctle2" if with_ctle else "vss vss"
    lines = [
        f"* Hutqal detector bench, {cable_db:g} dB cable",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'clk_lane.sp'}",
        channel.spice_subckt(cable_db, name="cable_clock"),
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}",
        "vvdd_det vdd_det 0 {vdd}",
        "vvdd_ckterm vdd_ckterm 0 {vdd}",
        "vbench bench 0 {vdd}",
        "vvss vss 0 0",
        "* CLOCK LANE",
        sources.clock_source("clock", "tx_cp", "tx_cn", UI, CLOCK_START, stop, "bench", amplitude=amplitude),
        "xcable tx_cp tx_cn ckp ckn cable_clock",
        sources.pad("pad_ckp", "ckp"), sources.pad("pad_ckn", "ckn"),
        f"vpreset preset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 1e-9:.6e} 0)",
        "xclock ckp ckn preset vctrl ck_present ibias_bh ibias_ref ibias_amp ibias_ckd vdd_det vdd_ckterm vss clk_lane",
        "cw_vctrl vctrl vss 150f",
        "* BIAS",
        f"xbias {ctle_bias} ibias_bh ibias_ref ibias_amp ibias_ckd vss vss vss vss vdd vss bias",
    ]
    saves = ["v(vctrl)", "v(xclock.vbh)", "v(xclock.vref)", "v(ck_present)", "v(ckp)", "v(ckn)"]
    if with_ctle:
        lines += [
            tone_source(float(env["SIGNOFF_VDD"])),
            sources.pad("pad_rxp", "rxp"), sources.pad("pad_rxn", "rxn"),
            "xterm rxp rxn vdd term",
            "xctle1 rxp rxn stage1_p stage1_n vctrl vss ibias_ctle1 vdd vss ctle_stage",
            "xctle2 stage1_p stage1_n ctle_p ctle_n vctrl vss ibias_ctle2 vdd vss ctle_stage",
            "cw_stage1_p stage1_p vss 10f",
            "cw_stage1_n stage1_n vss 10f",
            f"cl_ctle_p ctle_p vss {SLICER_LOAD:g}",
            f"cl_ctle_n ctle_n vss {SLICER_LOAD:g}",
        ]
        saves += ["v(rxp)", "v(rxn)", "v(ctle_p)", "v(ctle_n)"]
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(saves)}",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "write detector.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", release, stop


def simulate(env, cable_db, folder, amplitude=SOURCE_AMPLITUDE, with_ctle=True, name="detector"):
    text, release, stop = deck(env, cable_db, amplitude, with_ctle)
    started = time.process_time()
    ngspice.run(text, folder, name)
    raw = ngspice.read_raw(pathlib.Path(folder) / "detector.raw")
    return raw, release, stop


def final_value(t, v):
    return measure._time_average(t, v, t[-1] - FINAL_WINDOW, t[-1])


def settle(env, cable_db, folder):
    """Settled Vctrl and the hold level that starts the lane deck at this corner."""
    raw, release, stop = simulate(env, cable_db, folder, with_ctle=False)
    t = raw["time"]
    return {"vctrl": final_value(t, raw["v(vctrl)"]),
            "state": {LANE_HOLD_NODE: final_value(t, raw["v(xclock.vbh)"])}}


def main():
    env = corner()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    cable_db = float(os.environ.get("SIGNOFF_CABLE_DB", "16"))
    amplitude = float(os.environ.get("DETECTOR_SOURCE_MA", SOURCE_AMPLITUDE * 1e3)) * 1e-3
    vdd = float(env["SIGNOFF_VDD"])

    started = time.time()
    raw, release, stop = simulate(env, cable_db, folder, amplitude)
    t = raw["time"]

    vctrl = raw["v(vctrl)"]
    vbh = final_value(t, raw["v(xclock.vbh)"])
    vref = final_value(t, raw["v(xclock.vref)"])
    out = raw["v(ctle_p)"] - raw["v(ctle_n)"]
    pins = raw["v(rxp)"] - raw["v(rxn)"]
    window = (stop - FINAL_WINDOW, stop)
    peaking = (measure.peaking_db(t, out, F_HI, F_LO, *window)
               - measure.peaking_db(t, pins, F_HI, F_LO, *window))

    figure("settle_us", measure.settle_time(t, vctrl, release) * 1e6)
    figure("peaking_db", peaking)
    figure("peaking_error_db", peaking - float(channel.loss_db(F_HI, cable_db)))
    figure("vbh_v", vbh)
    figure("vref_v", vref)
    figure("vctrl_v", final_value(t, vctrl))
    figure("vbh_headroom_v", vdd - vbh)
    figure("ck_present", float(raw["v(ck_present)"][-1] > vdd / 2))
    figure("cpu_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"detector: {error}")
