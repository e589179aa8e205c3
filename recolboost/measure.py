"""Waveform measurements, SI units in and out"""

from __future__ import annotations

import math

import numpy as np

__all__ = [
    "MeasureError", "crossings", "crossing", "value_at", "window", "settle_time",
    "residual", "excursion", "cds_rows", "endpoint_fit", "time_average", "average_power",
    "drift_rate",
]


class MeasureError(ValueError):
    """A measurement could not be made on the given waveform."""


# ngspice steps time unevenly, so values between samples are linear interpolations and averages are
# trapezoid integrals over time, never sample counts. Every function raises MeasureError when it
# can't give a figure.
def _check_tv(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and {name} must be 1-D arrays of equal length "
                           f"(got {t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"non-finite samples in time or {name}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must be strictly increasing")
    return t, v


def crossings(t, v, level, edge="rise", after=None, before=None):
    """All times at which ``v`` crosses ``level`` on the given edge, by linear interpolation.

    A rising crossing is a sample pair with ``v[i] < level <= v[i+1]``; a falling one has
    ``v[i] > level >= v[i+1]``. ``after``/``before`` keep crossings with ``after <= t <= before``.
    """
    t, v = _check_tv(t, v)
    if edge == "rise":
        idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        idx = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    tc = t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])
    if after is not None:
        tc = tc[tc >= after]
    if before is not None:
        tc = tc[tc <= before]
    return tc


def crossing(t, v, level, edge="rise", after=None, nth=1, before=None):
    """The ``nth`` crossing (1 = first, -1 = last) of ``level`` on ``edge`` within [after, before]."""
    if nth == 0:
        raise MeasureError("nth counts from 1 (or from -1 backwards), not 0")
    tc = crossings(t, v, level, edge, after=after, before=before)
    k = nth - 1 if nth > 0 else nth
    if not -len(tc) <= k < len(tc):
        where = ""
        if after is not None:
            where += f" after {after:.6g} s"
        if before is not None:
            where += f" before {before:.6g} s"
        raise MeasureError(f"no {edge} crossing number {nth} of {level:.6g}{where} "
                           f"({len(tc)} found)")
    return float(tc[k])


def value_at(t, v, t0):
    """``v`` at time ``t0`` by linear interpolation; ``t0`` must lie inside the record."""
    t, v = _check_tv(t, v)
    if not (t[0] <= t0 <= t[-1]):
        raise MeasureError(f"time {t0:.6g} s is outside the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    return float(np.interp(t0, t, v))


def window(t, v, t0, t1):
    """Samples of ``v`` in [t0, t1] with interpolated end points added (t0 < t1, inside the record)."""
    t, v = _check_tv(t, v)
    if not t0 < t1:
        raise MeasureError(f"empty window [{t0:.6g}, {t1:.6g}] s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s is outside the record "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return tw, vw


def settle_time(t, v, t_start, t_end_window, band=1e-3, final_before=10e-9,
                still_span=100e-9, still_tol=1e-4):
    """Settling time of ``v`` after ``t_start``, in seconds.

    - final value = ``v`` at ``t_final = t_end_window - final_before`` (interpolated);
    - it is accepted only if ``v`` stays within ``still_tol`` of it over
      [``t_final - still_span``, ``t_final``]; otherwise ``MeasureError`` (the run fails);
    - settle time = the last instant in [``t_start``, ``t_final``] at which
      ``|v - final| > band``, minus ``t_start``. The instant is where the linear interpolation
      between the last sample outside the band and the next sample crosses the band edge.
      If ``v`` never leaves the band, 0.
    """
    t, v = _check_tv(t, v)
    t_final = t_end_window - final_before
    if not t_start < t_final:
        raise MeasureError(f"settling window is empty: start {t_start:.6g} s, "
                           f"final value at {t_final:.6g} s")
    if t_final - still_span < t[0]:
        raise MeasureError("record starts too late for the stillness check")
    final = value_at(t, v, t_final)
    _, vs = window(t, v, t_final - still_span, t_final)
    moved = float(np.max(np.abs(vs - final)))
    if not moved < still_tol:
        raise MeasureError(f"not settled: v moved {moved * 1e3:.4g} mV (limit "
                           f"{still_tol * 1e3:.4g} mV) in the {still_span * 1e9:.4g} ns "
                           f"before {t_final:.9g} s")
    tw, vw = window(t, v, t_start, t_final)
    err = vw - final
    outside = np.nonzero(np.abs(err) > band)[0]
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])  # the last point, err = 0 at t_final, is always inside the band
    edge = final + math.copysign(band, err[i])
    ts = tw[i] + (edge - vw[i]) / (vw[i + 1] - vw[i]) * (tw[i + 1] - tw[i])
    return float(ts - t_start)


def time_average(t, y, t0, t1):
    """Time average of ``y`` over [t0, t1]: trapezoid integral / (t1 - t0)."""
    tw, yw = window(t, y, t0, t1)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t1 - t0))


def drift_rate(t, v, t0, t1):
    """Slope of the least-squares line through ``v`` over [t0, t1] (volts per second, signed).

    The fit is over time, not over samples, so a linear waveform gives its slope exactly however it
    is sampled.
    """
    # slope = 12 / T**3 * integral((t - tc) v dt) with tc the window's middle. Each segment's
    # integrand is a quadratic, so Simpson's rule on it is exact.
    tw, vw = window(t, v, t0, t1)
    vw = vw - vw[0]  # the slope ignores an offset, and removing it keeps rounding small
    tc = 0.5 * (t0 + t1)
    a, b = tw[:-1], tw[1:]
    va, vb = vw[:-1], vw[1:]
    mid = 0.5 * (a + b)
    moment = np.sum((b - a) / 6.0 * ((a - tc) * va + 4.0 * (mid - tc) * 0.5 * (va + vb)
                                     + (b - tc) * vb))
    span = t1 - t0
    return float(12.0 * moment / span ** 3)


def residual(t, v, t_edge, span=300e-9, floor=1e-4, r_max=0.9):
    """Signed distance of ``v`` at ``t_edge`` from the value it is heading to.

    residual = v(t_edge) - a, positive when v is above where it is going. The ``span`` before
    ``t_edge`` is cut into three windows with time averages m0, m1, m2, and for a decay
    a + b exp(-t/tau) Aitken's delta-squared gives a = m2 + d2 r / (1 - r), with d1 = m1 - m0,
    d2 = m2 - m1 and r = d2 / d1, exact for any tau. It is used for 0 < r < ``r_max`` (noise gain
    at most 10), and a slower tail is not settling.

    A tail whose window differences stay within ``floor`` (0.1 mV, the settle measurement's
    stillness tolerance) is flat, and its residual is v(t_edge) - m2; so is one that turned back
    (r <= 0) by no more than ``floor`` after the first window, where it ended its settling and then
    overshot. A tail that is neither a decay nor flat raises ``MeasureError``.
    """
    if span <= 0:
        raise MeasureError("span must be positive")
    h = span / 3.0
    t0 = t_edge - span
    m = [time_average(t, v, t0 + k * h, t0 + (k + 1) * h) for k in range(3)]
    v_edge = value_at(t, v, t_edge)
    d1, d2 = m[1] - m[0], m[2] - m[1]
    if d1 != 0.0:
        r = d2 / d1
        if 0.0 < r < r_max:
            v_final = m[2] + d2 * r / (1.0 - r)
            return float(v_edge - v_final)
    if max(abs(d1), abs(d2)) <= floor or (d1 * d2 <= 0.0 and abs(d2) <= floor):
        return float(v_edge - m[2])
    raise MeasureError(f"tail before {t_edge:.9g} s is not a settling exponential: "
                       f"window means {m[0]:.9g}, {m[1]:.9g}, {m[2]:.9g} V")


def excursion(t, v, t_ref, t0, t1):
    """max |v - v(t_ref)| over [t0, t1] (non-negative), e.g. a bias line's kick."""
    ref = value_at(t, v, t_ref)
    _, vw = window(t, v, t0, t1)
    return float(np.max(np.abs(vw - ref)))


def cds_rows(t, outr, outs, read_times):
    """V(OUTR) - V(OUTS) at each read time (array)."""
    t, outr = _check_tv(t, outr, "outr")
    _, outs = _check_tv(t, outs, "outs")
    return np.array([value_at(t, outr, tr) - value_at(t, outs, tr) for tr in read_times],
                    dtype=float)


def endpoint_fit(x, y):
    """Endpoint line of y against x: returns (gain, inl_pct).

    Points are sorted by x; gain = slope through the first and last points;
    inl_pct = max |y - line| / |y_last - y_first| * 100 (percent of full scale).
    Needs at least 3 points, distinct end x (no repeat of the smallest or largest x) and a
    non-zero span of y.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("x and y must be 1-D arrays of equal length")
    if x.size < 3:
        raise MeasureError(f"endpoint fit needs at least 3 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite points in the endpoint fit")
    order = np.argsort(x, kind="stable")
    xs, ys = x[order], y[order]
    if xs[0] == xs[1] or xs[-1] == xs[-2]:
        raise MeasureError("repeated end point in x: the endpoint line is not defined")
    gain = (ys[-1] - ys[0]) / (xs[-1] - xs[0])
    span = ys[-1] - ys[0]
    if span == 0.0:
        raise MeasureError("zero span of y: no full scale for the INL")
    line = ys[0] + gain * (xs - xs[0])
    inl = float(np.max(np.abs(ys - line)) / abs(span) * 100.0)
    return float(gain), inl


def average_power(t, pairs, t0, t1):
    """Sum over (voltage, current) pairs of the time average of V*I over [t0, t1] (watts).

    Each voltage is an array on ``t`` or a scalar; each current is the current INTO the circuit
    from that supply (positive when the supply delivers power). Trapezoid on uneven steps.
    """
    t = np.asarray(t, dtype=float)
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no supply given")
    total = 0.0
    for volts, amps in pairs:
        amps = np.asarray(amps, dtype=float)
        volts = np.broadcast_to(np.asarray(volts, dtype=float), amps.shape)
        total += time_average(t, volts * amps, t0, t1)
    return total
