"""Plots command tests"""

import os
import shutil
import subprocess

import numpy as np
import pytest
from PIL import Image

from helpers import write_wrdata
from recolboost import plots
from test_post import ROW, gate, gate_breaks, grid, ramp_file, settle_file

CASES = os.path.join(os.path.dirname(__file__), "cases")
DECKS = dict(tt=(3.3, 27), fs_cold=(3.0, -20), sf_cold=(3.0, -20), ss_hot=(3.0, 85),
             ff_hot=(3.6, 85))
# FD steps of the six rows, in the order of benches/steps.sp (row 0 discarded)
STEPS_FD = (0.05, 0.05, 0.5, 0.05, 0.1, 0.25)

GDS_SCRIPT = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[2])
leaf = layout.create_cell("rcb_slice")
leaf.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 10000))
leaf.shapes(layout.layer(66, 20)).insert(db.Box(2000, 2000, 8000, 8000))
top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 40000, 80000))
top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(15000, 60000)))
layout.write(sys.argv[1])
"""
TILES = [cell for cell, _, _ in plots.LAYOUTS]


def steps_file(path, seed=7):
    """Six 2 us rows; in row k HS falls by 0.75 x the FD step with a 30 ns time constant."""
    n = len(STEPS_FD)
    spans = {s: [(k * ROW + c0 * 1e-8, k * ROW + c1 * 1e-8) for k in range(n)]
             for s, (c0, c1) in dict(shr=(23, 80), tx=(84, 90), shs=(84, 190)).items()}
    t = grid(n * ROW, seed, sum((gate_breaks(v) for v in spans.values()), []))
    vecs = {"time": t, **{s: gate(t, spans[s]) for s in spans}}
    hs, hr, fd = np.full_like(t, 1.0), np.full_like(t, 1.2), np.full_like(t, 2.5)
    for k, step in enumerate(STEPS_FD):
        t_tx, t_shr = k * ROW + 0.84e-6, k * ROW + 0.23e-6
        inrow = (t >= k * ROW) & (t < (k + 1) * ROW)
        hs = np.where(inrow, 1.0 - 0.75 * step * (1 - np.exp(-np.clip(t - t_tx, 0, None) / 30e-9)), hs)
        hr = np.where(inrow, 1.2 - 0.1 * (1 - np.exp(-np.clip(t - t_shr, 0, None) / 30e-9)), hr)
        fd = np.where(inrow, 2.5 - step * np.clip((t - t_tx) / 50e-9, 0, 1), fd)
    vecs.update(hs=hs, hr=hr, fd=fd)
    return write_wrdata(path, vecs)


@pytest.fixture(scope="module")
def sources(tmp_path_factory):
    """One wrdata file per bench and a small GDS, shared by every tree."""
    root = tmp_path_factory.mktemp("sources")
    gds = {}
    for cell in TILES:
        gds[cell] = root / f"{cell}.gds"
        subprocess.run([plots.klayout_python(), "-c", GDS_SCRIPT, str(gds[cell]), cell], check=True,
                       timeout=120)
    return dict(settle=settle_file(root / "settle.txt"), steps=steps_file(root / "steps.txt"),
                ramp=ramp_file(root / "ramp.txt"), gds=gds)


def make_tree(root, sources):
    """A run's spec folder (wrdata linked, not copied), a layout folder and an empty doc folder."""
    spec = root / "spec"
    for bench in ("settle", "steps", "ramp"):
        for corner, (vdd, temp) in DECKS.items():
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            os.symlink(sources[bench], folder / f"{bench}.txt")
            (folder / "run.sp").write_text(f"* run at {corner}\n.temp {temp}\n.param vdd={vdd}\n")
            (folder / "cells.spice").write_text("* The cells\n* rcb_slice, extracted by Magic\n")
    noise = spec / "noise" / "tt"
    noise.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "plots_command.log"), noise / "command.log")
    (noise / "header.spice").write_text("* tt\n.temp 27\n.param vdd=3.3\n")
    (noise / "cells.spice").write_text("* rcb_slice, extracted by Magic\n")
    (root / "layout").mkdir()
    for cell, path in sources["gds"].items():
        os.symlink(path, root / "layout" / f"{cell}.gds")
    (root / "doc").mkdir()
    return [str(root / "spec"), str(root / "layout"), str(root / "doc")]


def test_plots_from_synthetic_runs(tmp_path, sources, capsys):
    args = make_tree(tmp_path, sources)
    assert plots.main(args) == 0
    out = capsys.readouterr().out
    assert "ramp ff_hot: cds_gain 0.7700" in out and "noise tt: noise_uv 162.6" in out
    for name in list(plots.NAMES) + [name for _, name, _ in plots.LAYOUTS]:
        path = tmp_path / "doc" / name
        assert 3_000 < path.stat().st_size < 120_000, name
        width, height = Image.open(path).size
        assert 300 < width < 1000 and 150 < height < 800, name


def garble_wrdata(tree):
    path = tree / "spec" / "ramp" / "ss_hot" / "ramp.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.unlink()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("".join(lines))
    return "ramp/ss_hot/ramp.txt: line 401: not a number"


def garble_noise(tree):
    path = tree / "spec" / "noise" / "tt" / "command.log"
    path.write_text(path.read_text().replace("noise_sel_uv = 26.0", "noise_sel_uv = 26.0.1"))
    return "noise_sel_uv is not a number"


def drop_corner(tree):
    shutil.rmtree(tree / "spec" / "steps" / "sf_cold")
    return "steps/sf_cold: no such run folder"


def no_tile(tree):
    (tree / "layout" / "rcb_rowdrv_tile.gds").unlink()
    return "rcb_rowdrv_tile.gds is missing"


def unsure_column(tree):
    (tree / "spec" / "settle" / "ff_hot" / "cells.spice").write_text("* The cells\n")
    return "can't tell which column was simulated"


@pytest.mark.parametrize("spoil", [drop_corner, garble_wrdata, garble_noise, no_tile, unsure_column])
def test_plots_refuse_and_write_nothing(tmp_path, sources, capsys, spoil):
    args = make_tree(tmp_path, sources)
    text = spoil(tmp_path)
    assert plots.main(args) != 0
    assert text in capsys.readouterr().err
    assert os.listdir(args[2]) == []


def test_titles_carry_no_machine_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    inside = tmp_path / "build" / "layout" / "rcb_column.gds"
    assert plots.shown(inside) == "build/layout/rcb_column.gds"
    assert plots.shown("/elsewhere/deep/folder/rcb_column.gds") == "folder/rcb_column.gds"
    assert plots.shown("rcb_column.gds") == "rcb_column.gds"
