#!/usr/bin/env python3
"""Generator of the plots in doc/ (make plots, make datasheet), from the
last `signoff run signoff/digqpre.toml` in build/signoff/digqpre/ and, for
the ENC against the detector capacitance, from `make enc_cdet` (a signoff
sim of the bench enc_cdet at tt). Each plot names the run it was drawn from
(signoff run RUN_ID: the start of its report.json's sha256, or the run
log's for a signoff sim) and what the run simulated (from the cells.spice
of its run folders: the leaves' schematics with fbcore's extracted layout),
and records the same in the PNG's text chunk "Source", which
scripts/datasheet.py checks against the run.

  doc/pulse.png       out after 5 fC at the five corners (pulse bench)
  doc/tail.png        out after 20 fC at 50 nA, 5 us, at the five corners (tail bench)
  doc/linearity.png   out's peak for 0..20 fC at tt, 0 and 50 nA (linearity bench)
  doc/inl.png         residuals from the line, % of full scale, same points
  doc/noise.png       output noise density at out at tt, total and by leaf (noise bench)
  doc/rf_leakage.png  Rf at 0, 50, 100 nA at the five corners (the model bench's block runs)
  doc/enc_cdet.png    ENC at 0.5 .. 2 pF at tt (enc_cdet bench; `plots.py enc_cdet`)

With no argument it draws every plot of the signoff run; with names, those.
A plot whose run files are missing is not drawn: the script says why and
exits non-zero after drawing the others.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import measure as m  # noqa: E402
import runfiles as rf  # noqa: E402

RUN = os.path.join(rf.CHANNEL, "spec")
CONFIG = os.path.join("signoff", "digqpre.toml")
CORNERS = rf.CORNERS


def run_name():
    return f"signoff run {rf.run_id(rf.CHANNEL)}"


def source_tag():
    return f"{rf.CHANNEL} report.json {rf.run_id(rf.CHANNEL)}"


def netlist(bench):
    return rf.netlist_label(rf.bench_folders(rf.CHANNEL, bench))


def limit(row, key):
    """A row's bound from the configuration (signoff/digqpre.toml and the
    locked limits it includes), for the dashed lines."""
    r = rf.spec_row(rf.config(CONFIG), row)
    if key not in r:
        raise rf.RunFileError(f"row {row} has no {key}")
    return r[key]


def title(what, bench, netlist_label, run):
    return f"{what}\n{netlist_label} ({bench} bench, {run})"


def save(fig, png, source):
    fig.tight_layout()
    fig.savefig(os.path.join("doc", png), metadata={"Source": source})
    plt.close(fig)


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
    ax.set_title(title, fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, png, source_tag())


def pulse():
    corners("pulse", "pulse.dat", 1e9, "time after the injection edge (ns)", "out - baseline (mV)",
            title("out after 5 fC into 1 pF, five corners", "pulse", netlist("pulse"), run_name()),
            "pulse.png", xlim=(-20, 400))


def tail():
    corners("tail", "tail.dat", 1e6, "time after the injection edge (us)", "out - baseline (% of peak)",
            title("tail after 20 fC at 50 nA, five corners (dashed: the undershoot row's limit)", "tail",
                  netlist("tail"), run_name()), "tail.png",
            relative=True, ylim=(-5, 5), line=limit("undershoot", "max"))


LIN = (("tt_ileak_0", "0 nA"), ("tt_ileak_5e-08", "50 nA"))


def linearity():
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for where, label in LIN:
        w = m.read_wrdata(os.path.join(RUN, "linearity", where, "linearity.dat"))
        qs, peaks = m.linearity_points(w)
        inl, _, _ = m.inl_pct(qs, peaks)
        peaks = [1e3 * p for p in peaks]
        ax.plot(qs, peaks, "o-", label=f"{label}: INL {inl:.2f} %")
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("output peak (mV)")
    ax.set_title(title("output peak against charge at tt", "linearity", netlist("linearity"), run_name()),
                 fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "linearity.png", source_tag())


def inl():
    """Residuals of the linearity points from their least-squares line, in %
    of the line's full-scale span (the measure of the row inl)."""
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for where, label in LIN:
        w = m.read_wrdata(os.path.join(RUN, "linearity", where, "linearity.dat"))
        qs, peaks = m.linearity_points(w)
        value, slope, offset = m.inl_pct(qs, peaks)
        q = np.asarray(qs)
        span = slope * (q.max() - q.min())
        res = 100.0 * (np.asarray(peaks) - (slope * q + offset)) / span
        ax.plot(q, res, "o-", label=f"{label}: INL {value:.2f} %")
    bound = limit("inl", "max")
    ax.axhline(bound, color="k", lw=0.8, ls="--")
    ax.axhline(-bound, color="k", lw=0.8, ls="--")
    ax.axhline(0.0, color="k", lw=0.5)
    ax.set_ylim(-1.5 * bound, 1.5 * bound)
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("residual from the line (% of full scale)")
    ax.set_title(title("INL at tt: residual from the least-squares line (dashed: the row's limit)", "linearity",
                       netlist("linearity"), run_name()), fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "inl.png", source_tag())


def noise():
    """The output noise density at out at tt, and each leaf's part of it,
    from the noise bench's per-generator spectra (noise1.raw)."""
    d = os.path.join(RUN, "noise", "tt")
    names, data = m.read_ascii_raw(os.path.join(d, "noise1.raw"))
    f, total, leaves = m.noise_spectra(names, data)
    enc = rf.figure(rf.log_figures(d), "enc_e", d)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.loglog(f, 1e9 * np.sqrt(total), "k", lw=1.6, label=f"total (ENC {enc:.0f} e-)")
    for leaf in ("preamp", "fbcore", "shaper", "buffer", "bias"):
        if leaf not in leaves:
            raise m.MeasureError(f"{d}/noise1.raw: no generator of {leaf}")
        ax.loglog(f, 1e9 * np.sqrt(leaves[leaf]), lw=1, label=leaf)
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(1e-2 * 1e9 * np.sqrt(total.max()), 3 * 1e9 * np.sqrt(total.max()))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise at out (nV/sqrt(Hz))")
    ax.set_title(title("output noise density at out, tt, 1 pF, no leakage (.noise)", "noise", netlist("noise"),
                       run_name()), fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    save(fig, "noise.png", source_tag())


RF_POINTS = ((0.0, "rf0_mohm"), (50.0, "rf50_mohm"), (100.0, "rf100_mohm"))


def rf_leakage():
    """Rf against leakage at the five corners, from the model bench's block
    simulations (the preamp with fbcore and fbbias at 0, 50 and 100 nA), as
    it prints them in its run folders."""
    folders = rf.bench_folders(rf.CHANNEL, "model")
    if not folders:
        raise rf.RunFileError(f"{RUN}/model/ holds no run folder: the signoff run had no model bench, "
                              "so Rf against leakage can't be drawn")
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for c in CORNERS:
        d = os.path.join(RUN, "model", c)
        figs = rf.log_figures(rf.need(d))
        ys = [rf.figure(figs, name, d) for _, name in RF_POINTS]
        ax.plot([x for x, _ in RF_POINTS], ys, "o-", label=c)
    ax.set_xlabel("leakage current (nA)")
    ax.set_ylabel("Rf (MOhm)")
    ax.set_title(title("Rf against leakage, five corners (block runs of the model bench)", "model",
                       netlist("model"), run_name()), fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "rf_leakage.png", source_tag())


def enc_cdet():
    """ENC at 0.5, 1, 1.5 and 2 pF at tt, from `make enc_cdet`."""
    d = rf.ENC_CDET
    log = rf.need(os.path.join(d, "run.log"))
    figs = rf.log_figures(d)
    pts = []
    for i in range(4):
        pf = rf.figure(figs, f"cdet_pf_{i}", d)
        tag = f"{pf:g}pf".replace(".", "p")
        pts.append((pf, rf.figure(figs, f"enc_{tag}_e", d)))
    label = rf.netlist_label([d])
    name = f"signoff sim {rf.file_id(log)}"
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot([p for p, _ in pts], [e for _, e in pts], "o-", label="tt, no leakage")
    bound = limit("enc", "max")
    ax.axhline(bound, color="k", lw=0.8, ls="--", label="the enc row's limit (at 1 pF)")
    ax.set_ylim(0, 1.25 * max(bound, max(e for _, e in pts)))
    ax.set_xlabel("detector capacitance (pF)")
    ax.set_ylabel("ENC (e- rms)")
    ax.set_title(title("ENC against the detector capacitance at tt, no leakage (.noise)", "enc_cdet", label, name),
                 fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "enc_cdet.png", f"{d} run.log {rf.file_id(log)}")


SIGNOFF_PLOTS = {"pulse": pulse, "tail": tail, "linearity": linearity, "inl": inl, "noise": noise,
                 "rf_leakage": rf_leakage}
PLOTS = dict(SIGNOFF_PLOTS, enc_cdet=enc_cdet)


def main(argv):
    names = argv[1:] or list(SIGNOFF_PLOTS)
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        print(f"plots.py: no plot {', '.join(unknown)}; plots: {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    if any(n in SIGNOFF_PLOTS for n in names) and not os.path.isdir(RUN):
        print(f"plots.py: {RUN} is missing: run `signoff run signoff/digqpre.toml` first", file=sys.stderr)
        return 1
    os.makedirs("doc", exist_ok=True)
    failed = []
    for n in names:
        try:
            PLOTS[n]()
            print(f"plots.py: wrote doc/{n}.png")
        except (rf.RunFileError, m.MeasureError) as exc:
            print(f"plots.py: doc/{n}.png not drawn: {exc}", file=sys.stderr)
            failed.append(n)
    if failed:
        print(f"plots.py: FAIL: {len(failed)} plot(s) not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
