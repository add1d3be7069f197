import os
import pathlib
import re
import subprocess

import numpy as np

ERROR_LINE = re.compile(r"^(error|.*\berror:|.*fatal|.*singular matrix|.*timestep too small|.*could not find)", re.I)


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name, timeout_s=3600):
    """Write DECK into FOLDER/NAME.sp, run ngspice in batch on one thread and fail loudly on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if ERROR_LINE.match(line.strip())]
    if done.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}); see {log}")
    return text


def read_raw(path):
    """Vectors of an ngspice binary raw file (real data) as a dict of numpy arrays, names in lower case."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    for number, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SimulationError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[number + 1:number + 1 + count]]
    if not count or not points or len(names) != count:
        raise SimulationError(f"{path} has a garbled header")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size < count * points:
        raise SimulationError(f"{path} is cut short")
    table = values[:count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def figure(name, value, digits=4):
    """One figure line as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def signoff_environment(bench):
    """The corner's header, netlist, run folder, name and supply that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}
