"""Pump bench measurement tests"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402
from fagri.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def values(tag, idle, joint, alone):
    return {f"ioff_{tag}": idle, f"inet_{tag}": joint, f"iup_{tag}": alone}


def test_currents_from_the_joint_and_single_pulses():
    # UP 16 uA and DN 15 uA over an idle leak of -2 nA
    up, dn = pump.pump_currents(values("main", -2e-9, -2e-9 + 1e-6, -2e-9 + 16e-6), "main")
    assert up == pytest.approx(16e-6, rel=1e-9)
    assert dn == pytest.approx(15e-6, rel=1e-9)
    # DN at half of UP is read as such, not as a match
    up, dn = pump.pump_currents(values("main", 0.0, 8e-6, 16e-6), "main")
    assert dn == pytest.approx(8e-6, rel=1e-9)


def test_currents_with_the_wrong_sign_fail():
    with pytest.raises(MeasureError, match="signs"):
        pump.pump_currents(values("main", 0.0, 0.0, -16e-6), "main")
    with pytest.raises(MeasureError, match="signs"):
        pump.pump_currents(values("main", 0.0, 20e-6, 16e-6), "main")


def test_missing_or_garbled_currents_fail():
    with pytest.raises(MeasureError, match="iup_main"):
        pump.pump_currents({"ioff_main": 0.0, "inet_main": 0.0}, "main")
    with pytest.raises(MeasureError, match="finite"):
        pump.pump_currents(values("main", 0.0, float("nan"), 16e-6), "main")


def test_spread_known_answer():
    mean, sigma = pump.spread([10e-6, 12e-6])
    assert mean == pytest.approx(11e-6)
    assert sigma == pytest.approx(2 ** 0.5 / 11 * 100, rel=1e-9)
    with pytest.raises(MeasureError):
        pump.spread([10e-6])
    with pytest.raises(MeasureError):
        pump.spread([10e-6, -1e-6])


def test_mismatch_is_symmetric():
    assert pump.mismatch(16e-6, 15e-6) == pytest.approx(1 / 15.5)
    assert pump.mismatch(15e-6, 16e-6) == pytest.approx(1 / 15.5)
    with pytest.raises(MeasureError):
        pump.mismatch(0.0, 15e-6)


def test_overlap_is_the_time_both_are_high():
    assert pump.overlap(100e-12, 200e-12, 110e-12, 190e-12) == pytest.approx(80e-12)
    assert pump.overlap(110e-12, 190e-12, 100e-12, 200e-12) == pytest.approx(80e-12)
    with pytest.raises(MeasureError, match="falls before"):
        pump.overlap(200e-12, 100e-12, 110e-12, 190e-12)
    with pytest.raises(MeasureError, match="overlap"):
        pump.overlap(100e-12, 150e-12, 160e-12, 200e-12)


def test_summary_takes_the_worst_point_in_either_order():
    tight = [(16e-6, 16e-6), (16.2e-6, 16.1e-6), (15.8e-6, 15.9e-6)]
    loose = [(16e-6, 15e-6), (17e-6, 17e-6), (15e-6, 15e-6)]
    for first, second in ((tight, loose), (loose, tight)):
        draws = {"low": first, "high": second}
        figures, sigma, worst = pump.summarise(draws, ("low", "high"))
        assert sigma == pytest.approx(pump.spread([up for up, _ in loose])[1])
        assert worst == pytest.approx(1 / 15.5)
    with pytest.raises(MeasureError, match="vmid"):
        pump.summarise({"low": tight}, ("low", "vmid"))


def test_pump_draws_stay_when_the_other_blocks_are_nominal():
    text = pump.block_netlist((CASES / "pump_leaf.spice").read_text())
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "Nn"}
    assert "{mismatch*agauss" in lines["NMDN0"] and "{mismatch*agauss" in lines["NMUP"]
    assert "{mismatch_bias*agauss" in lines["Nmp"]
    assert text.count("agauss(") == 3
    assert pump.first_pump_device(text) == "n.xcp.nmdn0"
    with pytest.raises(MeasureError):
        pump.first_pump_device(text, cell="nokit")


def test_operating_point_state_skips_device_nodes():
    state = pump.node_state((CASES / "pump_op.log").read_text())
    assert state == {"code_high": 0.699973, "iref_cp": 0.34812, "xcp.dump": 0.35011}
    with pytest.raises(MeasureError):
        pump.node_state("no operating point here\n")


def test_schedule_reads_each_current_inside_its_pulse():
    joint, alone, stop, windows = pump.schedule()
    assert windows["off"][1] < joint < windows["net"][0] < windows["net"][1] <= joint + pump.PULSE
    assert joint + pump.PULSE <= alone < windows["up"][0] < windows["up"][1] <= stop


@pytest.mark.parametrize("leaf", ["cp", "pfd"])
def test_every_device_is_drawn_at_20_nm(leaf):
    text = (ROOT / "xschem" / f"{leaf}.sch").read_text()
    lengths = re.findall(r"symbols/[np]fet\.sym\}.*?\bl=(\S+)", text)
    assert lengths, f"no devices found in {leaf}.sch"
    assert set(lengths) == {"20n"}


def rule_pump(unit, fixed=16, legs=(1, 2, 4, 8), leak=0.0):
    """Currents at the unit codes of a pump whose legs carry the given units and whose off legs leak."""
    currents = {}
    for code in pump.UNIT_CODES:
        on = sum(units for leg, units in enumerate(legs) if code >> leg & 1)
        off = sum(units for leg, units in enumerate(legs) if not code >> leg & 1)
        currents[code] = unit * (fixed + on + leak * off)
    return currents


def test_an_exact_pump_reads_sixteen_units_and_binary_legs():
    figures = pump.leg_units(rule_pump(0.6e-6))
    assert figures["fixed_units"] == pytest.approx(16, rel=1e-9)
    assert [figures[f"leg{leg}_units"] for leg in range(4)] == pytest.approx([1, 2, 4, 8], rel=1e-9)
    assert figures["unit_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["unit_ua"] == pytest.approx(0.6, rel=1e-9)


def test_a_large_fixed_part_and_swapped_legs_are_read_as_such():
    figures = pump.leg_units(rule_pump(0.6e-6, fixed=18))
    assert figures["fixed_units"] == pytest.approx(18, rel=1e-9)
    assert figures["unit_error_pct"] > 2
    figures = pump.leg_units(rule_pump(0.6e-6, legs=(1, 4, 2, 8)))
    assert [figures[f"leg{leg}_units"] for leg in range(4)] == pytest.approx([1, 4, 2, 8], rel=1e-9)


def test_leaking_off_legs_raise_the_fixed_part():
    # every off unit carrying 5% of a unit, as the slvt switches did at 125 C
    figures = pump.leg_units(rule_pump(0.6e-6, leak=0.05))
    assert figures["fixed_units"] == pytest.approx(16.75 / 0.95, rel=1e-9)
    assert figures["leg3_units"] == pytest.approx(8, rel=1e-9)


def test_the_worst_departure_is_taken_in_either_order():
    low = rule_pump(0.6e-6)
    low[1] *= 1.02
    high = rule_pump(0.6e-6)
    high[15] *= 1.02
    assert 1.5 < pump.leg_units(low)["unit_error_pct"] < 2.0
    assert 1.0 < pump.leg_units(high)["unit_error_pct"] < 2.0
    exact, large = pump.leg_units(rule_pump(0.6e-6)), pump.leg_units(rule_pump(0.6e-6, fixed=18))
    for first, second in ((exact, large), (large, exact)):
        worst = pump.worst_units({("up", "low"): first, ("dn", "high"): second})
        assert worst["fixed_units_max"] == pytest.approx(18)
        assert worst["fixed_units_min"] == pytest.approx(16)
        assert worst["unit_error_pct_max"] == pytest.approx(large["unit_error_pct"])
    with pytest.raises(MeasureError):
        pump.worst_units({})


def test_missing_or_garbled_unit_currents_fail():
    currents = rule_pump(0.6e-6)
    del currents[4]
    with pytest.raises(MeasureError, match="code 4"):
        pump.leg_units(currents)
    currents = rule_pump(0.6e-6)
    currents[2] = float("nan")
    with pytest.raises(MeasureError, match="finite"):
        pump.leg_units(currents)
    currents = rule_pump(0.6e-6)
    currents[15] = currents[0]
    with pytest.raises(MeasureError, match="every leg"):
        pump.leg_units(currents)
