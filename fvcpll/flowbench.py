"""Control logic flow bench"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from fvcpll import simulator

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")

# agreement between the corner report and the flow's own worst slack, in ns
SLACK_TOLERANCE = 0.001


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def number(value, path, what):
    if isinstance(value, bool):
        raise FlowError(f"{path}: {what} is not a number ({value!r})")
    try:
        figure = float(value)
    except (TypeError, ValueError):
        raise FlowError(f"{path}: {what} is not a number ({value!r})") from None
    if figure != figure or figure in (float("inf"), float("-inf")):
        raise FlowError(f"{path}: {what} is not a finite number ({value!r})")
    return figure


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    return number(metrics[key], path, key)


def corner_slacks(path):
    """Worst setup and hold slack of each corner from the corner report."""
    slacks = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] in CORNERS and fields[1] in ("setup", "hold"):
            slacks[fields[0], fields[1]] = number(fields[2], path, f"{fields[1]} slack at {fields[0]}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"{path}: no {check} slack at {corner}")
    return slacks


def drc_report_count(path):
    """Violations listed in the detailed router's DRC report, which is empty when clean."""
    return len(re.findall(r"^\s*violation type:", read_text(path), re.M))


def read_run(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE

    # worst slack over both corners after routing and extraction
    final = logs / "6_report.json"
    metrics = read_metrics(final)
    setup = metric(metrics, "finish__timing__setup__ws", final)
    hold = metric(metrics, "finish__timing__hold__ws", final)

    # slack at each corner, checked against the worst
    corners = reports / "6_corners.rpt"
    slacks = corner_slacks(corners)
    for check, worst in (("setup", setup), ("hold", hold)):
        lowest = min(slacks[corner, check] for corner in CORNERS)
        if abs(lowest - worst) > SLACK_TOLERANCE:
            raise FlowError(f"{corners}: worst {check} slack {lowest:.4f} ns disagrees with "
                            f"{final.name} ({worst:.4f} ns)")

    # violations left by the detailed router
    route = logs / "5_2_route.json"
    violations = metric(read_metrics(route), "detailedroute__route__drc_errors", route)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{route}: detailedroute__route__drc_errors is not a count ({violations})")
    listed = drc_report_count(reports / "5_route_drc.rpt")
    if listed != int(violations):
        raise FlowError(f"{reports / '5_route_drc.rpt'}: lists {listed} violations, "
                        f"{route.name} counts {int(violations)}")

    # size of the routed block
    cells = metric(metrics, "finish__design__instance__count__stdcell", final)
    area = metric(metrics, "finish__design__die__area", final)

    return {"setup": setup, "hold": hold, "violations": int(violations), "corners": slacks,
            "cells": int(cells), "die_area": area}


def run_flow(work):
    """Runs the flow script, keeps its log in the work folder, prints each step."""
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    print(f"flowbench: running {SCRIPT.relative_to(ROOT)}, log in {log.relative_to(ROOT)}", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["bash", str(SCRIPT)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            step = re.match(r"Running (\S+), stage (\S+)", line)
            if step:
                print(f"flowbench: step {step.group(2)} ({step.group(1)})", flush=True)
        code = process.wait()
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flowbench: flow ended with code {code} after {wall:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)
    if code != 0:
        raise FlowError(f"flow script failed with code {code}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", action="store_true", help="read an existing run, do not run the flow")
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder")
    args = parser.parse_args(argv)
    os.nice(simulator.YIELD_NICENESS)

    try:
        if not args.read:
            run_flow(args.work)
        print(f"flowbench: reading the reports in {args.work}", flush=True)
        figures = read_run(args.work)
    except FlowError as error:
        print(f"flowbench: FAIL: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"flowbench: {figures['cells']} cells, die {figures['die_area']:.0f} um2", flush=True)
    for corner in CORNERS:
        print(f"flowbench: {corner}: setup slack {figures['corners'][corner, 'setup']:.4f} ns, "
              f"hold slack {figures['corners'][corner, 'hold']:.4f} ns", flush=True)
    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"route_violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
