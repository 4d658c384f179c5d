"""Oscillator bench post-processor."""

import argparse
import math
import os
import sys

import numpy as np

# Allow running as a plain script from the project's root
if not __package__:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.noise import (device_noise, phase_noise_estimate, pushing_fit,  # noqa: E402
                        rp_from_noise, tank_from_ac)
from meas.post import data_path, run  # noqa: E402
from meas.readers import columns, read_figures, read_table, read_wrdata  # noqa: E402
from meas.waveform import (NS, MeasureError, after_release, final_amplitude,  # noqa: E402
                           frequency, release_time, rising_crossings, seed_amplitude, t90)

ABOUT = """Read the dco bench's files in $SIGNOFF_DIR and print supply current, output
and tank amplitude, frequency, start-up, REL's time and the phase-noise estimate with
its parts. dco.dat (wrdata with named vectors: tank nodes, output, supply current,
each term's gate-side voltage, fine code, bias nodes, REL, VDD), dco_windows.dat (the
deck's windows), dco_tank_ac.dat and dco_tank_noise.dat (the loaded tank's .ac and
.noise), dco_noise.dat (each term's .noise at the offset at the gate side and the bias
node) and dco_noise_NODE.dat (each device's part of a term's gate-side noise)."""

F_TARGET_HZ = 2.44e9
CODE_MEAN = 31.5
NODES = ("vbn", "vbp", "tg")
WINDOWS = ("t_en", "t_seed", "t_main0", "t_main1", "t_push", "t_seg", "n_seg", "t_stop")
VECTORS = ("time", "v(xdut.tp)", "v(xdut.tn)", "vout", "i(vsense)", "gate_vbn", "gate_vbp",
           "gate_tg", "code", "node_vbn", "node_vbp", "rel", "vdd_t")


def parse(argv=None):
    ap = argparse.ArgumentParser(prog="dco_post", description=ABOUT)
    ap.add_argument("--rel-guard-ns", type=float, default=50.0,
                    help="least time from REL's rising 50 %% point to a window's start")
    ap.add_argument("--settle-ns", type=float, default=5.0,
                    help="time left out of the pushing fit after each step of a drive")
    ap.add_argument("--sample-ns", type=float, default=5.0,
                    help="pushing fit's sample: the whole cycles inside this span")
    ap.add_argument("--min-step-mv", type=float, default=0.5,
                    help="smallest node excursion a pushing figure is taken from")
    ap.add_argument("--drift-order", type=int, default=2, help="drift polynomial of the fit")
    ap.add_argument("--max-resid-khz", type=float, default=500.0,
                    help="largest rms residual of the pushing fit")
    ap.add_argument("--out-min-v", type=float, default=0.05,
                    help="dead floor of the buffer output amplitude")
    ap.add_argument("--offset-hz", type=float, default=1e6)
    ap.add_argument("--gamma", type=float, default=2 / 3, help="pair noise factor F = 1 + gamma")
    ap.add_argument("--temp-c", type=float, default=None,
                    help="temperature; default $SIGNOFF_TEMP")
    ap.add_argument("--rp-noise-tol", type=float, default=0.1,
                    help="allowed |Rp(.noise) / Rp(.ac) - 1|")
    return ap.parse_args(argv)


def supply_current(t, i, t_start, t_stop):
    """Time-weighted mean supply current over [t_start, t_stop], in A.

    i is the current of a 0 V sensor `Vsense <supply> <circuit> 0` as
    ngspice reports it (into its + node): positive flowing INTO the circuit.
    A negative mean means a reversed sensor and is an error.
    """
    if np.count_nonzero((t >= t_start) & (t <= t_stop)) < 2 or t[-1] < t_stop * (1 - 1e-6):
        raise MeasureError("supply current record does not cover the window")
    mean = window_mean(t, i, t_start, t_stop)
    if mean <= 0:
        raise MeasureError(f"mean supply current {mean * 1e3:.4f} mA is not positive: "
                           "sensor reversed?")
    return mean


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids on the samples inside)."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"no samples in [{t0 / NS:g}, {t1 / NS:g}] ns")
    ts, ys = t[sel], y[sel]
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (ts[-1] - ts[0]))


def check_code(t, code, t0, t1):
    """Refuse a window whose fine code did not dither about 31.5."""
    sel = (t >= t0) & (t <= t1)
    levels = np.unique(np.round(code[sel]))
    mean = window_mean(t, code, t0, t1)
    if levels.size < 2:
        raise MeasureError(f"fine code stuck at {levels} in the settled window: "
                           "modulator not running")
    if abs(mean - CODE_MEAN) > 0.05:
        raise MeasureError(f"fine code averages {mean:.3f} in the settled window, not "
                           f"{CODE_MEAN}: window not a whole modulator period")
    return mean


def push_samples(t, v, code, gates, w, a):
    """Samples of the pushing steps: (times, frequencies, {node: gate voltages}).

    Each step of the drives is w["t_seg"] long from w["t_push"]; after a
    settling span the step is cut into spans of about --sample-ns, each
    giving the frequency over its whole cycles (rising crossings) and each
    gate's mean over the same cycles, so the carrier's ripple cancels. The
    fine code must hold one value over the steps (the clock stopped).
    """
    t0, seg, n = w["t_push"], w["t_seg"], int(round(w["n_seg"]))
    t1 = t0 + n * seg
    settle, span = a.settle_ns * NS, a.sample_ns * NS
    # The last clock edge's code lands at the steps' start: judged after the settling
    sel = (t >= t0 + settle) & (t <= t1)
    if np.ptp(code[sel]) > 0.5:
        raise MeasureError("fine code moves during the pushing steps: the clock did not stop")
    tc = rising_crossings(t, v)
    count = max(1, int((seg - settle) / span + 1e-9))
    tk, fk, vk = [], [], {n_: [] for n_ in gates}
    for s in range(n):
        for j in range(count):
            lo = t0 + s * seg + settle + j * span
            hi = lo + span
            c = tc[(tc >= lo) & (tc < hi)]
            if c.size < 4:
                raise MeasureError(f"{max(c.size - 1, 0)} cycles in the pushing sample at "
                                   f"{lo / NS:.2f} ns: dead oscillator")
            tk.append(0.5 * (c[0] + c[-1]))
            fk.append((c.size - 1) / (c[-1] - c[0]))
            for name, y in gates.items():
                vk[name].append(window_mean(t, y, c[0], c[-1]))
    return np.array(tk), np.array(fk), {k: np.array(x) for k, x in vk.items()}


def pushing(t, v, code, gates, w, a):
    """Pushing of each term in Hz/V of its gate-side voltage, from the steps.

    Returns {node: (k, k_err, excursion)} and the rms residual of the fit (Hz).
    """
    tk, fk, vk = push_samples(t, v, code, gates, w, a)
    k, err, resid, swing = pushing_fit(tk, fk, vk, a.drift_order)
    if resid > a.max_resid_khz * 1e3:
        raise MeasureError(f"pushing fit leaves {resid / 1e3:.1f} kHz rms, over "
                           f"{a.max_resid_khz:g} kHz: frequency not settled")
    for n in gates:
        if swing[n] < a.min_step_mv * 1e-3:
            raise MeasureError(f"pushing steps moved {n} by {swing[n] * 1e3:.3f} mV, "
                               f"under {a.min_step_mv:g} mV")
        if not math.isfinite(err[n]):
            raise MeasureError(f"pushing of {n}: no standard error (residual correlated)")
    return {n: (k[n], err[n], swing[n]) for n in gates}, resid


def tank(temp, tol):
    """Loaded tank's Rp, C and f_r from .ac, with its .noise cross-check."""
    ac = columns(data_path("dco_tank_ac.dat"), 2)
    freq, v_ac = ac
    if not np.iscomplexobj(v_ac):
        raise MeasureError("dco_tank_ac.dat: tank voltage is not complex")
    # Probe current flows out of TP into TN, so Z = -V
    rp, c, f_r = tank_from_ac(freq, -v_ac)
    fn, vn = columns(data_path("dco_tank_noise.dat"), 2)
    rp_n = rp_from_noise(fn, vn, f_r, temp)
    if abs(rp_n / rp - 1) > tol:
        raise MeasureError(f"tank .noise gives Rp = {rp_n:.1f} ohm against {rp:.1f} ohm "
                           "from .ac: a loss element without noise?")
    return rp, c, f_r, rp_n


def node_noise(nodes, offset):
    """Each term's noise density (V/rtHz) at the offset, gate side and bias node."""
    path = data_path("dco_noise.dat")
    fig = read_figures(path)
    out = {}
    for n in nodes:
        keys = (f"vn_{n}_gate", f"vn_{n}_node", f"f_{n}")
        if any(k not in fig for k in keys):
            raise MeasureError(f"{os.path.basename(path)}: incomplete, no "
                               f"{' or '.join(k for k in keys if k not in fig)}")
        if abs(fig[f"f_{n}"] / offset - 1) > 1e-6:
            raise MeasureError(f"{os.path.basename(path)}: {n} noise taken at "
                               f"{fig[f'f_{n}']:g} Hz, not {offset:g} Hz")
        for k in keys[:2]:
            if not (math.isfinite(fig[k]) and fig[k] > 0):
                raise MeasureError(f"{os.path.basename(path)}: {k} is not positive")
        out[n] = (fig[f"vn_{n}_gate"], fig[f"vn_{n}_node"])
    return out


def top_devices(node, total, offset, count=3):
    """The largest device parts of a term's gate-side noise at the offset."""
    path = data_path(f"dco_noise_{node}.dat")
    names, rows = read_table(path)
    f = rows[:, 0]
    k = int(np.argmin(np.abs(f - offset)))
    if abs(f[k] / offset - 1) > 1e-6:
        raise MeasureError(f"{os.path.basename(path)}: no point at {offset:g} Hz")
    parts = device_noise(names, rows[k])
    covered = math.sqrt(sum(x * x for x in parts.values()))
    if abs(covered / total - 1) > 0.02:
        raise MeasureError(f"{os.path.basename(path)}: the devices sum to "
                           f"{covered * 1e9:.2f} nV/rtHz against {total * 1e9:.2f}")
    return list(parts.items())[:count]


def temperature(a):
    if a.temp_c is not None:
        return a.temp_c + 273.15
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("no temperature: give --temp-c or set SIGNOFF_TEMP")
    return float(text) + 273.15


def read_windows():
    path = data_path("dco_windows.dat")
    w = read_figures(path)
    missing = [k for k in WINDOWS if k not in w]
    if missing:
        raise MeasureError(f"{os.path.basename(path)}: missing {', '.join(missing)}")
    if not (w["t_en"] < w["t_seed"] < w["t_main0"] < w["t_main1"] <= w["t_push"]
            and w["t_seg"] > 0 and w["n_seg"] >= 1
            and w["t_push"] + w["n_seg"] * w["t_seg"] <= w["t_stop"] * (1 + 1e-9)):
        raise MeasureError(f"{os.path.basename(path)}: windows out of order")
    return w


def read_record():
    path = data_path("dco.dat")
    vecs = {k.lower(): x for k, x in read_wrdata(path).items()}
    missing = [n for n in VECTORS if n not in vecs]
    if missing:
        raise MeasureError(f"dco.dat: missing column {', '.join(missing)}")
    return vecs


def main(argv=None):
    a = parse(argv)
    temp = temperature(a)
    w = read_windows()
    r = read_record()
    t = r["time"]
    tp, tn, vout, idd, code = r["v(xdut.tp)"], r["v(xdut.tn)"], r["vout"], r["i(vsense)"], r["code"]
    gates = {n: r[f"gate_{n}"] for n in NODES}
    t0, t1, t_en, t_seed = w["t_main0"], w["t_main1"], w["t_en"], w["t_seed"]
    t_end = w["t_push"] + w["n_seg"] * w["t_seg"]
    v = tp - tn
    try:
        if t[-1] < t_end * (1 - 1e-6):
            raise MeasureError(f"truncated record: ends at {t[-1] / NS:.3f} ns, "
                               f"pushing steps need {t_end / NS:.3f} ns")
        # REL and the guard: the settled window and the pushing steps start after it
        t_rel = release_time(t, r["rel"], r["vdd_t"], t_en)
        guard = a.rel_guard_ns * NS
        after_release("settled", t0, t_rel, guard)
        after_release("pushing", w["t_push"], t_rel, guard)
        seed = seed_amplitude(t, v, t_seed)
        # Growth is checked against the seed the bench injected (R8), from the deck's
        # dco_seed.dat; the seed the record shows (seed_mv) also holds any ringing that
        # the circuit's own start left in the tank before the seed
        sized = read_figures(data_path("dco_seed.dat"))
        if not ("qseed_c" in sized and sized.get("ctank_seed_f", 0) > 0):
            raise MeasureError("dco_seed.dat lacks qseed_c or ctank_seed_f")
        injected = sized["qseed_c"] / sized["ctank_seed_f"]
        f = frequency(t, tp, tn, t0, t1, seed=injected)
        amp, drift = final_amplitude(t, v, t1)
        rise = t90(t, v, t_en, t1, seed=injected)
        out_amp, out_drift = final_amplitude(t, vout, t1, min_amp=a.out_min_v)
        cf_mean = check_code(t, code, t0, t1)
        figures = {
            "idd_ma": 1e3 * supply_current(t, idd, t0, t1), "out_amp_v": out_amp,
            "f_ghz": f / 1e9, "nom_err_mhz": abs(f - F_TARGET_HZ) / 1e6, "t90_ns": rise,
            "amp_v": amp, "drift_pct": 100 * drift, "out_drift_pct": 100 * out_drift,
            "seed_ns": (t_seed - t_en) / NS, "seed_mv": 1e3 * seed, "cf_mean": cf_mean,
            "t_rel_ns": (t_rel - t_en) / NS,
        }
    except MeasureError as err:
        raise MeasureError(f"dco.dat: {err}") from None
    # A pushing fit that fails leaves the estimate out, not the other figures
    try:
        push, resid = pushing(t, v, code, gates, w, a)
    except MeasureError as err:
        print(f"dco_post: refused: pushing: {err}; no phase-noise estimate printed",
              file=sys.stderr)
        return figures
    figures["push_resid_khz"] = resid / 1e3
    # Add the phase-noise estimate
    rp, c, f_r, rp_n = tank(temp, a.rp_noise_tol)
    vn = node_noise(NODES, a.offset_hz)
    # Each term's noise where it enters the core, its pushing taken as its magnitude
    # plus two standard errors, so that a pushing the record cannot resolve is not
    # read as none
    terms = {n: (vn[n][0], abs(push[n][0]) + 2 * push[n][1]) for n in NODES}
    total, parts = phase_noise_estimate(rp, c, amp, f, a.offset_hz, a.gamma, temp, terms)
    figures.update({"tank_rp_ohm": rp, "tank_rp_noise_ohm": rp_n, "tank_c_pf": c * 1e12,
                    "tank_f_ghz": f_r / 1e9, "pn_1mhz_dbc": total})
    for name, x in parts.items():
        if math.isfinite(x):
            figures[f"pn_{name}_dbc"] = x
    notes = []
    for n in NODES:
        k, err, swing = push[n]
        figures[f"kpush_{n}_mhz_v"] = k / 1e6
        figures[f"kpush_{n}_err_mhz_v"] = err / 1e6
        if k != 0:
            figures[f"kpush_{n}_err_pct"] = 100 * err / abs(k)
        figures[f"step_{n}_mv"] = swing * 1e3
        figures[f"vn_{n}_gate_nv"] = vn[n][0] * 1e9
        figures[f"vn_{n}_node_nv"] = vn[n][1] * 1e9
        top = top_devices(n, vn[n][0], a.offset_hz)
        for j, (_, x) in enumerate(top, 1):
            figures[f"vn_{n}_dev{j}_nv"] = x * 1e9
        notes.append(f"dco_post: {n}: gate-side noise {vn[n][0] * 1e9:.2f} nV/rtHz at "
                     f"{a.offset_hz / 1e6:g} MHz (bias node {vn[n][1] * 1e9:.2f}); largest "
                     "devices " + ", ".join(f"{d} {x * 1e9:.2f}" for d, x in top)
                     + f"; pushing {k / 1e6:.1f} +- {err / 1e6:.1f} MHz/V over "
                     f"+-{swing * 1e3:.2f} mV; term {parts[n]:.1f} dBc/Hz")
    for line in notes:
        print(line, file=sys.stderr)
    print("dco_post: pn_1mhz_dbc is a .noise-based estimate (Leeson/Hajimiri tank term "
          "plus bias pushing terms, each term's noise at the pair gates and its pushing "
          "taken as |k| + 2 standard errors), not a phase-noise simulation", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(run(main, "dco_post"))
