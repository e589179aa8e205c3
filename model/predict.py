"""RecolBoost model predictions."""

from __future__ import annotations

import math

import numpy as np

from .channel import BOLTZMANN, CELSIUS_ZERO, ModelError, cds_filter, endpoint_inl, settle_time

CDS_DT = 1.1e-6            # reset-sample edge (0.80 us) to signal-sample edge (1.90 us)
CLOCK = 10e-9
FIXED_CYCLES = 23 + 4 + 10  # row start to SHR, SHR end to TX, SHS end to the row's end


def transfer(ch, out_v, out_r, out_s, steps):
    """CDS output (OUTR - OUTS) for each diffusion step, from the DC column levels and output pair."""
    steps = np.asarray(steps, dtype=float)
    reset = ch.column_level(ch.fd_reset)
    signal = np.array([ch.column_level(ch.fd_reset - s) for s in steps])
    return np.interp(reset, out_v, out_r) - np.interp(signal, out_v, out_s)


def linearity(ch, out_v, out_r, out_s, full_scale=0.5, points=51):
    steps = np.linspace(0.0, full_scale, points)
    cds = transfer(ch, out_v, out_r, out_s, steps)
    gain = (cds[-1] - cds[0]) / full_scale
    return gain, endpoint_inl(steps, cds)


def worst_settle(ch, full_scale=0.5, points=11):
    """Worst signal-sample settling over steps 0..full scale, after a dark and after a lit row."""
    lit = ch.column_level(ch.fd_reset - full_scale)
    worst = 0.0
    for step in np.linspace(0.0, full_scale, points):
        for hold in (None, lit):
            t, _, hs = ch.sample(step, hold_start=hold)
            worst = max(worst, settle_time(t, hs))
    return worst


def row_time(ch, full_scale=0.5):
    """Shortest row: the fixed cycles and both samples' settling, each rounded up to the clock."""
    t, _, hr = ch.sample(0.0)
    reset = settle_time(t, hr)
    signal = worst_settle(ch, full_scale)
    cycles = FIXED_CYCLES + math.ceil(reset / CLOCK) + math.ceil(signal / CLOCK)
    return cycles * CLOCK, reset, signal


def ktc(capacitance, temp_c):
    return BOLTZMANN * (temp_c + CELSIUS_ZERO) / capacitance


def _area(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def column_noise(f, psd_forced, y_forced, y_float, dt=CDS_DT):
    """CDS variance of the column's noise at the hold node: the spectrum taken with FD held, moved
    to a floating FD by the admittance ratio, through the CDS difference of two samples."""
    f = np.asarray(f, dtype=float)
    if f.size < 10 or np.any(np.diff(f) <= 0):
        raise ModelError("column noise needs at least 10 increasing frequencies")
    psd = np.asarray(psd_forced) * np.abs(np.asarray(y_forced) / np.asarray(y_float)) ** 2
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ModelError("column noise: bad spectrum")
    lin = np.linspace(f[0], min(f[-1], 20.0 / dt), 20000)
    s = np.exp(np.interp(np.log(lin), np.log(f), np.log(np.maximum(psd, 1e-300))))
    total = _area(lin, s * cds_filter(lin, dt))
    hi = f > lin[-1]
    if hi.any():
        total += 2.0 * _area(f[hi], psd[hi])
    return total


def pelgrom(a_vt, area_um2):
    """Threshold mismatch sigma (V) of a device of the given gate area, A_VT in V um."""
    if not area_um2 > 0:
        raise ModelError("device area must be positive")
    return a_vt / math.sqrt(area_um2)


def column_fpn(a_vt_p, follower_area, source_area, gm_ratio):
    """Column-to-column CDS offset sigma from the output pair: each side's follower, and its current
    source through gm_source / gm_follower. The sample-and-hold's injection is left out."""
    one = pelgrom(a_vt_p, follower_area) ** 2 + (gm_ratio * pelgrom(a_vt_p, source_area)) ** 2
    return math.sqrt(2.0 * one)
