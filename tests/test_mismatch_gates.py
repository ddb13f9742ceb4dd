"""Seed netlists of cells built from shared gates."""

import re

import pytest

from bustar import mismatch
from bustar.waves import MeasurementError

GATE = """* inv.sp
.subckt inv vdd vss a y wn=2 wp=2
N1 y a vdd vdd pmos_lvt l=20n nfin={wp}
N2 y a vss vss nmos_lvt l=20n nfin={wn}
.ends
"""
CELL = """* sdm_x.sp
.subckt sdm_x vdd vss a y
x1 vdd vss a mid inv wn=2 wp=2
x2 vdd vss mid y inv wn=1 wp=1
cwire_mid mid 0 {0.15f*wires}
.ends
"""


def make_netlist(folder, cell=CELL):
    (folder / "sdm_x.sp").write_text(cell)
    (folder / "inv.sp").write_text(GATE)
    netlist = folder / "cells.spice"
    netlist.write_text(f'.include "{folder / "sdm_x.sp"}"\n.include "{folder / "inv.sp"}"\n')
    return netlist


def test_each_gate_instance_gets_its_own_varied_copy(tmp_path):
    print("writing one seed of a cell made of gates")
    seed = mismatch.write_seed_netlist(make_netlist(tmp_path), 0, tmp_path / "seed0")
    copy = (tmp_path / "seed0" / "sdm_x.seed0.sp").read_text()
    assert "x1 vdd vss a mid inv__sdm_x_x1 wn=2 wp=2" in copy
    assert "x2 vdd vss mid y inv__sdm_x_x2 wn=1 wp=1" in copy
    assert copy.count(".subckt inv__sdm_x_") == 2
    values = re.findall(r"delvtrand=(\S+)", copy)
    assert len(values) == 4 and len(set(values)) == 4
    assert (tmp_path / "inv.sp").read_text() == GATE
    assert f".include {tmp_path / 'inv.sp'}" in seed.read_text()


def test_a_cell_whose_gate_is_missing_fails(tmp_path):
    netlist = make_netlist(tmp_path, CELL.replace("inv wn", "nand3 wn"))
    with pytest.raises(MeasurementError):
        mismatch.write_seed_netlist(netlist, 0, tmp_path / "seed0")
