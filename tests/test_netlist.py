# ----------------------------------------------------------------------------
# test_netlist.py  known answers of the netlist walker
# ----------------------------------------------------------------------------

import pytest

from dolac import netlist

TEXT = """
* two cells
.subckt inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; pull-up
xmn y a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u
r1 a vss 1k
.ends inv
.subckt pair c b e
xq1 c b e 0 npn13G2 Nx=1
.ends pair
"""


def test_ports_and_devices():
    cells = netlist.subcircuits(TEXT)
    assert cells["inv"].ports == ["a", "y", "vdd", "vss"]
    assert [d.name for d in cells["inv"].devices] == ["xmp", "xmn"]
    assert cells["pair"].devices[0].model == "npn13g2"


def test_nets_inside_and_outside():
    cells = netlist.subcircuits(TEXT)
    placed = netlist.instances("x1 in out vdd 0 inv\nx2 n1 n2 0 pair\n", cells)
    assert placed == [("x1", ["in", "out", "vdd", "0"], "inv"), ("x2", ["n1", "n2", "0"], "pair")]
    found = netlist.terminals(cells, placed, models=netlist.LV_MOS)
    assert found[0] == ("x1.xmp", "sg13_lv_pmos", ["out", "in", "vdd", "vdd"])
    assert found[1] == ("x1.xmn", "sg13_lv_nmos", ["out", "in", "0", "0"])
    bipolar = netlist.terminals(cells, placed, models=("npn13g2",))
    assert bipolar == [("x2.xq1", "npn13g2", ["n1", "n2", "0", "0"])]


def test_inner_node_takes_instance_prefix():
    cells = netlist.subcircuits(".subckt buf a y\nxm1 y mid 0 0 sg13_lv_nmos\n.ends\n")
    found = netlist.terminals(cells, [("xb", ["p", "q"], "buf")])
    assert found[0][2] == ["q", "xb.mid", "0", "0"]


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        netlist.subcircuits("* nothing here\n")
    cells = netlist.subcircuits(TEXT)
    with pytest.raises(ValueError):
        netlist.terminals(cells, [("x1", ["a"], "inv")])
    with pytest.raises(ValueError):
        netlist.terminals(cells, [("x1", ["a"], "missing")])
