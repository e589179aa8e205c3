"""Post-processing command tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from recolboost.post import main
from helpers import figures, uneven_grid, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
ROW = 2e-6
EDGE = 1e-9     # gate edges of the synthetic files, 50 % points at the edge's middle
HIGH = 3.3




def grid(t1, seed, breaks):
    return uneven_grid(t1, seed, breaks, 0.1e-9, 1.0e-9)


def gate(t, spans):
    """Sum of 0..HIGH trapezoid pulses, one per (t_rise, t_fall)."""
    out = np.zeros_like(t)
    for r, f in spans:
        out += np.interp(t, [r, r + EDGE, f, f + EDGE], [0, HIGH, HIGH, 0], left=0, right=0)
    return out


def gate_breaks(spans):
    return [x for r, f in spans for x in (r, r + EDGE, f, f + EDGE)]


def run_cli(*args):
    """Run the real command line; returns (exit code, stdout, stderr)."""
    p = subprocess.run([sys.executable, "-m", "recolboost.post", *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr


def garble(path, line_no, old, new):
    lines = Path(path).read_text().splitlines(keepends=True)
    assert old in lines[line_no]
    lines[line_no] = lines[line_no].replace(old, new, 1)
    Path(path).write_text("".join(lines))



def fails_naming(capsys, bench, f, text):
    """The post command refuses the file: exit non-zero, no figure, ``text`` in its message."""
    assert main([bench, str(f)]) != 0
    cap = capsys.readouterr()
    assert cap.out == "" and text in cap.err


# settle

SETTLE = dict(
    # boosted, HS falls 0.4 V with tau 25 ns and HR decays +0.2 V with tau 100 ns from SHR rise
    b=dict(tau_hs=25e-9, a_hs=0.4, hr_b=0.2, tau_hr=100e-9, fd_step=0.5),
    # boost off, tau 60 ns and HR approaching from below
    n=dict(tau_hs=60e-9, a_hs=0.4, hr_b=-0.1, tau_hr=120e-9, fd_step=0.48),
)


INOM_SLOPE = dict(b=1.0, n=2.0)   # uA per us
# FD's slope after TX rises in V/s, -0.14 mV/us on the boosted channel and none on the other
FD_DRIFT = dict(b=-140.0, n=0.0)


# The boosted column falls from TX rising as 1.5 V - COL_CURVE (t - t_tx)^2 / 2 (V/s^2), so its slope
# is -COL_CURVE (t - t_tx); BST of the signal sample ends at cycle BOOST_END by default.
COL_CURVE = 0.1e15
BOOST_END = 90


def settle_file(path, seed=1, still=True, drift=None, boost_end=BOOST_END, bst=True):
    drift = drift or {}
    rows = [0.0, ROW]
    spans = {s: [(r + c0 * 1e-8, r + c1 * 1e-8) for r in rows]
             for s, (c0, c1) in dict(shr=(23, 80), tx=(84, 90), shs=(84, 190),
                                     bst=(84, boost_end)).items()}
    if not bst:  # a BST that never ends in the signal sample
        spans["bst"] = [(ROW + 0.84e-6, 2 * ROW)]
    t_kick = [ROW + 0.33e-6, ROW + 0.93e-6, 0.5e-6]
    kick_breaks = [x for k in t_kick for x in (k - 10e-9, k, k + 10e-9)]
    shift = [ROW + 0.10e-6, ROW + 0.11e-6]     # a 1 mV bias shift before the reference instant
    breaks = sum((gate_breaks(v) for v in spans.values()), []) + kick_breaks + shift
    t = grid(2 * ROW, seed, breaks)
    vecs = {"time": t}
    t_tx = ROW + 0.84e-6
    for sfx, p in SETTLE.items():
        vecs[f"tx_{sfx}"] = gate(t, spans["tx"])
        vecs[f"shs_{sfx}"] = gate(t, spans["shs"])
        vecs[f"shr_{sfx}"] = gate(t, spans["shr"])
        dt = np.clip(t - t_tx, 0, None)
        hs = 0.8 - p["a_hs"] * (1 - np.exp(-dt / p["tau_hs"]))
        if not still:  # a slow drift of 0.3 mV per 100 ns: never final
            hs = hs - 3e-3 * dt / 1e-6
        vecs[f"hs_{sfx}"] = hs
        t_shr = ROW + 0.23e-6
        vecs[f"hr_{sfx}"] = 0.8 + p["hr_b"] * np.exp(-np.clip(t - t_shr, 0, None) / p["tau_hr"])
        vecs[f"fd_{sfx}"] = (2.0 - p["fd_step"] * np.clip((t - t_tx) / 50e-9, 0, 1)
                             + drift.get(sfx, FD_DRIFT[sfx]) * np.clip(t - t_tx, 0, None))
        # the nominal sink's current, 5 uA plus a known ramp (1 uA/us boosted, 2 uA/us boost
        # off), so the two sampling edges read different values
        vecs[f"inom_{sfx}"] = 5e-6 + INOM_SLOPE[sfx] * (t - ROW)
        if sfx == "b":
            def kicks(amps):
                return 0.9 + np.interp(t, shift, [0, 1e-3]) + sum(np.interp(t, [k - 10e-9, k, k + 10e-9], [0, a, 0], left=0, right=0)
                                 for k, a in zip(t_kick, amps))
            # +3 then -5 mV (VBN) and +7 then -2 mV (VBB) in the window, 50 mV one row before,
            # both from the level 20 ns before SHR rises (after the 1 mV shift)
            vecs["vbn_b"] = kicks([3e-3, -5e-3, 50e-3])
            vecs["vbb_b"] = kicks([7e-3, -2e-3, 50e-3])
            vecs["col_b"] = 1.5 - 0.5 * COL_CURVE * np.clip(t - t_tx, 0, None) ** 2
            vecs["bst_b"] = gate(t, spans["bst"])
    return write_wrdata(path, vecs)


def settle_expected():
    t_tx = ROW + 0.84e-6 + EDGE / 2
    t_shr_edge = ROW + 0.80e-6 + EDGE / 2
    exp = {}
    for sfx, key in (("b", ""), ("n", "_noboost")):
        p = SETTLE[sfx]
        # HS started at the TX pulse start (0.5 ns before its 50 % point)
        exp[f"settle{key}_ns"] = (p["tau_hs"] * math.log(p["a_hs"] / 1e-3) - EDGE / 2) * 1e9
        exp[f"hr_residual{key}_mv"] = p["hr_b"] * math.exp(
            -(t_shr_edge - (ROW + 0.23e-6)) / p["tau_hr"]) * 1e3
        # FD read 10 ns before SHS falls: the drift since TX rose adds to the step
        t_fd = ROW + 1.90e-6 + EDGE / 2 - 10e-9 - (ROW + 0.84e-6)
        exp[f"fd_step{key}_mv"] = (p["fd_step"] - FD_DRIFT[sfx] * t_fd) * 1e3
    exp["boost_ratio"] = exp["settle_ns"] / exp["settle_noboost_ns"]
    exp["vbn_excursion_mv"] = 5.0
    exp["vbb_excursion_mv"] = 7.0
    exp["fd_drift_mv_per_us"] = FD_DRIFT["b"] * 1e-3
    exp["boost_end_ns"] = (BOOST_END - 84) * 10.0
    exp["col_slew_at_boost_end_mv_per_ns"] = col_slew(BOOST_END)
    return exp


def col_slew(end_cycle):
    """The synthetic column's slope in mV/ns at the middle of the 2 ns window that ends 1 ns before
    BST falls (a parabola's least-squares slope over a window is its slope at the middle)."""
    t_end = (end_cycle - 84) * 1e-8 + EDGE / 2   # after the column starts falling
    return -COL_CURVE * (t_end - 2e-9) * 1e-6


def test_settle_known_answers(tmp_path):
    f = settle_file(tmp_path / "settle.txt")
    code, out, err = run_cli("settle", f)
    assert code == 0, err
    got = figures(out)
    exp = settle_expected()
    assert list(got) == ["settle_ns", "settle_noboost_ns", "boost_ratio", "hr_residual_mv",
                         "hr_residual_noboost_mv", "fd_step_mv", "fd_step_noboost_mv",
                         "vbn_excursion_mv", "vbb_excursion_mv", "fd_drift_mv_per_us",
                         "boost_end_ns", "col_slew_at_boost_end_mv_per_ns"]
    for name, value in exp.items():
        tol = 0.02 if "residual" in name else 1e-3
        assert got[name] == pytest.approx(value, rel=tol), name
    assert got["hr_residual_mv"] > 0 > got["hr_residual_noboost_mv"]


def sink_file(path, seed=4):
    """The boosted channel's file renamed as the sink record writes it (one channel)."""
    f = settle_file(path, seed=seed)
    text = Path(f).read_text().splitlines(keepends=True)
    names = text[0].split()
    keep = {"time": "time", "tx_b": "tx", "shs_b": "shs", "shr_b": "shr", "inom_b": "inom",
            "vbn_b": "vbn", "vbb_b": "vbb"}
    cols = [names.index(n) for n in keep]
    rows = [" " + "".join(f"{keep[n]:<20s}" for n in keep) + "\n"]
    for line in text[1:]:
        parts = line.split()
        rows.append(" " + " ".join(parts[c] for c in cols) + " \n")
    Path(f).write_text("".join(rows))
    return f


def test_sink_known_answers(tmp_path):
    code, out, err = run_cli("sink", sink_file(tmp_path / "sink.txt"))
    assert code == 0, err
    got = figures(out)
    # 5 uA plus 1 uA/us from the second row's start: 0.80 and 1.90 us into it, and 20 ns before
    # SHR rises (0.23 us), all at the gates' 50 % points
    assert got["inom_shr_ua"] == pytest.approx(5.0 + 0.80 + EDGE / 2 * 1e6, rel=1e-6)
    assert got["inom_shs_ua"] == pytest.approx(5.0 + 1.90 + EDGE / 2 * 1e6, rel=1e-6)
    assert got["inom_idle_ua"] == pytest.approx(5.0 + 0.21 + EDGE / 2 * 1e6, rel=1e-6)
    assert got["vbn_excursion_mv"] == pytest.approx(5.0, rel=1e-6)
    assert got["vbb_excursion_mv"] == pytest.approx(7.0, rel=1e-6)


def test_sink_fails_on_missing_vector(tmp_path, capsys):
    f = sink_file(tmp_path / "sink.txt")
    garble(f, 0, "inom", "inox")
    fails_naming(capsys, "sink", f, "inom")


@pytest.mark.parametrize("rate", [+395.0, -280.0])
def test_settle_fd_drift_sign_and_scale(tmp_path, rate):
    """The drift figure is FD's slope in mV/us with its sign (V/s * 1e-3): a rising FD reads
    positive, and -280 V/s (twice the default file's slope) reads -0.28, not -0.14 or -0.56."""
    f = settle_file(tmp_path / "settle.txt", drift={"b": rate})
    code, out, err = run_cli("settle", f)
    assert code == 0, err
    got = figures(out)["fd_drift_mv_per_us"]
    assert got == pytest.approx(rate * 1e-3, rel=1e-6)
    assert np.sign(got) == np.sign(rate)


def test_settle_fails_without_fd_or_on_a_garbled_fd(tmp_path, capsys):
    f = settle_file(tmp_path / "settle.txt")
    garble(f, 0, "fd_b", "fx_b")
    fails_naming(capsys, "settle", f, "fd_b")
    f = settle_file(tmp_path / "settle2.txt")
    lines = Path(f).read_text().splitlines(keepends=True)
    col = lines[0].split().index("fd_b")
    row = lines[3000].split()
    row[col] = "nan"
    lines[3000] = " " + " ".join(row) + "\n"
    Path(f).write_text("".join(lines))
    code, out, err = run_cli("settle", f)
    assert code != 0 and out == "" and "non-finite" in err


@pytest.mark.parametrize("end_cycle", [90, 97])
def test_settle_col_slew_at_boost_end(tmp_path, end_cycle):
    """The slope is taken where BST falls, not where it rises (there the column is still), with
    its sign: -5.85 mV/ns for a boost ending at cycle 90, -12.85 mV/ns at cycle 97."""
    f = settle_file(tmp_path / "settle.txt", boost_end=end_cycle)
    code, out, err = run_cli("settle", f)
    assert code == 0, err
    got = figures(out)
    assert got["boost_end_ns"] == pytest.approx((end_cycle - 84) * 10.0, rel=1e-6)
    assert got["col_slew_at_boost_end_mv_per_ns"] == pytest.approx(col_slew(end_cycle), rel=1e-3)
    assert got["col_slew_at_boost_end_mv_per_ns"] < -5.0


def test_settle_fails_without_a_boost_end(tmp_path, capsys):
    f = settle_file(tmp_path / "settle.txt", bst=False)
    fails_naming(capsys, "settle", f, "no fall crossing")
    f = settle_file(tmp_path / "settle2.txt")
    garble(f, 0, "bst_b", "bsx_b")
    fails_naming(capsys, "settle", f, "bst_b")
    f = settle_file(tmp_path / "settle3.txt")
    garble(f, 0, "col_b", "cox_b")
    fails_naming(capsys, "settle", f, "col_b")


def test_settle_fails_when_hs_not_final(tmp_path, capsys):
    f = settle_file(tmp_path / "settle.txt", still=False)
    fails_naming(capsys, "settle", f, "not settled")


def test_settle_fails_on_missing_vector(tmp_path, capsys):
    f = settle_file(tmp_path / "settle.txt")
    garble(f, 0, "vbb_b", "vbx_b")
    fails_naming(capsys, "settle", f, "vbb_b")


def test_settle_garbled_file(tmp_path):
    f = settle_file(tmp_path / "settle.txt")
    garble(f, 100, "e", "x")
    code, out, err = run_cli("settle", f)
    assert code != 0 and out == "" and "not a number" in err


def test_missing_and_empty_file(tmp_path):
    code, out, err = run_cli("settle", tmp_path / "none.txt")
    assert code != 0 and out == "" and "no such file" in err
    (tmp_path / "empty.txt").write_text("")
    code, out, err = run_cli("ramp", tmp_path / "empty.txt")
    assert code != 0 and out == "" and "empty" in err


# ramp

RAMP_STEPS = [0.6, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.25]   # first row discarded


def ramp_cds(s):
    return 0.003 + 0.76 * s + 0.02 * s * s


def inv_cds(c):
    """The FD step whose CDS output ramp_cds gives c (0 for the reset parts of the record)."""
    if c == 0.0:
        return 0.0
    return (-0.76 + np.sqrt(0.76 ** 2 - 4 * 0.02 * (0.003 - c))) / (2 * 0.02)


def ramp_file(path, seed=2, steps=RAMP_STEPS, replicas=None):
    n = len(steps)
    tx_sp = [(k * ROW + 0.84e-6, k * ROW + 0.90e-6) for k in range(n)]
    shs_sp = [(k * ROW + 0.84e-6, k * ROW + 1.90e-6) for k in range(n)]
    fd_pts, cds_pts = [(0.0, 2.0)], [(0.0, 0.0)]
    for k, s in enumerate(steps):
        r = k * ROW
        fd_pts += [(r + 0.02e-6, fd_pts[-1][1]), (r + 0.03e-6, 2.0), (r + 0.84e-6, 2.0),
                   (r + 0.88e-6, 2.0 - s)]
        cds_pts += [(r + 0.10e-6, cds_pts[-1][1]), (r + 0.12e-6, 0.0), (r + 1.00e-6, 0.0),
                    (r + 1.02e-6, ramp_cds(s))]
    breaks = gate_breaks(tx_sp) + gate_breaks(shs_sp) + [p[0] for p in fd_pts + cds_pts]
    t = grid(n * ROW, seed, breaks)
    fd = np.interp(t, *zip(*fd_pts))
    cds = np.interp(t, *zip(*cds_pts))
    outr = 1.9 + 0.05 * np.sin(2 * np.pi * t / 0.7e-6)
    # the supply dips to 2.5 V in the discarded row only
    vdda = 3.0 - 0.5 * np.interp(t, [0.3e-6, 0.31e-6, 0.5e-6, 0.51e-6], [0, 1, 1, 0])
    vecs = {"time": t, "tx": gate(t, tx_sp), "shs": gate(t, shs_sp), "fd": fd,
            "outr": outr, "outs": outr - cds, "col": 0.8 - 0.76 * (2.0 - fd), "vdda": vdda}
    # replica columns: FD steps 2 % smaller than the column's, linear CDS of the given gain
    for name, gain in (replicas or {}).items():
        fd_k = 2.0 - 0.98 * (2.0 - fd)
        vecs[f"fd_{name}"] = fd_k
        # the read value follows the same timing as the column's, scaled to the replica's own step
        cds_r = np.interp(t, [p[0] for p in cds_pts], [inv_cds(p[1]) * 0.98 * gain for p in cds_pts])
        vecs[f"outr_{name}"] = outr
        vecs[f"outs_{name}"] = outr - cds_r
    return write_wrdata(path, vecs)


def test_ramp_replicas_gain_spread(tmp_path):
    f = ramp_file(tmp_path / "ramp.txt", replicas={"near": 0.80, "far": 0.78})
    code, out, err = run_cli("ramp", f)
    assert code == 0, err
    got = figures(out)
    assert got["cds_gain_near"] == pytest.approx(0.80, rel=1e-4)
    assert got["cds_gain_far"] == pytest.approx(0.78, rel=1e-4)
    assert got["gain_spread_pct"] == pytest.approx(-2.5, abs=0.01)
    # the two exchanged: the spread turns its sign
    f = ramp_file(tmp_path / "ramp2.txt", replicas={"near": 0.78, "far": 0.80})
    code, out, err = run_cli("ramp", f)
    assert figures(out)["gain_spread_pct"] == pytest.approx(100 * (0.80 / 0.78 - 1), abs=0.01)


def test_ramp_replica_alone_fails(tmp_path):
    f = ramp_file(tmp_path / "ramp.txt", replicas={"near": 0.80})
    code, out, err = run_cli("ramp", f)
    assert code != 0 and out == "" and "together" in err


def test_ramp_known_answers(tmp_path):
    f = ramp_file(tmp_path / "ramp.txt")
    code, out, err = run_cli("ramp", f)
    assert code == 0, err
    got = figures(out)
    kept = RAMP_STEPS[1:]
    names = ([f"fd_step_mv_r{k}" for k in range(1, 8)] + [f"cds_mv_r{k}" for k in range(1, 8)]
             + ["cds_gain", "inl_pct", "col_min_v", "outr_headroom_v"])
    assert list(got) == names
    for k, s in enumerate(kept, start=1):
        assert got[f"fd_step_mv_r{k}"] == pytest.approx(s * 1e3, abs=1e-6)
        assert got[f"cds_mv_r{k}"] == pytest.approx(ramp_cds(s) * 1e3, rel=1e-9)
    assert got["cds_gain"] == pytest.approx(0.77, rel=1e-9)      # positive: OUTR - OUTS grows
    assert got["inl_pct"] == pytest.approx(0.00125 / 0.385 * 100, rel=1e-6)
    # the discarded first row goes lower (0.344 V), the kept rows reach 0.8 - 0.76*0.5
    assert got["col_min_v"] == pytest.approx(0.42, rel=1e-9)
    # OUTR peaks at 1.95 V, and the discarded row's supply dip does not count
    assert got["outr_headroom_v"] == pytest.approx(1.05, abs=1e-4)


def test_ramp_sign_of_cds(tmp_path):
    """OUTS above OUTR (a swapped pair) gives a negative gain, not a silently positive one."""
    f = ramp_file(tmp_path / "ramp.txt")
    text = Path(f).read_text().replace("outr", "tmpx", 1).replace("outs", "outr", 1)
    Path(f).write_text(text.replace("tmpx", "outs", 1))
    code, out, err = run_cli("ramp", f)
    assert code == 0, err
    assert figures(out)["cds_gain"] == pytest.approx(-0.77, rel=1e-9)


def test_ramp_too_few_rows_and_garbled(tmp_path, capsys):
    f = ramp_file(tmp_path / "ramp.txt", steps=[0.3, 0.0, 0.5])
    assert main(["ramp", str(f)]) != 0
    assert capsys.readouterr().out == ""
    f = ramp_file(tmp_path / "ramp2.txt")
    lines = Path(f).read_text().splitlines(keepends=True)
    lines[500] = lines[500].split(None, 3)[0] + "\n"   # a short row
    Path(f).write_text("".join(lines))
    code, out, err = run_cli("ramp", f)
    assert code != 0 and out == "" and "columns" in err


# power


def power_file(path, seed=3):
    pulses = [0.5e-6, 2.5e-6, 4.5e-6]          # the first one is outside the last two rows
    breaks = [x for p in pulses for x in (p, p + 1e-9, p + 80e-9, p + 81e-9)]
    t = grid(6e-6, seed, breaks)
    i_a = 30e-6 + sum(np.interp(t, [p, p + 1e-9, p + 80e-9, p + 81e-9],
                                [0, a, a, 0], left=0, right=0)
                      for p, a in zip(pulses, [3e-3, 300e-6, 300e-6]))
    flat = np.full_like
    vecs = {"time": t, "i_col": i_a, "v_col": flat(t, 3.3),
            "i_row": flat(t, 320e-6), "v_row": flat(t, 3.3), "i_rowl": flat(t, 32e-6), "v_rowl": flat(t, 1.8),
            "i_ctl": flat(t, 640e-6), "v_ctl": flat(t, 3.3), "i_ctll": flat(t, 64e-6), "v_ctll": flat(t, 1.8)}
    return write_wrdata(path, vecs)


def test_power_known_answers(tmp_path):
    code, out, err = run_cli("power", power_file(tmp_path / "power.txt"))
    assert code == 0, err
    got = figures(out)
    assert list(got) == ["power_uw", "power_column_uw", "power_rowdrv_share_uw", "power_ctrl_share_uw",
                         "power_rowdrv_uw", "power_ctrl_uw"]
    assert got["power_column_uw"] == pytest.approx(3.3 * 42.0, rel=1e-6)
    # the shared blocks count 1/320 each, their VDDA and VDL branches both
    assert got["power_rowdrv_uw"] == pytest.approx(3.3 * 320 + 1.8 * 32, rel=1e-6)
    assert got["power_rowdrv_share_uw"] == pytest.approx((3.3 * 320 + 1.8 * 32) / 320, rel=1e-6)
    assert got["power_ctrl_share_uw"] == pytest.approx((3.3 * 640 + 1.8 * 64) / 320, rel=1e-6)
    assert got["power_uw"] == pytest.approx(3.3 * 42.0 + 3.48 + 6.96, rel=1e-6)


def test_power_missing_branch(tmp_path):
    f = power_file(tmp_path / "power.txt")
    text = f.read_text().replace("i_ctll", "i_other", 1)
    f.write_text(text)
    code, out, err = run_cli("power", f)
    assert code != 0 and out == ""


def test_power_short_record_and_garbled(tmp_path, capsys):
    f = power_file(tmp_path / "power.txt")
    assert main(["power", str(f), "--window-us", "8"]) != 0
    assert capsys.readouterr().out == ""
    garble(f, 40, " ", " nan ")
    code, out, err = run_cli("power", f)
    assert code != 0 and out == ""


# offset


def offset_file(path, seed=4, last_mv=-2.5):
    tx_sp = [(k * ROW + 0.84e-6, k * ROW + 0.90e-6) for k in range(2)]
    shs_sp = [(k * ROW + 0.84e-6, k * ROW + 1.90e-6) for k in range(2)]
    pts = [(0.0, 0.0), (1.0e-6, 0.0), (1.02e-6, 4e-3), (ROW + 1.0e-6, 4e-3),
           (ROW + 1.02e-6, last_mv * 1e-3), (2 * ROW, last_mv * 1e-3)]
    t = grid(2 * ROW, seed, gate_breaks(tx_sp) + gate_breaks(shs_sp) + [p[0] for p in pts])
    outr = np.full_like(t, 1.95)
    vecs = {"time": t, "tx": gate(t, tx_sp), "shs": gate(t, shs_sp), "outr": outr,
            "outs": outr - np.interp(t, *zip(*pts))}
    return write_wrdata(path, vecs)


@pytest.mark.parametrize("last_mv", [-2.5, 1.7])
def test_offset_last_row_signed(tmp_path, last_mv):
    code, out, err = run_cli("offset", offset_file(tmp_path / "offset.txt", last_mv=last_mv))
    assert code == 0, err
    assert figures(out) == {"cds_offset_mv": pytest.approx(last_mv, rel=1e-9)}


def test_offset_garbled_and_bad_bench(tmp_path):
    f = offset_file(tmp_path / "offset.txt")
    garble(f, 0, "time", "tyme")
    code, out, err = run_cli("offset", f)
    assert code != 0 and out == "" and "time" in err
    code, out, _ = run_cli("nosuchbench", f)
    assert code != 0 and out == ""


# steps

def steps_file(path, taus, hr_taus, seed=5):
    """Rows of 2 us; in row k HS falls 0.3 V with taus[k] after TX rises, HR falls 0.2 V with
    hr_taus[k] after SHR rises; row 0 is the discarded one."""
    n = len(taus)
    spans = {s: [(k * ROW + c0 * 1e-8, k * ROW + c1 * 1e-8) for k in range(n)]
             for s, (c0, c1) in dict(shr=(23, 80), tx=(84, 90), shs=(84, 190)).items()}
    t = grid(n * ROW, seed, sum((gate_breaks(v) for v in spans.values()), []))
    vecs = {"time": t}
    for s in ("tx", "shs", "shr"):
        vecs[s] = gate(t, spans[s])
    hs = np.full_like(t, 1.0)
    hr = np.full_like(t, 1.2)
    fd = np.full_like(t, 2.5)
    for k in range(n):
        t_tx, t_shr = k * ROW + 0.84e-6, k * ROW + 0.23e-6
        inrow = (t >= k * ROW) & (t < (k + 1) * ROW)
        dt = np.clip(t - t_tx, 0, None)
        hs = np.where(inrow, 1.0 - 0.3 * (1 - np.exp(-dt / taus[k])), hs)
        hr = np.where(inrow, 1.2 - 0.2 * (1 - np.exp(-np.clip(t - t_shr, 0, None) / hr_taus[k])), hr)
        fd = np.where(inrow, 2.5 - 0.1 * (k + 1) * np.clip((t - t_tx) / 50e-9, 0, 1), fd)
    vecs.update(hs=hs, hr=hr, fd=fd)
    return write_wrdata(path, vecs)


def steps_expected(taus, hr_taus):
    """Last exit from the 1 mV band round the value 10 ns before the sampling edge, from the 50 %
    point of the opening edge; the exponential starts at the edge's start."""
    def settle(a, tau, span):
        rest = a * math.exp(-span / tau)
        return (tau * math.log(a / (1e-3 + rest)) - EDGE / 2) * 1e9
    sig = [settle(0.3, tau, 1.06e-6 - 10e-9 + EDGE / 2) for tau in taus[1:]]
    rst = [settle(0.2, tau, 0.57e-6 - 10e-9 + EDGE / 2) for tau in hr_taus[1:]]
    return sig, rst


@pytest.mark.parametrize("taus,hr_taus", [
    ([90e-9, 30e-9, 50e-9, 20e-9], [20e-9, 40e-9, 25e-9, 60e-9]),
    ([90e-9, 20e-9, 50e-9, 30e-9], [20e-9, 60e-9, 25e-9, 40e-9]),
])
def test_steps_known_answers_both_orders(tmp_path, taus, hr_taus):
    f = steps_file(tmp_path / "steps.txt", taus, hr_taus)
    code, out, err = run_cli("steps", f)
    assert code == 0, err
    got = figures(out)
    sig, rst = steps_expected(taus, hr_taus)
    for k, (s, r) in enumerate(zip(sig, rst), start=1):
        assert got[f"settle_ns_r{k}"] == pytest.approx(s, rel=2e-3)
        assert got[f"hr_settle_ns_r{k}"] == pytest.approx(r, rel=2e-3)
        assert got[f"fd_step_mv_r{k}"] == pytest.approx(100.0 * (k + 1), rel=1e-3)
    # the discarded first row (slowest signal) never sets the worst
    assert got["settle_worst_ns"] == pytest.approx(max(sig), rel=2e-3)
    assert got["hr_settle_worst_ns"] == pytest.approx(max(rst), rel=2e-3)
    assert got["settle_worst_ns"] < 0.6 * (90e-9 * math.log(300) * 1e9)


def test_steps_fails_on_missing_vector(tmp_path, capsys):
    f = steps_file(tmp_path / "steps.txt", [20e-9] * 3, [20e-9] * 3)
    garble(f, 0, " hr ", " hx ")
    fails_naming(capsys, "steps", f, "hr")


def test_steps_garbled_file(tmp_path):
    f = steps_file(tmp_path / "steps.txt", [20e-9] * 3, [20e-9] * 3)
    garble(f, 200, "e", "x")
    code, out, err = run_cli("steps", f)
    assert code != 0 and out == "" and "not a number" in err


def test_steps_needs_a_kept_row(tmp_path, capsys):
    f = steps_file(tmp_path / "steps.txt", [20e-9], [20e-9])
    assert main(["steps", str(f)]) != 0
    assert "TX rising edges" in capsys.readouterr().err


# dark rows named

def test_dark_rows_named_from_kept_rows(tmp_path):
    f = steps_file(tmp_path / "steps.txt", [20e-9] * 4, [20e-9] * 4)
    code, out, err = run_cli("steps", f, "--dark", "after_lit_mv=3", "--dark", "after_dark_mv=1")
    assert code == 0, err
    got = figures(out)
    assert got["after_lit_mv"] == pytest.approx(400.0, rel=1e-3)
    assert got["after_dark_mv"] == pytest.approx(200.0, rel=1e-3)
    assert list(got)[-2:] == ["after_lit_mv", "after_dark_mv"]


def test_dark_rows_refuse_a_missing_row_or_a_bad_pair(tmp_path, capsys):
    f = ramp_file(tmp_path / "ramp.txt")
    for bad, text in (("dark_mv=8", "no kept row 8"), ("dark_mv=0", "no kept row 0"),
                      ("dark_mv", "NAME=ROW"), ("dark mv=1", "NAME=ROW"), ("dark_mv=x", "NAME=ROW")):
        assert main(["ramp", str(f), "--dark", bad]) != 0
        cap = capsys.readouterr()
        assert cap.out == "" and text in cap.err


# streak


def streak_file(path, seed=5, rows_mv=(0.8, -0.3), order="ab"):
    """Three rows; channel a's CDS output steps by rows_mv[k] (mV) against b's in kept row k+1,
    each step made 20 ns after its row's SHS falls and held past the read 90 ns later."""
    shs_sp = [(k * ROW + 0.84e-6, k * ROW + 1.90e-6) for k in range(3)]
    pts = [(0.0, 0.0)]
    for k, mv in enumerate(rows_mv, start=1):
        pts += [(k * ROW + 1.92e-6 - 1e-9, pts[-1][1]), (k * ROW + 1.92e-6, mv * 1e-3)]
    pts.append((3 * ROW, pts[-1][1]))
    t = grid(3 * ROW, seed, gate_breaks(shs_sp) + [p[0] for p in pts])
    base = np.full_like(t, 1.95)
    lit = base - np.interp(t, *zip(*pts))
    a, b = (lit, base) if order == "ab" else (base, lit)
    vecs = {"time": t, "shs": gate(t, shs_sp), "outr_a": np.full_like(t, 2.0), "outs_a": a,
            "outr_b": np.full_like(t, 2.0), "outs_b": b}
    return write_wrdata(path, vecs)


def test_streak_rows_and_worst(tmp_path):
    code, out, err = run_cli("streak", streak_file(tmp_path / "streak.txt"))
    assert code == 0, err
    got = figures(out)
    assert got["streak_mv_r1"] == pytest.approx(0.8, abs=1e-6)
    assert got["streak_mv_r2"] == pytest.approx(-0.3, abs=1e-6)
    assert got["streak_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert got["streak_worst_mv"] == pytest.approx(0.8, abs=1e-6)


def test_streak_sign_follows_the_channels(tmp_path):
    # the same record with the channels exchanged: every figure's sign turns, the worst does not
    code, out, err = run_cli("streak", streak_file(tmp_path / "s.txt", rows_mv=(-0.3, 0.8), order="ba"))
    assert code == 0, err
    got = figures(out)
    assert got["streak_mv_r1"] == pytest.approx(0.3, abs=1e-6)
    assert got["streak_mv"] == pytest.approx(-0.8, abs=1e-6)
    assert got["streak_worst_mv"] == pytest.approx(0.8, abs=1e-6)


def test_streak_one_row_or_missing_channel(tmp_path):
    f = streak_file(tmp_path / "s.txt")
    garble(f, 0, "outs_b", "outs_c")
    code, out, err = run_cli("streak", f)
    assert code != 0 and out == ""
    w = tmp_path / "short.txt"
    t = np.linspace(0, ROW, 400)
    write_wrdata(w, {"time": t, "shs": gate(t, [(0.84e-6, 1.90e-6)]), "outr_a": t * 0, "outs_a": t * 0,
                     "outr_b": t * 0, "outs_b": t * 0})
    code, out, err = run_cli("streak", w)
    assert code != 0 and out == "" and "two or more rows" in err
