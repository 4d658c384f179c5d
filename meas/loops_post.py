"""Loops bench post-processor."""

import argparse
import os
import sys

import numpy as np

# Allow running as a plain script from the project's root
if not __package__:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.loops import cycle_mean, phase_margin, pm_from_extrema, tian_loop_gain  # noqa: E402
from meas.post import data_path, run  # noqa: E402
from meas.readers import read_figures, read_wrdata  # noqa: E402
from meas.waveform import NS, MeasureError, envelope  # noqa: E402

ABOUT = """Read the loops bench's files in $SIGNOFF_DIR and print the phase margin of
loop T (pm_tail_deg) and loop CM (pm_cm_deg), each the lower of the start
state (Tian probe, .ac at the operating point) and the oscillating state (a
current step into TAIL, then into CT, taken against a run without steps; the
first overshoot of each response gives the damping of the equivalent
second-order loop)."""

OP_FILE = "loops_op.txt"
LOOPS = {
    # name: (.ac voltage file, its vector, .ac current file, its vector)
    "tail": ("loopt_v.dat", "v(VBNP)", "loopt_i.dat", "i(Vpt)"),
    "cm": ("loopcm_v.dat", "v(CTB)", "loopcm_i.dat", "i(Vpc)"),
}
# Oscillating state: nodes read after each loop's step, and how
OBSERVED = {
    "tail": (("v(TAIL)", "disturbance"), ("v(VBN)", "step")),
    "cm": (("v(CTC)", "disturbance"),),
}
STEP_FILE, REF_FILE = "steps.dat", "steps_ref.dat"
DIFF = ("v(TP)", "v(TN)")


def parse(argv=None):
    ap = argparse.ArgumentParser(prog="loops_post", description=ABOUT)
    ap.add_argument("--tail-tol-mv", type=float, default=30.0,
                    help="TAIL within this of VTREF at the operating point")
    ap.add_argument("--ct-tol-mv", type=float, default=60.0,
                    help="CT within this of VHALF at the operating point")
    ap.add_argument("--min-amp-v", type=float, default=0.35,
                    help="differential amplitude that counts as oscillating")
    ap.add_argument("--min-step-mv", type=float, default=0.2,
                    help="smallest settled response that is fitted")
    return ap.parse_args(argv)


def vector(vecs, name, path):
    """One named vector of a wrdata file, or a clear error."""
    if name not in vecs:
        raise MeasureError(f"{os.path.basename(path)}: no vector {name} (has {', '.join(vecs)})")
    return vecs[name]


def operating_point(a):
    """Check the start-state operating point; return the bench's timing (s)."""
    raw = read_figures(data_path(OP_FILE))
    # Drop ngspice's plot prefixes (op1., const.)
    fig = {k.rsplit(".", 1)[-1]: v for k, v in raw.items()}
    need = ("tail_op_v", "vtref_op_v", "ct_op_v", "vhalf_op_v", "t_tail", "t_ct", "t_stop")
    missing = [k for k in need if k not in fig]
    if missing:
        raise MeasureError(f"{OP_FILE}: missing {', '.join(missing)}")
    # Refuse a start state where a loop is out of its range
    d_tail = 1e3 * (fig["tail_op_v"] - fig["vtref_op_v"])
    if abs(d_tail) > a.tail_tol_mv:
        raise MeasureError(f"operating point: TAIL is {d_tail:+.1f} mV from VTREF: loop T out of range")
    d_ct = 1e3 * (fig["ct_op_v"] - fig["vhalf_op_v"])
    if abs(d_ct) > a.ct_tol_mv:
        raise MeasureError(f"operating point: CT is {d_ct:+.1f} mV from VHALF: loop CM out of range")
    if not 0 < fig["t_tail"] < fig["t_ct"] < fig["t_stop"]:
        raise MeasureError(f"{OP_FILE}: step times out of order")
    return fig["t_tail"], fig["t_ct"], fig["t_stop"]


def ac_margin(loop):
    """Start-state margin from the two Tian runs: (pm_deg, f_c)."""
    fv, nv, fi, ni = LOOPS[loop]
    pv, pi = data_path(fv), data_path(fi)
    a, b = read_wrdata(pv, min_rows=10), read_wrdata(pi, min_rows=10)
    f_a, f_b = vector(a, "frequency", pv).real, vector(b, "frequency", pi).real
    if f_a.shape != f_b.shape or not np.allclose(f_a, f_b, rtol=1e-9):
        raise MeasureError(f"{fv} and {fi} have different frequencies")
    t = tian_loop_gain(vector(a, nv, pv), vector(b, ni, pi))
    try:
        return phase_margin(f_a, t)
    except MeasureError as err:
        raise MeasureError(f"loop {loop} (.ac): {err}") from None


def cycle_means(path, names):
    """Per-cycle means of the named vectors of one transient record."""
    vecs = read_wrdata(path, min_rows=100)
    t = vector(vecs, "time", path)
    vd = vector(vecs, DIFF[0], path) - vector(vecs, DIFF[1], path)
    out = {}
    for n in names:
        tm, ym = cycle_mean(t, vd, vector(vecs, n, path))
        out[n] = (tm, ym)
    return t, vd, out


def step_margin(loop, t0, t1, a, step, ref):
    """Oscillating-state margin from the stepped minus the reference run.

    Returns (pm_deg, zeta, node): the least margin over the loop's nodes.
    """
    t, vd, m = step
    # Check the record oscillates through the window
    tp, pk = envelope(t, vd)
    if tp[-1] < t1 - 2 * NS:
        raise MeasureError(f"truncated record: loop {loop} window ends at {t1 / NS:g} ns")
    for when in (t0, t1):
        k = min(np.searchsorted(tp, when - 2 * NS), tp.size - 1)
        if pk[k] < a.min_amp_v:
            raise MeasureError(
                f"loop {loop}: amplitude {pk[k]:.3f} V at {when / NS:g} ns: not oscillating")
    worst = None
    for name, kind in OBSERVED[loop]:
        tm, ym = m[name]
        tr, yr = ref[2][name]
        if tm[-1] < t1 - 2 * NS or tr[-1] < t1 - 2 * NS:
            raise MeasureError(f"truncated record: loop {loop} window ends at {t1 / NS:g} ns")
        # Take the response as the difference from the reference, over whole
        # cycles that end by t1: the cycle that runs over t1 holds the next
        # loop's step (its mean moved TAIL by 0.09 mV at ff_cold, against a
        # 2.5 mV response), and a cycle's mean spans half a cycle each side
        ends = tm + 0.5 * np.gradient(tm)
        sel = (tm > t0 - 2 * NS) & (ends <= t1)
        x, y = tm[sel], ym[sel] - np.interp(tm[sel], tr, yr)
        pre = x < t0 - 0.5 * NS
        if not np.any(pre) or np.sum(~pre) < 20:
            raise MeasureError(f"loop {loop}: too few cycles around the step")
        y = y - y[pre][-1]
        if np.max(np.abs(y)) < 1e-3 * a.min_step_mv:
            raise MeasureError(f"loop {loop}: {name} shows no response to the step")
        try:
            pm, zeta = pm_from_extrema(x, y, t_step=x[pre][-1], kind=kind)
        except MeasureError as err:
            raise MeasureError(f"loop {loop} (step, {name}): {err}") from None
        if worst is None or pm < worst[0]:
            worst = (pm, zeta, name)
    return worst


def main(argv=None):
    a = parse(argv)
    t_tail, t_ct, t_stop = operating_point(a)
    names = sorted({n for obs in OBSERVED.values() for n, _ in obs})
    step = cycle_means(data_path(STEP_FILE), names)
    ref = cycle_means(data_path(REF_FILE), names)
    windows = {"tail": (t_tail, t_ct), "cm": (t_ct, t_stop)}
    out = {}
    for loop in ("cm", "tail"):
        pm_ac, fc = ac_margin(loop)
        pm_osc, zeta, node = step_margin(loop, *windows[loop], a, step, ref)
        print(f"loops_post: loop {loop}: start {pm_ac:.1f} deg at {fc / 1e6:.2f} MHz, "
              f"oscillating {pm_osc:.1f} deg (zeta {zeta:.3f} on {node})", file=sys.stderr)
        out[f"pm_{loop}_deg"] = min(pm_ac, pm_osc)
        out[f"pm_{loop}_ac_deg"] = pm_ac
        out[f"pm_{loop}_osc_deg"] = pm_osc
        out[f"fc_{loop}_mhz"] = fc / 1e6
    return out


if __name__ == "__main__":
    sys.exit(run(main, "loops_post"))
