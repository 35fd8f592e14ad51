import math
from dataclasses import dataclass

import numpy as np

from ...residual import ResidualTable
from .. import BenchError
from .walk import ENDS_V, INPUTS_V, DECISIONS, REACH_V, RESET_DECISION, previous_decisions

# a cell clock whose ideal end or step lies further than this from the cell's own is off the cell
DRIFT_LIMIT_V = 0.025
FIT_REACH_V = 0.73
EDGE_V = 1.46
CHOPPER_STATES = (0, 1)


@dataclass(frozen=True)
class Measured:
    clock: object
    start_v: float
    end_v: float
    chopper: int


@dataclass(frozen=True)
class CellValue:
    end_v: float
    step_v: float
    residual_v: float
    chop_v: float
    curve_v: float
    clocks: tuple


@dataclass(frozen=True)
class Analysis:
    a1: float
    table: ResidualTable
    cells: tuple
    offcell_v: tuple
    pole_error: float
    gain_error: float
    offset_v: float
    nonlinear_ppm: float
    hand: Measured
    # x1 moves by memory_v times the previous clock's decision and by chop_v, positive in chopper state 1
    memory_v: float
    chop_v: float
    memory_fit_worst_v: float


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise BenchError(f"{what} is not a finite number")
    return number


def _check_against_plan(measured, plan):
    if len(measured) != len(plan):
        raise BenchError(f"{len(measured)} measured clocks for a walk of {len(plan)}")
    for number, (clock, planned) in enumerate(zip(measured, plan)):
        walked = clock.clock
        if (walked.index, walked.kind, walked.v, walked.cell) != (planned.index, planned.kind, planned.v, planned.cell) \
                or abs(walked.u_v - planned.u_v) > 1e-9:
            raise BenchError(f"measured clock {number} is not clock {planned.index} of the walk")
        _finite(clock.start_v, f"clock {number} start")
        _finite(clock.end_v, f"clock {number} end")
        if clock.chopper not in CHOPPER_STATES:
            raise BenchError(f"clock {number} has chopper state {clock.chopper!r}, not 0 or 1")


def _model_end(model_end, clock):
    return _finite(model_end(clock.start_v, clock.clock.u_v, clock.clock.v),
                   f"the model's end of clock {clock.clock.index}")


def _least_squares(columns, values, what):
    matrix = np.column_stack(columns)
    if len(values) < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError(f"the {what} fit has too few distinct points ({len(values)})")
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(values), rcond=None)
    return solution, np.asarray(values) - matrix @ solution


def analyse(measured, plan, a1, model_end, first_previous_v=RESET_DECISION):
    """Residual table, off-cell check and fitted figures of one walk."""
    a1 = _finite(a1, "a1")
    if a1 <= 0:
        raise BenchError(f"a1 must be positive, got {a1:g}")
    if first_previous_v not in DECISIONS or isinstance(first_previous_v, bool):
        raise BenchError(f"the decision before the walk must be +1 or -1, not {first_previous_v!r}")
    measured = list(measured)
    _check_against_plan(measured, plan)
    previous = previous_decisions([clock.clock for clock in measured], first_previous_v)

    # cells
    visits = {}
    for number, clock in enumerate(measured):
        walked = clock.clock
        if walked.kind != "cell":
            continue
        end, step = walked.cell
        ideal_step = a1 * (walked.u_v - walked.v)
        ideal_end = clock.start_v + ideal_step
        if abs(ideal_step - step) > DRIFT_LIMIT_V:
            raise BenchError(f"clock {walked.index}: the step {ideal_step:+.4f} V lies more than "
                             f"{DRIFT_LIMIT_V * 1e3:g} mV from the cell's {step:+.4f} V, so the walk drifted off the cell")
        if abs(ideal_end - end) > DRIFT_LIMIT_V:
            raise BenchError(f"clock {walked.index}: the ideal end {ideal_end:+.4f} V lies more than "
                             f"{DRIFT_LIMIT_V * 1e3:g} mV from the cell's {end:+.4f} V, so the walk drifted off the cell")
        expected = _model_end(model_end, clock)
        visits.setdefault((end, walked.u_v, walked.v), []).append(
            (clock, clock.end_v - expected, previous[number], expected - ideal_end))
    for (end, u, v), seen in sorted(visits.items()):
        if len(seen) != 2 or {clock.chopper for clock, *_ in seen} != set(CHOPPER_STATES):
            raise BenchError(f"cell at end {end:+.2f} V, u {u:+.2f} V, v {v:+d} needs two visits, one in each "
                             f"chopper state, and has {[clock.chopper for clock, *_ in seen]}")
        if end not in ENDS_V:
            raise BenchError(f"cell end {end:+.4f} V is not one of the table's ends")
        seen.sort(key=lambda visit: visit[0].chopper)

    # chopper part and memory from the half differences within the cells, state 1 less state 0
    keys = sorted(visits)
    halves = np.array([(visits[key][1][1] - visits[key][0][1]) / 2 for key in keys])
    decision_halves = np.array([(visits[key][1][2] - visits[key][0][2]) / 2 for key in keys], dtype=float)
    (chop, memory), leftover = _least_squares((np.ones(len(keys)), decision_halves), halves, "memory and chopper")

    steps = sorted(a1 * (u - v) for u in INPUTS_V for v in DECISIONS)
    grid = np.full((len(ENDS_V), len(steps)), np.nan)
    values = []
    for key, half in zip(keys, halves):
        end, u, v = key
        seen = visits[key]
        # the chopper part cancels in the mean, the memory too where the visits follow opposite decisions
        residual = (seen[0][1] + seen[1][1]) / 2 - memory * (seen[0][2] + seen[1][2]) / 2
        step = a1 * (u - v)
        grid[ENDS_V.index(end), steps.index(step)] = residual
        values.append(CellValue(end, step, residual, half, (seen[0][3] + seen[1][3]) / 2,
                                tuple(clock.clock.index for clock, *_ in seen)))
    table = ResidualTable(ENDS_V, steps, grid, REACH_V)

    # clocks on no cell
    offcell = []
    for number, clock in enumerate(measured):
        walked = clock.clock
        if walked.kind == "cell":
            continue
        step = a1 * (walked.u_v - walked.v)
        predicted = (_model_end(model_end, clock) + memory * previous[number] + (chop if clock.chopper else -chop)
                     + table.residual(clock.start_v + step, step))
        offcell.append((walked.index, clock.end_v - predicted))
    if not offcell:
        raise BenchError("the walk holds no clock off the cells to check the table with")

    # pole error, gain error and offset over the middle cells
    middle = [clock for clock in measured if clock.clock.kind == "cell"
              and abs(clock.clock.cell[0]) <= FIT_REACH_V + 1e-9]
    starts = np.array([clock.start_v for clock in middle])
    charges = np.array([a1 * (clock.clock.u_v - clock.clock.v) for clock in middle])
    ends = np.array([clock.end_v for clock in middle])
    (pole, gain, offset), _ = _least_squares((starts, charges, np.ones(len(middle))), ends, "pole, gain and offset")

    # nonlinear part of the transferred charge
    cell_clocks = [clock for clock in measured if clock.clock.kind == "cell"]
    charges = np.array([a1 * (clock.clock.u_v - clock.clock.v) for clock in cell_clocks])
    changes = np.array([clock.end_v - clock.start_v for clock in cell_clocks])
    _, deviation = _least_squares((charges, np.ones(len(cell_clocks))), changes, "straight-line")
    full_step = a1 * (1 + max(INPUTS_V))

    hand = [clock for clock in measured if clock.clock.kind == "hand"]
    if len(hand) != 1:
        raise BenchError(f"the walk holds {len(hand)} hand clocks, not one")
    return Analysis(a1, table, tuple(values), tuple(offcell), 1 - pole, 1 - gain, offset,
                    float(np.max(np.abs(deviation))) / full_step * 1e6, hand[0], float(memory), float(chop),
                    float(np.max(np.abs(leftover))))


def worst(pairs):
    """(key, value) of the pair with the largest |value|; the first such on a tie."""
    pairs = list(pairs)
    if not pairs:
        raise BenchError("no values to pick the worst from")
    return max(pairs, key=lambda pair: abs(pair[1]))


# hand calculation of the first clock

def hand_end(cin_f, c1f_f, csum_f, gain_v_per_v, u_v, v):
    """End of one p2 from 0 V with a finite gain A at that end."""
    for name, value in (("Cin", cin_f), ("C1f", c1f_f), ("the OTA gain", gain_v_per_v)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} must be a positive number, got {value}")
    if not (math.isfinite(csum_f) and csum_f >= 0):
        raise BenchError(f"the summing node's capacitance must be a number of at least 0 F, got {csum_f}")
    a1 = cin_f / c1f_f
    return a1 * (u_v - v) / (1 + (1 + (cin_f + csum_f) / c1f_f) / gain_v_per_v)


# printed figures

def level_name(level_v):
    return f"{'m' if level_v < 0 else 'p'}{round(abs(level_v) * 100):03d}"


def figures(analysis, cin_f, c1f_f, csum_f, gain_v_per_v):
    """(name, value) pairs for the datasheet, in uV, ppm or V as each name says."""
    _, residual = worst(((value.end_v, value.step_v), value.residual_v) for value in analysis.cells)
    clock, offcell = worst(analysis.offcell_v)
    _, chop = worst(((value.end_v, value.step_v), value.chop_v) for value in analysis.cells)
    walked = analysis.hand.clock
    expected = hand_end(cin_f, c1f_f, csum_f, gain_v_per_v, walked.u_v, walked.v)
    pairs = [
        ("residual_worst_uv", abs(residual) * 1e6),
        ("offcell_worst_uv", abs(offcell) * 1e6),
        ("offcell_worst_clock", clock),
        ("pole_error_ppm", analysis.pole_error * 1e6),
        ("gain_error_ppm", analysis.gain_error * 1e6),
        ("offset_uv", analysis.offset_v * 1e6),
        ("nonlinear_ppm", analysis.nonlinear_ppm),
        ("chop_worst_uv", abs(chop) * 1e6),
        ("chop_uv", analysis.chop_v * 1e6),
        ("memory_uv", analysis.memory_v * 1e6),
        ("memory_fit_worst_uv", analysis.memory_fit_worst_v * 1e6),
        ("hand_end_v", expected),
        ("hand_start_uv", analysis.hand.start_v * 1e6),
        ("hand_difference_uv", (analysis.hand.end_v - expected) * 1e6),
    ]
    for value in analysis.cells:
        pairs.append((f"residual_uv_{level_name(value.end_v)}_{level_name(value.step_v)}", value.residual_v * 1e6))
    for value in analysis.cells:
        if abs(abs(value.end_v) - EDGE_V) < 1e-9:
            pairs.append((f"curve_uv_{level_name(value.end_v)}_{level_name(value.step_v)}", value.curve_v * 1e6))
    return pairs


def text_table(analysis):
    """Measured residuals in uV, ends across and steps down; cells beyond the reach are left blank."""
    table = analysis.table
    width = 9
    lines = ["step \\ end".ljust(12) + "".join(f"{end:+{width}.2f}" for end in table.ends_v)]
    for j, step in enumerate(table.steps_v):
        row = f"{step:+.4f} V".ljust(12)
        for i in range(len(table.ends_v)):
            row += f"{table.residual_v[i, j] * 1e6:{width}.1f}" if table.measured[i, j] else " " * width
        lines.append(row.rstrip())
    return "\n".join(lines) + "\n"
