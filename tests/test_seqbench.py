"""Sequencer bench runner tests."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "seqbench.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

spec = importlib.util.spec_from_file_location("seqbench", RUNNER)
seqbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqbench)


def run_runner(root, folder, env=None):
    """The runner as signoff starts it: from the project's root, with $SIGNOFF_DIR."""
    env = dict(os.environ if env is None else env, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "tb/seqbench.py"], cwd=root, env=env, text=True,
                          capture_output=True, timeout=900)


def figures(stdout):
    """Every "name = value" line of the runner's output."""
    return {m[1]: m[2] for m in map(FIGURE.match, stdout.splitlines()) if m}


# parser

GOOD = """\
VCD info: nothing dumped
SUMMARY rcb_seq_tb checks 27060 failures 0
tb/rcb_seq_tb.sv:95: $finish called at 45107500 (1ps)
"""

FAILING = """\
FAIL time 33432.5 ns: bst expected 1 seen 0 (row cycle 38, boost_len 31)
FAIL time 33442.5 ns: bst expected 1 seen 0 (row cycle 39, boost_len 31)
FAIL time 40012.5 ns: output changed between clock edges {rst tx sel bst shr shs} = 001000
SUMMARY rcb_seq_tb checks 27060 failures 3
"""

RESET = """\
UNKNOWN time 22.5 ns: sequencer 0 shs seen x
UNKNOWN time 32.5 ns: sequencer 0 shs seen x
SUMMARY rcb_seq_reset_tb checks 4896 failures 0 unknown 2
"""


def test_parser_good_log():
    assert seqbench.parse_summary(GOOD, "rcb_seq_tb") == {"checks": 27060, "failures": 0,
                                                          "unknown": 0}


def test_parser_counts_failures_and_unknowns():
    assert seqbench.parse_summary(FAILING, "rcb_seq_tb")["failures"] == 3
    counts = seqbench.parse_summary(RESET, "rcb_seq_reset_tb")
    assert (counts["failures"], counts["unknown"]) == (0, 2)


@pytest.mark.parametrize("log", [
    "",
    "tb/rcb_seq_tb.sv:95: $finish called at 45107500 (1ps)\n",
    GOOD + GOOD,
], ids=["empty", "no summary", "two summaries"])
def test_parser_missing_summary_raises(log):
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_summary(log, "rcb_seq_tb")


@pytest.mark.parametrize("line", [
    "SUMMARY rcb_seq_tb checks 27060 failures",
    "SUMMARY rcb_seq_tb checks 27060 failures x",
    "SUMMARY rcb_seq_tb checks 27060 failures -1",
    "SUMMARY rcb_seq_tb checks 27060 failures 0 extra",
    "SUMMARY rcb_seq_reset_tb checks 27060 failures 0",
    "SUMMARY rcb_seq_tb checks 0 failures 0",
    "SUMMARY rcb_seq_tb checks 27060 failures 1",
], ids=["cut", "letter", "negative", "trailing", "other bench", "no checks", "unprinted failure"])
def test_parser_garbled_summary_raises(line):
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_summary(line + "\n", "rcb_seq_tb")


# runner

def test_runner_on_the_real_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    result = run_runner(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "0", "unknown_outputs": "0"}
    assert (tmp_path / "rcb_seq_tb.log").is_file() and (tmp_path / "rcb_seq_reset_tb.log").is_file()


def test_runner_without_icarus_prints_no_figure(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path / "empty"))
    result = run_runner(ROOT, tmp_path / "run", env)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "iverilog not found" in result.stderr


def test_runner_catches_the_planted_fault(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path / "project"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / "seq_boost_bit.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = run_runner(copy, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert int(found["failures"]) > 0 and found["unknown_outputs"] == "0"
