import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HEADER = "Written by make sweep"
LOSSES = tuple(range(4, 20, 2))
LOSS_FIGURE = re.compile(r"^(\w+?)_(\d+)db = (\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILED = re.compile(r"^sweep: (\d+) dB cable failed")
EXIT = re.compile(r"^exit status (\d+)$")
CORNER = re.compile(r" --corner (\w+)")
LANE_CABLE = re.compile(r" -D sweep_cable_db=(\d+)")


def sections(text, name):
    """The record's runs as (command, body lines, exit status), each ending in its exit status."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith(HEADER):
        raise ValueError(f"{name}: the first line is not '{HEADER}: ...'")
    runs, command, body = [], None, []
    for line in lines[1:]:
        if line.startswith("== "):
            if command is not None:
                raise ValueError(f"{name}: '{command}' has no exit status")
            command, body = line[3:], []
        elif command is None:
            raise ValueError(f"{name}: '{line}' stands outside any run")
        elif EXIT.match(line):
            runs.append((command, body, int(EXIT.match(line).group(1))))
            command = None
        else:
            body.append(line)
    if command is not None:
        raise ValueError(f"{name}: '{command}' has no exit status")
    return runs


def read_record(text, name="record"):
    """Sweep figures by corner and loss, failed losses by corner, and lane figures by cable.

    Each signoff run is followed by the bench's own printout, from which the figures are read.
    """
    sweep, failed, lanes = {}, {}, {}
    runs = sections(text, name)
    for (command, _, status), (printout, body, _) in zip(runs[::2], runs[1::2]):
        if not command.startswith("signoff sim") or not printout.startswith("cat "):
            raise ValueError(f"{name}: '{command}' is not followed by its bench's printout")
        corner = CORNER.search(command)
        if corner is None:
            raise ValueError(f"{name}: '{command}' names no corner")
        if " sweep " in f"{command} ":
            losses = sweep.setdefault(corner.group(1), {})
            failures = failed.setdefault(corner.group(1), [])
            for line in body:
                if match := LOSS_FIGURE.match(line):
                    losses.setdefault(int(match.group(2)), {})[match.group(1)] = float(match.group(3))
                elif match := FAILED.match(line):
                    failures.append(int(match.group(1)))
            # A run cut short leaves its last losses without a line, and they count as failed.
            silent = [loss for loss in LOSSES if loss not in losses and loss not in failures]
            if silent and status == 0:
                raise ValueError(f"{name}: {corner.group(1)} has no result at {', '.join(map(str, silent))} dB")
            failures += silent
            # A loss that failed part way through its figures is left out whole.
            for loss in failures:
                losses.pop(loss, None)
        elif cable := LANE_CABLE.search(command):
            figures = {match.group(1): float(match.group(2)) for line in body if (match := FIGURE.match(line))}
            lanes[int(cable.group(1))] = {"corner": corner.group(1), "status": status, **figures}
        else:
            raise ValueError(f"{name}: '{command}' is neither a sweep nor a lane run")
    if len(runs) % 2:
        raise ValueError(f"{name}: '{runs[-1][0]}' is not followed by its bench's printout")
    for corner, losses in sweep.items():
        for loss, figures in losses.items():
            missing = {"eye_mv", "margin_mv"} - set(figures)
            if missing:
                raise ValueError(f"{name}: {corner} at {loss} dB lacks {', '.join(sorted(missing))}")
    return sweep, failed, lanes


def curve(losses, name):
    """Losses in order and the figure at each, for the losses that have it."""
    points = sorted((loss, figures[name]) for loss, figures in losses.items() if name in figures)
    return [loss for loss, _ in points], [value for _, value in points]


def plot(sweep, failed, lanes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)

    # MODEL
    for corner in sorted(sweep, key=lambda name: list(colours).index(name) if name in colours else 9):
        colour = colours.get(corner, "0.4")
        for axis, name in ((left, "eye_mv"), (right, "margin_mv")):
            axis.plot(*curve(sweep[corner], name), "o-", color=colour, ms=4, label=f"model, {corner}")
        for loss in failed.get(corner, []):
            for axis in (left, right):
                axis.axvline(loss, color=colour, ls=":", lw=1)

    # TRANSISTOR LANE
    for cable, figures in sorted(lanes.items()):
        if "eye_mv" not in figures:
            left.plot(cable, 0, "kx", ms=8)
            continue
        clean = figures["status"] == 0 and figures.get("errors") == 0
        left.plot(cable, figures["eye_mv"], "kD" if clean else "kX", ms=6, mfc="none" if clean else "k")
    left.plot([], [], "kD", mfc="none", label="lane, tt, no errors")
    left.plot([], [], "kX", label="lane, tt, errors or failed")

    for axis, title in ((left, "eye height with h1 removed"), (right, "margin at 1e-12")):
        axis.axhline(0, color="k", lw=0.8)
        axis.set_xlabel("cable loss at 825 MHz (dB)")
        axis.set_ylabel("mV")
        axis.set_title(title, fontsize=10)
        axis.grid(alpha=0.3)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


# Makes doc/plots/sweep.png from the records of make sweep, for example
# python3 doc/plots/plot_sweep.py doc/runs/sweep_tt.txt doc/runs/sweep_ss.txt doc/runs/sweep_ff.txt
def main(paths):
    sweep, failed, lanes = {}, {}, {}
    for path in paths:
        found = read_record(pathlib.Path(path).read_text(), str(path))
        sweep.update(found[0])
        failed.update(found[1])
        lanes.update(found[2])
    if not sweep:
        raise SystemExit("plot_sweep: no sweep in the records")
    plot(sweep, failed, lanes, ROOT / "doc/plots/sweep.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or sorted((ROOT / "doc/runs").glob("sweep_*.txt")))
    except ValueError as error:
        raise SystemExit(f"plot_sweep: {error}")
