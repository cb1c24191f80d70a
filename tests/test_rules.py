import importlib.util
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}

# The block sits off the origin, so every box is checked in top cell coordinates.
OFFSET = (3.0, -2.0)


def write(path, shapes, tops=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    block = layout.create_cell("BLOCK")
    for layer, box in shapes:
        block.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name in tops:
        layout.create_cell(name).insert(db.DCellInstArray(block.cell_index(), db.DTrans(*OFFSET)))
    layout.write(str(path))
    return path


def violations(tmp_path, shapes):
    _, found = rules.check(str(write(tmp_path / "block.gds", shapes)))
    return [(rule, tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top)))
            for rule, box in found]


def placed(rule, left, bottom, right, top):
    x, y = OFFSET
    return rule, (round(left + x, 3), round(bottom + y, 3), round(right + x, 3), round(top + y, 3))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


# substrate ties

def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.3, bottom - 0.3, right + 0.3, top + 0.3))]


@pytest.mark.parametrize("distance, expected", [(19.0, []), (21.0, [placed("LU.b", 0, 0, 1, 1)])])
def test_tie_distance_from_far_end(tmp_path, distance, expected):
    shapes = [(ACTIV, (0, 0, 4, 1))] + tie(distance, 0, distance + 1, 1)
    assert violations(tmp_path, shapes) == expected


def test_every_part_of_a_long_active_needs_a_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 40, 1))] + tie(-2, 0, -1, 1)
    assert violations(tmp_path, shapes) == [placed("LU.b", 19, 0, 40, 1)]


@pytest.mark.parametrize("corner, expected", [(13.0, []), (15.0, [placed("LU.b", 0, 0, 1, 1)])])
def test_diagonal_tie_distance_is_euclidean(tmp_path, corner, expected):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(corner, corner, corner + 1, corner + 1)
    assert violations(tmp_path, shapes) == expected


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = [(ACTIV, (0, 0, 4, 1)), (NWELL, (18, -1, 21, 2))] + tie(19, 0, 20, 1)
    assert violations(tmp_path, shapes) == [placed("LU.b", 0, 0, 4, 1)]


def test_active_without_psd_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 4, 1)), (ACTIV, (19, 0, 20, 1))]
    assert violations(tmp_path, shapes) == [placed("LU.b", 0, 0, 4, 1), placed("LU.b", 19, 0, 20, 1)]


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK, PSD])
def test_active_that_is_no_nplus_in_pwell_needs_no_tie(tmp_path, cover):
    shapes = [(ACTIV, (0, 0, 4, 1)), (cover, (-1, -1, 5, 2))]
    assert violations(tmp_path, shapes) == []


# wide-line space

def pair(metal, width, space, length, neighbour=0.2):
    """A line of the given width beside a neighbour of the given length, which sets the parallel run."""
    edge = width + space
    return [(METAL[metal], (0, -1, width, length + 1)), (METAL[metal], (edge, 0, edge + neighbour, length))]


def test_metal1_space_beside_wide_line(tmp_path):
    assert violations(tmp_path, pair(1, 0.31, 0.21, 1.5)) == [placed("M1.e", 0.31, 0, 0.52, 1.5)]


@pytest.mark.parametrize("width, space, length", [(0.29, 0.21, 1.5), (0.31, 0.21, 0.9), (0.31, 0.22, 1.5)])
def test_metal1_space_passes(tmp_path, width, space, length):
    assert violations(tmp_path, pair(1, width, space, length)) == []


def test_metal1_space_between_two_wide_lines(tmp_path):
    found = violations(tmp_path, pair(1, 0.31, 0.21, 1.5, neighbour=0.31))
    assert found == [placed("M1.e", 0.31, 0, 0.52, 1.5)]


@pytest.mark.parametrize("metal", [2, 3, 4, 5])
def test_upper_metal_space_beside_wide_line(tmp_path, metal):
    assert violations(tmp_path, pair(metal, 0.40, 0.23, 1.5)) == [placed(f"M{metal}.e", 0.40, 0, 0.63, 1.5)]


@pytest.mark.parametrize("metal", [2, 5])
@pytest.mark.parametrize("width, space, length", [(0.39, 0.23, 1.5), (0.40, 0.23, 0.9), (0.40, 0.24, 1.5)])
def test_upper_metal_space_passes(tmp_path, metal, width, space, length):
    assert violations(tmp_path, pair(metal, width, space, length)) == []


@pytest.mark.parametrize("metal", [1, 4])
def test_space_beside_very_wide_line(tmp_path, metal):
    found = violations(tmp_path, pair(metal, 10.5, 0.59, 10.5))
    assert found == [placed(f"M{metal}.f", 10.5, 0, 11.09, 10.5)]


@pytest.mark.parametrize("metal", [1, 4])
@pytest.mark.parametrize("width, space, length", [(10.5, 0.61, 10.5), (9.9, 0.59, 10.5), (10.5, 0.59, 9.9)])
def test_space_beside_very_wide_line_passes(tmp_path, metal, width, space, length):
    assert violations(tmp_path, pair(metal, width, space, length)) == []


def test_topmetal2_space_beside_wide_line(tmp_path):
    found = violations(tmp_path, pair("TM2", 5.1, 4.9, 51, neighbour=2))
    assert found == [placed("TM2.bR", 5.1, 0, 10.0, 51)]


@pytest.mark.parametrize("width, space, length", [(4.9, 4.9, 51), (5.1, 4.9, 49), (5.1, 5.1, 51)])
def test_topmetal2_space_passes(tmp_path, width, space, length):
    assert violations(tmp_path, pair("TM2", width, space, length, neighbour=2)) == []


def test_narrow_branch_off_wide_line_is_not_wide(tmp_path):
    shapes = [(METAL[1], (0, 0, 2, 2)), (METAL[1], (2, 0.5, 4, 0.7)), (METAL[1], (2, 0.91, 4, 1.11))]
    assert violations(tmp_path, shapes) == []


# command line

def test_clean_block_exits_zero(tmp_path):
    result = run(write(tmp_path / "clean.gds", pair(1, 0.31, 0.22, 1.5)))
    assert result.returncode == 0
    assert "clean" in result.stdout.splitlines()[-1]


def test_violation_exits_one_with_rule_and_place(tmp_path):
    result = run(write(tmp_path / "space.gds", pair(1, 0.31, 0.21, 1.5)))
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "M1.e (3.310, -2.000) (3.520, -0.500) um"


def test_named_cell_is_checked_in_its_own_coordinates(tmp_path):
    result = run(write(tmp_path / "space.gds", pair(1, 0.31, 0.21, 1.5)), "BLOCK")
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "M1.e (0.310, 0.000) (0.520, 1.500) um"


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode not in (0, 1)
    assert "none.gds" in result.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no layout\n")
    assert run(garbled).returncode not in (0, 1)


def test_truncated_file_fails(tmp_path):
    good = write(tmp_path / "good.gds", pair(1, 0.31, 0.21, 1.5)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good[: len(good) // 2])
    assert run(cut).returncode not in (0, 1)


def test_missing_cell_fails(tmp_path):
    result = run(write(tmp_path / "block.gds", pair(1, 0.31, 0.21, 1.5)), "NOPE")
    assert result.returncode not in (0, 1)
    assert "NOPE" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    result = run(write(tmp_path / "two.gds", pair(1, 0.31, 0.21, 1.5), tops=("ONE", "TWO")))
    assert result.returncode not in (0, 1)
