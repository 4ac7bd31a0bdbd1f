import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sar_bench  # noqa: E402

BENCH_LOG = """settling bound 2.300 mV at LSB 15.90 mV
searches 1292, codes moved by settling 56, widest residual from the threshold 0.600 LSB
sar_bench summary: checks = 24548, failures = {failures}
bench/sar/nitvox_sar_tb.sv:301: $finish called at 1265460000000 (1ps)
"""

RESET_LOG = """sar_reset summary: samples = 45, unknown_outputs = {unknown}
bench/sar/nitvox_sar_reset_tb.sv:102: $finish called at 1349990000 (1ps)
"""


def test_summary_is_read():
    assert sar_bench.parse_summary(BENCH_LOG.format(failures=0), "sar_bench") == {"checks": 24548, "failures": 0}
    assert sar_bench.parse_summary(RESET_LOG.format(unknown=3), "sar_reset") == {"samples": 45, "unknown_outputs": 3}


def test_two_runs_are_summed():
    rtl = sar_bench.parse_summary(BENCH_LOG.format(failures=0), "sar_bench")
    gates = sar_bench.parse_summary(BENCH_LOG.format(failures=7), "sar_bench")
    assert sar_bench.total([rtl, gates], "failures") == 7
    assert sar_bench.total([gates, rtl], "failures") == 7
    assert sar_bench.total([gates, gates], "failures") == 14


def test_unknowns_in_either_run_count():
    clean = sar_bench.parse_summary(RESET_LOG.format(unknown=0), "sar_reset")
    unknown = sar_bench.parse_summary(RESET_LOG.format(unknown=2), "sar_reset")
    assert sar_bench.total([clean, unknown], "unknown_outputs") == 2
    assert sar_bench.total([unknown, clean], "unknown_outputs") == 2
    assert sar_bench.total([clean, clean], "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "settling bound 2.300 mV at LSB 15.90 mV\n",
    "sar_bench summary: checks = 24548\n",
    "sar_bench summary: checks = 24548, failures = \n",
    "sar_bench summary: checks = 24548, failures = -1\n",
    "sar_bench summary: checks = 24548, failures = 1e3\n",
    "sar_bench summary: checks = 24548, failures = 0 extra\n",
    "sar_bench summary: failures = 0, checks = 24548\n",
    "sar_bench summary: checks = 0, failures = 0\n",
    "sar_bench summary: checks = 10, failures = 0\nsar_bench summary: checks = 10, failures = 0\n",
    "sar_bench timeout: cycle limit 80000 reached\n",
    "sar_reset summary: samples = 45, unknown_outputs = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.parse_summary(text, "sar_bench")


def test_timeout_fails_even_with_a_summary():
    text = "sar_reset timeout: cycle limit 200 reached\n" + RESET_LOG.format(unknown=0)
    with pytest.raises(sar_bench.BenchError, match="cycle limit"):
        sar_bench.parse_summary(text, "sar_reset")


def test_failing_tool_fails(tmp_path):
    with pytest.raises(sar_bench.BenchError, match="exited"):
        sar_bench.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "tool.log")
    with pytest.raises(sar_bench.BenchError, match="did not start"):
        sar_bench.run([str(tmp_path / "no_such_tool")], tmp_path / "tool.log")


def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    assert sar_bench.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog" in captured.err


def test_whole_bench_prints_its_two_figures(tmp_path):
    if any(shutil.which(tool) is None for tool in sar_bench.TOOLS):
        pytest.skip("needs make, yosys and Icarus Verilog")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sar_bench.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"failures = \d+\nunknown_outputs = \d+\n", result.stdout)
