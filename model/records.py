#!/usr/bin/env python3
"""Long records on the digqpre model (model/digqpre.sv in Icarus Verilog),
the architecture's Model section: runs that are too long for the transistors.

    python3 model/records.py transfer --params FILE --corner C [--source TEXT]
    python3 model/records.py train    --params FILE --corner C [--source TEXT]

Each prints its figures as "name = number" and writes a short markdown
record, build/records/model-{transfer,train}-CORNER.md (run, date, corner,
parameter source and values, definitions, figures). Work folders are under
build/records/work/. Every figure comes from the model, never from the
transistors. Seeds and counts are fixed: the same parameter file gives the
same record. At most two vvp processes run at a time.

transfer: the peak at out for 0, 2 .. 200 fC (noise off), at each leakage of
--ileak, one run a leakage with the events 20 us apart. With kdc = k the
model's path from charge to out is linear by construction, so this line is
straight: its residual is no linearity figure of the circuit (the model has
no swing limit, no saturation, no body effect). The residual measures only
the slow path (kdc(I_f) - k) I_f, which follows the feedback's nonlinear G.

train: a Poisson train of 5 fC events at 1 MHz (numpy default_rng(1),
10,000 events from 2 us on), noise on (seed 1), at each leakage of --ileak.
Definitions (written into the record): see TRAIN_DEFINITIONS.
"""
import argparse
import datetime
import hashlib
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from icarus import DT, ModelError, read_params, run_model  # noqa: E402

QE = 1.602176634e-19
OUT = os.path.join(ROOT, "build", "records")

TRAIN_Q = 5e-15
TRAIN_RATE = 1e6
TRAIN_N = 10000
TRAIN_T0 = 2e-6
TRAIN_RNG_SEED = 1
NOISE_SEED = 1
NWIN = 5                     # isolation window, in peaking times before and after
DISTURBED_PCT = 2.0          # a reading off the lone pulse's peak by more than this is disturbed

TRAIN_DEFINITIONS = f"""\
- Events: a Poisson train, {TRAIN_Q*1e15:g} fC each as a 1 ns rectangle, {TRAIN_RATE/1e6:g} MHz mean rate,
  {TRAIN_N} events from {TRAIN_T0*1e6:g} us on, times from numpy's default_rng({TRAIN_RNG_SEED}); the
  model's series noise on (ENC = its parameter enc, seed {NOISE_SEED}). The leakage's own shot noise is
  not in the model.
- tpeak: from the event's edge midpoint (start + 0.5 ns) to the minimum of out, for one
  {TRAIN_Q*1e15:g} fC event alone, noise off, at the same leakage. P1: that lone event's peak.
- N = {NWIN}. Residual: the largest departure of that lone pulse from its baseline later than
  N tpeak after its start, in % of P1 (what an isolated event's neighbour can leave, at most).
- Reading of an event (as an ADC sampling at a fixed time): base = out at the event's start,
  sample = out at start + 0.5 ns + tpeak; peak = base - sample.
- Isolated: no other event within N tpeak before or after the event's start. Piled-up: not
  isolated (another event within N tpeak before or after).
- Spread: rms of the isolated events' peaks (population), and that rms over their mean, in %.
- Disturbed: an event whose peak is off P1 by more than {DISTURBED_PCT:g} % (about 4 x the
  noise's own spread at {TRAIN_Q*1e15:g} fC and ENC ~150 e-; counted over all events).
- Baseline shift: the mean of base over the isolated events less out's quiet level at the
  same leakage (no events, noise off), in mV and as charge (over P1 per {TRAIN_Q*1e15:g} fC);
  negative: below the quiet level, the pulse's direction. For comparison, slow_path: the mean
  that the pole-zero's slow path gives at DC, -gbuf rsh (kdc(I) - k) Q rate (0 when kdc = k).
  Leakage shift: the quiet level less out0 (= gbuf rsh kdc(I) I by the model's equations).
- Mean shift: out averaged over every step of the run less the quiet level: it holds the
  pulses' own area, as the shaper is DC-coupled.
"""


class RecordError(RuntimeError):
    pass


def kdc_of(P, i):
    """kdc(I) as the interface interpolates it (for the slow path's figure)."""
    if i <= 0:
        return P["kdc0"]
    if i < 50e-9:
        return P["kdc0"] + (P["kdc50"] - P["kdc0"]) * i / 50e-9
    return max(0.0, P["kdc50"] + (P["kdc100"] - P["kdc50"]) * (i - 50e-9) / 50e-9)


def git_rev():
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        rev = r.stdout.strip() or "unknown"
        d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
        return rev + (" (with uncommitted changes)" if d else "")
    except OSError:
        return "unknown"


def header(kind, args, extra):
    with open(args.params, "rb") as f:
        sha = hashlib.sha256(f.read()).hexdigest()[:16]
    P = read_params(args.params)
    lines = [f"# Model record: {kind}, corner {args.corner}", "",
             "Figures from the model (model/digqpre.sv in Icarus Verilog 13), not from the transistors.", "",
             f"- Run: `{' '.join(['python3', 'model/records.py'] + sys.argv[1:])}`, project revision {git_rev()}",
             f"- Date: {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')}",
             f"- Corner: {args.corner}",
             f"- Parameters: {os.path.relpath(os.path.abspath(args.params), ROOT)} (sha256 {sha}); source: {args.source}",
             f"- Model step: {DT*1e9:g} ns", ""]
    lines += extra
    lines += ["", "Parameters (SI):", "", "| " + " | ".join(P) + " |", "|" + "---|" * len(P),
              "| " + " | ".join(f"{v:.6g}" for v in P.values()) + " |", ""]
    return lines


def workdir(name):
    d = os.path.join(OUT, "work", name)
    os.makedirs(d, exist_ok=True)
    return d


def lone_pulse(params, q, il, name):
    """One event alone, noise off: P1, tpeak (from the edge midpoint), and the
    largest departure from the baseline later than NWIN tpeak after the start."""
    t0 = 2e-6
    P = read_params(params)
    tau_f = P["cf"] * P["rf0"]
    r = run_model(params, [(t0, q)], il, t0 + 20 * tau_f + 2e-6, workdir(name))
    t, out = r["t"], r["out"]
    base = float(np.interp(t0, t, out))
    sel = t >= t0
    i = int(np.argmin(out[sel]))
    p1 = base - float(out[sel][i])
    if not p1 > 0:
        raise RecordError(f"no negative-going pulse for {q:g} C at {il:g} A")
    tpk = float(t[sel][i]) - (t0 + 0.5e-9)
    late = t > t0 + NWIN * tpk
    residual = float(np.max(np.abs(out[late] - base))) / p1
    if abs(out[-1] - base) > 1e-6 * p1:
        raise RecordError("the lone pulse has not settled by the end of its run")
    return p1, tpk, residual, base


# ---- transfer -------------------------------------------------------------

def transfer_one(params, il):
    qs = np.arange(0, 201, 2) * 1e-15
    spacing = 20e-6
    t0 = 2e-6
    times = t0 + spacing * np.arange(len(qs))
    r = run_model(params, list(zip(times, qs)), il, times[-1] + spacing, workdir(f"transfer_{il:g}"),
                  wave=False, records=spacing * 0.9)
    rec = r["rec"]
    if len(rec) != len(qs) or not np.all(rec[:, 6] == 1):
        raise RecordError(f"transfer at {il:g} A: {len(rec)} complete records of {len(qs)}")
    base, mn = rec[:, 2], rec[:, 3]
    peak = base - mn
    return qs, peak, base


def cmd_transfer(args):
    leaks = [float(x) for x in args.ileak.split(",")]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda il: transfer_one(args.params, il), leaks))
    figures, rows, table = [], [], []
    for il, (qs, peak, base) in zip(leaks, res):
        tag = f"{il*1e9:g}na"
        sel = qs > 0
        gain = float(np.sum(peak[sel] * qs[sel]) / np.sum(qs[sel] ** 2))    # line through 0
        a, b = np.polyfit(qs[sel], peak[sel], 1)                              # least-squares line
        resid = peak[sel] - (a * qs[sel] + b)
        dev_pct = 100 * float(np.max(np.abs(resid))) / float(a * 200e-15 + b)
        drift = float(np.max(np.abs(base - base[0])))
        figures += [(f"gain_{tag}_mv_fc", gain * 1e-15 * 1e3), (f"peak200_{tag}_mv", peak[-1] * 1e3),
                    (f"line_dev_{tag}_pct", dev_pct), (f"baseline_drift_{tag}_uv", drift * 1e6)]
        table.append((il, qs, peak))
    for name, v in figures:
        print(f"{name} = {v:.6g}")
    extra = ["What: the peak at out (baseline before the event less the least out within 18 us after it)",
             "for 0, 2 .. 200 fC, one 1 ns event every 20 us, noise off, at each leakage below.", "",
             "With kdc = k the model's path from charge to out is linear by construction (its",
             "equations hold no swing limit, no saturation and no body effect), so the line is straight",
             "and its residual is no linearity figure of the circuit: line_dev is the largest residual",
             "from the least-squares line over 2..200 fC, in % of the line at 200 fC, and comes only from",
             "the slow path (kdc(I_f) - k) I_f, which follows the feedback's nonlinear G(I_f). In a pulse",
             "I_f grows nearly as exp(v / (n UT)) (G linear in I_f) and passes 100 nA within a few fC; kdc",
             "there is the interface's straight extension of the 50..100 nA points, so with a kdc that",
             "moves with the current the residual is that extension's, not a measured one. Beyond",
             "~20 fC the circuit's levels limit it (the architecture, level table); the model's do not.",
             "baseline_drift: the largest change of the baseline before an event over the sweep.", "",
             "| figure | value |", "|---|---|"]
    extra += [f"| {n} | {v:.6g} |" for n, v in figures]
    extra += ["", "Peaks (mV) at 0, 20, 50, 100, 200 fC:", ""]
    for il, qs, peak in table:
        pts = [float(peak[np.argmin(abs(qs - x * 1e-15))]) * 1e3 for x in (0, 20, 50, 100, 200)]
        extra.append(f"- {il*1e9:g} nA: " + ", ".join(f"{p:.4f}" for p in pts))
    lines = header("transfer (peak at out over 0..200 fC)", args, extra)
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, f"model-transfer-{args.corner}.md")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    with open(os.path.join(OUT, f"model-transfer-{args.corner}.csv"), "w") as f:
        f.write("# generated by model/records.py transfer: q_C " + " ".join(f"peak_V@{il:g}A" for il in leaks) + "\n")
        for i, q in enumerate(table[0][1]):
            f.write(f"{q:.3e} " + " ".join(f"{t[2][i]:.9e}" for t in table) + "\n")
    print(f"record: {os.path.relpath(path, ROOT)}")


# ---- train ----------------------------------------------------------------

def train_times():
    rng = np.random.default_rng(TRAIN_RNG_SEED)
    return TRAIN_T0 + np.cumsum(rng.exponential(1 / TRAIN_RATE, TRAIN_N))


def train_one(params, il):
    p1, tpk, residual, _ = lone_pulse(params, TRAIN_Q, il, f"lone_{il:g}")
    nwin = NWIN
    quiet = run_model(params, [], il, 200e-9, workdir(f"quiet_{il:g}"))["out"][-1]
    times = train_times()
    samp = 0.5e-9 + tpk
    r = run_model(params, [(t, TRAIN_Q) for t in times], il, times[-1] + 2e-6, workdir(f"train_{il:g}"),
                  noise=True, seed=NOISE_SEED, wave=False, records=samp + 1e-9, recsamp=samp)
    rec = r["rec"]
    if len(rec) != TRAIN_N or not np.all(rec[:, 6] == 1):
        raise RecordError(f"train at {il:g} A: {len(rec)} complete records of {TRAIN_N}")
    if not np.allclose(rec[:, 0], times, rtol=0, atol=1.5e-12):
        raise RecordError("the records' event times are not the train's")
    gap_before = np.diff(times, prepend=-np.inf)
    gap_after = np.diff(times, append=np.inf)
    iso = (gap_before > nwin * tpk) & (gap_after > nwin * tpk)
    base, sample = rec[:, 2], rec[:, 5]
    peak = base - sample
    pi = peak[iso]
    if len(pi) < 100:
        raise RecordError(f"only {len(pi)} isolated events")
    return dict(il=il, p1=p1, tpk=tpk, residual=residual, nwin=nwin, quiet=quiet,
                n=len(times), n_iso=int(iso.sum()), span=times[-1] - times[0],
                mean_iso=float(pi.mean()), rms_iso=float(pi.std()),
                piled_pct=100 * (1 - iso.mean()),
                disturbed_pct=100 * float(np.mean(np.abs(peak / p1 - 1) > DISTURBED_PCT / 100)),
                disturbed_iso_pct=100 * float(np.mean(np.abs(pi / p1 - 1) > DISTURBED_PCT / 100)),
                base_shift=float(base[iso].mean()) - quiet, mean_shift=r["mean_out"] - quiet,
                steps=r["steps"])


def cmd_train(args):
    P = read_params(args.params)
    leaks = [float(x) for x in args.ileak.split(",")]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda il: train_one(args.params, il), leaks))
    figures = []
    for d in res:
        tag = f"{d['il']*1e9:g}na"
        figures += [
            (f"rate_{tag}_mhz", (d["n"] - 1) / d["span"] / 1e6),
            (f"tpeak_{tag}_ns", d["tpk"] * 1e9),
            (f"residual_{tag}_pct", 100 * d["residual"]),
            (f"lone_peak_{tag}_mv", d["p1"] * 1e3),
            (f"isolated_{tag}", d["n_iso"]),
            (f"piled_{tag}_pct", d["piled_pct"]),
            (f"disturbed_{tag}_pct", d["disturbed_pct"]),
            (f"disturbed_isolated_{tag}_pct", d["disturbed_iso_pct"]),
            (f"peak_mean_{tag}_mv", d["mean_iso"] * 1e3),
            (f"peak_mean_err_{tag}_pct", 100 * (d["mean_iso"] / d["p1"] - 1)),
            (f"spread_{tag}_mv", d["rms_iso"] * 1e3),
            (f"spread_{tag}_pct", 100 * d["rms_iso"] / d["mean_iso"]),
            (f"spread_{tag}_e", d["rms_iso"] / d["p1"] * TRAIN_Q / QE),
            (f"leak_shift_{tag}_mv", (P["out0"] - d["quiet"]) * 1e3),
            (f"base_shift_{tag}_mv", d["base_shift"] * 1e3),
            (f"base_shift_{tag}_fc", d["base_shift"] / d["p1"] * TRAIN_Q * 1e15),
            (f"mean_shift_{tag}_mv", d["mean_shift"] * 1e3),
            (f"slow_path_{tag}_mv", -1e3 * P["gbuf"] * P["rsh"] * (kdc_of(P, d["il"]) - P["k"]) * TRAIN_Q
             * (d["n"] - 1) / d["span"]),
        ]
    for name, v in figures:
        print(f"{name} = {v:.6g}")
    extra = ["What: a 1 MHz Poisson train of 5 fC events at each leakage below; the bench writes one",
             "record per event (model/tb_digqpre.sv, +rec), so no waveform of the 10 ms is kept.", "",
             "Definitions:", "", TRAIN_DEFINITIONS, "| figure | value |", "|---|---|"]
    extra += [f"| {n} | {v:.6g} |" for n, v in figures]
    extra += ["", f"Steps simulated: {', '.join(str(d['steps']) for d in res)}.",
              "spread_*_e is the spread as charge (electrons): at 0 nA it should be near sqrt(2) x enc",
              "(base and sample each carry the series noise, nearly uncorrelated 50 ns apart) plus what",
              "neighbours further than the window leave."]
    lines = header("event train (1 MHz Poisson, 5 fC)", args, extra)
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, f"model-train-{args.corner}.md")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"record: {os.path.relpath(path, ROOT)}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("what", choices=["transfer", "train"])
    ap.add_argument("--params", required=True, help="the model's parameter file")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--source", default="given on the command line",
                    help="where the parameter file comes from, for the record")
    ap.add_argument("--ileak", default="0,5e-8", help="leakages, A, comma-separated")
    args = ap.parse_args()
    if not os.path.isfile(args.params):
        print(f"records: no parameter file {args.params}", file=sys.stderr)
        return 1
    try:
        (cmd_transfer if args.what == "transfer" else cmd_train)(args)
    except (ModelError, RecordError) as exc:
        print(f"records: {args.what} failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
