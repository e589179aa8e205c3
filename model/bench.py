"""RecolBoost model bench."""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

from recolboost.figures import emit, finite
from recolboost.measure import MeasureError, crossing
from recolboost.netlist import NetlistError, flatten, read_netlist
from recolboost.noise import NoiseError, integrate_psd
from recolboost.noisebench import COLUMN_PORTS, NOISE_RUNS, BenchError, classify, psd_without
from recolboost.noisebench import _common as noise_common
from recolboost.post import PostError, _settle_channel
from recolboost.wave import WaveError, read_raw_ascii, read_wrdata

from . import channel, predict

FD_STEP = 0.5              # the specification's diffusion step
T_TRANSFER = 2e-9          # the bench photodiode empties within ~2 ns of TX rising
FD_SETTLE = 200e-9         # FD's reset level read this long after RST falls
BOOST_CYCLES = 6           # the benches' boost length
CLOCK = 10e-9
SHS_WINDOW = 1.06e-6       # TX rising (cycle 84) to SHS falling (cycle 190)
T_TX = 60e-9               # TX rising to falling (cycles 84 to 90)
KICK_CHARGE = 17e-15       # a 500 mV step's charge on the drawn pixel's ~34 fF FD
IV_CURRENT = (1e-6, 61e-6, 3e-6)
AC_BOTTOM = 1e6            # below it the sink's conductance alone
AC_TOP = 300e6             # above it the column wire's sections show, and the fit is lumped
IV_COL = (0.1, 2.4, 0.05)
IV_FD = (2.0, 3.2, 0.15)


class ModelBenchError(ValueError):
    """The bench can't give a figure."""


def _logical(path):
    """The file's lines with continuation lines joined."""
    lines = []
    with open(path, encoding="utf-8") as fh:
        for line in fh:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.rstrip("\n"))
    return lines


def probe_netlist(netlist, column, fd, sfs, out):
    """The pixel and the column level above it with FD and the follower's source brought out as
    two more ports: rcb_pixel_probe from the netlist's rcb_pixel, rcb_column_probe from ``column``."""
    inner = []
    for n in (fd, sfs):
        if not n.startswith("xcol.xpix."):
            raise ModelBenchError(f"{n} is not a net of the column's pixel")
        inner.append(n[len("xcol.xpix."):])
    text, found = [], set()
    for path, cell, extra in ((netlist, "rcb_pixel", " ".join(inner)), (column, "rcb_column", "FD SFS")):
        inside = False
        for line in _logical(path):
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
                inside = True
                found.add(cell)
                line = " ".join([words[0], f"{cell}_probe"] + words[2:] + [extra])
            elif inside and cell == "rcb_column" and head == "xpix":
                line = " ".join(words[:-1] + ["FD", "SFS", "rcb_pixel_probe"])
            if inside:
                text.append(line + "\n")
                if head == ".ends":
                    inside = False
    missing = {"rcb_pixel", "rcb_column"} - found
    if missing:
        raise ModelBenchError(f"no .subckt {', '.join(sorted(missing))} to probe")
    with open(out, "w", encoding="utf-8") as fh:
        fh.writelines(text)


def inline(path, root, skip_cells=True):
    """A bench file with its .include lines expanded and $ROOT set; the IP's drawn cells come from
    signoff, the column level above them (cells/rcb_column.spice) from the file."""
    out = []
    for line in open(path, encoding="utf-8"):
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if skip_cells and "cells/" in name and not name.endswith("rcb_column.spice"):
                continue
            out.append(inline(os.path.join(os.path.dirname(path), name), root, skip_cells))
        else:
            out.append(line.replace("$ROOT", root))
    return "".join(out)


def _buffer(name, source, out):
    return f"XB{name} {source} 0 0 vdl vdl {out} sky130_fd_sc_hd__buf_2\n"


def common(header, netlist, probe, root, vdd, vlogic):
    return noise_common(header, netlist, root, vdd, vlogic, column="fd sfs rcb_column_probe",
                        probe=probe)


def pulse(name, vlogic, t_on, t_off):
    edge = 0.3e-9
    return (f"V{name} {name}_s 0 pwl(0 0 {t_on:.6g} 0 {t_on + edge:.6g} {vlogic} "
            f"{t_off:.6g} {vlogic} {t_off + edge:.6g} 0)\n")


def iv_deck(com, vlogic):
    a, b, c = IV_CURRENT
    fa, fb, fc = IV_FD
    ca, cb, cc = IV_COL
    return f"""RecolBoost model bench: follower and sink currents against the column
{com}{_buffer("sel", "sel_in", "sel_l")}VSELIN sel_in 0 {vlogic}
{_buffer("bst", "bst_in", "bst_l")}VBSTIN bst_in 0 0
{_buffer("shs", 0, "shs_l")}{_buffer("shr", 0, "shr_l")}{_buffer("rst", 0, "rst_l")}{_buffer("tx", 0, "tx_l")}VFD fd 0 2.9
ICOL col 0 1u
VCOL vcol 0 1.5
RCOL vcol col 1T
.options gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc icol {a} {b} {c} vfd {fa} {fb} {fc}
let v_col = v(col)
let v_sfs = v(sfs)
wrdata iv_follower.txt v_col v_sfs
alter vselin dc=0
alter icol dc=0
alter rcol 1e-3
dc vcol {ca} {cb} {cc}
let i_col = -i(vcol)
wrdata iv_nominal.txt i_col
alter vbstin dc={vlogic}
dc vcol {ca} {cb} {cc}
let i_col = -i(vcol)
wrdata iv_boosted.txt i_col
.endc
.end
"""


def couple_deck(com, vlogic):
    return f"""RecolBoost model bench: FD's reset level and its coupling to the follower's source
{com}{_buffer("sel", "sel_in", "sel_l")}VSELIN sel_in 0 {{vlogic}}
{_buffer("rst", "rst_s", "rst_l")}{pulse("rst", vlogic, 100e-9, 300e-9)}{_buffer("bst", 0, "bst_l")}{_buffer("shs", 0, "shs_l")}{_buffer("shr", 0, "shr_l")}{_buffer("tx", 0, "tx_l")}* a 2 uA step drawn from the column moves the follower's source by ~15 mV at its nominal current
ISTEP col 0 pwl(0 0 700n 0 710n 2u)
.options reltol=1e-6 method=gear gmin=1e-15
.tran 0.5n 1.5u 0 2n
.control
run
meas tran fd_reset find v(fd) at={300e-9 + FD_SETTLE:.6g}
meas tran fd_a find v(fd) at=690n
meas tran sfs_a find v(sfs) at=690n
meas tran col_a find v(col) at=690n
meas tran fd_b find v(fd) at=1490n
meas tran sfs_b find v(sfs) at=1490n
meas tran col_b find v(col) at=1490n
print fd_reset fd_a sfs_a col_a fd_b sfs_b col_b > couple.txt
.endc
.end
"""


def txkick_deck(com, vlogic):
    """A transfer of a 500 mV step's charge after a reset: FD and the follower's source just before
    TX falls and 10 ns after. The light fills the well (~17 fC) between the reset and TX."""
    t_on = 700e-9
    t_off = t_on + T_TX
    return f"""RecolBoost model bench: the transfer gate's kick on FD as it closes on a lit row
{com}{_buffer("sel", "sel_in", "sel_l")}VSELIN sel_in 0 {{vlogic}}
{_buffer("rst", "rst_s", "rst_l")}{pulse("rst", vlogic, 100e-9, 300e-9)}{_buffer("tx", "tx_s", "tx_l")}{pulse("tx", vlogic, t_on, t_off)}{_buffer("bst", 0, "bst_l")}{_buffer("shs", 0, "shs_l")}{_buffer("shr", 0, "shr_l")}IL s 0 pwl(0 0 350n 0 351n {KICK_CHARGE / 300e-9:.6g} 650n {KICK_CHARGE / 300e-9:.6g} 651n 0)
.options reltol=1e-6 method=gear gmin=1e-15
.tran 0.5n {t_off + 100e-9:.6g} 0 1n
.control
run
meas tran fd_1 find v(fd) at={t_off - 0.5e-9:.6g}
meas tran sfs_1 find v(sfs) at={t_off - 0.5e-9:.6g}
meas tran fd_2 find v(fd) at={t_off + 10e-9:.6g}
meas tran sfs_2 find v(sfs) at={t_off + 10e-9:.6g}
print fd_1 sfs_1 fd_2 sfs_2 > txkick.txt
.endc
.end
"""


def sink_deck(com, vlogic, v_hold):
    t_on, t_off = 100e-9, 100e-9 + BOOST_CYCLES * CLOCK
    return f"""RecolBoost model bench: the sink's current through a boost pulse, column held
{com}{_buffer("sel", 0, "sel_l")}{_buffer("tx", "tx_s", "tx_l")}{pulse("tx", vlogic, t_on, t_off)}{_buffer("bst", "bst_s", "bst_l")}{pulse("bst", vlogic, t_on, t_off)}{_buffer("shs", 0, "shs_l")}{_buffer("shr", 0, "shr_l")}{_buffer("rst", 0, "rst_l")}VCOL col 0 {v_hold:.6g}
VFD fd 0 0
.options reltol=1e-5 method=gear
.tran 0.1n 500n 0 0.5n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let i_col = i(vcol)
let tx = v(txh)
wrdata sink.txt i_col tx
.endc
.end
"""


def ac_deck(com, v_col):
    return f"""RecolBoost model bench: the column's admittance, signal sample on, select off
{com}{_buffer("sel", 0, "sel_l")}{_buffer("shs", "vdl", "shs_l")}{_buffer("shr", 0, "shr_l")}{_buffer("rst", 0, "rst_l")}{_buffer("tx", 0, "tx_l")}{_buffer("bst", 0, "bst_l")}VCOL col 0 dc {v_col:.6g} ac 1
VFD fd 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 10 100k 10g
let y_re = real(i(vcol))
let y_im = imag(i(vcol))
wrdata admittance.txt y_re y_im
.endc
.end
"""


def out_deck(com):
    a, b, c = IV_COL
    return f"""RecolBoost model bench: the output pair against the held level
{com}{_buffer("sel", 0, "sel_l")}{_buffer("shs", "vdl", "shs_l")}{_buffer("shr", "vdl", "shr_l")}{_buffer("rst", 0, "rst_l")}{_buffer("tx", 0, "tx_l")}{_buffer("bst", 0, "bst_l")}VCOL col 0 1.5
VFD fd 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vcol {a} {b} {c}
let v_outr = v(outr)
let v_outs = v(outs)
wrdata outpair.txt v_outr v_outs
.endc
.end
"""


def noise_deck(com, fd, cls):
    def mos(d):
        return f"@m.{d.path}.m{d.model}"
    gm = " + ".join(f"{mos(d)}[gm]" for d in cls["follower"])
    gmb = " + ".join(f"{mos(d)}[gmbs]" for d in cls["follower"])
    sel = " + ".join(f"{mos(d)}[gds]" for d in cls["select"])
    gm_of = " + ".join(f"{mos(d)}[gm]" for d in cls["out_follower"])
    gm_os = " + ".join(f"{mos(d)}[gm]" for d in cls["out_source"])
    return f"""RecolBoost model bench: noise at the signal sample's tracking point, FD held
{com}{_buffer("sel", "vdl", "sel_l")}{_buffer("shs", "vdl", "shs_l")}{_buffer("shr", 0, "shr_l")}{_buffer("rst", 0, "rst_l")}{_buffer("tx", 0, "tx_l")}{_buffer("bst", 0, "bst_l")}VFD fd 0 {fd:.6g}
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
IPRB 0 col dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let gm_sf = {gm}
let gmb_sf = {gmb}
let ron_sel = 1/({sel})
let gm_out_follower = {gm_of}
let gm_out_source = {gm_os}
print gm_sf gmb_sf ron_sel gm_out_follower gm_out_source > noise_op.txt
ac dec 20 1 10g
let z_re = real(v(col))
let z_im = imag(v(col))
wrdata noise_z.txt z_re z_im
{NOISE_RUNS}"""


def kit_avt(header, device="pfet_g5v0d10v5"):
    """A_VT (V um) of a kit device, from the mismatch line of the models the header includes."""
    for line in open(header, encoding="utf-8"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].endswith("models_global.spice"):
            pattern = re.compile(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)")
            for text in open(words[1], encoding="utf-8"):
                m = pattern.search(text)
                if m:
                    return float(m.group(1))
    raise ModelBenchError(f"{header}: no mismatch coefficient for {device} in the included models")


def ngspice(folder, deck, name):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(deck)
    print(f"model bench: running {name}", file=sys.stderr, flush=True)
    with open(path + ".log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ModelBenchError(f"ngspice failed on {name} (exit {done.returncode}); see {name}.log")


def read_table(path, columns, rows=None):
    """A wrdata file of single-scale columns as an array (scale first)."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise ModelBenchError(f"{path}: cannot read: {exc}") from None
    if data.shape[1] != columns or (rows is not None and data.shape[0] != rows):
        raise ModelBenchError(f"{path}: {data.shape} values, not {rows or 'n'} x {columns}")
    if not np.all(np.isfinite(data)):
        raise ModelBenchError(f"{path}: non-finite value")
    return data


def read_printed(path, names):
    """Values printed by ngspice's print, 'name = value' lines."""
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as exc:
        raise ModelBenchError(f"{path}: cannot read: {exc}") from None
    found = {m.group(1).lower(): float(m.group(2))
             for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}
    missing = [n for n in names if n not in found]
    if missing:
        raise ModelBenchError(f"{path}: missing {', '.join(missing)}")
    return {n: found[n] for n in names}


def grid(spec):
    a, b, c = spec
    return np.round(np.arange(a, b + c / 2, c), 9)


def follower_table(folder):
    """Column and follower-source levels for each drawn current and FD level, and the sink's curves."""
    current, v_fd, v_col = grid(IV_CURRENT), grid(IV_FD), grid(IV_COL)
    both = read_table(os.path.join(folder, "iv_follower.txt"), 3, current.size * v_fd.size)
    nominal = read_table(os.path.join(folder, "iv_nominal.txt"), 2, v_col.size)
    boosted = read_table(os.path.join(folder, "iv_boosted.txt"), 2, v_col.size)
    if not np.allclose(nominal[:, 0], v_col, atol=1e-6):
        raise ModelBenchError("iv_nominal.txt: unexpected column sweep")
    i_nom, i_boosted = nominal[:, 1], boosted[:, 1]
    col = both[:, 1].reshape(v_fd.size, current.size)
    sfs = both[:, 2].reshape(v_fd.size, current.size)
    i_pix = current[None, :] + np.interp(col, v_col, i_nom)
    fd = np.broadcast_to(v_fd[:, None], col.shape)
    return fd, col, sfs, i_pix, v_col, i_nom, i_boosted


def select_resistance(col, sfs, i_pix, width=0.05):
    """The select device's and column wire's resistance against the column level: the median in
    each 50 mV band of column levels swept (held flat beyond them)."""
    r = ((sfs - col) / i_pix).ravel()
    v = col.ravel()
    if v.size < 10 or not np.all(r > 0):
        raise ModelBenchError("select resistance: too few points or a negative drop")
    edges = np.arange(v.min(), v.max() + width, width)
    table_v, table_r = [], []
    for lo, hi in zip(edges[:-1], edges[1:]):
        inside = (v >= lo) & (v < hi)
        if inside.any():
            table_v.append(float(np.median(v[inside])))
            table_r.append(float(np.median(r[inside])))
    if len(table_v) < 3:
        raise ModelBenchError("select resistance: the swept column levels span too little")
    table_v, table_r = np.array(table_v), np.array(table_r)
    spread = float(np.median(np.abs(np.interp(v, table_v, table_r) - r) / r))
    return table_v, table_r, spread


def boost_shape(folder, v_hold, v, i_nom, i_boosted):
    data = read_table(os.path.join(folder, "sink.txt"), 3)
    t, i_sink, tx = data[:, 0], -data[:, 1], data[:, 2]
    t_tx = crossing(t, tx, 0.5 * float(np.max(tx)), "rise")
    nom, boosted = np.interp(v_hold, v, i_nom), np.interp(v_hold, v, i_boosted)
    if not boosted > nom:
        raise ModelBenchError("the boosted sink carries no more than the nominal one")
    return t - t_tx, (i_sink - nom) / (boosted - nom)


def admittance_fit(folder):
    """G + jwC_col + jwC_h / (1 + jw R C_h) fitted to the column's admittance."""
    data = read_table(os.path.join(folder, "admittance.txt"), 3)
    data = data[(data[:, 0] >= AC_BOTTOM) & (data[:, 0] <= AC_TOP)]
    w = 2 * math.pi * data[:, 0]
    y = -(data[:, 1] + 1j * data[:, 2])

    def model(p):
        g, c1, c2, r = p[0] * 1e-6, p[1] * 1e-12, p[2] * 1e-12, p[3] * 1e3
        return g + 1j * w * c1 + 1j * w * c2 / (1 + 1j * w * r * c2)

    def error(p):
        d = (model(p) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])

    fit = least_squares(error, [0.1, 3.0, 1.0, 3.0], bounds=([0, 0, 0, 0], [np.inf] * 4))
    worst = float(np.max(np.abs(model(fit.x) - y) / np.abs(y)))
    return fit.x[1] * 1e-12, fit.x[2] * 1e-12, fit.x[3] * 1e3, worst


def transistor_settle(folder):
    w = read_wrdata(os.path.join(folder, "model_settle.txt"))
    run = _settle_channel(w, "b")
    return run["settle"], run["fd_step"]


def noise_parts(folder, model, cls, temp_c):
    """CDS noise variances (V^2): column, hold caps, select device and output pair."""
    op = read_printed(os.path.join(folder, "noise_op.txt"),
                      ("gm_sf", "gmb_sf", "ron_sel", "gm_out_follower", "gm_out_source"))
    z = read_table(os.path.join(folder, "noise_z.txt"), 3)
    col = read_raw_ascii(os.path.join(folder, "noise_col.raw"))
    out = read_raw_ascii(os.path.join(folder, "noise_out.raw"))
    f = col["frequency"]
    if z.shape[0] != f.size or not np.allclose(z[:, 0], f, rtol=1e-6):
        raise ModelBenchError("the admittance and noise sweeps differ")
    switches = [f"onoise.m.{d.path}.m{d.model}" for key in ("tg_signal", "select", "transfer", "reset")
                for d in cls[key]]
    psd, _ = psd_without(col, switches, "noise at HS")
    y_held = 1.0 / (z[:, 1] + 1j * z[:, 2])
    gms = op["gm_sf"] + op["gmb_sf"]
    y_float = y_held - model.coupling * op["gm_sf"] / (1.0 + op["ron_sel"] * gms)
    half = {f"onoise.m.{d.path}.m{d.model}" for key in ("out_follower", "out_source") for d in cls[key]}
    psd_half, _ = psd_without({n: v for n, v in out.items()
                               if n == "onoise_spectrum" or any(n.startswith(h) for h in half)},
                              set(), "noise at OUTR")
    c_total = model.c_col + model.c_hold
    parts = {
        "col": predict.column_noise(f, psd, y_held, y_float),
        "hold": 2 * predict.ktc(model.c_hold, temp_c),
        "sel": 2 * predict.ktc(c_total, temp_c) * op["ron_sel"] * gms,
        "out": 2 * integrate_psd(out["frequency"], psd_half),
    }
    return parts, op


def output_pair_fpn(header, cls, op):
    def area(devices):
        try:
            return sum(float(d.params["w"]) * float(d.params["l"]) for d in devices)
        except (KeyError, ValueError) as exc:
            raise ModelBenchError(f"no size for an output-pair device: {exc}") from None

    return predict.column_fpn(kit_avt(header), area(cls["out_follower"]), area(cls["out_source"]),
                              op["gm_out_source"] / op["gm_out_follower"])


def block_parameters(folder, com, cls, vlogic, temp_c):
    """Simulate the blocks, and write the model's parameters to model_parameters.json."""
    ngspice(folder, iv_deck(com, vlogic), "iv.sp")
    ngspice(folder, couple_deck(com, vlogic), "couple.sp")
    ngspice(folder, txkick_deck(com, vlogic), "txkick.sp")
    v_hold = hold_level(folder)
    ngspice(folder, sink_deck(com, vlogic, v_hold), "sink.sp")
    ngspice(folder, ac_deck(com, v_hold), "ac.sp")
    ngspice(folder, out_deck(com), "out.sp")
    return derive_parameters(folder, temp_c)


def hold_level(folder):
    """The column level at which the sink and the column's admittance are taken: near a 500 mV
    step's signal level."""
    return read_printed(os.path.join(folder, "couple.txt"), ("col_a",))["col_a"] - 0.4


def derive_parameters(folder, temp_c):
    fd, col, sfs, i_pix, v, i_nom, i_boosted = follower_table(folder)
    ut = channel.thermal_voltage(temp_c)
    sel_v, sel_r, sel_spread = select_resistance(col, sfs, i_pix)
    follower, fit_rms = channel.fit_follower(fd, sfs, i_pix, ut, lo=0.0, hi=1.0)
    cp = read_printed(os.path.join(folder, "couple.txt"), ("fd_reset", "fd_a", "sfs_a", "fd_b", "sfs_b"))
    k = (cp["fd_a"] - cp["fd_b"]) / (cp["sfs_a"] - cp["sfs_b"])
    if not 0 < k < 1:
        raise ModelBenchError(f"FD's coupling to the follower's source is {k:.4g}")
    tk = read_printed(os.path.join(folder, "txkick.txt"), ("fd_1", "sfs_1", "fd_2", "sfs_2"))
    tx_kick = (tk["fd_1"] - tk["fd_2"]) - k * (tk["sfs_1"] - tk["sfs_2"])
    v_hold = hold_level(folder)
    t_b, b = boost_shape(folder, v_hold, v, i_nom, i_boosted)
    c_col, c_hold, r_switch, ac_err = admittance_fit(folder)
    params = dict(i_spec=follower.i_spec, vt0=follower.vt0, gamma=follower.gamma, temp_c=temp_c,
                  c_col=c_col, c_hold=c_hold, r_switch=r_switch, beta=k / (1 - k),
                  fd_reset=cp["fd_reset"], t_transfer=T_TRANSFER, t_window=SHS_WINDOW,
                  tx_kick=tx_kick, t_tx=T_TX,
                  sel_v=sel_v.tolist(), sel_r=sel_r.tolist(), sink_v=v.tolist(),
                  sink_i_nom=i_nom.tolist(), sink_i_boosted=i_boosted.tolist(),
                  boost_t=t_b.tolist(), boost_b=b.tolist())
    path = os.path.join(folder, "model_parameters.json")
    with open(path, "w", encoding="utf-8") as fh:
        json.dump(params, fh, indent=1)
    fits = dict(ekv_fit_rms_pct=fit_rms * 100, select_spread_pct=sel_spread * 100,
                admittance_fit_pct=ac_err * 100, tx_kick_mv=tx_kick * 1e3,
                i_nom_ua=float(np.interp(v_hold, v, i_nom)) * 1e6,
                i_boosted_ua=float(np.interp(v_hold, v, i_boosted)) * 1e6)
    return path, fits


def main(argv=None) -> int:
    env = os.environ
    try:
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        temp_c, vdd, vlogic = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VLOGIC"])
    except (KeyError, ValueError) as exc:
        print(f"model bench: error: needs signoff's environment: {exc}", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        # find the column's nets and devices
        column = os.path.join(root, "cells", "rcb_column.spice")
        subckts = read_netlist([netlist, os.path.join(root, "benches", "rcb_array.spice"), column])
        cls = classify(flatten(subckts, "rcb_column", "xcol", COLUMN_PORTS))
        source = {n for d in cls["follower"] for n in (d.nets[0], d.nets[2])} - {"vdda"}
        if len(source) != 1:
            raise ModelBenchError(f"the follower's source is {len(source)} nets, not one")
        probe = os.path.join(folder, "probe.spice")
        probe_netlist(netlist, column, cls["fd"], source.pop(), probe)
        com = common(header, netlist, probe, root, vdd, vlogic)

        # simulate the blocks and load the model
        path, fits = block_parameters(folder, com, cls, vlogic, temp_c)
        model = channel.channel_from(*channel.load_parameters(path))
        print(f"model bench: beta {model.beta:.4g}, C_col {model.c_col * 1e12:.4g} pF, "
              f"C_h {model.c_hold * 1e12:.4g} pF, R_sw {model.r_switch:.4g} ohm", file=sys.stderr)

        # predict
        t, _, hs = model.sample(FD_STEP)
        model_settle = channel.settle_time(t, hs)
        out = read_table(os.path.join(folder, "outpair.txt"), 3)
        gain, inl = predict.linearity(model, out[:, 0], out[:, 1], out[:, 2])
        row, reset_settle, worst = predict.row_time(model)
        ngspice(folder, noise_deck(com, model.fd_reset, cls), "noise.sp")
        parts, op = noise_parts(folder, model, cls, temp_c)
        temporal = math.sqrt(sum(parts.values()))
        fpn = output_pair_fpn(header, cls, op)

        # compare with the transistors
        deck = inline(os.path.join(root, "benches", "model_settle.sp"), root)
        deck = deck.replace("\n", f"\n.include {header}\n.include {netlist}\n", 1)
        ngspice(folder, deck, "model_settle.sp")
        tran_settle, fd_step = transistor_settle(folder)

        figs = [
            ("model_settle_ns", model_settle * 1e9),
            ("tran_settle_ns", tran_settle * 1e9),
            ("settle_err_pct", 100 * abs(model_settle - tran_settle) / tran_settle),
            ("fd_step_mv", fd_step * 1e3),
            ("beta", model.beta),
            ("tau_ns", model.tau(model.fd_reset - FD_STEP) * 1e9),
            ("sf_gain", model.sf_gain(model.fd_reset - FD_STEP / 2)),
            ("cds_gain", gain),
            ("inl_pct", inl),
            ("settle_worst_ns", worst * 1e9),
            ("reset_settle_ns", reset_settle * 1e9),
            ("row_min_ns", row * 1e9),
            ("noise_uv", temporal * 1e6),
        ]
        figs += [(f"noise_{k}_uv", math.sqrt(v) * 1e6) for k, v in parts.items()]
        figs += [
            ("fpn_uv", fpn * 1e6),
            ("frame_noise_uv", math.sqrt(temporal ** 2 + fpn ** 2) * 1e6),
            ("c_col_pf", model.c_col * 1e12),
            ("c_hold_pf", model.c_hold * 1e12),
            ("r_switch_kohm", model.r_switch * 1e-3),
            ("fd_reset_v", model.fd_reset),
        ]
        figs += list(fits.items())
        figs = finite(figs, ModelBenchError)
    except (NetlistError, BenchError, ModelBenchError, channel.ModelError, PostError, MeasureError,
            WaveError, NoiseError) as exc:
        print(f"model bench: error: {exc}", file=sys.stderr)
        return 1
    emit(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
