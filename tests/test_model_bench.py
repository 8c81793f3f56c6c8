"""Model bench tests: the pump run's retry"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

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
