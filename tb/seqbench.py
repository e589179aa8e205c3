#!/usr/bin/env python3
"""Row sequencer bench runner."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/rcb_seq_ref.sv", "rtl/rcb_seq.sv"]
BENCHES = {"rcb_seq_tb": "tb/rcb_seq_tb.sv", "rcb_seq_reset_tb": "tb/rcb_seq_reset_tb.sv"}
TOOLS = ["iverilog", "vvp"]
TIMEOUT_S = 600          # far above the benches' fraction of a second, reaching it fails the run

SUMMARY = re.compile(r"SUMMARY (\S+) checks (\d+) failures (\d+)(?: unknown (\d+))?")


class BenchError(Exception):
    """The bench gave no figure."""


def parse_summary(text, top):
    """Counts from one bench's log: checks, failures, unknown (0 where the bench has none)."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("SUMMARY")]
    if len(lines) != 1:
        raise BenchError(f"{top}: {len(lines)} summary lines in its log, not one")
    match = SUMMARY.fullmatch(lines[0])
    if not match or match[1] != top:
        raise BenchError(f"{top}: garbled summary line: {lines[0]!r}")
    checks, failures = int(match[2]), int(match[3])
    unknown = int(match[4] or 0)

    # match the counts against the bench's own FAIL and UNKNOWN lines
    printed = sum(line.startswith("FAIL ") for line in text.splitlines())
    printed_unknown = sum(line.startswith("UNKNOWN ") for line in text.splitlines())
    if checks == 0 or printed != failures or printed_unknown != unknown:
        raise BenchError(f"{top}: summary line disagrees with the log ({checks} checks, "
                         f"{printed} failure lines for {failures}, {printed_unknown} unknown "
                         f"lines for {unknown})")
    return {"checks": checks, "failures": failures, "unknown": unknown}


def run(command, log, what):
    """Run one tool with its output in log; any failure raises."""
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        partial = exc.stdout or ""
        log.write_text(partial.decode(errors="replace") if isinstance(partial, bytes) else partial)
        raise BenchError(f"{what} still running after {TIMEOUT_S} s (log: {log})")
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{what} exited with {result.returncode} (log: {log})\n{tail}")
    return result.stdout


def run_folder(argv):
    """$SIGNOFF_DIR, else the folder given on the command line."""
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        raise BenchError("no run folder: set $SIGNOFF_DIR or give a folder as the argument")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(argv):
    start = time.monotonic()
    try:
        folder = run_folder(argv)
        print(f"seqbench: run folder {folder}", flush=True)

        # check the tools
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")

        # compile and run each bench
        counts = {}
        for top, bench in BENCHES.items():
            print(f"seqbench: compiling {top}", flush=True)
            image = folder / f"{top}.vvp"
            run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), bench, *SOURCES],
                folder / f"{top}.compile.log", f"iverilog on {top}")

            print(f"seqbench: running {top}", flush=True)
            log = folder / f"{top}.log"
            counts[top] = parse_summary(run(["vvp", "-n", str(image)], log, f"vvp on {top}"), top)
            c = counts[top]
            print(f"seqbench: {top}: {c['checks']} checks, {c['failures']} failures, "
                  f"{c['unknown']} unknown outputs (log: {log.name})", flush=True)
    except BenchError as exc:
        print(f"seqbench: error: {exc}", file=sys.stderr)
        return 1

    # print the figures
    failures = sum(c["failures"] for c in counts.values())
    unknown = counts["rcb_seq_reset_tb"]["unknown"]
    print(f"seqbench: done in {time.monotonic() - start:.1f} s", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
