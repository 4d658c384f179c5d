"""Loops bench post-processor tests."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from loops_cases import (AC_CM, AC_CM_PRECN, AC_CM_REL, AC_TAIL, AC_TAIL_REL, analytic_pm, kick2,
                         make_loops, step2)
from meas.loops import cycle_mean, pm_from_extrema, pm_from_zeta
from meas.waveform import MeasureError

LINE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")
NS = 1e-9


def run(folder, *args):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    p = subprocess.run([sys.executable, "meas/loops_post.py", *args], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    lines = p.stdout.splitlines()
    assert all(LINE.match(ln) for ln in lines), p.stdout
    print(f"loops_post exit {p.returncode}: {p.stderr.strip().splitlines()[-1:]}")
    return p.returncode, dict((a, float(b)) for a, b in (ln.split(" = ") for ln in lines)), p.stderr


@pytest.fixture
def case(tmp_path):
    make_loops(str(tmp_path))
    return tmp_path


def test_figures(case):
    rc, fig, err = run(case)
    assert rc == 0, err
    pm_t = analytic_pm(*AC_TAIL)
    for code in ("lo", "hi"):
        # Loop T: the start state is the worse
        assert fig[f"pm_tail_start_{code}_deg"] == pytest.approx(pm_t, abs=0.2)
        assert fig[f"pm_tail_pre_{code}_deg"] == pytest.approx(pm_from_zeta(0.5), abs=1.0)
        assert fig[f"pm_cm_pre_{code}_deg"] == pytest.approx(pm_from_zeta(0.3), abs=1.0)
        assert fig[f"pm_cm_start_{code}_deg"] == pytest.approx(analytic_pm(*AC_CM), abs=0.2)
        assert fig[f"pm_cm_precn_{code}_deg"] == pytest.approx(analytic_pm(*AC_CM_PRECN), abs=0.2)
        assert fig[f"pm_tail_precn_{code}_deg"] == pytest.approx(pm_t, abs=0.2)
        assert fig[f"pm_tail_rel_{code}_deg"] == pytest.approx(analytic_pm(*AC_TAIL_REL), abs=0.2)
        assert fig[f"pm_cm_rel_{code}_deg"] == pytest.approx(analytic_pm(*AC_CM_REL), abs=0.2)
        assert fig[f"headroom_cm_pre_{code}_mv"] == pytest.approx(400, abs=15)
        assert fig[f"headroom_tail_start_{code}_mv"] == pytest.approx(310, abs=1)
        assert fig[f"headroom_tail_rel_{code}_mv"] == pytest.approx(310, abs=1)
        assert fig[f"headroom_cm_rel_{code}_mv"] == pytest.approx(400, abs=1)
    assert fig["pm_tail_deg"] == pytest.approx(pm_t, abs=0.2)
    assert fig["pm_cm_deg"] == pytest.approx(pm_from_zeta(0.3), abs=1.0)
    # Gain at 1 MHz of a two-pole loop: T0 over the first pole's magnitude
    g_rel = AC_TAIL_REL[0] / abs((1 + 1j * 1e6 / AC_TAIL_REL[1]) * (1 + 1j * 1e6 / AC_TAIL_REL[2]))
    assert fig["gain_tail_1mhz_rel"] == pytest.approx(g_rel, rel=0.01)
    assert fig["gain_tail_1mhz_start_lo"] == pytest.approx(10 * g_rel, rel=0.01)


def test_worst_state_and_code_wins(tmp_path):
    # A ringing loop CM before the release at one code end sets pm_cm
    make_loops(str(tmp_path), codes=("lo",), z_ct=0.3)
    make_loops(str(tmp_path), codes=("hi",), z_ct=0.22, f_ring=(60e6, 60e6, 100e6))
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["pm_cm_pre_hi_deg"] == pytest.approx(pm_from_zeta(0.22), abs=1.0)
    assert fig["pm_cm_deg"] == fig["pm_cm_pre_hi_deg"]
    assert fig["pm_cm_pre_lo_deg"] > fig["pm_cm_deg"] + 5


def test_state_before_cn_wins(tmp_path):
    # A loop CM with more gain before CN (no tracking load on VBPI) sets pm_cm
    fast = (3000.0, 1e4, 2e7)
    make_loops(str(tmp_path), ac={"cm_precn": fast}, z_ct=0.6)
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["pm_cm_precn_lo_deg"] == pytest.approx(analytic_pm(*fast), abs=0.2)
    assert fig["pm_cm_deg"] == pytest.approx(analytic_pm(*fast), abs=0.2)
    assert fig["pm_cm_deg"] < fig["pm_cm_start_lo_deg"] - 5


def test_cn_checks(tmp_path):
    # CN not held low before CN, or not high at the start state
    make_loops(str(tmp_path), op={"cn_pc": 1.8})
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "start state before CN (lo): CN is 1.800 V, not held low" in err and not fig
    make_loops(str(tmp_path), op={"cn_op": 0.0})
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "start state (lo): CN is 0.000 V, it does not rise" in err and not fig
    # out of saturation before CN only
    make_loops(str(tmp_path), op={"ocm_pc": 1.37})
    rc, fig, err = run(tmp_path)
    assert rc == 0 and "start state before CN (lo): amplifier headroom 30 mV" in err
    assert "pm_cm_deg" not in fig and "pm_cm_precn_lo_deg" not in fig and "pm_tail_deg" in fig


def test_released_state_wins(tmp_path):
    # A released loop T with its second pole near the crossover sets pm_tail
    slow = (100.0, 1e3, 3e4)
    make_loops(str(tmp_path), ac={"tail_rel": slow})
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["pm_tail_rel_lo_deg"] == pytest.approx(analytic_pm(*slow), abs=0.2)
    assert fig["pm_tail_deg"] == fig["pm_tail_rel_lo_deg"]
    assert fig["pm_tail_deg"] < analytic_pm(*AC_TAIL) - 5


@pytest.mark.parametrize("t_shift_ps", [0, 100, 200, 300])
def test_tail_window_ends_before_ct_step(tmp_path, t_shift_ps):
    # The CT step also moves TAIL at once; the cycle that runs over the CT step
    # is not part of loop T's response, wherever the carrier's cycles fall
    make_loops(str(tmp_path), ct_on_tail=1e-3, t_shift=t_shift_ps * 1e-12)
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["pm_tail_pre_lo_deg"] == pytest.approx(pm_from_zeta(0.5), abs=1.0)
    assert fig["pm_tail_pre_hi_deg"] == pytest.approx(pm_from_zeta(0.5), abs=1.0)


def test_out_of_saturation_refused(tmp_path):
    # OCM 50 mV under CTL in the oscillating records: loop CM has no margin there
    make_loops(str(tmp_path), ocm=1.35)
    rc, fig, err = run(tmp_path)
    assert rc == 0 and "refused" in err and "out of saturation" in err
    assert "pm_cm_deg" not in fig and "pm_cm_pre_lo_deg" not in fig
    assert fig["headroom_cm_pre_lo_mv"] == pytest.approx(50, abs=15)
    assert "pm_tail_deg" in fig
    # and at the start state's operating point
    make_loops(str(tmp_path), op={"ocm": 1.36})
    rc, fig, err = run(tmp_path)
    assert rc == 0 and "start state (lo): amplifier headroom 40 mV" in err
    assert "pm_cm_deg" not in fig
    # and at the released one
    make_loops(str(tmp_path), op={"ocm_rel": 0.05})
    rc, fig, err = run(tmp_path)
    assert rc == 0 and "released state (lo): amplifier headroom 50 mV" in err
    assert "pm_cm_deg" not in fig and "pm_tail_deg" in fig


def test_release_checks(tmp_path):
    # REL rising in a record that holds it low, once or for a while
    make_loops(str(tmp_path), t_rel=(80 * NS, 90 * NS))
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "while the bench held it low" in err and not fig
    make_loops(str(tmp_path), t_rel=200 * NS)
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "REL crossed at 200.0 ns" in err and not fig
    # REL not held at the start state, or not rising at the released one
    make_loops(str(tmp_path), op={"rel_op": 1.8})
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "not held low" in err and not fig
    make_loops(str(tmp_path), op={"rel_rel": 0.0})
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "does not rise" in err and not fig


def test_missing_and_garbled(case):
    rc, fig, err = run(None)
    assert rc != 0 and "SIGNOFF_DIR" in err and not fig
    os.remove(case / "steps_ref_hi.dat")
    rc, fig, err = run(case)
    assert rc != 0 and "missing" in err and not fig
    make_loops(str(case))
    with open(case / "loopt_i_start_lo.dat", "a") as fh:
        fh.write(" 1.0e10 garbage 0\n")
    rc, fig, err = run(case)
    assert rc != 0 and "non-numeric" in err and not fig
    make_loops(str(case))
    with open(case / "loops_op_hi.txt", "w") as fh:
        fh.write("op1.tail_op_v = 2.5e-01\n")
    rc, fig, err = run(case)
    assert rc != 0 and "missing" in err and not fig
    make_loops(str(case))
    os.remove(case / "loops_precn_lo.txt")
    rc, fig, err = run(case)
    assert rc != 0 and "loops_precn_lo.txt" in err and not fig
    make_loops(str(case))
    os.remove(case / "loopcm_i_precn_hi.dat")
    rc, fig, err = run(case)
    assert rc != 0 and "loopcm_i_precn_hi.dat" in err and not fig
    make_loops(str(case))
    os.remove(case / "loops_timing.txt")
    rc, fig, err = run(case)
    assert rc != 0 and "missing" in err and not fig


def test_truncated(case):
    path = case / "steps_lo.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    rc, fig, err = run(case)
    assert rc != 0 and "truncated" in err and not fig


def test_unsettled(tmp_path):
    make_loops(str(tmp_path), z_ct=0.02)
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "settled" in err and not fig


def test_no_unity_crossing(case):
    from loops_cases import FREQ, two_pole, write_tian
    write_tian(str(case), "loopcm_v_start_hi", "v(CTB)", "i(Vpc)", two_pole(FREQ, 0.5, 1e4, 1e7),
               prefix_i="loopcm_i_start_hi")
    rc, fig, err = run(case)
    assert rc != 0 and "never falls through 1" in err and not fig


def test_not_oscillating(tmp_path):
    make_loops(str(tmp_path), amp=0.1)
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "not oscillating" in err and not fig


def test_loop_out_of_range(tmp_path):
    make_loops(str(tmp_path), op={"d_tail": -0.05})
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "loop T out of range" in err and not fig


def test_cycle_mean_removes_carrier():
    t = np.linspace(0, 100 * NS, 200001)
    ph = 2 * np.pi * 2.3e9 * t
    y = 0.3 + 1e-3 * t / (100 * NS) + 0.05 * np.cos(2 * ph) + 0.02 * np.sin(ph)
    tm, ym = cycle_mean(t, np.sin(ph), y)
    assert np.allclose(ym, 0.3 + 1e-3 * tm / (100 * NS), atol=2e-6)


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.7])
def test_extrema_known_zeta(zeta):
    t = np.linspace(-5 * NS, 200 * NS, 4001)
    pm_s, z_s = pm_from_extrema(t, 1 + 0.5 * step2(t, zeta, 30e6), t_step=0.0)
    pm_d, z_d = pm_from_extrema(t, -2 + kick2(t, zeta, 30e6), t_step=0.0, kind="disturbance")
    assert z_s == pytest.approx(zeta, abs=0.005) and z_d == pytest.approx(zeta, abs=0.005)
    assert pm_s == pytest.approx(pm_from_zeta(zeta), abs=0.5)


def test_extrema_overdamped_and_errors():
    t = np.linspace(0, 200 * NS, 2001)
    pm, z = pm_from_extrema(t, 1 - np.exp(-t / (10 * NS)))
    assert pm == pytest.approx(73.27, abs=0.05)
    with pytest.raises(MeasureError, match="settled"):
        pm_from_extrema(t, kick2(t, 0.02, 20e6), kind="disturbance")
    with pytest.raises(MeasureError, match="no response"):
        pm_from_extrema(t, np.ones_like(t))
    # A lead zero's kick is not a second-order step
    with pytest.raises(MeasureError, match="second-order"):
        pm_from_extrema(t, 1 + 2.5 * np.exp(-t / (5 * NS)) * (t > 2 * NS) - np.exp(-t / NS))


@pytest.mark.parametrize("code", ["lo", "hi"])
def test_one_code_end(tmp_path, code):
    # Each code end is its own bench: its figures alone, the other's files not read
    make_loops(str(tmp_path), codes=(code,), z_ct=0.3)
    rc, fig, err = run(tmp_path, "--codes", code)
    assert rc == 0, err
    other = "hi" if code == "lo" else "lo"
    assert fig["pm_cm_deg"] == pytest.approx(pm_from_zeta(0.3), abs=1.0)
    assert f"pm_cm_pre_{code}_deg" in fig and f"pm_cm_pre_{other}_deg" not in fig
    # both ends asked for, one missing: an error, not a margin of one end
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "missing" in err and not fig


@pytest.mark.parametrize("bad", ["", "mid", "lo,lo"])
def test_bad_codes(case, bad):
    rc, fig, err = run(case, "--codes", bad)
    assert rc != 0 and not fig
