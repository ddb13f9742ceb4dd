import pytest

from bustar.netlist import add_wire_loads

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
