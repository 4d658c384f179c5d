"""Waveform measurement tests."""

import random

import numpy as np
import pytest

from make_cases import NS, differential, phase, sample_times, startup, t90_of
from meas.waveform import (MeasureError, envelope, final_amplitude, fine_step,
                           fine_step_updown, frequency, period_mean, t90, window_mean, worst)

F0 = 2.437e9


def steady(f=F0, amp=0.6, t_stop=260 * NS, seed=5):
    t = sample_times(t_stop, seed=seed)
    return (t, *differential(amp + 0 * t, phase(t, f)))


def test_frequency_irregular_sine():
    t, vp, vn = steady()
    f = frequency(t, vp, vn, 200 * NS, 250 * NS, seed=1e-3)
    assert abs(f / F0 - 1) < 1e-5


def test_frequency_startup_record():
    t = sample_times(260 * NS, seed=7)
    vp, vn = differential(startup(t, 0.8), phase(t, F0))
    assert abs(frequency(t, vp, vn, 200 * NS, 250 * NS, t_en=2 * NS) / F0 - 1) < 1e-5


def test_frequency_swapped_phases():
    t, vp, vn = steady()
    f = frequency(t, vp, vn, 200 * NS, 250 * NS, seed=1e-3)
    g = frequency(t, vn, vp, 200 * NS, 250 * NS, seed=1e-3)
    assert abs(g / F0 - 1) < 1e-5 and abs(g / f - 1) < 1e-6


def test_frequency_hysteresis_ignores_noise():
    t, vp, vn = steady()
    vp = vp + np.random.default_rng(2).normal(0, 0.01, t.size)
    f = frequency(t, vp, vn, 200 * NS, 250 * NS, seed=1e-3)
    assert abs(f / F0 - 1) < 1e-3


def test_frequency_fails_truncated():
    t, vp, vn = steady(t_stop=240 * NS)
    with pytest.raises(MeasureError, match="truncated"):
        frequency(t, vp, vn, 200 * NS, 250 * NS, seed=1e-3)


def test_frequency_fails_decaying_seed():
    t = sample_times(260 * NS)
    vp, vn = differential(1e-3 * np.exp(-t / (20 * NS)), phase(t, F0))
    with pytest.raises(MeasureError):
        frequency(t, vp, vn, 200 * NS, 250 * NS, t_en=2 * NS)


def test_frequency_fails_small_sine():
    t, vp, vn = steady(amp=0.02)
    with pytest.raises(MeasureError, match="dead"):
        frequency(t, vp, vn, 200 * NS, 250 * NS, seed=1e-3)


def test_frequency_fails_without_growth():
    t, vp, vn = steady()
    with pytest.raises(MeasureError, match="growth"):
        frequency(t, vp, vn, 200 * NS, 250 * NS, t_en=2 * NS)


def test_envelope_peak():
    t, vp, vn = steady(t_stop=20 * NS)
    tp, pk = envelope(t, vp - vn)
    assert np.all(np.abs(pk - 0.6) < 2e-4)
    assert abs(np.median(np.diff(tp)) * F0 - 1) < 1e-3


def test_t90_and_final_on_startup():
    t = sample_times(260 * NS, seed=4)
    vp, vn = differential(startup(t, 0.8, tau=8 * NS), phase(t, F0))
    final, drift = final_amplitude(t, vp - vn, 250 * NS)
    assert abs(final - 0.8) < 1e-3 and abs(drift) < 1e-3
    assert abs(t90(t, vp - vn, 2 * NS, 250 * NS) - t90_of(0.8)) < 0.2


def test_unsettled_record_fails():
    t = sample_times(260 * NS, seed=4)
    vp, vn = differential(startup(t, 0.8, tau=25 * NS), phase(t, F0))
    with pytest.raises(MeasureError, match="unsettled"):
        final_amplitude(t, vp - vn, 250 * NS)
    with pytest.raises(MeasureError, match="unsettled"):
        t90(t, vp - vn, 2 * NS, 250 * NS)


def test_t90_fails_dead_and_truncated():
    t = sample_times(260 * NS, seed=4)
    vp, vn = differential(startup(t, 0.2), phase(t, F0))
    with pytest.raises(MeasureError, match="dead"):
        t90(t, vp - vn, 2 * NS, 250 * NS)
    with pytest.raises(MeasureError, match="truncated"):
        t90(t, vp - vn, 2 * NS, 300 * NS)


def test_fine_step_khz():
    assert fine_step(2.44e9, 2.441e9) == pytest.approx(62.5)
    assert fine_step(2.441e9, 2.44e9, codes=8) == pytest.approx(125.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_fine_step_updown_cancels_linear_drift(sign):
    # 60 kHz a code over 16 codes, 2 MHz per 100 ns of drift, windows 50 ns apart
    drift = 2e6 / 100e-9

    def f(t, stepped=False):
        return 2.3e9 + drift * t + (sign * 16 * 60e3 if stepped else 0.0)
    b, m, a = 327.5e-9, 377.5e-9, 427.5e-9
    step, slope = fine_step_updown((f(b), b), (f(m, True), m), (f(a), a))
    assert step == pytest.approx(60.0) and slope == pytest.approx(drift)
    # off-centre windows: interpolated at the middle window's time, not averaged
    m2 = 370e-9
    step, _ = fine_step_updown((f(b), b), (f(m2, True), m2), (f(a), a))
    assert step == pytest.approx(60.0)
    with pytest.raises(MeasureError):
        fine_step_updown((f(b), b), (f(a), a), (f(m, True), m))


def test_frequency_center_of_counted_cycles():
    t, vp, vn = steady()
    f, tm = frequency(t, vp, vn, 200 * NS, 250 * NS, seed=1e-3, center=True)
    assert abs(f / F0 - 1) < 1e-5 and abs(tm - 225 * NS) < 0.5 / F0


def test_period_mean_takes_out_the_ripple():
    t = sample_times(100 * NS, seed=9)
    y = 0.9 - 0.1 * np.exp(-t / (20 * NS)) + 0.03 * np.cos(2 * 2 * np.pi * F0 * t)
    tm, m = period_mean(t, y, 1 / F0, 10 * NS, 90 * NS)
    assert np.all(np.abs(m - (0.9 - 0.1 * np.exp(-tm / (20 * NS)))) < 2e-4)
    assert window_mean(t, y, 80 * NS, 90 * NS) == pytest.approx(0.9 - 0.1 * np.exp(-4.25),
                                                                abs=1e-3)
    with pytest.raises(MeasureError, match="truncated"):
        period_mean(t, y, 1 / F0, 10 * NS, 120 * NS)


@pytest.mark.parametrize("kw,expect", [
    (dict(upper=150), ("c", 160.0)),
    (dict(lower=20), ("a", 18.0)),
    (dict(lower=20, upper=150), ("b", 148.0)),
])
def test_worst_any_order(kw, expect):
    figs = {"a": 18.0, "b": 148.0, "c": 160.0, "d": 60.0}
    if "upper" in kw and "lower" in kw:
        figs["a"], figs["c"] = 24.0, 100.0
    names = list(figs)
    for n in range(6):
        random.Random(n).shuffle(names)
        assert worst({k: figs[k] for k in names}, **kw) == expect
        assert worst([figs[k] for k in names], **kw)[1] == expect[1]


def test_worst_band_margin_normalised():
    # 21 is 5 % inside 20; 145 is 3.3 % inside 150
    assert worst({"lo": 21.0, "hi": 145.0}, 20, 150) == ("hi", 145.0)
    assert worst({"hi": 145.0, "lo": 21.0}, 20, 150) == ("hi", 145.0)
    assert worst([30.0, 10.0], 20, 150) == (1, 10.0)


def test_worst_fails_empty_or_nan():
    with pytest.raises(MeasureError):
        worst({}, upper=1)
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], upper=1)
    with pytest.raises(MeasureError):
        worst([1.0, 2.0])
