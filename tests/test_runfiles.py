"""Tests of the readers of signoff's run files (scripts/runfiles.py) that the
datasheet and its plots use: what a run folder simulated, its printed
figures, and the failures on a missing or unparsed file."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import runfiles as rf  # noqa: E402

CELLS = """* The cells of bench pulse
* fbcore, extracted by Magic
.subckt fbcore in pre shin vg va vss
X0 va va va va sg13_lv_pmos w=2u l=4u
.ends
* bias
.subckt bias iref ib vdd vss
.subckt inner a b
.ends
.ends
* shaper
.subckt shaper shin sho ib vdd vss
.ends
"""


def folder(tmp_path, name, cells=CELLS, log=None):
    d = tmp_path / name
    d.mkdir()
    (d / "cells.spice").write_text(cells)
    if log is not None:
        (d / "run.log").write_text(log)
    return str(d)


def test_schematic_leaves_with_the_extracted_core(tmp_path):
    d = folder(tmp_path, "tt")
    assert rf.netlist_cells(d) == (["bias", "shaper"], ["fbcore"])
    assert rf.netlist_label([d]) == "schematic + extracted core"


def test_extracted_alone_and_schematic_alone(tmp_path):
    core = folder(tmp_path, "core", "* The cells of bench core\n* fbcore, extracted by Magic\n.subckt fbcore a\n.ends\n")
    sch = folder(tmp_path, "sch", "* The cells of bench pulse\n* bias\n.subckt bias a\n.ends\n")
    assert rf.netlist_label([core]) == "extracted"
    assert rf.netlist_label([sch]) == "schematic"
    with pytest.raises(rf.RunFileError, match="different netlists"):
        rf.netlist_label([core, sch])


def test_cells_file_without_its_header_is_an_error(tmp_path):
    d = folder(tmp_path, "tt", "* bias\n.subckt bias a\n.ends\n")
    with pytest.raises(rf.RunFileError, match="header"):
        rf.netlist_cells(d)


def test_log_figures_take_only_whole_lines(tmp_path):
    d = folder(tmp_path, "tt", log="Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                   "peak_mv = 35.59\niavg = -1.4e-03 from= 1e-06\npeak_mv = 35.6\n")
    figs = rf.log_figures(d)
    assert figs == {"peak_mv": 35.6}
    with pytest.raises(rf.RunFileError, match="no line 'tpeak_ns"):
        rf.figure(figs, "tpeak_ns", d)


def test_a_folder_with_no_log_is_an_error(tmp_path):
    d = folder(tmp_path, "tt")
    with pytest.raises(rf.RunFileError, match="no log"):
        rf.log_figures(d)


def test_values_with_an_unparsed_figure_is_an_error(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nenc,tt,,e-,schematic\n")
    with pytest.raises(rf.RunFileError, match="unparsed"):
        rf.values(str(tmp_path))
