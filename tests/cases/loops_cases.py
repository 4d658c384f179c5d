"""Synthetic loops bench records."""

import math
import os

import numpy as np

from make_cases import NS, sample_times, write_wrdata

F0 = 2.3e9
T_TAIL, T_CT, T_STOP = 70 * NS, 150 * NS, 230 * NS
FREQ = np.logspace(3, 10, 141)


def two_pole(f, t0, p1, p2):
    """Return ratio T(f) of a two-pole loop (T > 0 at DC)."""
    return t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def analytic_pm(t0, p1, p2):
    """Phase margin (deg) of two_pole, from |T| = 1 solved for f^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def write_tian(folder, prefix, vname, iname, t):
    """Tian runs of a loop whose input x is a gate: v_x = -1/(1+T), i = -1."""
    v = -1 / (1 + t)
    i = -np.ones_like(t)
    write_wrdata(os.path.join(folder, f"{prefix}_v.dat"), ["frequency", vname, vname],
                 [FREQ, v.real, v.imag])
    write_wrdata(os.path.join(folder, f"{prefix}_i.dat"), ["frequency", iname, iname],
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


def write_op(folder, d_tail=-0.005, d_ct=-0.01):
    """Operating point and timing as the bench prints them."""
    lines = [f"op1.tail_op_v = {0.25 + d_tail:e}", "op1.vtref_op_v = 2.500000e-01",
             f"op1.ct_op_v = {0.9 + d_ct:e}", "op1.vhalf_op_v = 9.000000e-01",
             f"const.t_tail = {T_TAIL:e}", f"const.t_ct = {T_CT:e}", f"const.t_stop = {T_STOP:e}"]
    with open(os.path.join(folder, "loops_op.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def write_steps(folder, z_tail=0.5, z_vbn=0.6, z_ct=0.3, amp=0.7, f_ring=(30e6, 30e6, 40e6),
                ct_on_tail=0.0, t_shift=0.0):
    """Reference and stepped transient records with known loop responses.

    The oscillation carries 2f0 ripple on the bias nodes; the stepped run adds
    a TAIL kick and a VBN step at T_TAIL, and a CT kick at T_CT. ct_on_tail (V)
    is a fast edge (0.1 ns) that the CT step also puts on TAIL, as the circuit
    does: it belongs to loop CM's window, not to loop T's. t_shift (s) moves the
    carrier's cycles against the steps.
    """
    t = sample_times(T_STOP, dt_min=8e-12, dt_max=12e-12, seed=3)
    ph = 2 * math.pi * F0 * (t - t_shift)
    vp, vn = 0.9 + amp / 2 * np.sin(ph), 0.9 - amp / 2 * np.sin(ph)
    ripple = 0.02 * np.cos(2 * ph)
    base = {"v(TAIL)": 0.25 + ripple, "v(VBN)": 1.14 + 0.1 * ripple,
            "v(CTC)": 0.88 + 0.5 * ripple}
    resp = {"v(TAIL)": 4e-3 * kick2(t - T_TAIL, z_tail, f_ring[0]),
            "v(VBN)": -2e-3 * step2(t - T_TAIL, z_vbn, f_ring[1]),
            "v(CTC)": 3e-3 * kick2(t - T_CT, z_ct, f_ring[2])}
    resp["v(TAIL)"] += ct_on_tail * np.where(t > T_CT, 1 - np.exp(-(t - T_CT) / (0.1 * NS)), 0.0)
    names = ["time", "v(TP)", "v(TN)", *base]
    write_wrdata(os.path.join(folder, "steps_ref.dat"), names, [t, vp, vn, *base.values()])
    write_wrdata(os.path.join(folder, "steps.dat"), names,
                 [t, vp, vn, *(base[k] + resp[k] for k in base)])


# Loops of the reference case: loop T's start state is the worse, loop CM's
# oscillating state is
AC_TAIL = (1000.0, 1e3, 0.5e6)
AC_CM = (300.0, 1e4, 2e7)


def make_loops(folder, **steps):
    """Write a whole loops bench result with known margins into folder."""
    write_op(folder)
    write_tian(folder, "loopt", "v(VBNP)", "i(Vpt)", two_pole(FREQ, *AC_TAIL))
    write_tian(folder, "loopcm", "v(CTB)", "i(Vpc)", two_pole(FREQ, *AC_CM))
    write_steps(folder, **steps)
