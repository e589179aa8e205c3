"""Netlist reader and device finding tests"""

from pathlib import Path

import pytest

from recolboost.netlist import NetlistError, flatten, read_netlist
from recolboost.noisebench import BenchError, COLUMN_PORTS, classify

CASES = Path(__file__).resolve().parent / "cases"


def test_flatten_hierarchy_names_and_nets():
    subckts = read_netlist([CASES / "column_schematic.spice"])
    devs = {d.path: d for d in flatten(subckts, "rcb_column", "xcol", COLUMN_PORTS)}
    # kit devices are the leaves, named by their instance path, and a continuation line is joined
    assert devs["xcol.xpix.xsf2"].model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert devs["xcol.xpix.xsf2"].nets == ["vdda", "xcol.xpix.fd", "xcol.xpix.sfs", "0"]
    # ports map to the caller's nets, inner nets get the instance path, params are kept apart
    assert devs["xcol.xpix.xsel1"].nets == ["xcol.xpix.sfs", "selh", "pixcol", "0"]
    assert devs["xcol.xsl.xout.xcr1"].nets == ["outr", "xcol.vbpf", "xcol.vddaf", "xcol.vddaf"]
    assert devs["xcol.xsl.xout.xcr1"].params == {"w": "8", "l": "8"}
    assert devs["xcol.xoth.xselo"].params["m"] == "638"
    assert devs["xcol.rw"].model == "sky130_fd_pr__res_generic_m2"
    assert devs["xcol.rw"].nets == ["xcol.vbp", "xcol.vbpf"]
    assert len(devs) == 16


def test_flatten_errors(tmp_path):
    subckts = read_netlist([CASES / "column_schematic.spice"])
    with pytest.raises(NetlistError, match="no subcircuit"):
        flatten(subckts, "nothing", "x", [])
    with pytest.raises(NetlistError, match="nets for the"):
        flatten(subckts, "rcb_column", "xcol", COLUMN_PORTS[:-1])
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt a x\n.subckt b y\n.ends\n.ends\n")
    with pytest.raises(NetlistError, match="nested"):
        read_netlist([bad])
    bad.write_text(".subckt a x\nR1 x 0 1k\n")
    with pytest.raises(NetlistError, match="no .ends"):
        read_netlist([bad])
    bad.write_text(".subckt a x\nR1 x 0 1k\n.ends\n.subckt a x\nR1 x 0 2k\n.ends\n")
    with pytest.raises(NetlistError, match="differently"):
        read_netlist([bad])
    with pytest.raises(NetlistError, match="cannot read"):
        read_netlist([tmp_path / "none.spice"])


def test_include_is_followed(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt leaf a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n.subckt top p\nX1 p 0 leaf\n.ends\n")
    devs = flatten(read_netlist([tmp_path / "outer.spice"]), "top", "xt", ["n"])
    assert [(d.path, d.nets) for d in devs] == [("xt.x1.r1", ["n", "0"])]


@pytest.mark.parametrize("case", ["column_schematic.spice", "column_flat.spice"])
def test_classify_both_forms(case):
    devs = flatten(read_netlist([CASES / case]), "rcb_column", "xcol", COLUMN_PORTS)
    cls = classify(devs)
    assert cls["fd"] == "xcol.xpix.fd"
    assert len(cls["tg_signal"]) == 2
    assert all(d.nets[1] in ("xcol.shsf", "xcol.shsbf") for d in cls["tg_signal"])
    # the other columns' select device (gate on their own row line's node) is not the pixel's
    assert [d.nets[1] for d in cls["select"]] == ["selh"]
    assert len(cls["follower"]) == (2 if "schematic" in case else 1)
    # the flat form's dummy finger (gate on OUTR) is neither the follower nor the source
    assert all(d.nets[1] == "xcol.xsl.hr" for d in cls["out_follower"])
    assert all(d.nets[1] == "xcol.vbpf" for d in cls["out_source"])


def test_classify_missing_device():
    devs = flatten(read_netlist([CASES / "column_flat.spice"]), "rcb_column", "xcol", COLUMN_PORTS)
    with pytest.raises(BenchError, match="select device"):
        classify([d for d in devs if d.nets[1] != "selh"])
    with pytest.raises(BenchError, match="signal-sample switch"):
        classify([d for d in devs if d.path != "xcol.xsl.x5"])
