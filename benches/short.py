import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import hierarchy, ngspice, sources  # noqa: E402
from benches import model as corner_model  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import budget, channel, measure, prbs  # noqa: E402

UI = 1 / 1.65e9
CABLE_DB = 4.0
WAKE_BITS = 8               # sampling clocks run this long before the first bit arrives
FRONT_END_BITS = 2          # pins to CTLE output, at most
GUARD_BITS = 16             # bits after the idle line before the first compared bit
MIN_BITS = 127
WIDTH_LEVEL = 60e-3
VCTRL_WINDOW = 0.05
STEP = 10e-12
MAX_STEP = 40e-12

# SAMPLING
# The slicers' clocks rise this long after a bit reaches the pins. With clk_buf's delay they
# sample late in the flat top, and the kickback after each edge closes the eye from there on.
SLICER_PHASE = 420e-12
SCAN_SPAN = 2.5 * UI        # from the cable's delay
SCAN_STEP = 2e-12

MID_CODES = {"ep": 0, "en": 0, "op": 0, "on": 0}


# MEASUREMENT

def sample(t, v, instants):
    """v at each instant, by linear interpolation inside the record."""
    t = measure.check_time(t)
    v = measure.check_signal("v", v, length=len(t))
    instants = measure.check_signal("instants", instants, min_length=1)
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError(f"sampling instants {instants.min():g}..{instants.max():g} s lie outside "
                         f"the record {t[0]:g}..{t[-1]:g} s")
    return np.interp(instants, t, v)


def h1_estimate(samples, bits):
    """Least-squares h1: samples[n] fitted as offset + h0 * d[n] + h1 * d[n - 1], d = 2 * bit - 1.

    The first sample has no previous bit and only sets d[0] for the second.
    """
    samples = measure.check_signal("samples", samples, min_length=4)
    bits = measure.check_bits("bits", bits, min_length=4)
    if len(bits) != len(samples):
        raise ValueError(f"{len(samples)} samples but {len(bits)} bits")
    symbols = 2.0 * bits - 1.0
    basis = np.column_stack([np.ones(len(samples) - 1), symbols[1:], symbols[:-1]])
    fit, _, rank, _ = np.linalg.lstsq(basis, samples[1:], rcond=None)
    if rank < 3:
        raise ValueError("the bits do not separate the cursor from h1")
    return float(fit[2])


def eye_with_h1(samples, bits):
    # h1 is the least-squares share of the previous bit, where a trained tap settles, because a
    # tap chosen for the largest eye would fit itself to the few worst samples of a short record.
    h1 = h1_estimate(samples, bits)
    return measure.eye_height(samples, bits, h1), h1


def best_phase(phases, heights):
    """Index of the largest eye, the earliest on a tie. An eye still growing at either end of the
    scan has its centre outside it, so that fails."""
    phases = measure.check_signal("phases", phases, min_length=3)
    heights = measure.check_signal("heights", heights, min_length=3, length=len(phases))
    best = int(np.argmax(heights))
    if best in (0, len(heights) - 1):
        raise ValueError(f"the largest eye lies at the end of the scan ({phases[best] * 1e12:.1f} ps)")
    return best


def scan_phase(t, v, launches, bits, phases):
    """The sampling phase with the largest eye, h1 taken off by least squares at each phase.

    launches[n] is when bits[n] left the transmitter, and the bits are consecutive. Each phase
    samples v at launches + phase. Returns (phase, eye, h1, heights over phases).
    """
    launches = measure.check_signal("launches", launches, min_length=4)
    phases = measure.check_signal("phases", phases, min_length=3)
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases must increase strictly")
    heights, taps = [], []
    for phase in phases:
        eye, h1 = eye_with_h1(sample(t, v, launches + phase), bits)
        heights.append(eye)
        taps.append(h1)
    best = best_phase(phases, heights)
    return float(phases[best]), heights[best], taps[best], np.array(heights)


# DECK

def data_lane():
    """Pins to both CTLE stages and the two slicers with their DACs and clock buffer, wired as in
    the data lane. Each dout drives the first flip-flop of its deserialiser, clocked as in the
    lane, and the rest of the deserialisers and the divider are left off the clocks."""
    codes = corner_model.code_nodes(MID_CODES).split()
    dacs = []
    for index, line in enumerate(hierarchy.instances(["xdac_ep", "xdac_en", "xdac_op", "xdac_on"]).splitlines()):
        pins = line.split()[1:9]
        dacs.append(hierarchy.replace_nets(line, {"cal": "vss", **dict(zip(pins, codes[8 * index:8 * index + 8]))}))
    return "\n".join([
        "* DATA LANE",
        "xcable_data tx_dp tx_dn rxp rxn cable_data",
        sources.pad("pad_rxp", "rxp"),
        sources.pad("pad_rxn", "rxn"),
        hierarchy.front_end(),
        *dacs,
        "xslice_even ctle_p ctle_n thp_ea thn_ea thp_eb thn_eb ck0 ck0b dout_odd dout_even vss vss vdd vss dfe_slice",
        "xslice_odd ctle_p ctle_n thp_oa thn_oa thp_ob thn_ob ck180 ck180b dout_even dout_odd vss vss vdd vss dfe_slice",
        "xclk ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss clk_buf",
        "xshift_even dout_even ck0 shift_even shift_even_b vdd vss deser_dff",
        "xshift_odd dout_odd ck180 shift_odd shift_odd_b vdd vss deser_dff",
        # The clock lane's bias leaves its DAC outputs on vss, so the DACs get a bias core of their own.
        "xbias_dac vss vss vss vss vss vss ibias_dac vss vdd vss bias",
        "xiref iref_dac0 iref_dac1 iref_dac2 iref_dac3 dac_vcm ibias_dac vdd vss iref",
        "* WIRE ESTIMATES",
        hierarchy.wire_estimates(),
        "cw_ibias_ctle1 ibias_ctle1 vss 20f",
        "cw_ibias_ctle2 ibias_ctle2 vss 20f",
    ]) + "\n"


def prbs_deck(env, bits, start, stop, slicer_phase, vbh, vctrl):
    clocks_on = start + channel.delay_s(CABLE_DB) - WAKE_BITS * UI
    lines = [
        f"* Hutqal short-cable eye, {CABLE_DB:g} dB cable, PRBS7 into the CTLE and slicers",
        hierarchy.clock_lane(env, CABLE_DB, hierarchy.SOURCE_AMPLITUDE, stop + 10 * UI, "vpreset preset 0 0",
                             ctle_bias="ibias_ctle1 ibias_ctle2", dcoc_bias="ibias_dcoc"),
        channel.spice_subckt(CABLE_DB, name="cable_data"),
        sources.data_source("data", "tx_dp", "tx_dn", bits, UI, start, "bench"),
        sources.sampling_clocks(slicer_phase, UI, clocks_on),
        data_lane(),
        ".nodeset v(dout_even)=0 v(dout_odd)=0",
        "* SETTLED DETECTOR",
        f".ic v(xclock.vbh)={vbh:.6f} v(vctrl)={vctrl:.6f}",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(ctle_p) v(ctle_n) v(ck0) v(ck180) v(vctrl) v(xclock.vbh)",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "write short.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = ngspice.signoff_environment("short")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = ngspice.cpu_s()

    # SETTLED DETECTOR
    # The deck's clock starts where the detector's own does, so the hold starts lower by its
    # drift over that clock's arrival.
    settled = corner_model.settle(env, CABLE_DB, folder / "settle")
    vctrl_settled = settled["vctrl"]
    vbh = settled["vbh"] - settled["hold_drift_v_per_s"] * hierarchy.arrival(CABLE_DB)
    settle_cpu = ngspice.cpu_s() - started

    # PRBS RUN
    delay = channel.delay_s(CABLE_DB)
    n_bits = measure.bits_to_simulate(delay, UI, FRONT_END_BITS, guard_bits=GUARD_BITS)
    bits = np.array(prbs.prbs7(n_bits))
    start = hierarchy.CLOCK_START
    stop = start + n_bits * UI
    slicer_phase = start + delay + SLICER_PHASE
    deck = prbs_deck(env, bits, start, stop, slicer_phase, vbh, vctrl_settled)
    ngspice.run(deck, folder / "prbs", "short")
    raw = ngspice.read_raw(folder / "prbs" / "short.raw")
    t = raw["time"]

    # EYE OVER PHASE
    # Every phase of the scan samples the same bits, the last being the last whose latest
    # instant still lies in the record.
    phases = delay + np.arange(0.0, SCAN_SPAN + SCAN_STEP / 2, SCAN_STEP)
    last = int(np.floor((stop - start - phases[-1]) / UI))
    indexes = np.arange(GUARD_BITS - 1, last + 1)
    if len(indexes) - 1 < MIN_BITS:
        raise ValueError(f"only {len(indexes) - 1} bits compared, {MIN_BITS} needed")
    differential = raw["v(ctle_p)"] - raw["v(ctle_n)"]
    launches = start + indexes * UI
    phase, eye, h1, _ = scan_phase(t, differential, launches, bits[indexes], phases)

    # EYE WIDTH WITH THAT H1
    # As in the lane, the recorded output is sampled again at shifted instants with h1 held,
    # so the kickback stays where the real clocks put it.
    heights = [measure.eye_height(sample(t, differential, launches + shift), bits[indexes], h1) for shift in phases]
    width = budget.eye_width(phases, heights, phase, WIDTH_LEVEL)[0]

    # SLICERS' OWN PHASE
    instants = np.sort(np.concatenate([measure.crossings(t, raw["v(ck0)"], vdd / 2),
                                       measure.crossings(t, raw["v(ck180)"], vdd / 2)]))
    instants = instants[(instants >= launches[0] + phase - UI / 2) & (instants <= launches[-1] + phase + UI / 2)]
    if len(instants) < MIN_BITS:
        raise ngspice.SimulationError(f"short: {len(instants)} slicer clock edges while bits were compared")
    index = np.rint((instants - start - phase) / UI)
    slicer_sampled = float(np.median(instants - start - index * UI))

    # DETECTOR HOLD WHILE BITS ARE COMPARED
    window = (t >= launches[0] + phase) & (t <= launches[-1] + phase)
    deviation = float(np.max(np.abs(raw["v(vctrl)"][window] - vctrl_settled)) / abs(vctrl_settled))
    cpu = ngspice.cpu_s() - started

    figure("eye_mv", eye * 1e3)
    figure("h1_mv", h1 * 1e3)
    figure("eye_width_60_ps", width * 1e12)
    figure("phase_ps", phase * 1e12, digits=6)
    figure("slicer_phase_ps", slicer_sampled * 1e12, digits=6)
    figure("cable_delay_ps", delay * 1e12, digits=6)
    figure("bits", len(indexes) - 1)
    figure("vctrl_v", vctrl_settled)
    figure("vctrl_dev_pct", deviation * 100)
    figure("cpu_settle_s", settle_cpu)
    figure("cpu_s", cpu)
    if deviation > VCTRL_WINDOW:
        raise SystemExit(f"short: Vctrl left {VCTRL_WINDOW:.0%} of its settled level while bits were compared")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"short: {error}")
