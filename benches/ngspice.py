import os
import pathlib
import re
import resource
import subprocess

import numpy as np

ERROR_LINE = re.compile(r"^(error|.*\berror:|.*fatal|.*singular matrix|.*timestep too small|.*could not find)", re.I)


class SimulationError(RuntimeError):
    pass


class Session:
    """ngspice in pipe mode on one deck, so that every command keeps the circuit and its
    mismatch sample. Any line that ERROR_LINE or the caller's errors pattern finds fails."""

    def __init__(self, deck_text, folder, name, program=("ngspice", "-p"), errors=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text)
        self.name = name
        self.errors = errors
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen([*program, deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            self.command(["set noaskquit", "set num_threads=1", "set filetype=binary"])
        except SimulationError:
            self.close()
            raise

    def command(self, lines):
        """Send LINES and wait for their echo marker. Returns the stripped lines printed before it."""
        if isinstance(lines, str):
            raise TypeError("a session takes a list of commands")
        self.count += 1
        marker = f"step {self.count} done"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice ended before the command was sent") from None
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line.strip())
        else:
            raise SimulationError(f"{self.name}: ngspice ended before {marker}; see {self.log.name}")
        bad = [line for line in text if ERROR_LINE.match(line) or (self.errors and self.errors.search(line))]
        if bad:
            raise SimulationError(f"{self.name}: ngspice failed ({bad[0]}); see {self.log.name}")
        return text

    def paused_transient(self, tran, pauses, raw_name):
        """Run the tran command, pausing at each time in pauses (all before its stop) and at its
        end, and yield the record so far each time, written to raw_name in the session's folder.
        The caller ends the run early by leaving the loop.

        A stop condition stays true once met, so each one is deleted before the next is set.
        """
        pending = sorted(float(time) for time in pauses)
        self._clear_stops()
        if pending:
            self.command([f"stop when time > {pending[0]:.9e}"])
        output = self.command([tran])
        while pending:
            if not any("simulation interrupted" in line for line in output):
                raise SimulationError(f"{self.name}: the transient did not pause at {pending[0]:.4g} s")
            pending.pop(0)
            yield self._written(raw_name)
            self._clear_stops()
            if pending:
                self.command([f"stop when time > {pending[0]:.9e}"])
            output = self.command(["resume"])
        if any("simulation interrupted" in line for line in output):
            raise SimulationError(f"{self.name}: the transient paused where no pause was set")
        yield self._written(raw_name)

    def _clear_stops(self):
        for line in self.command(["status"]):
            number = re.match(r"^(\d+)\s+stop when", line)
            if number:
                self.command([f"delete {number.group(1)}"])

    def _written(self, raw_name):
        self.command([f"write {raw_name}"])
        return read_raw(self.folder / raw_name)

    def close(self):
        """Quit ngspice and return its exit status."""
        self.log.flush()
        if self.process.poll() is None:
            try:
                rest, _ = self.process.communicate("quit\n")
                self.log.write(rest or "")
            except BrokenPipeError:
                self.process.wait()
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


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


def cpu_s():
    """CPU seconds of this process and of every child that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value, digits=4):
    """One figure line as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def signoff_environment(bench):
    """The corner's header, netlist, run folder, name, supply and temperature that signoff hands a
    command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}
