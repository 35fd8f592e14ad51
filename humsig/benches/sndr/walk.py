import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ... import capacitors, design, model
from ...residual import REACH_SLACK_V, reachable
from .. import BenchError, read_rows

ROOT = Path(__file__).resolve().parents[3]
PLAN = ROOT / "benches" / "sndr_walk.csv"
COLUMNS = ("clock", "kind", "u_v", "v", "start_v", "end_v", "cell_end_v", "cell_step_v")

ENDS_V = (-1.46, -1.1, -0.73, 0.0, 0.73, 1.1, 1.46)
INPUTS_V = (-0.71, 0.0, 0.71)
DECISIONS = (-1, 1)
REACH_V = 1.46
INPUT_LIMIT_V = 0.71
HAND_INPUT_V = 0.71
HAND_DECISION = -1
# decision of the last reset clock, the one before the hand clock
RESET_DECISION = 1
MOST_MOVES = 6
BALANCE_LIMIT = 3


@dataclass(frozen=True)
class Cell:
    end_v: float
    step_v: float
    u_v: float
    v: int

    @property
    def start_v(self):
        return self.end_v - self.step_v


@dataclass(frozen=True)
class Clock:
    index: int
    kind: str
    u_v: float
    v: int
    start_v: float
    end_v: float
    cell: tuple = None

    @property
    def step_v(self):
        return self.end_v - self.start_v


def loop_steps(a1):
    return sorted(a1 * (u - v) for u in INPUTS_V for v in DECISIONS)


def cells(a1):
    """Every (end, step) pair of the loop whose start lies within the reach, ends first."""
    pairs = sorted(((a1 * (u - v), u, v) for u in INPUTS_V for v in DECISIONS))
    steps = [step for step, _, _ in pairs]
    mask = reachable(ENDS_V, steps, REACH_V)
    return [Cell(end, step, u, v) for i, end in enumerate(ENDS_V) for j, (step, u, v) in enumerate(pairs)
            if mask[i, j]]


# moves between cells

def _move_sizes(a1):
    return a1 * (1 - INPUT_LIMIT_V), a1 * (1 + INPUT_LIMIT_V)


def _merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if low > high:
            continue
        if merged and low <= merged[-1][1] + REACH_SLACK_V:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def _one_move_from(intervals, small, large):
    grown = []
    for low, high in intervals:
        grown += [(low - large, high - small), (low + small, high + large)]
    return _merge([(max(low, -REACH_V), min(high, REACH_V)) for low, high in grown])


def _levels_before(end_v, moves, a1, decision=None):
    """Levels from which x1 reaches the end in k clocks, for k up to `moves`; decision fixes the last clock's."""
    small, large = _move_sizes(a1)
    last = []
    if decision in (None, 1):
        last.append((end_v + small, end_v + large))
    if decision in (None, -1):
        last.append((end_v - large, end_v - small))
    feasible = [[(end_v, end_v)], _merge([(max(low, -REACH_V), min(high, REACH_V)) for low, high in last])]
    for _ in range(moves - 1):
        feasible.append(_one_move_from(feasible[-1], small, large))
    return feasible


def _within(level, intervals):
    return any(low - REACH_SLACK_V <= level <= high + REACH_SLACK_V for low, high in intervals)


def route(start_v, end_v, moves, a1, decision=None):
    """Levels after each of exactly `moves` clocks from start to end, or None where none exists.

    With a decision given, the last clock moves x1 in the sense that this decision sets."""
    if max(abs(start_v), abs(end_v)) > REACH_V + REACH_SLACK_V or moves < 1:
        return None
    small, large = _move_sizes(a1)
    feasible = _levels_before(end_v, moves, a1, decision)
    if not _within(start_v, feasible[moves]):
        return None

    levels = []
    level = start_v
    for left in range(moves, 1, -1):
        target = level + (end_v - level) / left
        options = [(max(low, level - large), min(high, level - small)) for low, high in feasible[left - 1]]
        options += [(max(low, level + small), min(high, level + large)) for low, high in feasible[left - 1]]
        options = [(low, high) for low, high in options if low <= high + REACH_SLACK_V]
        level = min((min(max(target, low), high) for low, high in options), key=lambda point: abs(point - target))
        levels.append(level)
    levels.append(end_v)
    return levels


def moves_needed(start_v, end_v, a1):
    for moves in range(1, MOST_MOVES + 1):
        if route(start_v, end_v, moves, a1) is not None:
            return moves
    raise BenchError(f"x1 cannot be carried from {start_v:+.4f} V to {end_v:+.4f} V in {MOST_MOVES} clocks")


def _move(index, start_v, end_v, a1):
    step = end_v - start_v
    decision = -1 if step > 0 else 1
    level = step / a1 + decision
    if abs(level) > INPUT_LIMIT_V + REACH_SLACK_V:
        raise BenchError(f"a move of {step:+.4f} V needs an input of {level:+.4f} V")
    # rounded, so that float noise neither breaks the input limit nor prints as -0
    level = round(max(-INPUT_LIMIT_V, min(INPUT_LIMIT_V, level)), 12) + 0.0
    return Clock(index, "move", level, decision, start_v, end_v)


# visits of the cells

def decisions_before(cell, a1):
    """Decisions the clock before a cell can take: +1 moves x1 down onto its start, -1 up."""
    return tuple(decision for decision in DECISIONS if _levels_before(cell.start_v, 1, a1, decision)[1])


def previous_decisions(clocks, first=RESET_DECISION):
    return [first] + [clock.v for clock in clocks[:-1]]


def plan(a1):
    """Clocks of the walk from reset: the hand clock, then two visits of every cell.

    The two visits of a cell fall on clocks of opposite parity and follow opposite decisions,
    except where the reach leaves the clock before the cell one sense only."""
    if not (math.isfinite(a1) and a1 > 0):
        raise BenchError(f"a1 must be a positive number, got {a1}")
    hand_end = a1 * (HAND_INPUT_V - HAND_DECISION)
    clocks = [Clock(0, "hand", HAND_INPUT_V, HAND_DECISION, 0.0, hand_end)]
    todo = cells(a1)
    ways = {cell: decisions_before(cell, a1) for cell in todo}
    before = {(cell, decision): _levels_before(cell.start_v, MOST_MOVES, a1, decision)
              for cell in todo for decision in ways[cell]}

    def arrival(cell, decision, parity):
        # fewest moves that end on the cell's start with the decision before it, on a clock of that parity
        last = clocks[-1]
        for moves in range(MOST_MOVES + 1):
            if parity is not None and (last.index + moves + 1) % 2 != parity:
                continue
            if moves == 0:
                if abs(last.end_v - cell.start_v) <= REACH_SLACK_V and last.v == decision:
                    return 0
            elif _within(last.end_v, before[cell, decision][moves]):
                return moves
        return None

    # first visit of each cell as (parity, decision before it)
    first = {}
    finished = set()
    # cells whose even visit follows +1, less those whose even visit follows -1
    balance = 0
    # the integrator's leak turns the sum of x1 over the walk into drift, so among routes of equal
    # length the cell that brings this sum back towards 0 goes first
    held = hand_end
    while len(finished) < len(todo):
        choices = []
        for number, cell in enumerate(todo):
            if cell in finished:
                continue
            if cell in first:
                parity, decision = first[cell]
                if len(ways[cell]) == 2:
                    decision = -decision
                moves = arrival(cell, decision, 1 - parity)
                if moves is not None:
                    choices.append((False, moves, abs(held + cell.end_v), 0, number, decision))
                continue
            for decision in ways[cell]:
                moves = arrival(cell, decision, None)
                if moves is None:
                    continue
                even = decision if (clocks[-1].index + moves + 1) % 2 == 0 else -decision
                # a first visit that would take the two pairings more than BALANCE_LIMIT apart waits
                apart = len(ways[cell]) == 2 and abs(balance + even) > BALANCE_LIMIT
                choices.append((apart, moves, abs(held + cell.end_v), 1, number, decision))
        if not choices:
            raise BenchError(f"for a1 = {a1:.6f} no cell left can be reached in {MOST_MOVES} clocks "
                             f"on the parity and decision that it needs")
        _, moves, _, _, number, decision = min(choices)
        cell = todo[number]

        if moves:
            levels = route(clocks[-1].end_v, cell.start_v, moves, a1, decision)
            for level in levels:
                clocks.append(_move(len(clocks), clocks[-1].end_v, level, a1))
        clocks.append(Clock(len(clocks), "cell", cell.u_v, cell.v, clocks[-1].end_v, cell.end_v,
                            (cell.end_v, cell.step_v)))
        held = sum(clock.end_v for clock in clocks)
        if cell in first:
            finished.add(cell)
        else:
            first[cell] = (clocks[-1].index % 2, decision)
            if len(ways[cell]) == 2:
                balance += decision if clocks[-1].index % 2 == 0 else -decision
    return clocks


# plan file

def a1_of(reference):
    choice = capacitors.choose_units(reference)
    return choice.cin_units / choice.c1f_units


def write_plan(path, clocks, command):
    lines = [f"# written by {command}", ",".join(COLUMNS)]
    for clock in clocks:
        cell = ("", "") if clock.cell is None else (f"{clock.cell[0]:.4f}", f"{clock.cell[1]:.9f}")
        lines.append(f"{clock.index},{clock.kind},{clock.u_v:.9f},{clock.v:d},{clock.start_v:.9f},"
                     f"{clock.end_v:.9f},{cell[0]},{cell[1]}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_plan(path):
    path = Path(path)
    rows = read_rows(path, COLUMNS)
    clocks = []
    for number, row in enumerate(rows):
        words = row.split(",")
        try:
            if len(words) != len(COLUMNS):
                raise ValueError
            index, kind, decision = int(words[0]), words[1], int(words[3])
            u, start, end = (float(words[column]) for column in (2, 4, 5))
            cell = None if kind != "cell" else (float(words[6]), float(words[7]))
        except ValueError:
            raise BenchError(f"{path}: '{row}' is not a row of the walk") from None
        if index != number or kind not in ("hand", "cell", "move"):
            raise BenchError(f"{path}: row '{row}' should be clock {number} of kind hand, cell or move")
        if not all(math.isfinite(value) for value in (u, start, end)) or decision not in DECISIONS:
            raise BenchError(f"{path}: clock {index} holds a level that is not a number or a decision not +/-1")
        clocks.append(Clock(index, kind, u, decision, start, end, cell))
    if not clocks:
        raise BenchError(f"{path} holds no clocks")
    return clocks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humsig.benches.sndr.walk",
                                     description="write the walk of integrator1 through the residual table's cells")
    parser.add_argument("design")
    parser.add_argument("--out", default=str(PLAN.relative_to(ROOT)))
    args = parser.parse_args(argv)
    try:
        a1 = a1_of(design.load(args.design))
        clocks = plan(a1)
        write_plan(args.out, clocks, f"python3 -m humsig.benches.sndr.walk {args.design} --out {args.out}")
    except (BenchError, design.DesignError, capacitors.SizingError, model.ModelError) as error:
        print(f"walk: {error}", file=sys.stderr)
        return 1
    kinds = {kind: sum(clock.kind == kind for clock in clocks) for kind in ("hand", "cell", "move")}
    print(f"{args.out}: {len(clocks)} clocks for a1 = {a1:.6f}, {kinds['cell']} cell clocks over "
          f"{len(cells(a1))} cells, {kinds['move']} moves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
