"""Post-processor command tests."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from make_cases import (DCO, DCO_NAMES, NODE_NOISE, NS, dco_record, make_all, startup,
                        write_dco_seed, write_dco_windows, write_plan,
                        t90_of, tune_record, write_node_noise, write_tank, write_tune,
                        write_wrdata)
from meas.noise import phase_noise_estimate

LINE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    make_all(str(folder))
    return folder


def run(script, folder, *args, module=False):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    cmd = [sys.executable, "-m", f"meas.{script}"] if module else [sys.executable, f"meas/{script}.py"]
    p = subprocess.run(cmd + list(args), cwd=ROOT, env=env, capture_output=True, text=True)
    lines = p.stdout.splitlines()
    assert all(LINE.match(ln) for ln in lines), p.stdout
    return p.returncode, dict((a, float(b)) for a, b in (ln.split(" = ") for ln in lines)), p.stderr


def copy(cases, tmp_path, *names):
    for n in names:
        shutil.copy(cases / n, tmp_path / n)
    return tmp_path


def test_tune_figures(cases):
    rc, fig, err = run("tune_post", cases)
    assert rc == 0, err
    assert fig["f_lo_ghz"] == pytest.approx(2.30, abs=1e-6)
    assert fig["f_hi_ghz"] == pytest.approx(2.60, abs=1e-6)
    assert fig["step_lo_khz"] == pytest.approx(30, abs=0.5)
    assert fig["step_hi_khz"] == pytest.approx(140, abs=0.5)
    assert fig["step_khz"] == fig["step_hi_khz"]
    assert abs(fig["khz_per_100ns"]) < 1
    # the start grows from the seed at 14 ns; t90 is counted from EN at 2 ns
    assert fig["t90_lo_ns"] == pytest.approx(12 + t90_of(0.9), abs=0.3)
    assert fig["t90_ns"] == fig["t90_hi_ns"] == pytest.approx(12 + t90_of(0.75, tau=10 * NS),
                                                              abs=0.3)
    assert fig["amp_diff_v"] == fig["amp_hi_v"] == pytest.approx(0.75, abs=1e-3)
    assert fig["seed_lo_mv"] == pytest.approx(1.0, rel=0.1)
    assert fig["env_min_mv"] == pytest.approx(1.0, rel=0.1)
    assert fig["tau_growth_lo_ns"] == pytest.approx(8, rel=0.1)
    assert fig["tau_growth_ns"] == fig["tau_growth_hi_ns"] == pytest.approx(10, rel=0.1)
    assert fig["ct_err_mv"] < 0.1 and fig["ct_dip_mv"] < 0.5
    assert fig["filter_residual_lo_pct"] == pytest.approx(0.25)
    assert fig["filter_residual_pct"] == pytest.approx(0.375)
    assert fig["t_seed_ns"] == 14 and fig["ctank_hi_pf"] == pytest.approx(1.6)


def tune_folder(tmp_path, lo=None, hi=None, op_lo=None, op_hi=None):
    """A bench folder with the synthetic tune files, some replaced."""
    write_tune(tmp_path, "lo", lo or tune_record(2.30e9, 16 * 30e3, seed=1), **(op_lo or {}))
    write_tune(tmp_path, "hi", hi or tune_record(2.60e9, -16 * 140e3, a_final=0.75, seed=2),
               **(op_hi or {}))
    return tmp_path


def test_tune_errors(cases, tmp_path):
    rc, fig, err = run("tune_post", None)
    assert rc != 0 and "SIGNOFF_DIR" in err and not fig
    # one code's record missing: its figures and the worst-of ones are refused
    rc, fig, err = run("tune_post", copy(cases, tmp_path, "tune_lo.dat", "tune_lo_op.dat",
                                         "tune_plan.dat"))
    assert rc != 0 and "missing" in err and "error" in err
    assert "f_lo_ghz" in fig and "f_hi_ghz" not in fig and "t90_ns" not in fig
    t, vp, vn, ct, tail = tune_record(2.6e9, -16e3)
    keep = t < 430 * NS
    folder = tmp_path / "trunc"
    folder.mkdir()
    tune_folder(folder, hi=[c[keep] for c in (t, vp, vn, ct, tail)])
    rc, fig, err = run("tune_post", folder, module=True)
    assert rc != 0 and "truncated" in err
    assert "step_hi_khz" not in fig and "step_khz" not in fig and "khz_per_100ns" not in fig


@pytest.mark.parametrize("step", [16 * 60e3, -16 * 60e3])
def test_tune_step_under_drift(tmp_path, step):
    # R15: 60 kHz a code under 2 MHz per 100 ns of drift, stepped up or down and back
    drift = 2e6 / (100 * NS)
    rec = tune_record(2.30e9, step, drift=drift, seed=4)
    rc, fig, err = run("tune_post", tune_folder(tmp_path, lo=rec))
    assert rc == 0, err
    assert fig["step_lo_khz"] == pytest.approx(60, abs=0.5)
    assert fig["khz_per_100ns_lo"] == pytest.approx(2000, rel=0.01)
    assert fig["khz_per_100ns"] == pytest.approx(2000, rel=0.01)
    # one code change against the window before reads the drift too
    naive = abs(fig["f_lo_step_ghz"] - fig["f_lo_ghz"]) * 1e6 / 16
    assert abs(naive - 60) > 40


def test_tune_start_from_roundoff(tmp_path):
    # the seed rings down for 20 ns (1.2 ns), then the start grows from what is left
    t_seed, left = 14 * NS, 1e-3 * np.exp(-20 / 1.2)

    def env(t):
        ring = 1e-3 * np.exp(-np.clip(t - t_seed, 0, None) / (1.2 * NS))
        return np.where(t < t_seed + 20 * NS, ring,
                        startup(t - 20 * NS, 0.9, seed=left, tau=4 * NS, t_en=t_seed))
    rc, fig, err = run("tune_post", tune_folder(tmp_path, lo=tune_record(2.3e9, 5e5, env=env)))
    # a refusal of the circuit's start, not an error of the run: the rows on it fail
    assert rc == 0 and "refused" in err and "round-off" in err
    assert "env_min_lo_mv" not in fig and "env_min_mv" not in fig
    assert "t90_lo_ns" not in fig and "t90_ns" not in fig
    assert fig["f_lo_ghz"] == pytest.approx(2.3, abs=1e-6)
    assert fig["tau_growth_lo_ns"] == pytest.approx(4, rel=0.1)


def test_tune_seed_dip_is_a_number(tmp_path):
    # a dip to about 50 uV is a start from the seed that misses the 0.1 mV goal: a number
    t_seed, left = 14 * NS, 1e-3 * np.exp(-3.6 / 1.2)

    def env(t):
        ring = 1e-3 * np.exp(-np.clip(t - t_seed, 0, None) / (1.2 * NS))
        return np.where(t < t_seed + 3.6 * NS, ring,
                        startup(t - 3.6 * NS, 0.9, seed=left, tau=4 * NS, t_en=t_seed))
    rc, fig, err = run("tune_post", tune_folder(tmp_path, lo=tune_record(2.3e9, 5e5, env=env)))
    assert rc == 0, err
    assert fig["env_min_lo_mv"] == pytest.approx(1e3 * left, rel=0.15)
    assert fig["env_min_mv"] == fig["env_min_lo_mv"] and "t90_lo_ns" in fig


def test_tune_env_min_starts_after_the_seed_pulse(tmp_path):
    # the quiet tank's cycle peaks 22 ps after t_seed, and the seed then turns the tank
    # over (as a seed current does), closing that cycle: its 5 uV peak is the tank before
    # the seed, not the envelope's minimum between seed and growth
    t_seed = 14 * NS

    def env(t):
        return np.where(t < t_seed + 0.2 * NS, 5e-6,
                        -startup(t, 0.9, tau=8 * NS, t_en=t_seed))
    rec = tune_record(2.3e9, 5e5, env=env, quiet=False)
    rc, fig, err = run("tune_post", tune_folder(tmp_path, lo=rec))
    assert rc == 0, err
    assert fig["pre_seed_lo_mv"] == pytest.approx(5e-3, rel=0.2)
    assert fig["env_min_lo_mv"] == pytest.approx(1.0, rel=0.15)


def test_tune_filter_residual_refuses_amplitude(tmp_path):
    # 0.6 mV across the filter resistor at 12.5 /V is 0.75 % of the tail current
    rc, fig, err = run("tune_post", tune_folder(tmp_path, op_lo=dict(filter_v=-0.6e-3)))
    assert rc == 0 and "refused" in err and "filter residual" in err
    assert fig["filter_residual_lo_pct"] == pytest.approx(0.75)
    assert "amp_lo_v" not in fig and "amp_diff_v" not in fig and "t90_lo_ns" not in fig
    assert "amp_hi_v" in fig and "f_lo_ghz" in fig


def test_tune_ct_figures(tmp_path):
    # CT 20 mV high at the end, and 100 mV low at 50 ns recovering with 30 ns
    def ct(t):
        return 0.02 - 0.12 * np.exp(-np.clip(t - 50 * NS, 0, None) / (30 * NS)) * (t >= 50 * NS)
    rec = tune_record(2.3e9, 5e5, ct=ct)
    rc, fig, err = run("tune_post", tune_folder(tmp_path, lo=rec))
    assert rc == 0, err
    assert fig["ct_err_lo_mv"] == pytest.approx(20, abs=0.2)
    assert fig["ct_dip_lo_mv"] == pytest.approx(100, abs=2)
    assert fig["ct_dip_mv"] == fig["ct_dip_lo_mv"]


def ringing_before_seed(t):
    # 0.3 mV already growing (1.2 ns) before the 1 mV seed lands at 14 ns
    pre = 0.3e-3 * np.exp(np.clip(t - 14 * NS, None, 0) / (1.2 * NS))
    return np.where(t < 14 * NS, pre, startup(t, 0.9, seed=1.3e-3, tau=4 * NS, t_en=14 * NS))


@pytest.mark.parametrize("change, message", [
    (dict(op_lo=dict(qseed_c=0.9e-3 * 2.6e-11)), "seed is not in the record"),
    (dict(lo=tune_record(2.3e9, 5e5, env=ringing_before_seed, quiet=False)), "already rings"),
    (dict(lo=tune_record(2.3e9, 5e5, a_final=0.2)), "dead"),
])
def test_tune_refusals(tmp_path, change, message):
    rc, fig, err = run("tune_post", tune_folder(tmp_path, **change))
    assert rc == 0 and "refused" in err and message in err, err
    assert "t90_lo_ns" not in fig
    if message == "already rings":
        # the start figures are refused, the frequency is still the oscillator's
        assert "env_min_lo_mv" not in fig and "f_lo_ghz" in fig and "step_lo_khz" in fig
    if message == "dead":
        # no start to measure: the seed's own ring is not an envelope minimum
        assert "env_min_lo_mv" not in fig and "tau_growth_lo_ns" not in fig


def test_tune_static_offset_is_no_ring(tmp_path):
    # 0.3 mV of static differential offset (a pair mismatch current through the coil)
    # under a quiet tank and a 1 mV seed: no ringing before the seed, and the seed
    # reads as its own ring
    rc, fig, err = run("tune_post", tune_folder(tmp_path, lo=tune_record(2.3e9, 5e5,
                                                                         offset=0.3e-3)))
    assert rc == 0, err
    assert fig["pre_seed_lo_mv"] < 0.01
    assert fig["seed_lo_mv"] == pytest.approx(1.0, rel=0.1)
    assert "t90_lo_ns" in fig and "env_min_lo_mv" in fig


def test_tune_ring_over_offset_still_refused(tmp_path):
    # the same offset does not hide a ring that is there: 0.3 mV growing before the seed
    rec = tune_record(2.3e9, 5e5, env=ringing_before_seed, quiet=False, offset=0.3e-3)
    rc, fig, err = run("tune_post", tune_folder(tmp_path, lo=rec))
    assert rc == 0 and "already rings" in err, err
    assert "t90_lo_ns" not in fig and "env_min_lo_mv" not in fig


def test_tune_missing_column_and_op(tmp_path):
    t, vp, vn, ct, tail = tune_record(2.3e9, 5e5)
    folder = tune_folder(tmp_path)
    write_wrdata(folder / "tune_lo.dat", ["time", "v(xdut.tp)", "v(xdut.tn)"], [t, vp, vn])
    rc, fig, err = run("tune_post", folder)
    assert rc != 0 and "missing column v(xdut.ct)" in err and "f_lo_ghz" not in fig
    folder = tmp_path / "op"
    folder.mkdir()
    tune_folder(folder)
    text = (folder / "tune_hi_op.dat").read_text().replace("gmid_tail_per_v", "gmid_x")
    (folder / "tune_hi_op.dat").write_text(text)
    rc, fig, err = run("tune_post", folder)
    assert rc != 0 and "missing gmid_tail_per_v" in err and "f_hi_ghz" not in fig


def dco_folder(tmp_path, record=None, tank=None, noise=None, seed=True, windows=None):
    """A bench folder with the synthetic dco files, some replaced."""
    write_wrdata(tmp_path / "dco.dat", DCO_NAMES, record or dco_record())
    write_dco_windows(tmp_path, **(windows or {}))
    write_tank(tmp_path, **(tank or {}))
    write_node_noise(tmp_path, **(noise or {}))
    if seed:
        write_dco_seed(tmp_path)
    return tmp_path


def test_dco_needs_the_injected_seed(tmp_path):
    rc, fig, err = run_dco(dco_folder(tmp_path, seed=False))
    assert rc != 0 and "dco_seed.dat" in err and not fig


def run_dco(folder, *args, temp="27"):
    env_temp = {} if temp is None else {"SIGNOFF_TEMP": temp}
    old = {k: os.environ.get(k) for k in env_temp}
    os.environ.update(env_temp)
    try:
        return run("dco_post", folder, *args)
    finally:
        for k, v in old.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v


def test_dco_figures(cases):
    rc, fig, err = run_dco(cases)
    assert rc == 0, err
    assert ".noise-based estimate" in err
    assert fig["idd_ma"] == pytest.approx(4.0, abs=0.01)
    assert fig["out_amp_v"] == pytest.approx(0.5, abs=1e-3)
    assert fig["f_ghz"] == pytest.approx(2.45, abs=2e-6)
    assert fig["nom_err_mhz"] == pytest.approx(10.0, abs=2e-3)
    assert fig["cf_mean"] == pytest.approx(31.5, abs=0.01)
    assert fig["t90_ns"] == pytest.approx(12 + t90_of(0.8), abs=0.3)
    assert fig["tank_rp_ohm"] == pytest.approx(300, rel=2e-3)
    assert fig["tank_c_pf"] == pytest.approx(2.1, rel=2e-3)
    assert fig["t_rel_ns"] == pytest.approx(DCO["t_rel_ns"] - 2, abs=0.01)
    for node in ("vbn", "vbp", "tg"):
        # VBN also moves with VBP's drive: the fit still tells the two apart
        assert fig[f"kpush_{node}_mhz_v"] == pytest.approx(DCO["k"][node] / 1e6, rel=0.02)
        assert fig[f"kpush_{node}_err_pct"] < 2
        assert fig[f"step_{node}_mv"] > 0.5 * DCO["dv"][node] * 1e3
        assert fig[f"vn_{node}_gate_nv"] == pytest.approx(NODE_NOISE[node] * 1e9)
        assert fig[f"vn_{node}_node_nv"] == pytest.approx(0.9 * NODE_NOISE[node] * 1e9)
        assert fig[f"vn_{node}_dev1_nv"] == pytest.approx(NODE_NOISE[node] * 1e9 * 0.6 ** 0.5)
        assert fig[f"vn_{node}_dev3_nv"] == pytest.approx(NODE_NOISE[node] * 1e9 * 0.1 ** 0.5)
    assert "largest devices xdut.xbias.xma" in err and "xdut.xbias.xrf" in err
    pushing = {n: (NODE_NOISE[n], DCO["k"][n]) for n in NODE_NOISE}
    want, parts = phase_noise_estimate(300, 2.1e-12, 0.8, 2.45e9, temp=300.15, pushing=pushing)
    assert fig["pn_1mhz_dbc"] == pytest.approx(want, abs=0.05)
    assert fig["pn_tank_dbc"] == pytest.approx(parts["tank"], abs=0.05)


def test_dco_pushing_under_drift(tmp_path):
    # 1 MHz per 100 ns of drift: five times the largest step
    folder = dco_folder(tmp_path, record=dco_record(drift=1e13))
    rc, fig, err = run_dco(folder)
    assert rc == 0, err
    for node in ("vbn", "vbp", "tg"):
        assert fig[f"kpush_{node}_mhz_v"] == pytest.approx(DCO["k"][node] / 1e6, rel=0.03)


def test_dco_scatter_is_pessimistic(cases, tmp_path):
    # A frequency wobble no drift term follows widens the pushing's error
    rc, clean, err = run_dco(cases)
    rc, rough, err = run_dco(dco_folder(tmp_path, record=dco_record(wobble=1e6)))
    assert rc == 0, err
    assert rough["push_resid_khz"] > 50 and rough["pn_1mhz_dbc"] > clean["pn_1mhz_dbc"] + 3


def test_dco_temperature(tmp_path):
    folder = dco_folder(tmp_path, tank=dict(temp=358.15))
    rc, hot, err = run_dco(folder, temp="85")
    assert rc == 0, err
    want, _ = phase_noise_estimate(300, 2.1e-12, 0.8, 2.45e9, temp=358.15)
    assert hot["pn_tank_dbc"] == pytest.approx(want, abs=0.05)
    rc, fig, err = run_dco(folder, temp=None)
    assert rc != 0 and "temperature" in err and not fig


@pytest.mark.parametrize("change, message", [
    (dict(record=dco_record(stuck=31)), "modulator not running"),
    (dict(record=tuple(c[:-2000] for c in dco_record())), "truncated"),
    (dict(record=dco_record(a_final=2e-3)), "dead"),
    (dict(record=dco_record(t_rel_ns=260)), "settled window starts 29.8 ns after REL"),
    (dict(record=dco_record(t_rel_ns=None)), "REL never rises"),
    (dict(record=dco_record(stuck=None), windows=dict(n_seg=9, t_stop=640.75)), "truncated"),
    (dict(tank=dict(noise_scale=0.7)), "without noise"),
    (dict(tank=dict(f_r=4.5e9)), "resonances"),
    (dict(noise=dict(freq=1.61e9)), "not 1e+06 Hz"),
    (dict(noise=dict(noise={"vbn": 76e-9, "vbp": 40e-9})), "incomplete"),
])
def test_dco_errors(tmp_path, change, message):
    rc, fig, err = run_dco(dco_folder(tmp_path, **change))
    assert rc != 0 and message in err and not fig, err


@pytest.mark.parametrize("record, message", [
    (dict(dv={"vbn": 2e-5, "vbp": 5e-3, "tg": 3e-3}, cross=0), "moved vbn"),
    (dict(wobble=5e6), "not settled"),
])
def test_dco_pushing_refusal_keeps_other_figures(tmp_path, record, message):
    # A pushing fit that fails (a node not moved, a frequency that wanders): no
    # estimate, the rest printed
    rc, fig, err = run_dco(dco_folder(tmp_path, record=dco_record(**record)))
    assert rc == 0 and "refused: pushing" in err and message in err, err
    assert "pn_1mhz_dbc" not in fig and "kpush_vbn_mhz_v" not in fig
    assert fig["idd_ma"] > 0 and fig["out_amp_v"] > 0


def test_dco_missing_files(cases, tmp_path):
    for name in ("dco.dat", "dco_tank_ac.dat", "dco_tank_noise.dat", "dco_noise.dat",
                 "dco_windows.dat", "dco_noise_vbp.dat"):
        folder = tmp_path / name.replace(".", "_")
        folder.mkdir()
        for other in ("dco.dat", "dco_tank_ac.dat", "dco_tank_noise.dat", "dco_noise.dat",
                      "dco_windows.dat", "dco_seed.dat", "dco_noise_vbn.dat",
                      "dco_noise_vbp.dat", "dco_noise_tg.dat"):
            if other != name:
                shutil.copy(cases / other, folder / other)
        rc, fig, err = run_dco(folder)
        assert rc != 0 and "missing" in err and not fig, err
    folder = copy(cases, tmp_path, "dco_tank_ac.dat", "dco_tank_noise.dat", "dco_noise.dat",
                  "dco_windows.dat", "dco_seed.dat")
    (folder / "dco.dat").write_text((cases / "dco.dat").read_text().replace("e-", "x-", 1))
    rc, fig, err = run_dco(folder)
    assert rc != 0 and "non-numeric" in err and not fig


def test_dco_reversed_sensor(tmp_path):
    cols = list(dco_record())
    cols[4] = -cols[4]
    rc, fig, err = run_dco(dco_folder(tmp_path, record=cols))
    assert rc != 0 and "reversed" in err and not fig


def test_tune_flat_record_refused_cleanly(tmp_path):
    # a record with no cycle at all: every waveform figure refused, no traceback
    t, vp, vn, ct, tail = tune_record(2.3e9, 5e5)
    folder = tune_folder(tmp_path, lo=(t, 0.9 + 0 * t, 0.9 + 0 * t, ct, tail))
    rc, fig, err = run("tune_post", folder)
    assert rc == 0 and "Traceback" not in err and "refused" in err and "dead" in err
    assert "f_lo_ghz" not in fig and "f_hi_ghz" in fig and "ct_err_lo_mv" in fig


def test_tune_lowest_code_alone(tmp_path, monkeypatch):
    # the ss_hot samples: the deck ran the lowest code alone (tune_plan.dat)
    write_tune(tmp_path, "lo", tune_record(2.30e9, 16 * 30e3, seed=1), plan=1)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    rc, fig, err = run("tune_post", tmp_path)
    assert rc == 0, err
    assert fig["amp_diff_v"] == fig["amp_lo_v"] == pytest.approx(0.9, abs=1e-3)
    assert "f_lo_ghz" in fig and "t_rel_lo_ns" in fig
    # nothing of the highest code, and no figure over both codes but amp_diff_v
    assert not [k for k in fig if "_hi_" in k or k.endswith("_hi")]
    for name in ("t90_ns", "step_khz", "seed_mv", "env_min_mv", "ct_dip_mv"):
        assert name not in fig
    # the deck ends that record with the settled window: no fine step, the rest as before
    short = tune_record(2.30e9, 16 * 30e3, seed=1, t_stop=350 * NS)
    write_tune(tmp_path, "lo", short, plan=1, t_end_ns=350.0)
    rc, fig, err = run("tune_post", tmp_path)
    assert rc == 0, err
    assert "not simulated" in err and "f_lo_step_ghz" not in fig and "step_lo_khz" not in fig
    assert fig["amp_diff_v"] == pytest.approx(0.9, abs=1e-3)
    assert fig["f_lo_ghz"] == pytest.approx(2.30, abs=1e-6) and "ct_dip_lo_mv" in fig
    # the same plan anywhere else is an error of the run
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    rc, fig, err = run("tune_post", tmp_path)
    assert rc != 0 and "only the ss_hot samples" in err and not fig
    (tmp_path / "tune_plan.dat").write_text("codes = 3\n")
    rc, fig, err = run("tune_post", tmp_path)
    assert rc != 0 and "codes must be 1 or 2" in err and not fig


def test_tune_release(tmp_path):
    # REL at 150 ns: the final window (300 ns) starts 150 ns after it
    rc, fig, err = run("tune_post", tune_folder(tmp_path))
    assert rc == 0 and fig["t_rel_ns"] == pytest.approx(148, abs=0.01)
    # REL at 280 ns: 20 ns before the final window, under the 50 ns guard
    folder = tmp_path / "late"
    folder.mkdir()
    write_tune(folder, "lo", tune_record(2.30e9, 16 * 30e3, seed=1), rel_ns=280)
    write_tune(folder, "hi", tune_record(2.60e9, -16 * 140e3, a_final=0.75, seed=2))
    rc, fig, err = run("tune_post", folder)
    assert rc == 0 and "under the 50 ns guard" in err, err
    assert "f_lo_ghz" not in fig and "amp_lo_v" not in fig and "step_lo_khz" not in fig
    assert "f_hi_ghz" in fig and "t_rel_lo_ns" in fig and "t90_lo_ns" not in fig
    # a smaller guard takes it
    rc, fig, err = run("tune_post", folder, "--rel-guard-ns", "10")
    assert rc == 0 and "f_lo_ghz" in fig
    # REL never rises: an error of the run
    write_tune(folder, "lo", tune_record(2.30e9, 16 * 30e3, seed=1), rel_ns=None)
    rc, fig, err = run("tune_post", folder)
    assert rc != 0 and "REL never rises" in err
