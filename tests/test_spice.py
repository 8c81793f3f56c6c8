"""Simulation helper tests"""

import pytest

from fagri import spice


def test_values_and_failed_measures():
    log = "ring_f = 4.01e9\nfreq = failed\n  duty=0.5 \nnoise 1 2\n"
    values = spice.parse_values(log)
    assert values == {"ring_f": 4.01e9, "duty": 0.5}


def test_seed_is_replaced():
    header = "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n"
    text = spice.header_with_seed(header, 17)
    assert ".option seed=17" in text and "seed=1 " not in text
    assert text.count(".option seed") == 1


def test_mismatch_on_every_device_once():
    netlist = ".subckt a x vdd vss\n\n   \nNM1 x x vss vss nmos_lvt l=20n nfin=2\nR1 x vss 1k\n.ends a\n"
    text = spice.with_mismatch(netlist)
    assert text.count("delvtrand") == 1
    assert spice.with_mismatch(text).count("delvtrand") == 1
    kit = "NM0 VSS g s VSS nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027\n"
    line = spice.with_mismatch(kit).splitlines()[0]
    assert line.endswith("delvtrand={mismatch*agauss(0,vt_sigma,1)}") and "$" not in line


def test_missing_table_and_environment_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n1 2\n3 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(garbled)
    with pytest.raises(spice.SimulationError):
        spice.Corner({})
