"""Gated counter through the kit's OpenROAD flow, run by sign-off as a command.

python -m imara.flow
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "gated_counter" / "base"
SLACK_REPORT = "6_corner_slack.rpt"
ROUTE_LOG = "5_2_route.log"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}

# OpenSTA gives about 1e30 as the slack of a corner without a constrained path
NO_PATH = 1e29

STARTED = re.compile(r"^Running (\S+), stage (\S+)")
LOGGED = re.compile(r"(?:/synth\.sh \S+|\| tee) \S*/logs/\S*/(\w+)\.log\s*$")
ELAPSED = re.compile(r"^Elapsed time: (\S+?)\[h:\]min:sec")
FAILED = re.compile(r"\[ERROR|^Error|\berror:|\*\*\* ")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTED = re.compile(r"\[INFO DRT-0198\] Complete detail routing")


class FlowError(RuntimeError):
    """A flow run or a report that gives no figure."""


def read_corner_slack(text, source="the slack report"):
    """Setup and hold slack of each corner, keyed (corner, check), from the flow's corner report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] not in CHECKS:
            raise FlowError(f"line {number} of {source} cannot be read: '{line.strip()[:80]}'")
        corner, check, value = words
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"line {number} of {source} has no number: '{line.strip()[:80]}'") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise FlowError(f"{source} gives {check} slack {value} at {corner}, so no path was timed there")
        if (corner, check) in slacks:
            raise FlowError(f"{source} gives {check} slack at {corner} twice")
        slacks[(corner, check)] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{source} has no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """The least slack of one check over the corners, with its corner."""
    corner = min(CORNERS, key=lambda name: slacks[(name, check)])
    return slacks[(corner, check)], corner


def read_route_violations(text, source="the route log"):
    """Violations left by the last detailed-route pass that completed."""
    lines = text.splitlines()
    finished = [index for index, line in enumerate(lines) if ROUTED.search(line)]
    if not finished:
        raise FlowError(f"{source} shows no completed detailed routing")
    for line in reversed(lines[:finished[-1]]):
        match = VIOLATIONS.search(line)
        if match:
            return int(match[1])
    raise FlowError(f"{source} gives no violation count before its routing completed")


def read_file(path):
    """Text of one report, refused when the flow left none."""
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{shown(path)} cannot be read: {error.strerror}") from None


def shown(path):
    """A path relative to the project where it lies inside it."""
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def figures(work):
    """The three figures with the lines that say where each came from."""
    slack_report = work / "reports" / STAGE / SLACK_REPORT
    route_log = work / "logs" / STAGE / ROUTE_LOG
    slacks = read_corner_slack(read_file(slack_report), shown(slack_report))
    violations = read_route_violations(read_file(route_log), shown(route_log))
    notes, values = [], {}
    for check, name in CHECKS.items():
        slack, corner = worst(slacks, check)
        each = ", ".join(f"{other} {slacks[(other, check)]:.4f} ns" for other in CORNERS)
        notes.append(f"{check} slack from {shown(slack_report)}: {each}, worst at {corner}")
        values[name] = slack
    notes.append(f"route violations from {shown(route_log)}: {violations} after the last detailed-route pass")
    values["route_violations"] = violations
    return notes, values


def run_flow(log_path):
    """Run flow/run.sh, keep its whole output in log_path and print the stage lines and errors."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(SCRIPT)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            log.flush()
            line = line.rstrip()
            started = STARTED.match(line)
            logged = LOGGED.search(line)
            elapsed = ELAPSED.match(line)
            if started:
                print(f"flow: stage {started[2]} ({started[1]})", flush=True)
            elif logged:
                print(f"flow: stage {logged[1]}", flush=True)
            elif elapsed:
                print(f"flow:   took {elapsed[1]}", flush=True)
            elif line.startswith("flow:"):
                print(line, flush=True)
            elif FAILED.search(line):
                print(f"flow: {line}", file=sys.stderr, flush=True)
        return process.wait()


def main(argv=None):
    argparse.ArgumentParser(description="Run the gated counter through the OpenROAD flow and print its slack and "
                            "route figures.").parse_args(argv)
    log_path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "flow.log"
    print(f"running {shown(SCRIPT)}, whole output in {shown(log_path)}", flush=True)

    started = time.monotonic()
    try:
        log_path.parent.mkdir(parents=True, exist_ok=True)
        status = run_flow(log_path)
    except OSError as error:
        print(f"error: the flow could not be run: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - started) / 60
    if status != 0:
        print(f"error: the flow failed with status {status} after {minutes:.1f} min, see {shown(log_path)}", file=sys.stderr)
        return 1
    print(f"flow: routed and reported in {minutes:.1f} min", flush=True)

    try:
        notes, values = figures(WORK)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
