import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as corner_model  # noqa: E402
from benches import ngspice, sources  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import budget, channel, link, measure, prbs  # noqa: E402
from verif import run_logic  # noqa: E402

UI = 1 / 1.65e9
LONG_CABLE_DB = 16.0
PIPELINE_BITS = 32          # slicer, select latch, shift register and word register
START_BITS = 16             # balanced source before the first bit
WAKE_BITS = 8               # sampling clocks run this long before the first bit arrives
RESET_BITS = 16             # divider held in reset after the clocks start
IDLE_BITS = 8               # receiver idle before the sampling clocks start, at least
CLOCK_PERIOD_BITS = 10      # forwarded clock
VCTRL_WINDOW = 0.05
WIDTH_LEVEL = 60e-3
SHIFT_STEP = 2e-12
STEP = 10e-12
MAX_STEP = 40e-12

# BLANKING
# Control tokens for C1 = 1 as q_out[9:0], sent from bit 0. A run of them ahead of PRBS7 leaves
# the dcoc loop settled on their mean when the data start.
CONTROL_TOKENS = {4: 0b0101010100, 6: 0b1010101011}
TOKENS_SENT = 6

# The lane deck has no mismatch, so the logic trains against a model whose slicers have none.
NO_OFFSET = {"ep": 0.0, "en": 0.0, "op": 0.0, "on": 0.0}


def hierarchy():
    return "\n".join(f".include {ROOT / 'blocks' / name}" for name in ("rx_data_lane.sp", "clk_lane.sp", "hutqal_rx.sp"))


def top_instance(codes, controls):
    """The hutqal_rx instance with static control levels: each bit tied to vdd or vss."""
    words = " ".join(f"word{i}" for i in range(15, -1, -1))
    return (f"xdut rxp rxn ckp ckn ck0_in ck180_in vctrl ck_present {controls['preset']} {controls['cal']} rst\n"
            f"+ vss vss vss vss\n+ {corner_model.code_nodes(codes)}\n"
            f"+ {words} word_clk vdd vdd_det vdd_ckterm vss hutqal_rx\n")


# CABLE DELAY
# Each cable starts with a lossless T line, matched by the transmitter's 50 ohm, so a wave that
# the ladder reflects dies at the transmitter and the T line only delays what the receiver sees.
# The deck takes the same whole periods of the forwarded clock off both T lines, and the receiver
# idles IDLE_BITS to a period more instead of most of the cable's delay. Other lengths move the
# transmitters' edges against the receiver's clocks, which took 10 to 15 % more time points.
T_LINE_DELAY = re.compile(r"^(t\S*\s.*?\btd=)(\S+)", re.IGNORECASE | re.MULTILINE)


def cable_cut(first_bit_s, cable_db=LONG_CABLE_DB):
    """Delay taken off both cables: as many whole forwarded-clock periods as leave the sampling
    clocks starting IDLE_BITS or more after the start of the run and the T lines some delay."""
    clocks_on = first_bit_s + channel.delay_s(cable_db) - WAKE_BITS * UI
    t_line = min(float(match.group(2)) for match in T_LINE_DELAY.finditer(channel.spice_subckt(cable_db)))
    period = CLOCK_PERIOD_BITS * UI
    periods = min(math.floor((clocks_on - IDLE_BITS * UI) / period), math.ceil(t_line / period) - 1)
    return max(0, periods) * period


def shortened(subckt, cut_s):
    """A cable subcircuit with cut_s taken off the delay of every T line in it."""
    if cut_s == 0:
        return subckt

    def shorter(match):
        delay = float(match.group(2)) - cut_s
        if not delay > 0:
            raise ValueError(f"a cut of {cut_s * 1e9:.3f} ns leaves a T line of {float(match.group(2)) * 1e9:.3f} ns "
                             "no delay")
        return f"{match.group(1)}{delay:.12e}"

    text, count = T_LINE_DELAY.subn(shorter, subckt)
    if count == 0:
        raise ValueError("the cable has no T line to shorten")
    return text


def cut_state(state, drift_v_per_s, cut_s):
    """The model's starting state for a deck whose clock arrives cut_s early. The model's hold
    starts low by its drift over the whole cable, so here it starts higher by the drift over cut_s."""
    if corner_model.LANE_HOLD_NODE not in state:
        raise ValueError(f"the state has no {corner_model.LANE_HOLD_NODE}")
    hold = state[corner_model.LANE_HOLD_NODE] + drift_v_per_s * cut_s
    return {**state, corner_model.LANE_HOLD_NODE: hold}


def lane_deck(env, title, data_lines, phase_s, first_bit_s, stop_s, codes, initial, saves, cable_db=LONG_CABLE_DB,
              cut_s=0.0):
    """The whole receiver behind both cables, with cut_s taken off both cables' delay. phase_s,
    first_bit_s and stop_s hold for the whole cables, and the deck moves the receiver's clocks,
    reset and stop cut_s earlier. The sampling clocks start WAKE_BITS before the first bit
    reaches the pins, so the receiver idles cheaply until then. The divider leaves reset after
    the first bit has arrived, which moves only words that are never compared."""
    vdd = float(env["SIGNOFF_VDD"])
    clocks_on = first_bit_s + channel.delay_s(cable_db) - cut_s - WAKE_BITS * UI
    reset_off = clocks_on + RESET_BITS * UI
    stop = stop_s - cut_s
    lines = [
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        hierarchy(),
        shortened(channel.spice_subckt(cable_db, name="cable_data"), cut_s),
        shortened(channel.fitted_subckt(cable_db, name="cable_clock"), cut_s),
        sources.supplies(),
        "* SOURCES AND CABLES",
        data_lines,
        sources.clock_source("clock", "tx_cp", "tx_cn", UI, UI, stop + 10 * UI, "bench"),
        "xcable_data tx_dp tx_dn rxp rxn cable_data",
        "xcable_clock tx_cp tx_cn ckp ckn cable_clock",
        sources.pad("pad_rxp", "rxp"), sources.pad("pad_rxn", "rxn"),
        sources.pad("pad_ckp", "ckp"), sources.pad("pad_ckn", "ckn"),
        sources.sampling_clocks(phase_s - cut_s, UI, clocks_on),
        f"vrst rst 0 pwl(0 {vdd} {reset_off:.6e} {vdd} {reset_off + 100e-12:.6e} 0)",
        "* RECEIVER",
        top_instance(codes, {"preset": "vss", "cal": "vss"}),
        "* START-UP",
        ".nodeset v(xdut.xdata.dout_even)=0 v(xdut.xdata.dout_odd)=0",
        "* SETTLED DETECTOR",
        *(f".ic v({node})={value:.6f}" for node, value in initial.items()),
        ".options klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(saves)}",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "write lane.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def train(env, folder, corner):
    """The logic on Icarus against the model at this corner, from the clock's arrival to link ready."""
    training = run_logic.train(corner["t"], corner["pulse"], corner["t0"], UI, corner["dac_lsb"], corner["noise_rms"],
                               NO_OFFSET, f"lane-wakeup-{env['SIGNOFF_CORNER']}", folder)
    if training["ready_us"] is None or training["state"] != "READY":
        raise ngspice.SimulationError(f"logic: no link ready against the model (state {training['state']}, "
                                      f"cause {training['cause']})")
    return training


def token_bits(ones, count=TOKENS_SENT):
    """count control tokens of `ones` ones in ten, each sent from its bit 0."""
    if ones not in CONTROL_TOKENS:
        raise ValueError(f"no control token carries {ones} ones in ten")
    token = [(CONTROL_TOKENS[ones] >> bit) & 1 for bit in range(10)]
    return token * count


def main():
    parser = argparse.ArgumentParser(description="The whole lane on transistors behind one cable")
    parser.add_argument("--cable-db", type=float, default=LONG_CABLE_DB, help="loss of both cables at 825 MHz, dB")
    parser.add_argument("--token-ones", type=int, choices=sorted(CONTROL_TOKENS),
                        help="pins at rest at the mean of control tokens of this many ones in ten, tokens first, "
                             "then PRBS7, whose bits alone are compared")
    args = parser.parse_args()
    cable_db = args.cable_db

    env = ngspice.signoff_environment("lane")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # MODEL AT THIS CORNER
    # The slicer's timing feeds no lane figure, so its transients are left out.
    corner = corner_model.measure_corner(env, folder / "model", cables=(cable_db,), long_cable=cable_db,
                                         slicer_timing=False)
    vctrl_settled, initial = corner["vctrl"][cable_db], corner["state"]
    lsb = corner["dac_lsb"]
    figure("vctrl_settled_v", vctrl_settled)
    figure("dac_lsb_mv", lsb * 1e3)
    figure("term_ohm", corner["term_ohm"])
    figure("phase_ps", corner["t0"] * 1e12, digits=6)
    figure("clock_delay_ps", corner["clock_delay"] * 1e12)
    figure("model_h1_mv", corner["h1"] * 1e3)
    figure("noise_rms_mv", corner["noise_rms"] * 1e3)
    figure("fit_residual_mv", corner["fit_residual"] * 1e3)

    # CODES FROM THE LOGIC
    training = train(env, folder / "logic", corner)
    codes = training["codes"]
    h1 = training["h1"] * lsb
    figure("ready_us", training["ready_us"])
    figure("h1_code", training["h1"])
    for name in ("ep", "en", "op", "on"):
        figure(f"code_{name}", codes[name])
    (folder / "logic" / "training.json").write_text(json.dumps(
        {key: training[key] for key in ("ready_us", "codes", "trims", "h1", "state", "cause")}, indent=1))

    # PRBS RUN
    # The record runs for the bit count that the cable's delay asks for, so bits still in
    # flight at its end are sent but never compared.
    delay = channel.delay_s(cable_db)
    n_bits = measure.bits_to_simulate(delay, UI, PIPELINE_BITS)
    lead = token_bits(args.token_ones) if args.token_ones else []
    rest_ones = args.token_ones / 10 if args.token_ones else 0.5
    bits = np.concatenate([np.array(lead, dtype=int), prbs.prbs7(n_bits)])
    figure("bits_simulated", len(bits))
    start = START_BITS * UI
    stop = start + len(bits) * UI
    phase = start + corner["t0"] - corner["clock_delay"]
    data = sources.data_source("data", "tx_dp", "tx_dn", bits, UI, start, "bench", rest_ones=rest_ones)
    saves = ["v(xdut.xdata.ctle_p)", "v(xdut.xdata.ctle_n)", "v(xdut.xdata.ck0)", "v(xdut.xdata.ck180)", "v(vctrl)",
             "v(word_clk)", *(f"v(word{i})" for i in range(16)), "v(rxp)", "v(rxn)",
             "i(vvdd)", "i(vvdd_det)", "i(vvdd_ckterm)", "i(vbench)"]
    cut = cable_cut(start, cable_db)
    initial = cut_state(initial, corner["hold_drift"], cut)
    deck = lane_deck(env, "Hutqal lane", data, phase, start, stop, codes, initial, saves, cable_db, cut_s=cut)
    ngspice.run(deck, folder / "prbs", "lane")
    raw = ngspice.read_raw(folder / "prbs" / "lane.raw")
    record = {"corner": env["SIGNOFF_CORNER"], "vdd": vdd, "n_bits": len(bits), "start": start, "stop": stop - cut,
              "cursor": corner["t0"] - cut, "cable_cut": cut, "h1": h1, "h1_code": training["h1"], "codes": codes,
              "vctrl_settled": vctrl_settled, "r_term": corner["term_ohm"], "judged_from": len(lead)}
    (folder / "prbs" / "run.json").write_text(json.dumps(record, indent=1))
    results, sampled = analyse(raw, bits, start, stop - cut, corner["t0"] - cut, h1, vctrl_settled, vdd,
                               corner["term_ohm"], judged_from=len(lead))
    # phases count from the launch through the whole cable
    sampled["phase"] += cut
    if args.token_ones:
        level = link.held_symbol_level(*corner["responses"][cable_db], cable_db)
        results["model_blanking_shift_mv"] = link.blanking_shift(level, args.token_ones) * 1e3

    # MODEL AGAINST TRANSISTORS
    # Both eyes are taken at the phase where the slicers really sampled, with the DFE's h1,
    # over the same compared bits.
    model_eye = corner_model.model_eye(corner, sampled["phase"], h1, bits, sampled["indexes"])
    results["model_eye_mv"] = model_eye * 1e3
    results["model_error_pct"] = abs(model_eye * 1e3 - results["eye_mv"]) / results["eye_mv"] * 100
    results["sampled_phase_ps"] = sampled["phase"] * 1e12
    for name, value in results.items():
        figure(name, value)
    figure("cpu_s", ngspice.cpu_s())
    if results["vctrl_deviation_pct"] > VCTRL_WINDOW * 100:
        raise SystemExit(f"lane: vctrl left {VCTRL_WINDOW:.0%} of its settled level while bits were compared")


def analyse(raw, bits, start, stop, cursor, h1, vctrl_settled, vdd, r_term, judged_from=0):
    """Figures of one PRBS record: errors, bits, eye, Vctrl hold and energy, and where the
    slicers sampled (the phase from the first bit's launch and the compared bit indexes).
    Bits before bits[judged_from] help the alignment but are neither compared nor sampled."""
    results = {}
    t = raw["time"]

    # RECEIVED BITS
    # Only words latched after the first data bit has passed the whole pipeline hold data.
    # Earlier ones hold the balanced idle line.
    first_data = start + cursor + PIPELINE_BITS * UI
    word_edges = measure.crossings(t, raw["v(word_clk)"], vdd / 2)
    word_edges = word_edges[(word_edges > first_data) & (word_edges < stop)]
    words = np.array([[np.interp(edge, t, raw[f"v(word{i})"]) > vdd / 2 for i in range(16)] for edge in word_edges], dtype=int)
    # Oldest first, a word reads word0, word8, word1, word9 and so on.
    received = np.stack([words[:, :8], words[:, 8:]], axis=2).reshape(-1)
    _, compared, offset = measure.compare_bits(received, bits, max_shift=len(bits) - len(received))
    first, last = max(offset, judged_from), offset + compared
    if last - first < 3:
        raise ValueError(f"only {max(0, last - first)} judged bits were received")
    sent = np.asarray(bits)[first:last]
    results["errors"] = int(np.count_nonzero(received[first - offset:last - offset] != sent))
    results["bits"] = last - first

    # EYE AT THE SAMPLING INSTANTS
    differential = raw["v(xdut.xdata.ctle_p)"] - raw["v(xdut.xdata.ctle_n)"]
    instants = np.sort(np.concatenate([measure.crossings(t, raw["v(xdut.xdata.ck0)"], vdd / 2),
                                       measure.crossings(t, raw["v(xdut.xdata.ck180)"], vdd / 2)]))
    index = np.rint((instants - start - cursor) / UI).astype(int)
    keep = (index >= first) & (index < last)
    samples = np.interp(instants[keep], t, differential)
    labels = np.asarray(bits)[index[keep]]
    results["eye_mv"] = measure.eye_height(samples, labels, h1) * 1e3
    results["eye_offset_mv"] = measure.eye_centre(samples, labels, h1) * 1e3
    sampled = {"phase": float(np.median(instants[keep] - start - index[keep] * UI)), "indexes": index[keep]}

    # EYE OVER PHASE FROM THE SAME RECORD
    # The recorded CTLE output is sampled again at shifted instants. The slicers' kickback stays
    # where the real clocks put it, so this is the eye that a small phase error would meet.
    shifts = np.arange(-UI, UI + SHIFT_STEP / 2, SHIFT_STEP)
    heights = [measure.eye_height(np.interp(instants[keep] + shift, t, differential), labels, h1) for shift in shifts]
    results["eye_width_60_ps"] = budget.eye_width(shifts, heights, 0.0, WIDTH_LEVEL)[0] * 1e12
    _, left, right = budget.eye_width(shifts, heights, 0.0, 0.0)
    results["phase_offset_ps"] = -(left + right) / 2 * 1e12

    # DETECTOR HOLD WHILE BITS ARE COMPARED
    window = (t >= instants[keep][0]) & (t <= instants[keep][-1])
    deviation = np.max(np.abs(raw["v(vctrl)"][window] - vctrl_settled)) / abs(vctrl_settled)
    results["vctrl_deviation_pct"] = deviation * 100

    # ENERGY OVER WHOLE WORDS
    currents = {"vdd": raw["i(vvdd)"], "vdd_det": raw["i(vvdd_det)"], "vdd_ckterm": raw["i(vvdd_ckterm)"], "bench": raw["i(vbench)"]}
    volts = {"vdd": vdd, "vdd_det": vdd, "vdd_ckterm": vdd, "bench": vdd}
    energy, powers = measure.lane_energy(t, currents, volts, word_edges[0], word_edges[-1])
    results["energy_pj"] = energy
    for name, power in powers.items():
        results[f"p_{name}_mw"] = power

    # DATA-PIN TERMINATION, PART OF VDD
    drop = (vdd - raw["v(rxp)"]) + (vdd - raw["v(rxn)"])
    results["p_data_term_mw"] = measure._time_average(t, vdd * drop / r_term, word_edges[0], word_edges[-1]) * 1e3
    return results, sampled


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, run_logic.LogicBenchError) as error:
        raise SystemExit(f"lane: {error}")
