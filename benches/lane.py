import os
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
PULSE_DELTA = 1e-3          # small pulse about the balanced source
FULL_STEER = 10e-3          # a full symbol moves each pin by 10 mA from balance
PIPELINE_BITS = 48          # slicer, select latch, shift register and word register
START_BITS = 16             # balanced source while the divider leaves reset
VCTRL_WINDOW = 0.05


def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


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


def lane_deck(env, title, data_lines, phase_s, stop_s, codes, initial, saves, step=5e-12):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        hierarchy(),
        channel.spice_subckt(LONG_CABLE_DB, name="cable_data"),
        channel.spice_subckt(LONG_CABLE_DB, name="cable_clock"),
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}",
        "vvdd_det vdd_det 0 {vdd}",
        "vvdd_ckterm vdd_ckterm 0 {vdd}",
        "vbench bench 0 {vdd}",
        "vvss vss 0 0",
        "* SOURCES AND CABLES",
        data_lines,
        sources.clock_source("clock", "tx_cp", "tx_cn", UI, UI, stop_s + 10 * UI, "bench"),
        "xcable_data tx_dp tx_dn rxp rxn cable_data",
        "xcable_clock tx_cp tx_cn ckp ckn cable_clock",
        sources.pad("pad_rxp", "rxp"), sources.pad("pad_rxn", "rxn"),
        sources.pad("pad_ckp", "ckp"), sources.pad("pad_ckn", "ckn"),
        sources.sampling_clock("ck0", "ck0_in", phase_s, UI),
        sources.sampling_clock("ck180", "ck180_in", phase_s + UI, UI),
        f"vrst rst 0 pwl(0 {vdd} {START_BITS * UI:.6e} {vdd} {START_BITS * UI + 100e-12:.6e} 0)",
        "* RECEIVER",
        top_instance(codes, {"preset": "vss", "cal": "vss"}),
        "* SETTLED DETECTOR",
        *(f".ic v({node})={value:.6f}" for node, value in initial.items()),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(saves)}",
        f"tran {step:.3e} {stop_s:.6e}",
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


def settle_detector(env, folder):
    """The clock lane from preset release to its settled level, at the long cable."""
    result = detector.settle(env, LONG_CABLE_DB, folder)
    return result["vctrl"], result["state"]


def pulse_response(env, folder, initial, codes):
    """Small pulse about a balanced source through the whole receiver, CTLE output and clock delay."""
    delay = channel.delay_s(LONG_CABLE_DB)
    launch = 40 * UI
    stop = launch + delay + 40 * UI
    data = sources.pulse_source("data", "tx_dp", "tx_dn", launch, UI, "bench", delta=PULSE_DELTA)
    saves = ["v(xdut.xdata.ctle_p)", "v(xdut.xdata.ctle_n)", "v(ck0_in)", "v(xdut.xdata.ck0)"]
    deck = lane_deck(env, "Hutqal pulse response", data, 3 * UI, stop, codes, initial, saves)
    ngspice.run(deck, folder, "pulse")
    raw = ngspice.read_raw(pathlib.Path(folder) / "lane.raw")
    t = raw["time"]
    v = raw["v(xdut.xdata.ctle_p)"] - raw["v(xdut.xdata.ctle_n)"]
    baseline = np.median(v[(t > launch + delay - 20 * UI) & (t < launch + delay - 4 * UI)])
    pulse = (v - baseline) * FULL_STEER / PULSE_DELTA
    half = float(env["SIGNOFF_VDD"]) / 2
    edges_in = crossings(t, raw["v(ck0_in)"], half)
    edges_out = crossings(t, raw["v(xdut.xdata.ck0)"], half)
    clock_delay = float(np.median([edges_out[edges_out > edge][0] - edge for edge in edges_in[2:-2]]))
    return t - launch, pulse, clock_delay


def main():
    env = corner()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # DETECTOR
    vctrl_settled, initial = settle_detector(env, folder / "settle")
    figure("vctrl_settled_v", vctrl_settled)

    # PULSE RESPONSE AND CODES
    lsb = detector.dac_lsb(env, folder / "dac")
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
    delay = channel.delay_s(LONG_CABLE_DB)
    n_bits = measure.bits_to_simulate(delay, UI, PIPELINE_BITS + START_BITS)
    bits = sources.prbs7(n_bits)
    start = START_BITS * UI
    stop = start + n_bits * UI + delay + PIPELINE_BITS * UI
    phase = start + cursor - clock_delay
    data = sources.data_source("data", "tx_dp", "tx_dn", bits, UI, start, "bench")
    saves = ["v(xdut.xdata.ctle_p)", "v(xdut.xdata.ctle_n)", "v(xdut.xdata.ck0)", "v(xdut.xdata.ck180)", "v(vctrl)",
             "v(word_clk)", *(f"v(word{i})" for i in range(16)), "v(rxp)", "v(rxn)",
             "i(vvdd)", "i(vvdd_det)", "i(vvdd_ckterm)", "i(vbench)"]
    deck = lane_deck(env, "Hutqal lane", data, phase, stop, codes, initial, saves)
    ngspice.run(deck, folder / "prbs", "lane")
    raw = ngspice.read_raw(folder / "prbs" / "lane.raw")
    t = raw["time"]

    # RECEIVED BITS
    # Only words latched after the first data bit has passed the whole pipeline, and before the last one
    # left the slicers, hold data; earlier ones hold the balanced idle line.
    first_data = start + cursor + PIPELINE_BITS * UI
    last_data = start + n_bits * UI + cursor
    word_edges = crossings(t, raw["v(word_clk)"], vdd / 2)
    word_edges = word_edges[(word_edges > first_data) & (word_edges < last_data)]
    words = np.array([[np.interp(edge, t, raw[f"v(word{i})"]) > vdd / 2 for i in range(16)] for edge in word_edges], dtype=int)
    received = np.stack([words[:, :8], words[:, 8:]], axis=2).reshape(-1)
    errors, compared, offset = measure.compare_bits(received, bits, max_shift=n_bits - len(received))
    figure("errors", errors)
    figure("bits", compared)

    # EYE AT THE SAMPLING INSTANTS
    differential = raw["v(xdut.xdata.ctle_p)"] - raw["v(xdut.xdata.ctle_n)"]
    instants = np.sort(np.concatenate([crossings(t, raw["v(xdut.xdata.ck0)"], vdd / 2),
                                       crossings(t, raw["v(xdut.xdata.ck180)"], vdd / 2)]))
    index = np.rint((instants - start - cursor) / UI).astype(int)
    keep = (index >= offset) & (index < offset + compared)
    samples = np.interp(instants[keep], t, differential)
    sent = np.asarray(bits)[index[keep]]
    figure("eye_mv", measure.eye_height(samples, sent, h1) * 1e3)

    # DETECTOR HOLD WHILE BITS ARE COMPARED
    window = (t >= instants[keep][0]) & (t <= instants[keep][-1])
    deviation = np.max(np.abs(raw["v(vctrl)"][window] - vctrl_settled)) / abs(vctrl_settled)
    figure("vctrl_deviation_pct", deviation * 100)

    # ENERGY
    words_window = word_edges
    currents = {"vdd": raw["i(vvdd)"], "vdd_det": raw["i(vvdd_det)"], "vdd_ckterm": raw["i(vvdd_ckterm)"], "bench": raw["i(vbench)"]}
    volts = {"vdd": vdd, "vdd_det": vdd, "vdd_ckterm": vdd, "bench": vdd}
    energy, powers = measure.lane_energy(t, currents, volts, words_window[0], words_window[-1])
    figure("energy_pj", energy)
    for name, power in powers.items():
        figure(f"p_{name}_mw", power)

    if deviation > VCTRL_WINDOW:
        raise SystemExit(f"lane: vctrl left {VCTRL_WINDOW:.0%} of its settled level while bits were compared ({deviation:.1%})")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"lane: {error}")
