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


def pushing_fit(t, f, volts, order=2):
    """Frequency pushing (Hz/V) of several nodes from one record of small steps.

    Samples k (window means, time t_k) of the frequency f_k and of each node's
    voltage v_jk are fitted by least squares to

        f_k = sum_n a_n x_k^n + sum_j K_j (v_jk - mean_j),   x_k = (t_k - mean) / span

    a drift polynomial of the given order and one pushing K_j a node, the
    node's own measured voltage being its regressor: a node that steps, ramps
    or settles after each change of its drive counts alike, and a node that
    moves with another's drive is told apart by its own record. volts maps
    each node to its samples. Returns ({node: K}, {node: standard error},
    rms residual in Hz, {node: excursion}), the excursion being half the
    peak-to-peak of the node's samples about its own drift fit. Raises
    MeasureError when the terms cannot be separated. The standard errors are
    widened by sqrt((1 + rho) / (1 - rho)), rho the residual's correlation
    from one sample to the next: a residual that wanders (a slow state the
    fit does not hold) is worth fewer samples than it has.
    """
    t = np.asarray(t, dtype=float)
    f = np.asarray(f, dtype=float)
    names = list(volts)
    v = [np.asarray(volts[n], dtype=float) for n in names]
    if t.ndim != 1 or f.shape != t.shape or any(x.shape != t.shape for x in v):
        raise MeasureError("pushing fit needs one sample of f and of each node per time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(f))
            and all(np.all(np.isfinite(x)) for x in v)):
        raise MeasureError("pushing fit: a sample is not finite")
    x = (t - t.mean()) / (np.ptp(t) or 1.0)
    drift = [x ** n for n in range(order + 1)]
    a = np.column_stack(drift + [xv - xv.mean() for xv in v])
    if t.size < a.shape[1] + 4:
        raise MeasureError(f"{t.size} samples cannot fit {a.shape[1]} terms")
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise MeasureError("pushing fit is singular: the nodes' steps and the drift "
                           "are not separable")
    coef, *_ = np.linalg.lstsq(a, f, rcond=None)
    resid = f - a @ coef
    dof = t.size - a.shape[1]
    rms = float(np.sqrt(np.sum(resid ** 2) / dof))
    # Standard errors from the residual and the design, widened by the residual's
    # correlation from one sample to the next (fewer independent samples)
    rho = float(np.sum(resid[1:] * resid[:-1]) / np.sum(resid ** 2)) if rms > 0 else 0.0
    widen = math.sqrt((1 + rho) / (1 - rho)) if 0 < rho < 1 else (1.0 if rho <= 0 else math.inf)
    err = widen * rms * np.sqrt(np.diag(np.linalg.inv(a.T @ a)))
    d = np.column_stack(drift)
    swing = {}
    for n, xv in zip(names, v):
        c, *_ = np.linalg.lstsq(d, xv, rcond=None)
        swing[n] = float(np.ptp(xv - d @ c) / 2)
    k0 = order + 1
    return ({n: float(coef[k0 + j]) for j, n in enumerate(names)},
            {n: float(err[k0 + j]) for j, n in enumerate(names)}, rms, swing)


def device_noise(names, values, prefix="onoise"):
    """Each device's noise density from ngspice's per-device .noise vectors.

    names, values: one point of the spectrum plot (noise with pts_per_summary).
    ngspice names a device's total PREFIX.m.PATH.MODEL (MOS, components after
    a '.') or PREFIX_r.PATH.ELEMENT (a resistor element, components after a
    '_'); a vector whose name begins another's and a separator is a total.
    Totals are summed as powers per instance path (a kit resistor's body and
    heads are one device). Returns {instance: V/rtHz}, largest first.
    """
    vals = dict(zip(names, values))
    keys = [n for n in vals if n.startswith(prefix) and n != f"{prefix}_spectrum"]
    ordered = sorted(keys)
    totals = []
    for i, n in enumerate(ordered):
        # Components sort right after their total
        nxt = ordered[i + 1] if i + 1 < len(ordered) else ""
        if nxt.startswith(n + ".") or nxt.startswith(n + "_"):
            totals.append(n)
    if not totals:
        raise MeasureError("no per-device noise vectors: .noise run without a summary?")
    out = {}
    for n in totals:
        # PREFIX.m.PATH.MODEL, PREFIX_r.PATH.ELEMENT or PREFIX_ELEMENT (bench level)
        parts = n.split(".")
        if parts[0] == prefix:
            # a MOS: its instance is the path above the model's device
            inst = ".".join(parts[2:-1])
        elif len(parts) > 1:
            # a resistor element; a kit resistor's body and heads make one device
            kit = parts[-1] in ("rbody", "rhead") and len(parts) > 2
            inst = ".".join(parts[1:-1] if kit else parts[1:])
        else:
            inst = n[len(prefix) + 1:]
        out[inst] = out.get(inst, 0.0) + float(vals[n]) ** 2
    return dict(sorted(((k, math.sqrt(p)) for k, p in out.items()), key=lambda kv: -kv[1]))
