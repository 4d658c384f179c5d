"""Loops bench post-processor."""

import argparse
import os
import sys

import numpy as np

# Allow running as a plain script from the project's root
if not __package__:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.loops import cycle_mean, phase_margin, pm_from_extrema, tian_loop_gain  # noqa: E402
from meas.post import data_path, run_refusing  # noqa: E402
from meas.readers import read_figures, read_wrdata  # noqa: E402
from meas.waveform import NS, MeasureError, envelope  # noqa: E402

ABOUT = """Read the loops bench's files in $SIGNOFF_DIR and print the phase margin of
loop T (pm_tail_deg) and loop CM (pm_cm_deg), each the lowest of four states at
the code ends the bench ran (--codes: lo, hi, or both): the start state before
CN (Tian probe, .ac at the operating point with REL and the ENC ramp held low,
so that CX is off TG and VBPI has no tracking path), the start state (the same
with the ENC ramp free, CN high), oscillating from EN with
REL held low (a current step into TAIL, then into CT, against a run without
steps; the first overshoot gives the damping of the equivalent second-order
loop), and the released state (Tian probe, .ac at the operating point with REL
free: after the release the bias filters slow both loops to crossovers near
100-170 kHz, which a step in a record of a few hundred ns cannot show). The
project runs each code end as its own bench, so that the two run in parallel.
A margin is refused where the loop's amplifier is out of saturation (an output
device with less than the headroom). Each loop's gain at 1 MHz is printed at each
.ac state."""

CODES = ("lo", "hi")
STATES = ("precn", "start", "pre", "rel")
# .ac states and their operating points: file, figure suffix, name in messages
AC_STATES = ("precn", "start", "rel")
OP_FILES = {"precn": ("loops_precn_{c}.txt", "pc", "start state before CN"),
            "start": ("loops_op_{c}.txt", "op", "start state")}
LOOPS = ("tail", "cm")
# .ac files of each loop: voltage run and its vector, current run and its vector
AC = {
    "tail": ("loopt_v_{s}_{c}.dat", "v(VBNP)", "loopt_i_{s}_{c}.dat", "i(Vpt)"),
    "cm": ("loopcm_v_{s}_{c}.dat", "v(CTB)", "loopcm_i_{s}_{c}.dat", "i(Vpc)"),
}
# Each loop's amplifier: its output and the source of its pfet input pair. The
# output's own VDS to ground (the nfet load) and the input device's VSD (source
# minus output) must both keep the headroom. Loop T drives VBNI, which reaches the
# port VBN through the bypass before the release and through the filter after it
AMPS = {"tail": ("v(xbias.vbni)", "v(xbias.ttail)"), "cm": ("v(xbias.ocm)", "v(xbias.ctl)")}
# The oscillating state before the release: nodes read after each loop's step, and
# how. Loop T is read on TAIL, the node it regulates, alone: there VBN also carries
# loop CM's slow recovery from the class-C transition through the replica, and after
# a TAIL step it still drifted 0.3 mV per 50 ns at the window's end at the lowest
# code at every corner (CI on commit a9f2873), where TAIL had settled
OBSERVED = {
    "tail": (("v(TAIL)", "disturbance"),),
    "cm": (("v(CTC)", "disturbance"),),
}
DIFF = ("v(TP)", "v(TN)")
REL = "v(xbias.rel)"
F_GAIN = 1e6


def codes(text):
    """Code ends from a comma list (lo, hi)."""
    out = tuple(c.strip() for c in text.split(",") if c.strip())
    if not out or any(c not in CODES for c in out) or len(set(out)) != len(out):
        raise argparse.ArgumentTypeError(f"codes must be lo, hi or lo,hi, not {text!r}")
    return out


def parse(argv=None):
    ap = argparse.ArgumentParser(prog="loops_post", description=ABOUT)
    ap.add_argument("--codes", type=codes, default=CODES,
                    help="code ends this bench ran (lo, hi or lo,hi)")
    ap.add_argument("--tail-tol-mv", type=float, default=30.0,
                    help="TAIL within this of VTREF at the start state")
    ap.add_argument("--ct-tol-mv", type=float, default=60.0,
                    help="CT within this of VHALF at the start state")
    ap.add_argument("--min-amp-v", type=float, default=0.35,
                    help="differential amplitude that counts as oscillating")
    ap.add_argument("--min-step-mv", type=float, default=0.2,
                    help="smallest settled response that is fitted")
    ap.add_argument("--headroom-mv", type=float, default=100.0,
                    help="least VDS of an amplifier's output devices (saturation)")
    return ap.parse_args(argv)


def vector(vecs, name, path):
    """One named vector of a wrdata file, or a clear error."""
    if name not in vecs:
        raise MeasureError(f"{os.path.basename(path)}: no vector {name} (has {', '.join(vecs)})")
    return vecs[name]


def figures(name, need):
    """Named figures of a `print > file` output, ngspice's plot prefixes dropped."""
    raw = read_figures(data_path(name))
    fig = {k.rsplit(".", 1)[-1]: v for k, v in raw.items()}
    missing = [k for k in need if k not in fig]
    if missing:
        raise MeasureError(f"{name}: missing {', '.join(missing)}")
    return fig


def timing():
    """Step and stop times of the oscillating runs (s), checked for order."""
    fig = figures("loops_timing.txt", ("t_tb", "t_cb", "t_stop_b"))
    if not 0 < fig["t_tb"] < fig["t_cb"] < fig["t_stop_b"]:
        raise MeasureError("loops_timing.txt: steps out of order")
    return {"pre": {"tail": (fig["t_tb"], fig["t_cb"]), "cm": (fig["t_cb"], fig["t_stop_b"])}}


def op_amps(tag):
    """Each loop's amplifier figures (output, pair source) at one operating point."""
    return {"tail": (f"vbni_{tag}_v", f"ttail_{tag}_v"), "cm": (f"ocm_{tag}_v", f"ctl_{tag}_v")}


def op_headroom(fig, tag):
    """Each amplifier's headroom (V) at one operating point: the least of its output's
    VDS to ground and its input device's VSD."""
    return {loop: min(fig[out], fig[top] - fig[out]) for loop, (out, top) in op_amps(tag).items()}


def held_state(a, code, state):
    """Check a start-state operating point (REL held low; CN low before CN, high
    after it); return each amplifier's headroom (V) and VDD."""
    name, tag, what = OP_FILES[state]
    amps = op_amps(tag)
    need = tuple(f"{n}_{tag}_v" for n in ("tail", "vtref", "ct", "vhalf", "rel", "cn", "vdd"))
    need += tuple(n for pair in amps.values() for n in pair)
    fig = figures(name.format(c=code), need)
    v = {n: fig[f"{n}_{tag}_v"] for n in ("tail", "vtref", "ct", "vhalf", "rel", "cn", "vdd")}
    if v["rel"] > 0.2 * v["vdd"]:
        raise MeasureError(f"{what} ({code}): REL is {v['rel']:.3f} V, not held low")
    if state == "precn" and v["cn"] > 0.2 * v["vdd"]:
        raise MeasureError(f"{what} ({code}): CN is {v['cn']:.3f} V, not held low")
    if state == "start" and v["cn"] < 0.8 * v["vdd"]:
        raise MeasureError(f"{what} ({code}): CN is {v['cn']:.3f} V, it does not rise")
    d_tail = 1e3 * (v["tail"] - v["vtref"])
    if abs(d_tail) > a.tail_tol_mv:
        raise MeasureError(f"{what} ({code}): TAIL is {d_tail:+.1f} mV from VTREF: "
                           "loop T out of range")
    d_ct = 1e3 * (v["ct"] - v["vhalf"])
    if abs(d_ct) > a.ct_tol_mv:
        raise MeasureError(f"{what} ({code}): CT is {d_ct:+.1f} mV from VHALF: "
                           "loop CM out of range")
    return op_headroom(fig, tag), v["vdd"]


def start_state(a, code):
    """Check the held and released operating points; return each amplifier's
    headroom (V) by state, and VDD."""
    room = {}
    for state in OP_FILES:
        room[state], vdd = held_state(a, code, state)
    rel = figures(f"loops_rel_{code}.txt",
                  ("rel_rel_v",) + tuple(n for pair in op_amps("rel").values() for n in pair))
    if rel["rel_rel_v"] < 0.8 * vdd:
        raise MeasureError(f"released state ({code}): REL is {rel['rel_rel_v']:.3f} V, "
                           "it does not rise")
    room["rel"] = op_headroom(rel, "rel")
    return room, vdd


def tian(loop, state, code):
    """Frequency and return ratio of one loop's two Tian runs."""
    fv, nv, fi, ni = AC[loop]
    pv, pi = data_path(fv.format(s=state, c=code)), data_path(fi.format(s=state, c=code))
    va, vb = read_wrdata(pv, min_rows=3), read_wrdata(pi, min_rows=3)
    f_a, f_b = vector(va, "frequency", pv).real, vector(vb, "frequency", pi).real
    if f_a.shape != f_b.shape or not np.allclose(f_a, f_b, rtol=1e-9):
        raise MeasureError(f"{os.path.basename(pv)} and {os.path.basename(pi)} "
                           "have different frequencies")
    return f_a, tian_loop_gain(vector(va, nv, pv), vector(vb, ni, pi))


def gain_at(f, t, f0=F_GAIN):
    """|T| at f0, interpolated in log f and log |T|."""
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"the .ac run does not reach {f0 / 1e6:g} MHz")
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(np.abs(t)))))


def read_run(path):
    """Time, differential voltage and every vector of one transient record."""
    vecs = read_wrdata(path, min_rows=100)
    t = vector(vecs, "time", path)
    vd = vector(vecs, DIFF[0], path) - vector(vecs, DIFF[1], path)
    return t, vd, vecs, path


def rel_time_all(run, vdd):
    """Every crossing of VDD/2 by REL, either way (s)."""
    t, _, vecs, path = run
    rel = vector(vecs, REL, path) - 0.5 * vdd
    k = np.nonzero(np.sign(rel[:-1]) != np.sign(rel[1:]))[0]
    return [float(t[i]) for i in k]


def means(run, name):
    """Per-cycle means of one vector of a record."""
    t, vd, vecs, path = run
    return cycle_mean(t, vd, vector(vecs, name, path))


def headroom(run, loop, t0, t1):
    """Least headroom (V) of a loop's amplifier over a window, from cycle means."""
    out, top = AMPS[loop]
    tm, yo = means(run, out)
    _, yt = means(run, top)
    sel = (tm >= t0 - 2 * NS) & (tm <= t1)
    if np.sum(sel) < 5:
        raise MeasureError(f"loop {loop}: too few cycles for the headroom")
    return float(np.min(np.minimum(yo[sel], yt[sel] - yo[sel])))


def step_margin(loop, t0, t1, a, step, ref, observed=OBSERVED):
    """Oscillating-state margin from the stepped minus the reference run.

    Returns (pm_deg, zeta, node): the least margin over the loop's nodes.
    """
    t, vd = step[0], step[1]
    tp, pk = envelope(t, vd)
    if tp[-1] < t1 - 2 * NS:
        raise MeasureError(f"truncated record: loop {loop} window ends at {t1 / NS:g} ns")
    for when in (t0, t1):
        k = min(np.searchsorted(tp, when - 2 * NS), tp.size - 1)
        if pk[k] < a.min_amp_v:
            raise MeasureError(
                f"loop {loop}: amplitude {pk[k]:.3f} V at {when / NS:g} ns: not oscillating")
    worst = None
    for name, kind in observed[loop]:
        tm, ym = means(step, name)
        tr, yr = means(ref, name)
        if tm[-1] < t1 - 2 * NS or tr[-1] < t1 - 2 * NS:
            raise MeasureError(f"truncated record: loop {loop} window ends at {t1 / NS:g} ns")
        # Take the response as the difference from the reference, over whole
        # cycles that end by t1: the cycle that runs over t1 holds the next
        # loop's step, and a cycle's mean spans half a cycle each side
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


def measure_code(a, code, windows, out, refusals):
    """Every margin, headroom and gain of one code end into out."""
    room, vdd = start_state(a, code)
    for state in AC_STATES:
        for loop in LOOPS:
            f, t = tian(loop, state, code)
            out[f"gain_{loop}_1mhz_{state}_{code}"] = gain_at(f, t)
            out[f"headroom_{loop}_{state}_{code}_mv"] = 1e3 * room[state][loop]
            pm, fc = phase_margin(f, t)
            out[f"fc_{loop}_{state}_{code}_mhz"] = fc / 1e6
            if room[state][loop] < 1e-3 * a.headroom_mv:
                what = OP_FILES[state][2] if state in OP_FILES else "released state"
                refusals.append(f"loop {loop}, {what} ({code}): amplifier headroom "
                                f"{1e3 * room[state][loop]:.0f} mV, out of saturation")
            else:
                out[f"pm_{loop}_{state}_{code}_deg"] = pm

    step = read_run(data_path(f"steps_{code}.dat"))
    ref = read_run(data_path(f"steps_ref_{code}.dat"))
    # REL: held low through both records
    for run in (step, ref):
        crossed = rel_time_all(run, vdd)
        if crossed:
            raise MeasureError(f"{os.path.basename(run[3])}: REL crossed at "
                               f"{crossed[0] / NS:.1f} ns, while the bench held it low")
    for loop in LOOPS:
        t0, t1 = windows["pre"][loop]
        what = f"loop {loop}, pre-release state ({code})"
        r = headroom(ref, loop, t0, t1)
        out[f"headroom_{loop}_pre_{code}_mv"] = 1e3 * r
        pm, zeta, node = step_margin(loop, t0, t1, a, step, ref)
        print(f"loops_post: {what}: {pm:.1f} deg (zeta {zeta:.3f} on {node}), "
              f"headroom {1e3 * r:.0f} mV", file=sys.stderr)
        if r < 1e-3 * a.headroom_mv:
            refusals.append(f"{what}: amplifier headroom {1e3 * r:.0f} mV, out of saturation")
        else:
            out[f"pm_{loop}_pre_{code}_deg"] = pm


def main(argv=None):
    a = parse(argv)
    windows = timing()
    out, refusals = {}, []
    for code in a.codes:
        measure_code(a, code, windows, out, refusals)
    for loop in LOOPS:
        out[f"gain_{loop}_1mhz_rel"] = max(out[f"gain_{loop}_1mhz_rel_{c}"] for c in a.codes)
    for loop in LOOPS:
        keys = [f"pm_{loop}_{s}_{c}_deg" for s in STATES for c in a.codes]
        if all(k in out for k in keys):
            out[f"pm_{loop}_deg"] = min(out[k] for k in keys)
    return out, refusals


def cli(argv=None):
    """Print every figure taken and each refusal; exit 1 only for an error of the run."""
    return run_refusing(main, "loops_post", argv)


if __name__ == "__main__":
    sys.exit(cli())
