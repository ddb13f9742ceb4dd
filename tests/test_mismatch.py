"""Mismatch netlist writer tests."""

import re

import numpy as np
import pytest

from bustar import mismatch
from bustar.waves import MeasurementError

CELL = """* sdm_x.sp
.subckt sdm_x vdd vss a y
NP1 y a vdd vdd pmos_lvt l=20n nfin=2
NN1 y a vss vss nmos_lvt
+ l=20n nfin=2
cwire_y y 0 {0.15f*wires}
.ends
"""
OTHER = ".subckt div vdd vss a y\nNN1 y a vss vss nmos_lvt l=20n nfin=2\n.ends\n"


def make_netlist(folder):
    (folder / "sdm_x.sp").write_text(CELL)
    (folder / "div.sp").write_text(OTHER)
    netlist = folder / "cells.spice"
    netlist.write_text(f'* cells\n.include "{folder / "sdm_x.sp"}"\n.include "{folder / "div.sp"}"')
    return netlist


def offsets(path):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", path.read_text())]


def test_every_device_gets_one_offset(tmp_path):
    print("writing one seed")
    netlist = make_netlist(tmp_path)
    seed = mismatch.write_seed_netlist(netlist, 0, tmp_path / "seed0")
    text = seed.read_text()
    copy = tmp_path / "seed0" / "sdm_x.seed0.sp"
    assert f".include {copy}" in text
    assert f".include {tmp_path / 'div.sp'}" in text
    lines = copy.read_text().splitlines()
    source = CELL.splitlines()
    assert len(lines) == len(source)
    for new, old in zip(lines, source):
        if old.startswith(("NP1", "+")):
            assert new.startswith(old) and new.count("delvtrand=") == 1
        else:
            assert new == old
    assert (tmp_path / "div.sp").read_text() == OTHER


def test_seeds_repeat_and_differ(tmp_path):
    print("checking fixed seeds")
    netlist = make_netlist(tmp_path)
    first = offsets(mismatch.write_seed_netlist(netlist, 3, tmp_path / "a").parent / "sdm_x.seed3.sp")
    again = offsets(mismatch.write_seed_netlist(netlist, 3, tmp_path / "b").parent / "sdm_x.seed3.sp")
    other = offsets(mismatch.write_seed_netlist(netlist, 4, tmp_path / "c").parent / "sdm_x.seed4.sp")
    assert first == again and len(first) == 2
    assert first != other


def test_offsets_have_the_stated_sigma():
    print("checking the offset spread")
    text = "".join(f"NN{index} y a vss vss nmos_lvt\n" for index in range(4000))
    varied, count = mismatch.add_offsets(text, np.random.default_rng(1))
    values = np.array([float(value) for value in re.findall(r"delvtrand=(\S+)", varied)])
    assert count == 4000
    assert values.std() == pytest.approx(0.010, rel=0.05)
    assert abs(values.mean()) < 0.001


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mismatch.write_seed_netlist(tmp_path / "none.spice", 0, tmp_path)
    netlist = make_netlist(tmp_path)
    (tmp_path / "sdm_x.sp").unlink()
    with pytest.raises(MeasurementError):
        mismatch.write_seed_netlist(netlist, 0, tmp_path / "seed")
    only_other = tmp_path / "other.spice"
    only_other.write_text(f".include {tmp_path / 'div.sp'}\n")
    with pytest.raises(MeasurementError):
        mismatch.write_seed_netlist(only_other, 0, tmp_path / "seed")


def test_an_offset_is_never_doubled():
    with pytest.raises(MeasurementError):
        mismatch.add_offsets("NN1 y a vss vss nmos_lvt delvtrand=0.01\n", np.random.default_rng(0))
