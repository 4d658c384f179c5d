"""Phase-noise estimate tests."""

import pytest

import numpy as np

from meas.noise import (device_noise, phase_noise_estimate, pushing_fit, rp_from_noise,
                        tank_from_ac)
from meas.waveform import MeasureError

# Hand check: Q = 2 pi 2.44e9 1.6e-12 400 = 9.8118, P = 0.8^2 / 800 = 8e-4 W,
# 2 k T F / P = 2 1.380649e-23 300 (5/3) / 8e-4 = 1.72581e-17,
# (f0 / (2 Q 1e6))^2 = 124.34^2 = 15460, product 2.668e-13 -> -125.738.
TANK = dict(rp=400.0, c=1.6e-12, amp=0.8, f0=2.44e9, temp=300.0)


def test_tank_hand_value():
    total, parts = phase_noise_estimate(**TANK)
    assert total == pytest.approx(-125.738, abs=0.01)
    assert parts == {"tank": pytest.approx(-125.738, abs=0.01)}


def test_pushing_and_sum():
    # 10 nV/rtHz at 100 MHz/V: 1 Hz/rtHz, 1 / (2 1e12) -> -123.010
    total, parts = phase_noise_estimate(**TANK, pushing={"tail": (10e-9, 100e6)})
    assert parts["tail"] == pytest.approx(-123.010, abs=0.01)
    assert total == pytest.approx(-121.153, abs=0.01)


def test_scaling():
    base, _ = phase_noise_estimate(**TANK)
    assert phase_noise_estimate(**{**TANK, "amp": 1.6})[0] == pytest.approx(base - 6.021, abs=1e-3)
    assert phase_noise_estimate(**TANK, offset=2e6)[0] == pytest.approx(base - 6.021, abs=1e-3)
    assert phase_noise_estimate(**{**TANK, "rp": 800.0})[0] == pytest.approx(base - 3.010, abs=1e-3)


def test_bad_input():
    with pytest.raises(MeasureError):
        phase_noise_estimate(**{**TANK, "amp": 0.0})


def rlc(rp=300.0, c=2.1e-12, f_r=2.45e9, n=241):
    f = np.linspace(1.6e9, 4.0e9, n)
    w = 2 * np.pi * f
    ell = 1 / ((2 * np.pi * f_r) ** 2 * c)
    return f, 1 / (1 / rp + 1j * w * c + 1 / (1j * w * ell))


def test_tank_known_answer():
    f, z = rlc()
    rp, c, f_r = tank_from_ac(f, z)
    assert rp == pytest.approx(300, rel=1e-3)
    assert c == pytest.approx(2.1e-12, rel=2e-3)
    assert f_r == pytest.approx(2.45e9, rel=1e-4)


def test_tank_refuses_bad_sweeps():
    f, z = rlc()
    with pytest.raises(MeasureError, match="resonances"):
        tank_from_ac(f, -z)
    with pytest.raises(MeasureError, match="resonances"):
        tank_from_ac(*rlc(f_r=5e9))
    with pytest.raises(MeasureError, match="ascending"):
        tank_from_ac(f[::-1], z[::-1])


def test_rp_from_noise():
    f, z = rlc()
    vn = np.sqrt(4 * 1.380649e-23 * 300.0 * z.real)
    assert rp_from_noise(f, vn, 2.45e9, temp=300.0) == pytest.approx(300, rel=1e-3)
    assert rp_from_noise(f, vn / 2, 2.45e9, temp=300.0) == pytest.approx(75, rel=1e-3)
    with pytest.raises(MeasureError):
        rp_from_noise(f, vn, 5e9, temp=300.0)


def push_record(k=(-50e6, 80e6, -200e6), cross=0.5, scatter=0.0, seed=1):
    """Samples of three nodes driven in Walsh patterns (VBN also follows VBP's
    drive) and a frequency of known pushing on a curved drift."""
    t = np.arange(64) * 3.125e-9
    seg = np.minimum((t / 25e-9).astype(int), 7)
    pats = {"vbn": [1, 1, -1, -1, -1, -1, 1, 1], "vbp": [1, -1, 1, -1, -1, 1, -1, 1],
            "tg": [1, -1, -1, 1, 1, -1, -1, 1]}
    v = {n: 1e-3 * np.array(p, dtype=float)[seg] * a
         for (n, p), a in zip(pats.items(), (10, 5, 3))}
    # TG integrates its drive: a triangle
    v["tg"] = np.cumsum(v["tg"]) / 8
    v["vbn"] = v["vbn"] + cross * v["vbp"] + 1e-4 * t / t[-1]
    f = 2.44e9 + 2e13 * t - 4e19 * t ** 2 + sum(kk * v[n] for kk, n in zip(k, v))
    f = f + np.random.default_rng(seed).normal(0, scatter, t.size)
    return t, f, v


def test_pushing_fit_known_answer():
    t, f, v = push_record()
    k, err, rms, swing = pushing_fit(t, f, v, order=2)
    assert k["vbn"] == pytest.approx(-50e6, rel=1e-6)
    assert k["vbp"] == pytest.approx(80e6, rel=1e-6)
    assert k["tg"] == pytest.approx(-200e6, rel=1e-6)
    assert rms < 1.0 and 3e-3 < swing["vbp"] < 8e-3
    # A known scatter: the errors follow it and the answer stays within them
    k, err, rms, swing = pushing_fit(*push_record(scatter=20e3), order=2)
    assert 10e3 < rms < 40e3
    for n, want in zip(v, (-50e6, 80e6, -200e6)):
        assert abs(k[n] - want) < 4 * err[n] and err[n] < abs(want) / 4
    # The sign of each pushing is kept
    k, *_ = pushing_fit(*push_record(k=(50e6, -80e6, 200e6)), order=2)
    assert k["vbn"] > 0 and k["vbp"] < 0 and k["tg"] > 0


def test_pushing_fit_wandering_residual_widens_errors():
    t, f, v = push_record(scatter=1e3)
    _, e_white, *_ = pushing_fit(t, f, v, order=2)
    # a slow wobble no drift term follows: neighbouring residuals alike
    _, e_slow, *_ = pushing_fit(t, f + 20e3 * np.sin(2 * np.pi * t / 60e-9), v, order=2)
    assert e_slow["vbp"] > 5 * e_white["vbp"]


def test_pushing_fit_refuses_what_it_cannot_separate():
    t, f, v = push_record()
    with pytest.raises(MeasureError, match="singular"):
        pushing_fit(t, f, {"vbn": v["vbn"], "twin": 2 * v["vbn"]}, order=2)
    with pytest.raises(MeasureError, match="singular"):
        pushing_fit(t, f, {"ramp": 1e-3 * t / t[-1]}, order=2)
    with pytest.raises(MeasureError, match="samples cannot fit"):
        pushing_fit(t[:6], f[:6], {n: x[:6] for n, x in v.items()}, order=2)
    with pytest.raises(MeasureError, match="not finite"):
        pushing_fit(t, np.r_[f[:-1], np.nan], v, order=2)


def test_device_noise_groups_and_sums():
    mos = "msky130_fd_pr__nfet_01v8"
    names = ["frequency", "onoise.m.xdut.xbias.xma." + mos, "onoise.m.xdut.xbias.xma." + mos + ".id",
             "onoise_r.xdut.xbias.xrf.rbody", "onoise_r.xdut.xbias.xrf.rbody_thermal",
             "onoise_r.xdut.xbias.xrf.rhead", "onoise_r.xdut.xbias.xrf.rhead_thermal",
             "onoise_rbias", "onoise_rbias_thermal", "onoise_spectrum"]
    vals = [1e6, 3e-9, 3e-9, 3e-9, 3e-9, 4e-9, 4e-9, 1e-9, 1e-9, 6e-9]
    parts = device_noise(names, vals)
    assert list(parts) == ["xdut.xbias.xrf", "xdut.xbias.xma", "rbias"]
    assert parts["xdut.xbias.xrf"] == pytest.approx(5e-9)
    assert parts["xdut.xbias.xma"] == pytest.approx(3e-9)
    with pytest.raises(MeasureError, match="no per-device"):
        device_noise(["frequency", "onoise_spectrum"], [1e6, 1e-9])
