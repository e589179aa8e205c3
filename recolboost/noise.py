"""CDS output noise estimate from .noise"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15


class NoiseError(ValueError):
    """The spectra can't give a noise figure."""


def _check_spectrum(f, psd, name):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.size < 10 or f.shape != psd.shape:
        raise NoiseError(f"{name}: need at least 10 frequencies and one PSD value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise NoiseError(f"{name}: non-finite value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{name}: frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise NoiseError(f"{name}: negative PSD")
    return f, psd


def integrate_psd(f, psd):
    """sigma^2 = integral of the PSD (V^2/Hz) over the given band, trapezoid in log-log pieces."""
    f, psd = _check_spectrum(f, psd, "integrate_psd")
    return float(_loglog_integral(f, psd))


def _loglog_integral(f, psd):
    # Integrate each piece as the power law S = a f^k through its two points, exact for the 1/f and
    # 1/f^2 parts of a spectrum sampled a few points a decade.
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], psd[:-1], psd[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        k = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(k + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (k + 1) * ((f1 / f0) ** (k + 1) - 1)
    return total


def cds_integral(f, psd, dt, points_per_period=16):
    """sigma^2 of the difference of two samples dt apart of a stationary noise of PSD S(f):
    integral S(f) 4 sin^2(pi f dt) df. Up to 20/dt the filter is integrated on a fine linear grid
    (S interpolated in log-log); above it, 4 sin^2 is replaced by its mean, 2."""
    f, psd = _check_spectrum(f, psd, "cds_integral")
    if not dt > 0:
        raise NoiseError("cds_integral: dt must be positive")
    f_split = min(20.0 / dt, f[-1])
    lo = f < f_split
    total = 0.0
    if f[0] < f_split:
        n = max(int((f_split - f[0]) * dt * points_per_period), 200)
        grid = np.linspace(f[0], f_split, n + 1)
        s = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(psd, 1e-300))))
        s[np.interp(np.log(grid), np.log(f), psd) <= 0] = 0.0
        y = s * 4.0 * np.sin(math.pi * grid * dt) ** 2
        total += float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(grid)))
    if f_split < f[-1]:
        hi = ~lo
        f_hi = np.concatenate(([f_split], f[hi]))
        s_hi = np.concatenate(([np.exp(np.interp(math.log(f_split), np.log(f), np.log(np.maximum(psd, 1e-300))))], psd[hi]))
        keep = np.concatenate(([True], np.diff(f_hi) > 0))
        total += 2.0 * _loglog_integral(f_hi[keep], s_hi[keep])
    return total


def ktc(capacitance, temp_c):
    """kT/C in V^2."""
    if not capacitance > 0:
        raise NoiseError("kT/C needs a positive capacitance")
    return BOLTZMANN * (temp_c + CELSIUS_ZERO) / capacitance


def column_psd_without(total_density, *switch_densities):
    """The column PSD with the listed devices' lines taken out: total^2 - sum(line^2), in V^2/Hz.
    ngspice gives densities in V/sqrt(Hz). A result below -1e-6 of the total is an error."""
    total = np.asarray(total_density, dtype=float) ** 2
    rest = total - sum(np.asarray(d, dtype=float) ** 2 for d in switch_densities)
    if np.any(rest < -1e-6 * total):
        raise NoiseError("the switch lines exceed the total PSD")
    return np.maximum(rest, 0.0)


def cds_noise(parts):
    """Root sum of squares of the parts (each a variance in V^2), in V rms."""
    if not parts or any((not math.isfinite(v)) or v < 0 for v in parts.values()):
        raise NoiseError("noise parts must be finite and non-negative")
    return math.sqrt(sum(parts.values()))
