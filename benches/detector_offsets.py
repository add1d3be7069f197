import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import hierarchy, ngspice, sources  # noqa: E402
from benches import model as corner_model  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import channel  # noqa: E402

CABLES_DB = (4, 16)
OFFSET = 1e-3  # gate offset applied to one device at a time
RESISTOR_STEP = 1e-3  # relative body change applied to one resistor at a time
CM_DROP = 0.25  # 10 mA of balanced clock current in the two 50 ohm legs of each pin
VCTRL_SWEEP = np.arange(0.45, 1.251, 0.05)
TONE_RUN = 6 / hierarchy.F_LO
TONE_WINDOW = 4 / hierarchy.F_LO

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
RESISTOR = "sky130_fd_pr__res_high_po"

# MATCHED GROUPS
GROUPS = {
    "bottom_hold": {
        "hold followers": ["xnfp", "xnfn"],
        "hold diodes": ["xndp", "xndn"],
        "follower sinks": ["xnb", "xnsp", "xnsn"],
        "hold bleed": ["xnbl", "xpbd", "xpbl"],
    },
    "ref_gen": {
        "reference mirror": ["xnb", "xnt", "xno", "xns"],
        "alpha pair": ["xn1", "xn2"],
        "alpha loads": ["xp1", "xp2", "xp3"],
        "alpha resistors": ["xr1", "xr2"],
        "common-mode resistors": ["xrcp", "xrcn"],
        "reference follower": ["xnf"],
        "replica diode": ["xnr"],
        "replica bleed": ["xnbl", "xpbd", "xprs"],
    },
    "vctrl_amp": {
        "amplifier pair": ["xn1", "xn2"],
        "amplifier tails": ["xnb", "xnt1", "xnt2"],
        "amplifier degeneration": ["xrs"],
        "output mirrors": ["xp1", "xp2", "xp3", "xp4", "xn3", "xn4"],
        "output resistor": ["xrl"],
        "knee": ["xnta", "xntb", "xnk", "xnkb", "xrk", "xpt", "xpk", "xpk2"],
        "mid-scale replica": ["xnr", "xpr", "xpm", "xmv", "xrv"],
    },
    "bias": {
        "bias outputs": ["xo3", "xo4", "xo5"],
    },
    "ctle_stage": {
        "CTLE Vctrl steering": ["xnref", "xpref", "xpctl", "xplive", "xmv", "xrv", "xnd", "xnd2", "xne",
                                "xt34", "xtd"],
    },
}
INSTANCES = {"bottom_hold": "xhold", "ref_gen": "xref", "vctrl_amp": "xamp", "bias": "xbias", "ctle_stage": "xctle"}


# KIT MISMATCH

def kit_coefficients(header_text):
    """Mismatch coefficients of the kit's global model file that the corner's header includes."""
    globals_file = None
    for line in header_text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].endswith("models_global.spice"):
            globals_file = pathlib.Path(fields[1])
    if globals_file is None:
        raise ValueError("the header includes no models_global.spice")
    values = {}
    for match in re.finditer(r"(sw_mm_[A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)", globals_file.read_text()):
        values[match.group(1)] = float(match.group(2))
    needed = ["sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
              "sw_mm_vth0_sky130_fd_pr__pfet_01v8", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
              "sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{globals_file}: no {', '.join(missing)}")
    return values


def device_params(fields):
    params = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = float(value)
    return params


def threshold_sigma(model, params, coefficients):
    """Threshold sigma of one instance in V: the coefficient over sqrt(w l mult), in um.

    An instance with m = N and no mult draws once for the whole group, so m does not count.
    """
    area = params["w"] * params["l"] * params.get("mult", 1.0)
    if area <= 0:
        raise ValueError(f"{model}: zero gate area")
    return coefficients[f"sw_mm_vth0_{model}"] / math.sqrt(area)


# NETLIST WITH OFFSET SOURCES

def instrument(netlist_text, blocks):
    """Netlist with a zero gate source on every MOS device and a list of every device that can be moved.

    Each entry is (block, device, kind, fields), kind "mos" or "res".
    """
    lines_out = []
    devices = []
    block = None
    for line in netlist_text.splitlines():
        fields = line.split()
        lower = [field.lower() for field in fields]
        if lower[:1] == [".subckt"]:
            block = lower[1]
        elif lower[:1] == [".ends"]:
            block = None
        elif block in blocks and fields and lower[0].startswith("x") and len(fields) > 5:
            model = lower[5]
            if MOS.match(model):
                name, gate = lower[0], fields[2]
                fields[2] = f"{gate}__os_{name}"
                lines_out.append(" ".join(fields))
                lines_out.append(f"vos_{name} {fields[2]} {gate} dc 0")
                devices.append((block, name, "mos", lower))
                continue
            if lower[4] == RESISTOR:
                devices.append((block, lower[0], "res", lower))
        lines_out.append(line)
    return "\n".join(lines_out) + "\n", devices


def group_of(block, device):
    for group, members in GROUPS.get(block, {}).items():
        if device in members:
            return group
    return f"{block} other"


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def group_sigmas(rows):
    """RSS of (group, sigma) rows by group, largest first."""
    totals = {}
    for group, sigma in rows:
        totals.setdefault(group, []).append(sigma)
    combined = [(group, rss(values)) for group, values in totals.items()]
    return sorted(combined, key=lambda item: -item[1])


# DECKS

def dc_deck(env, netlist_path, control):
    return "\n".join([
        "* Hutqal detector chain at DC with offset sources",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {netlist_path}",
        sources.supplies(),
        "* PINS",
        "vbottom bottom 0 {vdd-0.6}",
        f"vcm_p cm_p 0 {{vdd-{CM_DROP}}}",
        f"vcm_n cm_n 0 {{vdd-{CM_DROP}}}",
        "* CHAIN",
        "xhold bottom bottom vss vbh ibias_bh vdd_det vss bottom_hold",
        "xref cm_p cm_n vref ibias_ref vdd_det vss ref_gen",
        "vhold_in vbh_amp vbh 0",
        "xamp vbh_amp vref vctrl ibias_amp vdd_det vss vctrl_amp",
        "xload vctrl vdd_det vss vctrl_load",
        "vctrl_in vctrl_ctle vctrl 0",
        "xctle cm_p cm_n out_p out_n vctrl_ctle vss ibias_ctle1 vdd vss ctle_stage",
        "xbias ibias_ctle1 vss ibias_bh ibias_ref ibias_amp vss vss vss vdd vss bias",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def echo_rows(label):
    return [
        "op",
        "let row_vctrl = v(vctrl)",
        "let row_vbh = v(vbh)",
        "let row_vref = v(vref)",
        "let row_i34 = @m.xctle.xt34.msky130_fd_pr__nfet_01v8[id]",
        f"echo row {label} $&row_vctrl $&row_vbh $&row_vref $&row_i34",
    ]


def parse_rows(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["row"]:
            if len(fields) != 6:
                raise ngspice.SimulationError(f"offsets: garbled row {line!r}")
            rows[fields[1]] = np.array([float(value) for value in fields[2:]])
    return rows


def bottom_for_vctrl(env, netlist_path, folder, targets):
    """Bottom level of both hold pins that puts the chain at each target Vctrl."""
    control = ["dc vbottom 0.8 1.7 0.002", "wrdata bottom.txt v(vctrl)"]
    ngspice.run(dc_deck(env, netlist_path, control), folder, "bottom")
    data = np.loadtxt(pathlib.Path(folder) / "bottom.txt")
    level, vctrl = data[:, 0], data[:, 1]
    if np.any(np.diff(vctrl) <= 0):
        rising = np.flatnonzero(np.diff(vctrl) > 0)
        level, vctrl = level[rising[0]:rising[-1] + 2], vctrl[rising[0]:rising[-1] + 2]
    result = []
    for target in targets:
        if not vctrl[0] < target < vctrl[-1]:
            raise ValueError(f"Vctrl {target:.3f} V lies outside the chain's range {vctrl[0]:.3f}..{vctrl[-1]:.3f} V")
        result.append(float(np.interp(target, vctrl, level)))
    return result


def peaking_curve(env, folder):
    """Two-stage CTLE peaking against a fixed Vctrl, from the tone transient of the detector bench."""
    runs = []
    for index, vctrl in enumerate(VCTRL_SWEEP):
        runs += [f"alter vvctrl dc={vctrl:.4f}",
                 f"tran {corner_model.STEP:.3e} {TONE_RUN:.6e} 0 {corner_model.MAX_STEP:.3e}",
                 f"write tone{index}.raw v(ctle_p) v(ctle_n) v(rxp) v(rxn)",
                 "destroy all"]
    deck = "\n".join([
        "* Hutqal CTLE peaking against Vctrl",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        sources.supplies(),
        "vvctrl vctrl 0 0.8",
        "xbias ibias_ctle1 ibias_ctle2 vss vss vss vss vss ibias_dcoc vdd vss bias",
        hierarchy.ctle_lines(),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *runs,
        ".endc",
        ".end",
    ]) + "\n"
    ngspice.run(deck, folder, "tones")
    peaking = []
    for index in range(len(VCTRL_SWEEP)):
        raw = ngspice.read_raw(pathlib.Path(folder) / f"tone{index}.raw")
        t = raw["time"]
        stop = t[-1]
        peaking.append(corner_model.tone_peaking(raw, stop - TONE_WINDOW, stop))
    return np.array(peaking)


def resistor_values(env, netlist_path, folder, devices):
    """Body and head resistance of every res_high_po in the chain."""
    control = ["op"]
    for block, device, kind, fields in devices:
        if kind == "res":
            path = f"r.{INSTANCES[block]}.{device}"
            control += [f"let r_body = @{path}.rbody[resistance]",
                        f"let r_head = @{path}.rhead[resistance]",
                        f"echo resistor {block}.{device} $&r_body $&r_head"]
    text = ngspice.run(dc_deck(env, netlist_path, control), folder, "resistors")
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["resistor"]:
            values[fields[1]] = (float(fields[2]), float(fields[3]))
    wanted = {f"{block}.{device}" for block, device, kind, _ in devices if kind == "res"}
    if set(values) != wanted:
        raise ngspice.SimulationError(f"offsets: no resistance printed for {', '.join(sorted(wanted - set(values)))}")
    return values


def sensitivities(env, netlist_path, folder, name, bottom, devices, resistors):
    """Vctrl, vbh, vref and the CTLE's M3,4 current with each device moved alone."""
    control = [f"alter vbottom dc={bottom:.6f}"] + echo_rows("base")
    for label, source in (("hold_in", "vhold_in"), ("vctrl_in", "vctrl_in")):
        control += [f"alter {source} dc={OFFSET:g}"] + echo_rows(label) + [f"alter {source} dc=0"]
    for block, device, kind, fields in devices:
        instance = INSTANCES[block]
        label = f"{block}.{device}"
        if kind == "mos":
            source = f"v.{instance}.vos_{device}"
            control += [f"alter {source} dc={OFFSET:g}"] + echo_rows(label) + [f"alter {source} dc=0"]
        else:
            element = f"@r.{instance}.{device}.rbody[resistance]"
            body = resistors[label][0]
            control += [f"alter {element} = {body * (1 + RESISTOR_STEP):.9g}"] + echo_rows(label)
            control += [f"alter {element} = {body:.9g}"]
    text = ngspice.run(dc_deck(env, netlist_path, control), folder, name)
    rows = parse_rows(text)
    missing = [label for label in ["base", "hold_in", "vctrl_in"] + [f"{b}.{d}" for b, d, _, _ in devices]
               if label not in rows]
    if missing:
        raise ngspice.SimulationError(f"offsets: no operating point printed for {', '.join(missing)}")
    return rows


def main():
    env = ngspice.signoff_environment("detector_offsets")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    coefficients = kit_coefficients(header)
    netlist, devices = instrument(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), set(INSTANCES))
    netlist_path = folder / "offsets_cells.spice"
    netlist_path.write_text(netlist)

    # OPERATING POINTS
    # Each cable's point is the Vctrl at which the CTLE's peaking equals that cable's loss.
    peaking = peaking_curve(env, folder / "tones")
    if np.any(np.diff(peaking) <= 0):
        raise ValueError("CTLE peaking does not rise with Vctrl over the sweep")
    lines = [f"CTLE peaking against Vctrl at {env['SIGNOFF_CORNER']}: "
             + ", ".join(f"{v:.2f} V {p:.2f} dB" for v, p in zip(VCTRL_SWEEP, peaking))]
    losses = [float(channel.loss_db(hierarchy.F_HI, cable)) for cable in CABLES_DB]
    targets = [float(np.interp(loss, peaking, VCTRL_SWEEP)) for loss in losses]
    middles = (VCTRL_SWEEP[1:] + VCTRL_SWEEP[:-1]) / 2
    slopes = [float(np.interp(target, middles, np.diff(peaking) / np.diff(VCTRL_SWEEP)))
              for target in targets]
    bottoms = bottom_for_vctrl(env, netlist_path, folder, targets)
    resistors = resistor_values(env, netlist_path, folder, devices)

    totals = {}
    details = []
    for cable, target, slope, bottom in zip(CABLES_DB, targets, slopes, bottoms):
        rows = sensitivities(env, netlist_path, folder, f"offsets_{cable}db", bottom, devices, resistors)
        base = rows["base"]
        gain = (rows["hold_in"][0] - base[0]) / OFFSET
        current_per_volt = (rows["vctrl_in"][3] - base[3]) / OFFSET
        lines.append(f"{cable} dB cable: Vctrl {base[0]:.3f} V (target {target:.3f} V), vbh {base[1]:.3f} V, "
                     f"vref {base[2]:.3f} V, bottom {bottom:.3f} V, gain {gain:.2f}, {slope:.1f} dB/V")

        # One sigma of each device, as an equivalent Vctrl error of one CTLE stage
        detector_rows, ctle_rows = [], []
        for block, device, kind, fields in devices:
            label = f"{block}.{device}"
            moved = (rows[label][3] - base[3]) / current_per_volt
            if kind == "mos":
                params = device_params(fields[6:])
                sigma = threshold_sigma(fields[5], params, coefficients) * moved / OFFSET
            else:
                body, head = resistors[label]
                params = device_params(fields[5:])
                area = params["w"] * params.get("mult", 1.0)
                sigma_ohm = rss([body * coefficients["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(area * params["l"]),
                                 head * coefficients["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(area)])
                sigma = sigma_ohm * moved / (body * RESISTOR_STEP)
            (ctle_rows if block == "ctle_stage" else detector_rows).append((group_of(block, device), sigma))
            details.append(f"{cable} dB {label:24s} {sigma * 1e3:8.2f} mV Vctrl")

        # Each CTLE stage carries half the peaking, and the two stages draw apart
        table = group_sigmas(detector_rows) + [(group, sigma / math.sqrt(2)) for group, sigma in group_sigmas(ctle_rows)]
        table.sort(key=lambda item: -item[1])
        total = rss(sigma for _, sigma in table)
        totals[cable] = (total, gain, slope)
        lines.append(f"{'group':28s} {'Vctrl mV':>9s} {'hold mV':>8s} {'hold 3s':>8s} {'dB':>6s} {'dB 3s':>6s}")
        for group, sigma in table + [("total", total)]:
            lines.append(f"{group:28s} {sigma * 1e3:9.2f} {sigma / gain * 1e3:8.2f} {3 * sigma / gain * 1e3:8.2f} "
                         f"{sigma * slope:6.2f} {3 * sigma * slope:6.2f}")

    report = "\n".join(lines) + "\n"
    (folder / "offsets.txt").write_text(report)
    (folder / "devices.txt").write_text("\n".join(details) + "\n")
    print(report, end="")
    for cable, (total, gain, slope) in totals.items():
        figure(f"hold_3sigma_mv_{cable}db", 3 * total / gain * 1e3)
        figure(f"peaking_3sigma_db_{cable}db", 3 * total * slope)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"detector_offsets: {error}")
