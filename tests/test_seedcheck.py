"""Seed check measurement tests."""

import numpy as np
import pytest

from make_cases import NS, differential, phase, sample_times, startup
from meas.seedcheck import env_min, growth_tau
from meas.waveform import MeasureError, envelope

F0 = 2.2e9


def record(tau, seed=1e-3, dip=None, t_stop=200 * NS):
    # Build a logistic start, optionally dipping before it grows
    t = sample_times(t_stop, seed=11)
    amp = startup(t, 0.8, seed=seed, tau=tau)
    if dip is not None:
        # Decay for 18 ns, then grow from what is left
        left = seed * np.exp(-18 * NS / dip)
        amp = np.where(t < 20 * NS, seed * np.exp(-np.clip(t - 2 * NS, 0, None) / dip),
                       startup(t - 18 * NS, 0.8, seed=left, tau=tau))
    vp, vn = differential(amp, phase(t, F0))
    return t, vp - vn


@pytest.mark.parametrize("tau", [3 * NS, 6 * NS])
def test_growth_tau_known(tau):
    print(f"growth tau {tau / NS:g} ns")
    t, v = record(tau)
    assert growth_tau(*envelope(t, v), 2 * NS, 0.8) == pytest.approx(tau, rel=0.1)


def test_env_min_sees_the_dip():
    t, v = record(4 * NS, dip=2 * NS)
    low = env_min(*envelope(t, v), 2 * NS, 0.8)
    print(f"envelope minimum {low * 1e6:.3g} uV")
    assert low < 1e-5
    t, v = record(4 * NS)
    assert env_min(*envelope(t, v), 2 * NS, 0.8) == pytest.approx(1e-3, rel=0.2)


def test_dead_record_fails():
    t = sample_times(100 * NS, seed=3)
    vp, vn = differential(1e-3 * np.exp(-t / (2 * NS)), phase(t, F0))
    with pytest.raises(MeasureError):
        growth_tau(*envelope(t, vp - vn), 2 * NS, 0.8)
    with pytest.raises(MeasureError):
        env_min(*envelope(t, vp - vn), 2 * NS, 0.8)


def test_measure_counts_from_the_stated_seed(tmp_path):
    # the tune record with its seed at 14 ns: t90 from EN, growth and minimum after the seed
    from make_cases import t90_of, tune_record, write_tune
    from meas.seedcheck import measure
    write_tune(tmp_path, "lo", tune_record(2.3e9, 5e5, a_final=0.9, tau=6 * NS))
    rise, tau, low = measure(str(tmp_path / "tune_lo.dat"), 2 * NS, 350 * NS)
    assert rise == pytest.approx(12 + t90_of(0.9, tau=6 * NS), abs=0.3)
    assert tau == pytest.approx(6 * NS, rel=0.1)
    assert low == pytest.approx(1e-3, rel=0.1)
    (tmp_path / "tune_lo_op.dat").write_text("vdd_v = 1.8\n")
    with pytest.raises(MeasureError, match="t_seed_ns"):
        measure(str(tmp_path / "tune_lo.dat"), 2 * NS, 350 * NS)
