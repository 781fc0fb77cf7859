from pathlib import Path

import pytest

from pump import netlist

CASES = Path(__file__).parent / "cases"


def test_flatten_names_nodes_as_ngspice_does():
    devices = netlist.flatten((CASES / "two_level.sp").read_text(), "top", "xdut", ["a", "b", "0"])
    found = {path: (model, nodes) for path, model, nodes in devices}
    assert found["xdut.xfirst.xswitch"] == ("sky130_fd_pr__pfet_g5v0d10v5", ["a", "xdut.mid", "b", "b"])
    assert found["xdut.xfirst.xpull"] == ("sky130_fd_pr__nfet_g5v0d10v5", ["xdut.mid", "b", "0", "0"])
    assert found["xdut.xsecond.xswitch"][1] == ["xdut.mid", "a", "0", "0"]
    assert found["xdut.xsecond.xwell"][1] == ["0", "0"]
    assert found["xdut.xcap"] == ("sky130_fd_pr__cap_mim_m3_1", ["b", "xdut.mid"])
    assert len(devices) == 7


def test_internal_node_keeps_its_path():
    text = ".subckt inner p\nxm p inside p p sky130_fd_pr__pfet_01v8\n.ends\n.subckt outer q\nxi q inner\n.ends"
    [(path, _, nodes)] = netlist.flatten(text, "outer", "xtop", ["n"])
    assert path == "xtop.xi.xm"
    assert nodes == ["n", "xtop.xi.inside", "n", "n"]


def test_port_count_mismatch_fails():
    text = (CASES / "two_level.sp").read_text()
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.flatten(text, "top", "xdut", ["a", "b"])


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.flatten(".subckt top a\nxu a absent\n.ends", "top", "xdut", ["n"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.subcircuits(".subckt top a\nxm a a a a sky130_fd_pr__pfet_01v8\n")


def test_orphan_continuation_fails():
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.logical_lines("+ w=1\n")
