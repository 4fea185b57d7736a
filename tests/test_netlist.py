# ------------------------------------------------------------------------------
# test_netlist.py    subcircuits flattened to their lv devices
# ------------------------------------------------------------------------------
import pytest

from sicell import netlist

NETLIST = """
.subckt pair vdd vss a b on
xn a on b vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p
xp a inner b vdd sg13_lv_pmos w=0.3u l=0.13u $ comment
cfix inner vss 1f
.ends pair
* top
.subckt top vdd vss in out clk
x1 vdd vss in mid clk pair
x2 vdd 0 mid out clk pair
.ends top
"""


def test_flatten_maps_ports_and_locals():
    cells = netlist.subcircuits(NETLIST)
    devices = netlist.flatten(cells, "top", "xdut", ["vdd", "0", "iin", "iout", "clk"])
    assert [device[:4] for device in devices] == [
        ("xdut.x1.xn", "iin", "clk", "xdut.mid"),
        ("xdut.x1.xp", "iin", "xdut.x1.inner", "xdut.mid"),
        ("xdut.x2.xn", "xdut.mid", "clk", "iout"),
        ("xdut.x2.xp", "xdut.mid", "xdut.x2.inner", "iout"),
    ]
    assert devices[0].cells == ("top", "pair")
    assert devices[3].kind == "sg13_lv_pmos"
    assert devices[3].vector("vdss") == "@n.xdut.x2.xp.nsg13_lv_pmos[vdss]"


def test_wrong_node_count_fails():
    cells = netlist.subcircuits(NETLIST)
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(cells, "top", "xdut", ["vdd", "0", "iin"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt open a b\nx1 a b c d sg13_lv_nmos\n")


def test_short_mos_line_fails():
    cells = netlist.subcircuits(".subckt bad a b\nx1 a b sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(cells, "bad", "x", ["a", "b"])
