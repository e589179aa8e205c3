"""Bench photodiode figures"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from recolboost.ppd import main
from helpers import figures, uneven_grid, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
ROW = 2e-6
HIGH = 3.3
C_FD = 34e-15
FD0 = 2.9


def grid(t1, seed, breaks):
    return uneven_grid(t1, seed, breaks, 0.5e-9, 5e-9)


def pwl(t, pts):
    return np.interp(t, *zip(*pts))


def run_cli(*args):
    p = subprocess.run([sys.executable, "-m", "recolboost.ppd", *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr


# pixel: rows 0 and 1 dark, row 2 lit with Q_LIT, then the spill light from T_ON to the end

Q_LIT = 8e-15
I_SPILL = 20e-9
T_ON = 6.3e-6
T_END = 9.0e-6


def pixel_file(path, dark_mv=0.5, dark_fc=0.0, q_full=20e-15, spill_gain=1.0, seed=1):
    """FD falls by ``dark_mv`` at row 1's transfer, by that plus Q_LIT / C_FD at row 2's, and past
    the full well ``q_full`` at spill_gain * I_SPILL / C_FD. The dark transfer adds ``dark_fc`` to
    the well."""
    tx_pts, fd_pts, qw_pts = [(0, 0)], [(0, FD0)], [(0, 0)]
    fd = FD0
    for k in range(3):
        r = k * ROW + 0.84e-6
        tx_pts += [(r, 0), (r + 1e-9, HIGH), (r + 60e-9, HIGH), (r + 61e-9, 0)]
    # row 1 dark: FD and the well's step at its transfer
    r1 = ROW + 0.84e-6
    fd_pts += [(r1, fd), (r1 + 20e-9, fd - dark_mv * 1e-3)]
    qw_pts += [(r1, 0), (r1 + 60e-9, dark_fc)]
    fd -= dark_mv * 1e-3
    # row 2 lit: light 3.5 to 4.5 us, its charge to FD at the transfer, the well empty after
    il_pts = [(0, 0), (3.5e-6, 0), (3.501e-6, Q_LIT / 1e-6), (4.5e-6, Q_LIT / 1e-6), (4.501e-6, 0)]
    q_lit = Q_LIT
    qw_pts += [(3.5e-6, dark_fc), (4.501e-6, dark_fc + q_lit * 1e15)]
    r2 = 2 * ROW + 0.84e-6
    qw_pts += [(r2, dark_fc + q_lit * 1e15), (r2 + 20e-9, dark_fc)]
    fd_pts += [(r2, fd), (r2 + 20e-9, fd - dark_mv * 1e-3 - q_lit / C_FD)]
    # row 3: reset back to FD0, then the spill
    fd_pts += [(3 * ROW + 0.02e-6, fd - dark_mv * 1e-3 - q_lit / C_FD), (3 * ROW + 0.2e-6, FD0)]
    t_knee = T_ON + (q_full - dark_fc * 1e-15) / I_SPILL
    fd_pts += [(t_knee, FD0), (T_END, FD0 - spill_gain * I_SPILL / C_FD * (T_END - t_knee))]
    qw_pts += [(T_ON, dark_fc), (t_knee, q_full * 1e15), (T_END, q_full * 1e15)]
    il_pts += [(T_ON, 0), (T_ON + 1e-9, I_SPILL), (T_END, I_SPILL)]
    breaks = [p[0] for p in tx_pts + fd_pts + qw_pts + il_pts]
    t = grid(T_END, seed, breaks)
    vecs = {"time": t, "tx": pwl(t, tx_pts), "fd": pwl(t, fd_pts), "qw": pwl(t, qw_pts),
            "il": pwl(t, il_pts)}
    return write_wrdata(path, vecs)


def test_pixel_known_answers(tmp_path):
    code, out, err = run_cli("pixel", pixel_file(tmp_path / "p.txt"))
    assert code == 0, err
    got = figures(out)
    q_lit = Q_LIT
    assert got["dark_fd_step_mv"] == pytest.approx(0.5, rel=1e-6)
    assert got["dark_well_change_fc"] == pytest.approx(0.0, abs=1e-9)
    assert got["lit_fd_step_mv"] == pytest.approx(0.5 + q_lit / C_FD * 1e3, rel=1e-6)
    assert got["c_fd_ff"] == pytest.approx(C_FD * 1e15, rel=1e-6)
    assert got["spill_ratio"] == pytest.approx(1.0, rel=1e-4)
    assert got["spill_slope_v_per_us"] == pytest.approx(-I_SPILL / C_FD * 1e-6, rel=1e-4)
    # the knee charge: the light's charge from its rise to the knee (half of the 1 ns edge lost)
    assert got["full_well_fc"] == pytest.approx(20.0, abs=0.02)
    assert got["full_scale_charge_fc"] == pytest.approx(17.0, rel=1e-6)
    assert got["full_well_ratio"] == pytest.approx(20.0 / (1.2 * 17.0), rel=2e-3)


@pytest.mark.parametrize("dark_fc", [0.05, -0.05])
def test_pixel_dark_well_change_signed(tmp_path, dark_fc):
    got = figures(run_cli("pixel", pixel_file(tmp_path / "p.txt", dark_fc=dark_fc))[1])
    assert got["dark_well_change_fc"] == pytest.approx(dark_fc, abs=1e-6)
    assert got["full_well_fc"] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("gain,q_full", [(2.0, 20e-15), (0.5, 10e-15), (1.0, 40e-15)])
def test_pixel_spill_rate_and_full_well_scale(tmp_path, gain, q_full):
    got = figures(run_cli("pixel", pixel_file(tmp_path / "p.txt", spill_gain=gain,
                                              q_full=q_full))[1])
    assert got["spill_ratio"] == pytest.approx(gain, rel=1e-4)
    assert got["full_well_fc"] == pytest.approx(q_full * 1e15, abs=0.02)


def test_pixel_refuses_a_rising_fd_or_a_late_knee(tmp_path, capsys):
    f = pixel_file(tmp_path / "p.txt", spill_gain=-1.0)
    assert main(["pixel", str(f)]) != 0
    assert "does not fall" in capsys.readouterr().err
    f = pixel_file(tmp_path / "p.txt", q_full=48e-15)    # knee inside the fit window
    assert main(["pixel", str(f)]) != 0
    assert "knee" in capsys.readouterr().err


def test_pixel_missing_vector_and_garbled(tmp_path, capsys):
    f = pixel_file(tmp_path / "p.txt")
    lines = f.read_text().splitlines(keepends=True)
    f.write_text(lines[0].replace(" qw ", " qx ") + "".join(lines[1:]))
    assert main(["pixel", str(f)]) != 0
    cap = capsys.readouterr()
    assert cap.out == "" and "qw" in cap.err
    f = pixel_file(tmp_path / "p.txt")
    lines = f.read_text().splitlines(keepends=True)
    lines[300] = lines[300].replace("e", "x", 1)
    f.write_text("".join(lines))
    code, out, err = run_cli("pixel", f)
    assert code != 0 and out == ""
    code, out, err = run_cli("pixel", tmp_path / "none.txt")
    assert code != 0 and out == ""


def test_pixel_needs_a_lit_row(tmp_path, capsys):
    f = pixel_file(tmp_path / "p.txt")
    lines = f.read_text().splitlines(keepends=True)
    keep = [ln for ln in lines[1:] if float(ln.split()[0]) < 4.0e-6]
    f.write_text(lines[0] + "".join(keep))
    assert main(["pixel", str(f)]) != 0
    assert "TX rising edges" in capsys.readouterr().err


# pair: two channels' CDS values, rows 0..3

def pair_file(path, diffs_mv, seed=2):
    n = len(diffs_mv)
    tx_pts, shs_pts = [(0, 0)], [(0, 0)]
    cds_a, cds_b = [(0, 0)], [(0, 0)]
    for k in range(n):
        r = k * ROW
        tx_pts += [(r + 0.84e-6, 0), (r + 0.841e-6, HIGH), (r + 0.90e-6, HIGH), (r + 0.901e-6, 0)]
        shs_pts += [(r + 0.84e-6, 0), (r + 0.841e-6, HIGH), (r + 1.90e-6, HIGH), (r + 1.901e-6, 0)]
        a = 0.2 + 0.01 * k
        cds_a += [(r + 0.95e-6, cds_a[-1][1]), (r + 0.96e-6, a)]
        cds_b += [(r + 0.95e-6, cds_b[-1][1]), (r + 0.96e-6, a - diffs_mv[k] * 1e-3)]
    breaks = [p[0] for p in tx_pts + shs_pts + cds_a + cds_b]
    t = grid(n * ROW, seed, breaks)
    outr = 2.0 + 0.05 * np.sin(2 * np.pi * t / 0.9e-6)
    vecs = {"time": t, "tx": pwl(t, tx_pts), "shs": pwl(t, shs_pts),
            "outr_a": outr, "outs_a": outr - pwl(t, cds_a),
            "outr_b": outr + 0.01, "outs_b": outr + 0.01 - pwl(t, cds_b)}
    return write_wrdata(path, vecs)


@pytest.mark.parametrize("diffs", [[5.0, 0.02, -0.08, 0.05], [5.0, 0.08, 0.02, -0.05]])
def test_pair_largest_difference_either_order(tmp_path, diffs):
    code, out, err = run_cli("pair", pair_file(tmp_path / "pair.txt", diffs))
    assert code == 0, err
    got = figures(out)
    for k in (1, 2, 3):
        assert got[f"cds_diff_mv_r{k}"] == pytest.approx(diffs[k], abs=1e-6)
    assert got["cds_mv_r2"] == pytest.approx(220.0, abs=1e-6)
    assert got["cds_diff_max_mv"] == pytest.approx(0.08, abs=1e-6)
    assert "cds_diff_mv_r0" not in got


def test_pair_skip_leaves_out_rows(tmp_path):
    f = pair_file(tmp_path / "pair.txt", [5.0, 0.3, 0.02, -0.04])
    got = figures(run_cli("pair", "--skip", "2", f)[1])
    assert "cds_diff_mv_r1" not in got
    assert got["cds_diff_max_mv"] == pytest.approx(0.04, abs=1e-6)


def test_pair_refuses_short_records_and_bad_skip(tmp_path, capsys):
    f = pair_file(tmp_path / "pair.txt", [5.0, 0.1])
    assert main(["pair", "--skip", "1", str(f)]) != 0
    assert "TX rising edges" in capsys.readouterr().err
    f = pair_file(tmp_path / "pair.txt", [5.0, 0.1, 0.1])
    assert main(["pair", "--skip", "0", str(f)]) != 0
    assert "skip" in capsys.readouterr().err
    lines = f.read_text().splitlines(keepends=True)
    f.write_text(lines[0].replace(" outs_b ", " outs_c ") + "".join(lines[1:]))
    assert main(["pair", str(f)]) != 0
    assert "outs_b" in capsys.readouterr().err
