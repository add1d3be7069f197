import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ngspice import cpu_s  # noqa: E402

RTL = ROOT / "rtl"
TESTBENCH = ROOT / "verif" / "reset" / "hutqal_reset_tb.sv"
TOP = "hutqal_reset_tb"
PACKAGE = "hutqal_pkg.sv"
SEED_RANDOM_INPUTS = "reset-random-inputs"
TIMEOUT_S = 600

SUMMARY = re.compile(r"^reset summary: checked_cycles = (\d+), unknown_outputs = (\d+)\s*$", re.M)


class ResetBenchError(RuntimeError):
    pass


def seed_from_name(name):
    """A fixed 31-bit seed from a readable name, for $urandom."""
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:4], "little") & 0x7FFFFFFF


def rtl_sources(folder):
    """The RTL files of FOLDER, package first, as Icarus needs it."""
    folder = pathlib.Path(folder).resolve()
    package = folder / PACKAGE
    if not package.is_file():
        raise ResetBenchError(f"{package} is missing")
    others = sorted(path for path in folder.glob("*.sv") if path.name != PACKAGE)
    if not others:
        raise ResetBenchError(f"{folder} holds no module besides the package")
    return [package, *others]


def parse_summary(text):
    """Checked cycles and unknown output bits from the testbench's one summary line."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ResetBenchError(f"expected one reset summary line, found {len(found)}")
    cycles, unknown = (int(value) for value in found[0])
    if cycles == 0:
        raise ResetBenchError("the reset summary reports no checked cycle")
    return cycles, unknown


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetBenchError(f"{name} is not on the PATH")
    return path


def _run(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ResetBenchError(f"{pathlib.Path(command[0]).name} ran past {TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    (folder / log_name).write_text(text)
    if done.returncode != 0:
        raise ResetBenchError(f"{pathlib.Path(command[0]).name} exited with {done.returncode}; see {folder / log_name}")
    return text


def run(folder, rtl=RTL, testbench=TESTBENCH):
    """Compile and run the reset testbench in FOLDER; return (checked cycles, unknown output bits, log)."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")
    testbench = pathlib.Path(testbench).resolve()
    if not testbench.is_file():
        raise ResetBenchError(f"{testbench} is missing")

    # COMPILE
    image = folder / "reset.vvp"
    sources = [str(path) for path in (testbench, *rtl_sources(rtl))]
    _run([iverilog, "-g2012", "-o", str(image), "-s", TOP, *sources], folder, "compile.log")

    # RUN
    text = _run([vvp, "-n", str(image), f"+seed={seed_from_name(SEED_RANDOM_INPUTS)}"], folder, "run.log")
    cycles, unknown = parse_summary(text)
    return cycles, unknown, text


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        cycles, unknown, text = run(folder)
    except ResetBenchError as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("unknown:"):
            print(line)
    print(f"checked_cycles = {cycles}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
