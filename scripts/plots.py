#!/usr/bin/env python3
"""Generator of the plots in doc/ (make plots), from the waveforms that the
last `signoff run signoff/digqpre.toml` left in build/signoff/digqpre/spec.
Every plot is of the leaves' schematics with fbcore's extracted layout (C
only, release 0.2) and names the run folder it was drawn from.

  doc/pulse.png      out after 5 fC at the five corners (pulse bench)
  doc/linearity.png  out for 0..20 fC at tt, 0 and 50 nA (linearity bench)
  doc/tail.png       out after 20 fC at 50 nA, 5 us, at the five corners (tail bench)
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure as m  # noqa: E402

RUN = os.path.join("build", "signoff", "digqpre", "spec")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def load(bench, where, name):
    path = os.path.join(RUN, bench, where, name)
    w = m.read_wrdata(path)
    (te, _), *_ = m.injection_edges(w["time"], w["v(src)"])
    return w, te


def corners(bench, dat, xscale, xlabel, ylabel, title, png, relative=False, ylim=None, xlim=None, line=None):
    """out minus its baseline at the five corners, in mV or in % of the peak."""
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for c in CORNERS:
        w, te = load(bench, c, dat)
        base = m.baseline_at(w["time"], w["v(out)"], te)
        scale = 1e3
        if relative:
            _, peak, _ = m.negative_pulse(w["time"], w["v(out)"], te, 1e-6)
            scale = 100 / peak
        ax.plot((w["time"] - te) * xscale, (w["v(out)"] - base) * scale, label=c)
    if xlim:
        ax.set_xlim(*xlim)
    if ylim:
        ax.set_ylim(*ylim)
    if line is not None:
        ax.axhline(line, color="k", lw=0.8, ls="--")
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join("doc", png))


def pulse():
    corners("pulse", "pulse.dat", 1e9, "time after the injection edge (ns)", "out - baseline (mV)",
            "5 fC into 1 pF, schematic + extracted core (pulse bench, signoff run)", "pulse.png", xlim=(-20, 400))


def tail():
    corners("tail", "tail.dat", 1e6, "time after the injection edge (us)", "out - baseline (% of peak)",
            "tail after 20 fC at 50 nA, schematic + extracted core (tail bench, signoff run)", "tail.png",
            relative=True, ylim=(-5, 5), line=2)


def linearity():
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for where, label in (("tt_ileak_0", "0 nA"), ("tt_ileak_5e-08", "50 nA")):
        w = m.read_wrdata(os.path.join(RUN, "linearity", where, "linearity.dat"))
        qs, peaks = m.linearity_points(w)
        inl, _, _ = m.inl_pct(qs, peaks)
        peaks = [1e3 * p for p in peaks]
        ax.plot(qs, peaks, "o-", label=f"{label}: INL {inl:.2f} %")
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("output peak (mV)")
    ax.set_title("transfer at tt, schematic + extracted core (linearity bench, signoff run)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join("doc", "linearity.png"))


if __name__ == "__main__":
    if not os.path.isdir(RUN):
        sys.exit(f"plots.py: {RUN} is missing: run `signoff run signoff/digqpre.toml` first")
    os.makedirs("doc", exist_ok=True)
    pulse()
    tail()
    linearity()
