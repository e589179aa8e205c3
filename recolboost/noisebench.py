"""Noise bench of the channel"""

from __future__ import annotations

import os
import re
import subprocess
import sys

import numpy as np

from . import noise
from .figures import emit, finite
from .netlist import NetlistError, flatten, read_netlist
from .post import read_values, PostError
from .wave import WaveError, read_raw_ascii

COLUMN_PORTS = ["iref", "rst_l", "tx_l", "sel_l", "bst_l", "shr_l", "shs_l", "pd", "pdo", "pixcol", "col",
                "rsth", "txh", "selh", "outr", "outs", "vdda", "vdda", "vdda", "vdl", "vdda", "vdl", "0"]
HS, HR, VBP = "xcol.xsl.hs", "xcol.xsl.hr", "xcol.vbpf"     # the slice under test's nets
CDS_DT = 1.1e-6          # the reset-sample edge (0.80 us) to the signal-sample edge (1.90 us)
FD_SETTLE = 200e-9       # FD read this long after the RST pulse falls
RST_TRIES = 8            # operating points to set the RST row line for FD's level


class BenchError(ValueError):
    """The bench can't give a figure."""


def classify(devices):
    """The devices the estimate needs, by their terminals (d g s b) in the column's port nets."""
    def pick(test, what, at_least=1):
        found = [d for d in devices if len(d.nets) == 4 and test(d)]
        if len(found) < at_least:
            raise BenchError(f"no {what} in the column's netlist")
        return found

    def ds(d):
        return {d.nets[0], d.nets[2]}

    tg_signal = pick(lambda d: ds(d) == {"col", HS}, "signal-sample switch (COL to HS)", 2)
    select = pick(lambda d: d.nets[1] == "selh" and "pixcol" in ds(d), "select device")
    transfer = pick(lambda d: d.nets[1] == "txh" and "pd" in ds(d), "transfer gate")
    fd_nets = {n for d in transfer for n in ds(d)} - {"pd"}
    if len(fd_nets) != 1:
        raise BenchError(f"the transfer gate joins PD to {len(fd_nets)} nets, not one")
    fd = fd_nets.pop()
    reset = pick(lambda d: d.nets[1] == "rsth" and fd in ds(d), "reset device")
    follower = pick(lambda d: d.nets[1] == fd and "vdda" in ds(d), "pixel source follower")
    out_follower = pick(lambda d: d.nets[1] == HR and "outr" in ds(d),
                        "output follower of OUTR")
    out_source = pick(lambda d: d.nets[1] == VBP and "outr" in ds(d),
                      "current source of OUTR")
    return dict(fd=fd, tg_signal=tg_signal, select=select, transfer=transfer, reset=reset,
                follower=follower, out_follower=out_follower, out_source=out_source)


def mos(d):
    """ngspice's name of the MOSFET inside a kit device subcircuit."""
    return f"m.{d.path}.m{d.model}"


def _common(header, netlist, root, vdd, vlogic, column="rcb_column", photodiode="", probe=""):
    array = os.path.join(root, "benches", "rcb_array.spice")
    ppd = os.path.join(root, "benches", "rcb_ppd.spice")
    level = os.path.join(root, "cells", "rcb_column.spice")
    extra = f".include {probe}\n" if probe else ""
    return f"""* supplies, the column in its array and its bench loads
.include {header}
.include {netlist}
.include {level}
.include {array}
.include {ppd}
{extra}VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 0.5
CDDA vdda 0 100p
VDL vdl_s 0 {vlogic}
RDL vdl_s vdl 0.5
CDL vdl 0 20p
IREF vdda iref 5u
XCOL iref rst_l tx_l sel_l bst_l shr_l shs_l pd pdo pixcol col rsth txh selh outr outs vdda vdda vdda vdl
+ vdda vdl 0 {column}
XADR outr 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XADS outs 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XPPD pd s txh 0 rcb_ppd
XPPDO pdo so txh 0 rcb_ppd n=321
{photodiode}
"""


def _buffer(name, level, out):
    source = "vdl" if level else "0"
    return f"XB{name} {source} 0 0 vdl vdl {out} sky130_fd_sc_hd__buf_2\n"


def fdlevel_deck(common, fd):
    """A 1 us transient with SEL on and one 200 ns RST pulse through the column's own shifter and
    driver. FD's level FD_SETTLE after RST falls is its operating reset level."""
    return f"""RecolBoost noise bench, step 1: FD's operating reset level
{common}
VRST rin_s 0 pwl(0 0 100n 0 101n {{vlogic}} 300n {{vlogic}} 301n 0)
RRIN rin_s rin 200
XBRST rin 0 0 vdl vdl rst_l sky130_fd_sc_hd__buf_2
{_buffer("sel", 1, "sel_l")}{_buffer("tx", 0, "tx_l")}{_buffer("shr", 0, "shr_l")}{_buffer("shs", 1, "shs_l")}{_buffer("bst", 0, "bst_l")}
.options reltol=1e-4 method=gear
.tran 0.5n {301e-9 + FD_SETTLE:.4g} 0 2n
.control
run
meas tran fd_op find v({fd}) at={301e-9 + FD_SETTLE:.4g}
print fd_op > fdlevel.txt
.endc
.end
"""


# .noise at HS and at OUTR, every element's line written to an ASCII rawfile
NOISE_RUNS = """set filetype=ascii
noise v(xcol.xsl.hs) VNIN dec 20 1 10g 1
setplot previous
write noise_col.raw
noise v(outr) VNIN dec 20 1 10g 1
setplot previous
write noise_out.raw
.endc
.end
"""


def noise_deck(common, vrh, cls, op_only=False):
    """The operating point and two .noise runs (1 Hz to 10 GHz, at HS and at OUTR) with SEL and SHS
    on, TX, SHR and BST off, each element's line written to an ASCII rawfile.

    In DC neither FD nor the lifted RST row line has a path of its own, so RST_L is held high and a
    noiseless 1 Mohm from the source ``vrh`` holds the row line where the reset device's soft-reset
    tail puts FD at its operating level. The RST driver's clamp of its boosted node conducts ~0.1-1 uA
    at the ~0.7 V above VDDA that this takes, which a 1 Gohm source could not outdo (FD stopped 5 mV
    short of its level, extracted, tt); above ~160 kHz, where the CDS difference passes noise, the row
    line's ~1 pF holds it either way.
    """
    sel = " + ".join(f"@{mos(d)}[gds]" for d in cls["select"])
    sf = " + ".join(f"@{mos(d)}[gm] + @{mos(d)}[gmbs]" for d in cls["follower"])
    return f"""RecolBoost noise bench, step 2: .noise at the signal sample's tracking point
{common}
VRH rh 0 {vrh:.6g}
RRH rh rsth 1meg noisy=0
{_buffer("sel", 1, "sel_l")}{_buffer("shs", 1, "shs_l")}{_buffer("rst", 1, "rst_l")}{_buffer("tx", 0, "tx_l")}{_buffer("shr", 0, "shr_l")}{_buffer("bst", 0, "bst_l")}
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
IPRB 0 col dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let ron_sel = 1/({sel})
let gm_sf = {sf}
let fd_dc = v({cls["fd"]})
print ron_sel gm_sf fd_dc > noise_op.txt
{"quit" if op_only else ""}
ac lin 1 300meg 300meg
let c_col = -1/(2*pi*300e6*imag(v(col)))
print c_col >> noise_op.txt
{NOISE_RUNS}"""


COMPONENT = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)"
                       r"|_(1overf|thermal))$")


def device_lines(table):
    """{element's total line: {its part lines}} (ngspice's sum onoise_spectrum left out)."""
    totals = [n for n in table if n.startswith("onoise") and n != "onoise_spectrum"
              and not COMPONENT.search(n)]
    parts = {n: {} for n in totals}
    for n, v in table.items():
        m = COMPONENT.search(n)
        if n.startswith("onoise") and m:
            owner = n[:m.start()]
            if owner not in parts:
                raise BenchError(f"noise part {n} has no total line")
            parts[owner][n] = v
    return {n: (table[n], parts[n]) for n in totals}


def psd_without(table, drop, what):
    """V^2/Hz at the output from every element but those in ``drop``, and the number of parts left out.

    A fully-on nfet_g5v0d10v5 gets a negative channel thermal noise in this kit, which ngspice
    writes as NaN (its '.id' part, and its total too, or a total without it): such a part is left out
    and counted, the element's other parts kept. Any other non-finite part is an error. Each finite
    total whose parts are all finite must be their root sum of squares (1 %), which checks the
    reading of the names."""
    lines = device_lines(table)
    missing = sorted(set(drop) - set(lines))
    if missing:
        raise BenchError(f"{what}: no noise line for {', '.join(missing)}")
    psd, dropped = 0.0, 0
    for name, (total, parts) in lines.items():
        if name in drop:
            continue
        if np.all(np.isfinite(total)) and all(np.all(np.isfinite(v)) for v in parts.values()):
            if parts and not np.allclose(sum(v ** 2 for v in parts.values()), total ** 2,
                                         rtol=0.01, atol=1e-40):
                raise BenchError(f"{what}: the parts of {name} do not add up to it")
            psd = psd + total ** 2
            continue
        for part, v in parts.items():
            if np.all(np.isfinite(v)):
                psd = psd + v ** 2
            elif part.endswith(".id"):
                dropped += 1
            else:
                raise BenchError(f"{what}: non-finite noise line {part}")
    if isinstance(psd, float):
        raise BenchError(f"{what}: no noise line to sum")
    return psd, dropped


def estimate(folder, temp_c, cls, fd_op):
    """The CDS output noise and its parts, in uV.

    ngspice has no periodic noise analysis, so this is an estimate from .noise at the signal
    sample's tracking point. The column's PSD at HS, less the on-switches' lines, goes through the
    CDS difference of two samples CDS_DT apart. The on-switches' share is added by hand because
    this kit gets a fully on nfet_g5v0d10v5's thermal noise wrong: kT/C for each of the two
    samples, and for the select device kT/C_col x Ron x gm of the follower. The output pair adds
    both halves' PSD.
    """
    col = read_raw_ascii(os.path.join(folder, "noise_col.raw"))
    out = read_raw_ascii(os.path.join(folder, "noise_out.raw"))
    op = read_values(os.path.join(folder, "noise_op.txt"), ("ron_sel", "gm_sf", "c_col", "fd_dc"))
    if not (op["ron_sel"] > 0 and op["gm_sf"] > 0 and op["c_col"] > 0):
        raise BenchError("ron_sel, gm_sf and c_col must be positive")
    if abs(op["fd_dc"] - fd_op) > 0.01:
        raise BenchError(f"FD sits at {op['fd_dc']:.4g} V in the noise deck, not at {fd_op:.4g} V")
    switches = [f"onoise.{mos(d)}" for key in ("tg_signal", "select", "transfer", "reset")
                for d in cls[key]]
    psd_col, dropped = psd_without(col, switches, "noise at HS")
    half = {f"onoise.{mos(d)}" for key in ("out_follower", "out_source") for d in cls[key]}
    lines_out = device_lines(out)
    missing = sorted(half - set(lines_out))
    if missing:
        raise BenchError(f"noise at OUTR: no noise line for {', '.join(missing)}")
    psd_half, _ = psd_without({n: v for n, v in out.items()
                               if n == "onoise_spectrum" or any(n.startswith(h) for h in half)},
                              set(), "noise at OUTR")
    parts = {
        "col": noise.cds_integral(col["frequency"], psd_col, CDS_DT),
        "hold": 2 * noise.ktc(1.0e-12, temp_c),
        "sel": 2 * noise.ktc(op["c_col"], temp_c) * op["ron_sel"] * op["gm_sf"],
        "out": 2 * noise.integrate_psd(out["frequency"], psd_half),
    }
    figs = [("noise_uv", noise.cds_noise(parts) * 1e6)]
    figs += [(f"noise_{k}_uv", float(np.sqrt(v)) * 1e6) for k, v in parts.items()]
    figs += [("noise_parts_left_out", float(dropped)), ("fd_dc_v", op["fd_dc"]),
             ("ron_sel_ohm", op["ron_sel"]),
             ("gm_sf_us", op["gm_sf"] * 1e6), ("c_col_pf", op["c_col"] * 1e12)]
    return figs


def _ngspice(folder, deck, name):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(deck)
    print(f"noisebench: running {name}", file=sys.stderr)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}); see {name}.log")


def rst_line_for(fd_at, target, vrh, tries=RST_TRIES, tol=1e-3):
    """The RST row line level at which FD's operating point ``fd_at(vrh)`` is ``target`` within
    ``tol``: a first step as if FD followed the line one to one (the soft reset), then secant steps, the
    slope kept between 0.02 and 2 (FD follows the line ever less as it nears VDDA). BenchError if ``tries``
    operating points do not get there."""
    points = []
    for _ in range(tries):
        fd = fd_at(vrh)
        if abs(fd - target) < tol:
            return vrh
        points.append((vrh, fd))
        if len(points) == 1:
            vrh += target - fd
            continue
        (v0, f0), (v1, f1) = points[-2], points[-1]
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 1.0
        slope = min(max(slope, 0.02), 2.0)
        vrh = v1 + (target - f1) / slope
    raise BenchError(f"FD reached {points[-1][1]:.4g} V, not {target:.4g} V, in {tries} operating points")


def main(argv=None) -> int:
    """Any failed simulation or missing device exits 1 with nothing on stdout."""
    env = os.environ
    try:
        folder, header, netlist = (env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"],
                                   env["SIGNOFF_NETLIST"])
        temp_c, vdd, vlogic = (float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]),
                               float(env["SIGNOFF_VLOGIC"]))
    except (KeyError, ValueError) as exc:
        print(f"noisebench: error: needs signoff's environment: {exc}", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        # find the column's devices by what they connect
        subckts = read_netlist([netlist, os.path.join(root, "benches", "rcb_array.spice"),
                                os.path.join(root, "cells", "rcb_column.spice")])
        cls = classify(flatten(subckts, "rcb_column", "xcol", COLUMN_PORTS))
        print(f"noisebench: FD is {cls['fd']}; "
              f"{sum(len(v) for k, v in cls.items() if k != 'fd')} devices named", file=sys.stderr)

        # find FD's operating reset level
        common = _common(header, netlist, root, vdd, vlogic)
        _ngspice(folder, fdlevel_deck(common, cls["fd"]), "fdlevel.sp")
        fd_op = read_values(os.path.join(folder, "fdlevel.txt"), ("fd_op",))["fd_op"]

        # Set the RST row line for FD's level, each operating point correcting by FD's error.
        def fd_at(vrh):
            _ngspice(folder, noise_deck(common, vrh, cls, op_only=True), "noise_op.sp")
            return read_values(os.path.join(folder, "noise_op.txt"), ("fd_dc",))["fd_dc"]
        vrh = rst_line_for(fd_at, fd_op, fd_op + 1.2)

        # run the noise deck at the tracking point
        _ngspice(folder, noise_deck(common, vrh, cls), "noise.sp")
        figs = finite(estimate(folder, temp_c, cls, fd_op) + [("fd_op_v", fd_op)], BenchError)
    except (NetlistError, BenchError, PostError, WaveError, noise.NoiseError) as exc:
        print(f"noisebench: error: {exc}", file=sys.stderr)
        return 1
    emit(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
