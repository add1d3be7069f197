import argparse
import pathlib
import re
import sys

CORNERS = ("tt", "ss", "ff")
CABLES = (4.0, 10.0, 16.0)
VCTRL_LIMIT = 2e-3          # V, settled Vctrl of the fit against the ladder
PEAKING_LIMIT = 0.1         # dB
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(Exception):
    pass


def figures(path):
    """The 'name = value' lines of one run's command.log, each name once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise RecordError(f"{path} prints {name} twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise RecordError(f"{path}: {name} = {text} is not a number") from None
    return found


def run_log(out, corner, cable_db):
    return pathlib.Path(out) / "spec" / "detector" / f"{corner}_cable_db_{cable_db:.1f}" / "command.log"


def compare(ladder, fit):
    """Differences of the fit's figures from the ladder's, for one corner and cable."""
    for name in ("vctrl_v", "peaking_db", "cpu_s"):
        for side, values in (("ladder", ladder), ("fit", fit)):
            if name not in values:
                raise RecordError(f"the {side} run printed no {name}")
    vctrl = fit["vctrl_v"] - ladder["vctrl_v"]
    peaking = fit["peaking_db"] - ladder["peaking_db"]
    return {
        "vctrl_mv": vctrl * 1e3,
        "peaking_db": peaking,
        "cpu_ratio": fit["cpu_s"] / ladder["cpu_s"],
        "met": abs(vctrl) <= VCTRL_LIMIT and abs(peaking) <= PEAKING_LIMIT,
    }


def main():
    parser = argparse.ArgumentParser(description="The clock lane's fitted cable against its ladder, detector bench")
    parser.add_argument("ladder", help="signoff sim folder of the detector runs with --clock-cable ladder")
    parser.add_argument("fit", help="signoff sim folder of the same runs with the fitted cable")
    args = parser.parse_args()

    print(f"{'corner':6} {'cable':>6} {'Vctrl ladder':>13} {'Vctrl fit':>10} {'difference':>11} "
          f"{'peaking ladder':>15} {'peaking fit':>12} {'difference':>11} {'CPU fit/ladder':>15}")
    misses = 0
    for corner in CORNERS:
        for cable_db in CABLES:
            ladder = figures(run_log(args.ladder, corner, cable_db))
            fit = figures(run_log(args.fit, corner, cable_db))
            result = compare(ladder, fit)
            misses += not result["met"]
            print(f"{corner:6} {cable_db:4g} dB {ladder['vctrl_v']:11.4f} V {fit['vctrl_v']:8.4f} V "
                  f"{result['vctrl_mv']:+8.2f} mV {ladder['peaking_db']:12.3f} dB {fit['peaking_db']:9.3f} dB "
                  f"{result['peaking_db']:+8.3f} dB {result['cpu_ratio']:15.2f}"
                  f"{'' if result['met'] else '  outside'}")
    print(f"limits: Vctrl within {VCTRL_LIMIT * 1e3:g} mV, peaking within {PEAKING_LIMIT:g} dB; "
          f"{misses} of {len(CORNERS) * len(CABLES)} outside")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        raise SystemExit(f"clock_cable: {error}")
