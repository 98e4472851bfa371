#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "benches/nt_trimchain_tb.sv"
RTL = ("rtl/nt_trimreg.sv", "rtl/nt_trimchain.sv")
MODEL = "model/nt_channel_model.sv"
PARAMETERS = "model/parameters_tt.txt"
SUMMARY = re.compile(
    r"summary checks=(\d+) failures=(\d+) reset_samples=(\d+) reset_unknowns=(\d+)")


class LogicError(Exception):
    pass


def parse_summary(text):
    """Figures from the testbench's log. The summary must be whole and agree with the
    FAIL and UNKNOWN lines above it."""
    lines = text.splitlines()
    summaries = [line.strip() for line in lines if line.strip().startswith("summary")]
    if len(summaries) != 1:
        raise LogicError(f"expected one summary line, found {len(summaries)}")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise LogicError(f"garbled summary line: {summaries[0]!r}")
    checks, failures, reset_samples, reset_unknowns = (int(group) for group in match.groups())

    if checks == 0 or reset_samples == 0:
        raise LogicError(f"the bench ran {checks} checks and {reset_samples} reset samples")
    listed_failures = sum(1 for line in lines if line.startswith("FAIL"))
    listed_unknowns = sum(1 for line in lines if line.startswith("UNKNOWN"))
    if listed_failures != failures or listed_unknowns != reset_unknowns:
        raise LogicError(
            f"summary says {failures} failures and {reset_unknowns} unknowns, "
            f"the log lists {listed_failures} and {listed_unknowns}")
    return {"failures": failures, "reset_unknowns": reset_unknowns}


def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} did not start: {error}") from error
    with open(log_path, "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(rtl, work, parameters):
    for path in (os.path.join(ROOT, BENCH), os.path.join(ROOT, MODEL), parameters, *rtl):
        if not os.path.isfile(path):
            raise LogicError(f"{path}: missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "nt_trimchain_tb.vvp")
    run(["iverilog", "-g2012", "-o", image, BENCH, MODEL, *rtl],
        os.path.join(work, "iverilog.log"))
    return run(["vvp", "-n", image, f"+params={parameters}"], os.path.join(work, "vvp.log"))


def main():
    parser = argparse.ArgumentParser(description="Trim chain testbench in Icarus")
    parser.add_argument("--rtl", nargs="+", default=[os.path.join(ROOT, path) for path in RTL],
                        help="register and chain sources")
    parser.add_argument("--params", default=os.path.join(ROOT, PARAMETERS),
                        help="channel model parameters")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR")
                           or os.path.join(ROOT, "build", "logic"))

    try:
        rtl = [os.path.abspath(path) for path in args.rtl]
        figures = parse_summary(simulate(rtl, work, os.path.abspath(args.params)))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
