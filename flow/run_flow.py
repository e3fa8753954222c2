#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

import flow_reports
from flow_reports import ReportError

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
NUM_CORES = 2
STAGE_FOLDERS = ("logs", "objects", "reports", "results")


def run(command, log, **options):
    with open(log, "w") as handle:
        finished = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, **options)
    if finished.returncode != 0:
        raise ReportError(f"{command[0]} exited with {finished.returncode}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise ReportError("FLOW_HOME and PDK_ROOT must be set")

    # A run starts clean, because make would keep results built from an older RTL
    work.mkdir(parents=True, exist_ok=True)
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    # Yosys's abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"NUM_CORES={NUM_CORES}"]

    # FLOW AND DRC
    run(make, work / "flow.log", cwd=work, env=environment)
    run(make + ["drc"], work / "drc.log", cwd=work, env=environment)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    printed = subprocess.run(make + [f"print-{name}" for name in names], cwd=work, env=environment,
                             capture_output=True, text=True)
    if printed.returncode != 0:
        raise ReportError(f"make could not print its variables:\n{printed.stderr}")
    variables = flow_reports.make_variables(printed.stdout, names)
    results = work / variables["RESULTS_DIR"]
    reports = work / variables["REPORTS_DIR"]
    logs = work / variables["LOG_DIR"]

    violations = (flow_reports.route_violations(logs / "5_2_route.json")
                  + flow_reports.drc_items(reports / "6_drc.lyrdb"))

    # TIMING
    # Each corner is timed in a session of its own with only its Liberty loaded.
    corners = []
    for corner in flow_reports.CORNERS:
        report = work / f"slack_{corner}.txt"
        report.unlink(missing_ok=True)
        timing_environment = dict(
            environment,
            CORNER_NAME=corner,
            CORNER_LIBS=variables[f"{corner.upper()}_LIB_FILES"],
            ROUTED_DB=str(results / "6_final.odb"),
            ROUTED_SPEF=str(results / "6_final.spef"),
            SIGN_OFF_SDC=str(FLOW / "constraint.sdc"),
            SLACK_REPORT=str(report),
        )
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "corner_timing.tcl")],
            work / f"timing_{corner}.log", cwd=work, env=timing_environment)
        corners.append(flow_reports.corner_slack(report))

    setup, hold = flow_reports.worst_slack(corners)
    for corner in corners:
        print(f"{corner['corner']} corner: setup slack {corner['setup_slack_ns']:.4f} ns, "
              f"hold slack {corner['hold_slack_ns']:.4f} ns over {corner['endpoints']} endpoints",
              file=sys.stderr)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
