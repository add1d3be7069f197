"""The logic through the stock OpenROAD flow on sky130hd, then timing of the routed design one corner at a time."""

import argparse
import ctypes.util
import fcntl
import hashlib
import json
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow import report  # noqa: E402

FLOW_DIR = ROOT / "flow"
RTL_PACKAGE = ROOT / "rtl" / "hutqal_pkg.sv"
DESIGN = "hutqal_logic"
PLATFORM = "sky130hd"
THREADS = int(os.environ.get("FLOW_THREADS", "2"))

# The kit has no Liberty at 1.71 V and 85 C or at 1.89 V and 0 C, so the nearest views beyond them are used.
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = {platform}

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = {verilog}
export SDC_FILE = {sdc}

# The kit's full-adder cells are slow at the slow corner, so ABC builds the adders from gates instead.
# Before sizing, this took the worst path there from 15.9 ns to 9.5 ns.
export ADDER_MAP_FILE :=

# Synthesis maps against the slow Liberty, because setup binds there and the platform's typical view
# ranks the cells differently. The override keeps the platform from putting its typical view back.
override export LIB_FILES = {slow}

# Wide OR gates and three-input XOR gates take close to 1 ns each at the slow corner, and the worst path,
# from the PRBS checker into the sequencer, strung three of them in a row. The mapping builds those
# functions from NAND and NOR gates instead.
export DONT_USE_CELLS = sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__or4_* \
    sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_*

# At 50 % and a placement density of 0.70 the detailed router's first pass left about 1800 shorts, mostly
# met1 wires across the pin jogs of small cells, and clearing them took five passes. The block is small, so
# it is spread to 35 % and 0.45, and the detailed placement leaves a free site beside every cell. Denser
# settings left less setup slack at the slow corner (+0.03 ns at 40 % and 0.55, -0.55 ns at 45 % and 0.60,
# against +0.24 ns here), and padding the global placement as well cost about 0.1 ns.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export CORNERS = slow fast
export SLOW_LIB_FILES = {slow}
export FAST_LIB_FILES = {fast}
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export SKIP_CTS_REPAIR_TIMING = 1
export HUTQAL_SDC = {sdc}
export HUTQAL_FLOW_DIR = {flow_dir}
export PRE_DETAIL_PLACE_TCL = {flow_dir}/tie_padding.tcl
export PRE_CTS_TCL = {flow_dir}/tie_padding.tcl
export POST_CTS_TCL = {flow_dir}/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = {flow_dir}/pre_global_route.tcl

# The stock arguments of the detailed route, except that two access points are asked of each pin instead
# of three. Pin access then takes a third less time, and the first pass leaves fewer shorts.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 2

# Nothing reads the flow's metric reports or the IR-drop analysis of its final report.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
"""


class FlowError(Exception):
    pass


def cpu_s():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def environment(name):
    value = os.environ.get(name)
    if not value or not pathlib.Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return pathlib.Path(value)


def sources():
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != RTL_PACKAGE)
    return [RTL_PACKAGE] + others


def liberty_files(pdk_root):
    lib_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    libs = {corner: lib_dir / name for corner, name in LIBERTY.items()}
    for path in libs.values():
        if not path.is_file():
            raise FlowError(f"missing Liberty {path}")
    return libs


def write_config(run, pdk_root):
    libs = liberty_files(pdk_root)
    config = run / "config.mk"
    config.write_text(CONFIG.format(
        design=DESIGN, platform=PLATFORM, verilog=" ".join(str(path) for path in sources()),
        sdc=FLOW_DIR / "hutqal.sdc", flow_dir=FLOW_DIR, slow=libs["slow"], fast=libs["fast"]))
    return config, libs


def run_logged(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode:
        tail = "".join(open(log).readlines()[-20:])
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}\n{tail}")


def flow_environment():
    """The environment of the flow's tools, with jemalloc preloaded where the system has it.

    Pin access and the detailed route spend much of their time in the C library's malloc and free. With
    jemalloc the route took a fifth less CPU time and wrote the same routed database.
    """
    env = dict(os.environ)

    # The flow's make runs serially even when a parallel make started this script, because some of
    # its rules need files that they do not name (2_1_floorplan.sdc under make -j2).
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    allocator = ctypes.util.find_library("jemalloc")
    if allocator:
        env["LD_PRELOAD"] = " ".join(filter(None, [allocator, env.get("LD_PRELOAD")]))
    return env


def run_flow(run, config, flow_home, logs):
    # Make runs in the run folder, so that files which the flow's steps leave in their own folder land there.
    # The target is the final report, which writes the routed database and its extraction. The GDS merge of
    # make finish is left out, because nothing here reads the GDS.
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={run}",
               f"NUM_CORES={THREADS}", str(logs / "6_report.log"), "elapsed"]
    run_logged(command, run / "make.log", env=flow_environment(), cwd=run)


def time_corners(run, libs, odb, spef):
    # One Liberty in each session, so that no generated or propagated latency mixes the corners.
    # The sessions run side by side on one thread each.
    sessions = {}
    for corner, liberty in libs.items():
        env = dict(os.environ, HUTQAL_SDC=str(FLOW_DIR / "hutqal.sdc"), HUTQAL_LIBERTY=str(liberty),
                   HUTQAL_ODB=str(odb), HUTQAL_SPEF=str(spef), HUTQAL_CORNER=corner,
                   HUTQAL_REPORT=str(run / f"timing_{corner}.rpt"))
        log = run / f"timing_{corner}.log"
        handle = open(log, "w")
        process = subprocess.Popen(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                    str(FLOW_DIR / "slack.tcl")],
                                   stdout=handle, stderr=subprocess.STDOUT, env=env)
        sessions[corner] = (process, handle, log)
    failed = []
    for corner, (process, handle, log) in sessions.items():
        process.wait()
        handle.close()
        if process.returncode:
            tail = "".join(open(log).readlines()[-20:])
            failed.append(f"openroad failed with status {process.returncode}, see {log}\n{tail}")
    if failed:
        raise FlowError("\n".join(failed))
    return {corner: log.read_text() for corner, (_, _, log) in sessions.items()}


ROUTED_RECORD = "routed.json"


def sources_digest():
    """SHA-256 over the names and contents of the files that the routed design is made from."""
    files = sources() + sorted(FLOW_DIR.glob("*.tcl")) + [FLOW_DIR / "hutqal.sdc", FLOW_DIR / "run.py"]
    digest = hashlib.sha256()
    for path in files:
        digest.update(f"{path.parent.name}/{path.name}".encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def routed_paths(routed):
    results = routed / "results" / PLATFORM / DESIGN / "base"
    logs = routed / "logs" / PLATFORM / DESIGN / "base"
    return results / "6_final.odb", results / "6_final.spef", logs


def route(routed, flow_home, pdk_root):
    """The stock flow from RTL to the routed, extracted design in routed, with a record of its sources."""
    started = time.monotonic()
    if routed.exists():
        shutil.rmtree(routed)
    routed.mkdir(parents=True)
    config, _ = write_config(routed, pdk_root)
    odb, spef, logs = routed_paths(routed)
    run_flow(routed, config, flow_home, logs)
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")
    record = {"sources": sources_digest(), "cpu_s": cpu_s(), "wall_s": time.monotonic() - started}
    (routed / ROUTED_RECORD).write_text(json.dumps(record, indent=1) + "\n")
    print(f"Routed into {routed} in {record['wall_s']:.0f} s, {record['cpu_s']:.0f} CPU s")


def read_record(routed):
    """The route's record, which must exist and name the present sources."""
    path = routed / ROUTED_RECORD
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"no finished route in {routed} ({error}); make routed builds it") from None
    if not isinstance(record, dict) or record.get("sources") != sources_digest():
        raise FlowError(f"the route in {routed} was made from other sources; make routed builds it again")
    return record


def time_routed(routed, run, pdk_root):
    """Timing at the slow and fast corners and the route's violations, once no route is under way.

    A route started by make holds routed's lock until it ends, so this waits for it.
    """
    started = time.monotonic()
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    with open(routed.parent / f"{routed.name}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.monotonic() - started
        record = read_record(routed)
        libs = liberty_files(pdk_root)
        odb, spef, logs = routed_paths(routed)
        timing = time_corners(run, libs, odb, spef)
        route_log = (logs / "5_2_route.log").read_text()
    slow = report.parse_timing(timing["slow"])
    fast = report.parse_timing(timing["fast"])
    route_violations = report.route_violations(route_log)

    print(f"Route in {routed}, timed in {run} with slow {LIBERTY['slow']} and fast {LIBERTY['fast']}, "
          f"final extraction at both")
    print(f"{slow['cells']} cells, {slow['area']:.0f} um2 of cell area, worst paths in {run}/timing_*.rpt")
    report.figure("setup_slack_slow_ns", slow["setup"])
    report.figure("hold_slack_slow_ns", slow["hold"])
    report.figure("setup_slack_fast_ns", fast["setup"])
    report.figure("hold_slack_fast_ns", fast["hold"])
    report.figure("derate_pct", min(slow["derate_pct"], fast["derate_pct"]))
    report.figure("route_violations", route_violations)
    report.figure("antenna_violations", max(slow["antenna"], fast["antenna"]))
    report.figure("route_cpu_s", record["cpu_s"])
    report.figure("route_wall_s", record["wall_s"])
    report.figure("waited_s", waited)
    report.figure("cpu_s", cpu_s())
    report.figure("wall_s", time.monotonic() - started)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("route", "time"),
                        help="route: RTL to the routed design; time: its timing and violations, as the flow bench")
    parser.add_argument("--routed", default=str(ROOT / "build" / "flow" / "routed"), help="the route's folder")
    parser.add_argument("--out", help="timing folder, by default $SIGNOFF_DIR/flow or build/flow/time")
    args = parser.parse_args()

    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    routed = pathlib.Path(args.routed).resolve()
    if args.step == "route":
        route(routed, flow_home, pdk_root)
        return

    # A sign-off run hands the bench its own folder, and a run by hand goes to build/flow/time.
    if args.out:
        run = pathlib.Path(args.out).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        run = ROOT / "build" / "flow" / "time"
    time_routed(routed, run, pdk_root)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, report.ReportError, OSError) as error:
        raise SystemExit(f"flow: {error}")
