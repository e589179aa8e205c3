"""Bench photodiode figures: the drawn pixel's dark transfer, spill and full well, and two channels"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from .figures import emit, finite
from .measure import MeasureError, cds_rows, crossing, crossings, drift_rate, value_at, window
from .post import PostError, _need, _threshold
from .wave import WaveError, read_wrdata

FD_BEFORE = 5e-9        # FD and the well read this long before TX rises
SETTLED = 500e-9        # and this long after TX falls, the column and FD settled
SPILL_FIT = 600e-9      # FD's spill slope fitted over the record's last 600 ns
READ_DELAY = 90e-9      # ADC read after SHS falls (1.99 us in a 2 us row)
FULL_SCALE = 0.5        # the specification's 500 mV FD step
FULL_WELL = 1.2         # full well as a multiple of the full-scale step's charge


class PpdError(PostError):
    """The bench file does not hold what its sub-command needs."""


def integral(t, y, t0, t1):
    """Trapezoid integral of ``y`` over [t0, t1] on uneven steps."""
    tw, yw = window(t, y, t0, t1)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)))


def cmd_pixel(w):
    """Dark transfer, conversion, spill and full well of the drawn pixel's bench.

    Reads time, tx, fd, qw (the well's charge in fC) and il (the light in A, out of the well).
    Row 0 (after the operating point) is discarded, row 1 is dark and row 2 lit; after row 2 TX stays
    off and the light rises to the spill level until the end of the record.
    - dark_fd_step_mv: FD before row 1's transfer minus FD settled after it.
    - dark_well_change_fc: the well's charge across that transfer, less the light in between.
    - c_fd_ff: the charge that left the well in row 2's transfer over its FD step less the dark one.
    - spill_ratio: FD's fall rate at the end of the record against I_light / C_FD (1: the whole
      spill reaches FD).
    - full_well_fc: the well's charge at the spill knee, where the fitted spill line meets FD's
      level at the light's rise; full_well_ratio: that over 1.2 times a 500 mV step's charge.
    """
    t, tx, fd, qw, il = _need(w, "time", "tx", "fd", "qw", "il")
    thr = _threshold(tx, "tx")
    rises = crossings(t, tx, thr, "rise")
    if len(rises) < 3:
        raise PpdError(f"{len(rises)} TX rising edges: need the discarded row, a dark and a lit row")
    falls = [crossing(t, tx, thr, "fall", after=r) for r in rises[:3]]
    d0, d1 = rises[1] - FD_BEFORE, falls[1] + SETTLED
    dark_step = value_at(t, fd, d0) - value_at(t, fd, d1)
    dark_dq = value_at(t, qw, d1) - value_at(t, qw, d0) - integral(t, il, d0, d1) * 1e15
    l0, l1 = rises[2] - FD_BEFORE, falls[2] + SETTLED
    lit_step = value_at(t, fd, l0) - value_at(t, fd, l1)
    moved = (value_at(t, qw, d1) - value_at(t, qw, l1)) * 1e-15 + integral(t, il, d1, l1)
    if not lit_step - dark_step > 0.05:
        raise PpdError(f"lit row's FD step {lit_step * 1e3:.4g} mV is not 50 mV above the dark "
                       f"row's {dark_step * 1e3:.4g} mV")
    c_fd = moved / (lit_step - dark_step)
    if not c_fd > 0.0:
        raise PpdError(f"no charge left the well in the lit row ({moved:.4g} C)")
    # spill: the light's last rise after the lit row, FD's line at the record's end
    i_spill = float(il[-1])
    if not i_spill > 0.0:
        raise PpdError("no light at the end of the record: no spill")
    t_on = crossing(t, il, 0.5 * i_spill, "rise", after=l1, nth=-1)
    t_end = float(t[-1])
    f0 = t_end - SPILL_FIT
    if not f0 > t_on:
        raise PpdError("the spill fit starts before the light rises")
    slope = drift_rate(t, fd, f0, t_end)
    _, i_fit = window(t, il, f0, t_end)
    if np.max(np.abs(i_fit - i_spill)) > 1e-3 * i_spill:
        raise PpdError("the light is not constant over the spill fit")
    if not slope < 0.0:
        raise PpdError(f"FD does not fall at the end of the record (slope {slope:.4g} V/s)")
    fd_mid = value_at(t, fd, 0.5 * (f0 + t_end))
    fd_on = value_at(t, fd, t_on)
    t_knee = 0.5 * (f0 + t_end) + (fd_on - fd_mid) / slope
    if not t_on < t_knee < f0:
        raise PpdError(f"spill knee at {t_knee:.6g} s is outside the light's rise ({t_on:.6g} s) "
                       f"and the fit's start ({f0:.6g} s): the well did not fill, or spilled too late")
    q_knee = value_at(t, qw, t_on) * 1e-15 + integral(t, il, t_on, t_knee)
    q_scale = FULL_SCALE * c_fd
    return [
        ("dark_fd_step_mv", dark_step * 1e3),
        ("dark_well_change_fc", dark_dq),
        ("lit_fd_step_mv", lit_step * 1e3),
        ("c_fd_ff", c_fd * 1e15),
        ("spill_slope_v_per_us", slope * 1e-6),
        ("spill_ratio", -slope * c_fd / i_spill),
        ("full_well_fc", q_knee * 1e15),
        ("full_scale_charge_fc", q_scale * 1e15),
        ("full_well_ratio", q_knee / (FULL_WELL * q_scale)),
    ]


def cmd_pair(w, skip=1):
    """CDS outputs of two identical channels (suffixes a and b) on the same row controls.

    Each row's CDS value is read READ_DELAY after SHS falls; the first ``skip`` rows, where the two
    channels' histories differ, are left out. Prints each kept row's A - B and the largest |A - B|.
    """
    t, tx, shs, outr_a, outs_a, outr_b, outs_b = _need(w, "time", "tx", "shs", "outr_a", "outs_a",
                                                        "outr_b", "outs_b")
    rises = crossings(t, tx, _threshold(tx, "tx"), "rise")
    if len(rises) < skip + 2:
        raise PpdError(f"{len(rises)} TX rising edges: need {skip} discarded and two kept rows")
    thr = _threshold(shs, "shs")
    reads = [crossing(t, shs, thr, "fall", after=r) + READ_DELAY for r in rises[skip:]]
    diff = cds_rows(t, outr_a, outs_a, reads) - cds_rows(t, outr_b, outs_b, reads)
    figs = [(f"cds_diff_mv_r{k}", d * 1e3) for k, d in enumerate(diff, start=skip)]
    cds_a = cds_rows(t, outr_a, outs_a, reads)
    figs += [(f"cds_mv_r{k}", c * 1e3) for k, c in enumerate(cds_a, start=skip)]
    figs.append(("cds_diff_max_mv", float(np.max(np.abs(diff))) * 1e3))
    return figs


def main(argv=None) -> int:
    """Every figure is made before any is printed, so a failed run prints none and exits 1."""
    ap = argparse.ArgumentParser(prog="python3 -m recolboost.ppd",
                                 description="Figures of the bench photodiode's decks.")
    sub = ap.add_subparsers(dest="bench", required=True)
    sub.add_parser("pixel").add_argument("file")
    pp = sub.add_parser("pair")
    pp.add_argument("file")
    pp.add_argument("--skip", type=int, default=1, help="rows left out at the start (default 1)")
    args = ap.parse_args(argv)
    try:
        w = read_wrdata(args.file)
        if args.bench == "pixel":
            figs = cmd_pixel(w)
        else:
            if args.skip < 1:
                raise PpdError("--skip must leave out at least the first row")
            figs = cmd_pair(w, args.skip)
        figs = finite(figs, PpdError)
    except (WaveError, MeasureError, PostError) as exc:
        print(f"ppd {args.bench}: error: {exc}", file=sys.stderr)
        return 1
    emit(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
