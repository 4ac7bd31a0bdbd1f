import json
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import block_offsets  # noqa: E402

SAMPLES = 6
# a zero-mean pattern with a sample sigma of exactly 1
PATTERN = [x / statistics.stdev([-3, -1, 0, 0, 1, 3]) for x in (-3, -1, 0, 0, 1, 3)]
SIGMA = {"tap": 5.0, "follower": 1.2, "vcm": 0.4, "s2d": 0.3, "gain": 0.8, "lpf": 1.5, "comparator": 2.0}
MEAN = {"tap": 0.1, "follower": -0.5, "vcm": 0.0, "s2d": 0.4, "gain": -0.2, "lpf": 0.0, "comparator": 0.05}
DAC_SIGMA = 1.1


def value(block, seed):
    return MEAN[block] + SIGMA[block] * PATTERN[seed - 1]


def write_runs(root, drop=None, garble=None):
    """Run folders as signoff sim leaves them, with ngspice's way of printing."""
    for seed in range(1, SAMPLES + 1):
        figures = {bench: {} for bench in ("cal_offsets", "cal_comp", "cal_dac")}
        for block, (bench, name) in block_offsets.OFFSETS.items():
            figures[bench][name] = f"{value(block, seed):.10e}"
        figures["cal_offsets"]["out_mv"] = "1.0e+01"
        figures["cal_comp"]["comparator_out_of_range"] = "0.0000000000e+00"
        figures["cal_dac"]["dac_unit_err_pct"] = f"{DAC_SIGMA * PATTERN[seed - 1]:.10e}"
        for bench, printed in figures.items():
            if drop and drop[:2] == (bench, seed):
                printed.pop(drop[2])
            if garble and garble[:2] == (bench, seed):
                printed[garble[2]] = garble[3]
            folder = root / "spec" / bench / f"typical_sample_{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
            lines += [f"{name} = {text}" for name, text in printed.items()]
            (folder / "run.log").write_text("\n".join(lines) + "\n")
    return root


def run(root, tmp_path, samples=SAMPLES):
    output = tmp_path / "out" / "offsets_typical.json"
    code = block_offsets.main([str(root), "--samples", str(samples), "-o", str(output)])
    return code, output


def test_known_sigma_and_mean(tmp_path):
    code, output = run(write_runs(tmp_path / "runs"), tmp_path)
    assert code == 0
    result = json.loads(output.read_text())
    assert result["corner"] == "typical" and result["samples"] == SAMPLES
    for block in SIGMA:
        assert result["sigma_mv"][block] == pytest.approx(SIGMA[block], rel=1e-6)
        assert result["mean_mv"][block] == pytest.approx(MEAN[block], abs=1e-9)
        assert result["values"][block] == pytest.approx([value(block, seed) for seed in range(1, SAMPLES + 1)])
    assert result["dac_unit_sigma_pct"] == pytest.approx(DAC_SIGMA, rel=1e-6)


def test_missing_run_fails(tmp_path, capsys):
    root = write_runs(tmp_path / "runs")
    code, output = run(root, tmp_path, samples=SAMPLES + 1)
    assert code == 1 and not output.exists()
    assert "sample 7" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    root = write_runs(tmp_path / "runs", drop=("cal_offsets", 3, "s2d_mv"))
    code, output = run(root, tmp_path)
    assert code == 1 and not output.exists()
    assert "s2d_mv was not printed" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["1.2.3e+00", "failed", "nan", ""])
def test_garbled_value_fails(tmp_path, capsys, text):
    root = write_runs(tmp_path / "runs", garble=("cal_comp", 2, "comparator_mv", text))
    code, output = run(root, tmp_path)
    assert code == 1 and not output.exists()
    assert "comparator_mv" in capsys.readouterr().err


def test_comparator_search_out_of_range_fails(tmp_path, capsys):
    root = write_runs(tmp_path / "runs", garble=("cal_comp", 4, "comparator_out_of_range", "1.0000000000e+00"))
    code, _ = run(root, tmp_path)
    assert code == 1
    assert "comparator_out_of_range" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path, capsys):
    root = write_runs(tmp_path / "runs")
    log = root / "spec" / "cal_offsets" / "typical_sample_5" / "run.log"
    log.write_text("Note: Transient op finished successfully\n" + log.read_text())
    code, _ = run(root, tmp_path)
    assert code == 1
    assert "transient operating point" in capsys.readouterr().err


def test_undecided_comparator_trial_fails(tmp_path, capsys):
    root = write_runs(tmp_path / "runs")
    log = root / "spec" / "cal_comp" / "typical_sample_3" / "run.log"
    log.write_text("undecided at 0.001 V\n" + log.read_text())
    code, _ = run(root, tmp_path)
    assert code == 1
    assert "undecided" in capsys.readouterr().err
