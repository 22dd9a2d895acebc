#!/usr/bin/env python3
import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kauri import flow_report as fr  # noqa: E402
from kauri.runs import run_minutes, set_priority  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX_RULES = PDK_ROOT / "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/kauri_ctrl.sdc"
TIMING_SCRIPT = ROOT / "flow/time_corner.tcl"

# Each corner is timed alone, with the extraction rules that make it worst: maximum RC for setup at
# slow, minimum RC for hold at fast. The typical session gives power and area for the datasheet.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "nom"),
}
JUDGED = ("slow", "fast")

# The run's priority counts its chain, about its wall time on its own 2 cores, rather than the 25
# CPU minutes that the two threads share.
SERIAL_MINUTES = 14.0
FLOW_LIMIT_S = 90 * 60
TIMING_LIMIT_S = 5 * 60


class FlowError(RuntimeError):
    """A flow run that can't give its figures."""


def run(command, log, limit, cwd, env):
    """Run a command with its output in log; on a time-out its whole process group is ended."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{command[0]} passed its limit of {limit / 60:.0f} minutes, see {log}") from None
    if code:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-5:]
        raise FlowError(f"{command[0]} exited with {code}, see {log}: " + " | ".join(tail))


def flow(folder, cores, reuse):
    work = folder / "work"
    if work.exists() and not reuse:
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    # A long TMPDIR can hang Yosys's abc.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    run(command, folder / "flow.log", FLOW_LIMIT_S, work, env)
    return work


def time_corner(folder, work, name, cores):
    liberty, rules = CORNERS[name]
    results = work / "results/sky130hd/kauri_ctrl/base"
    env = dict(os.environ, TMPDIR="/tmp",
               KAURI_LIB=str(LIBERTY / liberty),
               KAURI_ODB=str(results / "6_final.odb"),
               KAURI_RCX=str(Path(str(RCX_RULES).format(rules))),
               KAURI_SDC=str(SDC),
               KAURI_SPEF=str(folder / f"{name}.spef"),
               KAURI_PATHS=str(folder / f"paths_{name}.rpt"))
    for key in ("KAURI_LIB", "KAURI_ODB", "KAURI_RCX"):
        if not Path(env[key]).is_file():
            raise FlowError(f"no file {env[key]} for the {name} corner")
    log = folder / f"timing_{name}.log"
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(cores), str(TIMING_SCRIPT)], log,
        TIMING_LIMIT_S, folder, env)
    return fr.corner(fr.read(log, f"{name} timing log"))


def routing(work):
    reports = work / "reports/sky130hd/kauri_ctrl/base"
    logs = work / "logs/sky130hd/kauri_ctrl/base"
    log = fr.read(logs / "5_2_route.log", "detailed routing log")
    drc = fr.route_violations(fr.read(reports / "5_route_drc.rpt", "DRC report"), log)
    return drc, fr.antenna_violations(log)


def figures(folder, cores, reuse):
    work = flow(folder, cores, reuse)
    drc, antennas = routing(work)
    corners = {name: time_corner(folder, work, name, cores) for name in CORNERS}

    setup, setup_corner = fr.worst(corners, "setup_slack_ns", JUDGED)
    hold, hold_corner = fr.worst(corners, "hold_slack_ns", JUDGED)
    typical = corners["typical"]
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}; paths in {folder}/paths_*.rpt")
    found = {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": drc + antennas,
             "route_drc_violations": drc, "route_antenna_violations": antennas}
    for name, values in corners.items():
        found[f"setup_slack_{name}_ns"] = values["setup_slack_ns"]
        found[f"hold_slack_{name}_ns"] = values["hold_slack_ns"]
        found[f"power_{name}_mw"] = values["power_mw"]
    found["cells"] = typical["cells"]
    found["area_um2"] = typical["area_um2"]
    return found


def main():
    parser = argparse.ArgumentParser(description="kauri_ctrl through the stock OpenROAD flow, timed at slow and fast")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/flow")))
    parser.add_argument("--reuse", action="store_true", help="keep the flow's results that make finds up to date")
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cores = int(os.environ.get("NUM_CORES", "2"))
    started = time.time()
    set_priority(SERIAL_MINUTES)
    try:
        found = figures(folder, cores, arguments.reuse)
    except (FlowError, fr.FlowReportError, OSError, ValueError) as error:
        print(f"flow could not run: {error}", flush=True)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for name, value in run_minutes("flow", started).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
