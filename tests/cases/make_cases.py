"""Synthetic oscillator records."""

import sys

import numpy as np

NS = 1e-9
VCM = 0.9


def sample_times(t_stop, dt_min=2e-12, dt_max=10e-12, seed=1):
    """Irregular time points from 0 to t_stop, as a simulator steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(dt_min, dt_max, int(t_stop / dt_min) + 10)
    t = np.r_[0.0, np.cumsum(steps)]
    t = t[t < t_stop]
    return np.r_[t, t_stop]


def startup(t, a_final, seed=1e-3, tau=8 * NS, t_en=2 * NS):
    """Logistic envelope: seed before enable, exponential growth, then final.

    Reaches 90 % of a_final at t_en + tau * ln(9 (a_final / seed - 1)).
    """
    k = a_final / seed - 1
    x = np.clip((t - t_en) / tau, 0, None)
    return a_final / (1 + k * np.exp(-x))


def t90_of(a_final, seed=1e-3, tau=8 * NS):
    """Analytic start-up time to 90 %, in ns after enable."""
    return tau * np.log(9 * (a_final / seed - 1)) / NS


def phase(t, f1, f2=None, t_step=None):
    """Phase in rad of a frequency that steps from f1 to f2 at t_step."""
    if f2 is None:
        return 2 * np.pi * f1 * t
    return 2 * np.pi * np.where(t < t_step, f1 * t, f1 * t_step + f2 * (t - t_step))


def differential(amp, ph):
    """Pair (vp, vn) about VCM whose difference is amp * sin(ph)."""
    return VCM + amp / 2 * np.sin(ph), VCM - amp / 2 * np.sin(ph)


def write_wrdata(path, names, cols):
    """Write columns as ngspice wrdata does (9 significant digits)."""
    head = "".join(f" {n:<15}" for n in names)
    np.savetxt(path, np.column_stack(cols), fmt=" %.8e", delimiter=" ", header=head,
               comments="")


TUNE = dict(t_seed=14 * NS, t_flip=350 * NS, t_back=400 * NS, t_stop=450 * NS, vdd=1.8)
TUNE_NAMES = ["time", "v(xdut.tp)", "v(xdut.tn)", "v(xdut.ct)", "v(xdut.tail)", "rel", "vdd_t"]
TUNE_OP = dict(vdd_v=1.8, t_seed_ns=14.0, fres_hz=2.2e9, ctank_f=2.6e-12, qseed_c=0.9e-3 * 2.6e-12,
               tg_seed_v=0.72, vbn_seed_v=0.55, vtref_seed_v=0.257, vsg_seed_v=0.75,
               filter_v=0.2e-3, tg_final_v=0.74, tail_final_v=0.25, gmid_tail_per_v=12.5,
               id_tail_a=2.4e-3, t_settle_ns=350.0, t_window_ns=50.0, t_flip_ns=350.0,
               t_back_ns=400.0, t_end_ns=450.0, gap_ns=5.0)
T_REL_NS = 150.0


def tune_record(f1, step, a_final=0.9, tau=8 * NS, drift=0.0, seed=1, env=None, ct=None,
                quiet=True, offset=0.0, **kw):
    """Tuning bench record: time, v(tp), v(tn), v(ct), v(tail).

    The frequency is f1 + drift * t, plus `step` (the whole step of the 16
    codes, signed) from t_flip to t_back. The envelope is the logistic start
    from a 1 mV seed at t_seed, or env(t), 1 nV before t_seed unless not
    quiet; CT is VDD/2 plus a 2f ripple that
    grows with the envelope, plus ct(t) when given. offset is a static
    differential voltage added throughout (a mismatch current through the coil).
    """
    p = {**TUNE, **kw}
    t = sample_times(p["t_stop"], seed=seed)
    f = f1 + drift * t + np.where((t >= p["t_flip"]) & (t < p["t_back"]), step, 0.0)
    ph = 2 * np.pi * np.r_[0.0, np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))]
    amp = startup(t, a_final, tau=tau, t_en=p["t_seed"]) if env is None else env(t)
    if quiet:
        # a quiet tank (1 nV) until the seed
        amp = np.where(t < p["t_seed"], 1e-9, amp)
    vp, vn = differential(amp, ph)
    vp, vn = vp + offset / 2, vn - offset / 2
    vct = p["vdd"] / 2 + 0.03 * (amp / a_final) * np.cos(2 * ph) + (0 if ct is None else ct(t))
    return t, vp, vn, vct, 0.25 + 0 * t


def write_tune_op(path, **kw):
    """Operating figures as bench/tune.sp echoes them."""
    lines = ["* tune: operating figures (synthetic)"]
    lines += [f"{k} = {v:.6g}" for k, v in {**TUNE_OP, **kw}.items()]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def release(t, t_rel_ns, vdd=1.8, edge=1 * NS):
    """REL as the bias drives it: low, then a 1 ns ramp to VDD from t_rel (None: never)."""
    if t_rel_ns is None:
        return 0 * t
    return vdd * np.clip((t - t_rel_ns * NS) / edge + 0.5, 0, 1)


def write_plan(folder, codes=2):
    """The codes the tune deck simulated, as it writes tune_plan.dat."""
    with open(f"{folder}/tune_plan.dat", "w") as fh:
        fh.write(f"* codes simulated (synthetic)\ncodes = {codes}\n")


def write_tune(folder, name, record, rel_ns=T_REL_NS, plan=2, **op):
    """A code's record (REL and VDD columns added) with its op file and the plan."""
    t = record[0]
    cols = list(record) + [release(t, rel_ns), 1.8 + 0 * t]
    write_wrdata(f"{folder}/tune_{name}.dat", TUNE_NAMES, cols[:len(TUNE_NAMES)])
    write_tune_op(f"{folder}/tune_{name}_op.dat", **op)
    if plan:
        write_plan(folder, plan)


K_BOLTZMANN = 1.380649e-23
CLK_NS, PERIOD_NS, CF_DELAY_NS = 8.0, 31.25, 0.4
PATTERN = (31, 33, 30, 32)
# dco windows as bench/dco.sp writes them (ns): settled window edges 9-13, then
# eight 25 ns pushing steps with the clock stopped after edge 13
WINDOWS_NS = dict(t_en=2.0, t_seed=14.0, t_main0=289.75, t_main1=414.75, t_push=414.75,
                  t_seg=25.0, n_seg=8, t_stop=615.75)
DRIVES = {"vbn": (1, 1, -1, -1, -1, -1, 1, 1), "vbp": (1, -1, 1, -1, -1, 1, -1, 1),
          "tg": (1, -1, -1, 1, 1, -1, -1, 1)}
DCO = dict(f0=2.45e9, fine=60e3, a_final=0.8, out_amp=0.5, idd=4e-3, t_seed=14 * NS,
           v0={"vbn": 0.55, "vbp": 1.05, "tg": 0.75}, dv={"vbn": 10e-3, "vbp": 5e-3, "tg": 3e-3},
           k={"vbn": -50e6, "vbp": 80e6, "tg": -200e6}, drift=0.0, wobble=0.0, cross=0.5,
           t_rel_ns=230.0)
TANK = dict(rp=300.0, c=2.1e-12, f_r=2.45e9, temp=300.15)
NODE_NOISE = {"vbn": 76e-9, "vbp": 40e-9, "tg": 22e-9}


def fine_code(t, stuck=None, last_edge=13):
    """Fine code as gamlo_ctrl drives it at 31 + 512/1024: 32 out of reset,
    then 31, 33, 30, 32 from the third REFCLK edge, each a period; it holds
    after the last edge (the clock stopped)."""
    if stuck is not None:
        return np.full_like(t, float(stuck))
    k = np.floor((t / NS - CLK_NS - CF_DELAY_NS) / PERIOD_NS).astype(int)
    k = np.minimum(k, last_edge)
    pat = np.array(PATTERN, dtype=float)
    return np.where(k < 2, 32.0, pat[np.mod(k - 2, 4)])


def drive(t, pattern, lag=3 * NS):
    """A node's response to its drive pattern: +-1 a step, first-order lag."""
    w = WINDOWS_NS
    edges = [(w["t_push"] + j * w["t_seg"]) * NS for j in range(len(pattern) + 1)]
    levels = np.r_[0.0, np.array(pattern, dtype=float), 0.0]
    out = np.zeros_like(t)
    for j, e in enumerate(edges):
        out += (levels[j + 1] - levels[j]) * (1 - np.exp(-np.clip(t - e, 0, None) / lag))
    return out


def dco_record(t_stop=615.75 * NS, seed=3, stuck=None, **kw):
    """Oscillator bench record, the columns of DCO_NAMES.

    The frequency is f0 + fine (code - 31.5) + drift t + sum k_X (v_X - v0_X),
    plus a wobble of 90 ns period that no drift term follows. Each node
    follows its drive pattern (DRIVES) by dv_X with a 3 ns lag, and VBN also
    moves by `cross` times VBP's drive (a node that moves with another's).
    """
    p = {**DCO, **kw}
    t = sample_times(t_stop, seed=seed)
    code = fine_code(t, stuck)
    nodes = {n: p["v0"][n] + p["dv"][n] * drive(t, DRIVES[n]) for n in DRIVES}
    nodes["vbn"] = nodes["vbn"] + p["cross"] * p["dv"]["vbp"] * drive(t, DRIVES["vbp"])
    f = (p["f0"] + p["fine"] * (code - 31.5) + p["drift"] * t
         + p["wobble"] * np.sin(2 * np.pi * t / (90 * NS)))
    for n in DRIVES:
        f = f + p["k"][n] * (nodes[n] - p["v0"][n])
    ph = 2 * np.pi * np.r_[0.0, np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))]
    env = startup(t, p["a_final"], t_en=p["t_seed"])
    vp, vn = differential(env, ph)
    vout = env * p["out_amp"] / p["a_final"] * np.sin(ph + 0.3)
    i = p["idd"] * (env / p["a_final"]) * (1 + 0.2 * np.sin(2 * ph))
    rel = release(t, p["t_rel_ns"])
    return (t, vp, vn, vout, i, nodes["vbn"], nodes["vbp"], nodes["tg"], code,
            nodes["vbn"] + 1e-3, nodes["vbp"] - 1e-3, rel, 1.8 + 0 * t)


DCO_NAMES = ["time", "v(xdut.tp)", "v(xdut.tn)", "vout", "i(vsense)", "gate_vbn", "gate_vbp",
             "gate_tg", "code", "node_vbn", "node_vbp", "rel", "vdd_t"]


def write_dco_windows(folder, **kw):
    """The windows the dco deck writes (dco_windows.dat), in s."""
    w = {**WINDOWS_NS, **kw}
    with open(f"{folder}/dco_windows.dat", "w") as fh:
        fh.write("* windows (synthetic)\n")
        for k, x in w.items():
            fh.write(f"{k} = {x if k == 'n_seg' else x * 1e-9:g}\n")


def tank_sweep(rp=TANK["rp"], c=TANK["c"], f_r=TANK["f_r"], temp=TANK["temp"], noise_scale=1.0):
    """Parallel RLC tank as the bench writes it: frequency, probe voltage -Z
    (real, imaginary), and the Nyquist noise density times noise_scale."""
    f = np.linspace(1.6e9, 4.0e9, 241)
    w = 2 * np.pi * f
    ell = 1 / ((2 * np.pi * f_r) ** 2 * c)
    z = 1 / (1 / rp + 1j * w * c + 1 / (1j * w * ell))
    vn = noise_scale * np.sqrt(4 * K_BOLTZMANN * temp * z.real)
    return f, -z, vn


def write_tank(folder, **kw):
    f, v, vn = tank_sweep(**kw)
    name = "v(xdut.tp,xdut.tn)"
    write_wrdata(f"{folder}/dco_tank_ac.dat", ["frequency", name, name], [f, v.real, v.imag])
    write_wrdata(f"{folder}/dco_tank_noise.dat", ["frequency", "onoise_spectrum"], [f, vn])


def write_node_noise(folder, noise=None, freq=1e6, devices=True):
    """dco_noise.dat (gate side and bias node of each term) and the per-device
    files dco_noise_NODE.dat: two MOS and a kit resistor that sum to the total."""
    lines = ["* bias term noise, V/rtHz, at f_hz"]
    for name, vn in (noise or NODE_NOISE).items():
        lines += [f"vn_{name}_gate = {vn:.6E}", f"vn_{name}_node = {0.9 * vn:.6E}",
                  f"f_{name} = {freq:.6E}"]
        if devices:
            write_devices(folder, name, vn, freq)
    with open(f"{folder}/dco_noise.dat", "w") as fh:
        fh.write("\n".join(lines) + "\n")


DEVICE_SHARES = {"xdut.xbias.xma": 0.6, "xdut.xbias.xmb": 0.3, "xdut.xbias.xrf": 0.1}


def write_devices(folder, node, total, freq=1e6):
    """A spectrum plot as `wrdata FILE all` writes it, per-device vectors included."""
    mos = "msky130_fd_pr__nfet_01v8"
    names, vals = ["frequency", "fn", "frequency", "inoise_spectrum"], [None, freq, None, 1.0]
    for dev, share in DEVICE_SHARES.items():
        x = total * np.sqrt(share)
        if "xr" in dev:
            # a kit resistor: body and head, each with its thermal part
            for part, w in (("rbody", 0.8), ("rhead", 0.2)):
                base = f"onoise_r.{dev}.{part}"
                names += [base, base + "_1overf", base + "_thermal"]
                vals += [x * np.sqrt(w), 0.0, x * np.sqrt(w)]
        else:
            base = f"onoise.m.{dev}.{mos}"
            names += [base, base + ".id", base + ".1overf"]
            vals += [x, x * np.sqrt(0.9), x * np.sqrt(0.1)]
    names.append("onoise_spectrum")
    vals.append(total)
    rows = []
    for f in (0.9 * freq, freq, 1.1 * freq):
        rows.append([f if v is None else v for v in vals])
    head = "".join(f" {n:<15}" for n in names)
    np.savetxt(f"{folder}/dco_noise_{node}.dat", np.array(rows), fmt=" %.8e", header=head,
               comments="")


def write_dco_seed(folder, ctank=2.13e-12, mv=0.8):
    """The seed the dco deck injected, as it writes it (dco_seed.dat)."""
    with open(f"{folder}/dco_seed.dat", "w") as fh:
        fh.write(f"* seed sized on the probed tank\nctank_seed_f = {ctank:g}\n"
                 f"qseed_c = {1e-3 * mv * ctank:g}\n")


def make_all(folder):
    """Write the bench files a post-processor expects into folder."""
    write_tune(folder, "lo", tune_record(2.30e9, 16 * 30e3, a_final=0.9, tau=8 * NS, seed=1))
    write_tune(folder, "hi", tune_record(2.60e9, -16 * 140e3, a_final=0.75, tau=10 * NS, seed=2),
               ctank_f=1.6e-12, qseed_c=0.9e-3 * 1.6e-12, filter_v=0.3e-3)
    write_wrdata(f"{folder}/dco.dat", DCO_NAMES, dco_record())
    write_dco_windows(folder)
    write_dco_seed(folder)
    write_tank(folder)
    write_node_noise(folder)


if __name__ == "__main__":
    make_all(sys.argv[1] if len(sys.argv) > 1 else ".")
