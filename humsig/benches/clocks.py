from dataclasses import dataclass

from . import BenchError

# Cin and C1f in units of the array
A1 = 33 / 68
REFERENCE_V = 1.0
INPUT_LIMIT_V = 1.0
HOLD_S = 2e-6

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
# x1 is read before p2e opens the top-plate switches, whose charge takes some ns to settle
READ_EARLY_NS = 2
RESET_CLOCKS = 6

@dataclass(frozen=True)
class Clock:
    level: float
    held: bool = False
    reset: bool = False
    # a clock that holds x1 with a decision and input of its own
    decision: int | None = None
    u: float = 0.0
    # the chopper keeps its state through the clock
    held_chopper: bool = False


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


@dataclass
class Timeline:
    wave: dict
    stop_ns: int
    reads_ns: list


def timeline(sequence, a1=A1):
    """Stimulus of each clock: logic levels of the clocks, decision and reset, the input u and the nominal x1."""
    names = ("p1", "p1e", "p2", "p2e", "ch", "d", "rst", "u", "level")
    start = {"rst": 1, "ch": 0, "d": 0, "u": 0.0, "level": 0.0}
    wave = {name: Wave(start.get(name, 0), []) for name in names}
    reads = []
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
        if not clock.held_chopper:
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
        reads.append(t2 + p2_ns - EDGE_NS - EARLY_NS - READ_EARLY_NS)

        # released late in p2, because the kick of the bottom plates at the start of p1 takes
        # a few hundred ns to leave C1f through the reset switches
        last = index + 1 == len(sequence) or not sequence[index + 1].reset
        if clock.reset and last:
            wave["rst"].set(t2 + RELEASE_NS, 0)

        x1 = clock.level
        t = t2 + p2_ns + GAP_NS
    return Timeline(wave, t, reads)


def waves(sequence, a1=A1):
    line = timeline(sequence, a1)
    return line.wave, line.stop_ns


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


def stimulus(sequence, a1, command):
    """The deck's stimulus block, with the run's stop time."""
    wave, stop_ns = waves(sequence, a1)
    lines = [f"* written by '{command}' for a1 = {a1:.6f}"]
    for name in ("p1", "p1e", "p2", "p2e", "ch", "d", "rst"):
        lines += pwl_line(f"v{name}l", f"{name}l", wave[name].points)
    lines += pwl_line("vu", "u", wave["u"].points)
    lines += pwl_line("vlev", "lev", wave["level"].points)
    lines.append(f"* the run ends at {stop_ns / 1000:g} us")
    return "\n".join(lines) + "\n", stop_ns


