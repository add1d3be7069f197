import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import detector, ngspice, sources  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import channel, measure, pda  # noqa: E402

UI = 1 / 1.65e9
LONG_CABLE_DB = 16.0
PULSE_DELTA = 2e-3          # small pulse about the balanced source
FULL_STEER = 10e-3          # a full symbol moves each pin by 10 mA from balance
PIPELINE_BITS = 32          # slicer, select latch, shift register and word register
START_BITS = 16             # balanced source before the first bit
WAKE_BITS = 40              # sampling clocks run this long before the first bit arrives
RESET_BITS = 16             # divider held in reset after the clocks start
VCTRL_WINDOW = 0.05
STEP = 10e-12
MAX_STEP = 40e-12


def hierarchy():
    return "\n".join(f".include {ROOT / 'blocks' / name}" for name in ("rx_data_lane.sp", "clk_lane.sp", "hutqal_rx.sp"))


def code_bits(code):
    """Two's complement bits of an 8-bit code, MSB first."""
    if not -128 <= code <= 127:
        raise ValueError(f"code {code} outside -128..127")
    return [(code >> bit) & 1 for bit in range(7, -1, -1)]


def top_instance(codes, controls):
    """The hutqal_rx instance with static control levels: each bit tied to vdd or vss."""
    level = {0: "vss", 1: "vdd"}
    code_nodes = " ".join(level[bit] for name in ("ep", "en", "op", "on") for bit in code_bits(codes[name]))
    words = " ".join(f"word{i}" for i in range(15, -1, -1))
    return (f"xdut rxp rxn ckp ckn ck0_in ck180_in vctrl ck_present {controls['preset']} {controls['cal']} rst\n"
            f"+ vss vss vss vss\n+ {code_nodes}\n+ {words} word_clk vdd vdd_det vdd_ckterm vss hutqal_rx\n")


def lane_deck(env, title, data_lines, phase_s, first_bit_s, stop_s, codes, initial, saves):
    """The whole receiver behind both cables. The sampling clocks start WAKE_BITS before the
    first bit reaches the pins, so the receiver idles cheaply through the cable's delay."""
    vdd = float(env["SIGNOFF_VDD"])
    clocks_on = first_bit_s + channel.delay_s(LONG_CABLE_DB) - WAKE_BITS * UI
    reset_off = clocks_on + RESET_BITS * UI
    lines = [
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        hierarchy(),
        channel.spice_subckt(LONG_CABLE_DB, name="cable_data"),
        channel.spice_subckt(LONG_CABLE_DB, name="cable_clock"),
        sources.supplies(),
        "* SOURCES AND CABLES",
        data_lines,
        sources.clock_source("clock", "tx_cp", "tx_cn", UI, UI, stop_s + 10 * UI, "bench"),
        "xcable_data tx_dp tx_dn rxp rxn cable_data",
        "xcable_clock tx_cp tx_cn ckp ckn cable_clock",
        sources.pad("pad_rxp", "rxp"), sources.pad("pad_rxn", "rxn"),
        sources.pad("pad_ckp", "ckp"), sources.pad("pad_ckn", "ckn"),
        sources.sampling_clock("ck0", "ck0_in", phase_s, UI, start_s=clocks_on),
        sources.sampling_clock("ck180", "ck180_in", phase_s + UI, UI, start_s=clocks_on),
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
        f"tran {STEP:.3e} {stop_s:.6e} 0 {MAX_STEP:.3e}",
        "write lane.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising=True):
    """Times where V crosses LEVEL in one direction, by linear interpolation."""
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def block_figures(env, folder):
    """Threshold step of thr_dac, from codes +64 and -64 fed by the bias block, and the
    termination's resistance, at this corner."""
    high, low = (" ".join(level for level in ("vdd" if bit else "vss" for bit in code_bits(code))) for code in (64, -64))
    lines = [
        "* Hutqal threshold DAC step",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "xbias vss vss vss vss vss vss ibias_high ibias_low vss vss vdd vss bias",
        f"xhigh {high} thp_high thn_high ibias_high vdd vss thr_dac",
        f"xlow {low} thp_low thn_low ibias_low vdd vss thr_dac",
        "xterm pin_p pin_n vdd term",
        "vpin pin_p 0 {vdd-0.5}",
        "vpin_n pin_n 0 {vdd}",
        ".control",
        "set num_threads=1",
        "op",
        "print v(thp_high)-v(thn_high) v(thp_low)-v(thn_low)",
        "print 0.5/i(vpin)",
        ".endc",
        ".end",
    ]
    text = ngspice.run("\n".join(lines) + "\n", folder, "dac")
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.strip().startswith(("v(thp_", "0.5/i(vpin)"))]
    if len(values) != 3:
        raise ngspice.SimulationError("blocks: the threshold steps and the termination were not printed")
    return (values[0] - values[1]) / 128, values[2]


def settle_detector(env, folder):
    """The clock lane from preset release to its settled level, at the long cable.

    Until the clock has crossed the cable the pins sit balanced and only the bleed moves the
    hold, so the hold starts lower by that drift and meets the clock at its settled level.
    """
    result = detector.settle(env, LONG_CABLE_DB, folder)
    arrival = UI + channel.delay_s(LONG_CABLE_DB)
    state = {node: level - result["hold_drift_v_per_s"] * arrival for node, level in result["state"].items()}
    return result["vctrl"], state


def idle_pattern(t, v, t_start, t_stop):
    """The idle line's waveform, periodic in two UI, folded from a window before the pulse arrives.

    The slicers kick back onto the CTLE output at every sampling edge, so the idle line is not flat
    and a plain baseline would leave the kickback in every cursor.
    """
    period = 2 * UI
    periods = int((t_stop - t_start) // period)
    if periods < 4:
        raise ValueError("the idle window holds fewer than four clock periods")
    phase = np.linspace(0, period, 64, endpoint=False)
    grid = t_start + phase[None, :] + period * np.arange(periods)[:, None]
    pattern = np.interp(grid, t, v).mean(axis=0)
    return np.interp((t - t_start) % period, phase, pattern, period=period)


def pulse_response(env, folder, initial, codes):
    """Small pulse about a balanced source through the whole receiver, CTLE output and clock delay."""
    delay = channel.delay_s(LONG_CABLE_DB)
    launch = (START_BITS + WAKE_BITS // 2) * UI
    stop = launch + delay + 24 * UI
    data = sources.pulse_source("data", "tx_dp", "tx_dn", launch, UI, "bench", delta=PULSE_DELTA)
    saves = ["v(xdut.xdata.ctle_p)", "v(xdut.xdata.ctle_n)", "v(ck0_in)", "v(xdut.xdata.ck0)"]
    deck = lane_deck(env, "Hutqal pulse response", data, 0.0, START_BITS * UI, stop, codes, initial, saves)
    ngspice.run(deck, folder, "pulse")
    raw = ngspice.read_raw(pathlib.Path(folder) / "lane.raw")
    t = raw["time"]
    v = raw["v(xdut.xdata.ctle_p)"] - raw["v(xdut.xdata.ctle_n)"]
    pulse = (v - idle_pattern(t, v, launch + delay - 16 * UI, launch + delay - 2 * UI)) * FULL_STEER / PULSE_DELTA
    half = float(env["SIGNOFF_VDD"]) / 2
    edges_in = crossings(t, raw["v(ck0_in)"], half)
    edges_out = crossings(t, raw["v(xdut.xdata.ck0)"], half)
    clock_delay = float(np.median([edges_out[edges_out > edge][0] - edge for edge in edges_in[2:-2]]))
    return t - launch, pulse, clock_delay


def main():
    env = ngspice.signoff_environment("lane")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # DETECTOR
    vctrl_settled, initial = settle_detector(env, folder / "settle")
    figure("vctrl_settled_v", vctrl_settled)

    # PULSE RESPONSE AND CODES
    lsb, r_term = block_figures(env, folder / "blocks")
    figure("dac_lsb_mv", lsb * 1e3)
    figure("term_ohm", r_term)
    zero = {"ep": 0, "en": 0, "op": 0, "on": 0}
    t, pulse, clock_delay = pulse_response(env, folder / "pulse", initial, zero)
    cursor, h1, eye_model = pda.choose_phase(t, pulse, UI)
    h1_code = pda.h1_code(h1, lsb)
    codes = {"ep": h1_code, "en": -h1_code, "op": h1_code, "on": -h1_code}
    figure("cursor_ps", cursor * 1e12)
    figure("h1_mv", h1 * 1e3)
    figure("h1_code", h1_code)
    figure("clock_delay_ps", clock_delay * 1e12)
    figure("pda_eye_mv", eye_model * 1e3)

    # PRBS RUN
    # The record runs for the bit count that the cable's delay asks for, so bits still in
    # flight at its end are sent but never compared.
    delay = channel.delay_s(LONG_CABLE_DB)
    n_bits = measure.bits_to_simulate(delay, UI, PIPELINE_BITS)
    figure("bits_simulated", n_bits)
    bits = sources.prbs7(n_bits)
    start = START_BITS * UI
    stop = start + n_bits * UI
    phase = start + cursor - clock_delay
    data = sources.data_source("data", "tx_dp", "tx_dn", bits, UI, start, "bench")
    saves = ["v(xdut.xdata.ctle_p)", "v(xdut.xdata.ctle_n)", "v(xdut.xdata.ck0)", "v(xdut.xdata.ck180)", "v(vctrl)",
             "v(word_clk)", *(f"v(word{i})" for i in range(16)), "v(rxp)", "v(rxn)",
             "i(vvdd)", "i(vvdd_det)", "i(vvdd_ckterm)", "i(vbench)"]
    deck = lane_deck(env, "Hutqal lane", data, phase, start, stop, codes, initial, saves)
    ngspice.run(deck, folder / "prbs", "lane")
    raw = ngspice.read_raw(folder / "prbs" / "lane.raw")
    record = {"corner": env["SIGNOFF_CORNER"], "vdd": vdd, "n_bits": n_bits, "start": start, "stop": stop,
              "cursor": cursor, "h1": h1, "h1_code": h1_code, "vctrl_settled": vctrl_settled, "r_term": r_term}
    (folder / "prbs" / "run.json").write_text(json.dumps(record, indent=1))
    results = analyse(raw, bits, start, stop, cursor, h1, vctrl_settled, vdd, r_term)
    for name, value in results.items():
        figure(name, value)
    if results["vctrl_deviation_pct"] > VCTRL_WINDOW * 100:
        raise SystemExit(f"lane: vctrl left {VCTRL_WINDOW:.0%} of its settled level while bits were compared")


def analyse(raw, bits, start, stop, cursor, h1, vctrl_settled, vdd, r_term):
    """Figures of one PRBS record: errors, bits, eye, Vctrl hold and energy."""
    results = {}
    t = raw["time"]

    # RECEIVED BITS
    # Only words latched after the first data bit has passed the whole pipeline hold data.
    # Earlier ones hold the balanced idle line.
    first_data = start + cursor + PIPELINE_BITS * UI
    word_edges = crossings(t, raw["v(word_clk)"], vdd / 2)
    word_edges = word_edges[(word_edges > first_data) & (word_edges < stop)]
    words = np.array([[np.interp(edge, t, raw[f"v(word{i})"]) > vdd / 2 for i in range(16)] for edge in word_edges], dtype=int)
    # Oldest first, a word reads word0, word8, word1, word9 and so on.
    received = np.stack([words[:, :8], words[:, 8:]], axis=2).reshape(-1)
    errors, compared, offset = measure.compare_bits(received, bits, max_shift=len(bits) - len(received))
    results["errors"] = errors
    results["bits"] = compared

    # EYE AT THE SAMPLING INSTANTS
    differential = raw["v(xdut.xdata.ctle_p)"] - raw["v(xdut.xdata.ctle_n)"]
    instants = np.sort(np.concatenate([crossings(t, raw["v(xdut.xdata.ck0)"], vdd / 2),
                                       crossings(t, raw["v(xdut.xdata.ck180)"], vdd / 2)]))
    index = np.rint((instants - start - cursor) / UI).astype(int)
    keep = (index >= offset) & (index < offset + compared)
    samples = np.interp(instants[keep], t, differential)
    results["eye_mv"] = measure.eye_height(samples, np.asarray(bits)[index[keep]], h1) * 1e3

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
    return results

if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"lane: {error}")
