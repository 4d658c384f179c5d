"""Loop stability tests."""

import math

import numpy as np
import pytest

from meas.loops import phase_margin, pm_from_step, pm_from_zeta, tian_loop_gain
from meas.waveform import MeasureError

T0, P1, P2 = 1000.0, 1e3, 1e6
F = np.logspace(1, 9, 801)


def two_pole(f):
    return T0 / ((1 + 1j * f / P1) * (1 + 1j * f / P2))


def analytic_pm():
    # Solve |T| = 1 for y = f^2
    a, b, c = 1 / (P1 * P2) ** 2, 1 / P1 ** 2 + 1 / P2 ** 2, 1 - T0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / P1) + math.atan(fc / P2)), fc


def test_pm_two_pole():
    pm, fc = phase_margin(F, two_pole(F))
    pm0, fc0 = analytic_pm()
    assert abs(pm - pm0) < 0.1 and abs(fc / fc0 - 1) < 1e-3
    assert 45 < pm0 < 60


def test_pm_sign_convention():
    assert phase_margin(F, -two_pole(F), return_ratio=False)[0] == pytest.approx(
        phase_margin(F, two_pole(F))[0])


def test_pm_errors():
    with pytest.raises(MeasureError, match="never"):
        phase_margin(F, 0.5 * np.ones(F.size))
    bad = two_pole(F)
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(F, bad)
    with pytest.raises(MeasureError):
        phase_margin(F[::-1], two_pole(F))


def test_tian_bilateral():
    # Loop: x -> -G -> Rout -> o (C2 to ground) -> probe -> x (Rin to ground)
    rin, rout, c2 = 10e3, 1e3, 1.59e-12
    s = 2j * np.pi * F
    g = 100.0 / (1 + s * 100e3 * 1.59e-9)
    y = (g + 1) / rout + s * c2 + 1 / rin
    v_x = -(1 / rout + s * c2) / y
    i_probe = (1 / y) / rin - 1
    zp = 1 / (1 / rin + s * c2)
    assert np.allclose(tian_loop_gain(v_x, i_probe), g * zp / (rout + zp), rtol=1e-9)


def step(zeta, t_stop=3e-6, wn=2 * math.pi * 10e6):
    t = np.linspace(0, t_stop, 3000)
    wd = wn * math.sqrt(1 - zeta ** 2) if zeta < 1 else 0
    if zeta < 1:
        y = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    else:
        r1, r2 = -wn * (zeta - math.sqrt(zeta ** 2 - 1)), -wn * (zeta + math.sqrt(zeta ** 2 - 1))
        y = 1 + (r2 * np.exp(r1 * t) - r1 * np.exp(r2 * t)) / (r1 - r2)
    return t, 0.2 + 0.5 * y


@pytest.mark.parametrize("zeta,pm", [(0.3, 33.272), (0.5, 51.827)])
def test_pm_from_step(zeta, pm):
    got, z = pm_from_step(*step(zeta))
    assert abs(z - zeta) < 0.005 and abs(got - pm) < 0.3
    assert pm_from_zeta(zeta) == pytest.approx(pm, abs=1e-3)


def test_step_overdamped_bound():
    pm, z = pm_from_step(*step(1.5))
    assert pm == pytest.approx(73.27, abs=0.05) and z == pytest.approx(0.893, abs=1e-3)


def test_step_unsettled_or_short():
    t, y = step(0.1, t_stop=0.3e-6)
    with pytest.raises(MeasureError, match="settled"):
        pm_from_step(t, y)
    with pytest.raises(MeasureError, match="short"):
        pm_from_step(t[:10], y[:10])


def test_step_overshoot_beyond_full_step_fails():
    # Jump from 0 to a peak 2.05 times the step, then settle at 1
    t = np.linspace(0, 2e-6, 4001)
    y = 1 + 1.5 * np.exp(-t / 0.1e-6) * np.sin(2 * math.pi * 5e6 * t + 0.3)
    y[0] = 0.0
    with pytest.raises(MeasureError, match="overshoot"):
        pm_from_step(t, y)
