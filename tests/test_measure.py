"""Waveform measurement tests on uneven time steps"""

import math

import numpy as np
import pytest

from recolboost.measure import (MeasureError, average_power, cds_rows, crossing, crossings,
                                drift_rate, endpoint_fit, excursion, residual, settle_time,
                                time_average, value_at)


def uneven_grid(t0, t1, dt_min, dt_max, seed, extra=()):
    """Random (fixed-seed) time steps in [dt_min, dt_max] from t0 to t1, plus the given points."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(dt_min, dt_max, size=int((t1 - t0) / dt_min) + 2)
    t = t0 + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t1]
    return np.unique(np.concatenate((t, [t1], list(extra))))


def trapezoid_pulse(t, t_rise, t_fall, high=3.3, edge=1e-9):
    """0 -> high at t_rise (edge long), back to 0 at t_fall; 50 % points at t + edge/2."""
    return np.interp(t, [t_rise, t_rise + edge, t_fall, t_fall + edge], [0, high, high, 0])


# crossing, value_at


def test_crossing_rise_and_fall_interpolated():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0, 8.0])
    v = np.array([0.0, 0.0, 2.0, 2.0, -1.0, -1.0])
    assert crossing(t, v, 0.5, "rise") == pytest.approx(1.5)
    assert crossing(t, v, 0.5, "fall") == pytest.approx(4.0 + 1.5 / 3.0 * 3.0)
    # a swapped edge gives a different answer
    assert crossing(t, v, 0.5, "rise") != pytest.approx(crossing(t, v, 0.5, "fall"))


def test_crossing_nth_after_before_and_last():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.sin(2 * np.pi * t)  # rises through 0.5 at k + 1/12
    assert crossing(t, v, 0.5, "rise") == pytest.approx(1 / 12, abs=1e-4)
    assert crossing(t, v, 0.5, "rise", nth=3) == pytest.approx(2 + 1 / 12, abs=1e-4)
    assert crossing(t, v, 0.5, "rise", after=4.2) == pytest.approx(5 + 1 / 12, abs=1e-4)
    assert crossing(t, v, 0.5, "rise", nth=-1) == pytest.approx(9 + 1 / 12, abs=1e-4)
    assert crossing(t, v, 0.5, "fall", before=3.0, nth=-1) == pytest.approx(2 + 5 / 12, abs=1e-4)
    assert len(crossings(t, v, 0.5, "fall")) == 10


def test_crossing_fails_when_none():
    t = np.linspace(0, 1, 20)
    v = np.zeros(20)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing(t, t, 0.5, "rise", after=0.6)
    with pytest.raises(MeasureError):
        crossing(t, t, 0.5, "up")


def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1e-9, 4e-9])
    v = np.array([1.0, 2.0, -1.0])
    assert value_at(t, v, 2.5e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        value_at(t, v, 5e-9)
    with pytest.raises(MeasureError):
        value_at(t, v, -1e-12)


# settle_time


@pytest.mark.parametrize("tau,step,sign,seed", [
    (25e-9, 0.5, -1, 1),    # falling, boosted-like
    (60e-9, 0.4, +1, 2),    # rising, slower
    (40e-9, 0.5, -1, 3),
])
def test_settle_known_exponential_uneven_steps(tau, step, sign, seed):
    """v = v0 + sign*step*(1 - exp(-(t - ts)/tau)) settles to 1 mV at tau*ln(step/band)."""
    ts, tend = 100e-9, 1.2e-6
    t = uneven_grid(0.0, 1.3e-6, 0.05e-9, 1.0e-9, seed, extra=[ts])
    v = 0.8 + sign * step * (1 - np.exp(-np.clip(t - ts, 0, None) / tau))
    exact = tau * math.log(step / 1e-3)
    got = settle_time(t, v, ts, tend)
    assert got == pytest.approx(exact, rel=0.01)
    assert got == pytest.approx(exact, abs=0.05e-9)


def test_settle_interpolates_between_coarse_samples():
    """Coarse uneven steps (1-4 ns): the band crossing is interpolated, not the last sample."""
    tau, step, ts = 30e-9, 0.5, 0.0
    t = uneven_grid(0.0, 1.0e-6, 1e-9, 4e-9, seed=7)
    v = 1.2 - step * (1 - np.exp(-t / tau))
    exact = tau * math.log(step / 1e-3)
    got = settle_time(t, v, ts, 0.95e-6)
    assert got == pytest.approx(exact, abs=0.15e-9)


def test_settle_ringing_uses_last_exit_either_side():
    """Overshoot beyond the band on the other side counts: last instant outside wins."""
    t = uneven_grid(0.0, 1e-6, 0.1e-9, 0.7e-9, seed=4, extra=[200e-9, 260e-9, 300e-9])
    # final 0.5 V, a +5 mV bump ending at 260 ns, then a -3 mV dip ending at 300 ns
    v = 0.5 + np.interp(t, [0, 200e-9, 230e-9, 260e-9, 270e-9, 285e-9, 300e-9, 1e-6],
                        [0.1, 0.0, 0.005, 0.0, 0.0, -0.003, 0.0, 0.0])
    # dip: -3 mV at 285 ns back to 0 at 300 ns, crosses -1 mV at 285 + 15*(2/3) = 295 ns
    assert settle_time(t, v, 0.0, 0.9e-6) == pytest.approx(295e-9, abs=1e-12)
    # swap the order: larger dip first, the later small bump decides
    v2 = 0.5 + np.interp(t, [0, 200e-9, 230e-9, 260e-9, 270e-9, 285e-9, 300e-9, 1e-6],
                         [0.1, 0.0, -0.005, 0.0, 0.0, 0.003, 0.0, 0.0])
    assert settle_time(t, v2, 0.0, 0.9e-6) == pytest.approx(295e-9, abs=1e-12)


def test_settle_zero_when_inside_band_and_measured_from_start():
    t = uneven_grid(0.0, 1e-6, 0.1e-9, 1e-9, seed=5)
    v = 0.7 + 0.5e-3 * np.exp(-t / 20e-9)
    assert settle_time(t, v, 50e-9, 0.9e-6) == 0.0
    # the same exponential, started later, reports time from t_start
    tau = 20e-9
    v = 0.7 + 0.2 * np.exp(-t / tau)
    ts = 30e-9
    exact = tau * math.log(0.2 / 1e-3) - ts
    assert settle_time(t, v, ts, 0.9e-6) == pytest.approx(exact, rel=0.005)


def test_settle_fails_when_not_still():
    """A slow tail still moving > 0.1 mV in the last 100 ns fails the run."""
    t = uneven_grid(0.0, 1e-6, 0.1e-9, 1e-9, seed=6)
    v = 0.5 - 0.5 * (1 - np.exp(-t / 300e-9))
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, v, 0.0, 0.9e-6)
    # a ramp of 0.2 mV per 100 ns also fails, and 0.05 mV per 100 ns passes
    ramp = 1.0 + 2e-3 * t / 1e-6
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, ramp, 0.0, 0.9e-6)
    assert settle_time(t, 1.0 + 0.5e-3 * t / 1e-6, 0.0, 0.9e-6) == 0.0


def test_settle_window_outside_record():
    t = uneven_grid(0.0, 1e-6, 0.1e-9, 1e-9, seed=8)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 1.2e-6)      # final instant beyond the record
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.5e-6, 0.5e-6)   # empty window


# residual


@pytest.mark.parametrize("b,tau", [(+0.2, 100e-9), (-0.1, 120e-9), (0.05, 40e-9)])
def test_residual_known_exponential(b, tau):
    """v = a + b*exp(-t/tau): the residual at t_edge is b*exp(-t_edge/tau), signed."""
    t = uneven_grid(0.0, 700e-9, 0.05e-9, 1e-9, seed=11)
    a = 0.83
    v = a + b * np.exp(-t / tau)
    t_edge = 570e-9
    exact = b * math.exp(-t_edge / tau)
    got = residual(t, v, t_edge, span=300e-9)
    assert got == pytest.approx(exact, rel=0.01)
    assert np.sign(got) == np.sign(b)


def test_residual_flat_is_zero_and_ramp_fails():
    t = uneven_grid(0.0, 700e-9, 0.1e-9, 1e-9, seed=12)
    assert residual(t, np.full_like(t, 0.9), 600e-9) == pytest.approx(0.0, abs=1e-12)
    # tiny noise well below the floor: flat at this resolution
    rng = np.random.default_rng(3)
    noisy = 0.9 + 2e-6 * rng.standard_normal(t.size)
    assert abs(residual(t, noisy, 600e-9)) < 20e-6
    # a 50 uV wobble (up, then down) is flat at the 0.1 mV resolution, and reads within it
    wobble = 0.9 + 50e-6 * np.sin(2 * np.pi * t / 500e-9)
    assert abs(residual(t, wobble, 600e-9)) < 100e-6
    # a decay that ends within the first window and then overshoots by 20 uV (the window means
    # step 0.15 mV, then back by 0.02 mV) has settled: its residual is its distance from the last one
    tail = 0.9 - 0.6e-3 * np.exp(-np.clip(t - 300e-9, 0, None) / 30e-9)
    over = tail + 20e-6 * np.exp(-((t - 470e-9) / 60e-9) ** 2)
    h = 100e-9
    means = [np.mean(over[(t >= 300e-9 + k * h) & (t < 300e-9 + (k + 1) * h)]) for k in range(3)]
    assert means[1] - means[0] > 0.1e-3 and -0.1e-3 < means[2] - means[1] < 0
    assert abs(residual(t, over, 600e-9)) < 25e-6
    # the same turn back by more than the floor is not settled
    with pytest.raises(MeasureError, match="not a settling"):
        residual(t, 0.9 + 0.3e-3 * np.exp(-((t - 450e-9) / 40e-9) ** 2), 600e-9)
    # a ramp of 1 mV per 100 ns, or a tail far slower than the span, is not settling
    with pytest.raises(MeasureError, match="not a settling"):
        residual(t, 0.9 + 1e-3 * t / 100e-9, 600e-9)
    with pytest.raises(MeasureError, match="not a settling"):
        residual(t, 0.9 + 0.1 * np.exp(-t / 2e-6), 600e-9)
    # a growing (accelerating) tail neither
    with pytest.raises(MeasureError, match="not a settling"):
        residual(t, 0.9 + 1e-3 * np.exp(t / 100e-9), 600e-9)
    with pytest.raises(MeasureError):
        residual(t, noisy, 200e-9, span=300e-9)  # window before the record


# drift_rate


@pytest.mark.parametrize("rate,seed", [(-140.0, 31), (+140.0, 32), (-280.0, 33), (-0.5, 34)])
def test_drift_rate_known_slope_uneven_steps(rate, seed):
    """A line of known slope (V/s) on uneven steps: exact, signed, and a factor 2 cannot pass."""
    t = uneven_grid(0.0, 4e-6, 0.05e-9, 3e-9, seed)
    v = 2.4 + rate * (t - 1e-6)
    got = drift_rate(t, v, 3.647e-6, 3.947e-6)
    assert got == pytest.approx(rate, rel=1e-9)
    assert np.sign(got) == np.sign(rate)
    assert not got == pytest.approx(2 * rate, rel=0.1)
    assert not got == pytest.approx(0.5 * rate, rel=0.1)


def test_drift_rate_weights_time_not_samples():
    """Dense samples in one part must not tilt the fit: a V shape symmetric about the window
    centre has zero least-squares slope over time; a quadratic reads its slope at the centre."""
    t = np.unique(np.concatenate((np.linspace(0, 1e-6, 21), np.linspace(0.1e-6, 0.5e-6, 4001))))
    tc = 0.5e-6
    v = 1.0 + 1e3 * np.abs(t - tc)
    assert drift_rate(t, v, 0.0, 1e-6) == pytest.approx(0.0, abs=1e-6)
    assert abs(np.polyfit(t, v, 1)[0]) > 100.0   # what a fit over samples would wrongly give
    c = 2e9
    assert drift_rate(t, c * (t - 0.2e-6) ** 2, 0.0, 1e-6) == pytest.approx(
        2 * c * (tc - 0.2e-6), rel=1e-3)


def test_drift_rate_refuses_bad_window_and_input():
    t = uneven_grid(0.0, 1e-6, 0.1e-9, 1e-9, seed=35)
    v = 2.4 - 140.0 * t
    with pytest.raises(MeasureError):
        drift_rate(t, v, 0.9e-6, 1.2e-6)       # window beyond the record
    with pytest.raises(MeasureError):
        drift_rate(t, v, 0.5e-6, 0.5e-6)       # empty window
    with pytest.raises(MeasureError):
        drift_rate(t, v[:-1], 0.1e-6, 0.5e-6)  # length mismatch
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        drift_rate(t, bad, 0.1e-6, 0.5e-6)


# excursion, cds_rows


def test_excursion_picks_largest_either_sign_within_window():
    t = uneven_grid(0.0, 2e-6, 0.1e-9, 2e-9, seed=13,
                    extra=[0.3e-6, 0.35e-6, 0.4e-6, 0.8e-6, 0.85e-6, 0.9e-6,
                           1.5e-6, 1.55e-6, 1.6e-6])
    kicks = lambda a1, a2: np.interp(  # noqa: E731
        t, [0, 0.3e-6, 0.35e-6, 0.4e-6, 0.8e-6, 0.85e-6, 0.9e-6, 1.5e-6, 1.55e-6, 1.6e-6, 2e-6],
        [0, 0, a1, 0, 0, a2, 0, 0, 0.05, 0, 0])
    base = 0.9
    # 5 mV for +3 then -5 mV and for -5 then +3 mV, as the 50 mV kick at 1.55 us is outside
    assert excursion(t, base + kicks(3e-3, -5e-3), 0.1e-6, 0.2e-6, 1.2e-6) == pytest.approx(5e-3)
    assert excursion(t, base + kicks(-5e-3, 3e-3), 0.1e-6, 0.2e-6, 1.2e-6) == pytest.approx(5e-3)
    assert excursion(t, base + kicks(7e-3, -2e-3), 0.1e-6, 0.2e-6, 1.2e-6) == pytest.approx(7e-3)
    # reference taken at t_ref: an offset line reads its offset from the reference
    v = base + np.where(t > 0.5e-6, 1e-3, 0.0)
    assert excursion(t, v, 0.1e-6, 0.2e-6, 1.2e-6) == pytest.approx(1e-3)


def test_cds_rows_sign_and_interpolation():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    outr = np.array([2.0, 2.0, 2.0, 2.0])
    outs = np.array([2.0, 1.8, 1.6, 1.6])
    got = cds_rows(t, outr, outs, [0.5e-6, 2.5e-6])
    np.testing.assert_allclose(got, [0.1, 0.4])
    assert np.all(got > 0)  # OUTR - OUTS, not OUTS - OUTR


# endpoint_fit


def test_endpoint_fit_known_bow_any_order():
    x = np.array([0.0, 0.1, 0.2, 0.25, 0.3, 0.4, 0.5])
    y = 0.003 + 0.76 * x + 0.02 * x**2
    # endpoint gain 0.77, deviation 0.02*x*(x - 0.5), largest at 0.25 (1.25 mV of 0.385 V)
    for order in (np.arange(7), np.arange(7)[::-1], np.array([3, 0, 6, 1, 5, 2, 4])):
        gain, inl = endpoint_fit(x[order], y[order])
        assert gain == pytest.approx(0.77)
        assert inl == pytest.approx(0.00125 / 0.385 * 100)
    # a negative bow gives the same INL, and a falling line a negative gain
    gain, inl = endpoint_fit(x, 0.76 * x - 0.02 * x**2)
    assert gain == pytest.approx(0.75) and inl == pytest.approx(0.00125 / 0.375 * 100)
    gain, _ = endpoint_fit(x, -0.5 * x)
    assert gain == pytest.approx(-0.5)


def test_endpoint_fit_refuses_bad_input():
    with pytest.raises(MeasureError, match="at least 3"):
        endpoint_fit([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError, match="repeated"):
        endpoint_fit([0.0, 0.2, 0.5, 0.5], [0.0, 0.1, 0.3, 0.31])
    with pytest.raises(MeasureError, match="repeated"):
        endpoint_fit([0.0, 0.0, 0.5], [0.0, 0.1, 0.3])
    with pytest.raises(MeasureError, match="zero span"):
        endpoint_fit([0.0, 0.2, 0.5], [0.1, 0.2, 0.1])
    with pytest.raises(MeasureError):
        endpoint_fit([0.0, np.nan, 0.5], [0.0, 0.1, 0.3])


# average_power


def test_time_average_weights_uneven_steps():
    """Dense samples inside a pulse must not weigh it more than its duration."""
    t = np.unique(np.concatenate((np.linspace(0, 1e-6, 11), np.linspace(0.4e-6, 0.5e-6, 1001),
                                  [0.4e-6 + 1e-12, 0.5e-6 - 1e-12])))
    y = np.interp(t, [0, 0.4e-6, 0.4e-6 + 1e-12, 0.5e-6 - 1e-12, 0.5e-6, 1e-6],
                  [0, 0, 1, 1, 0, 0])
    assert time_average(t, y, 0.0, 1e-6) == pytest.approx(0.1, rel=1e-3)
    assert np.mean(y) > 0.5  # what a sample average would wrongly give


def test_average_power_known_answer():
    t = uneven_grid(0.0, 6e-6, 0.05e-9, 5e-9, seed=21,
                    extra=[2.5e-6, 2.5e-6 + 1e-9, 2.58e-6, 2.58e-6 + 1e-9,
                           4.5e-6, 4.5e-6 + 1e-9, 4.58e-6, 4.58e-6 + 1e-9])
    pulse = lambda t0: np.interp(t, [t0, t0 + 1e-9, t0 + 80e-9, t0 + 81e-9],  # noqa: E731
                                 [0, 300e-6, 300e-6, 0], left=0, right=0)
    i_a = 30e-6 + pulse(2.5e-6) + pulse(4.5e-6)
    i_l = np.full_like(t, 2e-6)
    # over [2, 6] us, 30 uA + 2 * 300 uA * 80 ns / 4 us = 42 uA at 3.3 V and 2 uA at 1.8 V
    p = average_power(t, [(3.3, i_a), (np.full_like(t, 1.8), i_l)], 2e-6, 6e-6)
    assert p == pytest.approx(3.3 * 42e-6 + 1.8 * 2e-6, rel=1e-9)
    # voltage varying in time: v = 3 + t/1us, i = 1 uA over [0, 2] us -> mean v 4 V -> 4 uW
    p2 = average_power(t, [(3.0 + t / 1e-6, np.full_like(t, 1e-6))], 0.0, 2e-6)
    assert p2 == pytest.approx(4e-6, rel=1e-9)
    # sign: a current out of the circuit subtracts
    assert average_power(t, [(3.3, -i_l)], 2e-6, 6e-6) == pytest.approx(-3.3 * 2e-6)


def test_average_power_refuses_bad_window():
    t = np.linspace(0, 1e-6, 50)
    with pytest.raises(MeasureError):
        average_power(t, [(1.0, np.ones(50))], -1e-6, 1e-6)
    with pytest.raises(MeasureError):
        average_power(t, [(1.0, np.ones(50))], 0.5e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        average_power(t, [], 0.0, 1e-6)
