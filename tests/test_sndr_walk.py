import math
from collections import Counter

import pytest

from humsig import design
from humsig.benches import BenchError
from humsig.benches.sndr import walk
from humsig.benches.sndr.walk import (INPUT_LIMIT_V, PLAN, REACH_V, a1_of, cells, decisions_before, main, moves_needed,
                                      plan, previous_decisions, read_plan, route, write_plan)

from conftest import REFERENCE

A1 = 33 / 68
DROPPED = 33 / 60
SIXTEEN_DROPPED = 33 / 52
CLOCKS = 130
COMMAND = "python3 -m humsig.benches.sndr.walk designs/reference.toml --out benches/sndr_walk.csv"


@pytest.fixture(scope="module", params=(A1, DROPPED, SIXTEEN_DROPPED),
                ids=("reference", "eight_c1f_units_dropped", "sixteen_c1f_units_dropped"))
def walked(request):
    return request.param, plan(request.param)


# the committed plan

def test_the_committed_plan_is_what_the_generator_writes(tmp_path):
    assert a1_of(design.load(REFERENCE)) == pytest.approx(A1, abs=1e-12)
    fresh = tmp_path / "walk.csv"
    write_plan(fresh, plan(A1), COMMAND)
    assert PLAN.read_text() == fresh.read_text()


def test_the_committed_plan_reads_back():
    clocks = read_plan(PLAN)
    again = plan(A1)
    assert len(clocks) == len(again) == CLOCKS
    for read, made in zip(clocks, again):
        assert (read.index, read.kind, read.v) == (made.index, made.kind, made.v)
        assert read.u_v == pytest.approx(made.u_v, abs=1e-9)
        assert read.end_v == pytest.approx(made.end_v, abs=1e-9)
        assert (read.cell is None) == (made.cell is None)


# the cells

def test_thirty_cells_for_the_reference_and_for_dropped_units():
    for a1 in (A1, DROPPED):
        found = cells(a1)
        assert len(found) == 30
        assert Counter(cell.end_v for cell in found) == {0.0: 6, 0.73: 5, -0.73: 5, 1.1: 4, -1.1: 4, 1.46: 3, -1.46: 3}
        assert all(abs(cell.start_v) <= REACH_V + 1e-9 for cell in found)
        assert all(abs(cell.step_v - a1 * (cell.u_v - cell.v)) < 1e-15 for cell in found)


def test_steps_of_the_reference():
    assert [round(step, 4) for step in walk.loop_steps(A1)] == [-0.8299, -0.4853, -0.1407, 0.1407, 0.4853, 0.8299]


@pytest.mark.parametrize("a1", (A1, DROPPED))
def test_no_cell_ends_where_another_starts(a1):
    # every cell visit but the last is followed by a move, so the walk holds no fewer than 121 clocks
    found = cells(a1)
    starts = [cell.start_v for cell in found]
    assert all(abs(cell.end_v - start) > 0.09 for cell in found for start in starts)
    assert (0.0, -a1 * 1.71) in [(cell.end_v, cell.step_v) for cell in found if abs(cell.start_v - a1 * 1.71) < 1e-9]


# the plan

def test_every_cell_on_both_parities(walked):
    a1, clocks = walked
    parities = {}
    for clock in clocks:
        if clock.kind == "cell":
            parities.setdefault(clock.cell, []).append(clock.index % 2)
    assert len(parities) == 30
    assert {cell.end_v for cell in cells(a1)} == {end for end, _ in parities}
    assert all(sorted(visits) == [0, 1] for visits in parities.values())


def test_the_first_clock_is_the_hand_clock(walked):
    a1, clocks = walked
    first = clocks[0]
    assert (first.kind, first.u_v, first.v, first.start_v) == ("hand", 0.71, -1, 0.0)
    assert first.end_v == pytest.approx(a1 * 1.71)
    assert all(clock.kind != "hand" for clock in clocks[1:])


def test_clocks_join_and_stay_within_reach(walked):
    a1, clocks = walked
    for number, clock in enumerate(clocks):
        assert clock.index == number
        assert clock.start_v == (0.0 if number == 0 else clocks[number - 1].end_v)
        assert abs(clock.end_v) <= REACH_V + 1e-9
        assert clock.v in (-1, 1)
        assert abs(clock.u_v) <= INPUT_LIMIT_V
        assert clock.step_v == pytest.approx(a1 * (clock.u_v - clock.v), abs=1e-9)


def test_cell_clocks_match_their_cells(walked):
    a1, clocks = walked
    for clock in (clock for clock in clocks if clock.kind == "cell"):
        end, step = clock.cell
        assert clock.end_v == end
        assert clock.step_v == pytest.approx(step, abs=1e-12)
        assert clock.u_v in (-0.71, 0.0, 0.71)


def visits(clocks):
    previous = previous_decisions(clocks)
    seen = {}
    for clock in clocks:
        if clock.kind == "cell":
            seen.setdefault(clock.cell, []).append((clock.index % 2, previous[clock.index]))
    return {cell: sorted(pair) for cell, pair in seen.items()}


def one_way_in(a1):
    return {(cell.end_v, cell.step_v) for cell in cells(a1) if len(decisions_before(cell, a1)) == 1}


def test_the_two_visits_of_a_cell_follow_opposite_decisions(walked):
    a1, clocks = walked
    forced = one_way_in(a1)
    for cell, ((even, before_even), (odd, before_odd)) in visits(clocks).items():
        assert (even, odd) == (0, 1)
        if cell in forced:
            assert before_even == before_odd
        else:
            assert before_even == -before_odd


def test_both_pairings_in_about_equal_numbers(walked):
    a1, clocks = walked
    forced = one_way_in(a1)
    pairings = Counter(pair[0][1] for cell, pair in visits(clocks).items() if cell not in forced)
    assert set(pairings) == {-1, 1}
    assert abs(pairings[1] - pairings[-1]) <= walk.BALANCE_LIMIT


def test_only_a_start_next_to_the_reach_has_one_way_in():
    assert not one_way_in(A1) and not one_way_in(DROPPED)
    # with 16 C1f units dropped the smallest move no longer fits between the reach and four starts
    small = SIXTEEN_DROPPED * (1 - INPUT_LIMIT_V)
    forced = one_way_in(SIXTEEN_DROPPED)
    assert forced == {(cell.end_v, cell.step_v) for cell in cells(SIXTEEN_DROPPED)
                      if abs(cell.start_v) + small > REACH_V + 1e-9}
    assert len(forced) == 4
    for cell in cells(SIXTEEN_DROPPED):
        if (cell.end_v, cell.step_v) in forced:
            assert decisions_before(cell, SIXTEEN_DROPPED) == ((-1,) if cell.start_v > 0 else (1,))


def test_the_clock_before_the_reach_edge_start():
    # at the reference a1 the start of the cell (end 1.46 V, smallest rising step) takes the smallest move
    # down from the reach itself
    edge = next(cell for cell in cells(A1) if cell.end_v == 1.46 and cell.u_v == -0.71)
    assert decisions_before(edge, A1) == (-1, 1)
    assert route(0.8, edge.start_v, 2, A1, 1)[0] == pytest.approx(1.46, abs=1e-9)


@pytest.mark.parametrize("a1", (A1, DROPPED, SIXTEEN_DROPPED))
def test_the_walk_is_short(a1):
    clocks = plan(a1)
    kinds = Counter(clock.kind for clock in clocks)
    assert kinds["hand"] == 1 and kinds["cell"] == 60
    assert len(clocks) <= 140


def test_the_reference_walk_length():
    kinds = Counter(clock.kind for clock in plan(A1))
    assert kinds == {"hand": 1, "cell": 60, "move": CLOCKS - 61}


def test_the_plan_is_deterministic():
    assert plan(A1) == plan(A1)


# moves

def test_one_clock_moves_between_the_limits():
    small, large = A1 * 0.29, A1 * 1.71
    assert moves_needed(0.0, large, A1) == 1
    assert moves_needed(0.0, large * (1 + 1e-6), A1) == 2
    assert moves_needed(0.0, -small, A1) == 1
    assert moves_needed(0.0, -small * (1 - 1e-6), A1) == 2


def test_an_edge_start_from_reset_takes_two_clocks():
    levels = route(0.0, 1.46 - A1 * 0.29, 2, A1)
    assert levels[-1] == 1.46 - A1 * 0.29
    assert route(0.0, 1.46 - A1 * 0.29, 1, A1) is None
    assert moves_needed(-1.46, 1.46, A1) == 4


def test_a_route_keeps_within_reach_at_the_edge():
    levels = route(1.46, 1.44, 2, A1)
    assert all(abs(level) <= REACH_V for level in levels)
    steps = [b - a for a, b in zip([1.46] + levels, levels)]
    assert all(A1 * 0.29 - 1e-9 <= abs(step) <= A1 * 1.71 + 1e-9 for step in steps)


def test_a_route_ends_with_the_decision_asked_for():
    assert route(0.0, 0.5, 1, A1, 1) is None
    assert route(0.0, 0.5, 1, A1, -1) == [0.5]
    levels = route(0.0, 0.5, 2, A1, 1)
    assert levels[-1] == 0.5 and levels[0] > 0.5
    assert A1 * 0.29 - 1e-9 <= levels[0] - 0.5 <= A1 * 1.71 + 1e-9
    assert route(0.0, 0.5, 0, A1) is None


def test_a_target_past_the_reach_is_refused():
    assert route(0.0, 1.46 + 1e-6, 2, A1) is None
    assert route(0.0, 1.46, 2, A1) is not None
    with pytest.raises(BenchError, match="cannot be carried"):
        moves_needed(0.0, 1.5, A1)


@pytest.mark.parametrize("a1", (0.0, -0.5, math.nan, math.inf))
def test_a1_that_is_not_a_ratio_fails(a1):
    with pytest.raises(BenchError, match="a1 must be a positive number"):
        plan(a1)


def test_a_walk_that_cannot_turn_parity_fails(monkeypatch):
    # one move between visits keeps every visit on one parity
    monkeypatch.setattr(walk, "MOST_MOVES", 1)
    with pytest.raises(BenchError, match="no cell left can be reached in 1 clocks"):
        plan(A1)


# the plan file

def test_the_command_writes_the_plan(tmp_path, capsys):
    out = tmp_path / "walk.csv"
    assert main([str(REFERENCE), "--out", str(out)]) == 0
    assert f"{CLOCKS} clocks" in capsys.readouterr().out
    assert out.read_text().splitlines()[0] == f"# written by python3 -m humsig.benches.sndr.walk {REFERENCE} --out {out}"
    assert len(read_plan(out)) == CLOCKS


def test_the_command_fails_on_a_missing_design(tmp_path, capsys):
    assert main([str(tmp_path / "none.toml"), "--out", str(tmp_path / "walk.csv")]) == 1
    assert "walk:" in capsys.readouterr().err


@pytest.mark.parametrize("row, message", [
    ("0,hand,0.71,-1,0.0,0.83,,", None),
    ("1,hand,0.71,-1,0.0,0.83,,", "should be clock 0"),
    ("0,jump,0.71,-1,0.0,0.83,,", "should be clock 0 of kind"),
    ("0,hand,0.71,-1,0.0,nan,,", "not a number"),
    ("0,hand,0.71,0,0.0,0.83,,", "decision not"),
    ("0,hand,0.71,-1,0.0,0.83,", "not a row of the walk"),
    ("0,cell,0.71,-1,0.0,0.83,,", "not a row of the walk"),
    ("0,hand,x,-1,0.0,0.83,,", "not a row of the walk"),
])
def test_a_garbled_plan_fails(tmp_path, row, message):
    path = tmp_path / "walk.csv"
    path.write_text("# written by a test\n" + ",".join(walk.COLUMNS) + "\n" + row + "\n")
    if message is None:
        assert read_plan(path)[0].kind == "hand"
        return
    with pytest.raises(BenchError, match=message):
        read_plan(path)


def test_a_plan_without_columns_or_clocks_fails(tmp_path):
    path = tmp_path / "walk.csv"
    path.write_text("clock,u_v,v\n")
    with pytest.raises(BenchError, match="must begin with the columns"):
        read_plan(path)
    path.write_text(",".join(walk.COLUMNS) + "\n")
    with pytest.raises(BenchError, match="holds no clocks"):
        read_plan(path)
    with pytest.raises(BenchError, match="cannot read"):
        read_plan(tmp_path / "none.csv")
