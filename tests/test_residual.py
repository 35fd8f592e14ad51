import math

import numpy as np
import pytest

from humsig import model
from humsig.residual import REACH_SLACK_V, ResidualTable, reachable

A1 = 33 / 68
ENDS = (-1.46, -1.1, -0.73, 0.0, 0.73, 1.1, 1.46)
STEPS = tuple(sorted(A1 * (u - v) for u in (-0.71, 0.0, 0.71) for v in (-1.0, 1.0)))


def measured_grid(value=lambda end, step: 1e-4 * end + 1e-5 * step, reach=1.46):
    grid = np.full((len(ENDS), len(STEPS)), np.nan)
    mask = reachable(ENDS, STEPS, reach)
    for i, j in np.argwhere(mask):
        grid[i, j] = value(ENDS[i], STEPS[j])
    return grid


# reach and filling

def test_thirty_cells_within_reach():
    mask = reachable(ENDS, STEPS, 1.46)
    assert mask.sum() == 30
    assert list(mask.sum(axis=1)) == [3, 4, 5, 6, 5, 4, 3]


def test_filled_from_the_nearest_end_of_the_same_step():
    table = ResidualTable(ENDS, STEPS, measured_grid(), 1.46)
    assert table.filled.sum() == 12
    assert not np.any(table.filled & table.reachable)
    sources = {(round(end, 2), round(step, 3)): round(source, 2) for end, step, source in table.filled_cells()}
    # each step's outermost measured end is held beyond it
    assert sources[(1.46, -0.83)] == sources[(1.1, -0.83)] == 0.0
    assert sources[(1.46, -0.485)] == sources[(1.1, -0.485)] == 0.73
    assert sources[(1.46, -0.141)] == 1.1
    assert sources[(-1.46, 0.83)] == sources[(-1.1, 0.83)] == 0.0
    top = ENDS.index(1.46)
    assert table.residual_v[top, 0] == table.residual_v[ENDS.index(0.0), 0]


def test_a_step_held_beyond_its_outermost_end():
    # a residual that follows the step alone is read unchanged wherever the loop can go
    table = ResidualTable(ENDS, STEPS, measured_grid(lambda end, step: 1e-4 * step), 1.46)
    for end in np.linspace(-1.5, 1.5, 31):
        for step in np.linspace(STEPS[0], STEPS[-1], 17):
            assert table.residual(end, step) == pytest.approx(1e-4 * step, abs=1e-15)


def test_fill_tie_takes_the_smaller_end_in_both_orders():
    # every cell lies beyond the reach; the middle end is 0.3 V from both measured ends
    for ends, expected in (((5.0, 5.3, 5.6), 1.0), ((5.6, 5.9, 6.2), 1.0)):
        grid = np.array([[1.0, 1.0], [np.nan, np.nan], [2.0, 2.0]])
        table = ResidualTable(ends, (-0.5, 0.5), grid, 1.0)
        assert table.filled_cells()[0][2] == ends[0]
        assert table.residual(ends[1], -0.5) == expected
    grid = np.array([[2.0, 2.0], [np.nan, np.nan], [1.0, 1.0]])
    table = ResidualTable((5.0, 5.3, 5.6), (-0.5, 0.5), grid, 1.0)
    assert table.residual(5.3, 0.5) == 2.0


def test_fill_tie_between_ends_of_equal_size_takes_the_negative():
    # end 0 beyond reach, -1 and +1 measured off the reach: both are 1 V away and of one size
    grid = np.array([[3.0, 3.0], [np.nan, np.nan], [5.0, 5.0]])
    table = ResidualTable((-1.0, 0.0, 1.0), (4.0, 4.5), grid, 3.4)
    assert table.residual(0.0, 4.0) == 3.0
    grid = np.array([[5.0, 5.0], [np.nan, np.nan], [3.0, 3.0]])
    table = ResidualTable((-1.0, 0.0, 1.0), (4.0, 4.5), grid, 3.4)
    assert table.residual(0.0, 4.0) == 5.0


def test_measured_cells_beyond_reach_are_kept():
    grid = measured_grid()
    top = ENDS.index(1.46)
    grid[top, 0] = 7e-4
    table = ResidualTable(ENDS, STEPS, grid, 1.46)
    assert not table.filled[top, 0]
    assert table.residual(1.46, STEPS[0]) == 7e-4


def test_reach_just_past_the_slack():
    # end 1.46, step -0.1407 starts at 1.6007 V; a reach 1e-9 V short of it leaves the cell filled
    start = 1.46 - STEPS[2]
    grid = measured_grid(reach=start)
    top = ENDS.index(1.46)
    assert np.isfinite(grid[top, 2])
    ResidualTable(ENDS, STEPS, grid, start - 0.5 * REACH_SLACK_V)
    grid[top, 2] = np.nan
    table = ResidualTable(ENDS, STEPS, grid, start - 2 * REACH_SLACK_V)
    assert table.filled[top, 2]
    with pytest.raises(model.ModelError, match=r"end \+1.4600 V, step -0.1407 V"):
        ResidualTable(ENDS, STEPS, grid, start - 0.5 * REACH_SLACK_V)


# interpolation

def test_bilinear_inside_and_held_beyond():
    table = ResidualTable((0.0, 1.0), (0.0, 2.0), [[0.0, 2.0], [10.0, 12.0]], 5.0)
    assert table.residual(0.5, 1.0) == pytest.approx(6.0)
    assert table.residual(0.25, 0.0) == pytest.approx(2.5)
    assert table.residual(0.0, 0.5) == pytest.approx(0.5)
    assert table.residual(-3.0, -1.0) == 0.0
    assert table.residual(3.0, 9.0) == 12.0
    assert table.residual(3.0, 1.0) == pytest.approx(11.0)


def test_cells_read_back_exactly():
    grid = measured_grid()
    table = ResidualTable(ENDS, STEPS, grid, 1.46)
    for i, j in np.argwhere(np.isfinite(grid)):
        assert table.residual(ENDS[i], STEPS[j]) == pytest.approx(grid[i, j], abs=1e-18)


def test_arrays_one_value_a_run():
    table = ResidualTable(ENDS, STEPS, measured_grid(), 1.46)
    ends = np.array([0.0, 0.5, -1.2, 2.0])
    steps = np.array([0.1407, -0.3, 0.8, 0.1])
    values = table.residual(ends, steps)
    assert values.shape == (4,)
    for end, step, value in zip(ends, steps, values):
        assert table.residual(end, step) == value
    assert isinstance(table.residual(0.1, 0.2), float)


def test_a_plane_is_reproduced_between_measured_cells():
    table = ResidualTable(ENDS, STEPS, measured_grid(), 1.46)
    assert table.residual(0.4, 0.3) == pytest.approx(1e-4 * 0.4 + 1e-5 * 0.3, rel=1e-12)


# refusals

@pytest.mark.parametrize("ends, steps, grid, reach, message", [
    ((0.0, 1.0), (1.0, 0.0), [[0.0, 0.0], [0.0, 0.0]], 5.0, "steps must rise strictly"),
    ((1.0, 1.0), (0.0, 1.0), [[0.0, 0.0], [0.0, 0.0]], 5.0, "ends must rise strictly"),
    ((0.0,), (0.0, 1.0), [[0.0, 0.0]], 5.0, "at least two"),
    ((0.0, 1.0), (0.0,), [[0.0], [0.0]], 5.0, "at least two"),
    ((0.0, math.nan), (0.0, 1.0), [[0.0, 0.0], [0.0, 0.0]], 5.0, "not a finite number"),
    ((0.0, 1.0), (0.0, 1.0), [[0.0, 0.0]], 5.0, r"\(1, 2\) cells for 2 ends and 2 steps"),
    ((0.0, 1.0), (0.0, 1.0), [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]], 5.0, "cells for 2 ends"),
    ((0.0, 1.0), (0.0, 1.0), [[0.0, math.inf], [0.0, 0.0]], 5.0, r"end \+0.0000 V, step \+1.0000 V is not a finite"),
    ((0.0, 1.0), (0.0, 1.0), [[0.0, -math.inf], [0.0, 0.0]], 5.0, "is not a finite"),
    ((0.0, 1.0), (0.0, 1.0), [[0.0, 0.0], [math.nan, 0.0]], 5.0, r"misses 1 cell.*end \+1.0000 V, step \+0.0000 V"),
    ((4.0, 5.0), (0.0, 1.0), [[0.0, math.nan], [0.0, math.nan]], 1.0, r"step \+1.0000 V holds no measured cell"),
    ((0.0, 1.0), (0.0, 1.0), [[0.0, 0.0], [0.0, 0.0]], 0.0, "positive number"),
    ((0.0, 1.0), (0.0, 1.0), [[0.0, 0.0], [0.0, 0.0]], math.nan, "positive number"),
    ((0.0, 1.0), (0.0, 1.0), [["a", 0.0], [0.0, 0.0]], 5.0, None),
])
def test_refusals(ends, steps, grid, reach, message):
    with pytest.raises((model.ModelError, ValueError), match=message) as caught:
        ResidualTable(ends, steps, grid, reach)
    if message is not None:
        assert caught.type is model.ModelError


def test_every_missing_cell_is_named():
    grid = measured_grid()
    grid[ENDS.index(0.0), 0] = np.nan
    grid[ENDS.index(-1.46), 2] = np.nan
    with pytest.raises(model.ModelError, match=r"misses 2 cell.*end -1.4600 V, step -0.1407 V.*"
                                               r"end \+0.0000 V, step -0.8299 V"):
        ResidualTable(ENDS, STEPS, grid, 1.46)


def test_a_query_that_is_not_a_number_fails():
    table = ResidualTable(ENDS, STEPS, measured_grid(), 1.46)
    with pytest.raises(model.ModelError, match="not a finite number"):
        table.residual(np.array([0.0, np.nan]), 0.1)
    with pytest.raises(model.ModelError, match="not a finite number"):
        table.residual(0.0, math.inf)


def test_imports_in_either_order():
    import subprocess
    import sys
    for first, second in (("humsig.residual", "humsig.model"), ("humsig.model", "humsig.residual")):
        subprocess.run([sys.executable, "-c", f"import {first}, {second}"], check=True)
