import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import hierarchy as wiring  # noqa: E402
from benches import ngspice, shared, sources  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import budget, channel, link, measure, pda, prbs  # noqa: E402

UI = 1 / 1.65e9
LONG_CABLE_DB = 16.0
STRETCH_CABLE_DB = 18.0
SHORT_CABLE_DB = 4.0
PRBS7 = prbs.prbs7(127)

# STATED BUDGET
JITTER_RMS = 2e-12  # sampling clocks and their buffers, random, assumed
OFFSET = 10e-3  # trimmed offset at the offset_trimmed limit
EYE_TARGET = 80e-3  # long-cable design target at ss, so both eye rows hold together
MARGIN_TARGET = 30e-3  # margin at 1e-12 on the long cable
WIDTH_LEVEL = 60e-3

# BLANKING
# The control tokens for C1 = 1 carry 4 or 6 ones in 10, for a whole blanking period on the
# first data channel, so the dcoc loop settles on their mean.
TOKEN_ONES = (4, 6)
TOKEN_BITS = 10
BLANKING_CABLES = (LONG_CABLE_DB, SHORT_CABLE_DB)

# FRONT END AC AND NOISE
AC_START = 100e3
AC_STOP = 40e9
AC_POINTS = 100  # per decade
NOISE_STOP = 5e9
NOISE_POINTS = 50  # per decade
# ngspice's grid runs up from the start, so the start is chosen to put a point on 5 GHz.
NOISE_START = NOISE_STOP / 10 ** (185 / NOISE_POINTS)
NOISE_AGREEMENT = 0.02  # our integral against ngspice's own total
# With one slicer of each phase evaluating and the other in reset, the load is that of a
# sampling instant. The evaluating slicers get thresholds of 19 codes so that they sit
# decided, because a latch balanced at its trip point makes a poor operating point.
LOAD_CODES = {"ep": 19, "en": -19, "op": 19, "on": -19}

# SLICER
SLICER_BUDGET = 350e-12  # slicer and SR latch from the sampling edge
# Overdrives in steps of about 1.25 below 5 mV and of 2 above it, for a slicer that needs
# more than 5 mV within the budget. Each is held for one ck0 period and then reversed,
# which also brings out any memory of the last decision.
OVERDRIVES = (160e-3, 80e-3, 40e-3, 20e-3, 10e-3, 5e-3, 4e-3, 3.2e-3, 2.5e-3, 2e-3)
TIMING_OVERDRIVE = 5e-3
SLICER_SOURCE = 400  # ohm, about the CTLE's RD
SLICER_PERIODS = 3
SLICER_FIRST = 0.6e-9  # first rising edge of ck0

# CLOCK BUFFERS
CLOCK_PERIODS = 3
RESET_BITS = 4


def hierarchy():
    return f".include {ROOT / 'blocks' / 'rx_data_lane.sp'}"


def code_bits(code):
    """Two's complement bits of an 8-bit code, MSB first."""
    if not -128 <= code <= 127:
        raise ValueError(f"code {code} outside -128..127")
    return [(code >> bit) & 1 for bit in range(7, -1, -1)]


def code_nodes(codes):
    level = {0: "vss", 1: "vdd"}
    return " ".join(level[bit] for name in ("ep", "en", "op", "on") for bit in code_bits(codes[name]))


def data_lane(codes):
    """The data lane with static controls, pins rxp and rxn, ck0_in and ck180_in as clocks."""
    words = " ".join(f"word{i}" for i in range(15, -1, -1))
    return (f"xdata rxp rxn vctrl vss ck0_in ck180_in rst vss vss vss vss\n+ {code_nodes(codes)}\n"
            f"+ {words} word_clk\n+ ibias_ctle1 ibias_ctle2 dac_vcm ibias_dcoc\n"
            "+ iref_dac0 iref_dac1 iref_dac2 iref_dac3 vdd vss rx_data_lane\n"
            "xbias ibias_ctle1 ibias_ctle2 vss vss vss vss ibias_dac ibias_dcoc vdd vss bias\n"
            "xiref iref_dac0 iref_dac1 iref_dac2 iref_dac3 dac_vcm ibias_dac vdd vss iref\n")


def balanced_pins(ac=False):
    """The bench source at rest, 10 mA from each pin through its 50 ohm. With ac, a
    differential 1 V between zero-volt sources in series with the pins, whose currents give
    the receiver's input impedance."""
    lines = [
        "rsrc_p bench src_p 50",
        "rsrc_n bench src_n 50",
        "isrc_p src_p 0 10m",
        "isrc_n src_n 0 10m",
        f"vin_p rxp src_p dc 0{' ac 0.5' if ac else ''}",
        f"vin_n rxn src_n dc 0{' ac -0.5' if ac else ''}",
    ]
    return "\n".join(lines) + "\n"


# DETECTOR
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

# The hold capacitor node as the lane deck names it, for its initial condition.
LANE_HOLD_NODE = "xdut.xclock.vbh"


def timing(cable_db):
    """Preset release, PRESET_AFTER_ARRIVAL past the clock's arrival, and the latest stop."""
    release = wiring.arrival(cable_db) + PRESET_AFTER_ARRIVAL
    return release, release + SETTLE_MAX_RUN


def tone_peaking(raw, t_start, t_stop):
    """CTLE peaking over the window, less the small tilt that the pins themselves show."""
    t = raw["time"]
    out = raw["v(ctle_p)"] - raw["v(ctle_n)"]
    pins = raw["v(rxp)"] - raw["v(rxn)"]
    return (measure.peaking_db(t, out, wiring.F_HI, wiring.F_LO, t_start, t_stop)
            - measure.peaking_db(t, pins, wiring.F_HI, wiring.F_LO, t_start, t_stop))


def settle_deck(env, cable_db, amplitude=wiring.SOURCE_AMPLITUDE, cable_form="fit"):
    """The settling deck for a pipe session, with its release and latest stop."""
    release, stop = timing(cable_db)
    preset = f"vpreset preset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 1e-9:.6e} 0)"
    lines = [
        f"* Hutqal detector settling, {cable_db:g} dB cable, {amplitude * 1e3:g} mA clock source",
        wiring.clock_lane(env, cable_db, amplitude, stop, preset, cable_form=cable_form),
        # KLU gives the same record to ten digits in about 8 % less time.
        ".options klu",
        ".end",
    ]
    return "\n".join(lines) + "\n", release, stop


def peaking_deck(env, cable_db, vbh, vctrl, amplitude=wiring.SOURCE_AMPLITUDE, cable_form="fit"):
    """Clock lane from the settled hold, with both CTLE stages on the tones.

    The window closes PEAKING_PERIODS low-tone periods after it opens, and the run goes on for
    a nanosecond so that the window lies inside the record.
    """
    start = wiring.arrival(cable_db) + PEAKING_WAIT
    stop = start + PEAKING_PERIODS / wiring.F_LO
    end = stop + 1e-9
    lines = [
        f"* Hutqal CTLE peaking from the settled hold, {cable_db:g} dB cable, {amplitude * 1e3:g} mA clock source",
        wiring.clock_lane(env, cable_db, amplitude, end, "vpreset preset 0 0", ctle_bias="ibias_ctle1 ibias_ctle2",
                          cable_form=cable_form, dcoc_bias="ibias_dcoc"),
        wiring.ctle_lines(),
        f".ic v(xclock.vbh)={vbh:.6f} v(vctrl)={vctrl:.6f}",
        ".options klu",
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


def drift_deck(env, vbh):
    """The clock lane with its pins balanced and the hold starting from vbh."""
    return "\n".join([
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


def hold_drift(env, folder, vbh):
    """Slope of the hold while the clock pins sit balanced, starting from vbh.

    Before the clock has crossed the cable the diodes are off and only the bleed
    moves the hold, so a deck that starts from the settled level must
    start lower by this slope times the clock's arrival time.
    """
    ngspice.run(drift_deck(env, vbh), folder, "drift")
    return drift_slope(folder)


def drift_slope(folder):
    """The hold's slope in the drift record of folder, after its first 50 ns."""
    raw = ngspice.read_raw(pathlib.Path(folder) / "drift.raw")
    t, v = raw["time"], raw["v(xclock.vbh)"]
    fit = t >= 50e-9
    return float(np.polyfit(t[fit], v[fit], 1)[0])


def settled_record(env, cable_db, folder, amplitude=wiring.SOURCE_AMPLITUDE, cable_form="fit"):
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


def settle(env, cable_db, folder, amplitude=wiring.SOURCE_AMPLITUDE, cable_form="fit"):
    """Settled Vctrl and hold level at this corner, with the hold's drift before the clock arrives.

    Where another run of the same sign-off run has settled the same decks, its files are copied
    into folder instead.
    """
    folder = pathlib.Path(folder)
    text, release, _ = settle_deck(env, cable_db, amplitude, cable_form)
    with shared.shared_files(env, [text, drift_deck(env, 0.0)], settle_recipe(), folder, SETTLE_FILES) as copied:
        if not copied:
            raw, _ = settled_record(env, cable_db, folder, amplitude, cable_form)
            hold_drift(env, folder, final_value(raw["time"], raw["v(xclock.vbh)"]))
    raw = ngspice.read_raw(folder / "settle.raw")
    t = raw["time"]
    vbh = final_value(t, raw["v(xclock.vbh)"])
    return {
        "vctrl": final_value(t, raw["v(vctrl)"]),
        "state": {LANE_HOLD_NODE: vbh},
        "hold_drift_v_per_s": drift_slope(folder),
        "vbh": vbh,
        "vref": final_value(t, raw["v(xclock.vref)"]),
        "release": release,
        "record": raw,
    }


def peaking(env, cable_db, folder, settled, amplitude=wiring.SOURCE_AMPLITUDE, cable_form="fit"):
    """Peaking, and Vctrl's largest relative excursion in the window, in a short run from the settled hold."""
    vbh = settled["vbh"] - settled["hold_drift_v_per_s"] * wiring.arrival(cable_db)
    text, start, stop = peaking_deck(env, cable_db, vbh, settled["vctrl"], amplitude, cable_form)
    ngspice.run(text, folder, "peaking")
    raw = ngspice.read_raw(pathlib.Path(folder) / "peaking.raw")
    t = raw["time"]
    inside = t >= start
    deviation = float(np.max(np.abs(raw["v(vctrl)"][inside] - settled["vctrl"])) / settled["vctrl"])
    return tone_peaking(raw, start, stop), deviation


def settle_detector(env, cable_db, folder):
    """Settled Vctrl, the hold's starting state for a lane deck on this cable, and the hold's
    drift in V/s while the pins sit balanced.

    Until the clock has crossed the cable the pins sit balanced and only the bleed moves the
    hold, so the hold starts lower by that drift and meets the clock at its settled level.
    """
    result = settle(env, cable_db, folder)
    arrival = UI + channel.delay_s(cable_db)
    state = {node: level - result["hold_drift_v_per_s"] * arrival for node, level in result["state"].items()}
    return result["vctrl"], state, result["hold_drift_v_per_s"]


# SHARED RECORDS
SETTLE_FILES = ("settle.sp", "settle.log", "settle.raw", "drift.sp", "drift.log", "drift.raw")


def settle_recipe():
    """What settle does with its decks besides the decks themselves."""
    return (f"settle step {STEP:.3e} max {SETTLE_MAX_STEP:.3e} run {SETTLE_MIN_RUN:.3e} check {SETTLE_CHECK:.3e} "
            f"band {SETTLE_BAND:g} window {FINAL_WINDOW:.3e}")


# FRONT END AND CLOCK BUFFERS
FRONT_END_FILES = ("front_end.sp", "front_end.log", "noise.txt", "clocks.raw")


def front_end(env, folder, vctrls, noise_cable):
    """The whole data lane with the pins balanced: .ac from the pins to the CTLE output at each
    cable's Vctrl, .noise at the CTLE output at one of them, then a short transient of the
    clocks through clk_buf at that cable's Vctrl.

    ck0 starts high and ck180 low, so the operating point of .ac and .noise has one slicer of
    each phase evaluating and the other in reset, as at a sampling instant. Returns
    ({cable: (freqs, ctle, z_leg)}, (noise freqs, density, ngspice's total), clock delays).

    The noise cable's deck is the one that the lane bench runs, so it is shared, and the .ac of
    the other cables runs in a deck of its own.
    """
    folder = pathlib.Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    if noise_cable not in vctrls:
        raise ValueError(f"no Vctrl for the {noise_cable:g} dB cable")
    text = front_end_deck(env, {noise_cable: vctrls[noise_cable]}, noise_cable)
    files = (*FRONT_END_FILES, f"ac_{noise_cable:g}db.txt")
    with shared.shared_files(env, [text], "front end", folder, files) as copied:
        if not copied:
            ngspice.run(text, folder, "front_end")
    log = (folder / "front_end.log").read_text()
    others = {cable: vctrl for cable, vctrl in vctrls.items() if cable != noise_cable}
    if others:
        log += ngspice.run(front_end_deck(env, others), folder, "front_end_ac")
    return front_end_results(folder, list(vctrls), log, vdd)


def front_end_deck(env, vctrls, noise_cable=None):
    """The deck of front_end for the cables of vctrls, with .noise and the clocks' transient
    at the Vctrl of noise_cable, if given."""
    vdd = float(env["SIGNOFF_VDD"])
    cables = list(vctrls)
    control = ["set num_threads=1", "set wr_vecnames", "set wr_singlescale", "set filetype=binary"]
    for cable in cables:
        control += [
            f"alter vvctrl dc = {vctrls[cable]:.6f}",
            f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            "let vpin = v(rxp) - v(rxn)",
            "let ctle = (v(xdata.ctle_p) - v(xdata.ctle_n)) / vpin",
            "let zleg = vpin / (i(vin_n) - i(vin_p))",
            "let ctle_re = real(ctle)",
            "let ctle_im = imag(ctle)",
            "let z_re = real(zleg)",
            "let z_im = imag(zleg)",
            f"wrdata ac_{cable:g}db.txt ctle_re ctle_im z_re z_im",
        ]
        if cable == noise_cable:
            control += [
                f"noise v(xdata.ctle_p, xdata.ctle_n) vin_p dec {NOISE_POINTS} {NOISE_START:.9e} {NOISE_STOP * 1.0001:.9e}",
                "setplot noise1",
                "wrdata noise.txt onoise_spectrum",
                "setplot noise2",
                "print onoise_total",
            ]
    if noise_cable is not None:
        control += [
            f"alter vvctrl dc = {vctrls[noise_cable]:.6f}",
            "save v(ck0_in) v(ck180_in) v(xdata.ck0) v(xdata.ck180)",
            f"tran 5p {2 * UI * CLOCK_PERIODS:.6e} 0 10p",
            "write clocks.raw",
        ]

    # ck0 falls mid-edge at UI/2 and rises again at 3 UI/2, so its first rising edge comes
    # after the divider's reset and the operating point sees it high.
    half = UI / 2 - sources.SAMPLING_EDGE / 2
    width = UI - sources.SAMPLING_EDGE
    edge = sources.SAMPLING_EDGE
    reset_off = RESET_BITS * UI
    lines = [
        "* Hutqal front end, pins to CTLE output, and clock buffers",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        hierarchy(),
        "vvdd vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "vvss vss 0 0",
        f"vvctrl vctrl 0 {vctrls[cables[0]]:.6f}",
        balanced_pins(ac=True),
        f"vck0 ck0_src 0 pulse({{vdd}} 0 {half:.6e} {edge:g} {edge:g} {width:.6e} {2 * UI:.6e})",
        f"vck180 ck180_src 0 pulse(0 {{vdd}} {half:.6e} {edge:g} {edge:g} {width:.6e} {2 * UI:.6e})",
        f"rck0 ck0_src ck0_in {sources.PIN_RESISTANCE:g}",
        f"rck180 ck180_src ck180_in {sources.PIN_RESISTANCE:g}",
        f"vrst rst 0 pwl(0 {vdd} {reset_off:.6e} {vdd} {reset_off + 100e-12:.6e} 0)",
        data_lane(LOAD_CODES),
        ".nodeset v(xdata.dout_even)=0 v(xdata.dout_odd)=0",
        # KLU breaks .noise. The slicers' latches defeat the first Newton attempt and the
        # dynamic gmin ramp (about 10 s each), so the operating point goes to plain gmin steps.
        # Those and the source steps fail as well, and every analysis ends in ngspice's transient
        # op, which stops while the reset slicers' floating tails still move. With these options
        # each operating point comes out the same to the last bit whatever ran before it, but
        # other options or nodesets on the latches move the results (at tt the CTLE's peak by up
        # to 0.35 dB and the noise by 0.5 %).
        ".options sparse noopiter gminsteps=10",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed(text, names, deck):
    """Values that an ngspice log prints as 'name = value', each exactly once."""
    values = []
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ngspice.SimulationError(f"{deck}: {name} was printed {len(found)} times, once expected")
        try:
            value = float(found[0])
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"{deck}: {name} = {found[0]} is not a number")
        values.append(value)
    return values


def clock_delays(raw, vdd, minimum=CLOCK_PERIODS - 1):
    """Median delay from each clock pin (ck0_in, ck180_in) to its buffered clock in the lane,
    rising edges at vdd/2, leaving out the first edge."""
    delays = []
    for phase in ("ck0", "ck180"):
        edges_in = measure.crossings(raw["time"], raw[f"v({phase}_in)"], vdd / 2)
        edges_out = measure.crossings(raw["time"], raw[f"v(xdata.{phase})"], vdd / 2)
        pairs = [edges_out[edges_out > edge][0] - edge for edge in edges_in[1:] if np.any(edges_out > edge)]
        if len(pairs) < minimum:
            raise ngspice.SimulationError(f"front_end: {phase} gave {len(pairs)} rising edges through clk_buf")
        delays.append(float(np.median(pairs)))
    return tuple(delays)


def front_end_results(folder, cables, text, vdd):
    """Responses, noise and clock delays from the files and the log of a front-end run."""
    folder = pathlib.Path(folder)
    if re.search(r"using klu", text, re.I):
        raise ngspice.SimulationError("front_end: ngspice used KLU, which breaks .noise")
    responses = {}
    for cable in cables:
        data = measure.read_wrdata(folder / f"ac_{cable:g}db.txt", ["ctle_re", "ctle_im", "z_re", "z_im"])
        responses[cable] = (data["frequency"], data["ctle_re"] + 1j * data["ctle_im"], data["z_re"] + 1j * data["z_im"])
    noise = measure.read_wrdata(folder / "noise.txt", ["onoise_spectrum"])
    total = printed(text, ["onoise_total"], "front_end")[0]
    delays = clock_delays(ngspice.read_raw(folder / "clocks.raw"), vdd)
    return responses, (noise["frequency"], noise["onoise_spectrum"], total), delays


# SLICER, THRESHOLD DAC AND TERMINATION
STEP_PRINTS = ["v(thp_high)-v(thn_high)", "v(thp_low)-v(thn_low)", "0.5/i(vpin)"]


def step_deck(env):
    """Two thr_dac at codes +64 and -64 on their own iref and bias, and the termination with
    0.5 V across one leg, for an operating point alone."""
    high, low = (" ".join("vdd" if bit else "vss" for bit in code_bits(code)) for code in (64, -64))
    lines = [
        "* Hutqal threshold DAC step and termination",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "xbias_step vss vss vss vss vss vss ibias_step vss vdd vss bias",
        "xiref_step iref_high iref_low vss vss vcm_step ibias_step vdd vss iref",
        f"xhigh {high} vss thp_high thn_high iref_high vcm_step vdd vss thr_dac",
        f"xlow {low} vss thp_low thn_low iref_low vcm_step vdd vss thr_dac",
        "xterm pin_p pin_n vdd term",
        "vpin pin_p 0 {vdd-0.5}",
        "vpin_n pin_n 0 {vdd}",
        ".control",
        "set num_threads=1",
        "op",
        *(f"print {name}" for name in STEP_PRINTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dac_and_term(env, folder):
    """The threshold DAC's step and the termination's resistance."""
    text = ngspice.run(step_deck(env), folder, "dac_step")
    return step_results(text)


def step_results(text):
    """DAC step and termination from the log of a step-deck run."""
    high, low, term = printed(text, STEP_PRINTS, "dac_step")
    return (high - low) / 128, term


def slicer_deck(env, overdrives):
    """One dfe_slice per phase with four thr_dac at code 0 and clocks through clk_buf.

    The slicers' input alternates between +overdrive and -overdrive from one ck0 period to
    the next, changing while ck0 is low, through the CTLE's output resistance and the wire.
    Returns the deck and the decision expected at each rising edge of ck0.
    """
    edge = SLICER_FIRST
    stop = edge + 2 * UI * SLICER_PERIODS
    zero = " ".join(["vss"] * 8)

    swing = sources.SAMPLING_EDGE
    timing = f"{edge + 1.5 * UI:.6e} {swing:.6e} {swing:.6e} {2 * UI - swing:.6e} {4 * UI:.6e}"
    lines = [
        "* Hutqal slicer",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "* SLICER THRESHOLDS",
        "xbias vss vss vss vss vss vss ibias_dac vss vdd vss bias",
        "xiref iref_dac0 iref_dac1 iref_dac2 iref_dac3 dac_vcm ibias_dac vdd vss iref",
        *(f"xdac_{name} {zero} vss thp_{name} thn_{name} iref_dac{index} dac_vcm vdd vss thr_dac"
          for index, name in enumerate(("ea", "eb", "oa", "ob"))),
        "* CLOCKS",
        sources.sampling_clocks(edge, UI),
        "xclk ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss clk_buf",
        "* INPUT",
        "vcm cm 0 {vdd-0.45}",
        f"vodp src_p cm pulse({-overdrives[0] / 2:g} {overdrives[0] / 2:g} {timing})",
        f"vodn src_n cm pulse({overdrives[0] / 2:g} {-overdrives[0] / 2:g} {timing})",
        f"rsp src_p inp {SLICER_SOURCE}",
        f"rsn src_n inn {SLICER_SOURCE}",
        "cwp inp 0 20f",
        "cwn inn 0 20f",
        "* SLICERS, SLICER A OF EACH PHASE FORCED ONTO DOUT",
        "xeven inp inn thp_ea thn_ea thp_eb thn_eb ck0 ck0b dout_odd dout_even vdd vdd vdd vss dfe_slice",
        "xodd inp inn thp_oa thn_oa thp_ob thn_ob ck180 ck180b dout_even dout_odd vdd vdd vdd vss dfe_slice",
        "cde dout_even 0 5f",
        "cdo dout_odd 0 5f",
        ".nodeset v(dout_even)=0 v(dout_odd)=0",
        # Plain Newton fails on the latches, and the dynamic gmin ramp that follows starts from
        # zero anyway, so the records are the same to the last bit without it.
        ".options noopiter",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(ck0) v(xeven.one_a) v(xeven.zero_a)",
    ]
    for index, overdrive in enumerate(overdrives):
        lines += [
            f"alter @vodp[pulse] = [ {-overdrive / 2:g} {overdrive / 2:g} {timing} ]",
            f"alter @vodn[pulse] = [ {overdrive / 2:g} {-overdrive / 2:g} {timing} ]",
            f"tran 2p {stop:.6e} 0 5p",
            f"write slicer_{index}.raw",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    expected = ([0] + [1, 0] * SLICER_PERIODS)[:SLICER_PERIODS]
    return "\n".join(lines) + "\n", expected


def slicer_delays(env, folder):
    """Slowest clock-to-decision delay of slicer a at each overdrive, from clk_buf's output."""
    folder = pathlib.Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    text, expected = slicer_deck(env, OVERDRIVES)
    ngspice.run(text, folder, "slicer")
    return slicer_results(folder, expected, vdd)


def slicer_and_dac(env, folder):
    """Slicer delays as slicer_delays gives them, the threshold DAC's step and the termination's
    resistance."""
    lsb, term = dac_and_term(env, folder)
    return slicer_delays(env, folder), lsb, term


def slicer_results(folder, expected, vdd):
    """Slicer delays from the records of a slicer run, by overdrive."""
    folder = pathlib.Path(folder)
    delays = []
    for index in range(len(OVERDRIVES)):
        raw = ngspice.read_raw(folder / f"slicer_{index}.raw")
        each = budget.decision_delays(raw["time"], raw["v(ck0)"], raw["v(xeven.one_a)"], raw["v(xeven.zero_a)"],
                                      expected, vdd / 2)
        # The first evaluation follows the start-up, so it is left out.
        delays.append(float(np.max(each[1:])))
    return dict(zip(OVERDRIVES, delays))


# FRONT END ON PRBS7
# The CTLE's high-pass pairs compress on the long cable's full swing, which its small-signal
# .ac cannot show, so the long cable's pulse is fitted to a transient of the front end on
# PRBS7 at full swing. The fit spans the pulse's record, and three PRBS7 periods are fitted.
SEQUENCE_PERIODS = 3
FIT_STEP = 5e-12
FIT_CURSORS = link.RECORD_BEFORE + link.RECORD_AFTER + 1
SEQUENCE_FILES = ("sequence.sp", "sequence.log", "sequence.raw")


def sequence_deck(env, cable_db, vctrl, bits, start, stop):
    """Both CTLE stages and the dcoc loop behind the data cable on a bit sequence, with Vctrl at
    its settled level and the slicers as the detector bench's gate load, which is all that
    they show while they hold still."""
    lines = [
        f"* Hutqal front end on PRBS7, {cable_db:g} dB cable",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        channel.spice_subckt(cable_db, name="cable_data"),
        sources.supplies(),
        f"vvctrl vctrl 0 {vctrl:.6f}",
        sources.data_source("data", "tx_dp", "tx_dn", bits, UI, start, "bench"),
        "xcable_data tx_dp tx_dn rxp rxn cable_data",
        sources.pad("pad_rxp", "rxp"),
        sources.pad("pad_rxn", "rxn"),
        wiring.loaded_front_end(),
        ".options klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(ctle_p) v(ctle_n)",
        f"tran 10p {stop:.6e} 0 20p",
        "write sequence.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def large_signal_pulse(env, folder, cable_db, vctrl, small_signal):
    """The pulse fitted to the front end's response to PRBS7 at full swing, over the same record
    as small_signal, the (t, v) pulse from the .ac response. Returns (t, v, rms left by the fit)."""
    folder = pathlib.Path(folder)
    t_small, v_small = small_signal
    first_cursor = int(np.floor(t_small[np.argmax(v_small)] / UI)) - link.RECORD_BEFORE
    bits = prbs.prbs7(first_cursor + FIT_CURSORS - 1 + SEQUENCE_PERIODS * 127)
    start = UI
    stop = start + (len(bits) + 1) * UI
    text = sequence_deck(env, cable_db, vctrl, bits, start, stop)
    with shared.shared_files(env, [text], "sequence", folder, SEQUENCE_FILES) as copied:
        if not copied:
            ngspice.run(text, folder, "sequence")
    raw = ngspice.read_raw(folder / "sequence.raw")
    return link.fitted_pulse(raw["time"], raw["v(ctle_p)"] - raw["v(ctle_n)"], bits, start, UI,
                             first_cursor, FIT_CURSORS, FIT_STEP)


# THE MODEL AT THIS CORNER
def measure_corner(env, folder, cables=(LONG_CABLE_DB, STRETCH_CABLE_DB), long_cable=LONG_CABLE_DB,
                   slicer_timing=True, fitted=()):
    """Measure the blocks at this corner and run the model on the long cable (long_cable dB).

    Returns a dict with the CTLE-output pulse on the long cable (t from the launch of the
    bit, v for a full symbol), the chosen phase t0 on that time base, h1 and its DAC code,
    the DAC step, the CTLE noise, the clock delays, the settled Vctrl of every cable and
    the hold state and drift (V/s) on the long cable, the slicer figures, the eyes and the margin budget.
    Without slicer_timing the slicer's transients are not run, so the result holds no slicer
    delays, sensitivity or margin. The long cable's pulse is fitted at full swing, and so is
    that of every cable in fitted.
    """
    folder = pathlib.Path(folder)
    if long_cable not in cables:
        raise ValueError("the long cable must be among the cables")
    if any(cable not in cables for cable in fitted):
        raise ValueError("every fitted cable must be among the cables")
    result = {"cables": tuple(cables), "long_cable": long_cable, "vctrl": {}, "eye_pda": {}, "cpu_s": {}}

    # DETECTOR ON EACH CABLE
    for cable in cables:
        start = ngspice.cpu_s()
        vctrl, state, drift = settle_detector(env, cable, folder / f"settle_{cable:g}db")
        result["vctrl"][cable] = vctrl
        if cable == long_cable:
            result["state"] = state
            result["hold_drift"] = drift
        result["cpu_s"][f"settle_{cable:g}db"] = ngspice.cpu_s() - start

    # BLOCKS
    start = ngspice.cpu_s()
    responses, (noise_f, noise_density, noise_total), delays = front_end(env, folder / "front_end", result["vctrl"],
                                                                         long_cable)
    result["clock_delay"], result["clock_delay_180"] = delays
    result["noise_rms"] = budget.integrated_noise(noise_f, noise_density, NOISE_STOP)
    if abs(result["noise_rms"] / noise_total - 1) > NOISE_AGREEMENT:
        raise ngspice.SimulationError(f"front_end: integrated noise {result['noise_rms']:.4g} V against "
                                      f"ngspice's {noise_total:.4g} V")
    result["cpu_s"]["front_end"] = ngspice.cpu_s() - start
    start = ngspice.cpu_s()
    result["dac_lsb"], result["term_ohm"] = dac_and_term(env, folder / "slicer")
    if slicer_timing:
        delays = slicer_delays(env, folder / "slicer")
        result["slicer_delays"] = delays
        result["sensitivity"] = budget.sensitivity(list(delays), list(delays.values()), SLICER_BUDGET)
    result["cpu_s"]["slicer"] = ngspice.cpu_s() - start
    result["responses"] = responses

    # PULSES AT FULL SWING
    result["fitted"], result["fit_residuals"] = {}, {}
    for cable in [long_cable] + [cable for cable in fitted if cable != long_cable]:
        start = ngspice.cpu_s()
        name = "sequence" if cable == long_cable else f"sequence_{cable:g}db"
        freqs, ctle, z_leg = responses[cable]
        small = link.pulse_response(freqs, ctle, z_leg, cable, ui=UI)
        t, v, residual = large_signal_pulse(env, folder / name, cable, result["vctrl"][cable], small)
        result["fitted"][cable] = (t, v)
        result["fit_residuals"][cable] = residual
        if cable == long_cable:
            result["large_signal"] = (t, v)
            result["fit_residual"] = residual
            result["small_signal_peak"] = float(np.max(small[1]))
        result["cpu_s"][name] = ngspice.cpu_s() - start
    return run_model(result)


def run_model(result):
    """The model on the blocks that measure_corner found: pulses, phase, eyes and, given the
    slicer's sensitivity, the margin."""
    cables, responses, long_cable = result["cables"], result["responses"], result["long_cable"]

    # PULSES
    fitted = dict(result.get("fitted", {}))
    if "large_signal" in result:
        fitted[long_cable] = result["large_signal"]
    pulses = {}
    for cable in cables:
        freqs, ctle, z_leg = responses[cable]
        if cable in fitted:
            pulses[cable] = fitted[cable]
        else:
            pulses[cable] = link.pulse_response(freqs, ctle, z_leg, cable, ui=UI)
        t, v = pulses[cable]
        result["eye_pda"][cable] = pda.choose_phase(t, v, UI)[2]
    result["t"], result["pulse"] = pulses[long_cable]
    result["z_leg_dc"] = responses[long_cable][2][0].real
    freqs, ctle, _ = responses[long_cable]
    result["ctle_dc_db"] = 20 * np.log10(abs(ctle[0]))
    result["ctle_peak_db"] = 20 * np.log10(np.max(np.abs(ctle)))

    # PHASE, H1, EYE AND MARGIN ON THE LONG CABLE
    t, v = result["t"], result["pulse"]
    result.update(cable_model(t, v, result["noise_rms"], result["dac_lsb"], result.get("sensitivity")))
    t0, h1 = result["t0"], result["h1"]
    result["pulse_peak_t"] = float(t[np.argmax(v)])

    # EYE WIDTH AND CENTRE AT THE TRAINED H1
    phases, heights = budget.eye_over_phase(t, v, UI, PRBS7, h1, t0)
    result["eye_width_60"] = budget.eye_width(phases, heights, t0, WIDTH_LEVEL)[0]
    # A closed eye has no centre, so the offset is left as None.
    opening, left, right = budget.eye_width(phases, heights, t0, 0.0)
    result["eye_centre"] = (left + right) / 2 if opening > 0 else None
    result["phase_offset"] = t0 - result["eye_centre"] if opening > 0 else None

    # DC CONTENT OF A BLANKING PERIOD
    # When balanced data resume, the data sit off the threshold by what the loop had cancelled,
    # so the margin and the eye about the threshold lose twice the shift, as for an offset.
    # The short cable's margin takes the CTLE noise at the long cable's Vctrl, where the boost
    # is higher.
    if "sensitivity" in result:
        result["blanking"] = {}
        for cable in BLANKING_CABLES:
            if cable not in cables:
                continue
            if cable == long_cable:
                found = result
            else:
                found = cable_model(*pulses[cable], result["noise_rms"], result["dac_lsb"], result["sensitivity"])
            level = link.held_symbol_level(*responses[cable], cable)
            shifts = {ones: link.blanking_shift(level, ones, TOKEN_BITS) for ones in TOKEN_ONES}
            worst = max(abs(shift) for shift in shifts.values())
            result["blanking"][cable] = {
                "level": level, "shifts": shifts, "eye": found["eye"], "margin": found["margin"],
                "eye_shifted": found["eye"] - 2 * worst, "margin_shifted": found["margin"] - 2 * worst,
                # widest departure of the ones from half of the bits that leaves the margin target
                "tolerance": max(0.0, (found["margin"] - MARGIN_TARGET) / (4 * level)),
                "h1": found["h1"], "t0": found["t0"]}
    return result


def cable_model(t, v, noise_rms, dac_lsb, sensitivity=None):
    """Phase, h1 and eye on one cable's pulse and, given the slicer's sensitivity, the margin
    at 1e-12 with the h1 that the DAC applies.

    The bathtub takes the sensitivity off every phase alike, so without it the phase and h1
    are found at zero sensitivity and come out the same.
    """
    t0, h1, _ = budget.choose_phase(t, v, UI, PRBS7, noise_rms, JITTER_RMS, OFFSET, sensitivity or 0.0)
    found = {"t0": t0, "h1": h1, "h1_code": pda.h1_code(h1, dac_lsb), "eye": pda.pattern_eye(t, v, UI, t0, PRBS7, h1)[1]}
    if sensitivity is not None:
        h1_dac = found["h1_code"] * dac_lsb
        found["margin"], found["eye_dac"], found["costs"] = budget.margin(
            t, v, UI, t0, PRBS7, h1_dac, noise_rms, JITTER_RMS, OFFSET, sensitivity)
    return found


def model_eye(result, t0, h1, bits, indexes):
    """The model's eye over bits[indexes] of a sequence sent once, at phase t0 and tap h1,
    on the long-cable pulse of measure_corner's result."""
    return pda.sequence_eye(result["t"], result["pulse"], UI, t0, bits, h1, indexes)[1]


# FRONT END ALONE
def front_end_alone_deck(env, vctrl):
    """Termination, both CTLE stages and the dcoc loop with the pins balanced and the slicers as
    their gate load: .ac from the pins to the CTLE output, then .noise at it."""
    lines = [
        "* Hutqal front end alone, pins to CTLE output",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        sources.supplies(),
        f"vvctrl vctrl 0 {vctrl:.6f}",
        balanced_pins(ac=True),
        wiring.loaded_front_end(),
        # KLU breaks .noise.
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let vpin = v(rxp) - v(rxn)",
        "let ctle = (v(ctle_p) - v(ctle_n)) / vpin",
        "let zleg = vpin / (i(vin_n) - i(vin_p))",
        "let ctle_re = real(ctle)",
        "let ctle_im = imag(ctle)",
        "let z_re = real(zleg)",
        "let z_im = imag(zleg)",
        "wrdata ac_0.txt ctle_re ctle_im z_re z_im",
        f"noise v(ctle_p, ctle_n) vin_p dec {NOISE_POINTS} {NOISE_START:.9e} {NOISE_STOP * 1.0001:.9e}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_end_alone(env, folder, vctrl):
    """The front end's response (freqs, ctle, z_leg) and its integrated output noise."""
    folder = pathlib.Path(folder)
    text = ngspice.run(front_end_alone_deck(env, vctrl), folder, "front_end")
    if re.search(r"using klu", text, re.I):
        raise ngspice.SimulationError("front_end: ngspice used KLU, which breaks .noise")
    data = measure.read_wrdata(folder / "ac_0.txt", ["ctle_re", "ctle_im", "z_re", "z_im"])
    response = (data["frequency"], data["ctle_re"] + 1j * data["ctle_im"], data["z_re"] + 1j * data["z_im"])
    noise = measure.read_wrdata(folder / "noise.txt", ["onoise_spectrum"])
    noise_rms = budget.integrated_noise(noise["frequency"], noise["onoise_spectrum"], NOISE_STOP)
    total = printed(text, ["onoise_total"], "front_end")[0]
    if abs(noise_rms / total - 1) > NOISE_AGREEMENT:
        raise ngspice.SimulationError(f"front_end: integrated noise {noise_rms:.4g} V against ngspice's {total:.4g} V")
    return response, noise_rms


def front_end_eye(env, folder):
    """The model's long-cable eye from the front end alone at the settled Vctrl, without the
    slicers' and clocks' transients of the whole data lane."""
    folder = pathlib.Path(folder)
    vctrl, _, _ = settle_detector(env, LONG_CABLE_DB, folder / "settle_16db")
    (freqs, ctle, z_leg), noise_rms = front_end_alone(env, folder / "front_end", vctrl)
    lsb, _ = dac_and_term(env, folder / "slicer")
    small = link.pulse_response(freqs, ctle, z_leg, LONG_CABLE_DB, ui=UI)
    t, v, residual = large_signal_pulse(env, folder / "sequence", LONG_CABLE_DB, vctrl, small)
    found = cable_model(t, v, noise_rms, lsb)
    found.update({"vctrl": vctrl, "noise_rms": noise_rms, "fit_residual": residual})
    return found


def main_front_end_eye(env, folder):
    found = front_end_eye(env, folder)
    figure("eye_long_mv", found["eye"] * 1e3)
    figure("phase_ps", found["t0"] * 1e12, digits=6)
    figure("h1_mv", found["h1"] * 1e3)
    figure("vctrl_16db_v", found["vctrl"])
    figure("noise_rms_mv", found["noise_rms"] * 1e3)
    figure("fit_residual_mv", found["fit_residual"] * 1e3)
    figure("cpu_s", ngspice.cpu_s())


def main():
    parser = argparse.ArgumentParser(description="The model at this corner from its block simulations")
    parser.add_argument("--front-end-eye", action="store_true",
                        help="only the long cable's eye, from the front end alone at the settled Vctrl")
    args = parser.parse_args()
    env = ngspice.signoff_environment("model_eye" if args.front_end_eye else "model")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    if args.front_end_eye:
        main_front_end_eye(env, folder)
        return
    result = measure_corner(env, folder, cables=(LONG_CABLE_DB, STRETCH_CABLE_DB, SHORT_CABLE_DB),
                            fitted=(SHORT_CABLE_DB,))

    # EYES
    figure("eye_long_mv", result["eye"] * 1e3)
    figure("eye18_mv", result["eye_pda"][STRETCH_CABLE_DB] * 1e3)
    figure("eye_long_pda_mv", result["eye_pda"][LONG_CABLE_DB] * 1e3)
    figure("eye_target_mv", EYE_TARGET * 1e3)

    # MARGIN AND WHAT IT ASSUMES
    figure("margin_mv", result["margin"] * 1e3)
    figure("eye_dac_h1_mv", result["eye_dac"] * 1e3)
    figure("noise_rms_mv", result["noise_rms"] * 1e3)
    figure("noise_cost_mv", result["costs"]["noise"] * 1e3)
    figure("jitter_rms_ps", JITTER_RMS * 1e12)
    figure("jitter_cost_mv", result["costs"]["jitter"] * 1e3)
    figure("offset_mv", OFFSET * 1e3)
    figure("sensitivity_mv", result["sensitivity"] * 1e3)
    figure("ber_q", budget.Q_BER)

    # PHASE
    figure("phase_ps", result["t0"] * 1e12, digits=6)
    figure("pulse_peak_ps", result["pulse_peak_t"] * 1e12, digits=6)
    if result["phase_offset"] is None:
        print("phase_offset_ps not measured: the eye is closed at the chosen phase", flush=True)
    else:
        figure("phase_offset_ps", result["phase_offset"] * 1e12)
    figure("eye_width_60_ps", result["eye_width_60"] * 1e12)
    figure("h1_mv", result["h1"] * 1e3)
    figure("h1_code", result["h1_code"])

    # BLOCKS AT THIS CORNER
    figure("vctrl_16db_v", result["vctrl"][LONG_CABLE_DB])
    figure("vctrl_18db_v", result["vctrl"][STRETCH_CABLE_DB])
    figure("dac_lsb_mv", result["dac_lsb"] * 1e3)
    figure("term_ohm", result["term_ohm"])
    figure("z_leg_dc_ohm", result["z_leg_dc"])
    figure("ctle_dc_db", result["ctle_dc_db"])
    figure("ctle_peak_db", result["ctle_peak_db"])
    figure("pulse_peak_mv", float(np.max(result["pulse"])) * 1e3)
    figure("small_signal_peak_mv", result["small_signal_peak"] * 1e3)
    figure("fit_residual_mv", result["fit_residual"] * 1e3)
    figure("clock_delay_ps", result["clock_delay"] * 1e12)
    figure("clock_delay_180_ps", result["clock_delay_180"] * 1e12)
    figure("slicer_5mv_ps", result["slicer_delays"][TIMING_OVERDRIVE] * 1e12)

    # SHORT CABLE
    short = result["blanking"][SHORT_CABLE_DB]
    figure("vctrl_4db_v", result["vctrl"][SHORT_CABLE_DB])
    figure("eye_short_mv", short["eye"] * 1e3)
    figure("margin_short_mv", short["margin"] * 1e3)
    figure("h1_short_mv", short["h1"] * 1e3)
    figure("fit_residual_4db_mv", result["fit_residuals"][SHORT_CABLE_DB] * 1e3)

    # BLANKING
    for cable, found in result["blanking"].items():
        for ones, shift in found["shifts"].items():
            figure(f"blanking_shift_{ones}of{TOKEN_BITS}_{cable:g}db_mv", shift * 1e3)
        figure(f"held_symbol_{cable:g}db_mv", found["level"] * 1e3)
        figure(f"eye_blanking_{cable:g}db_mv", found["eye_shifted"] * 1e3)
        figure(f"margin_blanking_{cable:g}db_mv", found["margin_shifted"] * 1e3)
        figure(f"dc_tolerance_{cable:g}db_pct", found["tolerance"] * 100)
    for name, value in result["cpu_s"].items():
        figure(f"cpu_{name}_s", value)
    figure("cpu_s", ngspice.cpu_s())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"model: {error}")
