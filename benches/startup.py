"""Power-up of the slice's references from a supply ramp, against the operating point.

Each deck ramps the supplies from 0 V with no operating point and no initial condition (uic),
holds them for SETTLE_S, and compares the bias core's current, iref's branch current and the
gates of both start-up devices at the end with the operating point at the same supply and
temperature. It runs the bias block as placed in hutqal_rx (its wire capacitors, each output
into 10 kohm) and the whole receiver (transmitters idle at their balanced level, sampling
clocks stopped, codes at zero, preset and cal low), at each crossing of 1.71 and 1.89 V with
0 and 85 C, with a ramp of 1 us and one of 1 ms, and with --dip also a supply that falls to
0 V for 30 us and returns. The corner's process, resistors and capacitors come from the
header; the deck sets supply and temperature itself.
"""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import hierarchy, ngspice  # noqa: E402
from benches.ngspice import figure  # noqa: E402

HUTQAL_RX = ROOT / "blocks" / "hutqal_rx.sp"
CROSSINGS = ((1.71, 0.0), (1.71, 85.0), (1.89, 0.0), (1.89, 85.0))
RAMPS_S = (1e-6, 1e-3)
SETTLE_S = 20e-6
MIN_MAX_STEP = 100e-9      # the 1 us ramp and the hold after each ramp
STEPS_PER_RAMP = 500       # the 1 ms ramp at 2 us a step
OUTPUT_LOAD = 10e3         # each bias output into 10 kohm, about 0.2 V at 20 uA
PIN_CURRENT = 10e-3        # each transmitter pin at its balanced level
SUPPLIES = ("vvdd", "vvdd_det", "vvdd_ckterm", "vbench")
DIP_CASE = "dip30us"
LEVELS = ("bias", "receiver")

# Device currents and nodes read at the end of each ramp and at the operating point, by level.
# The bias core's current is xmn2's, which carries vrs/Rs; iref's is that of xpb, one branch.
BIAS_CORE = "@m.{p}xbias.xmn2.msky130_fd_pr__nfet_01v8[id]"
IREF_CORE = "@m.{p}xiref.xpb.msky130_fd_pr__pfet_01v8[id]"
PROBES = {
    "bias": {"vdd": "v(vdd)", "bias_core": BIAS_CORE, "bias_vstart": "v({p}xbias.vstart)"},
    "receiver": {"vdd": "v(vdd)", "bias_core": BIAS_CORE, "bias_vstart": "v({p}xbias.vstart)",
                 "iref_core": IREF_CORE, "iref_vstart": "v({p}xiref.vstart)",
                 "supply": "i(vvdd)+i(vvdd_det)+i(vvdd_ckterm)"},
}
PREFIX = {"bias": "", "receiver": "xrx."}
# When Newton, gmin and source stepping all fail, ngspice's last resort for an operating point
# ramps the sources by their transient form, which starts these supplies at 0 V, and reports
# success. Each result therefore carries v(vdd), which must sit at the crossing's supply.
SUPPLY_TOLERANCE_V = 1e-3

RESULT = re.compile(r"^startup (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


class StartupError(RuntimeError):
    pass


def case_name(ramp_s):
    """The name of a ramp's case in the result lines; the operating point is 'op'."""
    return f"ramp{ramp_s:.0e}"


def max_step(ramp_s):
    return max(MIN_MAX_STEP, ramp_s / STEPS_PER_RAMP)


def cases(dip=False):
    """Each case's name, supply waveform as (time, share of the supply) points, length and step
    limit: the ramps, and with dip a 1 us ramp whose supply falls to 0 V for 30 us after 20 us."""
    found = [(case_name(ramp), ((0.0, 0.0), (ramp, 1.0)), ramp + SETTLE_S, max_step(ramp)) for ramp in RAMPS_S]
    if dip:
        points = ((0.0, 0.0), (1e-6, 1.0), (21e-6, 1.0), (22e-6, 0.0), (52e-6, 0.0), (53e-6, 1.0))
        found.append((DIP_CASE, points, points[-1][0] + SETTLE_S, MIN_MAX_STEP))
    return found


def _pwl(points, full):
    return "[ " + " ".join(f"{time:.6e} {share * full:.6g}" for time, share in points) + " ]"


def _probes(level):
    return {name: expression.format(p=PREFIX[level]) for name, expression in PROBES[level].items()}


def bias_as_placed():
    """The bias instance and the wire capacitors of its outputs as hutqal_rx places them, each
    output into OUTPUT_LOAD."""
    line = hierarchy.instances(["xbias"], HUTQAL_RX)
    outputs = line.split()[1:-3]
    if len(outputs) != 8 or not all(net.startswith("ibias_") for net in outputs):
        raise StartupError(f"xbias in hutqal_rx has outputs {outputs}")
    wires = hierarchy.wire_estimates(HUTQAL_RX, set(outputs)).splitlines()
    if len(wires) != len(outputs):
        raise StartupError(f"hutqal_rx has {len(wires)} wire capacitors on the bias outputs, {len(outputs)} expected")
    loads = [f"rload_{net} {net} vss {OUTPUT_LOAD:g}" for net in outputs]
    return "\n".join([line.rstrip(), *wires, *loads]) + "\n"


def receiver():
    """hutqal_rx with idle transmitters through 50 ohm and 200 fF of pad a pin, the sampling
    clocks stopped and every control and code at vss."""
    words = " ".join(f"word{i}" for i in range(15, -1, -1))
    codes = " ".join(["vss"] * 32)
    lines = [f".include {ROOT / 'blocks' / name}" for name in ("rx_data_lane.sp", "clk_lane.sp", "hutqal_rx.sp")]
    for pin in ("rxp", "rxn", "ckp", "ckn"):
        lines += [f"rtx_{pin} bench {pin} 50",
                  f"itx_{pin} {pin} 0 dc {PIN_CURRENT:g} pwl(0 0 1e-6 {PIN_CURRENT:g})",
                  f"cpad_{pin} {pin} 0 200f"]
    lines += ["xrx rxp rxn ckp ckn vss vss vctrl ck_present vss vss vss vss vss vss vss",
              f"+ {codes}",
              f"+ {words} word_clk vdd vdd_det vdd_ckterm vss hutqal_rx"]
    return "\n".join(lines) + "\n"


def deck(env, level, dip=False):
    """One deck of a level: for each crossing its operating point, then each case from 0 V."""
    probes = _probes(level)
    body = bias_as_placed() if level == "bias" else receiver()
    first_vdd = CROSSINGS[0][0]
    lines = [
        f"* Hutqal power-up from a supply ramp: {level}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *(f"{source} {source[1:]} 0 dc {first_vdd} pwl(0 0 {RAMPS_S[0]:.6e} {first_vdd})" for source in SUPPLIES),
        "vvss vss 0 0",
        body,
        ".options klu",
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes.values()).replace('+', ' ')}",
    ]
    for vdd, temp in CROSSINGS:
        tag = f"{level} {vdd:.2f} {temp:g}"
        lines.append(f"option temp={temp:g}")
        # The operating point takes each source's dc value, and its transient form is held
        # there too, so no fallback of ngspice's can solve at another supply.
        for source in SUPPLIES:
            lines += [f"alter {source} dc={vdd:.4f}", f"alter @{source}[pwl] = [ 0 {vdd:.4f} 1 {vdd:.4f} ]"]
        if level == "receiver":
            for pin in ("rxp", "rxn", "ckp", "ckn"):
                lines += [f"alter itx_{pin} dc={PIN_CURRENT:g}", f"alter @itx_{pin}[pwl] = [ 0 {PIN_CURRENT:g} 1 {PIN_CURRENT:g} ]"]
        lines.append("op")
        for name, expression in probes.items():
            lines += [f"let r = {expression}", f"echo \"startup {tag} op {name} $&r\""]
        for name_case, points, stop, step in cases(dip):
            for source in SUPPLIES:
                lines.append(f"alter @{source}[pwl] = {_pwl(points, vdd)}")
            if level == "receiver":
                for pin in ("rxp", "rxn", "ckp", "ckn"):
                    lines.append(f"alter @itx_{pin}[pwl] = {_pwl(points, PIN_CURRENT)}")
            lines += [f"tran {step / 10:.3e} {stop:.6e} 0 {step:.3e} uic",
                      "let n = length(time) - 1"]
            for name, expression in probes.items():
                lines += [f"let w = {expression}", "let r = w[n]",
                          f"echo \"startup {tag} {name_case} {name} $&r\""]
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_results(text, level, dip=False):
    """Values by (vdd, temp, case, quantity) from a deck's result lines. Every crossing needs
    its operating point and each case, with each of the level's quantities once."""
    results = {}
    for line in text.splitlines():
        found = RESULT.match(line.strip().strip('"'))
        if not found:
            continue
        got_level, vdd, temp, case, name, value = found.groups()
        if got_level != level:
            raise StartupError(f"result line of level {got_level} in the {level} deck")
        try:
            key = (float(vdd), float(temp), case, name)
            number = float(value)
        except ValueError:
            raise StartupError(f"unparsed result line: {line.strip()}") from None
        if key in results:
            raise StartupError(f"result {key} appears twice")
        results[key] = number
    expected = {(vdd, temp, case, name) for vdd, temp in CROSSINGS
                for case in ("op", *(found[0] for found in cases(dip))) for name in PROBES[level]}
    missing = sorted(expected - results.keys())
    if missing:
        raise StartupError(f"{level}: {len(missing)} results missing, the first {missing[0]}")
    extra = sorted(results.keys() - expected)
    if extra:
        raise StartupError(f"{level}: unexpected result {extra[0]}")
    return results


def check_supplies(results):
    """Every operating point and ramp end must have solved at its crossing's supply."""
    for (vdd, temp, case, name), value in sorted(results.items()):
        if name == "vdd" and abs(value - vdd) > SUPPLY_TOLERANCE_V:
            raise StartupError(f"{case} at {vdd:.2f} V and {temp:g} C solved with vdd at {value:.4g} V")


def error_pct(end, op):
    """How far a current at the end of a ramp lies from the operating point's, in per cent."""
    if op == 0:
        raise StartupError("an operating-point current of zero")
    return abs(end / op - 1) * 100


def worst(results, quantity, measure):
    """The largest measure(end, op) of a quantity over every crossing and ramp, with its case."""
    cases = [(measure(value, results[(vdd, temp, "op", name)]), (vdd, temp, case))
             for (vdd, temp, case, name), value in results.items() if name == quantity and case != "op"]
    if not cases:
        raise StartupError(f"no ramp results for {quantity}")
    return max(cases)


def shift_mv(end, op):
    return abs(end - op) * 1e3


def main():
    parser = argparse.ArgumentParser(description="Power-up of the bias and iref from supply ramps")
    parser.add_argument("--dip", action="store_true", help="also drop the supply to 0 V for 30 us after a ramp")
    args = parser.parse_args()
    env = ngspice.signoff_environment("startup")
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    results = {}
    for level in LEVELS:
        text = ngspice.run(deck(env, level, args.dip), folder / level, f"startup_{level}")
        results[level] = parse_results(text, level, args.dip)
        check_supplies(results[level])

    report = []
    for level in LEVELS:
        for key, value in sorted(results[level].items()):
            report.append(f"{level} {key[0]:.2f} V {key[1]:g} C {key[2]} {key[3]} {value:.6e}")
    (folder / "startup.txt").write_text("\n".join(report) + "\n")

    worsts = {
        "bias_alone_core_error_pct": worst(results["bias"], "bias_core", error_pct),
        "receiver_bias_core_error_pct": worst(results["receiver"], "bias_core", error_pct),
        "bias_vstart_shift_mv": max(worst(results[level], "bias_vstart", shift_mv) for level in LEVELS),
        "iref_core_error_pct": worst(results["receiver"], "iref_core", error_pct),
        "iref_vstart_shift_mv": worst(results["receiver"], "iref_vstart", shift_mv),
        "supply_error_pct": worst(results["receiver"], "supply", error_pct),
    }
    worsts["bias_core_error_pct"] = max(worsts["bias_alone_core_error_pct"], worsts["receiver_bias_core_error_pct"])
    for name, (value, (vdd, temp, case)) in sorted(worsts.items()):
        figure(name, value)
        print(f"startup: worst {name} at {vdd:.2f} V, {temp:g} C, {case}", file=sys.stderr)
    figure("cpu_s", ngspice.cpu_s())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, StartupError, ValueError) as error:
        raise SystemExit(f"startup: {error}")
