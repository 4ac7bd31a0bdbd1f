import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table as sheet  # noqa: E402


def test_worst_and_margin_in_both_orders():
    at_most = {"max": 25}
    assert sheet.worst(at_most, [3.0, 8.5]) == 8.5
    assert sheet.worst(at_most, [8.5, 3.0]) == 8.5
    at_least = {"min": 45}
    assert sheet.worst(at_least, [79.7, 74.0]) == 74.0
    assert sheet.worst(at_least, [74.0, 79.7]) == 74.0
    both = {"min": 18.5, "max": 21.5}
    assert sheet.worst(both, [20.9, 19.0]) == 19.0
    assert sheet.worst(both, [19.0, 20.9]) == 19.0
    assert sheet.margin(at_most, 8.5) == pytest.approx(16.5)
    assert sheet.margin(at_least, 74.0) == pytest.approx(29.0)
    assert sheet.margin(both, 21.0) == pytest.approx(0.5)


def test_table_from_values(tmp_path):
    limits = tmp_path / "l.toml"
    limits.write_text('[[spec]]\nname = "noise_1k"\nmax = 0.8\nunit = "uV/rtHz"\nabout = "Noise"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise_1k,typical,0.2,uV/rtHz,schematic\n"
                      "noise_1k,fast_hot sample 2,0.4,uV/rtHz,schematic\nnoise_1k,fast_hot sample 1,0.3,uV/rtHz,schematic\n")
    text = sheet.table(sheet.spec_rows([limits]), sheet.read_values([values]), {"*": "schematic"})
    assert "| 0.2 (0.6) |  | 0.4 (0.4) |" in text


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nnoise_1k,typical,abc\n")
    with pytest.raises(sheet.TableError):
        sheet.read_values([values])
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(sheet.TableError):
        sheet.read_values([tmp_path / "other.csv"])
    assert sheet.main(["--limits", str(tmp_path / "absent.toml"), "--values", str(values)]) == 1
