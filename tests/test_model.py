"""Tests of the digqpre model (model/digqpre.sv) in Icarus Verilog, through its
runner (model/icarus.py), on parameter sets written by hand
(tests/cases/model_*.params; not the circuit's figures).

Each figure is compared with a closed form of the model's own equations (the
interface of the model, Equations): the pulse at out with the poles of the
preamp, the shaper's pair and its zero, and tau1; pre after a small charge and
after a leakage step with the feedback conductance G(I); out's baseline shift
gbuf rsh kdc(I) I; the noise's ENC. Each comparison is also made against
deliberately wrong closed forms (twice the gain, the wrong sign, the edges
swapped), written here in the tests, never in the product, to show that its
tolerance catches them.

Icarus Verilog 13 (iverilog, vvp) must be on the machine: without it every
test here fails (run_model raises ModelError), none is skipped.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from icarus import DT, ModelError, compile_model, read_params, run_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
QE = 1.602176634e-19
TEDGE = 1e-9          # each event: a 1 ns rectangle


def case(name):
    return os.path.join(CASES, f"model_{name}.params")


# ---- closed forms ---------------------------------------------------------

def inv_laplace(gain, zeros, poles, t):
    """f(t) for F(s) = gain * prod(s - z) / prod(s - p), poles simple or double
    (a double pole given twice), by residues: for a pole p of order m,
    sum_j c_j t^(j-1)/(j-1)! e^(p t) with c_m = G(p), c_(m-1) = G'(p), G(s) =
    (s - p)^m F(s)."""
    t = np.asarray(t, dtype=float)
    poles = np.asarray(poles, dtype=complex)
    groups = []
    for p in poles:
        for g in groups:
            if abs(p - g[0]) <= 1e-9 * max(abs(p), 1.0):
                g[1] += 1
                break
        else:
            groups.append([p, 1])
    if any(m > 2 for _, m in groups):
        raise ValueError("poles of order above 2")
    num = gain * np.poly(np.asarray(zeros, dtype=complex)) if len(zeros) else np.array([gain], complex)
    y = np.zeros(t.shape, dtype=complex)
    for p, m in groups:
        others = np.concatenate([[q] * mq for q, mq in groups if q is not p]) if len(groups) > 1 else []
        den = np.poly(np.asarray(others, dtype=complex)) if len(others) else np.array([1.0 + 0j])
        g = np.polyval(num, p) / np.polyval(den, p)
        if m == 1:
            y += g * np.exp(p * t)
        else:
            dg = (np.polyval(np.polyder(num), p) * np.polyval(den, p)
                  - np.polyval(num, p) * np.polyval(np.polyder(den), p)) / np.polyval(den, p) ** 2
            y += (dg + g * t) * np.exp(p * t)
    return np.where(t >= 0, y.real, 0.0)


def pair_poles(tau0, q):
    """Roots of 1 + s tau0/q + (s tau0)^2: complex for q > 0.5, double at -1/tau0
    for q = 0.5, real for q < 0.5."""
    w = 1.0 / tau0
    d = 1.0 / (4 * q * q) - 1.0
    if abs(d) < 1e-12:
        return [-w, -w]
    r = np.sqrt(complex(d))
    return [w * (-1 / (2 * q) + r), w * (-1 / (2 * q) - r)]


def out_closed(P, Q, t, t0):
    """out for a charge Q in a 1 ns rectangle from t0, with kdc = k (the
    pole-zero exact, so out is linear in Q): out0 - gbuf rsh k H(s) i_in,
    H = (1 + s tauz) / ((1 + s tpre)(1 + s tau0/q + (s tau0)^2)(1 + s tau1))."""
    poles = [-1 / P["tpre"], -1 / P["tau1"]] + pair_poles(P["tau0"], P["q"]) + [0.0]
    gain = P["tauz"] / (P["tpre"] * P["tau0"] ** 2 * P["tau1"])
    step = lambda x: inv_laplace(gain, [-1 / P["tauz"]], poles, x)   # noqa: E731
    i = Q / TEDGE
    return P["out0"] - P["gbuf"] * P["rsh"] * P["k"] * i * (step(t - t0) - step(t - t0 - TEDGE))


def g_of(P, i):
    """The interface's G(I): linear in I through (0, 1/rf0), (50n, 1/rf50),
    (100n, 1/rf100), on with the 50..100 nA slope, G(0) below 0."""
    g0, g50, g100 = 1 / P["rf0"], 1 / P["rf50"], 1 / P["rf100"]
    i = np.asarray(i, dtype=float)
    return np.where(i <= 0, g0, np.where(i < 50e-9, g0 + (g50 - g0) * i / 50e-9,
                                         g50 + (g100 - g50) * (i - 50e-9) / 50e-9))


def kdc_of(P, i):
    return np.where(i <= 0, P["kdc0"], np.where(
        i < 50e-9, P["kdc0"] + (P["kdc50"] - P["kdc0"]) * i / 50e-9,
        P["kdc50"] + (P["kdc100"] - P["kdc50"]) * (i - 50e-9) / 50e-9))


def segments(P):
    """G on its two pieces as (I_from, I_to, alpha, s): G = alpha + s I."""
    g0, g50, g100 = 1 / P["rf0"], 1 / P["rf50"], 1 / P["rf100"]
    s1, s2 = (g50 - g0) / 50e-9, (g100 - g50) / 50e-9
    return [(0.0, 50e-9, g0, s1), (50e-9, np.inf, g50 - s2 * 50e-9, s2)]


def v_closed(P, i):
    """pre above rest with the feedback carrying I: int_0^I dI / G(I), each
    piece ln(G(b)/G(a)) / s (the model's G stays above its floor here)."""
    v = 0.0
    for a, b, al, s in segments(P):
        hi = min(i, b)
        if hi <= a:
            break
        v += (np.log((al + s * hi) / (al + s * a)) / s) if s != 0 else (hi - a) / al
    return v


def leak_step_closed(P, il, t):
    """I_f(t) after a leakage il switched on at t = 0 (i_p = il at once):
    Cf dI/dt = G(I) (il - I); on a piece G = alpha + s I, with beta = alpha + s il,
    (alpha + s I) / (il - I) = R0 exp(beta t / Cf), so I = (R il - alpha) / (s + R)."""
    cf = P["cf"]
    t = np.asarray(t, dtype=float)
    out = np.zeros_like(t)
    t0, i0 = 0.0, 0.0
    for a, b, al, s in segments(P):
        beta = al + s * il
        r0 = (al + s * i0) / (il - i0)
        t_end = np.inf
        if il > b:                        # leaves this piece at I = b
            t_end = t0 + cf / beta * np.log(((al + s * b) / (il - b)) / r0)
        sel = (t >= t0) & (t < t_end)
        r = r0 * np.exp(beta * (t[sel] - t0) / cf)
        out[sel] = (r * il - al) / (s + r)
        if not np.isfinite(t_end):
            break
        t0, i0 = t_end, b
    return out


def max_dev(model, ref, scale):
    return float(np.max(np.abs(np.asarray(model) - np.asarray(ref)))) / scale


def mirrored(t, y, base, tpk):
    """The same pulse with its edges swapped: mirrored in time about its peak."""
    return np.interp(2 * tpk - t, t, y, left=base, right=base)


# ---- the pulse at out -----------------------------------------------------

T0 = 200.37e-9     # the event's start, not on the step grid: its charge is split over two steps
T0_GRID = 200e-9   # on the step grid


@pytest.mark.parametrize("name", ["tt", "q05", "q03"])
def test_pulse_against_closed_form(name, tmp_path):
    """10 fC: out against the closed form of the model's poles and zero, at
    Q > 0.5 (complex pair), Q = 0.5 (double pole), Q < 0.5 (real poles).
    Pointwise within 0.5 % of the peak, peak within 0.1 %."""
    P = read_params(case(name))
    Q = 10e-15
    r = run_model(case(name), [(T0, Q)], 0.0, 1.2e-6, str(tmp_path), noise=False)
    t, out = r["t"], r["out"]
    ref = out_closed(P, Q, t, T0)
    tf = np.arange(T0, T0 + 400e-9, 0.01e-9)
    pk_ref = P["out0"] - out_closed(P, Q, tf, T0).min()
    pk = P["out0"] - out.min()
    assert out[0] == pytest.approx(P["out0"], abs=1e-12)
    assert abs(pk / pk_ref - 1) < 1e-3, f"peak {pk*1e3:.4f} mV against {pk_ref*1e3:.4f} mV"
    dev = max_dev(out, ref, pk_ref)
    assert dev < 5e-3, f"largest deviation {100*dev:.3f} % of the peak"
    # deliberately wrong closed forms must fail the same tolerance
    tpk = t[np.argmin(ref)]
    wrong = {"twice the gain": P["out0"] - 2 * (P["out0"] - ref),
             "wrong sign": 2 * P["out0"] - ref,
             "edges swapped": mirrored(t, ref, P["out0"], tpk)}
    for what, w in wrong.items():
        assert max_dev(out, w, pk_ref) > 5e-3, f"the tolerance does not catch {what}"


def test_step_convergence(tmp_path):
    """The bench's step (icarus.DT) against a 4x finer one: the same peak within
    0.03 %, the same pulse within 0.3 % of the peak (the event off the step
    grid: held over whole steps, its charge reaches out up to a step early or
    late in part)."""
    Q = 10e-15
    a = run_model(case("tt"), [(T0, Q)], 0.0, 600e-9, str(tmp_path / "a"))
    b = run_model(case("tt"), [(T0, Q)], 0.0, 600e-9, str(tmp_path / "b"), dt=DT / 4)
    P = read_params(case("tt"))
    pa, pb = P["out0"] - a["out"].min(), P["out0"] - b["out"].min()
    assert abs(pa / pb - 1) < 3e-4
    assert max_dev(a["out"], np.interp(a["t"], b["t"], b["out"]), pb) < 3e-3


def test_charge_kept_whole(tmp_path):
    """Two events 0.4 ns apart read as one event of their summed charge (the
    charge over each step is integrated at every change of i_in)."""
    P = read_params(case("tt"))
    a = run_model(case("tt"), [(T0, 4e-15), (T0 + 0.4e-9, 6e-15)], 0.0, 600e-9, str(tmp_path / "a"))
    ref = out_closed(P, 4e-15, a["t"], T0) + out_closed(P, 6e-15, a["t"], T0 + 0.4e-9) - P["out0"]
    pk = P["out0"] - ref.min()
    assert max_dev(a["out"], ref, pk) < 3e-3


# ---- pre: the feedback's decay and a leakage step ----------------------------

@pytest.mark.parametrize("il", [0.0, 50e-9])
def test_pre_decay(il, tmp_path):
    """A small charge (1 aC, so G stays at G(il)) at leakage il: pre above its
    DC level against Q Rf / ((1 + s tpre)(1 + s Cf Rf)), Rf = 1/G(il):
    within 0.5 % of its peak. The event on the step grid: one between grid
    points is held over whole steps, which moves pre's 5 ns rise by up to a
    step (2 % of pre's peak in its first nanosecond; at out, 40 ns later, 0.2 %)."""
    P = read_params(case("tt"))
    Q = 1e-18
    rf = 1 / float(g_of(P, il))
    tstop = T0 + 8 * P["cf"] * rf
    r = run_model(case("tt"), [(T0_GRID, Q)], il, tstop, str(tmp_path), noise=False)
    t, pre = r["t"], r["pre"] - r["pre"][0]
    assert r["pre"][0] == pytest.approx(v_closed(P, il), rel=1e-9)
    tau = P["cf"] * rf
    step = lambda x: inv_laplace(rf / (P["tpre"] * tau), [], [-1 / P["tpre"], -1 / tau, 0.0], x)  # noqa: E731
    ref = Q / TEDGE * (step(t - T0_GRID) - step(t - T0_GRID - TEDGE))
    pk = ref.max()
    dev = max_dev(pre, ref, pk)
    assert dev < 5e-3, f"largest deviation {100*dev:.3f} % of pre's peak"
    # its tail: the time constant Cf Rf, fitted from 2 to 5 time constants
    sel = (t > T0_GRID + 2 * tau) & (t < T0_GRID + 5 * tau)
    slope = np.polyfit(t[sel], np.log(pre[sel]), 1)[0]
    assert -1 / slope == pytest.approx(tau, rel=5e-3)
    tpk = t[np.argmax(ref)]
    wrong = {"twice Rf": step_twice(P, Q, t, rf, 2.0),
             "wrong sign": -ref,
             "edges swapped": mirrored(t, ref, 0.0, tpk)}
    for what, w in wrong.items():
        assert max_dev(pre, w, pk) > 5e-3, f"the tolerance does not catch {what}"


def step_twice(P, Q, t, rf, f):
    """The wrong form with Rf x f (a factor in Rf moves both the level and the
    decay)."""
    rf = rf * f
    tau = P["cf"] * rf
    step = lambda x: inv_laplace(rf / (P["tpre"] * tau), [], [-1 / P["tpre"], -1 / tau, 0.0], x)  # noqa: E731
    return Q / TEDGE * (step(t - T0_GRID) - step(t - T0_GRID - TEDGE))


@pytest.mark.parametrize("il", [50e-9, 80e-9])
def test_leakage_step(il, tmp_path):
    """A leakage step at tleak: pre against the closed form of Cf dV/dt = il -
    I_f, dI_f/dV = G(I_f) (G piecewise linear in I_f; 80 nA crosses 50 nA),
    delayed by tpre (the preamp's pole, first order); within 0.5 % of the
    final level. Then out settles to out0 - gbuf rsh kdc(il) il."""
    P = read_params(case("leak"))
    tleak = 100e-9
    tstop = 6e-6
    r = run_model(case("leak"), [], il, tstop, str(tmp_path), tleak=tleak, decim=5)
    t, pre, out = r["t"], r["pre"], r["out"]
    vfin = v_closed(P, il)
    ifc = leak_step_closed(P, il, t - tleak - P["tpre"])
    ref = np.array([v_closed(P, x) for x in ifc])
    dev = max_dev(pre, ref, vfin)
    assert dev < 5e-3, f"largest deviation {100*dev:.3f} % of pre's final {vfin*1e3:.2f} mV"
    assert pre[-1] == pytest.approx(vfin, rel=1e-4)
    shift = P["gbuf"] * P["rsh"] * float(kdc_of(P, il)) * il
    assert P["out0"] - out[-1] == pytest.approx(shift, rel=1e-4)
    # wrong forms: Rf x 2, the wrong sign, the interpolation's ends swapped
    P2 = dict(P, rf0=2 * P["rf0"], rf50=2 * P["rf50"], rf100=2 * P["rf100"])
    Ps = dict(P, rf0=P["rf100"], rf100=P["rf0"])
    wrong = {"twice Rf": [v_closed(P2, x) for x in leak_step_closed(P2, il, t - tleak - P["tpre"])],
             "wrong sign": -ref,
             "rf0 and rf100 swapped": [v_closed(Ps, x) for x in leak_step_closed(Ps, il, t - tleak - P["tpre"])]}
    for what, w in wrong.items():
        assert max_dev(pre, w, vfin) > 5e-3, f"the tolerance does not catch {what}"
    wrong_shift = {"twice": 2 * shift, "wrong sign": -shift,
                   "kdc0 in place of kdc(I)": P["kdc0"] * P["gbuf"] * P["rsh"] * il}
    for what, w in wrong_shift.items():
        assert abs((P["out0"] - out[-1]) / w - 1) > 1e-4, f"the shift's tolerance does not catch {what}"


@pytest.mark.parametrize("il", [30e-9, 50e-9, 80e-9, 150e-9])
def test_dc_point(il, tmp_path):
    """Leakage present from the start: the model starts at its DC point, out =
    out0 - gbuf rsh kdc(I) I and pre = V(I), at 30 nA (inside 0..50 nA), 50,
    80 and 150 nA (beyond 100 nA, the 50..100 nA slope)."""
    P = read_params(case("leak"))
    r = run_model(case("leak"), [], il, 200e-9, str(tmp_path))
    shift = P["gbuf"] * P["rsh"] * float(kdc_of(P, il)) * il
    assert np.allclose(P["out0"] - r["out"], shift, rtol=1e-9, atol=0)
    assert np.allclose(r["pre"], v_closed(P, il), rtol=1e-9, atol=0)


# ---- noise -----------------------------------------------------------------

NOISE_T = 300e-6


def test_noise_enc(tmp_path):
    """No events, noise on, seed 1: rms(out - out0) over 300 us (sampled every
    10 ns) over the peak per electron (from a noise-free 1 fC event) within 5 %
    of enc (the estimate's own scatter over 300 us is ~1.5 %)."""
    P = read_params(case("tt"))
    a = run_model(case("tt"), [(T0, 1e-15)], 0.0, 1e-6, str(tmp_path / "gain"))
    per_e = (P["out0"] - a["out"].min()) / (1e-15 / QE)
    n = run_model(case("tt"), [], 0.0, NOISE_T, str(tmp_path / "noise"), noise=True, seed=1, decim=10)
    rms = float(np.sqrt(np.mean((n["out"] - P["out0"]) ** 2)))
    enc = rms / per_e
    assert abs(enc / P["enc"] - 1) < 0.05, f"ENC {enc:.1f} e- against {P['enc']:g}"
    for what, w in {"twice enc": 2 * P["enc"], "half enc": P["enc"] / 2}.items():
        assert abs(enc / w - 1) > 0.05, f"the tolerance does not catch {what}"


def test_noise_seeded(tmp_path):
    """The same seed gives the same record; another seed another one; +noise=0
    none."""
    P = read_params(case("tt"))
    a = run_model(case("tt"), [], 0.0, 5e-6, str(tmp_path / "a"), noise=True, seed=7)
    b = run_model(case("tt"), [], 0.0, 5e-6, str(tmp_path / "b"), noise=True, seed=7)
    c = run_model(case("tt"), [], 0.0, 5e-6, str(tmp_path / "c"), noise=True, seed=8)
    d = run_model(case("tt"), [], 0.0, 5e-6, str(tmp_path / "d"), noise=False)
    assert np.array_equal(a["out"], b["out"])
    assert not np.allclose(a["out"], c["out"])
    assert np.all(d["out"] == P["out0"])


# ---- faults: every one must make run_model raise --------------------------

GOOD = open(case("tt")).read()


def faulty(tmp_path, text):
    p = tmp_path / "bad.params"
    p.write_text(text)
    return str(p)


FAULTS = {
    "missing name": (GOOD.replace("tau1    30e-9\n", ""), "tau1 is missing"),
    "garbled value": (GOOD.replace("tauz    19e-9", "tauz    1.9e-9x"), "not a number"),
    "not a number": (GOOD.replace("rsh     51e3", "rsh     fifty"), "not a number"),
    "no value": (GOOD.replace("gbuf    0.85", "gbuf"), "missing or not a number"),
    "unknown name": (GOOD + "tau2 1e-9\n", "unknown name 'tau2'"),
    "repeated name": (GOOD + "k 16\n", "k given again"),
    "not finite": (GOOD.replace("cf      95e-15", "cf      1e999"), "not a finite number"),
    "zero": (GOOD.replace("tpre    5e-9", "tpre    0"), "out of range"),
    "negative": (GOOD.replace("rf50    0.6e6", "rf50    -0.6e6"), "out of range"),
    "negative enc": (GOOD.replace("enc     156", "enc     -1"), "out of range"),
}


@pytest.mark.parametrize("what", sorted(FAULTS))
def test_parameter_fault_raises(what, tmp_path):
    text, message = FAULTS[what]
    assert text != GOOD
    with pytest.raises(ModelError, match=message):
        run_model(faulty(tmp_path, text), [(T0, 1e-15)], 0.0, 300e-9, str(tmp_path / "run"))


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(ModelError):
        run_model(str(tmp_path / "none.params"), [], 0.0, 100e-9, str(tmp_path))


def test_vvp_exits_nonzero_on_fatal(tmp_path):
    """The runner's first check: vvp of Icarus 13 exits non-zero on $fatal
    (here: a parameter file that can't be opened, past the runner's own check)."""
    vvp = compile_model(str(tmp_path))
    res = subprocess.run(["vvp", "-n", vvp, f"+params={tmp_path}/none.params", "+tstop=1e-7"],
                         cwd=str(tmp_path), capture_output=True, text=True)
    assert res.returncode != 0
    assert "FATAL" in res.stdout + res.stderr
    assert "can't be opened" in res.stdout + res.stderr


def test_events_fault_raises(tmp_path):
    """Events out of order, or before the first step ends, are fatal."""
    with pytest.raises(ModelError, match="in time order"):
        run_model(case("tt"), [(300e-9, 1e-15), (200e-9, 1e-15)], 0.0, 500e-9, str(tmp_path / "a"))
    with pytest.raises(ModelError, match="before the first step ends"):
        run_model(case("tt"), [(0.0, 1e-15)], 0.0, 500e-9, str(tmp_path / "b"))


def test_bench_checks_event_order(tmp_path):
    """The bench's own check (past the runner's): events out of order in the
    file are fatal in vvp."""
    vvp = compile_model(str(tmp_path))
    ev = tmp_path / "ev.txt"
    ev.write_text("3e-7 1e-15\n2e-7 1e-15\n")
    res = subprocess.run(["vvp", "-n", vvp, f"+params={case('tt')}", f"+events={ev}", "+tstop=5e-7"],
                         cwd=str(tmp_path), capture_output=True, text=True)
    assert res.returncode != 0
    assert "before the one above" in res.stdout + res.stderr


def test_unreadable_plusarg_raises(tmp_path):
    """vvp takes a plusarg value it can't read as 0 and only warns: the runner
    fails on the warning (here +ileak=abc would otherwise run at 0 nA)."""
    vvp = compile_model(str(tmp_path))
    from icarus import _run
    with pytest.raises(ModelError, match="WARNING|[Ww]arning"):
        _run(["vvp", "-n", vvp, f"+params={case('tt')}", "+ileak=abc", "+tstop=1e-7"], str(tmp_path))
