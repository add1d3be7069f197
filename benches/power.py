import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as corner_model  # noqa: E402
from benches import ngspice, sources  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import channel, measure, prbs  # noqa: E402

UI = 1 / 1.65e9
MEASURED_WORDS = 8
WAKE_BITS = 32              # sampling clocks and data start this long before the clock arrives
RESET_BITS = 16
STEP = 10e-12
MAX_STEP = 40e-12
CODES = {"ep": 6, "en": -6, "op": 6, "on": -6}

# SUPPLY GROUPS
# Each block of the data lane gets its own supply net, named after its group. The
# termination stays on vdd, so vvdd carries the data pins' termination alone.
GROUPS = {
    "term": "vdd",
    "ctle_stage": "vdd_ctle",
    "dcoc": "vdd_ctle",
    "thr_dac": "vdd_dac",
    "dfe_slice": "vdd_slicers",
    "clk_buf": "vdd_clocks",
    "clk_div": "vdd_clocks",
    "deser": "vdd_deser",
}
SPLIT_NETS = ("vdd_ctle", "vdd_dac", "vdd_slicers", "vdd_clocks", "vdd_deser")
SPLIT_NAME = "rx_data_lane_split"


def split_supplies(text):
    """rx_data_lane with the supply of each instance moved to its group's net.

    Every instance must name vdd exactly once and end with a subcircuit of GROUPS, so a
    block added to the lane without a group fails here instead of hiding in another's share.
    """
    if not re.search(r"^\.subckt rx_data_lane\s", text, re.M) or not re.search(r"^\.ends rx_data_lane\b", text, re.M):
        raise ValueError("no rx_data_lane subcircuit in the text")
    lines = []
    instances = 0
    for line in text.splitlines():
        tokens = line.split()
        if line.startswith(".subckt rx_data_lane"):
            line = line.replace("rx_data_lane", SPLIT_NAME, 1)
        elif line.startswith(".ends rx_data_lane"):
            line = f".ends {SPLIT_NAME}"
        elif tokens and tokens[0].lower().startswith("x"):
            cell = tokens[-1]
            if cell not in GROUPS:
                raise ValueError(f"instance {tokens[0]} of {cell} has no supply group")
            if tokens.count("vdd") != 1:
                raise ValueError(f"instance {tokens[0]} names vdd {tokens.count('vdd')} times")
            tokens[tokens.index("vdd")] = GROUPS[cell]
            line = " ".join(tokens)
            instances += 1
        lines.append(line)
    if instances == 0:
        raise ValueError("rx_data_lane holds no instance")
    # The group nets become ports after the header's last line.
    end = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    lines[end] += " " + " ".join(SPLIT_NETS)
    return "\n".join(lines) + "\n"


def power_deck(env, cable_db, vctrl_state, stop):
    """The receiver with a supply source per block group, the data and the clock each on its
    own cable, from the detector's settled hold."""
    vdd = float(env["SIGNOFF_VDD"])
    arrival = UI + channel.delay_s(cable_db)
    start = max(UI, arrival - WAKE_BITS * UI)
    reset_off = start + RESET_BITS * UI
    bits = prbs.prbs7(int(np.ceil(stop / UI)))
    words = " ".join(f"word{i}" for i in range(15, -1, -1))
    split = split_supplies((ROOT / "blocks" / "rx_data_lane.sp").read_text())
    supplies = [f"v{net} {net} 0 {{vdd}}" for net in (*SPLIT_NETS, "vdd_bias")]
    lines = [
        f"* Hutqal supply split, {cable_db:g} dB cables",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'clk_lane.sp'}",
        split,
        channel.spice_subckt(cable_db, name="cable_data"),
        channel.fitted_subckt(cable_db, name="cable_clock"),
        sources.supplies(),
        *supplies,
        "* SOURCES",
        sources.data_source("data", "tx_dp", "tx_dn", bits, UI, UI, "bench"),
        sources.clock_source("clock", "tx_cp", "tx_cn", UI, UI, stop + 10 * UI, "bench"),
        "xcable_data tx_dp tx_dn rxp rxn cable_data",
        "xcable_clock tx_cp tx_cn ckp ckn cable_clock",
        sources.pad("pad_rxp", "rxp"), sources.pad("pad_rxn", "rxn"),
        sources.pad("pad_ckp", "ckp"), sources.pad("pad_ckn", "ckn"),
        sources.sampling_clocks(start, UI, start),
        f"vrst rst 0 pwl(0 {vdd} {reset_off:.6e} {vdd} {reset_off + 100e-12:.6e} 0)",
        "* RECEIVER",
        f"xdata rxp rxn vctrl vss ck0_in ck180_in rst vss vss vss vss\n+ {corner_model.code_nodes(CODES)}\n"
        f"+ {words} word_clk\n+ ibias_ctle1 ibias_ctle2 dac_vcm ibias_dcoc\n"
        "+ iref_dac0 iref_dac1 iref_dac2 iref_dac3 vdd vss\n"
        f"+ {' '.join(SPLIT_NETS)} {SPLIT_NAME}",
        "xclock ckp ckn vss vctrl ck_present ibias_bh ibias_ref ibias_amp ibias_ckd vdd_det vdd_ckterm vss clk_lane",
        "xbias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd",
        "+ ibias_dac ibias_dcoc vdd_bias vss bias",
        "xiref iref_dac0 iref_dac1 iref_dac2 iref_dac3 dac_vcm ibias_dac vdd_bias vss iref",
        "cw_vctrl vctrl vss 150f",
        "* START-UP",
        ".nodeset v(xdata.dout_even)=0 v(xdata.dout_odd)=0",
        "* SETTLED DETECTOR",
        *(f".ic v({node.replace('xdut.', '')})={value:.6f}" for node, value in vctrl_state.items()),
        ".options klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(word_clk) v(vctrl) v(rxp) v(rxn) " + " ".join(
            f"i(v{net})" for net in ("vdd", "vdd_det", "vdd_ckterm", "vdd_bias", *SPLIT_NETS)),
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "write power.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", arrival


def split_powers(raw, vdd, t_start, t_stop):
    """Average power of each supply source in mW over [t_start, t_stop]. A source that
    absorbs power fails, since every group only draws from its supply."""
    t = raw["time"]
    names = {"term": "vvdd", "detector": "vvdd_det", "clock_term": "vvdd_ckterm", "bias": "vvdd_bias",
             **{net.removeprefix("vdd_"): f"v{net}" for net in SPLIT_NETS}}
    powers = {}
    for group, source in names.items():
        key = f"i({source})"
        if key not in raw:
            raise ngspice.SimulationError(f"power: {key} is not in the record")
        power = measure.average_power(t, vdd, raw[key], t_start, t_stop) * 1e3
        if power < 0:
            raise ngspice.SimulationError(f"power: {source} absorbs {-power:.3g} mW")
        powers[group] = power
    return powers


def energy_pj(powers):
    """Energy per bit as the lane counts it: every group on vdd, a third of the detector,
    and neither the clock pins' termination nor the bench."""
    counted = sum(value for group, value in powers.items() if group not in ("detector", "clock_term"))
    return (counted + powers["detector"] / 3) * 1e-3 / 1.65e9 * 1e12


def main():
    parser = argparse.ArgumentParser(description="Where the lane's power goes, per block group")
    parser.add_argument("--cable-db", type=float, default=16.0, help="loss of both cables at 825 MHz")
    args = parser.parse_args()

    env = ngspice.signoff_environment("power")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    vctrl, state, _ = corner_model.settle_detector(env, args.cable_db, folder / "settle")
    figure("vctrl_settled_v", vctrl)

    arrival = UI + channel.delay_s(args.cable_db)
    stop = arrival + (MEASURED_WORDS + 2) * 16 * UI
    deck, arrival = power_deck(env, args.cable_db, state, stop)
    ngspice.run(deck, folder / "split", "power")
    raw = ngspice.read_raw(folder / "split" / "power.raw")

    # WHOLE WORDS AFTER THE CLOCK HAS ARRIVED
    edges = measure.crossings(raw["time"], raw["v(word_clk)"], vdd / 2)
    edges = edges[edges > arrival + 16 * UI]
    if len(edges) < MEASURED_WORDS:
        raise ngspice.SimulationError(f"power: {len(edges)} word clocks after the clock arrived, "
                                      f"{MEASURED_WORDS} needed")
    t_start, t_stop = edges[0], edges[MEASURED_WORDS - 1]
    window = (raw["time"] >= t_start) & (raw["time"] <= t_stop)
    deviation = np.max(np.abs(raw["v(vctrl)"][window] - vctrl)) / vctrl
    figure("vctrl_deviation_pct", deviation * 100)

    powers = split_powers(raw, vdd, t_start, t_stop)
    for group, value in powers.items():
        figure(f"p_{group}_mw", value)
    figure("energy_pj", energy_pj(powers))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"power: {error}")
