"""Oscillator bench post-processor."""

import argparse
import math
import os
import sys

import numpy as np

# Allow running as a plain script from the project's root
if not __package__:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.noise import phase_noise_estimate, rp_from_noise, step_fit, tank_from_ac  # noqa: E402
from meas.post import data_path, run  # noqa: E402
from meas.readers import columns, read_figures  # noqa: E402
from meas.waveform import (NS, MeasureError, final_amplitude, frequency,  # noqa: E402
                           rising_crossings, seed_amplitude, t90)

ABOUT = """Read the dco bench's files in $SIGNOFF_DIR and print supply current, output
and tank amplitude, frequency, start-up and the phase-noise estimate with its
parts. dco.dat (wrdata: time, v(tp), v(tn), v(outp)-v(outn), i(vsense), then
one column per pushed node, then the fine code), dco_tank_ac.dat and
dco_tank_noise.dat (the loaded tank's .ac and .noise), dco_noise.dat (each
pushed node's .noise at the offset, `vn_NODE` and `f_NODE`)."""

F_TARGET_HZ = 2.44e9
CODE_MEAN = 31.5


def parse(argv=None):
    ap = argparse.ArgumentParser(prog="dco_post", description=ABOUT)
    ap.add_argument("--t-en-ns", type=float, default=2.0, help="EN 50 %% point")
    ap.add_argument("--t-seed-ns", type=float, default=14.0, help="seed injection")
    ap.add_argument("--t-clk-ns", type=float, default=8.0, help="first REFCLK rising 50 %% point")
    ap.add_argument("--period-ns", type=float, default=31.25, help="REFCLK period")
    ap.add_argument("--cf-delay-ns", type=float, default=0.5,
                    help="REFCLK edge to settled fine code; window starts")
    ap.add_argument("--main-edges", type=int, nargs=2, default=[9, 13],
                    help="REFCLK edges bounding the settled window (a whole modulator period)")
    ap.add_argument("--step-edges", type=int, nargs="+", default=[13, 16, 19],
                    help="REFCLK edge starting each node's pushing pulse, in column order")
    ap.add_argument("--end-edge", type=int, default=22, help="last REFCLK edge of the record")
    ap.add_argument("--push-start-edge", type=int, default=11,
                    help="first REFCLK edge of the pushing fit's baseline")
    ap.add_argument("--nodes", nargs="+", default=["vbn", "vbp", "tg"], help="pushed nodes")
    ap.add_argument("--min-step-mv", type=float, default=0.5,
                    help="smallest node step a pushing figure is taken from")
    ap.add_argument("--drift-order", type=int, default=1, help="drift polynomial of the fit")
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


def period_frequency(t, v, t0, t1):
    """Mean frequency from the rising crossings inside [t0, t1], in Hz."""
    tc = rising_crossings(t, v)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if tc.size < 21:
        raise MeasureError(f"{tc.size} crossings in [{t0 / NS:g}, {t1 / NS:g}] ns: "
                           "dead oscillator")
    return (tc.size - 1) / (tc[-1] - tc[0])


def pushing(t, v, code, node_v, a):
    """Frequency pushing in Hz/V of each node from its pulse after the main window.

    One sample a REFCLK period (fine code settled to the next edge); the
    period in which a pulse starts is skipped while the node settles. Node
    j is pushed from step edge j to step edge j + 1 (the last to the end).
    Frequency and every node voltage are fitted to a drift, the code and
    one height a pulse (step_fit); a node's pushing is its frequency height
    over its own voltage height. node_v maps each node, in pulse order, to
    its voltage record. Returns {node: (k_push, k_err, dv)}, k_err
    being the standard error of k_push from the fit, and the rms residual
    of the frequency fit (Hz).
    """
    per, t_clk, dly = a.period_ns * NS, a.t_clk_ns * NS, a.cf_delay_ns * NS
    edge = lambda k: t_clk + k * per + dly  # noqa: E731
    starts = [edge(k) for k in a.step_edges]
    pulses = list(zip(starts, starts[1:] + [math.inf]))
    ks = [k for k in range(a.push_start_edge, a.end_edge) if k not in set(a.step_edges)]
    tk, fk, ck, vk = [], [], [], {n: [] for n in node_v}
    for k in ks:
        t0, t1 = edge(k), edge(k + 1)
        tk.append(t0)
        fk.append(period_frequency(t, v, t0, t1))
        ck.append(window_mean(t, code, t0, t1))
        for n, y in node_v.items():
            vk[n].append(window_mean(t, y, t0, t1))
    d_f, e_f, resid = step_fit(tk, fk, ck, pulses, a.drift_order)
    if resid > a.max_resid_khz * 1e3:
        raise MeasureError(f"pushing fit leaves {resid / 1e3:.1f} kHz rms, over "
                           f"{a.max_resid_khz:g} kHz: frequency not settled")
    out = {}
    for j, n in enumerate(node_v):
        dv = step_fit(tk, vk[n], ck, pulses, a.drift_order)[0][j]
        if abs(dv) < a.min_step_mv * 1e-3:
            raise MeasureError(f"pushing pulse moved {n} by {dv * 1e3:.3f} mV, "
                               f"under {a.min_step_mv:g} mV")
        out[n] = (d_f[j] / dv, e_f[j] / abs(dv), dv)
    return out, resid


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
    """Each node's noise density (V/rtHz) at the offset from dco_noise.dat."""
    path = data_path("dco_noise.dat")
    fig = read_figures(path)
    out = {}
    for n in nodes:
        if f"vn_{n}" not in fig or f"f_{n}" not in fig:
            raise MeasureError(f"{os.path.basename(path)}: incomplete, no vn_{n} or f_{n}")
        if abs(fig[f"f_{n}"] / offset - 1) > 1e-6:
            raise MeasureError(f"{os.path.basename(path)}: {n} noise taken at "
                               f"{fig[f'f_{n}']:g} Hz, not {offset:g} Hz")
        if not (math.isfinite(fig[f"vn_{n}"]) and fig[f"vn_{n}"] > 0):
            raise MeasureError(f"{os.path.basename(path)}: vn_{n} is not positive")
        out[n] = fig[f"vn_{n}"]
    return out


def temperature(a):
    if a.temp_c is not None:
        return a.temp_c + 273.15
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("no temperature: give --temp-c or set SIGNOFF_TEMP")
    return float(text) + 273.15


def main(argv=None):
    a = parse(argv)
    if len(a.step_edges) != len(a.nodes):
        raise MeasureError("one step edge a pushed node")
    temp = temperature(a)
    ncol = 5 + len(a.nodes) + 1
    t, tp, tn, vout, idd, *rest = columns(data_path("dco.dat"), ncol)
    code = rest[-1]
    node_v = dict(zip(a.nodes, rest[:-1]))
    per, t_clk, dly = a.period_ns * NS, a.t_clk_ns * NS, a.cf_delay_ns * NS
    t0 = t_clk + a.main_edges[0] * per + dly
    t1 = t_clk + a.main_edges[1] * per + dly
    t_en, t_seed = a.t_en_ns * NS, a.t_seed_ns * NS
    t_end = t_clk + a.end_edge * per + dly
    v = tp - tn
    try:
        if t[-1] < t_end * (1 - 1e-6):
            raise MeasureError(f"truncated record: ends at {t[-1] / NS:.3f} ns, "
                               f"pushing steps need {t_end / NS:.3f} ns")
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
        push, resid = pushing(t, v, code, node_v, a)
        figures = {
            "idd_ma": 1e3 * supply_current(t, idd, t0, t1), "out_amp_v": out_amp,
            "f_ghz": f / 1e9, "nom_err_mhz": abs(f - F_TARGET_HZ) / 1e6, "t90_ns": rise,
            "amp_v": amp, "drift_pct": 100 * drift, "out_drift_pct": 100 * out_drift,
            "seed_ns": (t_seed - t_en) / NS, "seed_mv": 1e3 * seed, "cf_mean": cf_mean,
            "push_resid_khz": resid / 1e3,
        }
    except MeasureError as err:
        raise MeasureError(f"dco.dat: {err}") from None
    # Add the phase-noise estimate
    rp, c, f_r, rp_n = tank(temp, a.rp_noise_tol)
    vn = node_noise(a.nodes, a.offset_hz)
    # Take each pushing as its magnitude plus two standard errors, so that a
    # pushing the record cannot resolve is not read as none
    terms = {n: (vn[n], abs(push[n][0]) + 2 * push[n][1]) for n in a.nodes}
    total, parts = phase_noise_estimate(rp, c, amp, f, a.offset_hz, a.gamma, temp, terms)
    figures.update({"tank_rp_ohm": rp, "tank_rp_noise_ohm": rp_n, "tank_c_pf": c * 1e12,
                    "tank_f_ghz": f_r / 1e9, "pn_1mhz_dbc": total})
    for name, x in parts.items():
        if math.isfinite(x):
            figures[f"pn_{name}_dbc"] = x
    for n in a.nodes:
        figures[f"kpush_{n}_mhz_v"] = push[n][0] / 1e6
        figures[f"kpush_{n}_err_mhz_v"] = push[n][1] / 1e6
        figures[f"step_{n}_mv"] = push[n][2] * 1e3
        figures[f"vn_{n}_nv"] = vn[n] * 1e9
    print("dco_post: pn_1mhz_dbc is a .noise-based estimate (Leeson/Hajimiri tank term "
          "plus bias pushing terms, each pushing taken as |k| + 2 standard errors), "
          "not a phase-noise simulation", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(run(main, "dco_post"))
