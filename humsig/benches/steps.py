from dataclasses import dataclass

from . import BenchError

# the steps that the settling row names, by their nominal levels of x1 before and after
ROW_STEPS = {
    (0.0, 0.83): "reset_pos",
    (0.0, -0.83): "reset_neg",
    (0.63, 1.46): "edge_pos",
    (-0.63, -1.46): "edge_neg",
    (1.46, 0.63): "back_pos",
    (-1.46, -0.63): "back_neg",
}

BAND = 1e-3
READ_BEFORE_EDGE_S = 30e-9


@dataclass
class Phase:
    name: str
    start_s: float
    read_s: float
    edge_s: float
    start_level: float
    end_level: float


def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise BenchError(f"{at * 1e9:.1f} ns lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def falling_edge(time, clock, after, threshold):
    for index in range(after + 1, len(clock)):
        if clock[index - 1] >= threshold > clock[index]:
            share = (clock[index - 1] - threshold) / (clock[index - 1] - clock[index])
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def phases(time, level, clock, steps):
    """The measured phases: each starts where the level leaves one value and ends before p2 falls.

    steps maps the nominal (start, end) levels, rounded to 10 mV, to a step's name. Level changes
    that it does not name only set up the next step.
    """
    threshold = (max(clock) + min(clock)) / 2
    found = []
    k = 1
    while k < len(level):
        if abs(level[k] - level[k - 1]) < 1e-6:
            k += 1
            continue
        start = k - 1
        while k < len(level) and abs(level[k] - level[k - 1]) >= 1e-6:
            k += 1
        start_level, end_level = round(level[start], 2), round(level[k - 1], 2)
        name = steps.get((start_level, end_level))
        if name is None:
            continue
        edge = falling_edge(time, clock, start, threshold)
        if edge is None:
            raise BenchError(f"the {name} step at {time[start] * 1e6:.3f} us has no p2 edge after it")
        found.append(Phase(name, time[start], edge - READ_BEFORE_EDGE_S, edge, start_level, end_level))

    names = [phase.name for phase in found]
    missing = [name for name in steps.values() if name not in names]
    if missing:
        raise BenchError(f"the levels hold no {', '.join(missing)} step")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BenchError(f"the levels hold the {', '.join(twice)} step more than once")
    return found


def settling_time(time, vout, start_s, read_s, band=BAND):
    """Time from the start of the phase until the output stays within band x step of its final value."""
    initial = value_at(time, vout, start_s)
    final = value_at(time, vout, read_s)
    step = final - initial
    if step == 0:
        raise BenchError(f"the output did not move in the phase at {start_s * 1e6:.3f} us")
    limit = band * abs(step)

    window = [(start_s, initial)]
    window += [(t, v) for t, v in zip(time, vout) if start_s < t < read_s]
    window.append((read_s, final))

    # the last sample outside the band, and the crossing into it after that sample
    for index in range(len(window) - 1, -1, -1):
        t, v = window[index]
        error = v - final
        if abs(error) > limit:
            t_next, v_next = window[index + 1]
            error_next = v_next - final
            side = 1 if error > 0 else -1
            share = (abs(error) - limit) / (abs(error) - side * error_next)
            return t + share * (t_next - t) - start_s
    return 0.0
