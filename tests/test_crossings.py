"""Tests of the crossing record (scripts/crossings.py) on value files written
here: limits held, the gain over tt's, and runs it must refuse."""
import csv
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings as x  # noqa: E402


def write_values(run, rows):
    os.makedirs(os.path.join(run, "spec"), exist_ok=True)
    with open(os.path.join(run, "spec", "values.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["row", "where", "value", "unit", "netlist"])
        for r in rows:
            w.writerow(r)


def full_run(tmp_path, gain_at=None, tpeak_at=None):
    corners = ["tt"] + x.crossing_corners()[0]
    rows = []
    for c in corners:
        g = 7.0 if c != gain_at else 7.0 * 1.105
        rows.append(("gain_tt", c, g, "mV/fC", "schematic"))
        rows.append(("tpeak", c, 50.0 if c != tpeak_at else 71.0, "ns", "schematic"))
    run = str(tmp_path / "run")
    write_values(run, rows)
    return run, corners


def test_corners_are_the_crossings_alone():
    names, defs = x.crossing_corners()
    assert "tt" not in names and "ss_cold" not in names
    assert "ss_bcs_cold_1v32" in names and "ff_1v08_hot" in names
    assert defs["ss_bcs_cold_1v32"]["cap"] == "bcs" and defs["ss_bcs_cold_1v32"]["process"] == "ss"


def test_all_met(tmp_path):
    run, corners = full_run(tmp_path)
    out = str(tmp_path / "rec.md")
    assert x.record(run, out, "test") == 0
    text = open(out).read()
    assert "None: every row holds at every crossing." in text
    assert " ✗ |" not in text


def test_misses_are_marked_and_listed(tmp_path):
    run, corners = full_run(tmp_path, gain_at="ss_bcs_cold_1v32", tpeak_at="ss_1v32_hot")
    out = str(tmp_path / "rec.md")
    x.record(run, out, "test")
    text = open(out).read()
    assert "gain over tt's at ss_bcs_cold_1v32: 1.1050" in text
    assert "tpeak at ss_1v32_hot: 71 ns (35 .. 70)" in text
    assert text.count(" ✗ |") == 2


def test_a_missing_value_fails(tmp_path):
    run, corners = full_run(tmp_path)
    path = os.path.join(run, "spec", "values.csv")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(l for l in lines if not l.startswith("tpeak,ff_wcs_hot,")) + "\n")
    with pytest.raises(x.RecordError, match="tpeak at ff_wcs_hot"):
        x.record(run, str(tmp_path / "rec.md"), "test")


def test_no_run_and_unparsed_values_fail(tmp_path):
    with pytest.raises(x.RecordError, match="no values"):
        x.record(str(tmp_path / "none"), str(tmp_path / "rec.md"), "test")
    run = str(tmp_path / "bad")
    write_values(run, [("tpeak", "tt", "n/a", "ns", "schematic")])
    with pytest.raises(x.RecordError, match="unparsed"):
        x.record(run, str(tmp_path / "rec.md"), "test")
