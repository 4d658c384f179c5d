"""Loop stability measurements."""

import math

import numpy as np
from scipy.optimize import least_squares

from .waveform import MeasureError, checked_record, rising_crossings

OVERSHOOT_FLOOR = 0.002   # below this a step counts as overdamped


def tian_loop_gain(v_x, i_probe, v_ac=1.0, i_ac=1.0):
    """Return ratio T from the two .ac runs of a Tian/Middlebrook probe.

    Probe, broken between the driving node o and the loop's input node x:

        Vprobe o x dc 0 ac 1      (run V: ac 1; run I: ac 0)
        Iprobe 0 x dc 0 ac 0      (run V: ac 0; run I: ac 1, into x)

    v_x is v(x) of run V and i_probe is i(Vprobe) of run I (ngspice's sign:
    from o through the probe to x); v_ac and i_ac are the injected amounts.
    Combining Tv = -v(o)/v(x) and Ti = -i(o->x)/i(into x) as
    T = (Tv Ti - 1) / (Tv + Ti + 2) gives, exactly for a bilateral loop,

        T = (v - i) / (1 + i - v),   v = v_x / v_ac,  i = i_probe / i_ac

    T is the return ratio with the negation included: a negative-feedback
    loop has T > 0 at low frequency and PM = 180 + phase(T).
    """
    v = np.asarray(v_x, dtype=complex) / v_ac
    i = np.asarray(i_probe, dtype=complex) / i_ac
    if v.shape != i.shape or not np.all(np.isfinite(v) & np.isfinite(i)):
        raise MeasureError("Tian runs differ in length or hold non-finite values")
    den = 1 + i - v
    if np.any(den == 0):
        raise MeasureError("Tian runs give an infinite loop gain")
    return (v - i) / den


def phase_margin(freq, loop_gain, return_ratio=True):
    """Phase margin in degrees and its unity-gain frequency: (pm, f_c).

    loop_gain is complex T(f). With return_ratio=True (default) T includes
    the loop's negation (T > 0 at DC for negative feedback, as from
    tian_loop_gain) and PM = 180 + phase(T) at |T| = 1; with False the
    input is the raw transmission around the loop (phase 180 at DC) and is
    negated first. Crossings are of |T| falling through 1, interpolated
    linearly in log f, log |T| and unwrapped phase; with several the least
    margin is returned. Raises MeasureError if |T| never falls through 1 or
    the data is garbled (lengths, non-finite, frequency not increasing).
    """
    f = np.asarray(freq, dtype=float)
    t = np.asarray(loop_gain, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 3:
        raise MeasureError("loop gain and frequency must be equal 1-D arrays of 3 or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasureError("loop gain holds non-finite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if np.any(t == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if not return_ratio:
        t = -t
    # Unwrap phase from DC
    ph = np.unwrap(np.angle(t))
    ph -= 2 * math.pi * round(ph[0] / (2 * math.pi))
    mag = np.log(np.abs(t))
    lf = np.log(f)
    # Find falling unity crossings
    k = np.flatnonzero((mag[:-1] >= 0) & (mag[1:] < 0))
    if k.size == 0:
        side = "above" if mag[-1] >= 0 else "below"
        raise MeasureError(f"|T| never falls through 1 (ends {side} 1)")
    x = mag[k] / (mag[k] - mag[k + 1])
    fc = np.exp(lf[k] + x * (lf[k + 1] - lf[k]))
    phc = ph[k] + x * (ph[k + 1] - ph[k])
    pm = (180 + np.degrees(phc) + 180) % 360 - 180
    n = int(np.argmin(pm))
    return float(pm[n]), float(fc[n])


def pm_from_zeta(zeta):
    """PM (deg) of the 2nd-order open loop whose closed loop has damping zeta."""
    z2 = zeta * zeta
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * z2 * z2) - 2 * z2)))


def _after_step(t, y, t_step):
    # Keep the record from the step on
    t, y = checked_record(t, y)
    if t_step is None:
        t_step = t[0]
    sel = t >= t_step
    t, y = t[sel], y[sel]
    if t.size < 20:
        raise MeasureError("step record too short")
    return t, y


def pm_from_step(t, y, t_step=None, settle_tol=0.02, tail=0.1):
    """Phase margin from a closed-loop step response: (pm_deg, zeta).

    The response after its first peak is fitted (least squares) by
    y = y_inf + A exp(-s (t - t_pk)) cos(wd (t - t_pk) + phi), so that
    zeta = s / sqrt(s^2 + wd^2), and PM is that of the equivalent 2nd-order
    open loop, atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
    Overdamped choice: an overshoot under 0.2 % of the step is not fitted;
    the result is then the bound zeta = 0.893 (0.2 % overshoot), PM = 73.3
    deg, which any less-ringing response exceeds. Raises MeasureError if the
    last `tail` of the record strays more than settle_tol of the step from
    its mean (unsettled), or the record is too short for a ringing period.
    """
    t, y = _after_step(t, y, t_step)
    # Normalise the step
    n_tail = max(3, int(tail * t.size))
    y_inf = float(np.mean(y[-n_tail:]))
    step = y_inf - y[0]
    if abs(step) <= 1e-9 * max(abs(y_inf), 1e-12):
        raise MeasureError("record shows no step")
    u = (y - y[0]) / step
    if np.max(np.abs(u[-n_tail:] - 1)) > settle_tol:
        raise MeasureError("step response has not settled by the record's end")
    # Take the overdamped bound
    i_pk = int(np.argmax(u))
    overshoot = u[i_pk] - 1
    if overshoot < OVERSHOOT_FLOOR:
        lo = math.log(OVERSHOOT_FLOOR)
        zeta = -lo / math.sqrt(math.pi ** 2 + lo * lo)
        return pm_from_zeta(zeta), zeta
    if overshoot >= 1:
        raise MeasureError(f"overshoot {100 * overshoot:.0f} % of the step: not a 2nd-order loop")
    # Guess from overshoot and peak time
    lo = math.log(overshoot)
    zeta0 = -lo / math.sqrt(math.pi ** 2 + lo * lo)
    wd0 = math.pi / (t[i_pk] - t[0])
    s0 = zeta0 * wd0 / math.sqrt(1 - zeta0 ** 2)
    if t[-1] - t[i_pk] < 2 * math.pi / wd0:
        raise MeasureError("step record too short: less than one ringing period after the peak")
    tt = (t[i_pk:] - t[i_pk]) * wd0
    uu = u[i_pk:]

    def resid(p):
        a, s, w, phi, c = p
        return c + a * np.exp(-s * tt) * np.cos(w * tt + phi) - uu

    # Fit the ringing
    fit = least_squares(resid, [overshoot, s0 / wd0, 1.0, 0.0, 1.0],
                        bounds=([0, 0, 0.2, -math.pi, 0.5], [10, 20, 5, math.pi, 1.5]))
    a, s, w, phi, c = fit.x
    rms = math.sqrt(np.mean(fit.fun ** 2))
    if not fit.success or rms > 0.1 * overshoot:
        raise MeasureError(f"step is not a 2nd-order ringing (fit rms {rms:.3g})")
    zeta = s / math.hypot(s, w)
    return pm_from_zeta(zeta), zeta


def cycle_mean(t, v_diff, y, band=0.05):
    """Mean of y over each whole cycle of the oscillation v_diff: (t_mid, mean).

    Cycles run between rising crossings of v_diff through a +-band hysteresis
    (interpolated); the mean is the exact integral of the linearly
    interpolated record over the cycle, so the carrier and its harmonics
    drop out and a slow loop response is left, one sample a cycle. Raises
    MeasureError if fewer than 20 whole cycles are found.
    """
    t, v_diff, y = checked_record(t, v_diff, y)
    c = rising_crossings(t, v_diff, band)
    if c.size < 21:
        raise MeasureError(f"{max(c.size - 1, 0)} whole cycles: not oscillating")
    # Integrate, then difference at the crossings
    area = np.r_[0.0, np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))]
    a = np.interp(c, t, area)
    return 0.5 * (c[1:] + c[:-1]), np.diff(a) / np.diff(c)


def pm_from_extrema(t, y, t_step=None, kind="step", settle_tol=0.02, tail=0.1):
    """Phase margin from the first overshoot of a closed-loop response: (pm_deg, zeta).

    kind="step": y is an output that moves to a new value (a step response);
    the ratio r is the overshoot beyond the final value over the final change.
    kind="disturbance": y is the regulated node, kicked by a disturbance and
    brought back by the loop; r is the swing beyond the final value, opposite
    to the first peak, over that peak's height above the final value. For a
    second-order closed loop both are exp(-pi zeta / sqrt(1 - zeta^2)), which
    gives zeta and the PM of the equivalent second-order open loop; no fit is
    made, so a slow tail or a short record after the overshoot does not upset
    it. r under 0.2 % is taken as that bound (zeta 0.893, PM 73.3 deg), as in
    pm_from_step. Raises MeasureError if the last `tail` of the record strays
    more than settle_tol of the response's size from its mean (unsettled), or
    the record shows no response.
    """
    t, y = _after_step(t, y, t_step)
    if kind not in ("step", "disturbance"):
        raise ValueError(f"kind must be step or disturbance, not {kind!r}")
    n_tail = max(3, int(tail * t.size))
    y_inf = float(np.mean(y[-n_tail:]))
    d = y - y_inf
    # Size the response and find the first peak
    if kind == "step":
        size = y_inf - y[0]
        i_pk = 0
    else:
        i_pk = int(np.argmax(np.abs(y - y[0])))
        size = y[i_pk] - y_inf
    if abs(size) <= 1e-9 * max(abs(y_inf), 1e-12) or (kind == "disturbance" and i_pk == 0):
        raise MeasureError("record shows no response")
    if np.max(np.abs(d[-n_tail:])) > settle_tol * abs(size):
        raise MeasureError("response has not settled by the record's end")
    # Take the first swing beyond the final value
    if kind == "step":
        over = np.max(d * np.sign(size))
    else:
        over = np.max(-d[i_pk:] * np.sign(size))
    r = max(float(over), 0.0) / abs(size)
    if r >= 1:
        raise MeasureError(f"overshoot {100 * r:.0f} % is not a second-order response")
    r = max(r, OVERSHOOT_FLOOR)
    lo = math.log(r)
    zeta = -lo / math.sqrt(math.pi ** 2 + lo * lo)
    return pm_from_zeta(zeta), zeta
