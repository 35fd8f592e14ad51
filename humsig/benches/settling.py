import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BenchError, print_figures, setting
from .steps import BAND, ROW_STEPS, phases, settling_time, value_at
from .wrdata import read_columns

DATA = "settling.txt"
COLUMNS = ("time", "level", "x1", "cm", "sum_p", "sum_n", "clock")

# Cin and C1f in units of the array
A1 = 33 / 68
REFERENCE_V = 1.0
INPUT_LIMIT_V = 1.0

CM_LIMIT_V = 0.020
LEVEL_LIMIT_V = 0.005
HOLD_S = 2e-6

# a run at ten times tighter settings may move each final value by a tenth of the band
FINAL_SHARE = 0.1
SETTLE_LIMIT_NS = 3.0

# timing in ns
FIRST_NS = 100
P1_NS = 480
P2_NS = 480
GAP_NS = 20
EDGE_NS = 1
EARLY_NS = 5
CHOP_NS = 240
DECISION_NS = 250
RESET_NS = 200
RELEASE_NS = 400
INPUT_NS = 10
RESET_CLOCKS = 6

# the row's steps and one small step for the hand calculation
STEPS = {**ROW_STEPS, (0.83, 0.63): "small_pos"}


@dataclass(frozen=True)
class Clock:
    level: float
    held: bool = False
    reset: bool = False
    # a clock that holds x1 with a decision and input of its own
    decision: int | None = None
    u: float = 0.0


SEQUENCE = (
    *[Clock(0.0, reset=True) for _ in range(RESET_CLOCKS)],
    Clock(0.83, held=True),
    Clock(0.63, held=True),
    Clock(1.46, held=True),
    Clock(0.63, held=True),
    *[Clock(0.0, reset=True) for _ in range(RESET_CLOCKS)],
    Clock(-0.83, held=True),
    Clock(-0.63),
    Clock(-1.46, held=True),
    Clock(-0.63, held=True),
)


def drive(step_v, a1=A1):
    """Decision and differential input that move x1 by step_v: a1 (u - v) = step_v."""
    decision = 0 if step_v > 0 else 1
    reference = REFERENCE_V if decision else -REFERENCE_V
    u = step_v / a1 + reference
    if abs(u) > INPUT_LIMIT_V + 1e-12:
        raise BenchError(f"a step of {step_v:+.3f} V needs {u:+.4f} V at the input, beyond {INPUT_LIMIT_V:g} V")
    return decision, u


@dataclass
class Wave:
    value: float
    points: list

    def set(self, at_ns, value):
        if value == self.value:
            return
        if self.points and at_ns <= self.points[-1][0]:
            raise BenchError(f"a stimulus edge at {at_ns} ns comes before the previous one")
        self.points += [(at_ns, self.value), (at_ns + EDGE_NS, value)]
        self.value = value


def waves(sequence=SEQUENCE, a1=A1):
    """Stimulus of each clock: logic levels of the clocks, decision and reset, the input u and the nominal x1."""
    names = ("p1", "p1e", "p2", "p2e", "ch", "d", "rst", "u", "level")
    start = {"rst": 1, "ch": 0, "d": 0, "u": 0.0, "level": 0.0}
    wave = {name: Wave(start.get(name, 0), []) for name in names}
    x1 = 0.0
    t = FIRST_NS
    for index, clock in enumerate(sequence):
        if clock.reset:
            decision, u = index % 2, 0.0
            if clock.level != 0:
                raise BenchError(f"clock {index} is a reset clock with a level of {clock.level:+.2f} V")
        elif clock.decision is not None:
            decision, u = clock.decision, clock.u
        else:
            decision, u = drive(clock.level - x1, a1)
        p2_ns = round(HOLD_S * 1e9) if clock.held else P2_NS

        wave["u"].set(t - INPUT_NS, round(u, 6))
        wave["p1"].set(t, 1)
        wave["p1e"].set(t, 1)
        if clock.reset:
            wave["rst"].set(t + RESET_NS, 1)
        wave["ch"].set(t + CHOP_NS, 1 - wave["ch"].value)
        wave["d"].set(t + DECISION_NS, decision)
        wave["p1e"].set(t + P1_NS - EDGE_NS - EARLY_NS, 0)
        wave["p1"].set(t + P1_NS - EDGE_NS, 0)

        t2 = t + P1_NS + GAP_NS
        wave["p2"].set(t2, 1)
        wave["p2e"].set(t2, 1)
        wave["level"].set(t2, clock.level)
        wave["p2e"].set(t2 + p2_ns - EDGE_NS - EARLY_NS, 0)
        wave["p2"].set(t2 + p2_ns - EDGE_NS, 0)

        # released late in p2, because the kick of the bottom plates at the start of p1 takes
        # a few hundred ns to leave C1f through the reset switches
        last = index + 1 == len(sequence) or not sequence[index + 1].reset
        if clock.reset and last:
            wave["rst"].set(t2 + RELEASE_NS, 0)

        x1 = clock.level
        t = t2 + p2_ns + GAP_NS
    return wave, t


def pwl_line(name, node, points, per_line=6):
    words = ["0 " + _number(points[0][1])] if points and points[0][0] > 0 else []
    words += [f"{at_ns:d}n {_number(value)}" for at_ns, value in points]
    if not words:
        words = ["0 0"]
    lines = [f"{name} {node} 0 pwl(" + " ".join(words[:per_line])]
    lines += ["+ " + " ".join(words[k:k + per_line]) for k in range(per_line, len(words), per_line)]
    lines[-1] += ")"
    return lines


def _number(value):
    return f"{value:.6g}"


def stimulus(sequence=SEQUENCE, a1=A1, command="python3 -m humsig.benches.settling --stimulus"):
    """The deck's stimulus block, with the run's stop time."""
    wave, stop_ns = waves(sequence, a1)
    lines = [f"* written by '{command}' for a1 = {a1:.6f}"]
    for name in ("p1", "p1e", "p2", "p2e", "ch", "d", "rst"):
        lines += pwl_line(f"v{name}l", f"{name}l", wave[name].points)
    lines += pwl_line("vu", "u", wave["u"].points)
    lines += pwl_line("vlev", "lev", wave["level"].points)
    lines.append(f"* the run ends at {stop_ns / 1000:g} us")
    return "\n".join(lines) + "\n", stop_ns


# measurement

@dataclass
class Result:
    name: str
    start_v: float
    nominal_v: float
    final_v: float
    settle_ns: float
    tau_ns: float
    cm_error_mv: float
    sum_min_v: float

    @property
    def level_error_v(self):
        return self.start_v - self.nominal_v


def least_between(time, values, start_s, end_s):
    inside = [v for t, v in zip(time, values) if start_s <= t <= end_s]
    if not inside:
        raise BenchError(f"no sample lies between {start_s * 1e6:.3f} us and {end_s * 1e6:.3f} us")
    return min(inside)


def tail_tau_ns(time, x1, start_s, read_s):
    """Time constant of the tail: the time from the 1 % band into the 0.1 % band over ln 10."""
    late = settling_time(time, x1, start_s, read_s, band=BAND)
    early = settling_time(time, x1, start_s, read_s, band=10 * BAND)
    return (late - early) / math.log(10) * 1e9


def measure(folder, steps=STEPS):
    path = Path(folder) / DATA
    columns = read_columns(path, COLUMNS, least_rows=100)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: the times do not rise")

    results = []
    for phase in phases(time, columns["level"], columns["clock"], steps):
        # p2 is held from the start of its rise to the end of its fall, so its crossings lie an edge apart
        held = phase.edge_s - phase.start_s
        if held < HOLD_S - EDGE_NS * 1e-9:
            raise BenchError(f"the {phase.name} step holds p2 for {held * 1e9:.1f} ns, "
                             f"less than {HOLD_S * 1e9:g} ns")
        x1 = columns["x1"]
        sum_min = min(least_between(time, columns["sum_p"], phase.start_s, phase.read_s),
                      least_between(time, columns["sum_n"], phase.start_s, phase.read_s))
        results.append(Result(
            name=phase.name,
            start_v=value_at(time, x1, phase.start_s),
            nominal_v=phase.start_level,
            final_v=value_at(time, x1, phase.read_s),
            settle_ns=settling_time(time, x1, phase.start_s, phase.read_s) * 1e9,
            tau_ns=tail_tau_ns(time, x1, phase.start_s, phase.read_s),
            cm_error_mv=value_at(time, columns["cm"], phase.start_s) * 1e3,
            sum_min_v=sum_min,
        ))
    return results


def figures(results):
    row = [result for result in results if result.name in ROW_STEPS.values()]
    slowest = max(row, key=lambda result: result.settle_ns)
    # every step of the row is 0.83 V, the largest the loop makes
    lowest = min(row, key=lambda result: result.sum_min_v)
    printed = [("settle_ns", slowest.settle_ns), ("sum_min_v", lowest.sum_min_v)]
    printed += [(f"settle_ns_{result.name}", result.settle_ns) for result in results]
    printed += [(f"tau_ns_{result.name}", result.tau_ns) for result in results]
    printed += [(f"x1_start_v_{result.name}", result.start_v) for result in results]
    printed += [(f"cm_error_mv_{result.name}", result.cm_error_mv) for result in results]
    return printed


def faults(results):
    found = []
    for result in results:
        if abs(result.level_error_v) > LEVEL_LIMIT_V:
            found.append(f"x1 starts the {result.name} step at {result.start_v:+.4f} V, more than "
                         f"{LEVEL_LIMIT_V * 1e3:g} mV from {result.nominal_v:+.2f} V")
        if abs(result.cm_error_mv) > CM_LIMIT_V * 1e3:
            found.append(f"the summing nodes start the {result.name} step {result.cm_error_mv:+.2f} mV from "
                         f"vcm_in and the reference-to-input common-mode difference, more than "
                         f"{CM_LIMIT_V * 1e3:g} mV")
    return found


def compare(chosen, tight, settle_limit_ns=SETTLE_LIMIT_NS, final_share=FINAL_SHARE):
    """The steps whose final value, in shares of the band, and settling time move most between two runs."""
    chosen = {result.name: result for result in chosen}
    tight = {result.name: result for result in tight}
    odd = sorted(set(chosen) ^ set(tight))
    if odd:
        raise BenchError(f"the runs disagree on which steps they measure: {', '.join(odd)}")

    def share(name):
        band = BAND * abs(tight[name].final_v - tight[name].start_v)
        return abs(chosen[name].final_v - tight[name].final_v) / band

    def moved_ns(name):
        return abs(chosen[name].settle_ns - tight[name].settle_ns)

    final = max(sorted(chosen), key=share)
    settle = max(sorted(chosen), key=moved_ns)
    if not share(final) <= final_share:
        raise BenchError(f"the final value of the {final} step moves by {share(final):.3f} of the band at ten "
                         f"times tighter settings, more than {final_share:g}")
    if not moved_ns(settle) <= settle_limit_ns:
        raise BenchError(f"the {settle} step settles {moved_ns(settle):.2f} ns apart at ten times tighter "
                         f"settings, more than {settle_limit_ns:g} ns")
    return final, share(final), settle, moved_ns(settle)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humsig.benches.settling")
    parser.add_argument("--stimulus", action="store_true", help="print the deck's stimulus block")
    options = parser.parse_args(argv)
    if options.stimulus:
        sys.stdout.write(stimulus()[0])
        return 0

    try:
        results = measure(Path(setting("SIGNOFF_DIR")))
    except BenchError as error:
        print(f"settling bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures(results))
    found = faults(results)
    for fault in found:
        print(f"settling bench: {fault}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
