"""Tests of scripts/record.py: each case judged against its limit, and missing or garbled runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import record  # noqa: E402

CONFIG = """include = ["signoff/nitvox.toml"]

[[bench]]
name = "tone"
deck = "bench/tone.sp"

[[spec]]
name = "tone_offset"
figure = "tone.offset_mv"
max = 25
unit = "mV"

[[spec]]
name = "tone_gain"
figure = "tone.gain_db"
min = 18.5
unit = "dB"
"""


def runs(root, values, cases=("typical phase=0", "typical phase=180")):
    """values: {row: [value for each case]}; a value of None leaves the case out of values.csv."""
    for case in cases:
        folder = root / "tone" / record.case_folder(case)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("Doing analysis at TEMP = 27\nError: Timestep too small; time = 0.00061\n")
    lines = ["row,where,value,unit,netlist"]
    for row, column in values.items():
        lines += [f"{row},{case},{value},mV,schematic" for case, value in zip(cases, column) if value is not None]
    (root / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "tone.toml"
    path.write_text(CONFIG)
    return path


@pytest.mark.parametrize("order", [(2.5, 30.0), (30.0, 2.5)])
def test_each_case_is_judged_against_the_limit(tmp_path, config, order):
    runs(tmp_path, {"tone_offset": list(order), "tone_gain": [20.5, 20.4]})
    table = record.cases(tmp_path, record.read_rows(config))
    status = {(row["name"], case): (value, state) for row, case, value, _, state, _ in table}
    first, second = ("met", "not met") if order[0] < order[1] else ("not met", "met")
    assert status["tone_offset", "typical_phase_0"] == (order[0], first)
    assert status["tone_offset", "typical_phase_180"] == (order[1], second)
    assert status["tone_gain", "typical_phase_0"] == (20.5, "met")


def test_a_low_value_fails_a_lower_limit(tmp_path, config):
    runs(tmp_path, {"tone_offset": [1.0, 1.0], "tone_gain": [9.25, 20.5]})
    table = record.cases(tmp_path, record.read_rows(config))
    assert [state for row, _, _, _, state, _ in table if row["name"] == "tone_gain"] == ["not met", "met"]


def test_a_case_without_a_value_is_a_failure_with_its_error(tmp_path, config, capsys):
    runs(tmp_path, {"tone_offset": [2.5, None], "tone_gain": [20.5, 20.5]})
    out = tmp_path / "record.rst"
    code = record.main([str(config), str(tmp_path), "--record", str(out), "--title", "Tone", "--command", "make tone", "--at", "commit 1234abc"])
    assert code == 1
    text = out.read_text()
    assert "3 of the 4 cases with a limit meet it." in text
    assert "no value (Error: Timestep too small; time = 0.00061)" in text
    assert "``make tone`` at commit 1234abc" in text


def test_record_passes_when_every_case_meets(tmp_path, config):
    runs(tmp_path, {"tone_offset": [2.5, 13.2], "tone_gain": [20.5, 20.5]})
    out = tmp_path / "record.rst"
    assert record.main([str(config), str(tmp_path), "--record", str(out), "--title", "Tone", "--command", "x", "--at", "commit 1234abc"]) == 0
    assert "4 of the 4 cases with a limit meet it." in out.read_text()


def test_a_row_without_a_limit_is_reported_but_a_missing_value_still_fails(tmp_path, capsys):
    config = tmp_path / "startup.toml"
    config.write_text(CONFIG.replace("max = 25\n", "stretch = true\n"))
    runs(tmp_path, {"tone_offset": [30.0, 2.5], "tone_gain": [20.5, 20.5]})
    out = tmp_path / "record.rst"
    assert record.main([str(config), str(tmp_path), "--record", str(out), "--title", "T", "--command", "x", "--at", "commit 1234abc"]) == 0
    assert "2 of the 2 cases with a limit meet it." in out.read_text() and "reported" in out.read_text()
    assert "- no limit\n" in out.read_text()
    runs(tmp_path, {"tone_offset": [30.0, None], "tone_gain": [20.5, 20.5]})
    assert record.main([str(config), str(tmp_path), "--record", str(out), "--title", "T", "--command", "x", "--at", "commit 1234abc"]) == 1
    assert "no value" in out.read_text()


def test_missing_or_garbled_values_fail(tmp_path, config, capsys):
    out = tmp_path / "record.rst"
    assert record.main([str(config), str(tmp_path), "--record", str(out), "--title", "T", "--command", "x", "--at", "commit 1234abc"]) == 1
    assert "no values" in capsys.readouterr().err and not out.exists()
    runs(tmp_path, {"tone_offset": [2.5, 13.2], "tone_gain": [20.5, 20.5]})
    path = tmp_path / "values.csv"
    path.write_text(path.read_text().replace("13.2", "13.2?"))
    with pytest.raises(ValueError, match="not a number"):
        record.read_values(tmp_path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError, match="not a values table"):
        record.read_values(tmp_path)


def test_configuration_without_rows_or_runs_fails(tmp_path, config):
    empty = tmp_path / "empty.toml"
    empty.write_text('include = ["signoff/nitvox.toml"]\n')
    with pytest.raises(ValueError, match="no \\[\\[spec\\]\\] row"):
        record.read_rows(empty)
    with pytest.raises(ValueError, match="no configuration"):
        record.read_rows(tmp_path / "none.toml")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no runs of bench tone"):
        record.cases(tmp_path, record.read_rows(config))
