import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_array():
    spec = importlib.util.spec_from_file_location("kowsar_cdac_array", ROOT / "layout/kowsar_cdac_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ARRAY = load_array()
ROWS = len(ARRAY.UNIT_MAP)
COLUMNS = len(ARRAY.UNIT_MAP[0])
CENTRE = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)


def units(unit_map, group):
    return [(column, row) for row, line in enumerate(unit_map) for column, name in enumerate(line)
            if name == group]


def sides():
    p_side = ARRAY.UNIT_MAP
    n_side = [line[::-1] for line in p_side]
    return {"p": p_side, "n": n_side}


def test_map_is_square_and_known():
    assert all(len(line) == COLUMNS for line in ARRAY.UNIT_MAP)
    assert set("".join(ARRAY.UNIT_MAP)) == set(ARRAY.GROUPS)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("group", ["7", "6", "5", "4", "3", "2", "1", "0", "d"])
def test_group_counts(side, group):
    assert len(units(sides()[side], group)) == ARRAY.unit_count(group)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("group", ["7", "6", "5", "4", "3", "2"])
def test_large_groups_centred(side, group):
    placed = units(sides()[side], group)
    x = sum(column for column, _ in placed) / len(placed)
    y = sum(row for _, row in placed) / len(placed)
    assert abs(x - CENTRE[0]) <= 0.25
    assert abs(y - CENTRE[1]) <= 0.25


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("group", ["1", "0", "d"])
def test_small_groups_next_to_centre(side, group):
    # within the 4 x 4 squares around the centre
    for column, row in units(sides()[side], group):
        assert abs(column - CENTRE[0]) <= 1.5
        assert abs(row - CENTRE[1]) <= 1.5


def test_off_centre_map_fails():
    shifted = [line[1:] + line[0] for line in ARRAY.UNIT_MAP]
    placed = units(shifted, "6")
    x = sum(column for column, _ in placed) / len(placed)
    assert abs(x - CENTRE[0]) > 0.25
