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


def test_shifted_header_replaces_temperature_and_supply_once():
    header = "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n.param vdd=0.7\n.param res_spread=1.0\n"
    text = spice.shifted_header(header, temp=125)
    assert ".temp 125\n" in text and ".temp 25" not in text and ".param vdd=0.7\n" in text
    text = spice.shifted_header(header, vdd=0.665)
    assert ".param vdd=0.665\n" in text and ".temp 25\n" in text and "vdd=0.7" not in text
    assert ".param res_spread=1.0" in text
    assert spice.shifted_header(header, temp=-40, vdd=0.735).count("\n") == header.count("\n")
    for garbled in (header.replace(".temp 25\n", ""), header + ".temp 27\n", header.replace(".param vdd=0.7\n", "")):
        with pytest.raises(spice.SimulationError):
            spice.shifted_header(garbled, temp=125)


def test_shifted_corner_has_a_header_of_its_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* leaves\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_PROCESS": "tt",
               "SIGNOFF_RES_SPREAD": "1", "SIGNOFF_CAP_SPREAD": "1", "SIGNOFF_WIRE_CAP": "1.5e-16",
               "SIGNOFF_VT_SIGMA": "0.015"}
    corner = spice.Corner(environ)
    hot = corner.shifted("hot", temp=125)
    assert (hot.temp, hot.vdd, hot.process, hot.name) == (125.0, 0.7, "tt", "tt_hot")
    assert hot.header != corner.header and ".temp 125" in hot.header.read_text()
    assert corner.temp == 25.0 and ".temp 25" in header.read_text()
    low = corner.shifted("low", vdd=0.665)
    assert (low.temp, low.vdd) == (25.0, 0.665) and ".param vdd=0.665" in low.header.read_text()
