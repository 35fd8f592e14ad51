import sys
from pathlib import Path

from . import BenchError, print_figures, setting
from .steps import ROW_STEPS, phases, settling_time, value_at
from .wrdata import read_columns

DATA = "ota_step.txt"
CM_LIMIT_V = 0.020

# the settling row's steps are measured, the others only set up the next one
STEPS = ROW_STEPS


def measure(folder):
    columns = read_columns(folder / DATA, ("time", "level", "vout", "cm", "clock"), least_rows=100)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{folder / DATA}: the times run backwards")

    settle = []
    cm_error = []
    for phase in phases(time, columns["level"], columns["clock"], STEPS):
        settle_s = settling_time(time, columns["vout"], phase.start_s, phase.read_s)
        settle.append((f"settle_ns_{phase.name}", settle_s * 1e9))
        cm_error.append((f"cm_error_mv_{phase.name}", value_at(time, columns["cm"], phase.start_s) * 1e3))

    figures = settle + [("settle_ns_max", max(value for _, value in settle))] + cm_error
    far = [f"{name} = {value:.2f}" for name, value in cm_error if abs(value) > CM_LIMIT_V * 1e3]
    return figures, far


def main():
    try:
        figures, far = measure(Path(setting("SIGNOFF_DIR")))
    except BenchError as error:
        print(f"ota_step bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    if far:
        print(
            f"ota_step bench: the summing nodes start a step more than {CM_LIMIT_V * 1e3:g} mV from vcm_in "
            f"({', '.join(far)})",
            file=sys.stderr,
        )
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
