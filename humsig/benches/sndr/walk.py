import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ... import capacitors, design, model
from ...residual import REACH_SLACK_V, reachable
from .. import BenchError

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
MOST_MOVES = 6
# depth-first search for the cell order, counted in cells placed
SEARCH_LIMIT = 200_000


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


def route(start_v, end_v, moves, a1):
    """Levels after each of exactly `moves` clocks from start to end, or None where none exists."""
    if max(abs(start_v), abs(end_v)) > REACH_V + REACH_SLACK_V:
        return None
    small, large = _move_sizes(a1)
    # feasible[k] holds the levels from which the end is reached in k clocks
    feasible = [[(end_v, end_v)]]
    for _ in range(moves):
        feasible.append(_one_move_from(feasible[-1], small, large))
    if not any(low - REACH_SLACK_V <= start_v <= high + REACH_SLACK_V for low, high in feasible[moves]):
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


# order of the cells

def order(a1, entry_v):
    """Cells in an order in which each is reached from the one before in a single clock."""
    todo = cells(a1)
    successors = {}
    for cell in todo:
        successors[cell] = [other for other in todo if other != cell and moves_needed(cell.end_v, other.start_v, a1) == 1]
    # a cell that starts where the entry leaves x1 needs no move before it
    first = [cell for cell in todo if abs(cell.start_v - entry_v) <= REACH_SLACK_V]
    first = first or [cell for cell in todo if moves_needed(entry_v, cell.start_v, a1) == 1]
    placed = []
    budget = [SEARCH_LIMIT]

    def extend(candidates):
        if len(placed) == len(todo):
            return True
        free = [cell for cell in candidates if cell not in placed]
        # fewest onward choices first, so that the cells with few neighbours are not stranded
        free.sort(key=lambda cell: (sum(other not in placed for other in successors[cell]), ENDS_V.index(cell.end_v),
                                    cell.step_v))
        for cell in free:
            budget[0] -= 1
            if budget[0] < 0:
                return False
            placed.append(cell)
            if extend(successors[cell]):
                return True
            placed.pop()
        return False

    if not extend(first):
        raise BenchError(f"no order of the {len(todo)} cells for a1 = {a1:.6f} reaches each from the one before "
                         "in one clock")
    return placed


def plan(a1):
    """Clocks of the walk from reset: the hand clock, then every cell on an even and on an odd clock."""
    if not (math.isfinite(a1) and a1 > 0):
        raise BenchError(f"a1 must be a positive number, got {a1}")
    hand_end = a1 * (HAND_INPUT_V - HAND_DECISION)
    clocks = [Clock(0, "hand", HAND_INPUT_V, HAND_DECISION, 0.0, hand_end)]
    sequence = order(a1, hand_end)

    def travel(target, moves):
        if moves == 0:
            return
        levels = route(clocks[-1].end_v, target, moves, a1)
        if levels is None:
            raise BenchError(f"x1 cannot be carried from {clocks[-1].end_v:+.4f} V to {target:+.4f} V "
                             f"in {moves} clocks")
        for level in levels:
            clocks.append(_move(len(clocks), clocks[-1].end_v, level, a1))

    # two moves between the rounds turn every cell of the second round onto the other parity
    entry = 0 if abs(sequence[0].start_v - hand_end) <= REACH_SLACK_V else 1
    for moves_in in (entry, 2):
        for number, cell in enumerate(sequence):
            travel(cell.start_v, moves_in if number == 0 else 1)
            clocks.append(Clock(len(clocks), "cell", cell.u_v, cell.v, clocks[-1].end_v, cell.end_v,
                                (cell.end_v, cell.step_v)))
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
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0].split(",")) != COLUMNS:
        raise BenchError(f"{path} must begin with the columns {','.join(COLUMNS)}")
    clocks = []
    for number, row in enumerate(rows[1:]):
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
