"""Small PNG plots of the typical-corner runs: ``python3 -m recolboost.plots BUILD DOC``.

Reads the wrdata files that `signoff sim signoff/recolboost.toml ramp|settle --corner tt` leaves under
BUILD (build/signoff) and writes DOC/ramp_tt.png (CDS output against FD step, and the column over the
rows) and DOC/settle_tt.png (HS after the 500 mV step, with and without boost). The runs simulate the
extracted column (signoff's default); the titles say so.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import post  # noqa: E402
from .measure import crossing  # noqa: E402
from .wave import read_wrdata  # noqa: E402


def _run_file(build, bench, name):
    path = Path(build) / f"recolboost.sim.{bench}" / "spec" / bench / "tt" / name
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing: run `signoff sim signoff/recolboost.toml {bench} --corner tt`")
    return path


def ramp_plot(build, out):
    w = read_wrdata(_run_file(build, "ramp", "ramp.txt"))
    figs = dict(post.cmd_ramp(w))
    rows = sorted(int(k.rsplit("r", 1)[1]) for k in figs if k.startswith("cds_mv_r"))
    x = [figs[f"fd_step_mv_r{k}"] for k in rows]
    y = [figs[f"cds_mv_r{k}"] for k in rows]
    fig, (a, b) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    a.plot(x, y, "o")
    order = np.argsort(x)
    a.plot([x[order[0]], x[order[-1]]], [y[order[0]], y[order[-1]]], "-", lw=0.8)
    a.set_xlabel("FD step (mV)")
    a.set_ylabel("CDS output OUTR - OUTS (mV)")
    a.set_title(f"ramp, tt, extracted: gain {figs['cds_gain']:.3f}, INL {figs['inl_pct']:.2f} %", fontsize=9)
    t = w["time"] * 1e6
    b.plot(t, w["col"], lw=0.7, label="COL")
    b.plot(t, w["fd"], lw=0.7, label="FD")
    b.set_xlabel("time (us)")
    b.set_ylabel("V")
    b.legend(fontsize=8)
    b.set_title("column and floating diffusion, 8 rows", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(out) / "ramp_tt.png")


def settle_plot(build, out):
    w = read_wrdata(_run_file(build, "settle", "settle.txt"))
    figs = dict(post.cmd_settle(w))
    t = w["time"]
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=90)
    for sfx, label in (("b", "boost"), ("n", "boost off")):
        tx, hs, shs = w[f"tx_{sfx}"], w[f"hs_{sfx}"], w[f"shs_{sfx}"]
        t0 = crossing(t, tx, 0.5 * tx.max(), "rise", nth=-1)
        t1 = crossing(t, shs, 0.5 * shs.max(), "fall", after=t0)
        final = np.interp(t1 - 10e-9, t, hs)
        keep = (t >= t0) & (t <= t0 + 700e-9)
        ax.plot((t[keep] - t0) * 1e9, (hs[keep] - final) * 1e3, lw=0.9, label=label)
    ax.axhspan(-1, 1, color="0.85")
    ax.set_ylim(-30, 30)
    ax.set_xlabel("time from TX rising (ns)")
    ax.set_ylabel("V(HS) - final (mV)")
    ax.set_title(f"settle, tt, extracted: {figs['settle_ns']:.0f} ns with boost, "
                 f"{figs['settle_noboost_ns']:.0f} ns without", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "settle_tt.png")


def main(argv=None):
    build, out = (argv or sys.argv[1:]) or ("build/signoff", "doc")
    ramp_plot(build, out)
    settle_plot(build, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
