"""Results table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = """
[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
about = "Closed loop locks"

[[spec]]
name = "ref_spur"
figure = "loop.spur_dbc"
max = -32
unit = "dBc"
about = "Reference spur"
"""
README = f"# Fagri\n\n{results.BEGIN}\nold\n{results.END}\n\n## Use\n"


def write(tmp_path, values, log="locked = 1\nspur_dbc = -60.5\n"):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "command.log").write_text(log)
    (tmp_path / "README.md").write_text(README)
    return ["--readme", str(tmp_path / "README.md"),
            "--log", str(tmp_path / "command.log"), "--run", "test run", "--limits", str(tmp_path / "limits.toml"),
            "--", str(tmp_path / "values.csv")]


def test_rows_judged_against_their_limits(tmp_path):
    values = "row,where,value,unit,netlist\nlock_typical,tt,1.0,,schematic\nref_spur,tt,-20.0,dBc,schematic\n"
    assert results.main(write(tmp_path, values)) == 0
    text = (tmp_path / "README.md").read_text()
    assert "old" not in text and text.endswith("## Use\n")
    lock = next(line for line in text.splitlines() if line.startswith("| lock_typical | Closed loop locks"))
    spur = next(line for line in text.splitlines() if line.startswith("| ref_spur | Reference spur |"))
    assert lock.endswith("| yes |") and "≥ 1" in lock
    assert spur.endswith("| no |") and "≤ -32 dBc" in spur
    assert "| Reference spur from the settling run's ripple | -60.5 | dBc |" in text
    assert "Run: test run." in text


def test_the_table_is_replaced_not_added(tmp_path):
    values = (CASES / "results_values.csv").read_text()
    arguments = write(tmp_path, values)
    assert results.main(arguments) == 0
    first = (tmp_path / "README.md").read_text()
    assert results.main(arguments) == 0
    assert (tmp_path / "README.md").read_text() == first


@pytest.mark.parametrize("values", [
    "",
    "row,where\nlock_typical,tt\n",
    "row,where,value,unit,netlist\nlock_typical,tt,high,,schematic\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nnot_a_row,tt,1.0,,schematic\n",
])
def test_garbled_values_fail(tmp_path, values):
    assert results.main(write(tmp_path, values)) == 1


def test_log_without_verdict_fails(tmp_path):
    values = "row,where,value,unit,netlist\nlock_typical,tt,1.0,,schematic\n"
    assert results.main(write(tmp_path, values, log="spur_dbc = -60\n")) == 1


def test_missing_markers_fail(tmp_path):
    values = "row,where,value,unit,netlist\nlock_typical,tt,1.0,,schematic\n"
    arguments = write(tmp_path, values)
    (tmp_path / "README.md").write_text("# Fagri\n")
    assert results.main(arguments) == 1


def test_rows_of_two_runs_are_joined(tmp_path):
    values = "row,where,value,unit,netlist\nlock_typical,tt,1.0,,schematic\n"
    arguments = write(tmp_path, values)
    (tmp_path / "other.csv").write_text("row,where,value,unit,netlist\nref_spur,tt,-50.0,dBc,schematic\n")
    assert results.main(arguments + [str(tmp_path / "other.csv")]) == 0
    text = (tmp_path / "README.md").read_text()
    assert "| lock_typical |" in text and "| ref_spur |" in text
