"""RecolBoost channel model."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CELSIUS_ZERO = 273.15


class ModelError(ValueError):
    """The parameters can't give a figure."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + CELSIUS_ZERO) / ELECTRON


@dataclass(frozen=True)
class Follower:
    """EKV pixel follower, bulk at VSS, drain at VDDA (the select device is outside it).

    I = I_spec ln^2(1 + exp((V_P - V_S) / 2U_T))
    V_P = V_G' - PHI - gamma (sqrt(V_G' + (sqrt(PHI) + gamma/2)^2) - (sqrt(PHI) + gamma/2)),
    V_G' = V_G - V_T0 + PHI + gamma sqrt(PHI)
    """

    i_spec: float
    vt0: float
    gamma: float
    ut: float
    phi: float = 0.8

    def _root(self, vg):
        a = math.sqrt(self.phi) + self.gamma / 2.0
        shifted = np.asarray(vg) - self.vt0 + self.phi + self.gamma * math.sqrt(self.phi)
        return shifted, a, np.sqrt(np.maximum(shifted + a * a, 1e-12))

    def pinch_off(self, vg):
        shifted, a, root = self._root(vg)
        return shifted - self.phi - self.gamma * (root - a)

    def slope(self, vg):
        """n = dV_G / dV_P."""
        _, _, root = self._root(vg)
        return 1.0 / (1.0 - self.gamma / (2.0 * root))

    def current(self, vg, vs):
        x = (self.pinch_off(vg) - np.asarray(vs)) / (2.0 * self.ut)
        return self.i_spec * np.logaddexp(0.0, x) ** 2

    def gms(self, vg, vs):
        """-dI/dV_S."""
        x = (self.pinch_off(vg) - vs) / (2.0 * self.ut)
        return self.i_spec * np.logaddexp(0.0, x) / self.ut / (1.0 + np.exp(-x))

    def gm(self, vg, vs):
        return self.gms(vg, vs) / self.slope(vg)


def fit_follower(vg, vs, current, ut, lo=1e-6, hi=60e-6):
    """EKV fit to the follower's tabulated current (log error, points between ``lo`` and ``hi``)."""
    vg, vs, current = (np.asarray(a, dtype=float).ravel() for a in (vg, vs, current))
    keep = (current > lo) & (current < hi)
    if keep.sum() < 10:
        raise ModelError(f"only {int(keep.sum())} follower points between {lo:g} and {hi:g} A")
    g, s, i = vg[keep], vs[keep], current[keep]

    def error(p):
        return np.log(Follower(math.exp(p[0]), p[1], p[2], ut).current(g, s)) - np.log(i)

    fit = least_squares(error, [math.log(3e-6), 0.8, 0.5], bounds=([-30, -1, 0], [0, 3, 3]))
    rms = float(np.sqrt(np.mean(np.expm1(fit.fun) ** 2)))
    return Follower(math.exp(fit.x[0]), float(fit.x[1]), float(fit.x[2]), ut), rms


@dataclass(frozen=True)
class Sink:
    """Column sink: nominal and boosted DC curves against column voltage, and the boost's time shape.

    I(t, V) = I_nom(V) + b(t) (I_boosted(V) - I_nom(V)), b from the boost pulse's transient current
    """

    v: np.ndarray
    i_nom: np.ndarray
    i_boosted: np.ndarray
    t: np.ndarray
    b: np.ndarray

    def current(self, t, v):
        nom = np.interp(v, self.v, self.i_nom)
        boosted = np.interp(v, self.v, self.i_boosted)
        return nom + np.interp(t, self.t, self.b, left=0.0, right=0.0) * (boosted - nom)

    def conductance(self, v, dv=0.02):
        return (np.interp(v + dv, self.v, self.i_nom) - np.interp(v - dv, self.v, self.i_nom)) / (2 * dv)


@dataclass(frozen=True)
class Channel:
    """Column and hold node during the signal sample, time from TX rising.

    C_col dV/dt = I_SF(V_FD, V_S) - I_sink(t, V) - (V - V_h) / R_sw,   V_S = V + I_SF R_sel(V)
    C_h dV_h/dt = (V - V_h) / R_sw
    V_FD = V_FD0 - dV_q x(t) + dV_tx g(t) + k (V_S - V_S0),   k = beta / (1 + beta),   beta = Cgs / (C_FD - Cgs)

    x(t) ramps 0 to 1 over t_transfer from TX rising; g(t) is 1 while TX is open and ramps to 0 over
    t_transfer from TX falling (t_tx): the transfer gate's own kick on FD, which its falling edge takes
    back after the boost has ended.
    """

    follower: Follower
    sink: Sink
    sel_v: np.ndarray
    sel_r: np.ndarray
    c_col: float
    c_hold: float
    r_switch: float
    beta: float
    fd_reset: float
    t_transfer: float
    t_window: float
    tx_kick: float = 0.0
    t_tx: float = 60e-9

    @property
    def coupling(self):
        return self.beta / (1.0 + self.beta)

    def source_level(self, fd, v):
        """The follower's source above the select device: V_S - V - I_SF(V_FD, V_S) R_sel = 0."""
        r = float(np.interp(v, self.sel_v, self.sel_r))
        lo, hi = v, max(v, fd) + 1.0
        vs = v
        for _ in range(60):
            i = float(self.follower.current(fd, vs))
            f = vs - v - i * r
            if f < 0:
                lo = vs
            else:
                hi = vs
            step = f / (1.0 + r * float(self.follower.gms(fd, vs)))
            if abs(step) < 1e-9 or hi - lo < 1e-9:
                return vs - step
            vs = vs - step if lo <= vs - step <= hi else 0.5 * (lo + hi)
        raise ModelError(f"select drop does not converge at FD {fd:.4g} V, column {v:.4g} V")

    def pixel_current(self, fd, v):
        return float(self.follower.current(fd, self.source_level(fd, v)))

    def column_level(self, fd):
        """DC column level for a diffusion level: I_SF = I_nom."""
        def balance(v):
            return self.pixel_current(fd, v) - float(self.sink.current(-1.0, v))
        lo, hi = self.sink.v[0], self.sink.v[-1]
        if balance(lo) * balance(hi) > 0:
            raise ModelError(f"no column level inside {lo:g}..{hi:g} V for FD at {fd:.4g} V")
        return brentq(balance, lo, hi, xtol=1e-9)

    def tau(self, fd):
        """Small-signal tail (1 + beta) C / (gm + (1 + beta) gmb), the select device left out."""
        v = self.column_level(fd)
        vs = self.source_level(fd, v)
        gm = float(self.follower.gm(fd, vs))
        gmb = float(self.follower.gms(fd, vs)) - gm
        return (1.0 + self.beta) * (self.c_col + self.c_hold) / (gm + (1.0 + self.beta) * gmb)

    def sf_gain(self, fd, dv=1e-3):
        """dV_col / dV_FD with the sink's conductance, at a fixed level of FD."""
        return (self.column_level(fd + dv) - self.column_level(fd - dv)) / (2 * dv)

    def sample(self, step, hold_start=None, t_end=None, dt=0.2e-9):
        """V(HS) over the signal sample after a diffusion step ``step`` (V, the final FD change).

        The hold node starts at ``hold_start`` (the last row's sample; the dark level if None).
        """
        v0 = self.column_level(self.fd_reset)
        v_end = self.column_level(self.fd_reset - step)
        s0 = self.source_level(self.fd_reset, v0)
        s_end = self.source_level(self.fd_reset - step, v_end)
        k = self.coupling
        charge_step = step + k * (s_end - s0)
        h0 = v0 if hold_start is None else hold_start
        t_end = self.t_window if t_end is None else t_end

        def rates(t, y):
            v, vh = y
            x = min(max(t / self.t_transfer, 0.0), 1.0)
            g = 1.0 - min(max((t - self.t_tx) / self.t_transfer, 0.0), 1.0)
            fd = self.fd_reset - charge_step * x + self.tx_kick * g
            vs = v
            for _ in range(3):
                vs = self.source_level(fd + k * (vs - s0), v)
            fd += k * (vs - s0)
            i_sw = (v - vh) / self.r_switch
            dv = (float(self.follower.current(fd, vs)) - float(self.sink.current(t, v)) - i_sw) / self.c_col
            return [dv, i_sw / self.c_hold]

        grid = np.linspace(0.0, t_end, int(round(t_end / dt)) + 1)
        run = solve_ivp(rates, (0.0, t_end), [v0, h0], method="LSODA", t_eval=grid,
                        max_step=1e-9, rtol=1e-8, atol=1e-9)
        if not run.success:
            raise ModelError(f"integration failed: {run.message}")
        return run.t, run.y[0], run.y[1]


def settle_time(t, v, band=1e-3, final_before=10e-9):
    """Last exit from +-band of the value ``final_before`` the window's end, from t = 0."""
    final = float(np.interp(t[-1] - final_before, t, v))
    out = np.nonzero(np.abs(v[t <= t[-1] - final_before] - final) > band)[0]
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    edge = final + math.copysign(band, v[i] - final)
    return float(t[i] + (edge - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def endpoint_inl(x, y):
    """Largest deviation from the line through the end points, in % of full scale."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(100.0 * np.max(np.abs(y - line)) / abs(y[-1] - y[0]))


def cds_filter(f, dt):
    """Power transfer of the difference of two samples ``dt`` apart."""
    return 4.0 * np.sin(np.pi * np.asarray(f) * dt) ** 2


def load_parameters(path):
    """Model parameters from the bench's JSON file; every name must be there and finite."""
    try:
        with open(path, encoding="utf-8") as fh:
            data = json.load(fh)
    except (OSError, ValueError) as exc:
        raise ModelError(f"{path}: cannot read parameters: {exc}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: parameters must be a JSON object")
    scalars = ("i_spec", "vt0", "gamma", "temp_c", "c_col", "c_hold", "r_switch", "beta", "fd_reset",
               "t_transfer", "t_window", "tx_kick", "t_tx")
    tables = ("sink_v", "sink_i_nom", "sink_i_boosted", "boost_t", "boost_b", "sel_v", "sel_r")
    missing = [k for k in scalars + tables if k not in data]
    if missing:
        raise ModelError(f"{path}: missing parameter(s) {', '.join(missing)}")
    try:
        values = {k: float(data[k]) for k in scalars}
        arrays = {k: np.asarray(data[k], dtype=float) for k in tables}
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{path}: garbled parameter: {exc}") from None
    bad = [k for k, v in values.items() if not math.isfinite(v)]
    bad += [k for k, a in arrays.items() if a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a))]
    if bad:
        raise ModelError(f"{path}: garbled parameter(s) {', '.join(bad)}")
    if len({arrays[k].size for k in ("sink_v", "sink_i_nom", "sink_i_boosted")}) != 1:
        raise ModelError(f"{path}: sink tables differ in length")
    for a, b in (("boost_t", "boost_b"), ("sel_v", "sel_r")):
        if arrays[a].size != arrays[b].size:
            raise ModelError(f"{path}: {a} and {b} differ in length")
    if np.any(arrays["sel_r"] <= 0):
        raise ModelError(f"{path}: sel_r must be positive")
    positive = ("i_spec", "gamma", "c_col", "c_hold", "r_switch", "t_transfer", "t_window", "t_tx")
    if any(not values[k] > 0 for k in positive) or values["beta"] < 0:
        raise ModelError(f"{path}: {', '.join(positive)} must be positive and beta non-negative")
    return values, arrays


def channel_from(values, arrays):
    follower = Follower(values["i_spec"], values["vt0"], values["gamma"], thermal_voltage(values["temp_c"]))
    sink = Sink(arrays["sink_v"], arrays["sink_i_nom"], arrays["sink_i_boosted"], arrays["boost_t"],
                arrays["boost_b"])
    return Channel(follower, sink, arrays["sel_v"], arrays["sel_r"], values["c_col"], values["c_hold"], values["r_switch"], values["beta"],
                   values["fd_reset"], values["t_transfer"], values["t_window"], values["tx_kick"],
                   values["t_tx"])
