#!/usr/bin/env python3
"""mendac_ctrl through the OpenROAD flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
THREADS = 2

# Time one corner a session, as sign-off does
STA_SCRIPT = """\
source $::env(FLOW_VARS)
foreach library $::env([string toupper $::env(FLOW_CORNER)]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

SLACK = re.compile(r"^worst slack (max|min) (.*)$", re.MULTILINE)
WARNING = re.compile(r"^\[(?:WARNING|ERROR) .*$", re.MULTILINE)
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def slacks(text):
    """Worst setup and hold slack in one corner's timing report"""
    # Refuse a warning, because the timer warns and goes on where the constraints name nothing
    warning = WARNING.search(text)
    if warning:
        raise FlowError(f"the timer warned: {warning.group(0)}")

    found = {}
    for side, value in SLACK.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unreadable worst {side} slack '{value.strip()}'") from None
        if side in found or not math.isfinite(number):
            raise FlowError(f"worst {side} slack given twice or not finite")
        found[side] = number
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack")
    return found["max"], found["min"]


def violations(text):
    """Routing DRC and antenna violations in the detailed route's metrics"""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    counts = [metrics.get(key) if isinstance(metrics, dict) else None for key in ROUTE_KEYS]
    for key, count in zip(ROUTE_KEYS, counts):
        if type(count) is not int or count < 0:
            raise FlowError(f"no count {key} in the route metrics")
    return sum(counts)


def figures(reports, route):
    """Worst figures over the corners' timing reports and the route metrics"""
    setups, holds = [], []
    for corner, path in zip(CORNERS, reports):
        setup, hold = slacks(Path(path).read_text())
        print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", file=sys.stderr)
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds), violations(Path(route).read_text())


def run(command, log, **options):
    with open(log, "w") as stream:
        if subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options).returncode:
            raise FlowError(f"{command[0]} failed, see {log}")


def flow(work):
    """Run every stage of the stock flow, then time the final layout at each corner"""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    make = ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    # Start from an empty work folder
    shutil.rmtree(work, ignore_errors=True)
    (work / "logs").mkdir(parents=True)

    # Run the stages
    for stage in STAGES:
        print(f"flow: {stage}", file=sys.stderr, flush=True)
        run(make + [stage], work / "logs" / f"make_{stage}.log", cwd=work)
    run(make + ["vars"], work / "logs" / "make_vars.log", cwd=work)

    # Time each corner
    variant = Path("sky130hd", "mendac_ctrl", "base")
    script = work / "sta.tcl"
    script.write_text(STA_SCRIPT)
    reports = []
    for corner in CORNERS:
        print(f"flow: timing at the {corner} corner", file=sys.stderr, flush=True)
        environment = dict(os.environ, FLOW_CORNER=corner, FLOW_VARS=str(work / "objects" / variant / "vars.tcl"))
        reports.append(work / f"sta_{corner}.rpt")
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(script)],
            reports[-1], cwd=work, env=environment)
    return reports, work / "logs" / variant / "5_2_route.json"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parse", nargs=3, metavar=("SLOW", "FAST", "ROUTE"),
                        help="only read a slow and a fast timing report and the route metrics")
    arguments = parser.parse_args()
    try:
        if arguments.parse:
            reports, route = arguments.parse[:2], arguments.parse[2]
        else:
            output = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
            reports, route = flow(output / "orfs")
        setup, hold, count = figures(reports, route)
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
