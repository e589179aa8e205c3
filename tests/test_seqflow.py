"""Sequencer flow report parsing tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# flow/ is no package, so load the script by its path
spec = importlib.util.spec_from_file_location("seqflow", ROOT / "flow" / "seqflow.py")
seqflow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqflow)


def case(name):
    return seqflow.read_report(CASES / name)


# Timing reports

def test_known_slack():
    assert seqflow.parse_worst_slack(case("seqflow_timing_slow.rpt")) == (1.4614, 0.8796)


def test_negative_slack_keeps_its_sign():
    assert seqflow.parse_worst_slack(case("seqflow_timing_negative.rpt")) == (-0.1234, -0.0050)


@pytest.mark.parametrize("name", ["seqflow_timing_garbled.rpt", "seqflow_timing_truncated.rpt",
                                  "seqflow_timing_unconstrained.rpt"])
def test_bad_timing_report_raises(name):
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_worst_slack(case(name))


def test_line_reported_twice_raises():
    text = case("seqflow_timing_slow.rpt") + case("seqflow_timing_fast.rpt")
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_worst_slack(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(seqflow.FlowError):
        seqflow.read_report(tmp_path / "seq_timing_slow.rpt")


# Worst of two corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_in_both_orders(order):
    slacks = {"slow": seqflow.parse_worst_slack(case("seqflow_timing_slow.rpt")),
              "fast": seqflow.parse_worst_slack(case("seqflow_timing_fast.rpt"))}
    ordered = {corner: slacks[corner] for corner in order}
    # Setup is worst at the slow corner, hold at the fast one
    assert seqflow.worst_of_corners(ordered) == (1.4614, 0.2696)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_keeps_negative(order):
    slacks = {"slow": seqflow.parse_worst_slack(case("seqflow_timing_negative.rpt")),
              "fast": seqflow.parse_worst_slack(case("seqflow_timing_fast.rpt"))}
    ordered = {corner: slacks[corner] for corner in order}
    assert seqflow.worst_of_corners(ordered) == (-0.1234, -0.0050)


def test_no_corner_raises():
    with pytest.raises(seqflow.FlowError):
        seqflow.worst_of_corners({})


# Router metrics

def test_route_count_is_the_final_one():
    assert seqflow.parse_route_violations(case("seqflow_route_clean.json")) == 0


def test_route_violations_counted():
    assert seqflow.parse_route_violations(case("seqflow_route_violations.json")) == 3


@pytest.mark.parametrize("name", ["seqflow_route_garbled.json", "seqflow_route_no_count.json"])
def test_bad_route_metrics_raise(name):
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_route_violations(case(name))


# Work folder

def test_work_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seqflow.work_folder(["seqflow.py", str(tmp_path)]) == tmp_path.resolve()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert seqflow.work_folder(["seqflow.py"]) == (tmp_path / "run").resolve()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(seqflow.FlowError):
        seqflow.work_folder(["seqflow.py"])
