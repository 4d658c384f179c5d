"""Power-up post-processor tests (meas/powerup_post.py) on synthetic records."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from make_cases import NS, differential, release, sample_times, startup, t90_of, write_wrdata

LINE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")
NAMES = ["time", "v(xdut.tp)", "v(xdut.tn)", "rel", "enr", "vdd_t"]
T_EN, T_SEED, F0 = 31.05, 44.55, 2.44e9


def write_case(folder, a_final=0.8, rel_ns=250.0, rel_high=False, t_stop_ns=T_EN + 400,
               names=NAMES):
    """A power-up record: VDD up from 11 ns, EN at T_EN, growth from the seed at T_SEED."""
    t = sample_times(t_stop_ns * NS, dt_min=4e-12, dt_max=12e-12)
    vdd = 1.8 * np.clip((t - 1 * NS) / (10 * NS), 0, 1)
    amp = startup(t, a_final, seed=0.4e-3, tau=1 * NS, t_en=T_SEED * NS)
    amp = np.where(t < T_SEED * NS, 0.0, amp)
    vp, vn = differential(amp, 2 * np.pi * F0 * t)
    rel = vdd if rel_high else release(t, rel_ns)
    enr = 0.05 * vdd
    # names label the columns in NAMES' order (a changed name drops the column it labels)
    write_wrdata(folder / "powerup.dat", names, [t, vp, vn, rel, enr, vdd])
    (folder / "powerup_op.dat").write_text(
        f"* test\nt_en_ns = {T_EN}\nt_vdd_up_ns = 11\nt_seed_ns = {T_SEED}\n"
        "qseed_c = 0.852e-15\nctank_f = 2.13e-12\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, "meas/powerup_post.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    lines = p.stdout.splitlines()
    assert all(LINE.match(ln) for ln in lines), p.stdout
    return p.returncode, dict((a, float(b)) for a, b in (ln.split(" = ") for ln in lines)), p.stderr


def test_started(tmp_path):
    write_case(tmp_path)
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["started"] == 1
    assert fig["rel_en_v"] == pytest.approx(0, abs=1e-6)
    assert fig["enr_en_v"] == pytest.approx(0.09, abs=1e-3)
    assert fig["pre_seed_mv"] == pytest.approx(0, abs=1e-6)
    # the seed grows by e^0.5 over the half ns (tau 1 ns)
    assert 0.35 < fig["seed_mv"] < 0.4 * np.exp(0.5)
    assert fig["amp_end_v"] == pytest.approx(0.8, rel=0.01)
    assert fig["t_rel_ns"] == pytest.approx(250 - T_EN, abs=0.05)
    expect = T_SEED - T_EN + t90_of(0.8, seed=0.4e-3, tau=1 * NS)
    assert fig["t90_ns"] == pytest.approx(expect, abs=0.3)


def test_no_start_prints_no_start_time(tmp_path):
    # REL already high when EN rises and nothing grows from the seed
    write_case(tmp_path, a_final=1e-9, rel_high=True)
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["started"] == 0
    assert fig["rel_en_v"] == pytest.approx(1.8, abs=1e-6)
    assert fig["amp_end_v"] < 1e-6
    assert "t90_ns" not in fig and "t_rel_ns" not in fig


def test_started_without_release_refuses_t_rel(tmp_path):
    write_case(tmp_path, rel_ns=None)
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["started"] == 1 and "t90_ns" in fig
    assert "t_rel_ns" not in fig
    assert "refused: t_rel_ns" in err


@pytest.mark.parametrize("case, text", [
    (dict(names=NAMES[:-1] + ["vdd"]), "missing column vdd_t"),
    (dict(t_stop_ns=T_EN + 150), "truncated record"),
])
def test_bad_record_is_an_error(tmp_path, case, text):
    write_case(tmp_path, **case)
    rc, fig, err = run(tmp_path)
    assert rc == 1 and not fig
    assert text in err


def test_missing_op_file_is_an_error(tmp_path):
    write_case(tmp_path)
    (tmp_path / "powerup_op.dat").unlink()
    rc, fig, err = run(tmp_path)
    assert rc == 1 and not fig
    assert "missing figures file" in err
