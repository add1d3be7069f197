"""The logic through the stock OpenROAD flow on sky130hd, then timing one corner at a time."""

import argparse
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

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70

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
export PRE_GLOBAL_ROUTE_TCL = {flow_dir}/tie_padding.tcl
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


def write_config(run, pdk_root):
    lib_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    libs = {corner: lib_dir / name for corner, name in LIBERTY.items()}
    for path in libs.values():
        if not path.is_file():
            raise FlowError(f"missing Liberty {path}")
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


def run_flow(run, config, flow_home):
    # Make runs in the run folder, so that files which the flow's steps leave in their own folder land there.
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={run}",
               f"NUM_CORES={THREADS}", "finish"]
    run_logged(command, run / "make.log", cwd=run)


def time_corner(run, corner, liberty, odb, spef):
    # One Liberty in each session, so that no generated or propagated latency mixes the corners.
    env = dict(os.environ, HUTQAL_SDC=str(FLOW_DIR / "hutqal.sdc"), HUTQAL_LIBERTY=str(liberty),
               HUTQAL_ODB=str(odb), HUTQAL_SPEF=str(spef), HUTQAL_CORNER=corner,
               HUTQAL_REPORT=str(run / f"timing_{corner}.rpt"))
    log = run / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                str(FLOW_DIR / "slack.tcl")], log, env)
    return log.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR/flow or build/flow/run")
    args = parser.parse_args()

    started = time.monotonic()
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # A sign-off run hands the bench its own folder, and a run by hand goes to build/flow/run.
    if args.out:
        run = pathlib.Path(args.out).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        run = ROOT / "build" / "flow" / "run"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    config, libs = write_config(run, pdk_root)
    run_flow(run, config, flow_home)

    results = run / "results" / PLATFORM / DESIGN / "base"
    logs = run / "logs" / PLATFORM / DESIGN / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")

    slow = report.parse_timing(time_corner(run, "slow", libs["slow"], odb, spef))
    fast = report.parse_timing(time_corner(run, "fast", libs["fast"], odb, spef))
    route_violations = report.route_violations((logs / "5_2_route.log").read_text())

    print(f"Flow at {run}, slow {LIBERTY['slow']}, fast {LIBERTY['fast']}, final extraction at both")
    print(f"{slow['cells']} cells, {slow['area']:.0f} um2 of cell area, worst paths in {run}/timing_*.rpt")
    report.figure("setup_slack_slow_ns", slow["setup"])
    report.figure("hold_slack_slow_ns", slow["hold"])
    report.figure("setup_slack_fast_ns", fast["setup"])
    report.figure("hold_slack_fast_ns", fast["hold"])
    report.figure("derate_pct", min(slow["derate_pct"], fast["derate_pct"]))
    report.figure("route_violations", route_violations)
    report.figure("antenna_violations", max(slow["antenna"], fast["antenna"]))
    report.figure("cpu_s", cpu_s())
    report.figure("wall_s", time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, report.ReportError, OSError) as error:
        raise SystemExit(f"flow: {error}")
