#!/usr/bin/env python3
"""Measurements of the digqpre benches (numpy, scipy).

Each bench deck writes its waveforms with ngspice's wrdata (wr_singlescale,
wr_vecnames) into its run folder; this script, run as the bench's post
script, reads them from $SIGNOFF_DIR and prints the bench's figures as
"name = number". Conventions are the architecture's (Benches):

- the injection source steps DOWN by Q / 50 fF in 1 ns through 50 ohm;
  Q = 50 fF * |step|; an edge's time is the midpoint of its step;
- baseline: out just before the injection; peak = baseline - min(out);
- tpeak: from the injection edge's midpoint to the minimum of out;
- undershoot_pct = 100 * max(0, max(out over [t_peak, t_peak + 5 us])
  - baseline) / peak;
- rf_mohm = t(90 % -> 10 %) / (2.2 * Cf), on pre after 5 fC, Cf from
  the same run as the charge over pre's step (Cf with M2's junctions);
- inl_pct: largest residual from the least-squares line over 0..20 fC,
  in % of the line's full-scale span;
- settle_us: last time at which any stage is outside its tolerance of its
  operating point at full supply.

Where a figure can't be measured (no pulse, no crossing, a record too
short, a missing file or line) the script stops with a message and a
non-zero exit; it never prints a zero or an old value.
"""
import math
import os
import re
import sys

import numpy as np
from scipy import optimize, stats

CINJ = 50e-15          # injection capacitor of every bench, F
QE = 1.602176634e-19   # electron charge, C


class MeasureError(RuntimeError):
    """A figure that can't be measured from the waveform given."""


# ---------------------------------------------------------------- reading
def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and
    wr_vecnames: a header of names, then columns. Returns {name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file (did the run finish?)")
    with open(path) as f:
        lines = [line for line in f if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if not header or not rows:
        raise MeasureError(f"{path}: empty waveform file")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsed line ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape} columns against header {header}")
    return {name: data[:, i] for i, name in enumerate(header)}


def read_log_value(path, name):
    """The last 'name = number' line of an ngspice log (a value the deck
    printed in the same run, such as Cf or the integrated noise)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such log")
    pat = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*$")
    found = None
    with open(path) as f:
        for line in f:
            m = pat.match(line)
            if m:
                found = float(m.group(1))
    if found is None or not math.isfinite(found):
        raise MeasureError(f"{path}: no line '{name} = number'")
    return found


# ---------------------------------------------------------------- edges
def injection_edges(t, src, min_step=1e-3):
    """Times (midpoints) and sizes (V, negative = down) of the steps of the
    injection source. A step is a run of samples that moves by more than
    min_step V between two flat stretches."""
    t = np.asarray(t, float)
    src = np.asarray(src, float)
    if len(t) < 3:
        raise MeasureError("record too short to find an injection edge")
    moving = np.abs(np.diff(src)) > 1e-9
    edges = []
    i = 0
    n = len(moving)
    while i < n:
        if not moving[i]:
            i += 1
            continue
        j = i
        while j < n and moving[j]:
            j += 1
        v0, v1 = src[i], src[j]
        if abs(v1 - v0) >= min_step:
            vmid = 0.5 * (v0 + v1)
            seg_t, seg_v = t[i:j + 1], src[i:j + 1]
            order = np.argsort(seg_v)
            tmid = float(np.interp(vmid, seg_v[order], seg_t[order]))
            edges.append((tmid, v1 - v0))
        i = j
    if not edges:
        raise MeasureError("no injection edge in the source waveform")
    return edges


def charge_of_step(step_v):
    """Charge (C) injected by a step of the 50 ohm source into Cinj."""
    return CINJ * abs(step_v)


# ---------------------------------------------------------------- pulse
def baseline_at(t, v, t_edge, before=20e-9, span=50e-9):
    """Mean of v over [t_edge - before - span, t_edge - before]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    lo, hi = t_edge - before - span, t_edge - before
    if t[0] > lo:
        raise MeasureError("record starts after the baseline window")
    sel = (t >= lo) & (t <= hi)
    if sel.sum() < 2:
        return float(np.interp(hi, t, v))
    return float(np.mean(v[sel]))


def negative_pulse(t, v, t_edge, window, min_peak=1e-4):
    """Baseline, peak (baseline - min) and time of the minimum of a
    negative-going pulse within [t_edge, t_edge + window]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t[-1] < t_edge + window:
        raise MeasureError(f"record ends at {t[-1]:.4g} s, before the pulse window ends")
    base = baseline_at(t, v, t_edge)
    sel = (t >= t_edge) & (t <= t_edge + window)
    if sel.sum() < 3:
        raise MeasureError("too few samples in the pulse window")
    tw, vw = t[sel], v[sel]
    k = int(np.argmin(vw))
    peak = base - vw[k]
    if k == len(vw) - 1:
        raise MeasureError("out still falling at the end of the pulse window: no peak")
    if not peak > min_peak:
        raise MeasureError(f"no negative pulse (peak {peak:.3g} V)")
    # refine the minimum with a parabola through the three samples around it
    tp = tw[k]
    if 0 < k < len(vw) - 1:
        x = tw[k - 1:k + 2]
        y = vw[k - 1:k + 2]
        a, b, c = np.polyfit(x - tw[k], y, 2)
        if a > 0:
            dt = -b / (2 * a)
            if abs(dt) <= (x[2] - x[0]):
                tp = tw[k] + dt
                peak = base - (c - b * b / (4 * a))
    return base, float(peak), float(tp)


def undershoot_pct(t, v, t_edge, window=1e-6, tail=5e-6):
    """DR8: 100 * max(0, max(v over [t_peak, t_peak + tail]) - baseline) / peak."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    base, peak, tp = negative_pulse(t, v, t_edge, window)
    if t[-1] < tp + tail:
        raise MeasureError(f"record ends {t[-1] - tp:.3g} s after the peak, short of {tail:.3g} s")
    sel = (t >= tp) & (t <= tp + tail)
    over = float(np.max(v[sel]) - base)
    return 100.0 * max(0.0, over) / peak, base, peak, tp


# ---------------------------------------------------------------- decay
def fall_time_90_10(t, v, t_edge, window=50e-6):
    """90 % -> 10 % fall time of a positive step that decays back to its
    baseline (pre after a charge). Returns (t9010, amplitude, baseline)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    base = baseline_at(t, v, t_edge)
    sel = (t >= t_edge) & (t <= t_edge + window)
    if sel.sum() < 3:
        raise MeasureError("too few samples after the edge")
    tw, vw = t[sel], v[sel]
    k = int(np.argmax(vw))
    amp = vw[k] - base
    if not amp > 1e-4:
        raise MeasureError(f"no positive step on pre (amplitude {amp:.3g} V)")

    def crossing(level):
        after = vw[k:] - (base + level * amp)
        idx = np.nonzero(after <= 0)[0]
        if len(idx) == 0:
            raise MeasureError(f"pre never falls to {int(level * 100)} % of its step in the record")
        j = k + int(idx[0])
        if j == k:
            return float(tw[k])
        x0, x1 = tw[j - 1], tw[j]
        y0, y1 = vw[j - 1] - (base + level * amp), vw[j] - (base + level * amp)
        return float(x0 + (x1 - x0) * y0 / (y0 - y1))

    return crossing(0.1) - crossing(0.9), float(amp), base


def rf_from_fall(t9010, cf):
    """Feedback resistance of a single-pole decay: t90-10 = ln(9) R Cf ~ 2.2 R Cf."""
    if not (cf > 0 and t9010 > 0):
        raise MeasureError(f"bad fall time {t9010} s or Cf {cf} F")
    return t9010 / (2.2 * cf)


# ---------------------------------------------------------------- linearity
def inl_pct(q, peaks):
    """Largest residual from the least-squares line, in % of the line's
    span over the charge range. Returns (inl, slope, offset)."""
    q = np.asarray(q, float)
    y = np.asarray(peaks, float)
    if len(q) < 3 or len(q) != len(y):
        raise MeasureError("INL needs at least three charges with a peak each")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(q))):
        raise MeasureError("INL input holds a non-finite value")
    fit = stats.linregress(q, y)
    slope, offset = fit.slope, fit.intercept
    span = slope * (q.max() - q.min())
    if not span > 0:
        raise MeasureError("output does not grow with charge: no transfer to judge")
    res = y - (slope * q + offset)
    return float(100.0 * np.max(np.abs(res)) / span), float(slope), float(offset)


# ---------------------------------------------------------------- start-up
def settle_time(t, waves, finals, tols):
    """Last time at which any wave is outside final +- tol. Raises if a
    wave is still outside at the end of the record."""
    t = np.asarray(t, float)
    worst = t[0]
    for name, v in waves.items():
        bad = np.abs(np.asarray(v, float) - finals[name]) > tols[name]
        if bad[-1]:
            raise MeasureError(f"{name} has not settled by the end of the record "
                               f"({v[-1]:.4f} V against {finals[name]:.4f} V)")
        idx = np.nonzero(bad)[0]
        if len(idx):
            worst = max(worst, t[min(idx[-1] + 1, len(t) - 1)])
    return float(worst)


# ---------------------------------------------------------------- loops
def phase_margin(f, tloop):
    """Phase margin (deg) of the return ratio T(f) (complex, positive
    feedback sign convention removed: the loop is stable with T > 0 at
    low frequency). Uses the first fall of |T| through 1."""
    f = np.asarray(f, float)
    tloop = np.asarray(tloop, complex)
    mag = np.abs(tloop)
    if not mag[0] > 1:
        raise MeasureError(f"loop gain {mag[0]:.3g} at the lowest frequency: no loop")
    idx = np.nonzero(mag < 1)[0]
    if len(idx) == 0:
        raise MeasureError("loop gain never falls below 1 in the sweep")
    j = int(idx[0])
    lf = np.log(f[j - 1:j + 1])
    lm = np.log(mag[j - 1:j + 1])
    fc = math.exp(lf[0] + (lf[1] - lf[0]) * (0 - lm[0]) / (lm[1] - lm[0]))
    ph = np.unwrap(np.angle(tloop))
    ph = ph - 2 * np.pi * round(ph[0] / (2 * np.pi))
    phc = float(np.interp(math.log(fc), np.log(f), ph))
    return 180.0 + math.degrees(phc), fc, float(20 * math.log10(mag[0]))


# ---------------------------------------------------------------- benches
def _dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set: run as a bench post script")
    return d


def residual_pct(t, v, t_edge, base, peak, after=0.5e-6):
    """What the pulse leaves on out a time after the injection edge: 100 *
    (baseline - v(t_edge + after)) / peak, positive with the pulse's sign
    (the pole-zero's slow path, RV8)."""
    t = np.asarray(t, float)
    if t[-1] < t_edge + after:
        raise MeasureError(f"record ends {t[-1] - t_edge:.3g} s after the edge, short of {after:.3g} s")
    return 100.0 * (base - float(np.interp(t_edge + after, t, np.asarray(v, float)))) / peak


def post_pulse(d):
    w = read_wrdata(os.path.join(d, "pulse.dat"))
    (te, step), = injection_edges(w["time"], w["v(src)"])
    q = charge_of_step(step)
    base, peak, tp = negative_pulse(w["time"], w["v(out)"], te, window=1e-6)
    res = residual_pct(w["time"], w["v(out)"], te, base, peak)
    return {"peak_mv": 1e3 * peak, "gain_mv_fc": 1e3 * peak / (q * 1e15),
            "tpeak_ns": 1e9 * (tp - te), "baseline_v": base,
            "pz_residual_signed_pct": res, "pz_residual_pct": abs(res)}


LEAVES = {"xpre": "preamp", "xfbc": "fbcore", "xfbb": "fbbias", "xpz": "polezero",
          "xsh": "shaper", "xbuf": "buffer", "xbias": "bias"}


def read_ascii_raw(path):
    """Read an ngspice ASCII rawfile of one real-valued plot: (names, data)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such rawfile")
    with open(path) as f:
        lines = f.read().split("\n")
    try:
        nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        i = next(k for k, l in enumerate(lines) if l.startswith("Variables:"))
        names = [lines[i + 1 + k].split()[1] for k in range(nv)]
        j = next(k for k, l in enumerate(lines) if l.startswith("Values:"))
        tok = " ".join(lines[j + 1:]).split()
        vals = np.array([float(t.split(",")[0]) for t in tok], float)
        data = vals.reshape(npts, nv + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as exc:
        raise MeasureError(f"{path}: unparsed rawfile ({exc})") from exc
    return names, data


def noise_spectra(names, data):
    """Output noise power spectra (V^2/Hz) from the per-generator output
    noise densities (V/sqrt(Hz)) of ngspice's noise1 plot: the frequencies,
    the total, and the sum over each leaf of the channel (and over the
    bridged-T resistors, "rt", which are also in the shaper's). A device's
    total is skipped where its generators are listed; generators of one
    name are each counted."""
    f = data[:, 0]
    if names[0] != "frequency":
        raise MeasureError("the noise rawfile does not start with frequency")
    listed = set(names)
    power = {}
    total = None
    for i, n in enumerate(names):
        if n == "onoise_spectrum":
            total = data[:, i] ** 2
        if not n.startswith("onoise_") or n == "onoise_spectrum":
            continue
        if any(m.startswith(n + "_") for m in listed):
            continue
        parts = n.split(".")
        key = LEAVES.get(parts[2], "bench") if len(parts) > 3 and parts[1] == "xdut" else "bench"
        p = data[:, i] ** 2
        power[key] = power.get(key, 0.0) + p
        if key == "shaper" and parts[3].startswith("xrt"):
            power["rt"] = power.get("rt", 0.0) + p
    if total is None or not power:
        raise MeasureError("the noise rawfile holds no output noise spectra")
    return f, total, power


def noise_shares(names, data, per_v):
    """ENC share (e- rms) of each leaf of the channel and of the bridged-T
    resistors (noise_spectra, integrated over the sweep)."""
    f, total_s, spectra = noise_spectra(names, data)
    total = np.trapezoid(total_s, f)
    power = {k: np.trapezoid(v, f) for k, v in spectra.items()}
    parts_sum = sum(v for k, v in power.items() if k != "rt")
    if abs(parts_sum / total - 1) > 0.02:
        raise MeasureError(f"the generators add up to {parts_sum / total:.3f} of the total output noise power")
    return {f"enc_{k}_e": math.sqrt(v) * per_v for k, v in sorted(power.items())}


def post_noise(d):
    w = read_wrdata(os.path.join(d, "noise.dat"))
    (te, step), = injection_edges(w["time"], w["v(src)"])
    q = charge_of_step(step)
    base, peak, tp = negative_pulse(w["time"], w["v(out)"], te, window=1e-6)
    vn = read_log_value(os.path.join(d, "run.log"), "onoise_total_v")
    if not vn > 0:
        raise MeasureError(f"integrated output noise {vn} V")
    per_e = peak / (q / QE)
    out = {"enc_e": vn / per_e, "gain_mv_fc": 1e3 * peak / (q * 1e15)}
    names, data = read_ascii_raw(os.path.join(d, "noise1.raw"))
    out.update(noise_shares(names, data, 1.0 / per_e))
    return out


def post_decay(d):
    """Rf from the fall of pre. The capacitance that the decay sees is Cf
    with the junctions of M2 across it, so Cf is taken from the same run as
    the charge over pre's step (Q / dV); the MIM element's own value, which
    the deck prints as cf_ff, is given beside it."""
    w = read_wrdata(os.path.join(d, "decay.dat"))
    (te, step), = injection_edges(w["time"], w["v(src)"])
    q = charge_of_step(step)
    cf_mim = read_log_value(os.path.join(d, "run.log"), "cf_ff") * 1e-15
    t9010, amp, base = fall_time_90_10(w["time"], w["v(xdut.pre)"], te)
    cf = q / amp
    return {"rf_mohm": 1e-6 * rf_from_fall(t9010, cf), "fall_us": 1e6 * t9010,
            "pre_step_mv": 1e3 * amp, "cf_eff_ff": 1e15 * cf,
            "rf_mim_mohm": 1e-6 * rf_from_fall(t9010, cf_mim)}


def linearity_points(w):
    """Charges (fC) and output peaks (V) of a linearity record: the zero
    point from a window before the first injection, measured like the others
    (baseline minus minimum), then one point per injection edge."""
    edges = injection_edges(w["time"], w["v(src)"])
    t0 = edges[0][0] - 1.5e-6
    base0 = baseline_at(w["time"], w["v(out)"], t0)
    sel = (w["time"] >= t0) & (w["time"] <= t0 + 1e-6)
    qs, peaks = [0.0], [base0 - float(np.min(w["v(out)"][sel]))]
    for te, step in edges:
        _, peak, _ = negative_pulse(w["time"], w["v(out)"], te, window=1e-6)
        qs.append(charge_of_step(step) * 1e15)
        peaks.append(peak)
    return qs, peaks


def post_linearity(d):
    qs, peaks = linearity_points(read_wrdata(os.path.join(d, "linearity.dat")))
    inl, slope, _ = inl_pct(qs, peaks)
    return {"inl_pct": inl, "slope_mv_fc": 1e3 * slope, "points": float(len(qs))}


def post_tail(d):
    w = read_wrdata(os.path.join(d, "tail.dat"))
    (te, step), = injection_edges(w["time"], w["v(src)"])
    us, base, peak, tp = undershoot_pct(w["time"], w["v(out)"], te)
    return {"undershoot_pct": us, "peak20_mv": 1e3 * peak}


def post_swing(d):
    out = {}
    for tag in ("0", "100"):
        w = read_wrdata(os.path.join(d, f"swing{tag}.dat"))
        (te, step), = injection_edges(w["time"], w["v(src)"])
        _, peak, _ = negative_pulse(w["time"], w["v(out)"], te, window=1e-6)
        out[tag] = peak
    return {"gain_shift_pct": 100.0 * abs(out["100"] - out["0"]) / out["0"],
            "peak_0na_mv": 1e3 * out["0"], "peak_100na_mv": 1e3 * out["100"]}


def post_startup(d):
    w = read_wrdata(os.path.join(d, "startup.dat"))
    fin = read_wrdata(os.path.join(d, "startup_op.dat"))
    names = [n for n in w if n not in ("time", "v(vdd)")]
    if not names:
        raise MeasureError("startup.dat holds no stage")
    finals = {n: float(fin[n][0]) for n in names}
    tols = {n: 2e-3 for n in names}
    return {"settle_us": 1e6 * settle_time(w["time"], {n: w[n] for n in names}, finals, tols)}


def fit_biquad(f, h, fmax):
    """Fit H = A (1 + s tauz) / (1 + s tau0 / Q + (s tau0)^2) to a measured
    complex response up to fmax. Returns (Q, tau0, tauz, A)."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    sel = (f > 0) & (f <= fmax)
    if sel.sum() < 8:
        raise MeasureError("too few points below the fit's upper frequency")
    s = 2j * np.pi * f[sel]
    hm = h[sel]
    a0 = abs(hm[0]) * np.sign(hm[0].real)   # scale, with the amplifier's sign
    if not abs(a0) > 0:
        raise MeasureError("no response at the lowest frequency")

    def model(p):
        a, tz, t0, q = a0 * p[0], 1e-9 * p[1], 1e-9 * p[2], p[3]
        return a * (1 + s * tz) / (1 + s * t0 / q + (s * t0) ** 2)

    def resid(p):
        r = (model(p) - hm) / np.abs(hm)
        return np.concatenate([r.real, r.imag])

    best = None
    for t0 in (10.0, 30.0, 60.0):
        for q in (0.5, 0.7, 1.0):
            sol = optimize.least_squares(resid, [1.0, t0 / 1.4, t0, q],
                                         bounds=([0.1, 0.1, 1.0, 0.1], [10, 1e3, 1e3, 5]),
                                         x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
            if best is None or sol.cost < best.cost:
                best = sol
    rms = math.sqrt(2 * best.cost / (2 * sel.sum()))
    if rms > 0.05:
        raise MeasureError(f"the biquad does not fit the response (rms error {rms:.3f})")
    a, tz, t0, q = best.x
    return float(q), 1e-9 * float(t0), 1e-9 * float(tz), float(a * abs(a0))


def post_shaper_q(d):
    w = read_wrdata(os.path.join(d, "shaper_q.dat"))
    h = w["hre"] + 1j * w["him"]
    q, t0, tz, a = fit_biquad(w["frequency"], h, 5e6)
    return {"shaper_q": q, "tau0_ns": 1e9 * t0, "tauz_ns": 1e9 * tz, "rdc_kohm": 1e-3 * a}


def peak_drop_pct(charges, peaks):
    """Largest fall of the peak from one charge to the next larger one, in %
    of the smaller charge's peak; 0 where the peak never falls (RV1)."""
    q = np.asarray(charges, float)
    y = np.asarray(peaks, float)
    if len(q) < 2 or len(q) != len(y) or np.any(np.diff(q) <= 0):
        raise MeasureError("a charge sweep needs two or more growing charges with a peak each")
    if not np.all(y > 0):
        raise MeasureError("a charge of the sweep gave no pulse")
    return float(max(0.0, np.max(100.0 * (y[:-1] - y[1:]) / y[:-1])))


def post_overload(d):
    """RV1: the 5 .. 200 fC sweep (each edge adds the next charge), then
    5 fC 5 us after the largest. Each pulse's peak is measured within
    5 us of its edge against out just before it."""
    w = read_wrdata(os.path.join(d, "overload.dat"))
    edges = injection_edges(w["time"], w["v(src)"])
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} injection edges, not a sweep and its 5 fC follower")
    charges, peaks = [], []
    for te, step in edges:
        _, peak, _ = negative_pulse(w["time"], w["v(out)"], te, window=4.5e-6)
        charges.append(1e15 * charge_of_step(step))
        peaks.append(peak)
    sweep_q, sweep_p = charges[:-1], peaks[:-1]
    if abs(charges[-1] - charges[0]) > 0.01 * charges[0]:
        raise MeasureError("the last pulse is not the charge of the first")
    out = {"peak_drop_pct": peak_drop_pct(sweep_q, sweep_p),
           "recovery_err_pct": 100.0 * abs(peaks[-1] - peaks[0]) / peaks[0]}
    for qq, pp in zip(sweep_q, sweep_p):
        out[f"peak_{qq:.0f}fc_mv"] = 1e3 * pp
    return out


def largest_swing_within(t, v, t_from, t_to, window):
    """Largest max - min of v over any interval of length window that starts
    in [t_from, t_to]: what a peak-against-baseline measurement of that
    length can take for signal."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t[0] > t_from or t[-1] < t_to + window:
        raise MeasureError("the record does not hold the disturbance's windows")
    sel = (t >= t_from) & (t <= t_to + window)
    ts, vs = t[sel], v[sel]
    if len(ts) < 10:
        raise MeasureError("too few samples in the disturbance's windows")
    worst = 0.0
    j = 0
    for i in range(len(ts)):
        if ts[i] > t_to:
            break
        while j < len(ts) - 1 and ts[j + 1] <= ts[i] + window:
            j += 1
        seg = vs[i:j + 1]
        worst = max(worst, float(seg.max() - seg.min()))
    return worst


SUPPLY_WINDOW = 200e-9   # four peaking times: the length of one pulse measurement
SUPPLY_SPAN = 5e-6       # how long after each supply edge windows start


def post_supply(d):
    """RV5: in-band disturbance of a 20 mV supply step as input charge. The
    gain comes from the 5 fC pulse of the same run. The disturbance is the
    largest change of out within any 200 ns (four peaking times: what a
    measurement of one pulse against the baseline just before it can take
    for charge) among windows that start from 200 ns before to 5 us after
    each vdd edge; the slow shift of the rest level is supply_dc_vv's."""
    w = read_wrdata(os.path.join(d, "supply.dat"))
    (te, step), = injection_edges(w["time"], w["v(src)"])
    q = charge_of_step(step)
    _, peak, _ = negative_pulse(w["time"], w["v(out)"], te, window=1e-6)
    mv_per_fc = 1e3 * peak / (1e15 * q)
    t, vdd, out = w["time"], w["v(vdd)"], w["v(out)"]
    vedges = injection_edges(t, vdd, min_step=5e-3)
    if len(vedges) != 2 or not (vedges[0][1] > 0 > vedges[1][1]):
        raise MeasureError(f"vdd has {len(vedges)} edges, not a step up and back")
    worst = max(largest_swing_within(t, out, tv - SUPPLY_WINDOW, tv + SUPPLY_SPAN, SUPPLY_WINDOW)
                for tv, _ in vedges)
    return {"supply_fc": 1e3 * worst / mv_per_fc, "supply_mv": 1e3 * worst, "gain_mv_fc": mv_per_fc}


def post_enc_cdet(d):
    """ENC at each detector capacitance of the enc_cdet deck (the datasheet's
    curve): the noise bench's method, per capacitance; the deck prints
    cdet_pf_N and onoise_total_v_N and writes enc_cdet_N.dat."""
    log = os.path.join(d, "run.log")
    out = {}
    for i in range(4):
        pf = read_log_value(log, f"cdet_pf_{i}")
        vn = read_log_value(log, f"onoise_total_v_{i}")
        if not vn > 0:
            raise MeasureError(f"integrated output noise {vn} V at {pf:g} pF")
        w = read_wrdata(os.path.join(d, f"enc_cdet_{i}.dat"))
        (te, step), = injection_edges(w["time"], w["v(src)"])
        q = charge_of_step(step)
        _, peak, _ = negative_pulse(w["time"], w["v(out)"], te, window=1e-6)
        tag = f"{pf:g}pf".replace(".", "p")
        out[f"enc_{tag}_e"] = vn / (peak / (q / QE))
        out[f"gain_{tag}_mv_fc"] = 1e3 * peak / (q * 1e15)
    return out


POSTS = {"overload": post_overload, "supply": post_supply, "pulse": post_pulse, "noise": post_noise, "decay": post_decay,
         "linearity": post_linearity, "tail": post_tail, "swing": post_swing,
         "startup": post_startup, "shaper_q": post_shaper_q,
         "enc_cdet": post_enc_cdet}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print("usage: measure.py {" + ",".join(POSTS) + "}", file=sys.stderr)
        return 2
    try:
        figures = POSTS[argv[1]](_dir())
    except MeasureError as exc:
        print(f"measure.py {argv[1]}: can't measure: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
