#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "dunlin_seq.sdc"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "dunlin_seq"
CORNERS = ("slow", "fast")
CORES = 2

# Back-stops only, since the router stops after a set number of iterations
FLOW_TIMEOUT_S = 25 * 60
TIMING_TIMEOUT_S = 5 * 60


class FlowError(Exception):
    pass


def run(command, log, timeout, env, cwd):
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT,
                                   env=env, cwd=cwd, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}")
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number")
    # OpenSTA gives an infinite slack where no path is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what}: {text} means no constrained path")
    return value


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME))
    make = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # FLOW
    run(make, work / "flow.log", FLOW_TIMEOUT_S, env, work)

    # LIBERTY OF EACH CORNER, AS THE FLOW SAW IT
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    run(make + [f"print-{name}" for name in names], work / "libs.log", 60, env, work)
    printed = (work / "libs.log").read_text()
    libs = {}
    for corner, name in zip(CORNERS, names):
        found = re.search(rf"^{name}: *(\S+) *$", printed, re.M)
        if not found or not Path(found.group(1)).is_file():
            raise FlowError(f"{name} is not one readable Liberty file: see {work / 'libs.log'}")
        libs[corner] = found.group(1)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")

    # ROUTE VIOLATIONS
    route_metrics = logs / "5_2_route.json"
    route_report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    try:
        violations = json.loads(route_metrics.read_text())["detailedroute__route__drc_errors"]
        listed = route_report.read_text().count("violation type:")
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"cannot read the route violations: {error}")
    if not isinstance(violations, int) or violations != listed:
        raise FlowError(f"the router counts {violations} violations and lists {listed} in {route_report}")
    figures = {"route_violations": violations}

    # TIMING, ONE CORNER A SESSION
    for corner in CORNERS:
        log = work / f"timing_{corner}.log"
        corner_env = dict(env, TIMING_LIB=libs[corner], TIMING_ODB=str(odb),
                          TIMING_SPEF=str(spef), TIMING_SDC=str(SDC),
                          TIMING_REPORT=str(work / f"timing_{corner}.rpt"))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
             str(FLOW_DIR / "timing.tcl")], log, TIMING_TIMEOUT_S, corner_env, work)
        text = log.read_text()
        for check in ("setup", "hold"):
            found = re.search(rf"^{check}_slack_ns = (\S+)$", text, re.M)
            if not found:
                raise FlowError(f"no {check} slack in {log}")
            figures[f"{check}_slack_{corner}_ns"] = number(found.group(1), f"{check} slack, {corner}")

    # DESIGN SIZE
    final_metrics = logs / "6_report.json"
    try:
        metrics = json.loads(final_metrics.read_text())
        figures["cell_count"] = int(metrics["finish__design__instance__count__stdcell"])
        figures["core_area_um2"] = float(metrics["finish__design__core__area"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"cannot read the design size from {final_metrics}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
