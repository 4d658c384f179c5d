"""Seed check of the start-up."""

import argparse
import glob
import math
import os
import subprocess
import sys

import numpy as np

# Allow running as a plain script from the project's root
if not __package__:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.post import emit  # noqa: E402
from meas.readers import columns, read_figures  # noqa: E402
from meas.waveform import (NS, MeasureError, envelope, final_amplitude,  # noqa: E402
                           seed_amplitude, t90)

ABOUT = """Run the tune bench at one corner with the full seed and with half of it,
and compare the shift of t90 at the lowest code with tau_growth * ln 2. A start
that grows from the seed moves by that much; one from round-off does not."""


def growth_tau(tp, pk, t_en, final, low=0.005, high=0.1):
    """Growth time constant (s) of the envelope between low and high of final.

    tp, pk: the per-cycle envelope (meas.waveform.envelope). The envelope is
    fitted by a straight line in log over the first rise through the band.
    Raises MeasureError when the band holds under 4 cycles.
    """
    sel = tp >= t_en
    tp, pk = tp[sel], pk[sel]
    above = np.flatnonzero(pk >= high * final)
    if above.size == 0:
        raise MeasureError("envelope never reaches the top of the growth band")
    stop = above[0]
    start = stop
    while start > 0 and pk[start - 1] >= low * final:
        start -= 1
    if stop - start < 4:
        raise MeasureError(f"only {stop - start} cycles in the growth band")
    slope = np.polyfit(tp[start:stop], np.log(pk[start:stop]), 1)[0]
    if slope <= 0:
        raise MeasureError("envelope does not grow in the growth band")
    return 1.0 / slope


# the tune bench injects the seed over 100 ps (12.5 ps edges, 75 ps flat): a cycle's
# peak inside that time is still the tank before the seed
SEED_WIDTH = 0.1 * NS


def env_min(tp, pk, t_seed, final):
    """Least envelope (V) after the seed's injection and before the growth passes 1 %
    of final."""
    sel = tp >= t_seed + SEED_WIDTH
    tp, pk = tp[sel], pk[sel]
    rise = np.flatnonzero(pk >= 0.01 * final)
    if rise.size == 0:
        raise MeasureError("envelope never rises above 1 % of final")
    return float(np.min(pk[: rise[0] + 1]))


def measure(path, t_en, t_end):
    # Read the lowest-code record and the seed's time that the bench states
    t, vp, vn = columns(path, 3)[:3]
    op = read_figures(os.path.join(os.path.dirname(path), "tune_lo_op.dat"))
    if "t_seed_ns" not in op:
        raise MeasureError(f"no t_seed_ns beside {path}")
    t_seed = op["t_seed_ns"] * NS
    v = vp - vn
    seed = seed_amplitude(t, v, t_seed, span=0.5 * NS)
    rise = t90(t, v, t_en, t_end, seed=seed)
    final, _ = final_amplitude(t, v, t_end)
    tp, pk = envelope(t, v)
    return rise, growth_tau(tp, pk, t_seed, final), env_min(tp, pk, t_seed, final)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="seedcheck", description=ABOUT)
    ap.add_argument("--corner", default="tt", help="one corner of signoff/corners.toml")
    ap.add_argument("--out", default=None, help="run folder (default build/seedcheck/CORNER)")
    ap.add_argument("--t-en-ns", type=float, default=2.0)
    # end of the tune bench's final window (bench/tune.sp, signoff/gamlo.toml)
    ap.add_argument("--t-settle-ns", type=float, default=450.0)
    ap.add_argument("--tolerance", type=float, default=0.5)
    ap.add_argument("--no-run", action="store_true", help="only measure an earlier run")
    a = ap.parse_args(argv)
    if "," in a.corner:
        raise MeasureError("seedcheck takes one corner")
    a.out = a.out or os.path.join("build", "seedcheck", a.corner)

    # Run the tune bench with both seeds
    if not a.no_run:
        print(f"seedcheck: tune at {a.corner}, seed 1 and 0.5", file=sys.stderr)
        cmd = ["signoff", "sim", "signoff/gamlo.toml", "tune", "--corner", a.corner,
               "--samples", "0", "--at", "seedscale=1,0.5", "--out", a.out]
        # Note a missed row: signoff sim's status covers the rows, not only the runs
        if subprocess.run(cmd).returncode != 0:
            print("seedcheck: signoff sim of tune exited non-zero (a row missed or a run failed); "
                  "the records of both seeds are still required", file=sys.stderr)

    # Find the two records
    found = {}
    for path in glob.glob(os.path.join(a.out, "**", "tune_lo.dat"), recursive=True):
        for tag, scale in (("full", "1"), ("half", "0.5")):
            if f"seedscale={scale}" in path or f"seedscale_{scale}" in path:
                found[tag] = path
    if set(found) != {"full", "half"}:
        raise MeasureError(f"records of both seeds not found under {a.out}: {sorted(found)}")
    t_en, t_end = a.t_en_ns * NS, a.t_settle_ns * NS
    full = measure(found["full"], t_en, t_end)
    half = measure(found["half"], t_en, t_end)

    # Compare the shift with the growth
    shift = half[0] - full[0]
    expect = full[1] * math.log(2) / NS
    figures = {"t90_full_ns": full[0], "t90_half_ns": half[0], "shift_ns": shift,
               "tau_growth_ns": full[1] / NS, "expected_shift_ns": expect,
               "env_min_full_mv": 1e3 * full[2], "env_min_half_mv": 1e3 * half[2]}
    emit(figures)
    if abs(shift - expect) > a.tolerance * expect:
        print(f"seedcheck: FAIL at {a.corner}: t90 moved {shift:.2f} ns, growth predicts "
              f"{expect:.2f} ns +/- {100 * a.tolerance:g} %: not a start from the seed",
              file=sys.stderr)
        return 1
    print(f"seedcheck: PASS at {a.corner}: the start grows from the seed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as err:
        print(f"seedcheck: error: {err}", file=sys.stderr)
        sys.exit(1)
