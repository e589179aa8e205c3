#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
DESIGN = "sky130hd/rcb_seq/base"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
# A stage takes under a minute here, so the limit only stops a hung tool
STAGE_TIMEOUT_S = 3600
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    """The flow failed, or a report is missing or can't be parsed."""


def say(text):
    print(f"seqflow: {text}", flush=True)


# Parsing

def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite (no constrained path?)")
    return value


def parse_worst_slack(text):
    """(setup, hold) slack in ns from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*worst slack (max|min) (\S+)\s*", line)
        if not match:
            continue
        side, value = match.groups()
        if side in found:
            raise FlowError(f"worst slack {side} reported twice")
        found[side] = parse_number(value, f"worst slack {side}")
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise FlowError(f"no 'worst slack {' '.join(missing)}' line in the timing report")
    return found["max"], found["min"]


def worst_of_corners(slacks):
    """Worst setup and worst hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner timed")
    return (min(setup for setup, _ in slacks.values()),
            min(hold for _, hold in slacks.values()))


def parse_route_violations(text):
    """The detailed router's final violation count from its metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics have no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is {count!r}, not a count")
    return count


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# Flow

def work_folder(argv):
    named = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not named:
        raise FlowError("no work folder: set SIGNOFF_DIR or name one on the command line")
    return Path(named).resolve()


def make(flow_home, work_home, log, *arguments):
    command = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work_home}", *arguments]
    with open(log, "a") as out:
        out.write("$ " + " ".join(command) + "\n")
        out.flush()
        try:
            done = subprocess.run(command, cwd=work_home, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=STAGE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"make {arguments[0]} ran over {STAGE_TIMEOUT_S} s (log {log})") from None
    if done.returncode != 0:
        raise FlowError(f"make {arguments[0]} failed with exit {done.returncode} (log {log})")


def run_flow(flow_home, work_home, log):
    for stage in STAGES:
        start = time.monotonic()
        say(f"{stage} ...")
        make(flow_home, work_home, log, stage)
        say(f"{stage} done in {time.monotonic() - start:.0f} s")


def time_corners(flow_home, work_home, log):
    slacks = {}
    for corner in CORNERS:
        say(f"timing 6_final.odb at the {corner} corner alone")
        make(flow_home, work_home, log, "run", f"RUN_SCRIPT={FLOW / 'final_timing.tcl'}",
             f"RUN_LOG_NAME_STEM=seq_timing_{corner}", f"SEQ_CORNER={corner}")
        report = work_home / "reports" / DESIGN / f"seq_timing_{corner}.rpt"
        slacks[corner] = parse_worst_slack(read_report(report))
        say(f"{corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns")
    return slacks


def main(argv):
    start = time.monotonic()
    work = work_folder(argv)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home} (set FLOW_HOME)")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    # start a fresh work folder
    work_home = work / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)
    log = work / "seqflow.log"
    log.write_text("")
    say(f"rtl/rcb_seq.sv through ORFS sky130hd in {work_home} (log {log})")

    run_flow(flow_home, work_home, log)
    violations = parse_route_violations(read_report(work_home / "logs" / DESIGN / "5_2_route.json"))
    say(f"router: {violations} violations")
    setup, hold = worst_of_corners(time_corners(flow_home, work_home, log))
    say(f"whole run took {time.monotonic() - start:.0f} s")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as error:
        print(f"seqflow: error: {error}", file=sys.stderr)
        sys.exit(1)
