import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout + result.stderr


def check(tmp_path, shapes, name="case.gds"):
    return run(write_gds(tmp_path / name, shapes))


def flagged(output, rule):
    return [line for line in output.splitlines() if line.startswith(rule + " ")]


# LU.b

def tie(x=0.0, y=0.0, contacted=True):
    shapes = {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)]}
    if contacted:
        shapes[CONT] = [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]
    return shapes


def with_n_active(shapes, *boxes):
    shapes = {layer: list(drawn) for layer, drawn in shapes.items()}
    shapes.setdefault(ACTIV, []).extend(boxes)
    return shapes


@pytest.mark.parametrize("gap, code", [(19.0, 0), (21.0, 1)])
def test_n_active_beside_a_tie(tmp_path, gap, code):
    status, output = check(tmp_path, with_n_active(tie(), (1 + gap, 0, 2 + gap, 1)))
    assert status == code, output
    assert bool(flagged(output, "LU.b")) == bool(code)


@pytest.mark.parametrize("offset, code", [(13.3, 0), (14.9, 1)])
def test_tie_reach_is_round(tmp_path, offset, code):
    # far corner of the N+ square at 19.5 um or 21.7 um on the diagonal
    corner = 1 + offset
    status, output = check(tmp_path, with_n_active(tie(), (corner, corner, corner + 0.5, corner + 0.5)))
    assert status == code, output


def test_every_part_of_a_long_n_active_counts(tmp_path):
    status, output = check(tmp_path, with_n_active(tie(), (6, 0, 26, 1)))
    assert status == 1
    [line] = flagged(output, "LU.b")
    assert "at (23.500, 0.500) um" in line
    assert "5.00 x 1.00 um" in line


def test_uncontacted_tie_does_not_count(tmp_path):
    status, output = check(tmp_path, with_n_active(tie(contacted=False), (6, 0, 7, 1)))
    assert status == 1
    assert flagged(output, "LU.b")


def test_tie_inside_n_well_does_not_count(tmp_path):
    shapes = with_n_active(tie(), (6, 0, 7, 1))
    shapes[NWELL] = [(-2, -2, 3, 3)]
    status, output = check(tmp_path, shapes)
    assert status == 1
    assert flagged(output, "LU.b")


def test_n_active_inside_n_well_is_not_checked(tmp_path):
    shapes = with_n_active(tie(), (40, 0, 41, 1))
    shapes[NWELL] = [(38, -2, 43, 3)]
    assert check(tmp_path, shapes)[0] == 0


def test_tie_ring_reaches_inward_only_20_um(tmp_path):
    ring = [(0, 0, 100, 1), (0, 99, 100, 100), (0, 0, 1, 100), (99, 0, 100, 100)]
    implant = [(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1) for x1, y1, x2, y2 in ring]
    shapes = {ACTIV: ring, PSD: implant, CONT: [(0.4, 0.4, 0.6, 0.6)]}
    near = with_n_active(shapes, (10, 49, 11, 51))
    middle = with_n_active(shapes, (49, 49, 51, 51))
    assert check(tmp_path, near, "near.gds")[0] == 0
    assert check(tmp_path, middle, "middle.gds")[0] == 1


# wide-metal spacing

def pair(layer, width, gap, other=0.16, length=5.0, run=None):
    run = length if run is None else run
    return {layer: [(0, 0, width, length), (width + gap, length - run, width + gap + other, 2 * length - run)]}


@pytest.mark.parametrize("gap, code", [(0.23, 0), (0.22, 0), (0.20, 1)])
def test_metal1_space_beside_a_wide_line(tmp_path, gap, code):
    status, output = check(tmp_path, pair(METAL1, 0.4, gap))
    assert status == code, output
    if code:
        [line] = flagged(output, "M1.e")
        assert "space 0.200 < 0.22 um" in line
        assert "at (0.500, 2.500) um" in line


@pytest.mark.parametrize("width", [0.3, 0.25])
def test_metal1_narrow_lines_are_not_flagged(tmp_path, width):
    assert check(tmp_path, pair(METAL1, width, 0.19, other=width))[0] == 0


@pytest.mark.parametrize("run, code", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, run, code):
    status, output = check(tmp_path, pair(METAL1, 0.4, 0.2, run=run))
    assert status == code, output


def test_metal1_two_wide_lines_flagged_once(tmp_path):
    status, output = check(tmp_path, pair(METAL1, 0.4, 0.2, other=0.4))
    assert status == 1
    assert len(flagged(output, "M1.e")) == 1


def test_metal1_notch_of_a_wide_line(tmp_path):
    shapes = {METAL1: [(0, 0, 0.4, 5), (0.6, 0, 1.0, 5), (0, 0, 1.0, 0.4)]}
    status, output = check(tmp_path, shapes)
    assert status == 1
    assert flagged(output, "M1.e")


def test_wide_line_inside_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("LINE")
    child.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.4, 5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 10))))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(10.6, 10, 10.76, 15))
    layout.write(str(tmp_path / "hier.gds"))
    status, output = run(tmp_path / "hier.gds", "--cell", "TOP")
    assert status == 1
    [line] = flagged(output, "M1.e")
    assert "at (10.500, 12.500) um" in line


@pytest.mark.parametrize("width, gap, code", [(0.4, 0.25, 0), (0.4, 0.24, 0), (0.4, 0.22, 1), (0.38, 0.22, 0)])
def test_metal3_space_beside_a_wide_line(tmp_path, width, gap, code):
    status, output = check(tmp_path, pair(METAL3, width, gap, other=0.2))
    assert status == code, output
    assert bool(flagged(output, "M3.e")) == bool(code)


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL4, "M4.f")])
@pytest.mark.parametrize("width, gap, run, code", [
    (10.5, 0.5, 12, 1),
    (10.5, 0.62, 12, 0),
    (9.5, 0.5, 12, 0),
    (10.5, 0.5, 9, 0),
])
def test_space_beside_a_very_wide_line(tmp_path, layer, rule, width, gap, run, code):
    status, output = check(tmp_path, pair(layer, width, gap, other=0.5, length=15, run=run))
    assert status == code, output
    assert bool(flagged(output, rule)) == bool(code)
    assert not [line for line in output.splitlines() if line[:5] in ("M1.e ", "M4.e ")]


@pytest.mark.parametrize("width, gap, run, code", [
    (6, 4, 60, 1),
    (6, 5.5, 60, 0),
    (6, 4, 45, 0),
    (4.5, 4, 60, 0),
])
def test_topmetal2_space_beside_a_wide_line(tmp_path, width, gap, run, code):
    status, output = check(tmp_path, pair(TOPMETAL2, width, gap, other=2, length=70, run=run))
    assert status == code, output
    assert bool(flagged(output, "TM2.bR")) == bool(code)


def test_metal2_clean_pair_prints_clean(tmp_path):
    status, output = check(tmp_path, pair(METAL2, 0.5, 0.3))
    assert status == 0
    assert output.splitlines()[-1].startswith("clean: TOP meets LU.b, M1.e")


# unusable input

def test_missing_gds_fails(tmp_path):
    status, output = run(tmp_path / "absent.gds")
    assert status not in (0, 1)
    assert "no GDS" in output


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    status, output = run(path)
    assert status not in (0, 1)
    assert "clean" not in output


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", pair(METAL1, 0.4, 0.3)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2] + random.Random(3).randbytes(64))
    status, output = run(path)
    assert status not in (0, 1)
    assert "cannot read" in output


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", pair(METAL1, 0.4, 0.3), name="OTHER")
    status, output = run(path, "--cell", "TOP")
    assert status not in (0, 1)
    assert "no cell TOP" in output


def test_empty_layout_fails(tmp_path):
    status, output = check(tmp_path, {})
    assert status not in (0, 1)
    assert "holds no shapes" in output


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 400, 5000))
    layout.write(str(tmp_path / "two.gds"))
    assert run(tmp_path / "two.gds")[0] not in (0, 1)
    assert run(tmp_path / "two.gds", "--cell", "B")[0] == 0
