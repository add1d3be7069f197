"""Figures from the flow's logs and from the one-corner timing sessions."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


def figure(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise ReportError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


# SLACK
def worst_slack(text, min_max):
    """The worst of every 'worst slack max|min' line, each of which must hold a number."""
    values = [number(value, f"worst slack {min_max}")
              for value in re.findall(rf"^worst slack {min_max}\s+(\S+)\s*$", text, re.MULTILINE)]
    if not values:
        raise ReportError(f"no worst slack {min_max} in the timing report")
    return min(values)


# DERATE
def derate_pct(text):
    """The derate applied, from the arrivals of one register path timed with and without it."""
    ratios = {}
    for side in ("late", "early"):
        lines = re.findall(rf"^derate {side} (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ReportError(f"expected one derate {side} line, found {len(lines)}")
        fields = lines[0].split()
        if len(fields) < 2:
            raise ReportError(f"derate {side}: {lines[0].strip()}")
        derated = number(fields[0], f"derate {side} arrival")
        plain = number(fields[1], f"derate {side} arrival without derate")
        if plain <= 0:
            raise ReportError(f"derate {side}: arrival without derate is {plain}")
        ratios[side] = derated / plain
    # Arrivals print with six decimals, so the ratio carries a rounding error far below 0.01 %.
    return round(min(100 * (ratios["late"] - 1), 100 * (1 - ratios["early"])), 2)


# VIOLATIONS
def route_violations(text):
    """The detailed router's DRC count after its last iteration."""
    end = text.rfind("Complete detail routing")
    if end < 0:
        raise ReportError("the detailed route log does not end its routing")
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text[:end], re.MULTILINE)
    if not counts:
        raise ReportError("no violation count in the detailed route log")
    return violation_count(counts[-1], "route violations")


def antenna_violations(text):
    """Nets and pins that check_antennas found, which must both be reported."""
    nets = re.findall(r"Found (\S+) net violations", text)
    pins = re.findall(r"Found (\S+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("check_antennas did not report one net count and one pin count")
    return max(violation_count(nets[0], "antenna net violations"),
               violation_count(pins[0], "antenna pin violations"))


def violation_count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what}: '{text}' is not a count")
    return int(text)


# ONE CORNER
def design_size(text):
    found = re.findall(rf"^logic cells (\d+) area ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError("no logic cell count in the timing report")
    return int(found[0][0]), number(found[0][1], "logic cell area")


def parse_timing(text):
    cells, area = design_size(text)
    return {
        "setup": worst_slack(text, "max"),
        "hold": worst_slack(text, "min"),
        "derate_pct": derate_pct(text),
        "antenna": antenna_violations(text),
        "cells": cells,
        "area": area,
    }
