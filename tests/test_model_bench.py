"""Tests of the model bench's measurements (benches/model.py) on waveforms
of known constants: the preamp's response to a small charge built from the
model's own equations (a 1 ns rectangle through one pole tpre, a feedback
decay tau, the charge into shin k i_p + (kdc - k) I_f), a one-pole rise, the
top's wire loads, and records on which a figure can't be measured."""
import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

T_EDGE = 0.5e-6


def preamp_response(q, cf, tpre, tau, k, kdc, dt=0.1e-9, tstop=6e-6):
    """pre above its rest and the charge into shin, from the model's linear
    equations (Rf = tau / cf constant), stepped exactly at dt."""
    t = np.arange(0.0, tstop, dt)
    i_in = np.where((t >= T_EDGE - 0.5e-9) & (t < T_EDGE + 0.5e-9), q / 1e-9, 0.0)
    a = math.exp(-dt / tpre)
    ip = np.zeros_like(t)
    v = np.zeros_like(t)
    for j in range(1, len(t)):
        ip[j] = a * ip[j - 1] + (1 - a) * i_in[j - 1]
        v[j] = v[j - 1] + dt * (ip[j - 1] - v[j - 1] / (tau / cf)) / cf
    i_f = v / (tau / cf)
    i_sh = k * ip + (kdc - k) * i_f
    qsh = np.concatenate([[0.0], np.cumsum(0.5 * (i_sh[1:] + i_sh[:-1]) * dt)])
    qsh -= np.interp(T_EDGE - 20e-9, t, qsh)
    return t, v, qsh


def record(t, v, qsh, q):
    """A block-a record as preamp_record returns it."""
    t9010, base, top, tpk = mb.rise_10_90(t, 0.38 + v, T_EDGE)
    return {"t": t, "dv": v, "q": qsh, "te": T_EDGE, "qin": q, "rise": t9010, "top": top, "tpk": tpk}


@pytest.mark.parametrize("cf,tpre,tau,k,kdc", [(110.8e-15, 3.96e-9, 1.07e-6, 14.72, 15.98),
                                               (121.5e-15, 4.68e-9, 1.40e-6, 14.74, 16.05),
                                               (100e-15, 3.0e-9, 0.8e-6, 16.0, 16.0)])
def test_preamp_figures_of_the_models_own_response(cf, tpre, tau, k, kdc):
    q = 1e-15
    t, v, qsh = preamp_response(q, cf, tpre, tau, k, kdc)
    r = record(t, v, qsh, q)
    tau_m, a0 = mb.decay_fit(r, r["rise"] / 2.2)
    tp = mb.tpre_of_rise(r["rise"], tau_m)
    assert tp == pytest.approx(tpre, rel=2e-3)
    tau_m, a0 = mb.decay_fit(r, tp)
    assert tau_m == pytest.approx(tau, rel=2e-3)
    cf_m = q / (a0 * (1 - tp / tau_m))
    assert cf_m == pytest.approx(cf, rel=2e-3)
    assert mb.fast_charge(r, tp, cf_m, kdc) == pytest.approx(k, rel=2e-3)


def test_decay_fit_fails_on_a_record_too_short():
    q, cf, tpre, tau = 1e-15, 110e-15, 4e-9, 1.1e-6
    t, v, qsh = preamp_response(q, cf, tpre, tau, 14.7, 16.0, tstop=T_EDGE + 0.6e-6)
    r = record(t, v, qsh, q)
    with pytest.raises(mb.BenchError):
        mb.decay_fit(r, r["rise"] / 2.2)


def test_fast_charge_fails_when_the_decay_is_as_fast_as_the_rise():
    q, cf, tpre, tau = 1e-15, 110e-15, 4e-9, 30e-9
    t, v, qsh = preamp_response(q, cf, tpre, tau, 14.7, 16.0, tstop=T_EDGE + 1e-6)
    r = record(t, v, qsh, q)
    with pytest.raises(mb.BenchError):
        mb.fast_charge(r, mb.tpre_of_rise(r["rise"], 30e-9), cf, 16.0)


def test_rise_of_a_flat_record_fails():
    t = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(mb.BenchError):
        mb.rise_10_90(t, np.full_like(t, 0.38), T_EDGE)


def test_dc_transfer_reads_the_printed_operating_points():
    log = "op_ish_50_lo = 7.9195886652e-07\nop_ish_50_hi = 8.0796048730e-07\n"
    assert mb.dc_transfer(log, "50") == pytest.approx(16.0016, rel=1e-5)
    with pytest.raises(mb.BenchError):
        mb.dc_transfer(log, "100")


def test_wire_loads_of_the_top():
    with open(os.path.join(ROOT, "spice", "digqpre.spice")) as f:
        top = f.read()
    lines = mb.wire_loads(top, {"in", "pre"}).split("\n")
    assert [ln.split()[:4] for ln in lines] == [["Cw_in", "in", "0", "10f"], ["Cw_pre", "pre", "0", "15f"]]
    with pytest.raises(mb.BenchError):
        mb.wire_loads(top, {"nowhere"})


def test_parameter_file_refuses_a_non_positive_value(tmp_path):
    p = {n: 1.0 for n in mb.NAMES}
    p["out0"] = -0.1                     # any sign is allowed for out0
    mb.write_params(tmp_path / "ok.params", p, "tt")
    names = [ln.split()[0] for ln in (tmp_path / "ok.params").read_text().splitlines()
             if ln and not ln.startswith("#")]
    assert names == mb.NAMES
    p["tau1"] = 0.0
    with pytest.raises(mb.BenchError):
        mb.write_params(tmp_path / "bad.params", p, "tt")
