"""The OSDI probe reports a terminal outside its window at the right time and sign, and
nothing inside it."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PSP = PDK / "libs.tech/ngspice/osdi/psp103.osdi"
DECK = ROOT / "tests/cases/probe_drain.sp"


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    library = folder / "osdi_probe.so"
    subprocess.run(["gcc", "-O1", "-Wall", "-shared", "-fPIC", "-o", str(library),
                    str(ROOT / "scripts/osdi_probe.c"), "-ldl", "-lm"], check=True)
    return library


def run(probe, tmp_path, vdrain, osdi=PSP, vgate=1.2, high="1.25"):
    (tmp_path / ".spiceinit").write_text(
        "set ng_nomodcheck\nset num_threads=1\n"
        f"setcs sourcepath = ( $sourcepath {PDK / 'libs.tech/ngspice/models'} )\nosdi {PSP}\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace(".param vdrain=3", f".param vdrain={vdrain}")
                    .replace("vg g 0 1.2", f"vg g 0 {vgate}"))
    env = dict(os.environ, PROBE_OSDI=str(osdi), PROBE_HI=high, PROBE_LO="-0.25",
               LD_PRELOAD=str(probe), SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    reports = [(float(t), float(v)) for t, v in
               re.findall(r"^probe outside t=(\S+) dev=n\.xn\.\S+ D=(\S+)$", result.stderr, re.M)]
    result.worst = re.findall(r"^probe outside t=\S+ dev=\S+ (\w+)=(\S+)$", result.stderr, re.M)
    return result, reports


def test_drain_above_the_window(probe, tmp_path):
    result, reports = run(probe, tmp_path, 3)
    assert result.returncode == 0
    first_time = reports[0][0]
    # the drain passes 1.25 V at 1 ns + 1.25/3 ns
    assert 1.4167e-9 <= first_time < 1.5e-9
    assert max(v for _, v in reports) == pytest.approx(3, abs=1e-9)
    assert all(v > 1.25 for _, v in reports)


def test_drain_below_the_window(probe, tmp_path):
    _, reports = run(probe, tmp_path, -1)
    assert reports
    assert min(v for _, v in reports) == pytest.approx(-1, abs=1e-9)
    assert all(v < -0.25 for _, v in reports)


def test_drain_inside_the_window(probe, tmp_path):
    result, reports = run(probe, tmp_path, 1.0)
    assert result.returncode == 0
    assert "probe: wrapping PSP103VA" in result.stderr
    assert reports == []


def test_missing_model_fails(probe, tmp_path):
    result, _ = run(probe, tmp_path, 3, osdi=tmp_path / "missing.osdi")
    assert result.returncode != 0
    assert "probe: cannot wrap" in result.stderr


def test_worst_terminal_in_either_order(probe, tmp_path):
    drain_worse, _ = run(probe, tmp_path, 3, vgate=2)
    assert drain_worse.worst[-1] == ("D", "3")
    gate_worse, _ = run(probe, tmp_path, 2, vgate=3)
    assert gate_worse.worst[-1] == ("G", "3")


def test_garbled_window_fails(probe, tmp_path):
    result, _ = run(probe, tmp_path, 3, high="1.2x")
    assert result.returncode != 0
    assert "is not a number" in result.stderr
