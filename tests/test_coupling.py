"""Extracted coupling reader tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from recolboost.coupling import CouplingError, parse_value, read_caps, couplings

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* rcb_column, extracted by Magic
.subckt rcb_column IREF COL HR HS VDDA VSS
X0 VSS SHR HR VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.5
C0 SHR HR 1.2e-16
C1 HR SHR 3.0e-17
C2 hs shs 0.1f
C3 SHRB HR 50a
C4 HS SHSB 7.0e-17
C5 HR HS 4.2e-16
C6 COL VSS 1.5e-13
C7 COL
+ HR 2.0e-16
C8 SHS VSS 1e-15
C9 SHSB VSS 1e-15
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "rcb_column.spice"
    path.write_text(text)
    return path


def run_cli(path):
    p = subprocess.run([sys.executable, "-m", "recolboost.coupling", str(path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def test_values_and_suffixes():
    assert parse_value("2.352e-17") == pytest.approx(2.352e-17)
    assert parse_value("0.5f") == pytest.approx(0.5e-15)
    assert parse_value("50a") == pytest.approx(50e-18)
    assert parse_value("1p") == pytest.approx(1e-12)
    with pytest.raises(CouplingError):
        parse_value("1.2x")


def test_known_couplings(tmp_path):
    code, out, err = run_cli(write(tmp_path, NETLIST))
    assert code == 0, err
    got = dict((k, float(v)) for k, _, v in (line.partition(" = ") for line in out.splitlines()))
    # C0 and C1 join the same pair in both orders, and names compare without case
    assert got["shr_hr_ff"] == pytest.approx(0.15)
    assert got["shs_hs_ff"] == pytest.approx(0.1)
    assert got["shrb_hr_ff"] == pytest.approx(0.05)
    assert got["shsb_hs_ff"] == pytest.approx(0.07)
    # signed: reset-side coupling minus signal-side coupling
    assert got["sample_coupling_diff_ff"] == pytest.approx(0.05)
    assert got["sample_coupling_diff_b_ff"] == pytest.approx(-0.02)
    assert got["hr_hs_ff"] == pytest.approx(0.42)
    assert got["col_wiring_ff"] == pytest.approx(150.2)
    assert got["hr_wiring_ff"] == pytest.approx(0.15 + 0.05 + 0.42 + 0.2)


SWAPPED = """* the same couplings with the reset and signal halves exchanged
.subckt rcb_column IREF COL HR HS VDDA VSS
C0 SHS HS 1.2e-16
C1 HS SHS 3.0e-17
C2 hr shr 0.1f
C3 SHSB HS 50a
C4 HR SHRB 7.0e-17
C5 HR HS 4.2e-16
C6 COL VSS 1.5e-13
.ends
"""


def test_swapped_halves_change_sign(tmp_path):
    caps = dict(couplings(read_caps(write(tmp_path, SWAPPED))))
    assert caps["sample_coupling_diff_ff"] == pytest.approx(-0.05)
    assert caps["sample_coupling_diff_b_ff"] == pytest.approx(0.02)


def test_missing_net_fails(tmp_path):
    code, out, err = run_cli(write(tmp_path, NETLIST.replace("SHSB", "XYZ")))
    assert code != 0 and out == "" and "shsb" in err


def test_garbled_value_and_short_line_fail(tmp_path):
    code, out, err = run_cli(write(tmp_path, NETLIST.replace("4.2e-16", "4.2q-16")))
    assert code != 0 and out == "" and "not a capacitance" in err
    code, out, err = run_cli(write(tmp_path, NETLIST.replace("C8 SHS VSS 1e-15", "C8 SHS 1e-15")))
    assert code != 0 and out == ""


def test_missing_and_empty_file(tmp_path):
    code, out, err = run_cli(tmp_path / "none.spice")
    assert code != 0 and out == "" and "cannot read" in err
    code, out, err = run_cli(write(tmp_path, "* nothing\n.subckt x a b\n.ends\n"))
    assert code != 0 and out == "" and "no C element" in err


SLICE = """* rcb_slice, extracted by Magic: the hold nodes are inner nets, named in lower case
.subckt rcb_slice COL OUTR OUTS VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS
X4 COL SHRB hr VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 COL hr 3.1464e-16
C1 COL hs 3.1464e-16
C2 hr SHR 6.753e-17
C3 hr SHRB 5.932e-17
C4 hs SHS 5.054e-17
C5 hs SHSB 5.867e-17
C6 hr hs 4.6464e-16
C7 xsink_gb COL 1e-16
.ends
"""


def test_slice_names(tmp_path):
    caps = dict(couplings(read_caps(write(tmp_path, SLICE))))
    assert caps["shr_hr_ff"] == pytest.approx(0.06753)
    assert caps["sample_coupling_diff_ff"] == pytest.approx(0.01699)
    assert caps["sample_coupling_diff_b_ff"] == pytest.approx(0.00065)
    assert caps["hr_hs_ff"] == pytest.approx(0.46464)


def test_slice_without_hold_label_fails(tmp_path):
    # A top cell with no HR label leaves the net under its leaf's name: the figures must not read 0.
    code, out, err = run_cli(write(tmp_path, SLICE.replace(" hr ", " xsh_hr ")))
    assert code != 0 and out == "" and "net(s) hr" in err
