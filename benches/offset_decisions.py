import argparse
import math
import pathlib
import re
import sys

SLICERS = ("ep", "en", "op", "on")
BENCHES = {"short": "offset", "reference": "offset_reference"}
TOLERANCE_MV = 0.25         # a tenth of the 2.5 mV DAC step
FIGURE = re.compile(r"^([a-z]\w*) = (\S+)$")
SEED = re.compile(r"(?im)^\.option seed=(\d+)")


# READING A RUN
def figures(text):
    """The figures that a run printed as 'name = number'. A name printed twice or a value
    that is not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match[1], float(match[2])
        if name in found or not math.isfinite(value):
            raise ValueError(f"figure {name} printed twice or without a finite value")
        found[name] = value
    return found


def run(folder):
    """(seed, figures, failure) of one sample's run folder. failure is None for a run that
    printed every figure that the comparison reads."""
    folder = pathlib.Path(folder)
    try:
        seed = int(SEED.search((folder / "header.spice").read_text())[1])
    except (OSError, TypeError):
        seed = None
    try:
        text = (folder / "command.log").read_text()
        found = figures(text)
    except (OSError, ValueError) as error:
        return seed, {}, str(error)
    wanted = ["cpu_s", "iterations", "slicer_live_mv", *(f"code_{name}" for name in SLICERS),
              *(f"{kind}_{name}_mv" for kind in ("residual", "raw") for name in SLICERS)]
    missing = [name for name in wanted if name not in found]
    if missing:
        last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "an empty log")
        return seed, found, f"no {', '.join(missing)} in {folder / 'command.log'}, which ends with: {last}"
    return seed, found, None


# COMPARISON
def flips(found):
    """Slicer-input levels at each slicer's trimmed and raw flip, in mV."""
    live = found["slicer_live_mv"]
    return ({name: found[f"residual_{name}_mv"] + live for name in SLICERS},
            {name: found[f"raw_{name}_mv"] + live for name in SLICERS})


def largest_move(short, reference):
    """(move, slicer) of the largest magnitude of short - reference."""
    return max((abs(short[name] - reference[name]), name) for name in SLICERS)


def compare(short, reference, tolerance=TOLERANCE_MV):
    """Codes of both runs, the largest moves of the trimmed and raw flips, and what differs."""
    codes = {kind: "/".join(f"{found[f'code_{name}']:g}" for name in SLICERS)
             for kind, found in (("short", short), ("reference", reference))}
    (trimmed_short, raw_short), (trimmed_reference, raw_reference) = flips(short), flips(reference)
    trimmed = largest_move(trimmed_short, trimmed_reference)
    raw = largest_move(raw_short, raw_reference)
    problems = []
    if codes["short"] != codes["reference"]:
        problems.append("codes differ")
    for kind, (move, name) in (("trimmed", trimmed), ("raw", raw)):
        if move > tolerance:
            problems.append(f"{kind} flip of {name} moved {move:.3f} mV")
    return {"codes": codes, "trimmed": trimmed, "raw": raw, "problems": problems}


# TABLE
HEADER = ("sample", "seed", "codes, short", "codes, reference", "trimmed flip moved", "raw flip moved",
          "cpu_s, short", "reference", "iterations, short", "reference", "verdict")
WIDTHS = (6, 4, 13, 16, 18, 18, 12, 9, 17, 9)
COSTS = ("cpu_s", "iterations")


def row(cells):
    """One line of the table, every column but the last as wide as its heading."""
    return "  ".join(f"{cell:>{width}}" for cell, width in zip(cells, WIDTHS)) + "  " + cells[-1]


def samples(folder, bench):
    numbers = set()
    for path in (pathlib.Path(folder) / "spec" / bench).glob("*_sample_*"):
        numbers.add(int(path.name.rsplit("_", 1)[1]))
    return numbers


def report(folder, tolerance=TOLERANCE_MV):
    """The comparison's lines and whether every sample ran and agreed."""
    folder = pathlib.Path(folder)
    numbers = sorted(samples(folder, BENCHES["short"]) | samples(folder, BENCHES["reference"]))
    if not numbers:
        return [f"no sample folders under {folder / 'spec'}"], False
    lines = [row(HEADER)]
    totals = {(cost, kind): 0.0 for cost in COSTS for kind in BENCHES}
    good = True
    for number in numbers:
        runs = {kind: run(next((folder / "spec" / bench).glob(f"*_sample_{number}"), folder / "missing"))
                for kind, bench in BENCHES.items()}
        seeds = {seed for seed, _, _ in runs.values()}
        seed = seeds.pop() if len(seeds) == 1 and None not in seeds else None
        failures = [f"{kind} run failed: {failure}" for kind, (_, _, failure) in runs.items() if failure]
        if seed is None:
            failures.append("no common seed")
        cost_cells = []
        for cost in COSTS:
            for kind, (_, found, _) in runs.items():
                value = found.get(cost)
                totals[cost, kind] += value or 0.0
                cost_cells.append("none" if value is None else f"{value:.0f}")
        if failures:
            good = False
            lines.append(row([str(number), str(seed), "", "", "", "", *cost_cells, "; ".join(failures)]))
            continue
        result = compare(runs["short"][1], runs["reference"][1], tolerance)
        good = good and not result["problems"]
        moves = [f"{move:.3f} mV" + f" ({name})" * (move > 0) for move, name in (result["trimmed"], result["raw"])]
        lines.append(row([str(number), str(seed), result["codes"]["short"], result["codes"]["reference"], *moves,
                          *cost_cells, "; ".join(result["problems"]) or "same"]))
    for cost, label in zip(COSTS, ("CPU seconds", "ngspice iterations")):
        short, reference = totals[cost, "short"], totals[cost, "reference"]
        change = f", {100 * (short / reference - 1):+.1f} %" if reference else ""
        lines.append(f"{label} in all: short {short:.0f}, reference {reference:.0f}{change}")
    lines.append(f"Every sample ran, with the same codes and its flips within {tolerance:g} mV: {'yes' if good else 'no'}")
    return lines, good


def main():
    parser = argparse.ArgumentParser(description="Codes, flips and CPU time of the offset bench with short and "
                                                 "reference decisions, sample by sample")
    parser.add_argument("folder", help="the --out folder of signoff sim with benches offset and offset_reference")
    args = parser.parse_args()
    lines, good = report(args.folder)
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
