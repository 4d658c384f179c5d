"""Tuning bench post-processor."""

import argparse
import math
import os
import sys

# Allow running as a plain script from the project's root
if not __package__:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.post import data_path, emit  # noqa: E402
from meas.readers import read_figures, read_wrdata  # noqa: E402
from meas.seedcheck import env_min, growth_tau  # noqa: E402
from meas.waveform import (MIN_AMP_V, NS, MeasureError, after_release,  # noqa: E402
                           checked_record, envelope, final_amplitude, fine_step_updown,
                           frequency, period_mean, release_time, ring_amplitude, t90,
                           window_mean, worst)

ABOUT = """Read $SIGNOFF_DIR/tune_lo.dat and tune_hi.dat (wrdata: time, v(xdut.tp),
v(xdut.tn), v(xdut.ct), v(xdut.tail), rel, vdd_t) with tune_lo_op.dat and tune_hi_op.dat
(the deck's operating figures and windows: supply, seed, bias at the seed, filter
resistor, tail gm/ID) and tune_plan.dat (the codes simulated), and print the tuning,
fine-step, start-up, amplitude, CM, filter and release figures. Where the plan says the
lowest code alone ran (the ss_hot mismatch samples), no figure of the highest code and
no figure over both codes is printed but amp_diff_v, the lowest code's. A figure that cannot be
measured is refused, never a number: the refusal and its reason go to stderr, the other
figures are still printed, and a row on the refused figure then has no figure and fails.
A record that cannot be read, lacks a column or is truncated is an error of the run:
the exit status is then 1 and signoff takes no figure of it."""

# Failures of the run itself rather than of the circuit: they make the exit status 1
RUN_ERRORS = ("truncated record", "empty window", "record starts at")

VECTORS = ("time", "v(xdut.tp)", "v(xdut.tn)", "v(xdut.ct)", "rel", "vdd_t")
OP_NAMES = ("vdd_v", "t_seed_ns", "ctank_f", "qseed_c", "tg_seed_v", "vbn_seed_v",
            "vtref_seed_v", "vsg_seed_v", "filter_v", "gmid_tail_per_v", "t_settle_ns",
            "t_window_ns", "t_flip_ns", "t_back_ns", "t_end_ns", "gap_ns")
# Figures taken in the windows after the release: refused when the guard is not met
WINDOWED = ("f", "before", "mid", "after", "updown", "residual", "amp", "ct_err")


def parse(argv=None):
    ap = argparse.ArgumentParser(prog="tune_post", description=ABOUT)
    ap.add_argument("--t-en-ns", type=float, default=2.0, help="EN 50 %% point")
    ap.add_argument("--rel-guard-ns", type=float, default=50.0,
                    help="least time from REL's rising 50 %% point to a window's start")
    ap.add_argument("--codes", type=int, default=16, help="fine codes stepped")
    ap.add_argument("--step-min-khz", type=float, default=20.0)
    ap.add_argument("--step-max-khz", type=float, default=150.0)
    ap.add_argument("--roundoff-uv", type=float, default=1.0,
                    help="an envelope below this after the seed is a start from round-off "
                         "(ngspice's default vntol, the solver's absolute voltage tolerance)")
    ap.add_argument("--pre-seed-max", type=float, default=0.1,
                    help="largest |v| in the ns before the seed, as a fraction of the seed")
    ap.add_argument("--residual-max-pct", type=float, default=0.5,
                    help="filter residual above which the final amplitude is refused")
    ap.add_argument("--ct-after-ns", type=float, default=40.0,
                    help="CT excursion counted from this long after EN")
    return ap.parse_args(argv)


class Side:
    """Figures of one end of the range, each a number or an error."""

    def __init__(self, name):
        self.name = name
        self.fig = {}
        self.err = {}

    def take(self, key, fn):
        # Keep the value, or the reason there is none
        try:
            if key in WINDOWED:
                self.need("release")
            self.fig[key] = fn()
        except MeasureError as err:
            self.err[key] = f"tune_{self.name}: {key}: {err}"
        return self.fig.get(key)

    def need(self, *keys):
        # Refuse a figure whose inputs were refused
        for key in keys:
            if key not in self.fig:
                raise MeasureError(f"needs {key}, which was refused")
        return [self.fig[k] for k in keys]


def read_record(path):
    vecs = read_wrdata(path)
    for name in VECTORS:
        if name not in vecs:
            raise MeasureError(
                f"{os.path.basename(path)}: missing column {name} (has {', '.join(vecs)})")
    return checked_record(*[vecs[n] for n in VECTORS])


def read_op(path):
    op = read_figures(path)
    missing = [n for n in OP_NAMES if n not in op]
    if missing:
        raise MeasureError(f"{os.path.basename(path)}: missing {', '.join(missing)}")
    return op


def measure_side(name, a):
    """Figures of one code end; a missing or unreadable file refuses them all."""
    s = Side(name)
    try:
        t, vp, vn, ct, rel, vdd_t = read_record(data_path(f"tune_{name}.dat"))
        op = read_op(data_path(f"tune_{name}_op.dat"))
    except MeasureError as err:
        s.err["record"] = f"tune_{name}: record: {err}"
        return s
    v = vp - vn
    t_en, t_end = a.t_en_ns * NS, op["t_settle_ns"] * NS
    t_seed = op["t_seed_ns"] * NS
    vdd = op["vdd_v"]
    win = op["t_window_ns"] * NS
    # REL's rising 50 % point; a record where it never rises is an error of the run
    try:
        s.t_rel = release_time(t, rel, vdd_t, t_en)
    except MeasureError as err:
        s.err["record"] = f"tune_{name}: record: {err}"
        return s
    # The windows after the release: the settled window (f, final amplitude, CT, filter)
    # and the fine step's first window start at least the guard after REL. The
    # amplitude's drift is read against the 100 ns before the final window, a check of
    # settling that may reach back before the guard
    s.take("release", lambda: after_release(
        "final", min(t_end - win, op["t_flip_ns"] * NS - (op["t_back_ns"] - op["t_flip_ns"]
                                                           - op["gap_ns"]) * NS),
        s.t_rel, a.rel_guard_ns * NS) or s.t_rel)
    s.take("envelope", lambda: envelope(t, v))

    # Seed the record shows, against the one injected. Both it and the ringing in the
    # ns before are half the peak-to-peak: a static offset across the coil is no ring
    def seed():
        got = ring_amplitude(t, v, t_seed, span=0.5 * NS)
        meant = op["qseed_c"] / op["ctank_f"]
        if not got > 0.25 * meant:
            raise MeasureError(f"{1e3 * got:.3g} mV seen after {op['t_seed_ns']:g} ns, "
                               f"{1e3 * meant:.3g} mV injected: the seed is not in the record")
        return got
    s.take("pre_seed", lambda: ring_amplitude(t, v, t_seed - 1 * NS, span=1 * NS))
    s.take("seed", seed)

    # The tank must be quiet before the seed, or the start is not the seed's
    def quiet():
        pre, got = s.need("pre_seed", "seed")
        if pre > a.pre_seed_max * got:
            raise MeasureError(f"the tank already rings at {1e3 * pre:.3g} mV in the ns before "
                               f"the seed ({1e3 * got:.3g} mV seen): over "
                               f"{100 * a.pre_seed_max:g} %, the start is not the seed's")
        return True
    s.take("quiet", quiet)

    # Frequency, then the fine step up and back. Growth is checked against the seed the
    # bench injected (R8: a record that has not grown 40 dB over it is not a self-started
    # oscillation); a tank that rang before the seed has refused the start figures above,
    # but its frequency is still the oscillator's
    injected = op["qseed_c"] / op["ctank_f"]
    s.take("f", lambda: frequency(t, vp, vn, t_end - win, t_end, seed=injected))
    flip, back, stop, gap = (op[k] * NS for k in ("t_flip_ns", "t_back_ns", "t_end_ns",
                                                   "gap_ns"))

    def window(t0, t1):
        return frequency(t, vp, vn, t0, t1, seed=injected, center=True)
    if stop <= t_end:
        # the deck ends the ss_hot samples' record with the settled window (amp_mc reads
        # nothing else): no fine step was simulated, and none is printed
        s.err["updown"] = (f"tune_{name}: updown: not simulated: the record ends with the "
                           f"settled window at {op['t_end_ns']:g} ns")
    else:
        s.take("before", lambda: window(flip - (back - flip - gap), flip))
        s.take("mid", lambda: window(flip + gap, back))
        s.take("after", lambda: window(back + gap, stop))
        s.take("updown", lambda: fine_step_updown(*s.need("before", "mid", "after"),
                                                  a.codes))

    # Filter residual: the voltage across the filter resistor as tail current
    s.take("residual", lambda: 100 * op["gmid_tail_per_v"] * abs(op["filter_v"]))

    # Final amplitude, refused when the filter has not settled
    def amplitude():
        res = s.need("residual")[0]
        if res > a.residual_max_pct:
            raise MeasureError(f"filter residual {res:.3g} % of the tail current is above "
                               f"{a.residual_max_pct:g} %: the final amplitude is not taken")
        return final_amplitude(t, v, t_end, window=win)
    s.take("amp", amplitude)

    # Start: envelope after the seed, growth, t90
    def rough_final():
        # Band edges for the growth fit and the envelope's minimum: the final
        # window's mean, unchecked for settling but alive
        tp, pk = s.need("envelope")[0]
        sel = (tp >= t_end - win) & (tp <= t_end)
        if not sel.any():
            raise MeasureError("no cycles in the final window: dead oscillator")
        final = float(pk[sel].mean())
        if final < MIN_AMP_V:
            raise MeasureError(f"final amplitude {final:.4f} V is below {MIN_AMP_V} V: "
                               "dead oscillator, no start to measure")
        return final
    s.take("final_raw", rough_final)

    def least():
        (tp, pk), final, _ = s.need("envelope", "final_raw", "quiet")
        low = env_min(tp, pk, t_seed, final)
        # Under the solver's absolute tolerance the record no longer holds the
        # seed: what grows then is the numerics' residue (R7, R12)
        if low < 1e-6 * a.roundoff_uv:
            raise MeasureError(
                f"the envelope fell to {1e6 * low:.3g} uV after the seed, under "
                f"{a.roundoff_uv:g} uV: a start from round-off, not from the seed")
        return low
    s.take("env_min", least)
    s.take("tau", lambda: growth_tau(*s.need("envelope")[0], t_seed, s.need("final_raw")[0]))

    def rise():
        s.need("env_min", "amp")
        return t90(t, v, t_en, t_end, seed=s.need("seed")[0])
    s.take("t90", rise)

    # Tank CM: final mean and the largest cycle-averaged excursion after EN + 40 ns
    s.take("ct_err", lambda: abs(window_mean(t, ct, t_end - win, t_end) - vdd / 2))

    def ct_dip():
        period = 1 / s.need("f")[0]
        _, m = period_mean(t, ct, period, t_en + a.ct_after_ns * NS, stop)
        return float(max(abs(m - vdd / 2)))
    s.take("ct_dip", ct_dip)
    s.op = op
    return s


def read_plan():
    """Codes the deck simulated (tune_plan.dat): ("lo", "hi") or ("lo",).

    The lowest code alone is the deck's choice for a mismatch sample at 1.71 V and
    85 C (ss_hot), where amp_mc alone reads the bench; where signoff names the
    corner and sample (SIGNOFF_CORNER, SIGNOFF_SEED) the plan must agree with them.
    """
    path = data_path("tune_plan.dat")
    try:
        plan = read_figures(path)
    except MeasureError as err:
        raise MeasureError(f"record: {err}") from None
    if plan.get("codes") not in (1.0, 2.0):
        raise MeasureError(f"record: {os.path.basename(path)}: codes must be 1 or 2")
    if plan["codes"] == 2:
        return ("lo", "hi")
    corner, seed = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED")
    if corner is not None and (corner != "ss_hot" or not seed):
        raise MeasureError(f"record: the deck ran the lowest code alone at {corner}, "
                           f"sample {seed or 'none'}: only the ss_hot samples may")
    return ("lo",)


def main(argv=None):
    a = parse(argv)
    codes = read_plan()
    sides = {n: measure_side(n, a) for n in codes}
    out, errors = {}, []
    for s in sides.values():
        errors += s.err.values()
    both = len(sides) == 2

    def side(key, scale, fmt, sub=None):
        # Per-code figures under NAME_lo_UNIT / NAME_hi_UNIT
        for n, s in sides.items():
            if key in s.fig:
                value = s.fig[key] if sub is None else sub(s.fig[key])
                out[fmt.format(n)] = scale * value

    def worst_of(key, name, scale=1.0, sub=None, always=False, **limit):
        # A figure over both codes is printed only when both ran (amp_diff_v always)
        if not (both or always):
            return
        vals = {n: s.fig[key] if sub is None else sub(s.fig[key])
                for n, s in sides.items() if key in s.fig}
        if len(vals) == len(sides):
            out[name] = scale * worst(vals, **limit)[1]
        else:
            errors.append(f"{name}: not taken, a code's figure was refused")

    side("f", 1e-9, "f_{}_ghz")
    side("mid", 1e-9, "f_{}_step_ghz", sub=lambda x: x[0])
    side("updown", 1.0, "step_{}_khz", sub=lambda x: x[0])
    worst_of("updown", "step_khz", sub=lambda x: x[0],
             lower=a.step_min_khz, upper=a.step_max_khz)
    # drift of f over the step: kHz per 100 ns, signed a code, worst as magnitude
    side("updown", 1e-3 * 100 * NS, "khz_per_100ns_{}", sub=lambda x: x[1])
    worst_of("updown", "khz_per_100ns", 1e-3 * 100 * NS, sub=lambda x: abs(x[1]), upper=1e9)
    side("t90", 1.0, "t90_{}_ns")
    worst_of("t90", "t90_ns", upper=150.0)
    side("amp", 1.0, "amp_{}_v", sub=lambda x: x[0])
    worst_of("amp", "amp_diff_v", sub=lambda x: x[0], lower=0.7, always=True)
    side("amp", 100.0, "drift_{}_pct", sub=lambda x: x[1])
    side("pre_seed", 1e3, "pre_seed_{}_mv")
    side("seed", 1e3, "seed_{}_mv")
    worst_of("seed", "seed_mv", 1e3, upper=1e-3)
    side("env_min", 1e3, "env_min_{}_mv")
    worst_of("env_min", "env_min_mv", 1e3, lower=1e-4)
    side("tau", 1 / NS, "tau_growth_{}_ns")
    worst_of("tau", "tau_growth_ns", 1 / NS, upper=1.0)
    side("ct_err", 1e3, "ct_err_{}_mv")
    worst_of("ct_err", "ct_err_mv", 1e3, upper=1.0)
    side("ct_dip", 1e3, "ct_dip_{}_mv")
    worst_of("ct_dip", "ct_dip_mv", 1e3, upper=1.0)
    side("residual", 1.0, "filter_residual_{}_pct")
    worst_of("residual", "filter_residual_pct", upper=a.residual_max_pct)

    # Operating figures from the deck: seed time and charge, bias at the seed
    for n, s in sides.items():
        op = getattr(s, "op", None)
        if op is None:
            continue
        out[f"ctank_{n}_pf"] = 1e12 * op["ctank_f"]
        out[f"tg_seed_{n}_v"] = op["tg_seed_v"]
        out[f"vbn_seed_{n}_v"] = op["vbn_seed_v"]
        out[f"vtref_seed_{n}_v"] = op["vtref_seed_v"]
        out[f"vsg_seed_{n}_v"] = op["vsg_seed_v"]
        out[f"gmid_tail_{n}_per_v"] = op["gmid_tail_per_v"]
    # REL's time from EN, each code and the later of them
    rels = {n: (s.t_rel - a.t_en_ns * NS) / NS for n, s in sides.items() if hasattr(s, "t_rel")}
    for n, x in rels.items():
        out[f"t_rel_{n}_ns"] = x
    if len(rels) == len(sides):
        out["t_rel_ns"] = max(rels.values())
    seeds = {s.op["t_seed_ns"] for s in sides.values() if hasattr(s, "op")}
    if len(seeds) == 1:
        out["t_seed_ns"] = seeds.pop()
    elif seeds:
        errors.append(f"t_seed_ns: the two codes state different seed times {sorted(seeds)}")
    bad = [x for x in out.values() if not math.isfinite(x)]
    if bad:
        raise MeasureError("a figure is not finite")
    return out, errors


def run_error(message):
    """True for a refusal that comes from an unreadable or truncated record."""
    return message.split(": ")[1:2] == ["record"] or any(m in message for m in RUN_ERRORS)


def run(argv=None):
    """Print every figure taken and each refusal; exit 1 only for an error of the run."""
    try:
        figures, errors = main(argv)
    except MeasureError as err:
        print(f"tune_post: error: {err}", file=sys.stderr)
        return 1
    emit(figures)
    hard = [e for e in errors if run_error(e)]
    for err in errors:
        kind = "error" if err in hard else "refused"
        print(f"tune_post: {kind}: {err}", file=sys.stderr)
    return 1 if hard else 0


if __name__ == "__main__":
    sys.exit(run())
