"""Synthetic loops bench records."""

import math
import os

import numpy as np

from make_cases import NS, sample_times, write_wrdata

F0 = 2.3e9
T_TAIL, T_CT, T_STOP = 50 * NS, 190 * NS, 250 * NS
FREQ = np.logspace(3, 10, 141)


def two_pole(f, t0, p1, p2):
    """Return ratio T(f) of a two-pole loop (T > 0 at DC)."""
    return t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def analytic_pm(t0, p1, p2):
    """Phase margin (deg) of two_pole, from |T| = 1 solved for f^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def write_tian(folder, prefix, vname, iname, t, prefix_i=None):
    """Tian runs of a loop whose input x is a gate: v_x = -1/(1+T), i = -1.

    Files: prefix.dat and prefix_i.dat, or PREFIX_v.dat and PREFIX_i.dat when
    prefix_i is not given.
    """
    v = -1 / (1 + t)
    i = -np.ones_like(t)
    name_v = f"{prefix}.dat" if prefix_i else f"{prefix}_v.dat"
    name_i = f"{prefix_i}.dat" if prefix_i else f"{prefix}_i.dat"
    write_wrdata(os.path.join(folder, name_v), ["frequency", vname, vname],
                 [FREQ, v.real, v.imag])
    write_wrdata(os.path.join(folder, name_i), ["frequency", iname, iname],
                 [FREQ, i.real, i.imag])


def step2(t, zeta, fn):
    """Unit step response of a second-order loop (zero before t = 0)."""
    wn = 2 * math.pi * fn
    x = np.clip(t, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    y = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return np.where(t > 0, y, 0.0)


def kick2(t, zeta, fn):
    """Disturbance response of a regulated node: exp(-s t) sin(wd t), peak 1."""
    wn = 2 * math.pi * fn
    x = np.clip(t, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    y = np.exp(-zeta * wn * x) * np.sin(wd * x)
    return np.where(t > 0, y / np.max(y), 0.0)


def write_op(folder, code, d_tail=-0.005, d_ct=-0.01, rel_op=0.0, rel_rel=1.8, ocm=1.0,
             ocm_rel=1.0, cn_pc=0.0, cn_op=1.8, ocm_pc=1.0):
    """Operating points as the bench prints them: the start state before CN
    (REL and the ENC ramp held), the start state (REL held) and the released state."""
    for name, tag, plot, cn, ocm_v in (("loops_precn", "pc", "op1", cn_pc, ocm_pc),
                                       ("loops_op", "op", "op2", cn_op, ocm)):
        lines = [f"{plot}.tail_{tag}_v = {0.25 + d_tail:e}", f"{plot}.vtref_{tag}_v = 2.500000e-01",
                 f"{plot}.ct_{tag}_v = {0.9 + d_ct:e}", f"{plot}.vhalf_{tag}_v = 9.000000e-01",
                 f"{plot}.rel_{tag}_v = {rel_op:e}", f"{plot}.cn_{tag}_v = {cn:e}",
                 f"{plot}.vdd_{tag}_v = 1.800000e+00",
                 f"{plot}.vbni_{tag}_v = 1.140000e+00", f"{plot}.ttail_{tag}_v = 1.450000e+00",
                 f"{plot}.ocm_{tag}_v = {ocm_v:e}", f"{plot}.ctl_{tag}_v = 1.400000e+00"]
        with open(os.path.join(folder, f"{name}_{code}.txt"), "w") as fh:
            fh.write("\n".join(lines) + "\n")
    lines = [f"op3.rel_rel_v = {rel_rel:e}", "op3.vbni_rel_v = 1.150000e+00",
             "op3.ttail_rel_v = 1.460000e+00", f"op3.ocm_rel_v = {ocm_rel:e}",
             "op3.ctl_rel_v = 1.400000e+00"]
    with open(os.path.join(folder, f"loops_rel_{code}.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def write_timing(folder):
    """Step and stop times of the oscillating runs."""
    times = {"t_tb": T_TAIL, "t_cb": T_CT, "t_stop_b": T_STOP}
    with open(os.path.join(folder, "loops_timing.txt"), "w") as fh:
        fh.write("* loops bench timing (s)\n")
        fh.writelines(f"{k} = {v:e}\n" for k, v in times.items())


def responses(t, t_tail, t_ct, sign, z_tail=0.5, z_vbn=0.6, z_ct=0.3,
              f_ring=(60e6, 60e6, 80e6), ct_on_tail=0.0):
    """Known loop responses to a TAIL step at t_tail and a CT step at t_ct.

    ct_on_tail (V) is a fast edge (0.1 ns) that the CT step also puts on TAIL, as
    the circuit does: it belongs to loop CM's window, not to loop T's.
    """
    x = np.clip(t - t_ct, 0, None)
    return {"v(TAIL)": sign * (4e-3 * kick2(t - t_tail, z_tail, f_ring[0])
                               + ct_on_tail * np.where(t > t_ct, 1 - np.exp(-x / (0.1 * NS)), 0.0)),
            "v(VBN)": sign * -2e-3 * step2(t - t_tail, z_vbn, f_ring[1]),
            "v(CTC)": sign * 3e-3 * kick2(t - t_ct, z_ct, f_ring[2])}


def write_steps(folder, code, t_rel=None, amp=0.7, t_shift=0.0, ocm=1.0, **resp):
    """Reference and stepped transient records of one code end, with known responses.

    The records hold the oscillating state before the release, as the bench runs it:
    steps at T_TAIL and T_CT with resp's settings, REL held low. The oscillation
    carries 2f0 ripple on the bias nodes; t_shift (s) moves the carrier's cycles
    against the steps. REL rises at t_rel (None: held low throughout), or pulses high
    between the two times of a tuple.
    """
    t = sample_times(T_STOP, dt_min=8e-12, dt_max=12e-12, seed=3)
    ph = 2 * math.pi * F0 * (t - t_shift)
    vp, vn = 0.9 + amp / 2 * np.sin(ph), 0.9 - amp / 2 * np.sin(ph)
    ripple = 0.02 * np.cos(2 * ph)
    if t_rel is None:
        rel = np.zeros_like(t)
    elif isinstance(t_rel, tuple):
        rel = 1.8 * ((t > t_rel[0]) & (t < t_rel[1]))
    else:
        rel = 1.8 * np.clip((t - t_rel) / (0.1 * NS), 0, 1)
    base = {"v(TAIL)": 0.25 + ripple, "v(VBN)": 1.14 + 0.1 * ripple,
            "v(CTC)": 0.88 + 0.5 * ripple, "v(xbias.ocm)": ocm + 0.01 * ripple,
            "v(xbias.ctl)": 1.4 + 0.01 * ripple, "v(xbias.ttail)": 1.45 + 0.01 * ripple,
            "v(xbias.rel)": rel, "v(xbias.vbni)": 1.14 + 0.1 * ripple}
    step = responses(t, T_TAIL, T_CT, 1.0, **resp)
    stepped = {k: base[k] + step.get(k, 0) for k in base}
    names = ["time", "v(TP)", "v(TN)", *base]
    write_wrdata(os.path.join(folder, f"steps_ref_{code}.dat"), names,
                 [t, vp, vn, *base.values()])
    write_wrdata(os.path.join(folder, f"steps_{code}.dat"), names,
                 [t, vp, vn, *stepped.values()])


# Loops of the reference case: loop T's start state is the worse, loop CM's
# oscillating state is; the start state before CN has the start state's loop T and
# a loop CM with a little more margin; the released state has less gain at 1 MHz
AC_TAIL = (1000.0, 1e3, 0.5e6)
AC_CM = (300.0, 1e4, 2e7)
AC_CM_PRECN = (250.0, 1e4, 2e7)
AC_TAIL_REL = (100.0, 1e3, 0.5e6)
AC_CM_REL = (30.0, 1e4, 2e7)


def make_loops(folder, codes=("lo", "hi"), op=None, ac=None, **steps):
    """Write a whole loops bench result with known margins into folder.

    steps go to the oscillating records, op to the operating points; ac replaces the
    two-pole loops of the .ac runs (keys tail_precn, cm_precn, tail_start, cm_start,
    tail_rel, cm_rel).
    """
    loops = {"tail_precn": AC_TAIL, "cm_precn": AC_CM_PRECN, "tail_start": AC_TAIL,
             "cm_start": AC_CM, "tail_rel": AC_TAIL_REL, "cm_rel": AC_CM_REL, **(ac or {})}
    write_timing(folder)
    for code in codes:
        write_op(folder, code, **(op or {}))
        for state in ("precn", "start", "rel"):
            write_tian(folder, f"loopt_v_{state}_{code}", "v(VBNP)", "i(Vpt)",
                       two_pole(FREQ, *loops[f"tail_{state}"]), prefix_i=f"loopt_i_{state}_{code}")
            write_tian(folder, f"loopcm_v_{state}_{code}", "v(CTB)", "i(Vpc)",
                       two_pole(FREQ, *loops[f"cm_{state}"]), prefix_i=f"loopcm_i_{state}_{code}")
        write_steps(folder, code, **steps)
