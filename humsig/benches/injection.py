import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BenchError, print_figures, setting
from .settling import A1, RESET_CLOCKS, Clock, stimulus, waves
from .steps import falling_edge, value_at
from .wrdata import read_columns

DATA = "injection.txt"
COLUMNS = ("time", "x1", "sum_p", "sum_n", "clock1", "clock2", "chopper")
COMMAND = "python3 -m humsig.benches.injection --stimulus"

HELD_CLOCKS = 32
# the operating point still settles from reset for about ten clocks at ss, -40 C
SKIPPED_CLOCKS = 16
READ_BEFORE_EDGE_S = 30e-9

SEQUENCE = (
    *[Clock(0.0, reset=True) for _ in range(RESET_CLOCKS)],
    *[Clock(0.0, decision=index % 2) for index in range(HELD_CLOCKS)],
)


@dataclass
class Reading:
    at_s: float
    x1: float
    cm: float
    chopper: int


def edges(time, clock):
    threshold = (max(clock) + min(clock)) / 2
    found, index = [], 0
    while True:
        edge = falling_edge(time, clock, index, threshold)
        if edge is None:
            return found
        found.append(edge)
        index = next(k for k, t in enumerate(time) if t >= edge)


def readings(columns, clock_name, release_s):
    time = columns["time"]
    chopper_threshold = (max(columns["chopper"]) + min(columns["chopper"])) / 2
    found = []
    for edge in edges(time, columns[clock_name]):
        at = edge - READ_BEFORE_EDGE_S
        if at <= release_s:
            continue
        cm = (value_at(time, columns["sum_p"], at) + value_at(time, columns["sum_n"], at)) / 2
        chopper = int(value_at(time, columns["chopper"], at) > chopper_threshold)
        found.append(Reading(at, value_at(time, columns["x1"], at), cm, chopper))
    return found


def measure(folder, release_s, skipped=SKIPPED_CLOCKS, clocks=HELD_CLOCKS):
    """Changes of x1 and of the summing-node common mode over the p1 and the p2 part of each held clock."""
    path = Path(folder) / DATA
    columns = read_columns(path, COLUMNS, least_rows=100)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: the times do not rise")

    ends = sorted([(reading.at_s, "p1", reading) for reading in readings(columns, "clock1", release_s)]
                  + [(reading.at_s, "p2", reading) for reading in readings(columns, "clock2", release_s)],
                  key=lambda entry: entry[0])
    kinds = [kind for _, kind, _ in ends]
    if any(first == second for first, second in zip(kinds, kinds[1:])):
        raise BenchError(f"{path}: the ends of p1 and p2 after reset do not alternate")

    # a clock's p1 part runs from the end of the previous p2 to the end of its p1
    triples = [(ends[k - 1][2], ends[k][2], ends[k + 1][2]) for k in range(1, len(ends) - 1) if kinds[k] == "p1"]
    if len(triples) < clocks:
        raise BenchError(f"{path}: {len(triples)} whole clocks after reset, where the run has {clocks}")
    parts = {"p1": [], "p2": []}
    for before, p1, p2 in triples[skipped:]:
        parts["p1"].append((p1.x1 - before.x1, p1.cm - before.cm, p1.chopper))
        parts["p2"].append((p2.x1 - p1.x1, p2.cm - p1.cm, p2.chopper))
    return parts


def figures(parts, a1=A1):
    printed = []
    totals = []
    for phase, changes in parts.items():
        states = {state: [dx for dx, _, chopper in changes if chopper == state] for state in (0, 1)}
        if not states[0] or not states[1]:
            raise BenchError(f"the {phase} parts hold one chopper state only")
        one = sum(states[1]) / len(states[1])
        zero = sum(states[0]) / len(states[0])
        mean = (one + zero) / 2
        totals.append(mean)
        printed.append((f"dx1_{phase}_uv", mean * 1e6))
        printed.append((f"dx1_{phase}_chopped_uv", (one - zero) / 2 * 1e6))
        printed.append((f"dcm_{phase}_mv", sum(dcm for _, dcm, _ in changes) / len(changes) * 1e3))
    # what stays after the chopper, as an input that would move x1 as much each clock
    printed.append(("offset_uv", sum(totals) / a1 * 1e6))
    return printed


def release_time():
    wave, _ = waves(SEQUENCE)
    falls = [at for at, value in wave["rst"].points[0::2] if value == 1]
    if not falls:
        raise BenchError("the stimulus never releases rst")
    return (falls[-1] + 1) * 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humsig.benches.injection")
    parser.add_argument("--stimulus", action="store_true", help="print the deck's stimulus block")
    options = parser.parse_args(argv)
    if options.stimulus:
        sys.stdout.write(stimulus(SEQUENCE, command=COMMAND)[0])
        return 0
    try:
        printed = figures(measure(Path(setting("SIGNOFF_DIR")), release_time()))
    except BenchError as error:
        print(f"injection bench: {error}", file=sys.stderr)
        return 1
    print_figures(printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
