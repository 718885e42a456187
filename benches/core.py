#!/usr/bin/env python3
"""Measurement of the core bench (benches/core.sp), in the style of
benches/measure.py: the deck writes its DC sweep with wrdata (wr_singlescale,
wr_vecnames) into its run folder; this script, run as the bench's post
script, reads it from $SIGNOFF_DIR and prints the figures as "name = number".

    python3 benches/core.py [K]          (K, the units of M3: default 16)

- ratio_err_pct: the largest |I(M3) / (K I(M2)) - 1| over pre - in from 5 to
  200 mV, in % (the locked row core_ratio); M2's current is sensed at in,
  M3's at shin (both flow out of the core there);
- ratio_min, ratio_max: the extremes of I(M3) / (K I(M2)) over the sweep;
- in_v: the input's level that in, shin and va sit at; vsg_m2p_mv: va - vg,
  the V_SG of M2' at I2';
- i_m2_na_lo, i_m2_na_hi: M2's current at the ends of the sweep.

Where a figure can't be measured (a missing file or column, a sweep that
does not span 5 .. 200 mV, a current that is zero or of the wrong sign) the
script stops with a message and a non-zero exit; it never prints a zero.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402

K_UNITS = 16
SWEEP = (5e-3, 200e-3)


def ratio_err_pct(dv, i_m3, i_m2, k, lo=SWEEP[0], hi=SWEEP[1]):
    """Largest deviation from 1 of i_m3 / (k i_m2) over lo <= dv <= hi, in %.
    Returns (err_pct, ratio_min, ratio_max). Both currents must keep one sign
    and be non-zero over the range (the same sign: both leave the core)."""
    dv = np.asarray(dv, float)
    i_m3 = np.asarray(i_m3, float)
    i_m2 = np.asarray(i_m2, float)
    if not (len(dv) == len(i_m3) == len(i_m2)) or len(dv) < 2:
        raise MeasureError("the sweep and the two currents differ in length or are too short")
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(i_m3)) and np.all(np.isfinite(i_m2))):
        raise MeasureError("a non-finite value in the sweep")
    tol = 1e-9
    if dv.min() > lo + tol or dv.max() < hi - tol:
        raise MeasureError(f"the sweep spans {dv.min():.4g} .. {dv.max():.4g} V, not {lo} .. {hi} V")
    if not k > 0:
        raise MeasureError(f"bad unit count k = {k}")
    sel = (dv >= lo - tol) & (dv <= hi + tol)
    a, b = i_m3[sel], i_m2[sel]
    if np.any(a == 0) or np.any(b == 0):
        raise MeasureError("a current is zero in the sweep: no ratio")
    sa, sb = np.sign(a), np.sign(b)
    if not (np.all(sa == sa[0]) and np.all(sb == sb[0]) and sa[0] == sb[0]):
        raise MeasureError("the two currents do not keep one and the same sign over the sweep")
    r = a / (k * b)
    return float(100.0 * np.max(np.abs(r - 1.0))), float(r.min()), float(r.max())


def post_core(d, k):
    w = read_wrdata(os.path.join(d, "core.dat"))
    need = ["v(dv)", "i(vsin)", "i(vssh)", "v(lvl)", "v(vg)", "v(va)"]
    missing = [n for n in need if n not in w]
    if missing:
        raise MeasureError(f"core.dat lacks {missing} (has {sorted(w)})")
    dv = w["v(dv)"]
    err, rmin, rmax = ratio_err_pct(dv, w["i(vssh)"], w["i(vsin)"], k)
    i2 = np.abs(w["i(vsin)"])
    return {"ratio_err_pct": err, "ratio_min": rmin, "ratio_max": rmax,
            "in_v": float(w["v(lvl)"][0]),
            "vsg_m2p_mv": 1e3 * float(w["v(va)"][0] - w["v(vg)"][0]),
            "i_m2_na_lo": 1e9 * float(np.interp(SWEEP[0], dv, i2)),
            "i_m2_na_hi": 1e9 * float(np.interp(SWEEP[1], dv, i2))}


def main(argv):
    if len(argv) > 2:
        print("usage: core.py [K]", file=sys.stderr)
        return 2
    try:
        k = int(argv[1]) if len(argv) == 2 else K_UNITS
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            raise MeasureError("SIGNOFF_DIR is not set: run as a bench post script")
        figures = post_core(d, k)
    except (MeasureError, ValueError) as exc:
        print(f"core.py: can't measure: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"core.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
