import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BenchError, print_figures, setting
from .wrdata import read_columns

DATA = "ota_gain.txt"
WINDOW_V = 0.71


@dataclass
class Step:
    start_v: float
    end_v: float
    midpoint_v: float
    change_out_v: float
    change_in_v: float

    @property
    def name(self):
        sign = "m" if self.midpoint_v < 0 else "p"
        return f"gain_db_{sign}{round(abs(self.midpoint_v) * 100):03d}"

    @property
    def inverting(self):
        return self.change_in_v != 0 and self.change_out_v / self.change_in_v < 0

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.change_out_v / self.change_in_v))

    def within(self, window_v):
        return max(abs(self.start_v), abs(self.end_v)) <= window_v


def step_gains(level, vout, vin):
    """Each step between neighbouring levels, with the changes of the output and of the input."""
    steps = [
        Step(vout[k - 1], vout[k], (level[k - 1] + level[k]) / 2, vout[k] - vout[k - 1], vin[k] - vin[k - 1])
        for k in range(1, len(level))
    ]
    names = [step.name for step in steps]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BenchError(f"two steps share the name {', '.join(twice)}, so the levels are not a staircase")
    return steps


def least_gain(steps, window_v=WINDOW_V):
    inside = [step for step in steps if step.within(window_v)]
    if not inside:
        raise BenchError(f"no step lies within +/-{window_v} V")
    return min(inside, key=lambda step: step.gain_db)


def measure(folder):
    """Figures of the readable steps, and the steps whose input moved with the output."""
    columns = read_columns(folder / DATA, ("level", "vout", "vin"), least_rows=2)
    steps = step_gains(columns["level"], columns["vout"], columns["vin"])

    # the OTA inverts, so an input that moves with the output leaves no gain to read
    unread = [step for step in steps if not step.inverting]
    figures = [] if unread else [("gain_min_db", least_gain(steps).gain_db)]
    figures += [(step.name, step.gain_db) for step in steps if step.inverting]
    return figures, unread


def main():
    try:
        figures, unread = measure(Path(setting("SIGNOFF_DIR")))
    except BenchError as error:
        print(f"ota_gain bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    if unread:
        where = ", ".join(
            f"{step.midpoint_v:+.2f} V (input {step.change_in_v * 1e6:+.4g} uV)" for step in unread
        )
        print(
            f"ota_gain bench: the input moved in the same sense as the output at the steps "
            f"around {where}, so no gain can be read there",
            file=sys.stderr,
        )
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
