"""Power-up bench post-processor."""

import os
import sys

import numpy as np

# Allow running as a plain script from the project's root
if not __package__:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.post import data_path, run_refusing  # noqa: E402
from meas.readers import read_figures, read_wrdata  # noqa: E402
from meas.waveform import (MIN_AMP_V, NS, MeasureError, checked_record,  # noqa: E402
                           envelope, release_time, ring_amplitude, t90)

ABOUT = """Read $SIGNOFF_DIR/powerup.dat (wrdata: time, v(xdut.tp), v(xdut.tn), rel, enr,
vdd_t, ...) and powerup_op.dat (EN's 50 % point, VDD's arrival, the seed) from
bench/powerup.sp, and print: REL and ENR when EN rises (rel_en_v, enr_en_v), the ring in
the ns before the seed and in the half ns after it (pre_seed_mv, seed_mv), the mean
per-cycle peak over the record's last 50 ns (amp_end_v), started (1 when that is at
least 0.35 V, the tune bench's dead-oscillator bound, else 0) and, where it started,
REL's rise after EN (t_rel_ns) and the start-up time after EN to 90 % of the final
amplitude (t90_ns, as the tune bench takes it, its growth checked against the seed
injected; refused, on stderr, where the envelope has not settled). A missing file or
column, or a truncated record, is an error (exit 1) and prints nothing."""

VECTORS = ("time", "v(xdut.tp)", "v(xdut.tn)", "rel", "enr", "vdd_t")
OP_NAMES = ("t_en_ns", "t_vdd_up_ns", "t_seed_ns", "qseed_c", "ctank_f")
WINDOW = 50 * NS


def at(t, y, tx):
    """y at time tx, interpolated; tx must lie in the record."""
    if not t[0] <= tx <= t[-1]:
        raise MeasureError(f"{tx / NS:g} ns is outside the record")
    return float(np.interp(tx, t, y))


def measure(record, op):
    """Figures of one power-up record: (dict name -> value, refusals)."""
    missing = [n for n in VECTORS if n not in record]
    if missing:
        raise MeasureError(f"powerup.dat: missing column {', '.join(missing)}")
    t, vp, vn, rel, enr, vdd_t = checked_record(*[record[n] for n in VECTORS])
    lost = [n for n in OP_NAMES if n not in op]
    if lost:
        raise MeasureError(f"powerup_op.dat: missing {', '.join(lost)}")
    t_en, t_seed = op["t_en_ns"] * NS, op["t_seed_ns"] * NS
    t_end = t[-1]
    if t_end < t_en + 200 * NS:
        raise MeasureError(f"truncated record: ends {(t_end - t_en) / NS:.1f} ns after EN, "
                           "under 200 ns")
    v = vp - vn
    out = {"rel_en_v": at(t, rel, t_en), "enr_en_v": at(t, enr, t_en)}
    # the ring in the ns before the seed and in the half ns after it: a start that
    # does not come from the seed shows as a pre-seed ring near or over the seed
    out["pre_seed_mv"] = 1e3 * ring_amplitude(t, v, t_seed - 1 * NS, span=1 * NS)
    out["seed_mv"] = 1e3 * ring_amplitude(t, v, t_seed, span=0.5 * NS)
    injected = op["qseed_c"] / op["ctank_f"]
    # Final amplitude: the mean per-cycle peak over the last 50 ns; a tank with no
    # whole cycle there has none
    try:
        tp, pk = envelope(t, v)
        sel = tp >= t_end - WINDOW
        final = float(pk[sel].mean()) if sel.any() else 0.0
    except MeasureError:
        final = 0.0
    if final == 0.0:
        final = float(np.ptp(v[t >= t_end - WINDOW]) / 2)
    out["amp_end_v"] = final
    out["started"] = 1.0 if final >= MIN_AMP_V else 0.0
    refused = []
    if out["started"]:
        # a figure that cannot be taken is refused (stderr), never a number
        for name, fn in (("t_rel_ns", lambda: (release_time(t, rel, vdd_t, t_en) - t_en) / NS),
                         ("t90_ns", lambda: t90(t, v, t_en, t_end, seed=injected))):
            try:
                out[name] = fn()
            except MeasureError as err:
                refused.append(f"{name}: {err}")
    return out, refused


def main(argv=None):
    if argv:
        if argv[0] in ("-h", "--help"):
            print(ABOUT)
            return {}, []
        raise MeasureError(f"no arguments are taken: {' '.join(argv)}")
    return measure(read_wrdata(data_path("powerup.dat")),
                   read_figures(data_path("powerup_op.dat")))


if __name__ == "__main__":
    sys.exit(run_refusing(main, "powerup_post", sys.argv[1:]))
