"""benches/run.py's helpers: the filter bypass of the settling pass, the mend, the probe sides and
the reading of ngspice's raw files."""
import os

import pytest

import run

NETLIST = """* cells
.subckt csa CSAIN CSAOUT CSAFB TEST_EN TEST_IN VGF IB_CSA IB_LOAD VDD VSS
XMF3 NG3 Q3 IB_CSA IB_CSA sg13_hv_pmos w=0.3u l=45u ng=1
.ends csa
.subckt replica IB_REP VGF VREF1 VREF2 VDD VSS
XPF1 VREF1 VGFU G VDD sg13_hv_pmos w=0.3u l=240u ng=1
.ends replica
"""


def test_bypass_goes_into_each_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    text = run.bypassed_filters(str(path))
    csa = text[text.index(".subckt csa"):text.index(".ends csa")]
    rep = text[text.index(".subckt replica"):text.index(".ends replica")]
    assert "Rsettle_ng3 ng3 ib_csa 1k" in csa
    assert "Rsettle_pg5 pg5 ib_load 1k" in csa and "Rsettle_vb4 vb4 vb4r 1k" in csa
    for net, source in (("vref1", "g"), ("vref2", "v2u"), ("vgf", "vgfu")):
        assert f"Rsettle_{net} {net} {source} 1k" in rep
    assert "Rsettle" not in text[:text.index(".subckt csa")]


def test_bypass_fails_without_the_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(SystemExit):
        run.bypassed_filters(str(path))


def test_mend_sets_each_filter_to_its_input():
    state = {"xdut.xcore.xcsa.ng3": 1.2, "xdut.xcore.xcsa.xcf3.1": 1.2, "xdut.xcore.ib_csa": 1.76,
             "xdut.xcore.xcsa.pg5": 2.0, "xdut.xcore.ib_load": 2.39, "xdut.xcore.xcsa.vb4": 2.0,
             "xdut.xcore.xcsa.vb4r": 2.24, "xdut.xcore.vref1": 2.6, "xdut.xcore.xrep.g": 2.668,
             "xdut.xcore.vref2": 2.6, "xdut.xcore.xrep.v2u": 2.665, "xdut.xcore.vgf": 1.7,
             "xdut.xcore.xrep.vgfu": 1.803}
    out = run.mend(state)
    assert out["xdut.xcore.xcsa.ng3"] == 1.76
    assert out["xdut.xcore.xcsa.xcf3.1"] == 1.76      # the filter capacitor's inner node too
    assert out["xdut.xcore.vgf"] == 1.803
    assert out["xdut.xcore.ib_csa"] == 1.76


def test_probe_sides():
    body = ["VPRB csafb csaout dc 0 ac 0", "IPRB 0 csafb dc 0 ac 0", "VPRB2 sh2 o2 dc 0 ac 0", "VDD vdd 0 {vdd}"]
    assert run.probe_sides(body) == {"csafb", "sh2"}


def test_last_point(tmp_path):
    raw = tmp_path / "x.raw"
    raw.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                   "\t2\tv(n.x1.nsg13#di)\tvoltage\nValues:\n 0\t0\n\t1\n\t2\n 1\t1\n\t1.5\n\t2.5\n")
    assert run.last_point(str(raw)) == {"a": 1.5}
