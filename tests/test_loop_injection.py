import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "cases" / "loop_injection.sp"


def margins(deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent)
    found = dict(re.findall(r"^(pm_\w+) = (\S+)$", result.stdout, re.M))
    if set(found) != {"pm_double_deg", "pm_exact_deg", "pm_voltage_deg"}:
        pytest.fail(f"ngspice printed {sorted(found)}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: float(value) for name, value in found.items()}


def test_double_injection_gives_the_return_ratio():
    pm = margins(DECK)
    assert pm["pm_double_deg"] == pytest.approx(pm["pm_exact_deg"], abs=0.5)
    assert 0 < pm["pm_exact_deg"] < 20


def test_voltage_injection_alone_misreads_this_loop():
    pm = margins(DECK)
    assert pm["pm_voltage_deg"] - pm["pm_exact_deg"] > 30


def test_swapped_current_sign_is_caught(tmp_path):
    deck = tmp_path / "swapped.sp"
    deck.write_text(DECK.read_text().replace("let ti = (1 - i_gate) / i_gate", "let ti = (1 + i_gate) / i_gate"))
    pm = margins(deck)
    assert abs(pm["pm_double_deg"] - pm["pm_exact_deg"]) > 2
