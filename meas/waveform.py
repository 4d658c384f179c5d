"""Oscillator waveform measurements."""

import math
from collections.abc import Mapping

import numpy as np

NS = 1e-9
BAND_V = 0.05          # hysteresis half-width, differential
MIN_AMP_V = 0.35       # below this the oscillator counts as dead
MIN_GROWTH_DB = 40.0   # a self-started oscillation grows this much
MIN_CYCLES = 20
SEED_SPAN = 1 * NS


class MeasureError(ValueError):
    """A record that cannot give a trustworthy figure."""


def checked_record(t, *vs):
    """Return finite float arrays, time strictly increasing.

    Samples that repeat the previous time (printed precision of a
    simulator's tiny steps) are dropped; time running backwards is an error.
    """
    # Convert and check shapes
    t = np.asarray(t, dtype=float)
    vs = [np.asarray(v, dtype=float) for v in vs]
    if t.ndim != 1 or t.size < 3:
        raise MeasureError(f"record too short: {t.size} samples")
    for v in vs:
        if v.shape != t.shape:
            raise MeasureError(f"column length {v.shape} differs from time {t.shape}")
    if not all(np.all(np.isfinite(a)) for a in [t, *vs]):
        raise MeasureError("record holds a non-finite sample")
    # Drop repeated times
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError("time runs backwards: garbled record")
    keep = np.r_[True, step > 0]
    return (t[keep], *[v[keep] for v in vs])


def _cover(t, t_start, t_stop):
    # Refuse windows outside the record
    if not t_start < t_stop:
        raise MeasureError(f"empty window [{t_start / NS:g}, {t_stop / NS:g}] ns")
    tol = 1e-6 * (t[-1] - t[0])
    if t_stop > t[-1] + tol:
        raise MeasureError(
            f"truncated record: ends at {t[-1] / NS:.3f} ns, window needs {t_stop / NS:.3f} ns")
    if t_start < t[0] - tol:
        raise MeasureError(
            f"record starts at {t[0] / NS:.3f} ns, after window start {t_start / NS:.3f} ns")


def _check_growth(amp, seed, min_growth_db=MIN_GROWTH_DB):
    # Compare against the seed
    if seed <= 0:
        return
    growth = 20 * math.log10(amp / seed) if amp > 0 else -math.inf
    if growth < min_growth_db:
        raise MeasureError(
            f"growth {growth:.1f} dB over seed {seed * 1e3:.3g} mV is under "
            f"{min_growth_db:g} dB: not a self-started oscillation")


def rising_crossings(t, v, band=BAND_V):
    """Times of rising zero crossings of v, counted through a hysteresis band.

    A crossing counts only after v has gone below -band and then above +band;
    its time is the last exact zero crossing before reaching +band, located by
    linear interpolation between the two samples around it.
    """
    t, v = checked_record(t, v)
    # Mark samples outside the band
    state = np.where(v > band, 1, np.where(v < -band, -1, 0))
    idx = np.flatnonzero(state)
    if idx.size < 2:
        return np.empty(0)
    s = state[idx]
    hits = idx[1:][(s[1:] == 1) & (s[:-1] == -1)]
    if hits.size == 0:
        return np.empty(0)
    # Find last zero crossing before each hit
    up = np.flatnonzero((v[:-1] <= 0) & (v[1:] > 0)) + 1
    k = up[np.searchsorted(up, hits, side="right") - 1]
    # Interpolate exact zero
    return t[k - 1] - v[k - 1] * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def envelope(t, v):
    """Per-cycle peak of |v|; returns (t_peak, peak).

    A cycle runs from one rising zero crossing of v to the next (no band, so
    a 1 mV seed is followed too); only whole cycles are reported. The peak is
    refined by a parabola through the top sample and its two neighbours.
    """
    t, v = checked_record(t, v)
    a = np.abs(v)
    up = np.flatnonzero((v[:-1] <= 0) & (v[1:] > 0)) + 1
    if up.size < 2:
        raise MeasureError("no whole cycle in the record: dead oscillator")
    # Label samples by cycle
    seg = np.searchsorted(up, np.arange(v.size), side="right")
    idx = np.flatnonzero((seg >= 1) & (seg < up.size))
    order = idx[np.lexsort((a[idx], seg[idx]))]
    last = np.r_[seg[order][1:] != seg[order][:-1], True]
    i = order[last]
    # Refine peaks by parabola
    i = np.clip(i, 1, v.size - 2)
    x0 = t[i - 1] - t[i]
    x2 = t[i + 1] - t[i]
    y0, y1, y2 = a[i - 1], a[i], a[i + 1]
    d0 = (y0 - y1) / x0
    d2 = (y2 - y1) / x2
    c = (d2 - d0) / (x2 - x0)
    b = d0 - c * x0
    concave = c < 0
    xv = np.where(concave, -b / np.where(concave, 2 * c, 1.0), 0.0)
    xv = np.clip(xv, x0, x2)
    yv = y1 + b * xv + c * xv * xv
    better = concave & (yv >= y1)
    return t[i] + np.where(better, xv, 0.0), np.where(better, yv, y1)


def seed_amplitude(t, v, t_en, span=SEED_SPAN):
    """Largest |v| in the first `span` after enable: the start-up seed."""
    t, v = checked_record(t, v)
    sel = (t >= t_en) & (t <= t_en + span)
    if not np.any(sel):
        raise MeasureError(f"no samples in the seed span after {t_en / NS:g} ns")
    return float(np.max(np.abs(v[sel])))


def ring_amplitude(t, v, t0, span):
    """Half the peak-to-peak of v in [t0, t0 + span]: the ringing there.

    A static differential offset (the pairs' mismatch current through the
    coil's few ohms) moves every sample alike and is no ringing, so unlike
    seed_amplitude it does not count here.
    """
    t, v = checked_record(t, v)
    sel = (t >= t0) & (t <= t0 + span)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"no samples in the span after {t0 / NS:g} ns")
    return float(np.ptp(v[sel]) / 2)


def _window_mean(tp, pk, t0, t1, what, min_points=5):
    # Average envelope in a window
    sel = (tp >= t0) & (tp <= t1)
    if np.count_nonzero(sel) < min_points:
        raise MeasureError(
            f"only {np.count_nonzero(sel)} cycles in {what} window "
            f"[{t0 / NS:g}, {t1 / NS:g}] ns: dead oscillator")
    return float(np.mean(pk[sel]))


def frequency(t, vp, vn, t_start, t_stop, t_en=None, seed=None, band=BAND_V,
              min_cycles=MIN_CYCLES, min_amp=MIN_AMP_V,
              min_growth_db=MIN_GROWTH_DB, center=False):
    """Frequency in Hz of v = vp - vn over a whole number of cycles.

    Cycles run from the first to the last rising crossing (see
    rising_crossings) inside [t_start, t_stop], all times in seconds.
    Raises MeasureError on a truncated record, fewer than `min_cycles`
    cycles, a mean per-cycle peak under `min_amp` in the window, or growth
    under `min_growth_db` over the seed. The seed is the largest |v| in the
    first ns after t_en (t_en defaults to the record's start) unless given.
    With center=True returns (f, t_mid), t_mid the middle of the counted
    cycles: the time at which a linearly drifting frequency equals f.
    """
    t, vp, vn = checked_record(t, vp, vn)
    _cover(t, t_start, t_stop)
    v = vp - vn
    # Check amplitude in window
    tp, pk = envelope(t, v)
    amp = _window_mean(tp, pk, t_start, t_stop, "frequency", min_points=1)
    if amp < min_amp:
        raise MeasureError(
            f"amplitude {amp:.4f} V in window is below {min_amp} V: dead oscillator")
    # Count whole cycles
    tc = rising_crossings(t, v, band)
    tc = tc[(tc >= t_start) & (tc <= t_stop)]
    if tc.size < min_cycles + 1:
        raise MeasureError(
            f"{max(tc.size - 1, 0)} cycles in window, need {min_cycles}")
    # Check growth over seed
    if seed is None:
        seed = seed_amplitude(t, v, t[0] if t_en is None else t_en)
    _check_growth(amp, seed, min_growth_db)
    f = (tc.size - 1) / (tc[-1] - tc[0])
    return (f, 0.5 * (tc[0] + tc[-1])) if center else f


def final_amplitude(t, v, t_end, window=50 * NS, prior=100 * NS,
                    max_drift=0.01, min_amp=MIN_AMP_V):
    """Final amplitude (mean per-cycle peak over [t_end - window, t_end]).

    Returns (final, drift): drift is (final - earlier) / final, the earlier
    mean taken over the `prior` span just before the final window; a
    positive drift means the amplitude is still growing. Raises MeasureError
    if |drift| >= max_drift (unsettled), if final < min_amp (dead), or if the
    record does not cover both windows (truncated).
    """
    t, v = checked_record(t, v)
    t_mid = t_end - window
    _cover(t, t_mid - prior, t_end)
    tp, pk = envelope(t, v)
    final = _window_mean(tp, pk, t_mid, t_end, "final")
    earlier = _window_mean(tp, pk, t_mid - prior, t_mid, "prior")
    if final < min_amp:
        raise MeasureError(
            f"final amplitude {final:.4f} V is below {min_amp} V: dead oscillator")
    drift = (final - earlier) / final
    if abs(drift) >= max_drift:
        raise MeasureError(
            f"unsettled: amplitude drift {100 * drift:+.2f} % is not within "
            f"{100 * max_drift:g} %")
    return final, drift


def t90(t, v, t_en, t_end, seed=None, level=0.9, min_growth_db=MIN_GROWTH_DB,
        **final_kw):
    """Start-up time in ns after t_en to `level` of the final amplitude.

    The time is the first one after which the per-cycle envelope stays at or
    above level * final up to t_end, interpolated between cycles. Final is
    final_amplitude(t, v, t_end) with its checks (settled, >= 0.35 V); growth
    of final over the seed (first ns after t_en, or given) must be at least
    `min_growth_db`. Raises MeasureError if the envelope never stays above.
    """
    t, v = checked_record(t, v)
    final, _ = final_amplitude(t, v, t_end, **final_kw)
    if seed is None:
        seed = seed_amplitude(t, v, t_en)
    _check_growth(final, seed, min_growth_db)
    # Keep envelope after enable
    tp, pk = envelope(t, v)
    sel = (tp >= t_en) & (tp <= t_end)
    tp, pk = tp[sel], pk[sel]
    goal = level * final
    below = np.flatnonzero(pk < goal)
    if below.size == 0:
        return (tp[0] - t_en) / NS
    j = below[-1]
    if j == tp.size - 1:
        raise MeasureError(f"envelope never stays above {100 * level:g} % of final")
    # Interpolate the last rise
    tx = tp[j] + (goal - pk[j]) * (tp[j + 1] - tp[j]) / (pk[j + 1] - pk[j])
    return (tx - t_en) / NS


def fine_step(f_a, f_b, codes=16):
    """Mean frequency step per code in kHz: |f_b - f_a| / codes, f in Hz."""
    if not (math.isfinite(f_a) and math.isfinite(f_b)) or codes <= 0:
        raise MeasureError("fine step needs two finite frequencies")
    return abs(f_b - f_a) / codes / 1e3


def fine_step_updown(before, mid, after, codes=16):
    """Fine step from a step up and back: (step_khz, drift_hz_per_s).

    before, mid, after: (f, t_mid) of three windows (frequency with
    center=True), the code stepped by `codes` between before and mid and
    back between mid and after. The frequency without the step at mid's
    time is interpolated between before and after, which cancels a linear
    drift; with windows placed symmetrically it is their mean, and the step
    is |f_mid - (f_before + f_after) / 2| / codes. The drift is the slope
    from before to after.
    """
    (fb, tb), (fm, tm), (fa, ta) = before, mid, after
    vals = [fb, tb, fm, tm, fa, ta]
    if not all(math.isfinite(x) for x in vals) or codes <= 0:
        raise MeasureError("fine step needs three finite frequencies and times")
    if not tb < tm < ta:
        raise MeasureError("fine step windows are not in the order before, mid, after")
    drift = (fa - fb) / (ta - tb)
    f_ref = fb + drift * (tm - tb)
    return abs(fm - f_ref) / codes / 1e3, drift


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids on the samples inside)."""
    t, y = checked_record(t, y)
    _cover(t, t0, t1)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"no samples in [{t0 / NS:g}, {t1 / NS:g}] ns")
    ts, ys = t[sel], y[sel]
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (ts[-1] - ts[0]))


def period_mean(t, y, period, t0, t1):
    """Means of y over a sliding window of one `period`: (t_mid, mean).

    The windows start every quarter period and lie inside [t0, t1]; with the
    carrier's period they take out the carrier and its harmonics (the 2f
    ripple on a tank's centre tap) and leave the slow part, also where the
    oscillation has not grown yet and has no crossings to count.
    """
    t, y = checked_record(t, y)
    _cover(t, t0, t1)
    if not 0 < period < t1 - t0:
        raise MeasureError(f"period {period / NS:g} ns does not fit in the window")
    area = np.r_[0.0, np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))]
    start = np.arange(t0, t1 - period, period / 4)
    mean = (np.interp(start + period, t, area) - np.interp(start, t, area)) / period
    return start + period / 2, mean


def worst(values, lower=None, upper=None):
    """Worst figure against a limit side; returns (key, value).

    values: a dict name -> figure, or a sequence (keys are then indices).
    upper only: max-type, the largest is worst. lower only: min-type, the
    smallest is worst. Both: a band, the least margin is worst, the margin
    being min((v - lower) / |lower|, (upper - v) / |upper|), negative outside.
    Ties go to the smallest key as text, so any input order gives the same
    answer. Raises MeasureError on an empty input or a non-finite figure.
    """
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise MeasureError("no figures to pick the worst from")
    vals = np.array([float(v) for _, v in items])
    if not np.all(np.isfinite(vals)):
        raise MeasureError("a figure is NaN or infinite")
    # Score badness by limit side
    if lower is None and upper is None:
        raise MeasureError("worst needs a lower or an upper limit")
    if lower is not None and upper is not None:
        if not lower < upper:
            raise MeasureError(f"band [{lower}, {upper}] is empty")
        low = (vals - lower) / (abs(lower) or 1.0)
        high = (upper - vals) / (abs(upper) or 1.0)
        bad = -np.minimum(low, high)
    elif upper is not None:
        bad = vals
    else:
        bad = -vals
    # Break ties by key
    k = min(range(len(items)), key=lambda n: (-bad[n], str(items[n][0])))
    return items[k][0], float(vals[k])


def release_time(t, rel, vdd, t_en):
    """Time of REL's first rising 50 % point after t_en, in s.

    rel and vdd are the records of the release node and the supply; the
    crossing of rel through vdd / 2 is interpolated between samples. A
    record where REL never rises after EN is an error.
    """
    t, rel, vdd = checked_record(t, rel, vdd)
    x = rel - vdd / 2
    up = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0) & (t[1:] > t_en))
    if up.size == 0:
        raise MeasureError(f"REL never rises after EN (ends at {rel[-1]:.3f} V, "
                           f"VDD {vdd[-1]:.3f} V): the release is missing from the record")
    k = up[0]
    return float(t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k]))


def after_release(name, t_start, t_rel, guard):
    """Refuse a window that starts less than `guard` after REL (all in s)."""
    if t_start - t_rel < guard:
        raise MeasureError(f"{name} window starts {(t_start - t_rel) / NS:.1f} ns after REL "
                           f"({t_rel / NS:.1f} ns), under the {guard / NS:g} ns guard: "
                           "the release falls too near it")
