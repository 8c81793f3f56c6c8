"""Closed-loop bench arithmetic tests"""

import numpy as np
import pytest

from fagri.loop import (
    Curve,
    bits,
    clock_pwl,
    correction,
    count_devices,
    increasing,
    level_pwl,
    ring_cycles,
    search_band,
    step_response,
    tuning_points,
)
from fagri.measure import MeasureError, crossings


def pwl_wave(text, step=1e-13):
    values = np.array(text.split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    t = np.arange(0, times[-1], step)
    return t, np.interp(t, times, levels)


# tuning curve fit


def test_curve_recovers_a_known_cubic():
    volts = np.linspace(0.2, 0.5, 9)
    freqs = 4e9 + 5e9 * (volts - 0.35) + 2e9 * (volts - 0.35) ** 2 - 3e9 * (volts - 0.35) ** 3
    curve = Curve(volts, freqs, 0.35, 0.2, 0.5)
    assert curve.coefficients == pytest.approx((4e9, 5e9, 2e9, -3e9), rel=1e-6, abs=1e-3)
    assert curve.lock_voltage(4e9) == pytest.approx(0.35, abs=1e-6)
    assert curve.slope(0.45) == pytest.approx(5e9 + 4e9 * 0.1 - 9e9 * 0.01, rel=1e-6)
    assert curve.residual() < 1e-9


def test_curve_taylor_coefficients_about_another_voltage():
    volts = np.linspace(0.2, 0.5, 7)
    freqs = 3e9 + 4e9 * (volts - 0.3) + 1e9 * (volts - 0.3) ** 2
    curve = Curve(volts, freqs, 0.3, 0.2, 0.5)
    f, k1, k2, k3 = curve.about(0.4)
    assert f == pytest.approx(3e9 + 4e8 + 1e7, rel=1e-6)
    assert k1 == pytest.approx(4e9 + 2e8, rel=1e-6)
    assert k2 == pytest.approx(1e9, rel=1e-5)
    assert abs(k3) < 1e3


def test_lock_voltage_outside_the_range_fails():
    volts = np.linspace(0.2, 0.5, 6)
    curve = Curve(volts, 3e9 + 1e9 * volts, 0.35, 0.2, 0.5)
    with pytest.raises(MeasureError):
        curve.lock_voltage(4e9)


def test_curve_refuses_few_or_falling_points():
    with pytest.raises(MeasureError):
        Curve([0.2, 0.3, 0.4, 0.5], [1e9, 2e9, 3e9, 4e9], 0.35, 0.2, 0.5)
    with pytest.raises(MeasureError):
        Curve(np.linspace(0.2, 0.5, 6), np.linspace(5e9, 3e9, 6), 0.35, 0.2, 0.5)
    with pytest.raises(MeasureError):
        Curve(np.linspace(0.2, 0.5, 6), [1e9, np.nan, 2e9, 3e9, 4e9, 5e9], 0.35, 0.2, 0.5)


# band search


def bank(rising, start=1.2e9, ratio=1.13):
    freqs = [start * ratio**code for code in range(16)]
    return freqs if rising else freqs[::-1]


@pytest.mark.parametrize("rising", [True, False])
def test_search_band_finds_the_nearest_band_in_either_direction(rising):
    freqs = bank(rising)
    calls = []

    def measure(code):
        calls.append(code)
        return freqs[code]

    best, seen = search_band(measure, 4e9)
    expected = int(np.argmin(np.abs(np.array(freqs) - 4e9)))
    assert best == expected
    assert len(calls) == len(set(calls)) <= 7
    assert seen[best] == freqs[best]


@pytest.mark.parametrize("target", [0.5e9, 20e9])
def test_search_band_ends_at_the_bank_edge(target):
    freqs = bank(True)
    best, _ = search_band(lambda code: freqs[code], target)
    assert best == (0 if target < freqs[0] else 15)


def test_search_band_refuses_a_bank_out_of_order():
    freqs = bank(True)
    freqs[3], freqs[11] = freqs[11], freqs[3]
    with pytest.raises(MeasureError):
        search_band(lambda code: freqs[code], freqs[5] * 1.01)


def test_tuning_points_cover_the_range_and_the_lock():
    points = tuning_points(0.2, 0.5, 0.37, count=2)
    assert points[0] == 0.2 and points[-1] == 0.5
    for v in (0.37, 0.36, 0.38, 0.345, 0.395):
        assert any(abs(p - v) < 1e-9 for p in points)
    assert points == sorted(points)
    with pytest.raises(MeasureError):
        tuning_points(0.5, 0.2, 0.3)


# stimulus


def test_clock_pwl_rises_at_the_given_edges():
    edges = 1e-9 + 4e-9 * np.arange(4) + np.array([0, 0, 50e-12, 50e-12])
    t, v = pwl_wave(clock_pwl(edges, 0.7))
    found = crossings(t, v, 0.35, "rise")
    assert found == pytest.approx(edges, abs=1e-14)
    falls = crossings(t, v, 0.35, "fall")
    assert falls[0] == pytest.approx(edges[0] + 2e-9, abs=1e-14)


def test_clock_pwl_refuses_crowded_edges():
    with pytest.raises(MeasureError):
        clock_pwl([1e-9, 1.05e-9], 0.7)
    with pytest.raises(MeasureError):
        clock_pwl([1e-9], 0.7)


def test_level_pwl_changes_at_the_given_times():
    t, v = pwl_wave(level_pwl([(0, 1), (3e-9, 0), (5e-9, 1)], 0.7) + " 6e-9 0.7")
    assert v[0] == pytest.approx(0.7)
    assert crossings(t, v, 0.35, "fall") == pytest.approx([3e-9], abs=1e-14)
    assert crossings(t, v, 0.35, "rise") == pytest.approx([5e-9], abs=1e-14)
    with pytest.raises(MeasureError):
        level_pwl([(1e-9, 1)], 0.7)


def test_bits_are_least_significant_first():
    assert bits(8, 4) == [0, 0, 0, 1]
    assert bits(16, 5) == [0, 0, 0, 0, 1]
    assert bits(5, 4) == [1, 0, 1, 0]
    with pytest.raises(MeasureError):
        bits(16, 4)


# transistor run checks


def test_ring_cycles_counts_sixteen_per_reference_cycle():
    ref = 1e-9 + 4e-9 * np.arange(11)
    ring = 0.3e-9 + 0.25e-9 * np.arange(200)
    assert list(ring_cycles(ref, ring)) == [16] * 10


def test_ring_cycles_sees_a_wrong_ratio():
    ref = 1e-9 + 4e-9 * np.arange(11)
    ring = 0.3e-9 + (4e-9 / 15) * np.arange(200)
    counts = ring_cycles(ref, ring)
    assert np.all(counts == 15)


def test_ring_cycles_refuses_a_short_record():
    ref = 1e-9 + 4e-9 * np.arange(11)
    with pytest.raises(MeasureError):
        ring_cycles(ref, 0.3e-9 + 0.25e-9 * np.arange(50))


def loop_response(step, cycles=10, step_index=2, gain=0.3):
    base = np.full(cycles, 3e-12)
    stepped = base.copy()
    error = 0.0
    for k in range(step_index, cycles):
        error = -step if k == step_index else error * (1 - gain)
        stepped[k] += error
    return base, stepped


def test_step_response_of_a_correcting_loop():
    base, stepped = loop_response(50e-12)
    difference = step_response(base, stepped, 2, 50e-12)
    assert difference[2] == pytest.approx(-50e-12)
    assert correction(difference, 2, 50e-12) == pytest.approx(1 - 0.7**7, rel=1e-9)


def test_step_response_of_a_loop_with_the_wrong_sign():
    base, stepped = loop_response(50e-12, gain=-0.1)
    difference = step_response(base, stepped, 2, 50e-12)
    assert correction(difference, 2, 50e-12) < 0


def test_step_response_refuses_runs_that_differ_before_the_step():
    base, stepped = loop_response(50e-12)
    stepped[0] += 10e-12
    with pytest.raises(MeasureError):
        step_response(base, stepped, 2, 50e-12)
    with pytest.raises(MeasureError):
        step_response(base, stepped[:-1], 2, 50e-12)
    with pytest.raises(MeasureError):
        step_response(base, base, 2, 50e-12)


def test_count_devices_through_instances():
    netlist = """
.subckt inv a y vdd vss
NM1 y a vdd vdd pmos_lvt l=20n nfin=2
NM2 y a vss vss nmos_lvt l=20n nfin=2
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
c1 y vss 1f
.ends
.subckt top a y vdd vss
xb a y vdd vss buf
xi a z vdd vss inv
M3 z a vss vss nmos_lvt l=20n
+ nfin=2
.ends
"""
    assert count_devices(netlist, "top") == 7
    with pytest.raises(MeasureError):
        count_devices(netlist, "missing")


def test_increasing_drops_repeated_time_points():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(x)": np.array([0.0, 1.0, 2.0, 3.0])}
    clean = increasing(data)
    assert list(clean["time"]) == [0.0, 1.0, 2.0]
    assert list(clean["v(x)"]) == [0.0, 1.0, 3.0]
    with pytest.raises(MeasureError):
        increasing({"time": np.array([0.0, 2.0, 1.0, 3.0])})
