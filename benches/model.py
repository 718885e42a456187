#!/usr/bin/env python3
"""The model bench: the real-number model's parameters from block
simulations at the corner judged, the model on a 10 fC event against the
transistor channel on the same event (the architecture, Model; the model's
interface).

usage: python3 benches/model.py   (a signoff command bench)

Every deck is written into the run folder ($SIGNOFF_DIR) and includes the
corner's header ($SIGNOFF_HEADER) and the cells signoff wrote
($SIGNOFF_NETLIST), so each block simulation runs at the corner judged, on
the extracted fbcore (nets only are probed inside it). Each block runs with
its real neighbours as source and load; bench fixtures are ideal sources
that hold a node or inject, and the top's estimated wire loads (read from
spice/digqpre.spice) on the nets that the block deck holds. No block
simulation uses the 10 fC channel runs that the model is compared with.

a. preamp: bias, preamp, fbcore, fbbias, polezero, 1 pF detector; shin held
   at the shaper's input level (b's operating point) by a source whose
   current is the current into shin. A small charge QS at 0, 50, 100 nA:
     tpre = pre's 10-90 % rise / 2.2 (0 nA), made exact for the model's
            equations: the one pole whose response to the 1 ns edge, with
            the decay tau, rises 10-90 % as pre did (the decay lowers the
            top, so the plain ratio comes ~6 % short);
     tau  = pre's decay, a log-linear fit over the tail from 80 % to 30 % of
            its top, past five tpre;
     cf   = QS / pre's step, the step being the tail's fit back at the edge
            times (1 - tpre/tau) (the rise's own lag; 0 nA);
     rf   = tau / cf at each leakage (one cf, as the model has);
     kdc, k from the charge into shin q(t): after the rise the model gives
            q(t) = kdc QS - (kdc - k) cf dv(t), so two times t1 (ten tpre
            after the edge) and t2 (pre down to 5 % of its step) give
            kdc = (q2 + v2 (q2 - q1) / (v1 - v2)) / QS (the total charge into
            shin over the charge) and k = kdc - (q2 - q1) / (cf (v1 - v2))
            (the fast charge over the charge; 0 nA).
b. shaper: bias, shaper, C1 (polezero) from shin to a quiet node, the buffer
   and the 1 pF ADC capacitor as load; an AC current into shin:
     rsh, tau0, q, tauz from sha (benches/measure.py's fit_biquad up to
     5 MHz, as the shaper_q bench; its rms residual printed and bounded);
     tau1 from sho/sha (one pole fitted up to 10 MHz, residual bounded);
     sha0 = sho at the operating point, and shin's level for a.
c. buffer: bias, buffer, 1 pF ADC capacitor; sho from a source at sha0 with
   ac 1: gbuf (|out/sho| at 10 kHz), out0 (operating point).
d. .noise on the channel as the noise bench (its deck, benches/noise.sp,
   with the includes written out; measure.py's noise post): enc.
e. model.params in the run folder, then the model in Icarus
   (model/icarus.py's run_model) on 10 fC at 0 and at 50 nA, noise off.
f. the transistor channel: 10 fC (a 0.2 V step on the 50 fF injection
   capacitor through 50 ohm, 1 ns edge) at 0 and at 50 nA.
Peaks of model and transistors alike: baseline - min(out) (measure.py).

Prints peak_err_pct (0 nA; the row), peak_err50_pct, peak_model_mv,
peak_tr_mv, peak_model50_mv, peak_tr50_mv, each parameter in the
interface's units, and pz_k_err_pct = 100 |k / kdc0 - 1| (the pole-zero's
fast path against its slow path, RV8). Any failed simulation, measurement, fit or model run
ends the bench with a message and exit status 1; nothing is printed then.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from measure import (MeasureError, baseline_at, fit_biquad, injection_edges,  # noqa: E402
                     negative_pulse, post_noise, read_wrdata)

QS = 1e-15          # small charge of the preamp's block runs, C (1 fC: pre steps ~9 mV)
Q10 = 10e-15        # the compared event, C
CINJ = 50e-15       # injection capacitor of the benches
T_EDGE = 2.0e-6     # the 10 fC edge starts here (channel and model alike), s
T_EDGE_A = 0.5e-6   # the small charge's edge in the preamp's block, s
JOBS = 2            # ngspice runs at once (the machine's cores are shared)

NAMES = ["cf", "k", "rf0", "rf50", "rf100", "kdc0", "kdc50", "kdc100", "tpre", "rsh",
         "tau0", "q", "tauz", "tau1", "sha0", "gbuf", "out0", "enc"]


class BenchError(RuntimeError):
    """A simulation, measurement, fit or model run that failed."""


# ---------------------------------------------------------------- decks
HEAD = """model bench, block {block}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Xbias iref ib_pre ib_fb ib_sh ib_buf vdd 0 bias
"""

# b: the shaper alone, C1 to a quiet node, the buffer as its load
DECK_SHAPER = HEAD + """* bias outputs of the blocks that are not here: held at vdd (each is its own
* cascoded mirror output; the others do not see it)
Vnc1 ib_pre vdd 0
Vnc2 ib_fb vdd 0
Xsh   shin sho ib_sh vdd 0 shaper
Xbuf  sho out ib_buf vdd 0 buffer
* C1 (polezero) as the source impedance of shin, its other plate on a quiet
* node (cap_cmim is linear in the kit's model: the node's level does not matter)
Xpz   pq shin polezero
Vpq   pq 0 0
XCadc out 0 cap_cmim w=25.8u l=25.8u
{loads}
* bench probe: AC current into shin
Iq 0 shin dc 0 ac 1
.control
op
let x = v(shin)
echo "op_shin_v = $&x"
let x = v(xsh.sha)
echo "op_sha_v = $&x"
let x = v(sho)
echo "op_sho_v = $&x"
save v(xsh.sha) v(sho)
ac dec 40 1k 1g
let hre = real(v(xsh.sha))
let him = imag(v(xsh.sha))
let ore = real(v(sho))
let oim = imag(v(sho))
set wr_singlescale
set wr_vecnames
wrdata shaper.dat hre him ore oim
.endc
.end
"""

# a: the preamp with its feedback, shin held at the shaper's input level
DECK_PREAMP = HEAD + """Vnc3 ib_sh vdd 0
Vnc4 ib_buf vdd 0
Xpre  in pre ib_pre pbf nbf vcp vdd 0 preamp
Xfbc  in pre shin vg va vd 0 fbcore
Xfbb  va vg vd ib_fb pbf nbf vcp vdd 0 fbbias
Xpz   pre shin polezero
* the shaper's virtual ground at its own level (block b); i(vshin) is the
* current into shin
Vshin shin 0 {shin0:.6f}
{loads}
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 {te:.4g} 0 {te1:.6g} {step:.6g})
.control
* kdc: the DC transfer from the leakage into shin, from operating points
* 1 nA apart around 0, 50 and 100 nA
{ops}
alter ileak dc = 0
save v(src) v(pre) i(vshin)
set wr_singlescale
set wr_vecnames
tran 0.5n {tstop0:.4g} 0 1n
wrdata pre0.dat v(src) v(pre) i(vshin)
alter ileak dc = 50n
tran 0.5n {tstop1:.4g} 0 1n
wrdata pre50.dat v(src) v(pre) i(vshin)
alter ileak dc = 100n
tran 0.5n {tstop1:.4g} 0 1n
wrdata pre100.dat v(src) v(pre) i(vshin)
.endc
.end
"""

# c: the buffer alone, its input from a source at the shaper's rest level
DECK_BUFFER = HEAD + """Vnc1 ib_pre vdd 0
Vnc2 ib_fb vdd 0
Vnc3 ib_sh vdd 0
Xbuf  sho out ib_buf vdd 0 buffer
Vsho  sho 0 dc {sha0:.6f} ac 1
XCadc out 0 cap_cmim w=25.8u l=25.8u
{loads}
.control
op
let x = v(out)
echo "op_out_v = $&x"
save v(out)
ac dec 20 1k 100meg
let gre = real(v(out))
let gim = imag(v(out))
set wr_singlescale
set wr_vecnames
wrdata buffer.dat gre gim
.endc
.end
"""

# f: the whole channel, 10 fC at 0 and at 50 nA (the pulse bench's set-up)
DECK_CHANNEL = """model bench: the transistor channel, 10 fC at 0 and at 50 nA
.include {header}
.include {netlist}
.include {root}/spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 {te:.4g} 0 {te1:.6g} {step:.6g})
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
save v(src) v(out)
set wr_singlescale
set wr_vecnames
tran 0.2n {tstop:.4g} 0 1n
wrdata channel0.dat v(src) v(out)
alter ileak dc = 50n
tran 0.2n {tstop:.4g} 0 1n
wrdata channel50.dat v(src) v(out)
.endc
.end
"""


def wire_loads(top_text, nets):
    """The top's estimated wire loads (Cw_* lines of .subckt digqpre, to vss)
    on the nets given, as deck lines."""
    body = re.search(r"(?ims)^\s*\.subckt\s+digqpre\b(.*?)^\s*\.ends", top_text)
    if not body:
        raise BenchError("spice/digqpre.spice has no .subckt digqpre")
    out = []
    for line in body.group(1).split("\n"):
        tok = line.split(";")[0].split()
        if len(tok) == 4 and tok[0].lower().startswith("c") and tok[2].lower() == "vss" \
                and tok[1].lower() in nets:
            out.append(f"{tok[0]} {tok[1]} 0 {tok[3]} ; the top's estimated wire load")
    if not out:
        raise BenchError(f"no wire load in the top on {sorted(nets)}")
    return "\n".join(out)


def noise_deck(root, header, netlist):
    """The noise bench's own deck with its include written out."""
    with open(os.path.join(root, "benches", "noise.sp")) as f:
        text = f.read()
    inc = ".include spice/digqpre.spice"
    if text.count(inc) != 1:
        raise BenchError("benches/noise.sp does not include the top once as expected")
    return text.replace(inc, f".include {header}\n.include {netlist}\n.include {root}/spice/digqpre.spice")


def run_ngspice(cwd, deck, log):
    """Run one deck; fail on a non-zero exit or an error line."""
    r = subprocess.run(["ngspice", "-b", deck], cwd=cwd, capture_output=True, text=True)
    text = r.stdout + r.stderr
    with open(os.path.join(cwd, log), "w") as f:
        f.write(text)
    if r.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise BenchError(f"ngspice failed on {deck} (exit {r.returncode}); see {cwd}/{log}")
    return text


def echo_value(text, name):
    """The last 'name = number' line that a deck echoed."""
    found = re.findall(r"(?m)^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise BenchError(f"the deck printed no '{name} = number'")
    v = float(found[-1])
    if not math.isfinite(v):
        raise BenchError(f"{name} is not finite")
    return v


# ---------------------------------------------------------------- measurements
def rise_10_90(t, v, t_edge):
    """10-90 % rise time of a positive step from its baseline to its top."""
    base = baseline_at(t, v, t_edge)
    sel = t >= t_edge - 5e-9
    tw, dw = t[sel], v[sel] - base
    k = int(np.argmax(dw))
    top = dw[k]
    if not top > 0:
        raise BenchError("pre does not rise after the edge")
    rise = dw[:k + 1]

    def cross(level):
        idx = np.nonzero(rise >= level * top)[0]
        if len(idx) == 0 or idx[0] == 0:
            raise BenchError(f"no {int(level * 100)} % crossing of pre's rise")
        j = int(idx[0])
        y0, y1 = rise[j - 1] - level * top, rise[j] - level * top
        return tw[j - 1] + (tw[j] - tw[j - 1]) * (-y0) / (y1 - y0)

    return cross(0.9) - cross(0.1), base, top, tw[k]


def preamp_record(path, tpre_guess=None):
    """One small-charge record of block a: dict of t, dv (pre above its
    baseline), q (charge into shin since the edge), its edge, charge and the
    rise's figures."""
    w = read_wrdata(path)
    t = w["time"]
    (te, step), = injection_edges(t, w["v(src)"])
    qin = CINJ * abs(step)
    t9010, base, top, tpk = rise_10_90(t, w["v(pre)"], te)
    ish = w["i(vshin)"]          # into the holding source = into shin from the preamp side
    i0 = baseline_at(t, ish, te)
    q = np.concatenate([[0.0], np.cumsum(0.5 * (ish[1:] + ish[:-1] - 2 * i0) * np.diff(t))])
    q -= np.interp(te - 20e-9, t, q)
    return {"t": t, "dv": w["v(pre)"] - base, "q": q, "te": te, "qin": qin,
            "rise": t9010, "top": top, "tpk": tpk}


def rise_of_model(tpre, tau, width=1e-9):
    """10-90 % rise (to its top) of pre in the model's own equations: a
    rectangle of the given width through one pole tpre into the feedback's
    decay tau (closed form of the step response, H(t - 0) - H(t - width))."""
    def step(x):
        x = np.maximum(x, 0.0)
        return (tau * (1 - np.exp(-x / tau)) - tpre * (1 - np.exp(-x / tpre))) * tau / (tau - tpre)

    t = np.arange(0.0, 30 * tpre + width, tpre / 400)
    v = step(t) - step(t - width)
    k = int(np.argmax(v))
    rise = v[:k + 1]
    t10 = np.interp(0.1 * v[k], rise, t[:k + 1])
    t90 = np.interp(0.9 * v[k], rise, t[:k + 1])
    return t90 - t10


def tpre_of_rise(rise, tau):
    """The one pole tpre whose response in the model's equations rises as
    pre did: rise / 2.2 corrected for the 1 ns edge and for the decay during
    the rise (which lowers the top, so that the plain ratio comes ~6 % short
    at 0 nA)."""
    f = lambda tp: rise_of_model(tp, tau) - rise  # noqa: E731
    lo, hi = 0.2 * rise / 2.2, min(3.0 * rise / 2.2, 0.2 * tau)
    if not f(lo) < 0 < f(hi):
        raise BenchError(f"no one pole rises 10-90 % in {1e9 * rise:.3g} ns with a decay of {1e9 * tau:.3g} ns")
    return optimize.brentq(f, lo, hi, xtol=1e-14)


def decay_fit(r, tpre, lo=0.3, hi=0.8):
    """tau and the step extrapolated to the edge, from a log-linear fit of
    pre's tail between hi and lo of its top, from five tpre past its top."""
    t, dv = r["t"], r["dv"]
    sel = (t >= r["tpk"] + 5 * tpre) & (dv <= hi * r["top"])
    after = np.nonzero(sel)[0]
    if len(after) == 0:
        raise BenchError("pre's tail never falls to 80 % of its top")
    j0 = after[0]
    below = np.nonzero(dv[j0:] < lo * r["top"])[0]
    if len(below) == 0:
        raise BenchError("pre's tail does not fall to 30 % of its top within the record")
    j1 = j0 + int(below[0])
    if j1 - j0 < 10:
        raise BenchError("too few samples in pre's tail")
    slope, icpt = np.polyfit(t[j0:j1] - r["te"], np.log(dv[j0:j1]), 1)
    if not slope < 0:
        raise BenchError("pre's tail does not decay")
    tau = -1.0 / slope
    return tau, math.exp(icpt)


def fast_charge(r, tpre, cf, kdc):
    """k, the fast charge into shin over the charge: ten tpre after the edge
    the rise is over, and the model gives q(t1) = k cf dv(t1) + kdc (Q - cf
    dv(t1)), the second term being the charge that the feedback has taken
    back by then (a few % of Q at 0 nA)."""
    t, dv, q = r["t"], r["dv"], r["q"]
    t1 = r["te"] + 10 * tpre
    v1, q1 = np.interp(t1, t, dv), np.interp(t1, t, q)
    if not v1 > 0.5 * r["top"]:
        raise BenchError("pre has lost half its step ten tpre after the edge: no fast charge to part")
    return (q1 - kdc * (r["qin"] - cf * v1)) / (cf * v1)


def dc_transfer(log, tag):
    """kdc at a leakage: d I(shin) / d I(leak) from the operating points
    0.5 nA below and above it (a charge's total into shin over the charge is
    this DC transfer)."""
    lo, hi = echo_value(log, f"op_ish_{tag}_lo"), echo_value(log, f"op_ish_{tag}_hi")
    return (hi - lo) / 1e-9


def preamp_params(d, log):
    r0 = preamp_record(os.path.join(d, "pre0.dat"))
    tpre = r0["rise"] / 2.2
    for _ in range(3):               # tau's window starts five tpre after the top
        tau0, a0 = decay_fit(r0, tpre)
        tpre = tpre_of_rise(r0["rise"], tau0)
    tau0, a0 = decay_fit(r0, tpre)
    cf = r0["qin"] / (a0 * (1 - tpre / tau0))
    out = {"cf": cf, "tpre": tpre, "rf0": tau0 / cf}
    for tag in ("0", "50", "100"):
        out["kdc" + tag] = dc_transfer(log, tag)
    out["k"] = fast_charge(r0, tpre, cf, out["kdc0"])
    for tag in ("50", "100"):
        tau, _ = decay_fit(preamp_record(os.path.join(d, f"pre{tag}.dat")), tpre)
        out["rf" + tag] = tau / cf
    return out


def dc_ops():
    """Control lines: operating points 0.5 nA either side of 0, 50, 100 nA,
    each printing the current into shin."""
    lines = []
    for tag, il in (("0", 0.0), ("50", 50e-9), ("100", 100e-9)):
        for side, di in (("lo", -0.5e-9), ("hi", 0.5e-9)):
            # print, not echo: print gives numdgt's ten digits, which the
            # difference of two currents of ~1.6 uA needs
            lines += [f"alter ileak dc = {il + di:.6g}", "op", f"let op_ish_{tag}_{side} = i(vshin)",
                      f"print op_ish_{tag}_{side}"]
    return "\n".join(lines)


def shaper_params(d):
    w = read_wrdata(os.path.join(d, "shaper.dat"))
    f = w["frequency"]
    h = w["hre"] + 1j * w["him"]
    g = (w["ore"] + 1j * w["oim"]) / h
    q, tau0, tauz, rsh = fit_biquad(f, h, 5e6)
    sel = (f > 0) & (f <= 5e6)
    s = 2j * np.pi * f[sel]
    hfit = -rsh * (1 + s * tauz) / (1 + s * tau0 / q + (s * tau0) ** 2)
    rms_sha = float(np.sqrt(np.mean(np.abs((hfit - h[sel]) / h[sel]) ** 2)))
    # tau1: one pole fitted to sho/sha up to 10 MHz
    sel1 = (f > 0) & (f <= 10e6)
    s1, g1 = 2j * np.pi * f[sel1], g[sel1]

    def resid(p):
        r = (1 / (1 + s1 * p[0] * 1e-9) - g1) / np.abs(g1)
        return np.concatenate([r.real, r.imag])

    sol = optimize.least_squares(resid, [30.0], bounds=([0.1], [1e3]), xtol=1e-12, ftol=1e-12)
    tau1 = 1e-9 * float(sol.x[0])
    rms_tau1 = float(np.sqrt(2 * sol.cost / len(g1)))
    if rms_sha > 0.02:
        raise BenchError(f"the shaper's biquad fit leaves {100 * rms_sha:.2f} % rms (over 2 %)")
    if rms_tau1 > 0.02:
        raise BenchError(f"tau1's one-pole fit leaves {100 * rms_tau1:.2f} % rms (over 2 %)")
    return {"rsh": rsh, "tau0": tau0, "q": q, "tauz": tauz, "tau1": tau1,
            "_rms_sha": rms_sha, "_rms_tau1": rms_tau1}


def buffer_params(d, log):
    w = read_wrdata(os.path.join(d, "buffer.dat"))
    f = w["frequency"]
    g = w["gre"] + 1j * w["gim"]
    gbuf = float(abs(np.interp(10e3, f, g.real) + 1j * np.interp(10e3, f, g.imag)))
    g10 = float(abs(np.interp(10e6, f, g.real) + 1j * np.interp(10e6, f, g.imag)))
    return {"gbuf": gbuf, "out0": echo_value(log, "op_out_v"), "_gbuf_10mhz": g10}


def write_params(path, p, corner):
    with open(path, "w") as f:
        f.write(f"# digqpre model parameters, corner {corner}: written by benches/model.py from\n")
        f.write("# block simulations of this run (the model's interface, Parameter file)\n")
        for n in NAMES:
            v = p[n]
            if not math.isfinite(v):
                raise BenchError(f"parameter {n} is not finite")
            if n not in ("out0", "enc") and not v > 0:
                raise BenchError(f"parameter {n} = {v:g} is not > 0")
            if n == "enc" and v < 0:
                raise BenchError(f"enc = {v:g} is negative")
            f.write(f"{n} {v:.9g}\n")


def channel_peak(path):
    w = read_wrdata(path)
    (te, step), = injection_edges(w["time"], w["v(src)"])
    if abs(CINJ * abs(step) - Q10) > 1e-3 * Q10:
        raise BenchError(f"{path}: the injected charge is not 10 fC")
    _, peak, tp = negative_pulse(w["time"], w["v(out)"], te, window=1e-6)
    return peak, te, tp


# ---------------------------------------------------------------- runs
def run_jobs(jobs):
    """Run (name, function) pairs, at most JOBS at once; a job is started
    when the jobs it needs are done. jobs: list of (name, needs, fn(results))."""
    results, pending = {}, list(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        running = {}
        while pending or running:
            for job in list(pending):
                name, needs, fn = job
                if len(running) < JOBS and all(n in results for n in needs):
                    running[pool.submit(fn, results)] = name
                    pending.remove(job)
            if not running:
                raise BenchError(f"jobs that can't start: {[j[0] for j in pending]}")
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for fut in done:
                name = running.pop(fut)
                results[name] = fut.result()     # re-raises the job's failure
    return results


def main():
    try:
        d = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as exc:
        print(f"model.py: {exc} is not set: run as a signoff command bench", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        sys.path.insert(0, os.path.join(root, "model"))
        from icarus import ModelError, run_model
    except ImportError as exc:
        print(f"model.py: can't import the model's runner model/icarus.py: {exc}", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(root, "spice", "digqpre.spice")) as f:
            top = f.read()
        fmt = dict(header=header, netlist=netlist, root=root)

        def block_b(_res):
            with open(os.path.join(d, "shaper.sp"), "w") as f:
                f.write(DECK_SHAPER.format(block="b: the shaper, AC from a current into shin",
                                           loads=wire_loads(top, {"shin", "sho", "out", "ib_sh", "ib_buf"}),
                                           **fmt))
            log = run_ngspice(d, "shaper.sp", "shaper.log")
            out = shaper_params(d)
            out.update(sha0=echo_value(log, "op_sho_v"), _shin0=echo_value(log, "op_shin_v"),
                       _sha_op=echo_value(log, "op_sha_v"))
            return out

        def block_a(res):
            with open(os.path.join(d, "preamp.sp"), "w") as f:
                f.write(DECK_PREAMP.format(block="a: the preamp, a small charge at 0, 50, 100 nA",
                                           loads=wire_loads(top, {"in", "pre", "va", "vg", "vd", "pbf", "nbf", "vcp", "ib_pre", "ib_fb"}),
                                           shin0=res["b"]["_shin0"], te=T_EDGE_A, te1=T_EDGE_A + 1e-9,
                                           step=-QS / CINJ, tstop0=T_EDGE_A + 3e-6,
                                           tstop1=T_EDGE_A + 1e-6, ops=dc_ops(), **fmt))
            log = run_ngspice(d, "preamp.sp", "preamp.log")
            return preamp_params(d, log)

        def block_c(res):
            with open(os.path.join(d, "buffer.sp"), "w") as f:
                f.write(DECK_BUFFER.format(block="c: the buffer, AC from sho",
                                           loads=wire_loads(top, {"out", "ib_buf"}),
                                           sha0=res["b"]["sha0"], **fmt))
            log = run_ngspice(d, "buffer.sp", "buffer.log")
            return buffer_params(d, log)

        def block_d(_res):
            nd = os.path.join(d, "noise")
            os.makedirs(nd, exist_ok=True)
            with open(os.path.join(nd, "noise.sp"), "w") as f:
                f.write(noise_deck(root, header, netlist))
            run_ngspice(nd, "noise.sp", "run.log")
            return post_noise(nd)

        def block_f(_res):
            with open(os.path.join(d, "channel.sp"), "w") as f:
                f.write(DECK_CHANNEL.format(te=T_EDGE, te1=T_EDGE + 1e-9, step=-Q10 / CINJ,
                                            tstop=T_EDGE + 1.2e-6, **fmt))
            run_ngspice(d, "channel.sp", "channel.log")
            return {"0": channel_peak(os.path.join(d, "channel0.dat")),
                    "50": channel_peak(os.path.join(d, "channel50.dat"))}

        res = run_jobs([("b", [], block_b), ("f", [], block_f), ("a", ["b"], block_a),
                        ("c", ["b"], block_c), ("d", [], block_d)])
        p = {}
        for key in ("a", "b", "c"):
            p.update(res[key])
        p["enc"] = res["d"]["enc_e"]
        ppath = os.path.join(d, "model.params")
        write_params(ppath, p, corner)
        peaks, tpeaks = {}, {}
        for tag, ileak in (("0", 0.0), ("50", 50e-9)):
            m = run_model(ppath, [(T_EDGE, Q10)], ileak, T_EDGE + 1.2e-6,
                          os.path.join(d, f"model{tag}"), noise=False)
            t, out = np.asarray(m["t"], float), np.asarray(m["out"], float)
            _, pm, tpm = negative_pulse(t, out, T_EDGE + 0.5e-9, window=1e-6)
            pt, te, tpt = res["f"][tag]
            if abs(te - (T_EDGE + 0.5e-9)) > 0.1e-9:
                raise BenchError(f"the channel's edge is at {te:.6g} s, not the model's event")
            peaks[tag] = (pm, pt)
            tpeaks[tag] = (tpm - te, tpt - te)
    except (OSError, MeasureError, BenchError, ModelError) as exc:
        print(f"model.py: {exc}", file=sys.stderr)
        return 1
    (pm0, pt0), (pm50, pt50) = peaks["0"], peaks["50"]
    print(f"# shaper fit rms {100 * p['_rms_sha']:.3f} % (sha, to 5 MHz), "
          f"{100 * p['_rms_tau1']:.3f} % (sho/sha, to 10 MHz); shin rest {p['_shin0']:.5f} V; "
          f"buffer gain at 10 MHz {p['_gbuf_10mhz']:.4f}")
    print(f"# peaking time from the edge, model / transistors: {1e9 * tpeaks['0'][0]:.1f} / "
          f"{1e9 * tpeaks['0'][1]:.1f} ns at 0 nA, {1e9 * tpeaks['50'][0]:.1f} / {1e9 * tpeaks['50'][1]:.1f} ns at 50 nA")
    figures = {
        "peak_err_pct": 100 * abs(pm0 - pt0) / pt0,
        "peak_err50_pct": 100 * abs(pm50 - pt50) / pt50,
        "peak_model_mv": 1e3 * pm0, "peak_tr_mv": 1e3 * pt0,
        "peak_model50_mv": 1e3 * pm50, "peak_tr50_mv": 1e3 * pt50,
        "cf_ff": 1e15 * p["cf"], "k": p["k"],
        "rf0_mohm": 1e-6 * p["rf0"], "rf50_mohm": 1e-6 * p["rf50"], "rf100_mohm": 1e-6 * p["rf100"],
        "kdc0": p["kdc0"], "kdc50": p["kdc50"], "kdc100": p["kdc100"], "tpre_ns": 1e9 * p["tpre"],
        "pz_k_err_pct": 100 * abs(p["k"] / p["kdc0"] - 1),
        "rsh_kohm": 1e-3 * p["rsh"], "tau0_ns": 1e9 * p["tau0"], "q": p["q"],
        "tauz_ns": 1e9 * p["tauz"], "tau1_ns": 1e9 * p["tau1"], "sha0_v": p["sha0"],
        "gbuf": p["gbuf"], "out0_v": p["out0"], "enc_e": p["enc"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model.py: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
