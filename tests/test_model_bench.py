"""Model bench tests"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

import numpy as np

from fagri import model, oscillator
from fagri.measure import MeasureError
from fagri.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def fake_bench():
    submitted = []
    return SimpleNamespace(submit=lambda label, path, expect: submitted.append((label, path, expect)) or
                           (label, path, None)), submitted


def test_retry_runs_the_same_deck_with_newton_iteration_first(tmp_path):
    deck = tmp_path / "pump_code1.cir"
    deck.write_text("* pump\n.options method=trap noopiter rshunt=1e9 abstol=1e-10\n.tran 1p 1n\n.end\n")
    owner, submitted = fake_bench()
    label, path, _ = bench.Bench.pump_retry(owner, ("pump_code1", deck, None))
    text = path.read_text()
    assert label == "pump_code1_retry" and path.name == "pump_code1_retry.cir"
    assert ".options method=trap gmin=1e-11 itl1=500 rshunt=1e9 abstol=1e-10\n" in text
    assert "noopiter" not in text and ".tran 1p 1n" in text
    assert submitted[0][2] == bench.PUMP_EXPECT
    assert deck.read_text().count("noopiter") == 1


def test_retry_of_a_deck_without_the_options_line_fails(tmp_path):
    deck = tmp_path / "pump_code1.cir"
    deck.write_text("* pump\n.options method=gear\n.end\n")
    owner, submitted = fake_bench()
    with pytest.raises(SimulationError):
        bench.Bench.pump_retry(owner, ("pump_code1", deck, None))
    assert not submitted


def test_the_pump_template_holds_the_line_that_the_retry_replaces():
    assert bench.PUMP_OPTIONS in (ROOT / "benches" / "model_pump.spice").read_text()


def ring_run(tmp_path, frequency, periods, nets):
    """A runner's table and state file of a ring at a known frequency after 0.5 ns at rest."""
    start = 0.5e-9
    t = np.linspace(0, start + periods / frequency, int((start * frequency + periods) * 200) + 1)
    swing = np.where(t < start, 0.0, 0.15) * np.sin(2 * np.pi * frequency * (t - start) + 0.3)
    table = tmp_path / "point.txt"
    table.write_text(" time v(xpll.ring_p4) v(xpll.ring_n4)\n" + "\n".join(
        f"{a:.12e} {0.55 + b:.9e} {0.55 - b:.9e}" for a, b in zip(t, swing)) + "\n")
    state = tmp_path / "point.state"
    state.write_text("".join(f"v({net})[last] = 0.1\n" for net in nets))
    return table, state, t[-1]


def test_ring_points_of_three_periods_are_read_whole(tmp_path):
    nets = ["xpll.ring_p0"]
    table, state, stop = ring_run(tmp_path, 3e9, 4, nets)
    result = oscillator.read_run(table, state, nets, 0.5e-9, stop, bench.RING_PERIODS)
    assert result["periods"] == 3 and result["frequency"] == pytest.approx(3e9, rel=1e-6)

    # the runner's own ten periods take the same record as short
    short = oscillator.read_run(table, state, nets, 0.5e-9, stop)
    assert short["periods"] == 3 and short["periods"] < oscillator.PERIODS

    # two periods are short of three
    table, state, stop = ring_run(tmp_path, 3e9, 3.5, nets)
    assert oscillator.read_run(table, state, nets, 0.5e-9, stop, bench.RING_PERIODS)["periods"] == 2


def test_trimmed_pump_runs_share_a_code_and_rounded_vctrl():
    assert bench.trimmed_point(1, 0.3365) == (1, 0.34)
    assert bench.trimmed_point(1, 0.3309) == bench.trimmed_point(1, 0.3487)
    assert bench.trimmed_point(2, 0.3383) != bench.trimmed_point(1, 0.3383)
    assert bench.trimmed_point(1, 0.3299) == (1, 0.32)
    assert bench.trimmed_point(1, 0.3301) == (1, 0.34)
    for code, vctrl in ((16, 0.33), (-1, 0.33), (1, float("nan"))):
        with pytest.raises(bench.MeasureError):
            bench.trimmed_point(code, vctrl)


def test_a_shape_check_within_tolerance_keeps_the_shape_bands():
    print("model bench: shape check inside its tolerance")
    for error in (0.0, 1.9e-3, -1.9e-3, bench.SHAPE_TOLERANCE):
        assert bench.fitted_bands([0, 6], {0, 1, 3, 5, 6}, error) == [0, 6]


def test_a_shape_check_that_misses_fits_every_used_band():
    print("model bench: shape check that misses either way")
    for error in (-2.095e-3, 2.095e-3, 4.2e-3, -1.0):
        assert bench.fitted_bands([0, 6], {6, 3, 0, 5, 1}, error) == [0, 1, 3, 5, 6]

    # a band that the search chose but the used set lacks still stays fitted
    assert bench.fitted_bands([2, 9], {3, 5}, 3e-3) == [2, 3, 5, 9]


def test_a_shape_check_that_is_not_a_number_fails():
    print("model bench: shape check with no figure")
    for error in (float("nan"), float("inf"), -float("inf")):
        with pytest.raises(bench.MeasureError):
            bench.fitted_bands([0, 6], {0, 3, 6}, error)


def test_trim_attribution_splits_the_gain_over_the_rule():
    # K = 1806 at 0.6 uA over 0.3 V: the rule gives 1806 * 0.6e-6 * 250e6 / (192 * 0.3) = 4703 A*Hz/V
    rule, gain, shares = bench.trim_attribution(1806, 0.6e-6, 0.3, 6, 80.0, 13.5e-6, 5.5e9, 5.0e9, 16)
    assert rule == pytest.approx(4703.125)
    assert gain == pytest.approx(13.5e-6 * 5.5e9 / 16)
    assert shares["trim_step"] == pytest.approx(22 * 80.0 / 1806)
    assert shares["pump_over_units"] == pytest.approx(13.5e-6 / (22 * 0.6e-6))
    assert shares["slope_over_chord"] == pytest.approx(1.1)
    # the shares multiply to the gain over the rule when dc follows the chord
    dc = 192 * 5.0e9 * 0.3 / (16 * 250e6)
    rule, gain, shares = bench.trim_attribution(1806, 0.6e-6, 0.3, 6, dc, 13.5e-6, 5.5e9, 5.0e9, 16)
    assert np.prod(list(shares.values())) == pytest.approx(gain / rule, rel=1e-12)
    # twice the pump current doubles its share and nothing else
    _, _, doubled = bench.trim_attribution(1806, 0.6e-6, 0.3, 6, dc, 27e-6, 5.5e9, 5.0e9, 16)
    assert doubled["pump_over_units"] == pytest.approx(2 * shares["pump_over_units"])
    assert doubled["trim_step"] == pytest.approx(shares["trim_step"])


def test_the_logic_constant_is_read_once(tmp_path):
    assert bench.logic_constant() == 1806
    source = tmp_path / "logic.sv"
    source.write_text("module m #(parameter int TRIM_K = 1806, parameter int W = 192) ();\nendmodule\n")
    assert model.logic_constant(source) == 1806
    for text in ("module m #(parameter int W = 192) ();\n", "parameter int TRIM_K = 1806,\nparameter int TRIM_K = 1586,\n"):
        source.write_text(text)
        with pytest.raises(MeasureError):
            model.logic_constant(source)
