from dataclasses import dataclass

from .. import BenchError
from ..clocks import RESET_CLOCKS, Clock, pwl_line, timeline

# x1 within 8.5 uV of reltol 1e-5 over 200 clocks of the open integrator, and the staircase's gains
# within 0.01 dB of it, at three quarters of its time
RELTOL = 1e-4
VNTOL = 1e-7
ABSTOL = 1e-13
MAX_STEP_NS = 1

# clocks that hold x1 at 0 V after reset, so that the walk starts from a settled operating point
SETTLE_CLOCKS = 8
FIRST_WALK_CLOCK = RESET_CLOCKS + SETTLE_CLOCKS

# the gain bench's staircase from -1.5 V to +1.5 V in 0.1 V steps; x1 is carried to -0.75 V and then
# down to the bottom level in smaller steps, whose last is one staircase step, and the bottom level is held
# a clock longer than the others
STAIR_FIRST_V = -0.75
STAIR_APPROACH_V = (-1.0, -1.2, -1.4)
STAIR_LOW_V = -1.5
STAIR_STEP_V = 0.1
STAIR_COUNT = 31
STAIR_MOVE_V = 0.8


@dataclass(frozen=True)
class Stair:
    step_clock: int
    hold_clock: int
    level_v: float


@dataclass(frozen=True)
class Read:
    clock: int
    name: str
    at_ns: int


def stair_levels():
    return [round(STAIR_LOW_V + STAIR_STEP_V * k, 6) for k in range(STAIR_COUNT)]


def sequence(walk):
    """Reset, settling clocks, the walk's clocks, then the staircase with the chopper held, each level held a
    second clock."""
    clocks = [Clock(0.0, reset=True) for _ in range(RESET_CLOCKS)]
    # the settling clocks' decision is the one that the walk takes for the clock before its first
    clocks += [Clock(0.0, decision=1, u=1.0) for _ in range(SETTLE_CLOCKS)]
    for step in walk:
        if step.v not in (-1, 1):
            raise BenchError(f"walk clock {step.index} has the decision {step.v}, not +1 or -1")
        clocks.append(Clock(step.end_v, decision=1 if step.v > 0 else 0, u=step.u_v))
    # moving clocks carry x1 from the walk's last level to the staircase
    level = walk[-1].end_v if walk else 0.0
    while abs(STAIR_FIRST_V - level) > STAIR_MOVE_V:
        level += STAIR_MOVE_V if STAIR_FIRST_V > level else -STAIR_MOVE_V
        clocks.append(Clock(round(level, 6), held_chopper=True))
    clocks += [Clock(level, held_chopper=True) for level in (STAIR_FIRST_V, *STAIR_APPROACH_V)]
    stairs = []
    for number, level in enumerate(stair_levels()):
        first = len(clocks)
        clocks += [Clock(level, held_chopper=True)] * (3 if number == 0 else 2)
        stairs.append(Stair(first, len(clocks) - 1, level))
    return clocks, stairs


def reads(walk, a1):
    """x1 at the end of every p2 from the last settling clock on, and the summing nodes on the staircase."""
    clocks, stairs = sequence(walk)
    line = timeline(clocks, a1)
    found = [Read(clock, f"x1_{clock:04d}", line.reads_ns[clock])
             for clock in range(FIRST_WALK_CLOCK - 1, len(clocks))]
    found += [Read(clock, f"vs_{clock:04d}", line.reads_ns[clock])
              for stair in stairs for clock in (stair.step_clock, stair.hold_clock)]
    return clocks, stairs, line, found


def deck(walk, a1, header, netlist, title):
    clocks, stairs, line, found = reads(walk, a1)
    wave = line.wave
    lines = [
        title,
        "* written by python3 -m humsig.benches.sndr",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "ib vdd ibias 10u",
        "vcmo vcm_out 0 0.8",
        "vrefp refp 0 1.3",
        "vrefn refn 0 0.3",
        "vcmi cmi 0 0.8",
        "einp inp cmi u 0 0.5",
        "einn inn cmi u 0 -0.5",
        "ep1 p1 0 p1l 0 {vdd}",
        "ep1b p1b 0 vdd p1 1",
        "ep1e p1e 0 p1el 0 {vdd}",
        "ep2 p2 0 p2l 0 {vdd}",
        "ep2b p2b 0 vdd p2 1",
        "ep2e p2e 0 p2el 0 {vdd}",
        "ech ch 0 chl 0 {vdd}",
        "echb chb 0 vdd ch 1",
        "ed d 0 dl 0 {vdd}",
        "edb db 0 vdd d 1",
        "erst rst 0 rstl 0 {vdd}",
    ]
    for name in ("p1", "p1e", "p2", "p2e", "ch", "d", "rst"):
        lines += pwl_line(f"v{name}l", f"{name}l", wave[name].points)
    lines += pwl_line("vu", "u", wave["u"].points)
    lines += [
        "xdut inp inn refp refn vcm_out outp outn p1 p1b p1e p2 p2b p2e d db ch chb rst ibias vdd vss integrator1",
        "cop outp vss 10f",
        "con outn vss 10f",
        f".option reltol={RELTOL:g} vntol={VNTOL:g} abstol={ABSTOL:g} method=gear",
        ".control",
        "set num_threads=1",
        "save outp outn xdut.sump xdut.sumn",
        f"tran {MAX_STEP_NS}n {line.stop_ns}n 0 {MAX_STEP_NS}n",
        "let x1 = v(outp) - v(outn)",
        "let vs = v(xdut.sump) - v(xdut.sumn)",
    ]
    for read in found:
        vector = "x1" if read.name.startswith("x1") else "vs"
        lines.append(f"meas tran {read.name} find {vector} at={read.at_ns}n")
    lines += ["rusage trantime tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n", clocks, stairs, found
