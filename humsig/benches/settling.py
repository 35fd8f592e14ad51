import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BenchError, clocks, print_figures, setting
from .clocks import A1, EDGE_NS, HOLD_S, RESET_CLOCKS, Clock, drive
from .steps import BAND, ROW_STEPS, phases, settling_time, value_at
from .wrdata import read_columns

DATA = "settling.txt"
COLUMNS = ("time", "level", "x1", "cm", "sum_p", "sum_n", "clock")

CM_LIMIT_V = 0.020
LEVEL_LIMIT_V = 0.005

# a run at ten times tighter settings may move each final value by a tenth of the band
FINAL_SHARE = 0.1
SETTLE_LIMIT_NS = 3.0

# the row's steps and one small step for the hand calculation
STEPS = {**ROW_STEPS, (0.83, 0.63): "small_pos"}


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


def waves(sequence=SEQUENCE, a1=A1):
    return clocks.waves(sequence, a1)


def stimulus(sequence=SEQUENCE, a1=A1, command="python3 -m humsig.benches.settling --stimulus"):
    return clocks.stimulus(sequence, a1, command)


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
