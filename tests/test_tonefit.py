import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tonefit  # noqa: E402

FREQUENCY = 1e3
STEP = 1e-6


def record(tmp_path, second=0.0, third=0.0, offset=0.0, tau=3.5e-3, amplitude=0.05, stop=3.2e-3, name="out.txt"):
    time = np.arange(0, stop, STEP)
    phase = 2 * math.pi * FREQUENCY * time
    value = amplitude * (np.cos(phase) + second * np.cos(2 * phase + 0.4) + third * np.sin(3 * phase))
    value += offset * np.exp(-time / tau) + 1.2
    path = tmp_path / name
    np.savetxt(path, np.column_stack([time, value]))
    return path


def thd_of(path, start=1e-3):
    time, value = tonefit.read_record(path)
    return tonefit.thd_percent(tonefit.harmonics(time, value, FREQUENCY, start))


def test_pure_tone_with_decaying_offset_reads_clean(tmp_path):
    assert thd_of(record(tmp_path, offset=2e-3)) < 0.01


def test_second_harmonic_reads_its_size(tmp_path):
    single = thd_of(record(tmp_path, second=5e-4, offset=2e-3, name="single.txt"))
    double = thd_of(record(tmp_path, second=1e-3, offset=2e-3, name="double.txt"))
    assert single == pytest.approx(0.05, rel=0.05)
    assert double == pytest.approx(0.10, rel=0.05)


def test_harmonics_add_in_power(tmp_path):
    assert thd_of(record(tmp_path, second=3e-4, third=4e-4)) == pytest.approx(0.05, rel=0.05)


def test_gain_from_fundamental(tmp_path, capsys):
    path = record(tmp_path, amplitude=0.5)
    assert tonefit.main([str(path), "--start", "1e-3", "--source", "0.05"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20.0, abs=0.01)


def test_missing_record_fails(tmp_path):
    assert tonefit.main([str(tmp_path / "none.txt"), "--start", "1e-3"]) == 1


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path)
    path.write_text(path.read_text().replace("\n", "\nnot a number\n", 1))
    assert tonefit.main([str(path), "--start", "1e-3"]) == 1


def test_window_past_the_record_fails(tmp_path):
    assert tonefit.main([str(record(tmp_path, stop=2.5e-3)), "--start", "1e-3"]) == 1
