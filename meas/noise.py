"""Phase-noise estimate."""

import math

import numpy as np

from .waveform import MeasureError

K_BOLTZMANN = 1.380649e-23
T_ROOM = 300.15


def _db(x):
    return 10 * math.log10(x)


def tank_noise(rp, c, amp, f0, offset=1e6, gamma=2 / 3, temp=T_ROOM):
    """Leeson/Hajimiri phase-noise ESTIMATE of an LC tank, linear (1/Hz).

    Tank: parallel Rp (differential, ohm), C (differential, F), resonant at
    f0 (Hz), carrying a differential peak amplitude A (V). Then

        Q     = 2 pi f0 C Rp
        i_n^2 = 4 k T F / Rp               (tank and pair, A^2/Hz)
        |Z|   = Rp f0 / (2 Q df)           (tank off resonance by df)
        P_sig = A^2 / (2 Rp)
        L(df) = (i_n^2 |Z|^2 / 2) / (A^2 / 2)
              = 2 k T F / P_sig * (f0 / (2 Q df))^2

    with the noise factor F = 1 + gamma; half the noise is phase, half
    amplitude. Flicker up-conversion is not in it: an estimate, not a
    simulation.
    """
    for name, x in (("rp", rp), ("c", c), ("amp", amp), ("f0", f0),
                    ("offset", offset), ("temp", temp)):
        if not (math.isfinite(x) and x > 0):
            raise MeasureError(f"phase-noise estimate needs {name} > 0, got {x}")
    q = 2 * math.pi * f0 * c * rp
    p_sig = amp * amp / (2 * rp)
    return 2 * K_BOLTZMANN * temp * (1 + gamma) / p_sig * (f0 / (2 * q * offset)) ** 2


def pushing_noise(vn, k_push, offset=1e6):
    """Phase-noise ESTIMATE from a noisy bias node, linear (1/Hz).

    A node noise density vn (V/rtHz, taken at the offset) moving the
    frequency by k_push (Hz/V) gives a frequency noise k_push * vn
    (Hz/rtHz), a phase noise S_phi = (k_push vn / df)^2 and

        L_push(df) = (k_push vn)^2 / (2 df^2)
    """
    if not (math.isfinite(vn) and math.isfinite(k_push)) or offset <= 0:
        raise MeasureError("pushing term needs finite vn, k_push and offset > 0")
    return (k_push * vn) ** 2 / (2 * offset ** 2)


def phase_noise_estimate(rp, c, amp, f0, offset=1e6, gamma=2 / 3, temp=T_ROOM,
                         pushing=None):
    """Phase-noise ESTIMATE at `offset` in dBc/Hz; returns (total, parts).

    parts maps "tank" and each pushing name to its own estimate (dBc/Hz);
    the total sums them as powers. pushing: dict name -> (vn V/rtHz,
    k_push Hz/V), or a list of such pairs (named push0, push1, ...).
    See tank_noise and pushing_noise for the equations.
    """
    if pushing is None:
        pushing = {}
    elif not isinstance(pushing, dict):
        pushing = {f"push{n}": pair for n, pair in enumerate(pushing)}
    # Collect linear parts
    lin = {"tank": tank_noise(rp, c, amp, f0, offset, gamma, temp)}
    for name, (vn, k_push) in pushing.items():
        if name == "tank":
            raise MeasureError("pushing term may not be named 'tank'")
        lin[name] = pushing_noise(vn, k_push, offset)
    # Sum as powers
    total = sum(lin.values())
    parts = {name: (_db(x) if x > 0 else -math.inf) for name, x in lin.items()}
    return _db(total), parts


def tank_from_ac(freq, z):
    """Loaded tank's parallel Rp (ohm) and C (F) from its differential impedance.

    freq (Hz) ascending, z complex (ohm) from an .ac sweep across resonance.
    With Y = 1/Z = G + j B, resonance is where B rises through zero; there

        Rp = 1 / G(f_r),   C = (1/2) dB/domega (f_r)

    (for a parallel LC, dB/domega = C + 1/(omega^2 L) = 2 C at resonance).
    Returns (rp, c, f_r). Raises MeasureError on a sweep that misses
    resonance, a non-positive G or C, or bad input.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.ndim != 1 or freq.size < 5 or z.shape != freq.shape:
        raise MeasureError(f"tank sweep needs 5 or more points, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z)) and np.all(np.diff(freq) > 0)):
        raise MeasureError("tank sweep is not finite and ascending")
    if np.any(z == 0):
        raise MeasureError("tank impedance is zero at a point")
    y = 1 / z
    omega = 2 * np.pi * freq
    # Find where the susceptance rises through zero
    up = np.flatnonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0))
    if up.size != 1:
        raise MeasureError(f"tank sweep {freq[0] / 1e9:g}-{freq[-1] / 1e9:g} GHz holds "
                           f"{up.size} resonances, need exactly 1")
    k = int(up[0])
    if k < 1 or k + 2 >= freq.size:
        raise MeasureError("tank resonance at the edge of the sweep")
    x = -y.imag[k] / (y.imag[k + 1] - y.imag[k])
    f_r = freq[k] + x * (freq[k + 1] - freq[k])
    g = y.real[k] + x * (y.real[k + 1] - y.real[k])
    # Differentiate the susceptance around resonance
    slope = np.gradient(y.imag, omega)
    c = 0.5 * (slope[k] + x * (slope[k + 1] - slope[k]))
    if not (g > 0 and c > 0):
        raise MeasureError(f"tank is not a lossy LC at resonance: G = {g:g} S, C = {c:g} F")
    return 1 / g, c, f_r


def rp_from_noise(freq, v_noise, f_r, temp=T_ROOM):
    """Parallel resistance (ohm) that the tank's .noise implies at f_r.

    A passive network's noise voltage is 4 k T Re(Z) (Nyquist), so at
    resonance Rp = v_n^2 / (4 k T), with v_noise in V/rtHz over freq (Hz).
    A loss element that makes no noise shows as an Rp below the .ac one.
    """
    freq = np.asarray(freq, dtype=float)
    v_noise = np.asarray(v_noise, dtype=float)
    if freq.size < 2 or v_noise.shape != freq.shape or not np.all(np.isfinite(v_noise)):
        raise MeasureError("tank noise sweep is empty or not finite")
    if not freq[0] <= f_r <= freq[-1]:
        raise MeasureError(f"tank noise sweep does not cover {f_r / 1e9:g} GHz")
    vn = float(np.interp(f_r, freq, v_noise))
    return vn * vn / (4 * K_BOLTZMANN * temp)


def step_fit(t, y, code, pulses, order=2):
    """Least-squares pulse heights of y over per-period samples.

    y_k = poly(t_k) + s (code_k - mean) + sum_j D_j [on_j <= t_k < off_j]:
    a drift polynomial of the given order, the fine code's own effect, and
    one height for each (on, off) pair of pulses (off may be math.inf, a
    step). Returns (heights, their standard errors, rms residual). Raises
    MeasureError when the samples cannot separate the terms.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    code = np.asarray(code, dtype=float)
    x = (t - t.mean()) / (np.ptp(t) or 1.0)
    cols = [x ** n for n in range(order + 1)]
    if np.ptp(code) > 0:
        cols.append(code - code.mean())
    for on, off in pulses:
        u = ((t >= on) & (t < off)).astype(float)
        if u.all() or not u.any():
            raise MeasureError(f"pulse at {on * 1e9:g} ns has no sample on one side")
        cols.append(u)
    a = np.column_stack(cols)
    if t.size < a.shape[1] + 2 or not np.all(np.isfinite(y)):
        raise MeasureError(f"{t.size} samples cannot fit {a.shape[1]} terms")
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise MeasureError("pulse fit is singular: pulses, drift and code not separable")
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = y - a @ coef
    rms = float(np.sqrt(np.sum(resid ** 2) / (t.size - a.shape[1])))
    # Standard errors from the residual and the design
    err = rms * np.sqrt(np.diag(np.linalg.inv(a.T @ a)))
    n = len(pulses)
    return coef[-n:], err[-n:], rms
