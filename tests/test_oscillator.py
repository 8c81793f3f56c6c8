"""Ring-point runner and oscillator bench measurements"""

import numpy as np
import pytest

from fagri import oscillator
from fagri.measure import MeasureError
from fagri.spice import SimulationError


def ring_record(frequency, periods, start=0.5e-9, points_per_period=200, phase=0.3):
    """Differential ring output of a known frequency after a still start."""
    t = np.linspace(0, start + periods / frequency, int((start * frequency + periods) * points_per_period) + 1)
    swing = np.where(t < start, 0.0, 0.15)
    positive = 0.55 + swing * np.sin(2 * np.pi * frequency * (t - start) + phase)
    negative = 0.55 - swing * np.sin(2 * np.pi * frequency * (t - start) + phase)
    return t, positive, negative


def write_run(tmp_path, t, positive, negative, nets=("xpll.ring_p0", "xpll.vbn")):
    table = tmp_path / "point.txt"
    rows = "\n".join(f"{a:.12e} {b:.9e} {c:.9e}" for a, b, c in zip(t, positive, negative))
    table.write_text(f" time v(xpll.ring_p4) v(xpll.ring_n4)\n{rows}\n")
    state = tmp_path / "point.state"
    state.write_text("".join(f"v({net})[last] = {0.1 * (index + 1):.6e}\n" for index, net in enumerate(nets)))
    return table, state


# pool and time step


def test_pool_is_shared_by_the_corners():
    assert oscillator.pool_size(5, cpus=8) == 1
    assert oscillator.pool_size(5, cpus=2) == 1
    assert oscillator.pool_size(5, cpus=16) == 3
    assert oscillator.pool_size(1, cpus=4) == 4


def test_time_step_is_fifty_a_period_and_capped():
    assert oscillator.ideal_step(4e9) == pytest.approx(5e-12)
    assert oscillator.ideal_step(8e9) == pytest.approx(2.5e-12)
    assert oscillator.ideal_step(1e9) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        oscillator.ideal_step(0.0)


# frequency of a run


def test_ring_frequency_known_answer_in_either_polarity():
    t, positive, negative = ring_record(3.7e9, 12)
    frequency, periods = oscillator.ring_frequency(t, positive, negative, 0.6e-9)
    assert frequency == pytest.approx(3.7e9, rel=1e-6)
    assert periods >= 10
    swapped, _ = oscillator.ring_frequency(t, negative, positive, 0.6e-9)
    assert swapped == pytest.approx(3.7e9, rel=1e-6)


def test_ring_frequency_fails_on_a_one_and_a_half_period_record():
    t, positive, negative = ring_record(2e9, 1.5)
    with pytest.raises(MeasureError):
        oscillator.ring_frequency(t, positive, negative, 0.5e-9)


def test_ring_frequency_needs_eight_periods():
    t, positive, negative = ring_record(2e9, 7.6, phase=-0.3)
    with pytest.raises(MeasureError):
        oscillator.ring_frequency(t, positive, negative, 0.5e-9)
    t, positive, negative = ring_record(2e9, 8.6, phase=-0.3)
    frequency, periods = oscillator.ring_frequency(t, positive, negative, 0.5e-9)
    assert periods == 8 and frequency == pytest.approx(2e9, rel=1e-6)


def test_run_reader_known_answer_and_short_runs(tmp_path):
    nets = ["xpll.ring_p0", "xpll.vbn"]
    t, positive, negative = ring_record(5e9, 11)
    table, state = write_run(tmp_path, t, positive, negative, nets)
    result = oscillator.read_run(table, state, nets, 0.5e-9, t[-1])
    assert result["frequency"] == pytest.approx(5e9, rel=1e-6)
    assert result["periods"] == 10
    assert result["state"] == {"xpll.ring_p0": pytest.approx(0.1), "xpll.vbn": pytest.approx(0.2)}
    t, positive, negative = ring_record(5e9, 6)
    table, state = write_run(tmp_path, t, positive, negative, nets)
    short = oscillator.read_run(table, state, nets, 0.5e-9, t[-1])
    assert short["periods"] == 5 and short["frequency"] == pytest.approx(5e9, rel=1e-6)


def test_run_reader_fails_on_a_missing_or_garbled_run(tmp_path):
    nets = ["xpll.ring_p0", "xpll.vbn"]
    t, positive, negative = ring_record(5e9, 11)
    table, state = write_run(tmp_path, t, positive, negative, nets)
    with pytest.raises(SimulationError):
        oscillator.read_run(tmp_path / "none.txt", state, nets, 0.5e-9, t[-1])
    with pytest.raises(SimulationError):
        oscillator.read_run(table, state, nets, 0.5e-9, 2 * t[-1])
    with pytest.raises(SimulationError):
        oscillator.read_run(table, tmp_path / "none.state", nets, 0.5e-9, t[-1])
    with pytest.raises(MeasureError):
        oscillator.read_run(table, state, nets + ["xpll.vbp"], 0.5e-9, t[-1])
    lines = table.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " nan 0.5"
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        oscillator.read_run(table, state, nets, 0.5e-9, t[-1])
    table.write_text(" time v(xpll.ring_p4)\n0 0.5\n1e-9 0.6\n")
    with pytest.raises(SimulationError):
        oscillator.read_run(table, state, nets, 0.0, 1e-9)
    still = np.full_like(t, 0.55)
    table, state = write_run(tmp_path, t, still, still + 0.01, nets)
    with pytest.raises(MeasureError):
        oscillator.read_run(table, state, nets, 0.5e-9, t[-1])


def test_state_and_operating_point_readers():
    text = "v(xpll.vbn)[last] = 4.09e-01\nnoise\nv(xpll.ring_p0)[last] = 6.5e-01\n"
    assert oscillator.parse_state(text, ["xpll.vbn", "xpll.ring_p0"]) == {"xpll.vbn": 0.409, "xpll.ring_p0": 0.65}
    with pytest.raises(MeasureError):
        oscillator.parse_state(text, ["xpll.vbn", "xpll.vbp"])
    with pytest.raises(MeasureError):
        oscillator.parse_state("v(xpll.vbn)[last] = 4.0x9e-01\n", ["xpll.vbn"])
    assert oscillator.parse_points("v(xpll.vmid) = 3.55e-01\n", ["xpll.vmid"]) == {"xpll.vmid": 0.355}
    with pytest.raises(MeasureError):
        oscillator.parse_points("v(xpll.vmid) = three\n", ["xpll.vmid"])


# band table


LOW = {0: 1.0e9, 1: 1.5e9, 2: 2.2e9, 3: 3.0e9}
HIGH = {0: 1.6e9, 1: 2.4e9, 2: 3.3e9, 3: 4.5e9}


def test_overlap_known_answer_in_both_orders_of_the_bands():
    # shares: (0,1) 0.1/0.6, (1,2) 0.2/0.9, (2,3) 0.3/1.1
    share, code = oscillator.overlap_pct(LOW, HIGH)
    assert share == pytest.approx(100 * 0.1 / 0.6) and code == 0
    falling_low = {3 - code: value for code, value in LOW.items()}
    falling_high = {3 - code: value for code, value in HIGH.items()}
    share, code = oscillator.overlap_pct(falling_low, falling_high)
    assert share == pytest.approx(100 * 0.1 / 0.6) and code == 2


def test_overlap_of_a_gap_is_negative():
    low, high = dict(LOW), dict(HIGH)
    low[2] = 2.6e9
    share, code = oscillator.overlap_pct(low, high)
    assert share == pytest.approx(100 * (2.4 - 2.6) / 0.7) and code == 1


def test_overlap_refuses_bad_tables():
    with pytest.raises(MeasureError):
        oscillator.overlap_pct({0: 1e9}, {0: 2e9})
    with pytest.raises(MeasureError):
        oscillator.overlap_pct({0: 1e9, 2: 2e9}, {0: 2e9, 2: 3e9})
    with pytest.raises(MeasureError):
        oscillator.overlap_pct({0: 1e9, 1: 2e9}, {0: 2e9})
    with pytest.raises(MeasureError):
        oscillator.overlap_pct({0: 2e9, 1: 2e9}, {0: 1.5e9, 1: 3e9})


def test_largest_band_step_in_both_orders():
    rising = {0: 1.0e9, 1: 1.1e9, 2: 1.3e9, 3: 1.4e9}
    step, code = oscillator.largest_step_pct(rising)
    assert step == pytest.approx(100 * (1.3 / 1.1 - 1)) and code == 1
    falling = {3 - code: value for code, value in rising.items()}
    step, code = oscillator.largest_step_pct(falling)
    assert step == pytest.approx(100 * (1.1 / 1.3 - 1)) and code == 1
    with pytest.raises(MeasureError):
        oscillator.largest_step_pct({0: 1e9, 2: 2e9})


def test_reach_known_answer():
    down, up = oscillator.reach_pct(3.2e9, 4.0e9, 4.8e9)
    assert down == pytest.approx(-20.0) and up == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        oscillator.reach_pct(4.8e9, 4.0e9, 3.2e9)


# local slope


VOLTS = np.linspace(0.2, 0.5, 5)


def test_slope_over_chord_on_a_known_cubic_both_signs():
    x = VOLTS - 0.35
    ratio, where = oscillator.slope_over_chord(VOLTS, 4e9 + 5e9 * x + 3e10 * x**3, 0.2, 0.5)
    chord = 5e9 + 3e10 * 2 * 0.15**3 / 0.3
    assert ratio == pytest.approx((5e9 + 9e10 * 0.15**2) / chord, rel=1e-6)
    assert where in (pytest.approx(0.2), pytest.approx(0.5))
    ratio, where = oscillator.slope_over_chord(VOLTS, 4e9 + 5e9 * x - 3e10 * x**3, 0.2, 0.5)
    chord = 5e9 - 3e10 * 2 * 0.15**3 / 0.3
    assert ratio == pytest.approx((5e9 - 9e10 * 0.15**2) / chord, rel=1e-6)


def test_slope_over_chord_of_a_straight_line_is_one():
    ratio, _ = oscillator.slope_over_chord(VOLTS, 3e9 + 6e9 * VOLTS, 0.2, 0.5)
    assert ratio == pytest.approx(1.0, abs=1e-9)


def test_slope_over_chord_from_three_points_is_a_quadratic():
    volts = np.array([0.2, 0.35, 0.5])
    x = volts - 0.35
    ratio, _ = oscillator.slope_over_chord(volts, 4e9 + 5e9 * x + 1e10 * x**2, 0.2, 0.5)
    assert abs(ratio - 1) == pytest.approx(2e10 * 0.15 / 5e9, rel=1e-6)


def test_slope_over_chord_refuses_bad_points():
    with pytest.raises(MeasureError):
        oscillator.slope_over_chord([0.2, 0.5], [3e9, 4e9], 0.2, 0.5)
    with pytest.raises(MeasureError):
        oscillator.slope_over_chord(VOLTS, 5e9 - 3e9 * VOLTS, 0.2, 0.5)
    with pytest.raises(MeasureError):
        oscillator.slope_over_chord(VOLTS[:4], 3e9 + 6e9 * VOLTS[:4], 0.2, 0.5)
    with pytest.raises(MeasureError):
        oscillator.slope_over_chord(VOLTS, np.full(5, np.nan), 0.2, 0.5)


# deck text


def test_padding_is_defined_once():
    pad = ".subckt draws_3\nr1 draw 0 1\n.ends draws_3\n"
    text = pad + ".subckt a\n.ends a\n" + pad
    out = oscillator.unique_padding(text)
    assert out.count(".subckt draws_3") == 1 and out.count(".ends draws_3") == 1 and ".subckt a" in out


def test_initial_value_of_a_control_source():
    assert oscillator.initial_value("dc 0.355") == pytest.approx(0.355)
    assert oscillator.initial_value("pwl(0 0.3 10n 0.3 10.02n 0.305)") == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        oscillator.initial_value("sin(0.3 0.01 1e6)")


def test_print_lines_write_ten_a_line_into_one_file():
    lines = oscillator.print_lines([f"n{i}" for i in range(12)], "x.state", "[last]")
    assert len(lines) == 2
    assert lines[0].startswith("print v(n0)[last]") and lines[0].endswith("> x.state")
    assert lines[1].endswith(">> x.state") and "v(n11)[last]" in lines[1]
