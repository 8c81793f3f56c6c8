"""Leaf netlister tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import netlist  # noqa: E402

LEAF = """** sch_path: leaf.sch
.subckt leaf a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
M1 y a vdd vdd pmos_lvt l=20n nfin=3
M2 y a mid vss nmos_lvt l=20n nfin=2
R1 mid vss 9k m=1
C1 y vss 15p m=1
.ends
"""


def test_junctions_spreads_and_wire_loads():
    text = netlist.finish(LEAF, "leaf")
    lines = text.splitlines()
    pmos = next(line for line in lines if line.startswith("M1"))
    area = 3 * 27e-9 * 34e-9
    assert f"asej={area:.4g}" in pmos and f"adej={area:.4g}" in pmos
    assert "{9k*res_spread}" in next(line for line in lines if line.startswith("R1"))
    assert "{15p*cap_spread}" in next(line for line in lines if line.startswith("C1"))
    wires = [line for line in lines if line.startswith("Cwire_")]
    assert sorted(line.split()[1] for line in wires) == ["a", "mid", "y"]
    assert all(line.split()[2] == "vss" and "{wire_cap*cap_spread}" in line for line in wires)


def test_ideal_source_is_refused():
    with pytest.raises(netlist.NetlistError, match="voltage source"):
        netlist.finish(LEAF.replace("R1 mid vss 9k m=1", "V1 mid vss 0.3"), "leaf")
    with pytest.raises(netlist.NetlistError, match="behavioural"):
        netlist.finish(LEAF.replace("R1 mid vss 9k m=1", "B1 mid vss v=0.3"), "leaf")


def test_garbled_leaf_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.finish(LEAF.replace(".ends\n", ""), "leaf")
    with pytest.raises(netlist.NetlistError):
        netlist.finish(LEAF, "other")
    with pytest.raises(netlist.NetlistError, match="nfin"):
        netlist.finish(LEAF.replace(" nfin=2", ""), "leaf")
    with pytest.raises(netlist.NetlistError, match="spread"):
        netlist.finish(LEAF.replace("9k", "{9k*res_spread}"), "leaf")
    with pytest.raises(netlist.NetlistError, match="vss"):
        netlist.finish(LEAF.replace("vdd vss\n", "vdd gnd\n"), "leaf")


def test_only_twenty_nanometre_gates():
    for length in ("20n", "2e-08", "0.02u"):
        netlist.finish(LEAF.replace("pmos_lvt l=20n", f"pmos_lvt l={length}"), "leaf")
    for length in ("40n", "21n", "0.1u", "2e-07", "", "long"):
        with pytest.raises(netlist.NetlistError, match="gate length|without l"):
            netlist.finish(LEAF.replace("pmos_lvt l=20n", f"pmos_lvt l={length}" if length else "pmos_lvt"), "leaf")


def test_built_leaves_draw_twenty_nanometre_gates():
    built = sorted((Path(__file__).resolve().parent.parent / "build" / "netlist").glob("*.spice"))
    assert built, "no leaf netlists in build/netlist: run make netlist first"
    devices = 0
    for path in built:
        for line in path.read_text().splitlines():
            if not re.match(r"^[Mm]\S*\s", line):
                continue
            devices += 1
            lengths = re.findall(r"\bl=(\S+)", line)
            assert lengths == ["20n"], f"{path.name}: {line}"
    assert devices > 100
