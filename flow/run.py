#!/usr/bin/env python3
"""Stock ORFS flow of the calibration logic, with its route violations and worst slacks."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "gyrelle_cal.sdc")
SLACK_SCRIPT = os.path.join(ROOT, "flow", "slack.tcl")
STAGE_PATH = os.path.join("sky130hd", "gyrelle_cal", "base")
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path} has no count under {key}")
    return value


def route_violations(route_metrics, drc_report):
    """Detailed-route DRC plus antenna violations of the routed design.

    The DRC count is the router's last iteration in 5_2_route.json, and it must
    agree with the violations listed in 5_route_drc.rpt (empty when clean). The
    antenna count is the violating nets of the check_antennas run that ends the
    route stage, from the same JSON.
    """
    try:
        metrics = json.loads(read_text(route_metrics))
    except json.JSONDecodeError as error:
        raise ReportError(f"{route_metrics} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{route_metrics} holds no metrics")
    drc = metric(metrics, "detailedroute__route__drc_errors", route_metrics)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", route_metrics)

    listed = len(re.findall(r"^\s*violation type:", read_text(drc_report), re.MULTILINE))
    if listed != drc:
        raise ReportError(f"{drc_report} lists {listed} violations against {drc} in {route_metrics}")
    return drc + antenna


def corner_slack(log_path):
    """Worst setup and hold slack in ns, from one corner's slack.tcl log."""
    text = read_text(log_path)
    found = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^worst {kind} slack = (\S+)$", text, re.MULTILINE)
        if not match:
            raise ReportError(f"{log_path} has no worst {kind} slack")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value):
            raise ReportError(f"{log_path} has no finite {kind} slack ({match.group(1)})")
        found[kind] = value
    return found


def instance_counts(report_metrics):
    try:
        metrics = json.loads(read_text(report_metrics))
    except json.JSONDecodeError as error:
        raise ReportError(f"{report_metrics} is not JSON: {error}") from error
    total = metric(metrics, "finish__design__instance__count__stdcell", report_metrics)
    taps = metric(metrics, "finish__design__instance__count__class:tap_cell", report_metrics)
    registers = metric(metrics, "finish__design__instance__count__class:sequential_cell", report_metrics)
    return total - taps, registers


def run_logged(command, log_path, env, cwd):
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise ReportError(f"{' '.join(command[:2])} failed with status {status}, log in {log_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)

    run_dir = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    work = os.path.join(run_dir, "orfs")
    results = os.path.join(work, "results", STAGE_PATH)
    reports = os.path.join(work, "reports", STAGE_PATH)
    logs = os.path.join(work, "logs", STAGE_PATH)
    liberty_dir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

    # Yosys's abc hangs on long TMPDIR paths, so every tool gets /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("NUM_CORES", "3")
    flow_home = env.get("FLOW_HOME", "/opt/orfs/flow")

    try:
        # fresh run, so no stage is taken from an earlier one
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        start = time.monotonic()
        run_logged(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                    f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={env['NUM_CORES']}"],
                   os.path.join(run_dir, "flow.log"), env, work)
        minutes = (time.monotonic() - start) / 60

        # OpenSTA on 6_final.odb with the flow's OpenRCX parasitics, one Liberty to each openroad process
        slacks = {}
        for corner, liberty in LIBERTY.items():
            corner_env = dict(env, FLOW_RESULTS=results, FLOW_SDC=SDC,
                              FLOW_LIBERTY=os.path.join(liberty_dir, liberty))
            log_path = os.path.join(run_dir, f"slack_{corner}.log")
            run_logged(["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", SLACK_SCRIPT],
                       log_path, corner_env, work)
            slacks[corner] = corner_slack(log_path)

        violations = route_violations(os.path.join(logs, "5_2_route.json"),
                                      os.path.join(reports, "5_route_drc.rpt"))
        cells, registers = instance_counts(os.path.join(logs, "6_report.json"))
    except ReportError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    for corner, found in slacks.items():
        print(f"{corner} corner: setup slack {found['setup']:.3f} ns, hold slack {found['hold']:.3f} ns")
    print(f"{cells} cells ({registers} registers) besides tap cells, flow took {minutes:.1f} minutes")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(found['setup'] for found in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold'] for found in slacks.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
