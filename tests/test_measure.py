"""Measurement tests"""

import numpy as np
import pytest

from fagri import measure
from fagri.measure import MeasureError


def square(frequency, duty=0.5, cycles=12.0, delay=0.0, points=400, edge=2e-12, high=0.7):
    """A trapezoidal clock with known period, duty and delay."""
    period = 1.0 / frequency
    t = np.linspace(0.0, cycles * period, int(cycles * points) + 1)
    phase = np.mod(t - delay, period)
    v = np.where(phase < duty * period, high, 0.0)
    ramp = np.clip(phase / edge, 0, 1)
    v = np.where(phase < edge, ramp * high, v)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    v = np.where((phase >= duty * period) & (phase < duty * period + edge), (1 - fall) * high, v)
    return t, v


def test_crossings_rise_and_fall_are_distinct():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])
    assert measure.crossings(t, v, 0.5, "both") == pytest.approx([0.5, 2.5])


def test_frequency_known_answer():
    t, v = square(4e9, cycles=12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-4)
    t, v = square(2e9, cycles=12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(2e9, rel=1e-4)


def test_frequency_fails_on_a_short_record():
    t, v = square(4e9, cycles=1.5)
    with pytest.raises(MeasureError, match="periods measured"):
        measure.frequency(t, v, 0.35)


def test_frequency_fails_with_seven_periods_and_passes_with_eight():
    t, v = square(1e9, cycles=8.5, delay=0.25e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(1e9, rel=1e-4)
    t, v = square(1e9, cycles=7.5, delay=0.25e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.35)


def test_frequency_skips_start_up():
    t, v = square(4e9, cycles=12)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.35, start=t[-1] * 0.5)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.5)


def test_duty_known_answer_both_polarities():
    for value in (0.48, 0.52):
        t, v = square(4e9, duty=value, cycles=12, points=2000, edge=1e-13)
        assert measure.duty(t, v, 0.35) == pytest.approx(value, abs=2e-3)
        inverted = 0.7 - v
        assert measure.duty(t, inverted, 0.35) == pytest.approx(1 - value, abs=2e-3)


def test_edge_errors_sign():
    fref = 250e6
    t, ref = square(fref, cycles=10, points=4000)
    _, late = square(fref, cycles=10, points=4000, delay=30e-12)
    _, early = square(fref, cycles=10, points=4000, delay=-20e-12)
    assert np.median(measure.edge_errors(t, ref, late, 0.35)) == pytest.approx(30e-12, abs=1e-12)
    assert np.median(measure.edge_errors(t, ref, early, 0.35, start=1e-9)) == pytest.approx(-20e-12, abs=1e-12)


def test_edge_errors_fails_without_feedback():
    t, ref = square(250e6, cycles=10)
    with pytest.raises(MeasureError):
        measure.edge_errors(t, ref, np.zeros_like(ref), 0.35)


def test_drift_on_an_exponential_tail():
    cycles = np.arange(300)
    settled = 400e-12 * np.exp(-cycles / 30.0)
    assert measure.drift(settled) < 0.5e-12
    unsettled = 400e-12 * np.exp(-cycles[:100] / 30.0)
    assert measure.drift(unsettled) > 0.5e-12
    assert measure.drift(unsettled) == pytest.approx(unsettled[-20] - unsettled[-1], rel=1e-9)


def test_drift_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.drift(np.zeros(19))
    with pytest.raises(MeasureError):
        measure.drift([0.0] * 19 + [np.nan])


def test_spur_known_answer():
    fref = 250e6
    t = np.linspace(0, 20 / fref, 20 * 500 + 1)
    amplitude = 1e-3
    vctrl = 0.4 + amplitude * np.cos(2 * np.pi * fref * t) + 0.5e-3 * np.cos(4 * np.pi * fref * t)
    kvco = 4e9
    expected = 20 * np.log10(kvco * amplitude / fref / 2)
    assert measure.spur_dbc(t, vctrl, kvco, fref, 0.0, 20 / fref) == pytest.approx(expected, abs=0.05)
    half = measure.spur_dbc(t, 0.4 + 0.5 * (vctrl - 0.4), kvco, fref, 0.0, 20 / fref)
    assert half == pytest.approx(expected - 6.02, abs=0.05)


def test_spur_window_must_hold_whole_cycles():
    fref = 250e6
    t = np.linspace(0, 20 / fref, 5001)
    vctrl = 0.4 + 1e-3 * np.cos(2 * np.pi * fref * t)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, vctrl, 4e9, fref, 0.0, 19.5 / fref)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, vctrl, 4e9, fref, 0.0, 21 / fref)


def test_ripple_known_answer():
    fref = 250e6
    t = np.linspace(0, 20 / fref, 5001)
    v = 0.3 + 2e-3 * np.sin(2 * np.pi * fref * t)
    assert measure.ripple(t, v, fref, 0.0, 20 / fref) == pytest.approx(2e-3, rel=1e-3)


def test_average_power_known_answer_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    current = 5e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert measure.average_power(t, current, 0.7, 0.0, 10e-9) == pytest.approx(3.5e-3, rel=1e-3)
    assert measure.average_power(t, 2 * current, 0.7, 0.0, 10e-9) == pytest.approx(7e-3, rel=1e-3)
    with pytest.raises(MeasureError, match="sign"):
        measure.average_power(t, -current, 0.7, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 0.7, 0.0, 20e-9)


def test_residual_of_an_exponential_step_both_directions():
    t = np.linspace(0, 300e-9, 3001)
    tau = 10e-9
    rising = 0.2 + 0.3 * (1 - np.exp(-np.clip(t - 50e-9, 0, None) / tau))
    falling = 0.5 - 0.3 * (1 - np.exp(-np.clip(t - 50e-9, 0, None) / tau))
    expected = np.exp(-32e-9 / tau)
    assert measure.residual(t, rising, 50e-9, 82e-9, 290e-9) == pytest.approx(expected, rel=1e-3)
    assert measure.residual(t, falling, 50e-9, 82e-9, 290e-9) == pytest.approx(expected, rel=1e-3)
    assert measure.residual(t, rising, 50e-9, 66e-9, 290e-9) == pytest.approx(np.exp(-1.6), rel=1e-3)


def test_residual_sign_shows_an_overshoot():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t < 10e-9, 0.2, 0.5)
    v = np.where((t >= 10e-9) & (t < 60e-9), 0.51, v)
    assert measure.residual(t, v, 5e-9, 40e-9, 90e-9) == pytest.approx(-0.01 / 0.3, rel=1e-6)


def test_residual_refuses_a_short_record_or_no_step():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.residual(t, 0.2 + t * 1e6, 50e-9, 82e-9, 150e-9)
    with pytest.raises(measure.MeasureError):
        measure.residual(t, np.full_like(t, 0.35), 10e-9, 42e-9, 90e-9)
    with pytest.raises(measure.MeasureError):
        measure.residual(t[:1], t[:1], 0, 1e-9, 2e-9)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert measure.worst([0.001, -0.004, 0.002]) == -0.004
    assert measure.worst([-0.004, 0.001, 0.002]) == -0.004
    assert measure.worst([0.002, 0.003]) == 0.003
    assert measure.worst([0.003, 0.002]) == 0.003
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([0.1, float("nan")])
