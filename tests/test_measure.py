"""Tests of the bench measurements (benches/measure.py) on waveforms of
known constants: exponentials, lines, a pulse with a known 1.5 % tail, and
waveforms on which a figure can't be measured."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def step_source(t, t_edge, dv):
    return np.interp(t, [0, t_edge - 0.5e-9, t_edge + 0.5e-9, 1], [0, 0, dv, dv])


# ------------------------------------------------------------ exponentials
@pytest.mark.parametrize("tau,cf", [(1e-6, 100e-15), (0.37e-6, 91e-15), (2.5e-6, 110e-15)])
def test_fall_time_of_exponential(tau, cf):
    t_edge = 2e-6
    t = np.arange(0, t_edge + 12 * tau, tau / 400)
    v = 0.4 + np.where(t >= t_edge, 0.05 * np.exp(-(t - t_edge) / tau), 0.0)
    t9010, amp, base = m.fall_time_90_10(t, v, t_edge, window=12 * tau)
    assert t9010 == pytest.approx(tau * math.log(9), rel=1e-4)
    # the first sample after the edge lies up to tau/400 late: amp >= 0.05 exp(-1/400)
    assert amp == pytest.approx(0.05, rel=3e-3)
    assert base == pytest.approx(0.4, abs=1e-9)
    assert m.rf_from_fall(t9010, cf) == pytest.approx(tau * math.log(9) / (2.2 * cf), rel=1e-4)


def test_fall_time_with_finite_rise():
    # a 10 ns rise ahead of the decay moves neither crossing noticeably
    tau, t_edge = 1e-6, 1e-6
    t = np.arange(0, 10e-6, 1e-9)
    x = np.clip(t - t_edge, 0, None)
    v = 0.05 * (1 - np.exp(-x / 3e-9)) * np.exp(-x / tau)
    t9010, _, _ = m.fall_time_90_10(t, v, t_edge, window=9e-6)
    assert t9010 == pytest.approx(tau * math.log(9), rel=2e-3)


def test_no_crossing_is_an_error():
    t = np.arange(0, 5e-6, 1e-9)
    v = np.where(t >= 1e-6, 0.05 * np.exp(-(t - 1e-6) / 10e-6), 0.0)  # far too slow
    with pytest.raises(m.MeasureError, match="never falls"):
        m.fall_time_90_10(t, v, 1e-6)


def test_no_step_is_an_error():
    t = np.arange(0, 5e-6, 1e-9)
    with pytest.raises(m.MeasureError, match="no positive step"):
        m.fall_time_90_10(t, np.zeros_like(t), 1e-6)


# ------------------------------------------------------------ lines
@pytest.mark.parametrize("a,b", [(9.5e-3, 0.0), (7.1e-3, 2e-4), (12e-3, -1e-3)])
def test_inl_of_a_line_is_zero(a, b):
    q = np.arange(0, 20.01, 2.5)
    inl, slope, offset = m.inl_pct(q, a * q + b)
    assert inl == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(a, rel=1e-9)
    assert offset == pytest.approx(b, abs=1e-12)


def test_inl_of_a_known_bow():
    # y = a q + c (q - 10)^2 on 0, 2.5 .. 20: the line takes up the mean of
    # the bow, mean((q-10)^2) = 375/9; the largest residual is at the ends,
    # c (100 - 375/9); the span is a * 20
    a, c = 9.5e-3, 2e-6
    q = np.arange(0, 20.01, 2.5)
    inl, slope, _ = m.inl_pct(q, a * q + c * (q - 10) ** 2)
    assert slope == pytest.approx(a, rel=1e-9)
    assert inl == pytest.approx(100 * c * (100 - 375 / 9) / (a * 20), rel=1e-6)


def test_inl_needs_a_transfer():
    with pytest.raises(m.MeasureError):
        m.inl_pct([0, 10, 20], [0.1, 0.1, 0.1])
    with pytest.raises(m.MeasureError):
        m.inl_pct([0, 20], [0, 0.2])
    with pytest.raises(m.MeasureError):
        m.inl_pct([0, 10, 20], [0, float("nan"), 0.2])


# ------------------------------------------------------------ pulse and tail
def test_tail_case_reads_1p5_percent():
    w = m.read_wrdata(os.path.join(CASES, "tail_1p5pct.dat"))
    (te, step), = m.injection_edges(w["time"], w["v(src)"])
    assert te == pytest.approx(2e-6, abs=1e-12)
    assert m.charge_of_step(step) == pytest.approx(20e-15, rel=1e-9)
    us, base, peak, tp = m.undershoot_pct(w["time"], w["v(out)"], te)
    assert us == pytest.approx(1.5, rel=1e-4)
    assert base == pytest.approx(0.55, abs=1e-9)
    assert peak == pytest.approx(0.19, rel=1e-4)
    assert tp - te == pytest.approx(100e-9, abs=0.5e-9)


def test_pulse_without_tail_has_no_undershoot():
    t = np.arange(0, 8e-6, 0.5e-9)
    x = np.clip((t - 2e-6) / 25e-9, 0, None)
    v = 0.6 - 0.05 * (x / 4) ** 4 * np.exp(4 - x)
    us, _, peak, _ = m.undershoot_pct(t, v, 2e-6)
    assert us == 0.0
    assert peak == pytest.approx(0.05, rel=1e-4)


def test_undershoot_is_not_the_pulse_itself():
    # DR8: the figure must not read the pulse (~100 %) on a clean pulse
    t = np.arange(0, 8e-6, 0.5e-9)
    x = np.clip((t - 2e-6) / 25e-9, 0, None)
    v = 0.6 - 0.05 * (x / 4) ** 4 * np.exp(4 - x)
    us, _, _, _ = m.undershoot_pct(t, v, 2e-6)
    assert us < 1e-6


def test_short_record_is_an_error():
    # long enough for the pulse, too short for the 5 us tail window
    t = np.arange(0, 5e-6, 0.5e-9)
    x = np.clip((t - 2e-6) / 25e-9, 0, None)
    v = 0.6 - 0.05 * (x / 4) ** 4 * np.exp(4 - x)
    with pytest.raises(m.MeasureError, match="short"):
        m.undershoot_pct(t, v, 2e-6)
    with pytest.raises(m.MeasureError, match="record ends"):
        m.negative_pulse(t[t < 2.5e-6], v[t < 2.5e-6], 2e-6, 1e-6)


def test_no_pulse_is_an_error():
    t = np.arange(0, 8e-6, 1e-9)
    with pytest.raises(m.MeasureError, match="no negative pulse"):
        m.negative_pulse(t, np.full_like(t, 0.6), 2e-6, 1e-6)


@pytest.mark.parametrize("frac,tau", [(0.01, 1e-6), (0.002, 0.5e-6), (0.0, 1e-6)])
def test_residual_of_a_known_slow_tail(frac, tau):
    # a CR-RC^4 pulse of 50 mV plus a slow tail of frac x 50 mV with the pulse's
    # sign, decaying with tau: 0.5 us after the edge it reads frac exp(-0.5us/tau)
    t = np.arange(0, 4e-6, 0.5e-9)
    x = np.clip((t - 2e-6) / 12.5e-9, 0, None)
    slow = np.where(t >= 2e-6, frac * 0.05 * np.exp(-(t - 2e-6) / tau), 0.0)
    v = 0.6 - 0.05 * (x / 4) ** 4 * np.exp(4 - x) - slow
    base, peak, _ = m.negative_pulse(t, v, 2e-6, 1e-6)
    res = m.residual_pct(t, v, 2e-6, base, peak)
    want = 100 * frac * 0.05 * math.exp(-0.5e-6 / tau) / peak
    assert res == pytest.approx(want, abs=2e-4)
    # an overshoot of the baseline reads negative
    res_up = m.residual_pct(t, 1.2 - v, 2e-6, 1.2 - base, peak)
    assert res_up == pytest.approx(-want, abs=2e-4)


def test_residual_past_the_record_is_an_error():
    t = np.arange(0, 2.3e-6, 1e-9)
    with pytest.raises(m.MeasureError, match="short"):
        m.residual_pct(t, np.full_like(t, 0.6), 2e-6, 0.6, 0.05)


def test_peak_and_time_of_known_pulse():
    t = np.arange(0, 4e-6, 1e-9)
    x = np.clip((t - 2e-6) / 12.5e-9, 0, None)
    v = 0.6 - 0.0475 * (x / 4) ** 4 * np.exp(4 - x)
    base, peak, tp = m.negative_pulse(t, v, 2e-6, 1e-6)
    assert peak == pytest.approx(0.0475, rel=1e-4)
    assert tp - 2e-6 == pytest.approx(50e-9, abs=0.2e-9)


def test_edges_and_charges_of_a_staircase():
    t = np.arange(0, 20e-6, 1e-9)
    src = np.zeros_like(t)
    for k in range(1, 5):
        src += step_source(t, k * 4e-6, -0.05 * k)
    edges = m.injection_edges(t, src)
    assert [round(te * 1e6, 6) for te, _ in edges] == [4, 8, 12, 16]
    assert [m.charge_of_step(s) * 1e15 for _, s in edges] == pytest.approx([2.5, 5, 7.5, 10])


def test_flat_source_has_no_edge():
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(m.MeasureError, match="no injection edge"):
        m.injection_edges(t, np.zeros_like(t))


# ------------------------------------------------------------ start-up
def test_settle_time_of_exponential():
    t = np.arange(0, 40e-6, 10e-9)
    v = 0.5 * (1 - np.exp(-t / 2e-6))
    ts = m.settle_time(t, {"a": v}, {"a": 0.5}, {"a": 2e-3})
    assert ts == pytest.approx(2e-6 * math.log(0.5 / 2e-3), abs=20e-9)


def test_unsettled_is_an_error():
    t = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(m.MeasureError, match="not settled"):
        m.settle_time(t, {"a": t * 1e4}, {"a": 0.5}, {"a": 2e-3})


# ------------------------------------------------------------ loop
def test_phase_margin_of_two_poles():
    a0, p1, p2 = 1e4, 1e4, 50e6
    f = np.logspace(1, 10, 2000)
    s = 2j * np.pi * f
    tl = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    pm, fc, _ = m.phase_margin(f, tl)
    # exact crossover of the two-pole loop
    w1, w2 = 2 * np.pi * p1, 2 * np.pi * p2
    wc = math.sqrt((-(w1**2 + w2**2) + math.sqrt((w1**2 + w2**2) ** 2 - 4 * (w1**2 * w2**2) * (1 - a0**2))) / 2)
    pm_exact = 180 - math.degrees(math.atan(wc / w1) + math.atan(wc / w2))
    assert fc == pytest.approx(wc / (2 * np.pi), rel=2e-3)
    assert pm == pytest.approx(pm_exact, abs=0.2)


def test_no_crossover_is_an_error():
    f = np.logspace(1, 6, 100)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, np.full(f.shape, 10 + 0j))


# ------------------------------------------------------------ the command
def test_post_without_waveform_exits_nonzero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "tail"],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "can't measure" in r.stderr
    assert "=" not in r.stdout


def test_post_on_tail_case(tmp_path):
    with open(os.path.join(CASES, "tail_1p5pct.dat")) as src, open(tmp_path / "tail.dat", "w") as dst:
        dst.write(src.read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "tail"],
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "undershoot_pct = 1.5" in r.stdout


# ------------------------------------------------------------ noise shares
def write_raw(path, names, rows):
    with open(path, "w") as f:
        f.write("Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
        f.write(f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
        for i, n in enumerate(names):
            f.write(f"\t{i}\t{n}\tvoltage\n")
        f.write("Values:\n")
        for k, row in enumerate(rows):
            f.write(f" {k}\t{row[0]:.12e}\n")
            for v in row[1:]:
                f.write(f"\t{v:.12e}\n")


def test_noise_shares_of_white_generators(tmp_path):
    # white densities over 0..1 MHz: power = density^2 * 1 MHz, per leaf;
    # the device total (no suffix) is skipped where its generators are listed
    f = np.linspace(0, 1e6, 11)
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xdut.xpre.xm1.nsg13_lv_nmos",
             "onoise_n.xdut.xpre.xm1.nsg13_lv_nmos_idid",
             "onoise_n.xdut.xsh.xrt1.nr1_thermal",
             "onoise_n.xdut.xsh.xm1.nsg13_lv_nmos_idid"]
    a, b, c = 3e-9, 4e-9, 12e-9
    total = math.sqrt(a * a + b * b + c * c)
    rows = [[x, total, a, a, b, c] for x in f]
    write_raw(tmp_path / "n.raw", names, rows)
    nm, data = m.read_ascii_raw(str(tmp_path / "n.raw"))
    shares = m.noise_shares(nm, data, per_v=1.0)
    assert shares["enc_preamp_e"] == pytest.approx(a * 1e3, rel=1e-9)
    assert shares["enc_rt_e"] == pytest.approx(b * 1e3, rel=1e-9)
    assert shares["enc_shaper_e"] == pytest.approx(math.sqrt(b * b + c * c) * 1e3, rel=1e-9)


def test_noise_spectra_by_leaf(tmp_path):
    # the spectra that the datasheet's noise plot draws: per leaf, in V^2/Hz
    f = np.linspace(0, 1e6, 11)
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xdut.xpre.xm1.nsg13_lv_nmos_idid",
             "onoise_n.xdut.xbuf.xmsf.nsg13_lv_nmos_idid"]
    rows = [[x, 5e-9, 3e-9, 4e-9] for x in f]
    write_raw(tmp_path / "n.raw", names, rows)
    nm, data = m.read_ascii_raw(str(tmp_path / "n.raw"))
    freq, total, leaves = m.noise_spectra(nm, data)
    assert np.allclose(total, 25e-18)
    assert np.allclose(leaves["preamp"], 9e-18)
    assert np.allclose(leaves["buffer"], 16e-18)


def write_pulse(path, peak_v, dv=-0.1, t_edge=2e-6):
    # a negative pulse of known peak on a flat baseline, after a source step of dv
    t = np.linspace(0, 3.2e-6, 3201)
    src = step_source(t, t_edge, dv)
    x = np.clip(t - t_edge, 0, None) / 50e-9
    out = 0.47 - peak_v * x * np.exp(1 - x)
    with open(path, "w") as f:
        f.write("time v(src) v(out)\n")
        for row in zip(t, src, out):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def test_post_enc_cdet_on_known_pulses(tmp_path):
    # ENC = integrated output noise / output per electron, at each capacitance
    pfs, peaks, vns = [0.5, 1, 1.5, 2], [0.040, 0.036, 0.034, 0.030], [1e-4, 2e-4, 3e-4, 4e-4]
    with open(tmp_path / "run.log", "w") as f:
        for i, (pf, vn) in enumerate(zip(pfs, vns)):
            f.write(f"cdet_pf_{i} = {pf}\nonoise_total_v_{i} = {vn}\n")
    for i, pk in enumerate(peaks):
        write_pulse(tmp_path / f"enc_cdet_{i}.dat", pk)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "enc_cdet"],
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = dict((k.strip(), float(v)) for k, v in (l.split("=") for l in r.stdout.splitlines()))
    q_e = 50e-15 * 0.1 / m.QE
    for pf, pk, vn in zip(pfs, peaks, vns):
        tag = f"{pf:g}pf".replace(".", "p")
        assert got[f"enc_{tag}_e"] == pytest.approx(vn / (pk / q_e), rel=1e-3)
        assert got[f"gain_{tag}_mv_fc"] == pytest.approx(1e3 * pk / 5, rel=1e-3)


def test_post_enc_cdet_needs_every_capacitance(tmp_path):
    with open(tmp_path / "run.log", "w") as f:
        f.write("cdet_pf_0 = 0.5\nonoise_total_v_0 = 1e-4\n")
    write_pulse(tmp_path / "enc_cdet_0.dat", 0.04)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "enc_cdet"],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "cdet_pf_1" in r.stderr
    assert "=" not in r.stdout

def test_noise_shares_must_add_up(tmp_path):
    f = np.linspace(0, 1e6, 11)
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xpre.xm1.nsg13_lv_nmos_idid"]
    write_raw(tmp_path / "n.raw", names, [[x, 5e-9, 3e-9] for x in f])
    nm, data = m.read_ascii_raw(str(tmp_path / "n.raw"))
    with pytest.raises(m.MeasureError, match="add up"):
        m.noise_shares(nm, data, per_v=1.0)


# ------------------------------------------------------------ shaper Q
@pytest.mark.parametrize("q,t0,tz", [(0.707, 30e-9, 21e-9), (0.5, 25e-9, 18e-9), (0.9, 40e-9, 28e-9)])
def test_fit_biquad_finds_known_q(q, t0, tz):
    f = np.logspace(3, 9, 241)
    s = 2j * np.pi * f
    h = -64e3 * (1 + s * tz) / (1 + s * t0 / q + (s * t0) ** 2)
    fq, ft0, ftz, a = m.fit_biquad(f, h, 5e6)
    assert fq == pytest.approx(q, rel=1e-3)
    assert ft0 == pytest.approx(t0, rel=1e-3)
    assert ftz == pytest.approx(tz, rel=1e-3)
    assert a == pytest.approx(64e3, rel=1e-3)


def test_fit_biquad_rejects_what_is_not_a_biquad():
    f = np.logspace(3, 9, 241)
    s = 2j * np.pi * f
    h = 1e4 / (1 + s * 1e-6) ** 4
    with pytest.raises(m.MeasureError):
        m.fit_biquad(f, h, 5e6)


# ------------------------------------------------------------ loop opening
import loop  # noqa: E402

NET = """* two leaves
.subckt preamp in pre ib vdd vss
XM1   fold in vss vss sg13_lv_nmos w=400u l=0.3u ng=80 ; input
XCf   in pre cap_cmim w=8.1u l=8.1u
.ends preamp
.subckt shaper shin sho ib vdd vss
XM1   fold shin vss vss sg13_lv_nmos w=80u l=0.3u ng=16
.ends shaper
"""


def test_open_loop_moves_only_the_input_gate():
    out = loop.open_loop_netlist(NET, "shaper")
    lines = out.split("\n")
    sh = lines.index(".subckt shaper shin sho ib vdd vss")
    assert lines[sh + 1].split()[:4] == ["XM1", "fold", "tian_b", "vss"]
    assert "Vtian tian_b tian_a dc 0 ac 1" in lines
    assert "Itian 0 tian_a dc 0 ac 0" in lines
    assert "Vtian_a tian_a shin 0" in lines
    # the preamp is untouched
    assert "XM1   fold in vss vss sg13_lv_nmos w=400u l=0.3u ng=80 ; input" in lines


def test_open_loop_needs_one_input_device():
    with pytest.raises(m.MeasureError, match="no .subckt"):
        loop.open_loop_netlist(NET, "buffer")
    with pytest.raises(m.MeasureError, match="instances"):
        loop.open_loop_netlist(NET.replace("XM1   fold shin", "XM9   fold shin"), "shaper")


# ------------------------------------------------------------ overload (RV1)
def test_peak_drop_of_a_growing_sweep_is_zero():
    assert m.peak_drop_pct([5, 10, 20, 200], [0.04, 0.08, 0.16, 0.16]) == 0.0


def test_peak_drop_of_a_fold_back():
    # 200 fC reading as 20 fC: the peak falls from 0.36 to 0.16 V, 55.6 %
    drop = m.peak_drop_pct([20, 100, 200], [0.16, 0.36, 0.16])
    assert drop == pytest.approx(100 * 0.20 / 0.36, rel=1e-9)


def test_peak_drop_needs_growing_charges_with_pulses():
    with pytest.raises(m.MeasureError):
        m.peak_drop_pct([5], [0.04])
    with pytest.raises(m.MeasureError):
        m.peak_drop_pct([10, 5], [0.08, 0.04])
    with pytest.raises(m.MeasureError):
        m.peak_drop_pct([5, 10], [0.04, 0.0])


def shaped(t, t_edge, peak, tau=25e-9):
    x = np.clip((t - t_edge) / tau, 0, None)
    return peak * (x / 4) ** 4 * np.exp(4 - x)


def test_post_overload_on_a_clipped_sweep(tmp_path):
    # eight charges 10 us apart, each peak the smaller of 8 mV/fC x Q and
    # 0.37 V, then 5 fC again 5 us after the last, 1 % low
    charges = [5, 10, 20, 40, 60, 100, 150, 200]
    edges = [2e-6 + 10e-6 * i for i in range(len(charges))] + [77e-6]
    peaks = [min(8e-3 * q, 0.37) for q in charges] + [0.99 * 8e-3 * 5]
    t = np.arange(0, 82e-6, 1e-9)
    out = 0.55 - sum(shaped(t, te, p) for te, p in zip(edges, peaks))
    steps = [q / 50.0 for q in charges] + [0.1]        # V of the 50 ohm source per charge
    src = -sum(np.where(t >= te, s, 0.0) for te, s in zip(edges, steps))
    np.savetxt(tmp_path / "overload.dat", np.column_stack([t, src, out]),
               header="time v(src) v(out)", comments="")
    got = m.post_overload(str(tmp_path))
    assert got["peak_drop_pct"] == pytest.approx(0.0, abs=1e-9)
    assert got["recovery_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert got["peak_200fc_mv"] == pytest.approx(370.0, rel=1e-3)
    assert got["peak_20fc_mv"] == pytest.approx(160.0, rel=1e-3)


# ------------------------------------------------------------ supply (RV5)
def test_post_supply_gives_the_disturbance_as_charge(tmp_path):
    # 5 fC at 8 mV/fC; the vdd edges at 6 and 16 us knock out by -2 and +4 mV
    t = np.arange(0, 26e-6, 1e-9)
    src = np.where(t >= 2e-6, -0.1, 0.0)
    vdd = 1.2 + np.where((t >= 6e-6) & (t < 16e-6), 0.02, 0.0)
    out = 0.5 - shaped(t, 2e-6, 0.040) - shaped(t, 6e-6, 0.002) + shaped(t, 16e-6, 0.004)
    np.savetxt(tmp_path / "supply.dat", np.column_stack([t, src, vdd, out]),
               header="time v(src) v(vdd) v(out)", comments="")
    got = m.post_supply(str(tmp_path))
    assert got["gain_mv_fc"] == pytest.approx(8.0, rel=1e-3)
    assert got["supply_mv"] == pytest.approx(4.0, rel=1e-3)
    assert got["supply_fc"] == pytest.approx(0.5, rel=2e-3)


# ------------------------------------------------------------ margins (RV2, RV3)
import margins  # noqa: E402

LEAVES_NET = """* three leaves
.subckt preamp in pre ib vdd vss
XRfp  pb pbf vss rppd w=0.5u l=196.5u
XMsp1 pb pb pbf vss sg13_lv_nmos w=1u l=1u ng=1 ; start-up diode
XM1   fold in vss vss sg13_lv_nmos w=160u l=0.4u ng=80
+ m=1
XCg   vss nx vss vss sg13_lv_nmos w=10u l=10u ng=1 ; MOS capacitor
.ends preamp
.subckt fbcore in pre shin vg va vss
XM2 in vg pre pre sg13_lv_pmos w=2u l=4u ng=1
.ends fbcore
.subckt buffer sho out ib vdd vss
XMSF vdd sho out vss sg13_lv_nmos w=60u l=1u ng=6
.ends buffer
"""
TOP_NET = """.subckt digqpre in out iref vdd vss
Xpre in pre ib_pre vdd vss preamp ; preamp
Xfbc in pre shin vg va vss fbcore
Xbuf sho out ib_buf vdd vss buffer
.ends digqpre
"""


def test_margins_lists_devices_and_reasons():
    devs = {d["path"]: d for d in margins.listed_devices(LEAVES_NET, TOP_NET)}
    assert set(devs) == {"xdut.xpre.xmsp1", "xdut.xpre.xm1", "xdut.xpre.xcg",
                         "xdut.xfbc.xm2", "xdut.xbuf.xmsf"}
    assert devs["xdut.xpre.xm1"]["why"] == ""
    assert devs["xdut.xpre.xm1"]["probe"] == "@n.xdut.xpre.xm1.nsg13_lv_nmos"
    assert devs["xdut.xbuf.xmsf"]["why"] == ""
    assert "start-up" in devs["xdut.xpre.xmsp1"]["why"]
    assert "capacitor" in devs["xdut.xpre.xcg"]["why"]
    assert "fbcore" in devs["xdut.xfbc.xm2"]["why"]


def test_margins_needs_every_placed_leaf():
    with pytest.raises(m.MeasureError, match="lacks"):
        margins.listed_devices(LEAVES_NET, TOP_NET.replace(".ends", "Xsh shin sho ib vdd vss shaper\n.ends"))


def test_supply_takes_a_slow_creep_by_its_change_within_a_pulse():
    # no fast part: out creeps 6.8 mV with tau = 1.4 us after the first edge
    # and back after the second; within 200 ns it moves 6.8 (1 - exp(-0.2/1.4)) mV
    tau = 1.4e-6
    t = np.arange(0, 26e-6, 2e-9)
    up = np.where(t >= 6e-6, 1 - np.exp(-(t - 6e-6) / tau), 0.0)
    down = np.where(t >= 16e-6, 1 - np.exp(-(t - 16e-6) / tau), 0.0)
    out = 0.5 - shaped(t, 2e-6, 0.040) + 0.0068 * (up - down)
    got = m.largest_swing_within(t, out, 6e-6 - 200e-9, 11e-6, 200e-9)
    assert got == pytest.approx(6.8e-3 * (1 - math.exp(-0.2 / 1.4)), rel=0.02)


def test_supply_window_needs_the_record():
    t = np.arange(0, 5e-6, 1e-9)
    with pytest.raises(m.MeasureError):
        m.largest_swing_within(t, np.zeros_like(t), 1e-6, 5e-6, 200e-9)
