"""Datasheet plots"""

import argparse
import contextlib
import importlib.util
import inspect
import io
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import post  # noqa: E402
from .measure import MeasureError, settle_time, value_at  # noqa: E402
from .powerup import PowerupError  # noqa: E402
from .wave import WaveError, read_wrdata  # noqa: E402

CORNERS = ("tt", "fs_cold", "sf_cold", "ss_hot", "ff_hot")
COLOURS = dict(tt="#1f77b4", fs_cold="#2ca02c", sf_cold="#17becf", ss_hot="#d62728",
               ff_hot="#ff7f0e")
DPI = 90
NAMES = ("settle_corners.png", "settle_steps.png", "cds_transfer.png", "noise_breakdown.png")

# settle plot spans
SETTLE_SPAN = 700e-9        # from TX rising, shorter than every corner's SHS (1.06 us)
ZOOM_MV = 5.0
FINAL_BEFORE = inspect.signature(settle_time).parameters["final_before"].default

# the row before each kept row of benches/steps.sp, whose row 0 is dark and discarded
STEPS_BEFORE = ("dark", "dark", "lit", "dark", "lit")

# noise parts as noisebench prints them
NOISE_PARTS = (("noise_col_uv", "column"), ("noise_hold_uv", "hold caps"),
               ("noise_sel_uv", "select"), ("noise_out_uv", "output pair"))
NOISE_TOTAL = "noise_uv"
NOISE_SUM_TOL = 1e-3        # the total is the parts' root sum of squares

# layout pictures: the drawn tiles, each (cell, file, figure size in inches)
LAYOUTS = (("rcb_slice_tile", "layout_slice_tile.png", (4.2, 7.6)),
           ("rcb_rowdrv_tile", "layout_rowdrv.png", (7.6, 2.6)))
NETLIST_CELL = "rcb_slice"  # the header signoff writes above it tells extracted from schematic
LAYOUT_HEIGHT_PX = 1200     # rendered at twice the size shown, then scaled down
LEAF_NAMES = dict(rcb_pixel="pixel", rcb_rstdrv="reset driver", rcb_ls="shifter", rcb_bias="bias",
                  rcb_colsink="sink", rcb_sh="sample and hold", rcb_outpair="output pair",
                  rcb_slice="slice", rcb_rowdrv="row driver")


class PlotError(Exception):
    """A needed file is missing or a figure can't be read."""


def say(text):
    print(f"plots: {text}", flush=True)


# run folders

def run_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder (run `signoff run signoff/recolboost.toml`, "
                        f"or `signoff sim signoff/recolboost.toml {bench} --corner {corner}` with "
                        "--out, and give its spec folder)")
    return folder


def need_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def read_text(path):
    try:
        return path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise PlotError(f"{path}: cannot read: {exc}") from None


def column_netlist(folder):
    """'extracted' or 'schematic', from the header signoff writes above rcb_slice in cells.spice."""
    path = need_file(folder, "cells.spice")
    for line in read_text(path).splitlines():
        if line.startswith(f"* {NETLIST_CELL},"):
            text = line.split(",", 1)[1].strip()
            return "extracted" if text.startswith("extracted") else "schematic"
    raise PlotError(f"{path}: no '* {NETLIST_CELL}, ...' line: can't tell which column was simulated")


def corner_text(folder, deck):
    """'tt, 3.3 V, 27 C' from the deck's .temp and vdd lines."""
    path = need_file(folder, deck)
    text = read_text(path)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not (temp and vdd):
        raise PlotError(f"{path}: no '.temp' or '.param vdd=' line")
    return f"{folder.name}, {vdd.group(1)} V, {temp.group(1)} C"


RUN_LABEL = []


def shown(path):
    """A path as a title may carry it: relative to the working folder, else its last two parts.

    A committed PNG must not name a folder of the machine that drew it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(Path(*path.parts[-2:])) if len(path.parts) > 1 else str(path)


def source_line(spec, bench, netlist, corner="<corner>"):
    if RUN_LABEL:
        return f"{netlist} column, {RUN_LABEL[0]}"
    return f"{netlist} column, run folders {shown(spec)}/{bench}/{corner}"


def same_netlist(runs, bench):
    kinds = {r["netlist"] for r in runs}
    if len(kinds) != 1:
        raise PlotError(f"{bench}: the corners simulated different columns: {', '.join(sorted(kinds))}")
    return kinds.pop()


def bench_figures(path, command, wave):
    """A post command's figures; its diagnostics on stderr are kept out of the progress lines."""
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            figures = post.finite(command(wave), post.PostError)
    except (WaveError, MeasureError, post.PostError, PowerupError) as exc:
        raise PlotError(f"{path}: {exc}") from None
    return dict(figures)


def load_wave(path):
    try:
        return read_wrdata(path)
    except WaveError as exc:
        raise PlotError(str(exc)) from None


# settle

def read_settle(spec):
    runs = []
    for corner in CORNERS:
        folder = run_folder(spec, "settle", corner)
        path = need_file(folder, "settle.txt")
        say(f"settle {corner}: reading {path}")
        wave = load_wave(path)
        figures = bench_figures(path, post.cmd_settle, wave)
        run = dict(corner=corner, label=corner_text(folder, "run.sp"),
                   netlist=column_netlist(folder), settle_ns=figures["settle_ns"],
                   settle_noboost_ns=figures["settle_noboost_ns"])

        # each channel's instants as post settle finds them
        for suffix in ("b", "n"):
            try:
                edges = post._settle_channel(wave, suffix)
            except (MeasureError, post.PostError) as exc:
                raise PlotError(f"{path}: {exc}") from None
            t, hs = wave["time"], wave[f"hs_{suffix}"]
            final = value_at(t, hs, edges["t_shs"] - FINAL_BEFORE)
            keep = (t >= edges["t_tx"]) & (t <= edges["t_tx"] + SETTLE_SPAN)
            run[suffix] = dict(t_ns=(t[keep] - edges["t_tx"]) * 1e9, hs=hs[keep], final=final)
        say(f"settle {corner}: settle_ns {run['settle_ns']:.1f}, "
            f"settle_noboost_ns {run['settle_noboost_ns']:.1f}")
        runs.append(run)
    return runs


def settled_dot(ax, channel, settle_ns, style, colour):
    """The deviation in mV, and a dot where it last leaves the 1 mV band (on the side it comes from)."""
    deviation = (channel["hs"] - channel["final"]) * 1e3
    ax.plot(channel["t_ns"], deviation, style, lw=1.0, color=colour)
    side = math.copysign(1.0, np.interp(settle_ns - 1.0, channel["t_ns"], deviation))
    ax.plot([settle_ns], [side], "o", ms=4, color=colour)


def draw_settle(runs, spec):
    netlist = same_netlist(runs, "settle")
    fig, (whole, near) = plt.subplots(1, 2, figsize=(9.2, 3.9), dpi=DPI)
    for run in runs:
        colour = COLOURS[run["corner"]]
        boosted = run["b"]
        whole.plot(boosted["t_ns"], boosted["hs"], lw=1.0, color=colour,
                   label=f"{run['label']}: {run['settle_ns']:.0f} ns")
        settled_dot(near, boosted, run["settle_ns"], "-", colour)

    # tt without boost, as the ratio's reference
    tt = next(r for r in runs if r["corner"] == "tt")
    off = tt["n"]
    whole.plot(off["t_ns"], off["hs"], "--", lw=0.9, color="0.45",
               label=f"tt, boost held off: {tt['settle_noboost_ns']:.0f} ns")
    settled_dot(near, off, tt["settle_noboost_ns"], "--", "0.45")

    whole.set_xlabel("time from TX rising (ns)")
    whole.set_ylabel("V(HS) (V)")
    whole.set_title("V(HS), boosted channel", fontsize=9)
    whole.legend(fontsize=7.5, title="corner: settle_ns", title_fontsize=7.5)
    near.axhspan(-1, 1, color="0.85", lw=0)
    near.set_ylim(-ZOOM_MV, ZOOM_MV)
    near.set_xlabel("time from TX rising (ns)")
    near.set_ylabel("V(HS) - final value (mV)")
    near.set_title("V(HS) near its final value; band +-1 mV, dots at settle_ns", fontsize=9)
    for ax in (whole, near):
        ax.set_xlim(0, SETTLE_SPAN * 1e9)
        ax.grid(lw=0.3, color="0.85")
    fig.suptitle("Settle bench: V(HS) after the 500 mV FD step, five corners\n"
                 + source_line(spec, "settle", netlist), fontsize=9)
    fig.tight_layout()
    return fig


# steps

def read_steps(spec):
    runs = []
    for corner in CORNERS:
        folder = run_folder(spec, "steps", corner)
        path = need_file(folder, "steps.txt")
        say(f"steps {corner}: reading {path}")
        figures = bench_figures(path, post.cmd_steps, load_wave(path))
        rows = sorted(int(k.rsplit("_r", 1)[1]) for k in figures if k.startswith("settle_ns_r"))
        if rows != list(range(1, len(STEPS_BEFORE) + 1)):
            raise PlotError(f"{path}: {len(rows)} kept rows, benches/steps.sp has "
                            f"{len(STEPS_BEFORE)}")
        step = [figures[f"fd_step_mv_r{k}"] for k in rows]
        settle = [figures[f"settle_ns_r{k}"] for k in rows]
        dark = sorted(range(len(rows)), key=lambda i: step[i])[:2]
        if sorted(dark) != [0, 2]:
            raise PlotError(f"{path}: rows 1 and 3 are not the two smallest FD steps: the rows don't "
                            "follow benches/steps.sp")
        runs.append(dict(corner=corner, label=corner_text(folder, "run.sp"),
                         netlist=column_netlist(folder), step=step, settle=settle))
        say(f"steps {corner}: settle_worst_ns {figures['settle_worst_ns']:.1f}")
    return runs


def draw_steps(runs, spec):
    netlist = same_netlist(runs, "steps")
    fig, ax = plt.subplots(figsize=(7.4, 4.0), dpi=DPI)
    for run in runs:
        colour = COLOURS[run["corner"]]
        rows = list(zip(run["step"], run["settle"], STEPS_BEFORE))
        dark = sorted((step, settle) for step, settle, before in rows if before == "dark")
        lit = [(step, settle) for step, settle, before in rows if before == "lit"]
        ax.plot(*zip(*dark), "o-", lw=0.8, ms=5, color=colour, label=run["label"])
        ax.plot(*zip(*lit), "s", ms=6, mfc="none", mew=1.2, color=colour)
    ax.plot([], [], "o-", color="0.3", lw=0.8, label="after a dark row")
    ax.plot([], [], "s", color="0.3", mfc="none", label="after a lit row (500 or 100 mV)")
    ax.set_xlabel("FD step of the row (mV)")
    ax.set_ylabel("signal sample settling from TX rising (ns)")
    ax.set_xlim(left=0)
    ax.set_ylim(bottom=0)
    ax.grid(lw=0.3, color="0.85")
    ax.legend(fontsize=7.5, loc="lower left", ncol=2)
    ax.set_title("Steps bench: settling to within 1 mV against the FD step, five corners\n"
                 + source_line(spec, "steps", netlist), fontsize=9)
    fig.tight_layout()
    return fig


# ramp

def read_ramp(spec):
    runs = []
    for corner in CORNERS:
        folder = run_folder(spec, "ramp", corner)
        path = need_file(folder, "ramp.txt")
        say(f"ramp {corner}: reading {path}")
        figures = bench_figures(path, post.cmd_ramp, load_wave(path))
        rows = sorted(int(k.rsplit("_r", 1)[1]) for k in figures if k.startswith("cds_mv_r"))
        step = np.array([figures[f"fd_step_mv_r{k}"] for k in rows])
        cds = np.array([figures[f"cds_mv_r{k}"] for k in rows])
        order = np.argsort(step, kind="stable")
        step, cds = step[order], cds[order]

        # INL per row from post's endpoint gain, its largest being post's inl_pct
        line = cds[0] + figures["cds_gain"] * (step - step[0])
        inl = (cds - line) / abs(cds[-1] - cds[0]) * 100.0
        if not math.isclose(np.max(np.abs(inl)), figures["inl_pct"], rel_tol=1e-6, abs_tol=1e-9):
            raise PlotError(f"{path}: the rows' INL ({np.max(np.abs(inl)):.6g} %) is not post's "
                            f"inl_pct ({figures['inl_pct']:.6g} %)")
        runs.append(dict(corner=corner, label=corner_text(folder, "run.sp"),
                         netlist=column_netlist(folder), step=step, cds=cds, line=line, inl=inl,
                         gain=figures["cds_gain"], inl_pct=figures["inl_pct"]))
        say(f"ramp {corner}: cds_gain {figures['cds_gain']:.4f}, inl_pct {figures['inl_pct']:.3f}")
    return runs


def draw_ramp(runs, spec):
    netlist = same_netlist(runs, "ramp")
    fig, (transfer, linearity) = plt.subplots(1, 2, figsize=(9.2, 3.9), dpi=DPI)
    for run in runs:
        colour = COLOURS[run["corner"]]
        transfer.plot(run["step"], run["cds"], "o", ms=4, color=colour,
                      label=f"{run['label']}: gain {run['gain']:.3f}")
        transfer.plot(run["step"][[0, -1]], run["line"][[0, -1]], "-", lw=0.7, color=colour)
        linearity.plot(run["step"], run["inl"], "o-", ms=4, lw=0.8, color=colour,
                       label=f"{run['corner']}: {run['inl_pct']:.2f} %")
    transfer.set_xlabel("FD step (mV)")
    transfer.set_ylabel("CDS output OUTR - OUTS (mV)")
    transfer.set_title("CDS output at the ADC read; lines: endpoint fit", fontsize=9)
    transfer.legend(fontsize=7.5, loc="upper left")
    linearity.axhline(0, color="0.5", lw=0.6)
    linearity.set_xlabel("FD step (mV)")
    linearity.set_ylabel("INL (% of full scale)")
    linearity.set_title("deviation from the endpoint line", fontsize=9)
    linearity.legend(fontsize=7.5, title="largest |INL|", title_fontsize=7.5)
    for ax in (transfer, linearity):
        ax.grid(lw=0.3, color="0.85")
    fig.suptitle("Ramp bench: CDS transfer over the 500 mV swing, five corners\n"
                 + source_line(spec, "ramp", netlist), fontsize=9)
    fig.tight_layout()
    return fig


# noise

def read_noise(spec):
    folder = run_folder(spec, "noise", "tt")
    path = need_file(folder, "command.log")
    say(f"noise tt: reading {path}")
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in [NOISE_TOTAL] + [n for n, _ in NOISE_PARTS]:
        if len(found.get(name, [])) != 1:
            raise PlotError(f"{path}: needs one '{name} = ...' line, has {len(found.get(name, []))}")
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number: {found[name][0]!r}") from None
        if not (math.isfinite(values[name]) and values[name] >= 0):
            raise PlotError(f"{path}: {name} = {values[name]}: not a finite noise")
    rss = math.sqrt(sum(values[n] ** 2 for n, _ in NOISE_PARTS))
    if not math.isclose(rss, values[NOISE_TOTAL], rel_tol=NOISE_SUM_TOL):
        raise PlotError(f"{path}: the parts' root sum of squares ({rss:.6g} uV) is not "
                        f"{NOISE_TOTAL} ({values[NOISE_TOTAL]:.6g} uV)")
    say(f"noise tt: {NOISE_TOTAL} {values[NOISE_TOTAL]:.1f}")
    return dict(values=values, label=corner_text(folder, "header.spice"),
                netlist=column_netlist(folder))


def draw_noise(run, spec):
    values = run["values"]
    total = values[NOISE_TOTAL]
    labels = [label for _, label in NOISE_PARTS] + ["total"]
    heights = [values[n] for n, _ in NOISE_PARTS] + [total]
    colours = ["#4c72b0"] * len(NOISE_PARTS) + ["#404040"]
    fig, ax = plt.subplots(figsize=(7.2, 3.9), dpi=DPI)
    bars = ax.bar(labels, heights, color=colours, width=0.6)
    notes = [f"{values[n]:.1f} uV\n{values[n] ** 2 / total ** 2 * 100:.0f} % of the variance"
             for n, _ in NOISE_PARTS] + [f"{total:.1f} uV rms"]
    for bar, note in zip(bars, notes):
        ax.annotate(note, (bar.get_x() + bar.get_width() / 2, bar.get_height()), xytext=(0, 3),
                    textcoords="offset points", ha="center", fontsize=7.5)
    ax.set_ylim(0, total * 1.25)
    ax.set_ylabel("CDS output noise, rms (uV)")
    ax.grid(axis="y", lw=0.3, color="0.85")
    ax.set_axisbelow(True)
    ax.set_title(f"Noise bench, {run['label']}: CDS output noise, an estimate from .noise\n"
                 "(ngspice has no periodic noise analysis); the parts add in quadrature\n"
                 + source_line(spec, "noise", run["netlist"], "tt/command.log"), fontsize=8.5)
    fig.tight_layout()
    return fig


# layout

def klayout_python():
    """This Python if it has klayout, else $PYTHON_EXE (the kit's Python)."""
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise PlotError(f"{sys.executable} has no klayout and $PYTHON_EXE is not set")
    return exe


def read_layout(layout_dir, scratch, cell):
    gds = Path(layout_dir) / f"{cell}.gds"
    if not gds.is_file():
        raise PlotError(f"{gds} is missing: run `make layout`")
    png = Path(scratch) / f"{cell}.png"
    python = klayout_python()
    say(f"layout: rendering {gds} with KLayout in {python}")
    script = Path(__file__).with_name("layoutimage.py")
    try:
        result = subprocess.run([python, str(script), str(gds), str(png), str(LAYOUT_HEIGHT_PX)],
                                capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise PlotError(f"{gds}: KLayout render in {python} did not run: {exc}") from None
    if result.returncode != 0 or not png.is_file():
        raise PlotError(f"{gds}: KLayout render failed (exit {result.returncode}): "
                        f"{(result.stderr or result.stdout).strip()[-600:]}")
    boxes = []
    for line in result.stdout.splitlines():
        parts = line.split()
        try:
            boxes.append((parts[0], *map(float, parts[1:5])))
        except (IndexError, ValueError):
            raise PlotError(f"{gds}: unreadable box line from the render: {line!r}") from None
    if not boxes or boxes[0][0] != cell:
        raise PlotError(f"{gds}: top cell is {boxes[0][0] if boxes else 'missing'}, not {cell}")
    image = plt.imread(png)
    if image.ndim != 3 or image.shape[0] < 10:
        raise PlotError(f"{gds}: the render gave no picture")
    return dict(gds=gds, cell=cell, image=image, top=boxes[0], leaves=boxes[1:])


def draw_layout(run, size):
    _, x0, y0, x1, y1 = run["top"]
    fig, ax = plt.subplots(figsize=size, dpi=DPI)
    ax.imshow(run["image"], extent=(x0, x1, y0, y1), interpolation="antialiased")
    for name, left, bottom, right, top in run["leaves"]:
        ax.text(0.5 * (left + right), 0.5 * (bottom + top), LEAF_NAMES.get(name, name), ha="center",
                va="center", fontsize=6.5,
                bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="none", alpha=0.8))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.tick_params(labelsize=7.5)
    where = RUN_LABEL[0] if RUN_LABEL else shown(run["gds"])
    ax.set_title(f"{run['cell']} as drawn, {x1 - x0:.1f} x {y1 - y0:.1f} um\n{where}", fontsize=8.5)
    fig.tight_layout()
    return fig


# rendering and command line

def render(fig):
    """PNG bytes on a 256-colour palette: the layout's stipples make a full-colour file ~5x larger."""
    full = io.BytesIO()
    fig.savefig(full, format="png", dpi=DPI)
    plt.close(fig)
    full.seek(0)
    image = Image.open(full).convert("RGB").quantize(colors=256)
    out = io.BytesIO()
    image.save(out, format="PNG", optimize=True, dpi=(DPI, DPI))
    return out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m recolboost.plots",
                                     description="The datasheet's plots from a signoff run's folders.")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/recolboost/spec")
    parser.add_argument("layout", help="the folder of the tiles' GDS, e.g. build/layout")
    parser.add_argument("doc", help="where the PNGs go, e.g. doc")
    parser.add_argument("--run", help="names the run in the titles in place of its folders")
    args = parser.parse_args(argv)
    RUN_LABEL[:] = [args.run] if args.run else []
    doc = Path(args.doc)
    if not doc.is_dir():
        print(f"plots: error: {doc}: no such folder", file=sys.stderr)
        return 1

    # read and draw every figure before writing any file
    try:
        with tempfile.TemporaryDirectory() as scratch:
            settle, steps, ramp, noise = (read_settle(args.spec), read_steps(args.spec),
                                          read_ramp(args.spec), read_noise(args.spec))
            layouts = [read_layout(args.layout, scratch, cell) for cell, _, _ in LAYOUTS]
            pngs = dict(zip(NAMES, map(render, (draw_settle(settle, args.spec),
                                                draw_steps(steps, args.spec),
                                                draw_ramp(ramp, args.spec),
                                                draw_noise(noise, args.spec)))))
            for (_, name, size), layout in zip(LAYOUTS, layouts):
                pngs[name] = render(draw_layout(layout, size))
    except PlotError as exc:
        print(f"plots: error: {exc}", file=sys.stderr)
        return 1

    for name, data in pngs.items():
        (doc / name).write_bytes(data)
        say(f"wrote {doc / name} ({len(data) / 1000:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
