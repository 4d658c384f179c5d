"""Phase-noise estimate tests."""

import pytest

import numpy as np

from meas.noise import phase_noise_estimate, rp_from_noise, step_fit, tank_from_ac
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


def test_step_fit_known_answer():
    t = np.arange(12) * 31.25e-9
    code = np.array([31, 33, 30, 32] * 3, dtype=float)
    pulses = [(t[4], t[8]), (t[8], np.inf)]
    y = (2.44e9 + 60e3 * (code - 31.5) + 1e13 * t + 3e19 * t ** 2
         + 5e5 * ((t >= t[4]) & (t < t[8])) - 3e5 * (t >= t[8]))
    heights, errors, resid = step_fit(t, y, code, pulses, order=2)
    assert heights == pytest.approx([5e5, -3e5], abs=1.0)
    assert resid < 1.0 and np.all(errors < 1.0)
    # Add a known scatter: the standard errors follow it
    scatter = np.random.default_rng(1).normal(0, 1e4, t.size)
    heights, errors, resid = step_fit(t, y + scatter, code, pulses, order=2)
    assert resid > 5e3 and np.all(errors > 2e3)
    with pytest.raises(MeasureError, match="one side"):
        step_fit(t, y, code, [(t[-1] + 1e-9, np.inf)])
