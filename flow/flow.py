#!/usr/bin/env python3
import argparse
import json
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "nt_trimchain"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def parse_corner_slack(text):
    """{corner: {"setup": ns, "hold": ns}} from the report written by corner_slack.tcl."""
    corners = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] == "corner":
            current = corners.setdefault(words[1], {})
            continue
        if len(words) != 2 or words[0] not in ("setup", "hold") or current is None:
            raise FlowError(f"corner slack report, line {number}: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise FlowError(f"corner slack report, line {number}: {line!r}") from None
        # The timer gives 1e30 when nothing is timed.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"corner slack report, line {number}: no path timed")
        if words[0] in current:
            raise FlowError(f"corner slack report, line {number}: {words[0]} given twice")
        current[words[0]] = value
    return corners


def worst_slack(corners, names=CORNERS):
    """Worst setup and hold slack over the named corners, each of which must be whole."""
    for name in names:
        if set(corners.get(name, {})) != {"setup", "hold"}:
            raise FlowError(f"no setup and hold slack for the {name} corner")
    setup = min(corners[name]["setup"] for name in names)
    hold = min(corners[name]["hold"] for name in names)
    return setup, hold


def route_violations(metrics_text, drc_text):
    """Violations after detailed routing. The metric and the DRC report must agree."""
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("no detailedroute__route__drc_errors in the route metrics") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route violation count {count!r} is not a count")
    listed = sum(1 for line in drc_text.splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the route metrics give {count} violations, the DRC report {listed}")
    return count


def check_flow_python(python):
    """The flow runs its own scripts with $PYTHON_EXE, and they import PyYAML."""
    try:
        probe = subprocess.run([python, "-c", "import yaml"], capture_output=True)
    except OSError as error:
        raise FlowError(f"the flow's Python {python} cannot run: {error}")
    if probe.returncode != 0:
        raise FlowError(f"the flow's Python {python} has no PyYAML")


def run_flow(work):
    check_flow_python(os.environ.get("PYTHON_EXE") or "/usr/bin/python3")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={work}",
               f"NATIS_ROOT={ROOT}",
               "NUM_CORES=1",
               "finish"]
    log_path = os.path.join(work, "make.log")
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {log_path}")


def figures(work):
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    violations = route_violations(read(os.path.join(logs, "5_2_route.json")),
                                  read(os.path.join(reports, "5_route_drc.rpt")))
    setup, hold = worst_slack(parse_corner_slack(read(os.path.join(reports,
                                                                   "6_corner_slack.rpt"))))
    return violations, setup, hold


def main():
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on the trim chain")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args()
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "flow")

    try:
        if not args.reports_only:
            run_flow(work)
        violations, setup, hold = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
