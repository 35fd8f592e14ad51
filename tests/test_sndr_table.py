import math
import re
from dataclasses import replace

import numpy as np
import pytest

from humsig import model
from humsig.benches import BenchError
from humsig.benches.sndr import table
from humsig.benches.sndr.table import Measured, analyse, figures, hand_end, level_name, text_table, worst
from humsig.benches.sndr.walk import plan

A1 = 33 / 68
PARASITIC = 0.3
PLAN = plan(A1)
CIN_F, C1F_F = 33 * 40e-15, 68 * 40e-15


def ideal(start, u, v, a1=A1):
    return start + a1 * (u - v)


def finite_gain(gain, a1=A1, parasitic=PARASITIC):
    def end(start, u, v):
        return (start * (1 + (1 + parasitic) / gain) + a1 * (u - v)) / (1 + (1 + a1 + parasitic) / gain)
    return end


def linear(pole, gain, offset, a1=A1):
    def end(start, u, v):
        return (1 - pole) * start + (1 - gain) * a1 * (u - v) + offset
    return end


def walk_through(integrator, clocks=PLAN, chop_v=0.0, extra=None):
    """Measured clocks of an integrator stepped through the walk; extra adds volts to chosen ends."""
    extra = extra or {}
    measured = []
    level = 0.0
    for clock in clocks:
        chopper = clock.index % 2
        end = integrator(level, clock.u_v, clock.v) + (chop_v if chopper else -chop_v) + extra.get(clock.index, 0.0)
        measured.append(Measured(clock, level, end, chopper))
        level = end
    return measured


def figure(pairs, name):
    return dict(pairs)[name]


def hand_figures(analysis, gain=1e3):
    return figures(analysis, CIN_F, C1F_F, PARASITIC * C1F_F, gain)


# a finite-gain integrator

def test_a_finite_gain_integrator_over_itself_leaves_no_residual():
    integrator = finite_gain(1e3)
    result = analyse(walk_through(integrator), PLAN, A1, integrator)
    pairs = hand_figures(result)
    assert figure(pairs, "residual_worst_uv") < 1e-9
    assert figure(pairs, "offcell_worst_uv") < 1e-9
    assert figure(pairs, "chop_worst_uv") < 1e-9
    assert figure(pairs, "hand_difference_uv") == pytest.approx(0.0, abs=1e-9)
    assert not np.any(result.table.filled & result.table.reachable)


def test_a_finite_gain_integrator_over_an_ideal_model():
    # with the whole gain error left to the table, a move from the edge reads filled cells
    # (end 1.1 V with a step back towards 0 starts beyond the reach) and the off-cell check shows it
    integrator = finite_gain(1e3)
    result = analyse(walk_through(integrator), PLAN, A1, ideal)
    pairs = hand_figures(result)
    assert max(abs(value.residual_v) for value in result.cells) > 1e-3
    assert figure(pairs, "offcell_worst_uv") > 200
    assert abs(PLAN[figure(pairs, "offcell_worst_clock")].start_v) == 1.46


@pytest.mark.parametrize("read", (1.0, 2.0, -1.0, 0.5))
def test_the_curve_part_and_the_residual_add_to_the_gain_error_at_the_edge(read):
    integrator = finite_gain(1e3)
    model_end = finite_gain(1e3 * read)
    result = analyse(walk_through(integrator), PLAN, A1, model_end)
    edges = [value for value in result.cells if abs(value.end_v) == 1.46]
    assert len(edges) == 6
    for value in edges:
        deviation = [clock.end_v - clock.start_v - value.step_v for clock in walk_through(integrator)
                     if clock.clock.index in value.clocks]
        assert value.residual_v + value.curve_v == pytest.approx(np.mean(deviation), abs=1e-12)
        if read == -1.0:
            # a curve read with the wrong sign shows as a residual of twice its size and opposite sign
            assert value.residual_v == pytest.approx(-2 * value.curve_v, rel=1e-2)
        if read == 1.0:
            assert abs(value.residual_v) < 1e-15


# fitted figures

def test_pole_gain_and_offset_come_back():
    integrator = linear(200e-6, 800e-6, 150e-6)
    pairs = hand_figures(analyse(walk_through(integrator), PLAN, A1, ideal))
    assert figure(pairs, "pole_error_ppm") == pytest.approx(200.0, abs=1e-6)
    assert figure(pairs, "gain_error_ppm") == pytest.approx(800.0, abs=1e-6)
    assert figure(pairs, "offset_uv") == pytest.approx(150.0, abs=1e-6)


def test_a_negative_pole_and_gain_error_come_back():
    integrator = linear(-50e-6, -300e-6, -20e-6)
    pairs = hand_figures(analyse(walk_through(integrator), PLAN, A1, ideal))
    assert figure(pairs, "pole_error_ppm") == pytest.approx(-50.0, abs=1e-6)
    assert figure(pairs, "gain_error_ppm") == pytest.approx(-300.0, abs=1e-6)
    assert figure(pairs, "offset_uv") == pytest.approx(-20.0, abs=1e-6)


def test_the_nonlinear_part():
    assert analyse(walk_through(linear(0.0, 800e-6, 150e-6)), PLAN, A1, ideal).nonlinear_ppm < 1e-6

    def cubic(size):
        return lambda start, u, v: ideal(start, u, v) + size * (A1 * (u - v)) ** 3

    small, large = (analyse(walk_through(cubic(size)), PLAN, A1, ideal).nonlinear_ppm for size in (1e-4, 2e-4))
    assert small > 10
    assert large == pytest.approx(2 * small, rel=1e-6)


def test_the_chopper_part_is_split_from_the_residual():
    integrator = finite_gain(1e3)
    result = analyse(walk_through(integrator, chop_v=40e-6), PLAN, A1, integrator)
    pairs = hand_figures(result)
    assert figure(pairs, "chop_worst_uv") == pytest.approx(40.0, abs=1e-6)
    assert figure(pairs, "chop_uv") == pytest.approx(40.0, abs=1e-6)
    assert abs(figure(pairs, "memory_uv")) < 1e-6
    assert figure(pairs, "residual_worst_uv") < 1e-6
    assert figure(pairs, "offcell_worst_uv") < 1e-6
    assert all(value.chop_v == pytest.approx(40e-6, abs=1e-12) for value in result.cells)


# worst values

@pytest.mark.parametrize("first, second", ((50e-6, 80e-6), (80e-6, 50e-6)))
def test_the_worst_off_cell_clock_in_both_orders(first, second):
    moves = [clock.index for clock in PLAN if clock.kind == "move"]
    integrator = finite_gain(1e3)
    measured = walk_through(integrator, extra={moves[3]: first, moves[40]: -second})
    pairs = hand_figures(analyse(measured, PLAN, A1, integrator))
    assert figure(pairs, "offcell_worst_uv") == pytest.approx(80.0, abs=1e-6)
    assert figure(pairs, "offcell_worst_clock") == (moves[3] if first > second else moves[40])


@pytest.mark.parametrize("first, second", ((30e-6, -70e-6), (-70e-6, 30e-6)))
def test_the_worst_residual_in_both_orders(first, second):
    cells = [clock for clock in PLAN if clock.kind == "cell"]
    chosen = (cells[2].cell, cells[17].cell)
    extra = {clock.index: (first if clock.cell == chosen[0] else second) for clock in cells if clock.cell in chosen}
    integrator = finite_gain(1e3)
    pairs = hand_figures(analyse(walk_through(integrator, extra=extra), PLAN, A1, integrator))
    assert figure(pairs, "residual_worst_uv") == pytest.approx(70.0, abs=1e-6)
    name = "residual_uv_{}_{}".format(*(level_name(level) for level in (chosen[0] if first < 0 else chosen[1])))
    assert figure(pairs, name) == pytest.approx(-70.0, abs=1e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no values"):
        worst([])


# drift off the cells

def _shifted_start(shift):
    cell = next(clock for clock in PLAN if clock.kind == "cell" and clock.index > 20)
    measured = walk_through(ideal)
    measured[cell.index] = replace(measured[cell.index], start_v=measured[cell.index].start_v + shift)
    return measured


@pytest.mark.parametrize("shift", (0.024999, -0.024999))
def test_a_start_just_inside_the_drift_limit_passes(shift):
    analyse(_shifted_start(shift), PLAN, A1, ideal)


@pytest.mark.parametrize("shift", (0.025001, -0.025001))
def test_a_start_just_past_the_drift_limit_fails(shift):
    with pytest.raises(BenchError, match="ideal end .* drifted off the cell"):
        analyse(_shifted_start(shift), PLAN, A1, ideal)


def test_a1_just_inside_and_just_past_the_step_limit():
    measured = walk_through(ideal)
    analyse(measured, PLAN, A1 + 0.024999 / 1.71, ideal)
    with pytest.raises(BenchError, match="the step .* drifted off the cell"):
        analyse(measured, PLAN, A1 + 0.025001 / 1.71, ideal)
    with pytest.raises(BenchError, match="the step .* drifted off the cell"):
        analyse(measured, PLAN, A1 - 0.025001 / 1.71, ideal)


# missing or garbled input

def test_a_short_clock_list_fails():
    with pytest.raises(BenchError, match="129 measured clocks for a walk of 130"):
        analyse(walk_through(ideal)[:-1], PLAN, A1, ideal)


def test_a_cell_with_one_visit_fails():
    last = PLAN[-1]
    assert last.kind == "cell"
    clocks = PLAN[:-1] + [replace(last, kind="move", cell=None)]
    with pytest.raises(BenchError, match="needs two visits"):
        analyse(walk_through(ideal, clocks), clocks, A1, ideal)


def test_two_visits_in_one_chopper_state_fail():
    measured = walk_through(ideal)
    last = measured[-1]
    measured[-1] = replace(last, chopper=1 - last.chopper)
    with pytest.raises(BenchError, match="one in each chopper state"):
        analyse(measured, PLAN, A1, ideal)


@pytest.mark.parametrize("field, value, message", [
    ("end_v", math.nan, "clock 7 end is not a finite number"),
    ("start_v", math.inf, "clock 7 start is not a finite number"),
    ("end_v", "x", "clock 7 end is not a number"),
    ("chopper", 2, "chopper state 2"),
])
def test_a_garbled_clock_fails(field, value, message):
    measured = walk_through(ideal)
    measured[7] = replace(measured[7], **{field: value})
    with pytest.raises(BenchError, match=message):
        analyse(measured, PLAN, A1, ideal)


def test_clocks_of_another_walk_fail():
    measured = walk_through(ideal)
    measured[5], measured[6] = measured[6], measured[5]
    with pytest.raises(BenchError, match="measured clock 5 is not clock 5 of the walk"):
        analyse(measured, PLAN, A1, ideal)
    measured = walk_through(ideal)
    measured[9] = replace(measured[9], clock=replace(measured[9].clock, u_v=measured[9].clock.u_v + 1e-6))
    with pytest.raises(BenchError, match="measured clock 9"):
        analyse(measured, PLAN, A1, ideal)


def test_a_model_end_that_is_not_a_number_fails():
    with pytest.raises(BenchError, match="the model's end of clock"):
        analyse(walk_through(ideal), PLAN, A1, lambda start, u, v: math.nan)


@pytest.mark.parametrize("a1", (0.0, -A1, math.nan))
def test_a1_that_is_not_a_ratio_fails(a1):
    with pytest.raises(BenchError, match="a1"):
        analyse(walk_through(ideal), PLAN, a1, ideal)


def test_a_fit_without_enough_distinct_clocks_fails():
    with pytest.raises(BenchError, match="the test fit"):
        table._least_squares((np.ones(4), np.ones(4)), np.zeros(4), "test")
    with pytest.raises(BenchError, match="too few distinct points"):
        table._least_squares((np.ones(4), np.ones(4)), np.zeros(4), "test")


def test_a_cell_never_walked_fails():
    missing = PLAN[1].cell
    clocks = [replace(clock, kind="move", cell=None) if clock.cell == missing else clock for clock in PLAN]
    with pytest.raises(model.ModelError, match=r"misses 1 cell.*end \+0.0000 V, step -0.8299 V"):
        analyse(walk_through(ideal, clocks), clocks, A1, ideal)


# hand calculation

def test_hand_end_of_the_reference():
    assert hand_end(CIN_F, C1F_F, 0.0, 1e15, 0.71, -1) == pytest.approx(A1 * 1.71, rel=1e-12)
    end = hand_end(CIN_F, C1F_F, PARASITIC * C1F_F, 1e3, 0.71, -1)
    assert end == pytest.approx(A1 * 1.71 / (1 + (1 + A1 + PARASITIC) / 1e3), rel=1e-12)
    assert end == pytest.approx(finite_gain(1e3)(0.0, 0.71, -1), rel=1e-12)


@pytest.mark.parametrize("cin, c1f, csum, gain", [
    (0.0, C1F_F, 0.0, 1e3),
    (CIN_F, -C1F_F, 0.0, 1e3),
    (CIN_F, C1F_F, -1e-15, 1e3),
    (CIN_F, C1F_F, math.nan, 1e3),
    (CIN_F, C1F_F, 0.0, 0.0),
    (CIN_F, C1F_F, 0.0, math.inf),
])
def test_hand_end_refuses(cin, c1f, csum, gain):
    with pytest.raises(BenchError):
        hand_end(cin, c1f, csum, gain, 0.71, -1)


def test_hand_difference_of_a_gain_error():
    measured = walk_through(finite_gain(500.0))
    pairs = hand_figures(analyse(measured, PLAN, A1, ideal), gain=1e3)
    expected = finite_gain(500.0)(0.0, 0.71, -1) - hand_end(CIN_F, C1F_F, PARASITIC * C1F_F, 1e3, 0.71, -1)
    assert figure(pairs, "hand_difference_uv") == pytest.approx(expected * 1e6, rel=1e-9)
    assert figure(pairs, "hand_end_v") == pytest.approx(hand_end(CIN_F, C1F_F, PARASITIC * C1F_F, 1e3, 0.71, -1))


# printed figures

def test_figure_names():
    pairs = hand_figures(analyse(walk_through(finite_gain(1e3)), PLAN, A1, ideal))
    names = [name for name, _ in pairs]
    assert len(names) == len(set(names))
    assert all(re.fullmatch(r"[a-z0-9_]+", name) for name in names)
    assert sum(name.startswith("residual_uv_") for name in names) == 30
    assert sum(name.startswith("curve_uv_") for name in names) == 6
    for name in ("residual_uv_p146_p083", "residual_uv_m073_m049", "residual_uv_p000_p014", "curve_uv_m146_m014",
                 "pole_error_ppm", "gain_error_ppm", "offset_uv", "nonlinear_ppm", "hand_end_v"):
        assert name in names
    assert all(isinstance(value, (int, float)) and math.isfinite(value) for _, value in pairs)


def test_the_text_table():
    result = analyse(walk_through(finite_gain(1e3)), PLAN, A1, ideal)
    lines = text_table(result).splitlines()
    assert len(lines) == 7
    assert lines[0].split()[-7:] == ["-1.46", "-1.10", "-0.73", "+0.00", "+0.73", "+1.10", "+1.46"]
    assert lines[1].startswith("-0.8299 V")
    numbers = [len(line.split()) - 2 for line in lines[1:]]
    assert sum(numbers) == 30


# memory of the previous decision

def remembering(integrator, memory_v, chop_v=0.0, clocks=PLAN):
    measured, level, previous = [], 0.0, 1
    for clock in clocks:
        chopper = clock.index % 2
        end = integrator(level, clock.u_v, clock.v) + memory_v * previous + (chop_v if chopper else -chop_v)
        measured.append(Measured(clock, level, end, chopper))
        level, previous = end, clock.v
    return measured


@pytest.mark.parametrize("memory_v", (240e-6, -240e-6))
def test_a_planted_memory_comes_back_and_stays_out_of_the_table(memory_v):
    integrator = finite_gain(1e3)
    pairs = hand_figures(analyse(remembering(integrator, memory_v), PLAN, A1, integrator))
    assert figure(pairs, "memory_uv") == pytest.approx(memory_v * 1e6, abs=1e-6)
    assert abs(figure(pairs, "chop_uv")) < 1e-6
    assert figure(pairs, "memory_fit_worst_uv") < 1e-6
    assert figure(pairs, "chop_worst_uv") == pytest.approx(240.0, abs=1e-6)
    assert figure(pairs, "residual_worst_uv") < 1e-6
    assert figure(pairs, "offcell_worst_uv") < 1e-6


@pytest.mark.parametrize("memory_v, chop_v", ((240e-6, 45e-6), (240e-6, -45e-6), (-240e-6, 45e-6)))
def test_memory_and_chopper_part_together(memory_v, chop_v):
    integrator = finite_gain(1e3)
    result = analyse(remembering(integrator, memory_v, chop_v), PLAN, A1, integrator)
    pairs = hand_figures(result)
    assert figure(pairs, "memory_uv") == pytest.approx(memory_v * 1e6, abs=1e-6)
    assert figure(pairs, "chop_uv") == pytest.approx(chop_v * 1e6, abs=1e-6)
    assert figure(pairs, "memory_fit_worst_uv") < 1e-6
    assert figure(pairs, "chop_worst_uv") == pytest.approx(285.0, abs=1e-6)
    assert figure(pairs, "residual_worst_uv") < 1e-6
    assert figure(pairs, "offcell_worst_uv") < 1e-6


def test_a_model_integrator_without_memory_reads_exactly_none():
    integrator = finite_gain(1e3)
    result = analyse(walk_through(integrator), PLAN, A1, integrator)
    assert result.memory_v == 0.0 and result.chop_v == 0.0 and result.memory_fit_worst_v == 0.0


def test_a_cell_error_that_differs_between_visits_is_left_over():
    cells = [clock for clock in PLAN if clock.kind == "cell"]
    integrator = finite_gain(1e3)
    pairs = hand_figures(analyse(walk_through(integrator, extra={cells[4].index: 100e-6}), PLAN, A1, integrator))
    assert 10 < figure(pairs, "memory_fit_worst_uv") < 50
    assert figure(pairs, "chop_worst_uv") == pytest.approx(50.0, abs=1e-6)


def test_a_wrong_decision_before_the_walk_shows_on_the_hand_clock():
    integrator = finite_gain(1e3)
    measured = remembering(integrator, 240e-6)
    shifted = hand_figures(analyse(measured, PLAN, A1, integrator, first_previous_v=-1))
    assert figure(shifted, "memory_uv") == pytest.approx(240.0, abs=1e-6)
    assert figure(shifted, "offcell_worst_clock") == 0
    assert figure(shifted, "offcell_worst_uv") == pytest.approx(480.0, abs=1e-6)


def test_visits_after_one_decision_only_fail():
    # every cell clock after a decision of +1 leaves the memory without a column of its own
    integrator = finite_gain(1e3)
    measured = walk_through(integrator)
    clocks = [replace(clock.clock, v=1) if clock.clock.kind != "cell" else clock.clock for clock in measured]
    measured = [replace(clock, clock=walked) for clock, walked in zip(measured, clocks)]
    with pytest.raises(BenchError, match="memory and chopper fit has too few distinct points"):
        analyse(measured, clocks, A1, integrator)


@pytest.mark.parametrize("previous", (0, 2, None, "1", True))
def test_a_garbled_decision_before_the_walk_fails(previous):
    integrator = finite_gain(1e3)
    with pytest.raises(BenchError, match="decision before the walk"):
        analyse(walk_through(integrator), PLAN, A1, integrator, first_previous_v=previous)
