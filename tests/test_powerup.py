"""Power-up figure tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from recolboost import powerup
from recolboost.post import main
from recolboost.powerup import CASES, CONTROLS, PowerupError, cmd_powerup
from helpers import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
CYCLE = 10e-9
ROW_CYCLES = 40                 # short synthetic rows, read from sel_l alone
ROW = ROW_CYCLES * CYCLE
EDGE = 1e-9
DELAY = 3e-9                    # shifter delay of the synthetic outputs
VDDA = 3.3
VDL = 1.8
RAMP1 = (0.1e-6, 1.1e-6)
RAMP2 = (1.3e-6, 2.3e-6)
T_REL = 2.5e-6
T_ROW0 = T_REL + 0.5 * CYCLE
# high windows in cycles of a row (the product's order, compressed)
WINDOWS = {
    "sel": [(1, 39)], "rst": [(2, 6)], "shr": [(7, 16)], "tx": [(18, 20)],
    "shs": [(18, 37)], "bst": [(7, 9), (18, 20)],
}


def grid(t1, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-9, 2.0e-9, size=int(t1 / 0.2e-9) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((t[t < t1], [t1])))


def spans(ctrl, n_rows):
    return [(T_ROW0 + k * ROW + a * CYCLE, T_ROW0 + k * ROW + b * CYCLE)
            for k in range(n_rows) for a, b in WINDOWS[ctrl]]


def pulses(t, sp, high, delay=0.0):
    out = np.zeros_like(t)
    for r, f in sp:
        r, f = r + delay, f + delay
        out += np.interp(t, [r, r + EDGE, f, f + EDGE], [0, 1, 1, 0], left=0, right=0)
    return high * out


def ramp(t, span, top):
    return np.interp(t, [0, span[0], span[1], t[-1]], [0, 0, top, top])


def record(n_rows=2, seed=1, latch_release=None):
    """A record in which every channel behaves: VDDA-first latches show their start until VDL
    passes half its value, then every output follows its input with DELAY."""
    t1 = T_ROW0 + n_rows * ROW + 3 * CYCLE
    t = grid(t1, seed)
    w = {"time": t, "rstn": np.interp(t, [0, T_REL - 0.5e-9, T_REL + 0.5e-9, t1], [0, 0, VDL, VDL])}
    for c in CONTROLS:
        w[f"{c}_l"] = pulses(t, spans(c, n_rows + 1), VDL)
    for case, (order, start) in CASES.items():
        if order == "vdda_first":
            w[f"vdda_{case}"], w[f"vdl_{case}"] = ramp(t, RAMP1, VDDA), ramp(t, RAMP2, VDL)
        else:
            w[f"vdda_{case}"], w[f"vdl_{case}"] = ramp(t, RAMP2, VDDA), ramp(t, RAMP1, VDL)
        vdda = w[f"vdda_{case}"]
        t_set = (RAMP2[0] + 0.5 * (RAMP2[1] - RAMP2[0])) if latch_release is None else latch_release
        for c, (_, outs) in CONTROLS.items():
            level = pulses(t, spans(c, n_rows + 1), 1.0, DELAY)
            if order == "vdda_first" and start == "high":
                level = np.where(t < t_set, 1.0, level)
            for name, pol in outs:
                lv = level if pol else 1.0 - level
                w[f"{name}_{case}"] = vdda * lv * (1.3 if name == "rsth" else 1.0)
    return w


def figs(w):
    return dict(cmd_powerup(w))




def run_cli(*args):
    p = subprocess.run([sys.executable, "-m", "recolboost.post", "powerup", *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr


# known answers

def test_clean_record_is_valid_from_row_0():
    f = figs(record())
    assert f["rows_to_valid"] == 0
    assert all(f[f"rows_to_valid_{c}"] == 0 for c in CASES)
    assert f["undefined_controls"] == 0
    assert f["idle_wrong_controls"] == 0
    assert f["rows_recorded"] == 2


@pytest.mark.parametrize("seed", [2, 3, 4])
def test_uneven_steps_same_answer(seed):
    f = figs(record(seed=seed))
    assert (f["rows_to_valid"], f["undefined_controls"], f["idle_wrong_controls"]) == (0, 0, 0)


def test_three_rows_recorded():
    assert figs(record(n_rows=3))["rows_recorded"] == 3


def test_control_following_from_row_1():
    """TX of case ah stuck high through row 0 (its latch did not flip): one row to valid."""
    w = record()
    t = w["time"]
    stuck = t < T_ROW0 + ROW
    w["tx_ah"] = np.where(stuck, w["vdda_ah"], w["tx_ah"])
    w["txb_ah"] = np.where(stuck, 0.0, w["txb_ah"])
    f = figs(w)
    assert f["rows_to_valid_ah"] == 1
    assert f["rows_to_valid"] == 1
    assert f["rows_to_valid_al"] == 0
    assert f["idle_wrong_controls"] == 1      # TX high at the idle instant
    assert f["undefined_controls"] == 0


def test_midrail_output_counts_as_undefined():
    """SHRB of case ll parked at half VDDA in row 1: undefined, and row 1 does not follow."""
    w = record()
    t = w["time"]
    park = (t > T_ROW0 + ROW) & (t < T_ROW0 + 2 * ROW)
    w["shrb_ll"] = np.where(park, 0.5 * w["vdda_ll"], w["shrb_ll"])
    f = figs(w)
    assert f["undefined_controls"] == 1
    assert f["rows_to_valid_ll"] == 2         # last row bad: the record's row count
    assert f["rows_to_valid"] == 2


def test_undefined_counted_once_per_case_and_control():
    w = record()
    after = w["time"] > T_REL
    for case in ("ah", "lh"):
        for c in ("sel", "bst"):
            w[f"{c}_{case}"] = np.where(after, 0.5 * w[f"vdda_{case}"], w[f"{c}_{case}"])
    f = figs(w)
    assert f["undefined_controls"] == 4
    assert f["idle_wrong_controls"] == 0      # the idle instant is before the release


def test_undefined_judged_against_own_vdda():
    """2.0 V is high on a 2.4 V VDDA (83%) but undefined on 3.3 V (61%)."""
    w = record()
    w["vdda_al"] = w["vdda_al"] * (2.4 / VDDA)
    for c, (_, outs) in CONTROLS.items():
        for name, _ in outs:
            w[f"{name}_al"] = np.where(w[f"{name}_al"] > 1.0, 2.0, 0.0)
    f = figs(w)
    assert f["undefined_controls"] == 0 and f["rows_to_valid_al"] == 0


def test_swapped_outputs_never_follow():
    """OUT and OUTB of SHS swapped in case lh (a swapped edge): every instant disagrees."""
    w = record()
    w["shs_lh"], w["shsb_lh"] = w["shsb_lh"].copy(), w["shs_lh"].copy()
    f = figs(w)
    assert f["rows_to_valid_lh"] == 2
    assert f["idle_wrong_controls"] == 1
    assert f["undefined_controls"] == 0


def test_late_output_edge_fails_the_row():
    """SEL of case al follows 25 ns late: its short low phase at the row end (20 ns) is missed."""
    w = record()
    t = w["time"]
    late = pulses(t, spans("sel", 3), 1.0, 25e-9)
    w["sel_al"] = w["vdda_al"] * late
    w["selb_al"] = w["vdda_al"] * (1 - late)
    f = figs(w)
    assert f["rows_to_valid_al"] == 2


def test_rsth_checked_with_rst():
    w = record()
    t = w["time"]
    w["rsth_ah"] = np.where(t > T_ROW0 + ROW, 0.0, w["rsth_ah"])   # boosted line dead in row 1
    assert figs(w)["rows_to_valid_ah"] == 2


# refused records

def test_missing_case_refused():
    w = record()
    for k in [k for k in w if k.endswith("_ll")]:
        del w[k]
    with pytest.raises(PowerupError, match="missing"):
        cmd_powerup(w)


def test_missing_input_refused():
    w = record()
    del w["tx_l"]
    with pytest.raises(PowerupError, match="tx_l"):
        cmd_powerup(w)


def test_one_row_refused():
    w = record(n_rows=1)
    with pytest.raises(PowerupError, match="whole row"):
        cmd_powerup(w)


def test_no_reset_release_refused():
    w = record()
    w["rstn"] = np.where(w["time"] < 1e-6, 0.0, VDL)
    w["rstn"][:] = 0.0
    w["rstn"][-1] = 1e-3
    with pytest.raises(PowerupError):
        cmd_powerup(w)


def test_reset_before_vdl_refused():
    w = record()
    w["vdl_ah"] = ramp(w["time"], (2.0e-6, 3.0e-6), VDL)
    with pytest.raises(PowerupError, match="VDL is not up at reset release"):
        cmd_powerup(w)


def test_wrong_order_refused():
    """Case al claims VDDA first, but both supplies ramp together."""
    w = record()
    w["vdl_al"] = ramp(w["time"], RAMP1, VDL)
    with pytest.raises(PowerupError, match="case al: VDDA is not up"):
        cmd_powerup(w)


def test_latch_start_not_shown_refused():
    """Case ah (Q high) whose outputs show the opposite state (OUT low, OUTB high) before VDL
    comes: its start is not exercised."""
    w = record(latch_release=0.0)
    with pytest.raises(PowerupError, match="case ah: control rst"):
        cmd_powerup(w)


def test_starts_counted():
    f = figs(record())
    assert (f["starts_held"], f["starts_unlatched"]) == (2 * len(CONTROLS), 0)


def test_unlatched_start_counted_not_refused():
    """Every VDDA-first output low before VDL comes (both latch nodes at VDDA): the case runs from
    that state and is counted as unlatched."""
    w = record()
    t = w["time"]
    for case in ("ah", "al"):
        before = t < RAMP2[0] + 0.5 * (RAMP2[1] - RAMP2[0])
        for c, (_, outs) in CONTROLS.items():
            for name, _pol in outs[:2]:
                w[f"{name}_{case}"] = np.where(before, 0.0, w[f"{name}_{case}"])
    f = figs(w)
    assert (f["starts_held"], f["starts_unlatched"]) == (0, 2 * len(CONTROLS))
    assert f["rows_to_valid"] == 0


def test_one_output_unlatched_other_started_refused():
    """ah's TX with OUT high and OUTB high: neither its start nor unlatched."""
    w = record()
    t = w["time"]
    before = t < RAMP2[0] + 0.5 * (RAMP2[1] - RAMP2[0])
    w["txb_ah"] = np.where(before, w["vdda_ah"], w["txb_ah"])
    with pytest.raises(PowerupError, match="case ah: control tx OUT is high and OUTB high"):
        cmd_powerup(w)


def test_control_never_high_refused():
    w = record()
    w["bst_l"] = np.zeros_like(w["time"])
    with pytest.raises(PowerupError, match="control bst is not both high and low"):
        cmd_powerup(w)


# command line

def test_cli_prints_figures(tmp_path):
    path = write_wrdata(tmp_path / "powerup.txt", record())
    code, out, err = run_cli(path)
    assert code == 0, err
    got = dict(line.split(" = ") for line in out.splitlines())
    assert float(got["rows_to_valid"]) == 0
    assert float(got["undefined_controls"]) == 0
    assert set(got) == {"rows_to_valid", "undefined_controls", "idle_wrong_controls",
                        "rows_recorded", "starts_held", "starts_unlatched"} | {
                            f"rows_to_valid_{c}" for c in CASES}


def test_cli_garbled_file_fails(tmp_path):
    path = write_wrdata(tmp_path / "powerup.txt", record())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run_cli(path)
    assert code == 1 and out == "" and "error" in err


def test_cli_truncated_file_fails(tmp_path):
    path = write_wrdata(tmp_path / "powerup.txt", record())
    text = path.read_text()
    path.write_text(text[: len(text) // 2])     # cut mid-line, and before the rows end
    code, out, _ = run_cli(path)
    assert code == 1 and out == ""


def test_cli_missing_file_fails(tmp_path):
    code, out, err = run_cli(tmp_path / "none.txt")
    assert code == 1 and out == "" and "no such file" in err


def test_main_returns_1_on_missing_vector(tmp_path, capsys):
    w = record()
    del w["shsb_ah"]
    path = write_wrdata(tmp_path / "p.txt", w)
    assert main(["powerup", str(path)]) == 1
    assert capsys.readouterr().out == ""
