#!/usr/bin/env python3
# ==============================================================================
# flow.py    controller through the stock OpenROAD flow
# ==============================================================================
"""Routing violations and worst slack of the controller from ORFS."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX_DIR = PDK_ROOT / "sky130A/libs.tech/openlane"

CONFIG = Path("flow/config.mk")
SDC = Path("flow/constraint.sdc")
SLACK_TCL = Path("flow/slack.tcl")
DESIGN = "ramp_controller"
PLATFORM = "sky130hd"
THREADS = 2
FLOW_MINUTES = 15
STA_MINUTES = 2

# Liberty corner and extraction rules of each timing corner
CORNERS = {
    "slow": ("ss_100C_1v60", "max"),
    "fast": ("ff_n40C_1v95", "min"),
}


class FlowError(Exception):
    """A step failed, or a report is missing or unreadable."""


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------
def run(argv, log, cwd, env, minutes):
    """Run a tool with its output in log, and raise FlowError unless it ends cleanly."""
    with open(log, "w") as stream:
        try:
            done = subprocess.run([str(word) for word in argv], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(argv[0]).name} had not finished after {minutes} minutes, see {log}") from None
        except OSError as error:
            raise FlowError(f"{argv[0]} did not start: {error}") from None
    if done.returncode != 0:
        raise FlowError(f"{Path(argv[0]).name} exited with {done.returncode}, see {log}")


def run_flow(root, work):
    """Run ORFS from synthesis to the final report in a fresh folder."""
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    env = os.environ | {"FLOW_HOME": str(FLOW_HOME), "PDK_ROOT": str(PDK_ROOT)}

    # Drop an outer make's flags, which would otherwise reach the flow's own.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)

    # Run from the work folder, because some steps write into the current one.
    run(["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={orfs}",
         f"NUM_CORES={THREADS}"], work / "flow.log", orfs, env, FLOW_MINUTES)

    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.gds", logs / "6_report.log"):
        if not path.is_file():
            raise FlowError(f"the flow ended without {path}")
    return results, logs


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def route_violations(logs):
    """DRC violations left by the detailed router."""
    metrics = logs / "5_2_route.json"
    try:
        count = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no detailed-route violation count in {metrics}: {error}") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"unreadable detailed-route violation count {count!r} in {metrics}")
    return count


def corner_slack(root, work, results, corner):
    """Worst setup and hold slack at one corner, on freshly extracted parasitics."""
    lib, rules = CORNERS[corner]
    env = os.environ | {
        "CORNER_LIB": str(LIB_DIR / f"sky130_fd_sc_hd__{lib}.lib"),
        "CORNER_RCX": str(RCX_DIR / f"rules.openrcx.sky130A.{rules}.calibre"),
        "CORNER_SPEF": str(work / f"{corner}.spef"),
        "FINAL_ODB": str(results / "6_final.odb"),
        "CONTROLLER_SDC": str(root / SDC),
    }
    log = work / f"slack_{corner}.log"
    run(["openroad", "-no_init", "-threads", THREADS, "-exit", root / SLACK_TCL], log, work, env, STA_MINUTES)

    text = log.read_text(errors="replace")
    if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"OpenROAD reported an error at the {corner} corner, see {log}")
    slack = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no single {kind} slack line in {log}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {kind} slack {found[0]!r} in {log}") from None
        # An unconstrained design reports an infinite slack.
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{kind} slack {found[0]} at the {corner} corner is not a path's")
        slack[kind] = value
    return slack


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for path in (CONFIG, SDC, SLACK_TCL):
        if not (root / path).is_file():
            raise FlowError(f"{path} is missing; run from the project root")

    results, logs = run_flow(root, work)
    violations = route_violations(logs)
    slacks = [corner_slack(root, work, results, corner) for corner in CORNERS]

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slack['setup'] for slack in slacks):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'] for slack in slacks):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
