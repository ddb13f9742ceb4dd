import pytest

from bustar.netlist import add_wire_loads, symbol_parameters, top_cell, with_parameters

CELL = """.subckt inv vdd vss a y
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a mid vss nmos_lvt l=20n nfin=2
N3 mid a vss vss nmos_lvt l=20n nfin=2
x1 vdd vss y z buf wide=2
.ends
"""


def test_each_local_net_gets_one_wire_cap():
    text = add_wire_loads(CELL)
    caps = [line for line in text.splitlines() if line.startswith("cwire_")]
    assert caps == ["cwire_mid mid 0 {0.15f*wires}", "cwire_z z 0 {0.15f*wires}"]


def test_ports_and_supplies_get_none():
    text = add_wire_loads(CELL)
    assert "cwire_y" not in text and "cwire_vdd" not in text and "cwire_a" not in text


def test_missing_ends_fails():
    with pytest.raises(ValueError):
        add_wire_loads(".subckt a x\nN1 x x x x nmos_lvt\n")


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        add_wire_loads(".subckt a x\nq1 x y z npn\n.ends\n")


HIERARCHY = """** sch_path: pfd.sch
.subckt pfd vdd vss a y
x1 vdd vss a y inv wn=4 wp=4
.ends

* expanding   symbol:  inv.sym # of pins=4
.subckt inv vdd vss a y  wn=2 wp=2
N1 y a vdd vdd pmos_lvt l=20n nfin={wp}
.ends
"""


def test_gate_definitions_are_dropped():
    text = top_cell(HIERARCHY, "pfd")
    assert ".subckt pfd" in text and ".subckt inv" not in text and "expanding" not in text
    assert text.count(".ends") == 1


def test_missing_top_cell_fails():
    with pytest.raises(ValueError):
        top_cell(HIERARCHY, "lockwin")


def test_symbol_defaults_reach_the_subckt_line():
    symbol = 'K {type=subcircuit\nformat="@name @pinlist @symname wn=@wn wp=@wp"\ntemplate="name=x1 wn=2 wp=3"}'
    assert symbol_parameters(symbol) == ["wn=2", "wp=3"]
    text = with_parameters(".subckt inv vdd vss a y\n.ends\n", "inv", ["wn=2", "wp=3"])
    assert text.splitlines()[0] == ".subckt inv vdd vss a y wn=2 wp=3"
    kept = with_parameters(".subckt inv vdd vss a y wn=4\n.ends\n", "inv", ["wn=2"])
    assert kept.splitlines()[0] == ".subckt inv vdd vss a y wn=4"
