"""Noise estimate tests"""

import math

import numpy as np
import pytest

from recolboost import noise
from recolboost.noisebench import BenchError, psd_without, rst_line_for
from recolboost.wave import WaveError, read_raw_ascii

F = np.logspace(0, 10, 201)      # 1 Hz to 10 GHz, 20 points a decade, as the bench


def lorentz(s0, fc):
    return s0 / (1 + (F / fc) ** 2)


def test_integral_of_a_single_pole():
    """A white noise through one pole: S0 fc pi/2 (the grid ends far above fc)."""
    s0, fc = 1e-15, 1e6
    assert noise.integrate_psd(F, lorentz(s0, fc)) == pytest.approx(s0 * fc * math.pi / 2, rel=0.01)


@pytest.mark.parametrize("fc,dt", [(1e4, 1.1e-6), (1e6, 1.1e-6), (3e7, 0.5e-6)])
def test_cds_integral_of_a_single_pole(fc, dt):
    """Two samples dt apart: S0 fc pi (1 - exp(-2 pi fc dt))."""
    s0 = 1e-15
    exact = s0 * fc * math.pi * (1 - math.exp(-2 * math.pi * fc * dt))
    assert noise.cds_integral(F, lorentz(s0, fc), dt) == pytest.approx(exact, rel=0.02)


def test_cds_integral_of_flicker_grows_with_the_gap():
    """1/f noise: the CDS difference keeps more of it the farther apart the samples are."""
    psd = 1e-10 / F * (1 / (1 + (F / 1e8) ** 2))
    short, long = noise.cds_integral(F, psd, 0.1e-6), noise.cds_integral(F, psd, 10e-6)
    assert long > short > 0


def test_ktc_and_sum():
    assert math.sqrt(noise.ktc(1e-12, 27.0)) == pytest.approx(64.37e-6, rel=1e-3)
    assert noise.cds_noise({"a": 9e-10, "b": 16e-10}) == pytest.approx(5e-5)
    with pytest.raises(noise.NoiseError):
        noise.cds_noise({"a": -1.0})
    with pytest.raises(noise.NoiseError):
        noise.integrate_psd(F[:5], F[:5])


def raw_text(names, rows):
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    body = ["Values:"]
    for i, row in enumerate(rows):
        body.append(f" {i}\t{row[0]:.15e}")
        body += [f"\t{v:.15e}" if np.isfinite(v) else "\t-nan" for v in row[1:]]
    return "\n".join(head + body) + "\n"


def test_raw_reader(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum", "onoise_r1"],
                             [(1.0, 2e-8, np.nan), (10.0, 1e-8, 3e-9)]))
    w = read_raw_ascii(path)
    assert list(w) == ["frequency", "onoise_spectrum", "onoise_r1"]
    assert w["onoise_spectrum"][1] == pytest.approx(1e-8)
    assert np.isnan(w["onoise_r1"][0])
    text = path.read_text()
    path.write_text(text.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(WaveError, match="numbers"):
        read_raw_ascii(path)
    path.write_text(text.replace("1.000000000000000e-08", "1.0q-08"))
    with pytest.raises(WaveError, match="not a number"):
        read_raw_ascii(path)
    with pytest.raises(WaveError, match="no such file"):
        read_raw_ascii(tmp_path / "none.raw")


SW = "onoise.m.xcol.xsh.xns.msky130_fd_pr__nfet_g5v0d10v5"
SF = "onoise.m.xcol.xpix.xsf1.msky130_fd_pr__nfet_g5v0d10v5"
LOGIC = "onoise.m.xcol.xlbst.xmo1n.msky130_fd_pr__nfet_g5v0d10v5"


def table(logic_id=None, sf_1overf=2e-8):
    n = 4
    one = np.ones(n)
    sf_id, sf_f = 1e-8 * one, sf_1overf * one
    lg_f = 3e-9 * one
    lg_id = np.full(n, np.nan) if logic_id is None else logic_id * one
    t = {
        "frequency": np.array([1.0, 10.0, 100.0, 1000.0]),
        SW: np.full(n, np.nan), SW + ".id": np.full(n, np.nan), SW + ".1overf": 1e-9 * one,
        SF: np.sqrt(sf_id ** 2 + sf_f ** 2), SF + ".id": sf_id, SF + ".1overf": sf_f,
        LOGIC: np.sqrt(lg_id ** 2 + lg_f ** 2), LOGIC + ".id": lg_id, LOGIC + ".1overf": lg_f,
        "onoise_r.xcol.xbias.rwir": 4e-9 * one, "onoise_r.xcol.xbias.rwir_thermal": 4e-9 * one,
        "onoise_r.xcol.xbias.rwir_1overf": 0 * one,
        "onoise_spectrum": 1e-7 * one,
    }
    return t


def test_psd_without_switches_and_broken_parts():
    psd, dropped = psd_without(table(), {SW}, "t")
    # the follower whole, the resistor, and the logic device without its NaN thermal part
    assert psd == pytest.approx(np.full(4, 1e-16 + 4e-16 + 9e-18 + 16e-18))
    assert dropped == 1
    psd2, dropped2 = psd_without(table(logic_id=5e-9), {SW}, "t")
    assert dropped2 == 0 and psd2[0] == pytest.approx(psd[0] + 25e-18)


def test_psd_without_finite_total_over_a_nan_part():
    # ngspice may give a fully-on switch a finite total that leaves out its NaN thermal part: the
    # parts are read, the NaN one dropped and counted, as for a NaN total
    t = table()
    t[LOGIC] = np.sqrt(3e-9 ** 2) * np.ones(4)
    psd, dropped = psd_without(t, {SW}, "t")
    assert psd == pytest.approx(np.full(4, 1e-16 + 4e-16 + 9e-18 + 16e-18))
    assert dropped == 1


def test_psd_without_errors():
    t = table()
    with pytest.raises(BenchError, match="no noise line"):
        psd_without(t, {"onoise.m.none.msky130"}, "t")
    t[SF] = t[SF] * 2
    with pytest.raises(BenchError, match="do not add up"):
        psd_without(t, {SW}, "t")
    t = table()
    t[SF + ".1overf"] = np.full(4, np.nan)
    t[SF] = np.full(4, np.nan)
    with pytest.raises(BenchError, match="non-finite"):
        psd_without(t, {SW}, "t")
    t = table()
    t["onoise.m.orphan.part.1overf"] = np.ones(4)
    with pytest.raises(BenchError, match="no total line"):
        psd_without(t, {SW}, "t")


def test_rst_line_found_where_fd_follows_it_weakly():
    """FD near VDDA follows the line with a slope of ~0.15: the secant steps get within 1 mV."""
    calls = []

    def fd_at(v):
        calls.append(v)
        return 3.3 - 0.6 * math.exp(-(v - 3.5) / 0.6)
    vrh = rst_line_for(fd_at, 3.05, 4.25)
    assert abs(fd_at(vrh) - 3.05) < 1e-3
    assert vrh == pytest.approx(3.5 + 0.6 * math.log(0.6 / 0.25), abs=0.01)
    assert len(calls) <= 9


def test_rst_line_one_to_one_takes_two_points():
    calls = []

    def fd_at(v):
        calls.append(v)
        return v - 1.3
    assert rst_line_for(fd_at, 2.9, 4.0) == pytest.approx(4.2, abs=1e-9)
    assert len(calls) == 2


def test_rst_line_out_of_reach_fails():
    with pytest.raises(BenchError, match="not 3.4"):
        rst_line_for(lambda v: 3.3 - 0.6 * math.exp(-(v - 3.5) / 0.6), 3.4, 4.25)
