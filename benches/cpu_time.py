import argparse
import pathlib
import re
import sys

CPU_LINE = re.compile(r"^cpu_s = (\S+)$", re.M)
TIME_LINE = re.compile(r"^([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system$", re.M)


class RecordError(Exception):
    pass


def run_cpu(log):
    """CPU seconds that one command bench run printed as its last cpu_s, or None for a run that printed none
    (a deck, or a command that stopped before its figures)."""
    log = pathlib.Path(log)
    if not log.is_file():
        return None
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise RecordError(f"{log}: cpu_s = {found[-1]} is not a number") from None
    if not value >= 0:
        raise RecordError(f"{log}: cpu_s = {found[-1]} is not a CPU time")
    return value


def bench_runs(out):
    """{group: [cpu seconds or None, ...]} of every bench run under a signoff run folder.

    A run of a row is grouped by its bench, a run made for a planted fault by the fault's name.
    """
    out = pathlib.Path(out)
    if not (out / "spec").is_dir():
        raise RecordError(f"{out} holds no spec folder of a signoff run")
    groups = {}
    for folder in sorted(path for path in out.rglob("*") if path.is_dir() and path.parent.parent.name == "spec"):
        parts = folder.relative_to(out).parts
        group = f"fault {parts[1]}" if parts[0] == "faults" else parts[-2]
        groups.setdefault(group, []).append(run_cpu(folder / "command.log"))
    if not groups:
        raise RecordError(f"{out} holds no bench runs")
    return groups


def total_cpu(path):
    """Wall, and user plus system CPU seconds, of a whole signoff run as /usr/bin/time wrote them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = TIME_LINE.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise RecordError(f"{path} holds {len(found)} time lines, one expected")
    wall, user, system = map(float, found[0])
    return wall, user + system


def table(out, time_file):
    """Lines of the CPU table of one signoff run, and its total CPU seconds."""
    groups = bench_runs(out)
    wall, total = total_cpu(time_file)
    lines = [f"{'bench':28} {'runs':>5} {'CPU min a run':>14} {'CPU min':>8}"]
    counted = 0.0
    unprinted = []
    for group, values in sorted(groups.items(), key=lambda item: -sum(value or 0 for value in item[1])):
        known = [value for value in values if value is not None]
        if len(known) != len(values):
            unprinted.append(f"{group} ({len(values)})")
        if not known:
            continue
        counted += sum(known)
        spread = f"{min(known) / 60:.1f}" if len(set(known)) == 1 else f"{min(known) / 60:.1f} to {max(known) / 60:.1f}"
        lines.append(f"{group:28} {len(values):5d} {spread:>14} {sum(known) / 60:8.1f}")
    rest = total - counted
    if rest < 0:
        raise RecordError(f"the runs print {counted:.0f} CPU s, more than the whole run's {total:.0f} s")
    lines.append(f"{'rest':28} {'':>5} {'':>14} {rest / 60:8.1f}   decks and tools that print no CPU time: "
                 f"{', '.join(unprinted) or 'none'}, and signoff itself")
    lines.append(f"{'whole run':28} {'':>5} {'':>14} {total / 60:8.1f}   {wall / 60:.1f} minutes of wall time")
    return lines, total


def main():
    parser = argparse.ArgumentParser(description="CPU time of each bench of signoff runs")
    parser.add_argument("runs", nargs="+", help="pairs of a signoff run folder and the /usr/bin/time file of that run")
    parser.add_argument("--build", action="append", default=[], metavar="LABEL=TIME_FILE",
                        help="a build that ran beside the sign-off runs, with its /usr/bin/time file")
    args = parser.parse_args()
    if len(args.runs) % 2:
        raise RecordError("give each run folder with its time file")
    whole = 0.0
    for out, time_file in zip(args.runs[::2], args.runs[1::2]):
        lines, total = table(out, time_file)
        whole += total
        print(f"== {out}")
        print("\n".join(lines))
    for entry in args.build:
        label, separator, time_file = entry.partition("=")
        if not separator or not label:
            raise RecordError(f"--build takes LABEL=TIME_FILE, not {entry!r}")
        wall, total = total_cpu(time_file)
        whole += total
        print(f"== {label}: {total / 60:.1f} CPU minutes, {wall / 60:.1f} minutes of wall time")
    print(f"all runs: {whole / 60:.1f} CPU minutes")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        raise SystemExit(f"cpu_time: {error}")
