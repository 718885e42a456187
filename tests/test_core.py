"""Tests of the core bench's measurement (benches/core.py) on sweeps of known
answer: a ratio that is exactly k, one that departs from k by a known amount,
the post run on a wrdata file as the deck writes it, and sweeps on which the
figure can't be measured."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import core  # noqa: E402
from measure import MeasureError  # noqa: E402

UT = 0.02585


def sweep(n=79):
    return np.linspace(5e-3, 200e-3, n)


def m2_current(dv):
    # weak-inversion triode device, current out of the core (negative into the sense source)
    return -2.6e-9 * np.exp(dv / (1.3 * UT)) * (1 - np.exp(-dv / UT))


def test_exact_ratio_is_zero_error():
    dv = sweep()
    i2 = m2_current(dv)
    err, rmin, rmax = core.ratio_err_pct(dv, 16 * i2, i2, 16)
    assert err == pytest.approx(0.0, abs=1e-12)
    assert rmin == pytest.approx(1.0) and rmax == pytest.approx(1.0)


@pytest.mark.parametrize("eps", [0.004, -0.012, 0.03])
def test_known_deviation(eps):
    # M3 off by a share that grows linearly to eps at 200 mV
    dv = sweep()
    i2 = m2_current(dv)
    i3 = 16 * i2 * (1 + eps * dv / 0.2)
    err, rmin, rmax = core.ratio_err_pct(dv, i3, i2, 16)
    assert err == pytest.approx(100 * abs(eps), rel=1e-9)
    lo = eps * 5e-3 / 0.2          # the share at the 5 mV end
    assert rmin == pytest.approx(1 + min(eps, lo), abs=1e-12)
    assert rmax == pytest.approx(1 + max(eps, lo), abs=1e-12)
    assert rmax - rmin == pytest.approx(abs(eps) * (1 - 5e-3 / 0.2), rel=1e-9)


def test_points_outside_the_range_are_not_judged():
    dv = np.concatenate([[0.0, 2e-3], sweep(), [0.25, 0.3]])
    i2 = m2_current(dv) - 1e-15
    i3 = 16 * i2
    i3[dv > 0.2 + 1e-9] *= 1.5     # far off beyond 200 mV
    i3[dv < 5e-3 - 1e-9] *= 0.5    # and below 5 mV
    err, _, _ = core.ratio_err_pct(dv, i3, i2, 16)
    assert err == pytest.approx(0.0, abs=1e-9)


def test_short_sweep_is_an_error():
    dv = np.linspace(5e-3, 0.1, 20)
    i2 = m2_current(dv)
    with pytest.raises(MeasureError, match="spans"):
        core.ratio_err_pct(dv, 16 * i2, i2, 16)


def test_zero_or_opposite_current_is_an_error():
    dv = sweep()
    i2 = m2_current(dv)
    z = i2.copy()
    z[10] = 0.0
    with pytest.raises(MeasureError, match="zero"):
        core.ratio_err_pct(dv, 16 * i2, z, 16)
    with pytest.raises(MeasureError, match="sign"):
        core.ratio_err_pct(dv, -16 * i2, i2, 16)


def write_dat(path, dv, i2, i3, lvl=0.40, vg=0.16, va=0.40):
    cols = ["v(dv)", "i(vsin)", "i(vssh)", "v(lvl)", "v(vg)", "v(va)"]
    with open(path, "w") as f:
        # wr_singlescale with wr_vecnames: one header line, then columns
        f.write(" " + " ".join(cols) + "\n")
        for a, b, c in zip(dv, i2, i3):
            f.write(f" {a:.9e} {b:.9e} {c:.9e} {lvl:.9e} {vg:.9e} {va:.9e}\n")


def test_post_on_a_written_sweep(tmp_path):
    dv = sweep()
    i2 = m2_current(dv)
    write_dat(tmp_path / "core.dat", dv, i2, 16 * i2 * (1 + 0.005 * dv / 0.2))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "core.py"), "16"],
                         capture_output=True, text=True, env=env, check=True).stdout
    figs = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figs["ratio_err_pct"]) == pytest.approx(0.5, rel=1e-5)
    assert float(figs["in_v"]) == pytest.approx(0.40)
    assert float(figs["vsg_m2p_mv"]) == pytest.approx(240.0)


def test_post_without_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    res = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "core.py")],
                         capture_output=True, text=True, env=env)
    assert res.returncode != 0
    assert res.stdout == ""
    assert "can't measure" in res.stderr
