"""Channel model tests."""

import dataclasses
import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import bench, channel, predict

UT = channel.thermal_voltage(27.0)


def follower():
    return channel.Follower(3e-6, 1.2, 0.8, UT)


def flat_sink(i_nom=8e-6, i_boosted=40e-6, boost_end=60e-9):
    v = np.array([0.0, 3.5])
    t = np.array([-1e-9, 0.0, boost_end, boost_end + 1e-12])
    b = np.array([0.0, 1.0, 1.0, 0.0])
    return channel.Sink(v, np.full(2, i_nom), np.full(2, i_boosted), t, b)


def make_channel(beta=0.4, sink=None, r_sel=1e-3, c_col=3e-12, c_hold=1e-12, r_switch=1.0, fd=3.0):
    return channel.Channel(follower(), sink or flat_sink(), np.array([0.0, 3.5]), np.full(2, r_sel),
                           c_col, c_hold, r_switch, beta, fd, 1e-9, 1.06e-6)


def test_ekv_slope_and_transconductances():
    f = follower()
    dv = 1e-4
    gm = (f.current(2.5 + dv, 1.5) - f.current(2.5 - dv, 1.5)) / (2 * dv)
    gms = -(f.current(2.5, 1.5 + dv) - f.current(2.5, 1.5 - dv)) / (2 * dv)
    assert f.gm(2.5, 1.5) == pytest.approx(gm, rel=1e-5)
    assert f.gms(2.5, 1.5) == pytest.approx(gms, rel=1e-5)
    assert f.gms(2.5, 1.5) / f.gm(2.5, 1.5) == pytest.approx(f.slope(2.5), rel=1e-9)
    assert 1.1 < f.slope(2.5) < 1.6


def test_ekv_fit_recovers_a_known_follower():
    truth = follower()
    vg, vs = np.meshgrid(np.linspace(2.2, 3.2, 9), np.linspace(0.8, 2.2, 60), indexing="ij")
    fit, rms = channel.fit_follower(vg, vs, truth.current(vg, vs), UT)
    assert rms < 1e-6
    assert fit.vt0 == pytest.approx(truth.vt0, abs=1e-4)
    assert fit.gamma == pytest.approx(truth.gamma, rel=1e-3)
    assert fit.i_spec == pytest.approx(truth.i_spec, rel=1e-3)


def test_constant_current_slew():
    # a 1.5 V step cuts the follower off: the column falls at the boosted current over C_col + C_h
    ch = make_channel(beta=0.0)
    t, v, hs = ch.sample(1.5, t_end=100e-9)
    pick = (t > 10e-9) & (t < 40e-9)
    slope = np.polyfit(t[pick], v[pick], 1)[0]
    assert slope == pytest.approx(-40e-6 / 4e-12, rel=0.01)


@pytest.mark.parametrize("beta", [0.0, 0.4])
def test_small_step_decays_with_the_tail_time_constant(beta):
    # no boost, 1 mV: a pure exponential of tau = (1 + beta) C / (gm + (1 + beta) gmb)
    ch = make_channel(beta=beta, sink=flat_sink(i_boosted=8e-6))
    t, _, hs = ch.sample(1e-3, t_end=600e-9)
    final = ch.column_level(ch.fd_reset - 1e-3)
    err = hs - final
    pick = (t > 100e-9) & (t < 250e-9)
    tau = -1.0 / np.polyfit(t[pick], np.log(err[pick]), 1)[0]
    assert tau == pytest.approx(ch.tau(ch.fd_reset - 1e-3), rel=0.02)


def test_feedback_factor_slows_the_tail():
    assert make_channel(beta=0.4).tau(3.0) > 1.15 * make_channel(beta=0.0).tau(3.0)


@pytest.mark.parametrize("kick", [0.04, -0.04])
def test_transfer_gate_kick_while_tx_is_open(kick):
    """A dark row: the column follows FD lifted by the kick (and the follower's coupling) while TX is
    open, and comes back to the dark level once it falls."""
    ch = dataclasses.replace(make_channel(sink=flat_sink(boost_end=-0.5e-9)), tx_kick=kick, t_tx=300e-9)
    s0 = ch.source_level(ch.fd_reset, ch.column_level(ch.fd_reset))
    k = ch.coupling

    def lifted(fd):
        return fd - (ch.fd_reset + kick + k * (ch.source_level(fd, ch.column_level(fd)) - s0))
    fd_on = brentq(lifted, ch.fd_reset - 1.0, ch.fd_reset + 1.0)
    t, col, _ = ch.sample(0.0)
    v0 = ch.column_level(ch.fd_reset)
    assert np.interp(290e-9, t, col) == pytest.approx(ch.column_level(fd_on), abs=5e-4)
    assert (np.interp(290e-9, t, col) - v0) * np.sign(kick) > 0.5 * abs(kick) * ch.sf_gain(ch.fd_reset)
    assert col[-1] == pytest.approx(v0, abs=5e-5)


def test_step_sign_and_final_level():
    ch = make_channel()
    t, _, hs = ch.sample(0.3)
    assert hs[-1] < hs[0] - 0.2
    assert hs[-1] == pytest.approx(ch.column_level(ch.fd_reset - 0.3), abs=2e-5)


def test_follower_gain_below_one_and_sign():
    ch = make_channel()
    gain = ch.sf_gain(2.7)
    assert 0.6 < gain < 0.95


def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 1e-6, 20001)
    v = 1.0 + 0.1 * np.exp(-t / 20e-9)
    assert channel.settle_time(t, v) == pytest.approx(20e-9 * math.log(100), rel=1e-3)
    assert channel.settle_time(t, 2.0 - v) == pytest.approx(20e-9 * math.log(100), rel=1e-3)


def test_endpoint_inl_of_a_parabola():
    x = np.linspace(0, 1, 101)
    assert channel.endpoint_inl(x, x + 0.04 * x * (1 - x)) == pytest.approx(1.0, rel=1e-3)


def test_column_noise_of_white_noise():
    # white S through the CDS difference: 2 S B for a band B much wider than 1/dt
    f = np.linspace(1.0, 1e9, 2001)
    psd = np.full(f.size, 1e-16)
    y = np.ones(f.size)
    assert predict.column_noise(f, psd, y, y) == pytest.approx(2e-16 * 1e9, rel=0.01)
    assert predict.column_noise(f, psd, 2 * y, y) == pytest.approx(8e-16 * 1e9, rel=0.01)


def test_pelgrom_and_column_fpn():
    assert predict.pelgrom(12e-3, 144.0) == pytest.approx(1e-3)
    assert predict.column_fpn(12e-3, 144.0, 144.0, 0.5) == pytest.approx(math.sqrt(2 * 1.25) * 1e-3)
    with pytest.raises(channel.ModelError):
        predict.pelgrom(12e-3, 0.0)


def good_parameters():
    return dict(i_spec=3e-6, vt0=1.2, gamma=0.8, temp_c=27, c_col=3e-12, c_hold=1e-12, r_switch=2e3,
                beta=0.4, fd_reset=3.0, t_transfer=1e-9, t_window=1.06e-6, tx_kick=0.03, t_tx=6e-8,
                sel_v=[0, 3.5],
                sel_r=[1e3, 1e3], sink_v=[0, 3.5], sink_i_nom=[8e-6, 8e-6],
                sink_i_boosted=[4e-5, 4e-5], boost_t=[0, 6e-8], boost_b=[1, 0])


def write(tmp_path, data, text=None):
    path = tmp_path / "model_parameters.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_parameters_load(tmp_path):
    ch = channel.channel_from(*channel.load_parameters(write(tmp_path, good_parameters())))
    assert ch.coupling == pytest.approx(0.4 / 1.4)


@pytest.mark.parametrize("change", [
    {"beta": None}, {"tx_kick": None}, {"t_tx": 0}, {"c_col": "three"}, {"c_col": -1e-12}, {"sel_r": [1e3]}, {"sink_i_nom": [1.0, "x"]},
    {"boost_b": []},
])
def test_garbled_parameters_fail(tmp_path, change):
    data = good_parameters()
    for key, value in change.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    with pytest.raises(channel.ModelError):
        channel.load_parameters(write(tmp_path, data))


def test_missing_or_broken_parameter_file_fails(tmp_path):
    with pytest.raises(channel.ModelError):
        channel.load_parameters(tmp_path / "none.json")
    with pytest.raises(channel.ModelError):
        channel.load_parameters(write(tmp_path, None, text="{ i_spec: 3e-6"))
    with pytest.raises(channel.ModelError):
        channel.load_parameters(write(tmp_path, None, text='{"i_spec": NaN}'))


def test_admittance_fit_recovers_a_known_column(tmp_path):
    f = np.logspace(5, 10, 51)
    w = 2 * math.pi * f
    y = 1e-7 + 1j * w * 2.5e-12 + 1j * w * 1.5e-12 / (1 + 1j * w * 2e3 * 1.5e-12)
    np.savetxt(tmp_path / "admittance.txt", np.column_stack([f, -y.real, -y.imag]), header="f re im",
               comments="")
    c_col, c_hold, r, worst = bench.admittance_fit(str(tmp_path))
    assert (c_col, c_hold, r) == pytest.approx((2.5e-12, 1.5e-12, 2e3), rel=1e-3)
    assert worst < 1e-3


def test_printed_values_missing_or_garbled(tmp_path):
    path = tmp_path / "couple.txt"
    path.write_text("fd_reset = 2.9\nfd_a = 2.89\n")
    assert bench.read_printed(path, ("fd_reset",)) == {"fd_reset": 2.9}
    with pytest.raises(bench.ModelBenchError):
        bench.read_printed(path, ("fd_reset", "sfs_a"))
    path.write_text("fd_reset = two\n")
    with pytest.raises(bench.ModelBenchError):
        bench.read_printed(path, ("fd_reset",))


def test_select_resistance_of_a_known_line():
    col = np.linspace(0.6, 1.6, 40).reshape(4, 10)
    current = np.full(col.shape, 8e-6)
    sfs = col + current * (500 + 1000 * col)
    v, r, spread = bench.select_resistance(col, sfs, current)
    assert np.interp(1.0, v, r) == pytest.approx(1500, rel=0.02)
    assert spread < 0.02
    with pytest.raises(bench.ModelBenchError):
        bench.select_resistance(col, col - 0.01, current)
