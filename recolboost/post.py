"""Post-processing of the benches' wrdata files"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from .figures import emit, finite
from .measure import (MeasureError, crossing, crossings, drift_rate, endpoint_fit, excursion,
                      residual, settle_time, value_at, window, average_power, cds_rows)
from .powerup import PowerupError, cmd_powerup
from .wave import WaveError, read_wrdata

READ_DELAY = 90e-9      # ADC read after SHS falls (1.99 us in a 2 us row)
FD_BEFORE = 5e-9        # FD level taken this long before TX rises
FD_AFTER = 10e-9        # FD level taken this long before SHS falls (settled, as HS)
REF_BEFORE_SHR = 20e-9  # bias-line reference this long before SHR rises
RESIDUAL_SPAN = 300e-9  # longest tail used for the HR residual
DRIFT_SPAN = 300e-9     # FD drift window, ending FD_AFTER before SHS falls
SLEW_SPAN = 2e-9        # the column's slope at the boost's end: over this span, ending
SLEW_GAP = 1e-9         # this long before BST falls (BSTB, which pulls the boost gate down, leads it)


class PostError(ValueError):
    """The bench file does not hold what its sub-command needs."""


def _need(w, *names):
    missing = [n for n in names if n not in w]
    if missing:
        raise PostError(f"missing vector(s): {', '.join(missing)}; file has: "
                        f"{', '.join(sorted(w))}")
    return [w[n] for n in names]


def _threshold(sig, name):
    """Half the gate signal's own maximum in the file."""
    top = float(np.max(sig))
    if not top > 0.0:
        raise PostError(f"gate signal '{name}' never goes positive (max {top:.6g} V)")
    return 0.5 * top


def _fd_step(t, fd, t_rise, t_shs_fall):
    """FD before the transfer minus FD at the end of the signal sample. FD follows the column through
    the follower's gate-source capacitance until the column settles, so it is read where HS is."""
    return value_at(t, fd, t_rise - FD_BEFORE) - value_at(t, fd, t_shs_fall - FD_AFTER)


def _settle_channel(w, sfx):
    """Instants and figures of one channel (suffix ``b`` or ``n``) in the last row.

    t_tx is the last TX rise, the window ends at the first SHS fall after it, and the reset-sample
    edge is the last SHR fall before t_tx. The FD drift is the slope of FD over the DRIFT_SPAN that
    ends FD_AFTER before SHS falls, where the settling measurement takes its final value.
    """
    t = w["time"]
    tx, shs, hs, hr, shr, fd = _need(w, *(f"{n}_{sfx}" for n in
                                          ("tx", "shs", "hs", "hr", "shr", "fd")))
    thr_tx = _threshold(tx, f"tx_{sfx}")
    thr_shs = _threshold(shs, f"shs_{sfx}")
    thr_shr = _threshold(shr, f"shr_{sfx}")
    t_tx = crossing(t, tx, thr_tx, "rise", nth=-1)
    t_shs = crossing(t, shs, thr_shs, "fall", after=t_tx)
    t_shr_fall = crossing(t, shr, thr_shr, "fall", before=t_tx, nth=-1)
    t_shr_rise = crossing(t, shr, thr_shr, "rise", before=t_shr_fall, nth=-1)
    settle = settle_time(t, hs, t_tx, t_shs)
    span = min(RESIDUAL_SPAN, 0.5 * (t_shr_fall - t_shr_rise))
    res = residual(t, hr, t_shr_fall, span=span)
    step = _fd_step(t, fd, t_tx, t_shs)
    drift = drift_rate(t, fd, t_shs - FD_AFTER - DRIFT_SPAN, t_shs - FD_AFTER)
    return dict(t_tx=t_tx, t_shs=t_shs, t_shr_rise=t_shr_rise, t_shr_fall=t_shr_fall,
                settle=settle, residual=res, fd_step=step, fd_drift=drift)


def boost_end(t, bst, col, t_tx, t_shs):
    """The signal sample's boost end and the column's slope there.

    The boost ends where BST falls through half its maximum, first after TX rises and before SHS
    falls. The slope is the column's least-squares slope over the SLEW_SPAN that ends SLEW_GAP
    before it, in V/s (negative while the column still falls). Returns (boost end after TX rising,
    slope).
    """
    t_end = crossing(t, bst, _threshold(bst, "bst_b"), "fall", after=t_tx, before=t_shs)
    t_stop = t_end - SLEW_GAP
    return t_end - t_tx, drift_rate(t, col, t_stop - SLEW_SPAN, t_stop)


def cmd_settle(w):
    """Settling with and without boost, from the boosted (_b) and boost-off (_n) channels.

    Reads time and tx, shs, hs, hr, shr, fd of each channel, and vbn_b, vbb_b, col_b and bst_b.
    fd_drift_mv_per_us is the boosted FD's least-squares slope (negative when FD falls);
    col_slew_at_boost_end_mv_per_ns is the boosted column's slope as its boost ends (negative while
    it still falls).
    """
    t = w["time"]
    b = _settle_channel(w, "b")
    n = _settle_channel(w, "n")
    vbn, vbb, col, bst = _need(w, "vbn_b", "vbb_b", "col_b", "bst_b")
    t_end, slew = boost_end(t, bst, col, b["t_tx"], b["t_shs"])
    t_ref = b["t_shr_rise"] - REF_BEFORE_SHR
    exc_vbn = excursion(t, vbn, t_ref, b["t_shr_rise"], b["t_shs"])
    exc_vbb = excursion(t, vbb, t_ref, b["t_shr_rise"], b["t_shs"])
    if not n["settle"] > 0.0:
        raise PostError("boost-off channel settles in zero time: no boost ratio")
    print(f"post settle: boosted TX rise {b['t_tx']:.9g} s, SHS fall {b['t_shs']:.9g} s, "
          f"SHR edge {b['t_shr_fall']:.9g} s", file=sys.stderr)
    return [
        ("settle_ns", b["settle"] * 1e9),
        ("settle_noboost_ns", n["settle"] * 1e9),
        ("boost_ratio", b["settle"] / n["settle"]),
        ("hr_residual_mv", b["residual"] * 1e3),
        ("hr_residual_noboost_mv", n["residual"] * 1e3),
        ("fd_step_mv", b["fd_step"] * 1e3),
        ("fd_step_noboost_mv", n["fd_step"] * 1e3),
        ("vbn_excursion_mv", exc_vbn * 1e3),
        ("vbb_excursion_mv", exc_vbb * 1e3),
        ("fd_drift_mv_per_us", b["fd_drift"] * 1e-3),
        ("boost_end_ns", t_end * 1e9),
        ("col_slew_at_boost_end_mv_per_ns", slew * 1e-6),
    ]


def cmd_sink(w):
    """The nominal sink's current (inom, summed over its fingers) in the last row, in uA.

    Taken at the SHR and SHS falls and 20 ns before SHR rises, with the VBN and VBB excursions over
    the two samples.
    """
    t, tx, shs, shr, inom, vbn, vbb = _need(w, "time", "tx", "shs", "shr", "inom", "vbn", "vbb")
    t_tx = crossing(t, tx, _threshold(tx, "tx"), "rise", nth=-1)
    t_shs = crossing(t, shs, _threshold(shs, "shs"), "fall", after=t_tx)
    thr_shr = _threshold(shr, "shr")
    t_shr_fall = crossing(t, shr, thr_shr, "fall", before=t_tx, nth=-1)
    t_shr_rise = crossing(t, shr, thr_shr, "rise", before=t_shr_fall, nth=-1)
    t_ref = t_shr_rise - REF_BEFORE_SHR
    return [
        ("inom_idle_ua", value_at(t, inom, t_ref) * 1e6),
        ("inom_shr_ua", value_at(t, inom, t_shr_fall) * 1e6),
        ("inom_shs_ua", value_at(t, inom, t_shs) * 1e6),
        ("vbn_excursion_mv", excursion(t, vbn, t_ref, t_shr_rise, t_shs) * 1e3),
        ("vbb_excursion_mv", excursion(t, vbb, t_ref, t_shr_rise, t_shs) * 1e3),
    ]


def cmd_steps(w):
    """Settling of each kept row (one row per TX rise, the first discarded) and the worst of each.

    The signal sample settles from TX rising to the SHS fall after it, the reset sample from the SHR
    rise to the SHR fall before that TX rise, both by settle_time's 1 mV band and stillness rule.
    """
    t, tx, shs, shr, hs, hr, fd = _need(w, "time", "tx", "shs", "shr", "hs", "hr", "fd")
    thr_tx, thr_shs, thr_shr = (_threshold(tx, "tx"), _threshold(shs, "shs"),
                                _threshold(shr, "shr"))
    rises = crossings(t, tx, thr_tx, "rise")
    if len(rises) < 2:
        raise PostError(f"{len(rises)} TX rising edges: need the discarded first row and at "
                        "least one kept row")
    figs, signal, reset = [], [], []
    for k, t_rise in enumerate(rises[1:], start=1):
        t_shs = crossing(t, shs, thr_shs, "fall", after=t_rise)
        t_shr_fall = crossing(t, shr, thr_shr, "fall", before=t_rise, nth=-1)
        t_shr_rise = crossing(t, shr, thr_shr, "rise", before=t_shr_fall, nth=-1)
        if t_shr_rise < rises[k - 1]:
            raise PostError(f"row {k}: no reset sample between the TX rises at "
                            f"{rises[k - 1]:.9g} s and {t_rise:.9g} s")
        signal.append(settle_time(t, hs, t_rise, t_shs))
        reset.append(settle_time(t, hr, t_shr_rise, t_shr_fall))
        figs += [(f"settle_ns_r{k}", signal[-1] * 1e9), (f"hr_settle_ns_r{k}", reset[-1] * 1e9),
                 (f"fd_step_mv_r{k}", _fd_step(t, fd, t_rise, t_shs) * 1e3)]
    figs += [("settle_worst_ns", max(signal) * 1e9), ("hr_settle_worst_ns", max(reset) * 1e9)]
    return figs


def cmd_ramp(w):
    """Endpoint gain and INL of the CDS output against the FD step (one row per TX rise, the first
    discarded).

    col_min_v and outr_headroom_v (the least VDDA - OUTR) run from the first kept TX rise to the end
    of the record.
    """
    t, tx, shs, fd, outr, outs, col, vdda = _need(w, "time", "tx", "shs", "fd", "outr", "outs",
                                                  "col", "vdda")
    thr_tx = _threshold(tx, "tx")
    thr_shs = _threshold(shs, "shs")
    rises = crossings(t, tx, thr_tx, "rise")
    if len(rises) < 4:
        raise PostError(f"{len(rises)} TX rising edges: need the discarded first row and at "
                        "least 3 kept rows")
    steps, reads = [], []
    for k, t_rise in enumerate(rises):
        t_shs = crossing(t, shs, thr_shs, "fall", after=t_rise)
        t_read = t_shs + READ_DELAY
        if k == 0:
            continue
        steps.append(_fd_step(t, fd, t_rise, t_shs))
        reads.append(t_read)
    cds = cds_rows(t, outr, outs, reads)
    gain, inl = endpoint_fit(steps, cds)
    # the column floor of the kept rows: from the first kept transfer to the end of the record
    _, col_after = window(t, col, float(rises[1]), float(t[-1]))
    _, head_after = window(t, vdda - outr, float(rises[1]), float(t[-1]))
    figs = [(f"fd_step_mv_r{k}", s * 1e3) for k, s in enumerate(steps, start=1)]
    figs += [(f"cds_mv_r{k}", c * 1e3) for k, c in enumerate(cds, start=1)]
    figs += [("cds_gain", gain), ("inl_pct", inl), ("col_min_v", float(np.min(col_after))),
             ("outr_headroom_v", float(np.min(head_after)))]
    # the replica columns at the near and far ends of the shared lines, when recorded: each one's
    # gain against its own FD step, and the far one's less the near one's
    replicas = [k for k in ("near", "far") if f"outr_{k}" in w]
    if replicas:
        if replicas != ["near", "far"]:
            raise PostError("the near and far replicas come together")
        gains = {}
        for k in replicas:
            fd_k, outr_k, outs_k = _need(w, f"fd_{k}", f"outr_{k}", f"outs_{k}")
            steps_k = [_fd_step(t, fd_k, t_rise, crossing(t, shs, thr_shs, "fall", after=t_rise))
                       for t_rise in rises[1:]]
            gains[k], _ = endpoint_fit(steps_k, cds_rows(t, outr_k, outs_k, reads))
        figs += [("cds_gain_near", gains["near"]), ("cds_gain_far", gains["far"]),
                 ("gain_spread_pct", 100 * (gains["far"] / gains["near"] - 1))]
    return figs


COLUMNS = 320              # the array's width: each column's share of the row driver and the controls


def cmd_power(w, window_s=4e-6):
    """Average power per column over the last ``window_s`` seconds, currents into the circuit
    positive: the column's own branch, and 1/COLUMNS of the row driver's and of the array
    controls' (each its VDDA and VDL branch), the specification's bias share."""
    t = w["time"]
    vecs = _need(w, "i_col", "v_col", "i_row", "v_row", "i_rowl", "v_rowl", "i_ctl", "v_ctl",
                 "i_ctll", "v_ctll")
    t1 = float(t[-1])
    t0 = t1 - window_s
    if t0 < t[0]:
        raise PostError(f"record is {t1 - t[0]:.6g} s long, the power window needs {window_s:.6g} s")
    p_col, p_row, p_rowl, p_ctl, p_ctll = (average_power(t, [(vecs[k + 1], vecs[k])], t0, t1)
                                           for k in range(0, 10, 2))
    row_share = (p_row + p_rowl) / COLUMNS
    ctl_share = (p_ctl + p_ctll) / COLUMNS
    return [("power_uw", (p_col + row_share + ctl_share) * 1e6), ("power_column_uw", p_col * 1e6),
            ("power_rowdrv_share_uw", row_share * 1e6), ("power_ctrl_share_uw", ctl_share * 1e6),
            ("power_rowdrv_uw", (p_row + p_rowl) * 1e6), ("power_ctrl_uw", (p_ctl + p_ctll) * 1e6)]


def cmd_offset(w):
    """Signed OUTR - OUTS at the ADC read after the last SHS fall."""
    t, tx, shs, outr, outs = _need(w, "time", "tx", "shs", "outr", "outs")
    t_shs = crossing(t, shs, _threshold(shs, "shs"), "fall", nth=-1)
    crossing(t, tx, _threshold(tx, "tx"), "rise", before=t_shs, nth=-1)  # a row must precede it
    cds = cds_rows(t, outr, outs, [t_shs + READ_DELAY])[0]
    return [("cds_offset_mv", cds * 1e3)]


def cmd_streak(w):
    """A dark column's CDS output beside lit columns (channel a) less the same beside dark ones
    (channel b), at the ADC read after each SHS fall; row 0 is discarded. The figure is the last
    row's; the largest magnitude over the kept rows is printed too."""
    t, shs, ra, sa, rb, sb = _need(w, "time", "shs", "outr_a", "outs_a", "outr_b", "outs_b")
    falls = crossings(t, shs, _threshold(shs, "shs"), "fall")
    if len(falls) < 2:
        raise PostError(f"streak needs two or more rows, the record has {len(falls)}")
    reads = [tf + READ_DELAY for tf in falls[1:]]
    diff = (cds_rows(t, ra, sa, reads) - cds_rows(t, rb, sb, reads)) * 1e3
    figs = [(f"streak_mv_r{k}", d) for k, d in enumerate(diff, start=1)]
    return figs + [("streak_mv", float(diff[-1])), ("streak_worst_mv", float(np.max(np.abs(diff))))]


def dark_rows(figs, pairs):
    """Named copies of dark rows' FD steps: each ``NAME=K`` gives NAME the figure fd_step_mv_rK."""
    have = dict(figs)
    out = []
    for pair in pairs:
        name, eq, row = pair.partition("=")
        if not eq or not name.isidentifier() or not row.isdigit():
            raise PostError(f"--dark wants NAME=ROW, not {pair!r}")
        key = f"fd_step_mv_r{int(row)}"
        if key not in have:
            raise PostError(f"--dark {pair}: no kept row {row}")
        out.append((name, have[key]))
    return out


def read_values(path, names):
    """The 'name = number' lines of a file that ngspice's print wrote; every name must be there once."""
    try:
        text = open(path, encoding="ascii").read()
    except (OSError, UnicodeDecodeError) as exc:
        raise PostError(f"{path}: cannot read: {exc}") from None
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise PostError(f"{path}: not a 'name = value' line: {line!r}")
        try:
            found.setdefault(parts[0].strip().lower(), []).append(float(parts[1]))
        except ValueError:
            raise PostError(f"{path}: not a number: {line!r}") from None
    out = {}
    for name in names:
        if len(found.get(name, [])) != 1 or not np.isfinite(found[name][0]):
            raise PostError(f"{path}: needs one finite value of {name}")
        out[name] = found[name][0]
    return out


def main(argv=None) -> int:
    """Every figure is made before any is printed, so a failed run prints none and exits 1."""
    ap = argparse.ArgumentParser(prog="python3 -m recolboost.post",
                                 description="Figures of a RecolBoost bench from its wrdata file.")
    sub = ap.add_subparsers(dest="bench", required=True)
    for name in ("settle", "sink", "steps", "ramp", "offset", "powerup", "streak"):
        sp = sub.add_parser(name)
        sp.add_argument("file")
        if name in ("steps", "ramp"):
            sp.add_argument("--dark", action="append", default=[], metavar="NAME=ROW",
                            help="print kept row ROW's FD step also as NAME (a dark row)")
    pp = sub.add_parser("power")
    pp.add_argument("file")
    pp.add_argument("--window-us", type=float, default=4.0,
                    help="averaging window ending at the last sample (default 4 us = 2 rows)")
    args = ap.parse_args(argv)
    try:
        w = read_wrdata(args.file)
        if args.bench == "settle":
            figs = cmd_settle(w)
        elif args.bench == "sink":
            figs = cmd_sink(w)
        elif args.bench == "steps":
            figs = cmd_steps(w)
            figs += dark_rows(figs, args.dark)
        elif args.bench == "ramp":
            figs = cmd_ramp(w)
            figs += dark_rows(figs, args.dark)
        elif args.bench == "powerup":
            figs = cmd_powerup(w)
        elif args.bench == "power":
            figs = cmd_power(w, args.window_us * 1e-6)
        elif args.bench == "streak":
            figs = cmd_streak(w)
        else:
            figs = cmd_offset(w)
        figs = finite(figs, PostError)
    except (WaveError, MeasureError, PostError, PowerupError) as exc:
        print(f"post {args.bench}: error: {exc}", file=sys.stderr)
        return 1
    emit(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
