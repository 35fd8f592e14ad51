import cmath
import math
import sys
from pathlib import Path

from . import BenchError, print_figures, setting
from .wrdata import read_columns

LEVELS = {"mid": 0.0, "pos": 1.46, "neg": -1.46}
LEVEL_TOLERANCE_V = 0.01
LOW_PHASE_DEG = 10
COLUMNS = ("frequency", "level_v", "vx", "ix", "iload", "vout", "vin")


def loop_gain(vx, ix, iload):
    """Loop gain from the two injections (Middlebrook), each half of a differential pair.

    vx is the load-side voltage with 1 V injected between the OTA output and its load.
    With 1 A injected into the load side, ix flows on into the OTA and iload into the load.
    """
    voltage_gain = 1 / vx - 1
    current_gain = ix / iload
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def unwrapped_phase_deg(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def falls_through(frequency, magnitude, level):
    """First frequency at which the magnitude falls through the level, interpolated on log scales."""
    if magnitude[0] <= level:
        raise BenchError(f"the magnitude starts at {magnitude[0]:.4g}, not above {level:.4g}")
    for k in range(1, len(frequency)):
        if magnitude[k] <= level:
            share = math.log(magnitude[k - 1] / level) / math.log(magnitude[k - 1] / magnitude[k])
            return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    raise BenchError(f"the magnitude stays above {level:.4g} up to {frequency[-1]:.4g} Hz")


def at_frequency(frequency, values, at):
    for k in range(1, len(frequency)):
        if frequency[k] >= at:
            share = math.log(at / frequency[k - 1]) / math.log(frequency[k] / frequency[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise BenchError(f"{at:.4g} Hz lies above the sweep")


def level_figures(columns, nominal_v):
    # an operating point that missed the level the transient reached gives no reading
    level = columns["level_v"][0]
    if abs(level - nominal_v) > LEVEL_TOLERANCE_V:
        raise BenchError(f"the operating point lies at {level:.4g} V rather than {nominal_v:g} V")

    frequency = columns["frequency"]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BenchError("the frequencies do not rise throughout")
    try:
        loop = [loop_gain(*values) for values in zip(columns["vx"], columns["ix"], columns["iload"])]
        ota = [vout / vin for vout, vin in zip(columns["vout"], columns["vin"])]
    except ZeroDivisionError:
        raise BenchError("a zero in the injected runs leaves the loop gain undefined") from None

    # a loop with negative feedback starts near 0 degrees, so more phase means that
    # the sweep starts above its first pole
    phase = unwrapped_phase_deg(loop)
    if abs(phase[0]) > LOW_PHASE_DEG:
        raise BenchError(f"the loop gain at {frequency[0]:g} Hz has {phase[0]:.1f} degrees of phase")

    loop_magnitude = [abs(value) for value in loop]
    crossover = falls_through(frequency, loop_magnitude, 1)
    margin = 180 + at_frequency(frequency, phase, crossover)

    # the OTA with the loading of the loop, from the loop gain over the capacitive feedback factor
    feedback = loop_magnitude[0] / abs(ota[0])
    unity = falls_through(frequency, loop_magnitude, feedback)

    return {
        "level_v": level,
        "ugf_mhz": unity / 1e6,
        "crossover_mhz": crossover / 1e6,
        "pm_deg": margin,
        "loop_gain_db": 20 * math.log10(loop_magnitude[0]),
        "ota_gain_db": 20 * math.log10(abs(ota[0])),
        "feedback": feedback,
    }


def measure(folder):
    figures = {}
    for level, nominal_v in LEVELS.items():
        path = folder / f"ota_stability_{level}.txt"
        try:
            columns = read_columns(path, COLUMNS, least_rows=20)
            figures[level] = level_figures(columns, nominal_v)
        except BenchError as error:
            raise BenchError(f"{path.name}: {error}") from None

    names = ("level_v", "ugf_mhz", "crossover_mhz", "pm_deg", "loop_gain_db", "ota_gain_db", "feedback")
    printed = [(f"{name}_{level}", figures[level][name]) for name in names for level in LEVELS]
    printed.append(("pm_deg_min", min(figures[level]["pm_deg"] for level in LEVELS)))
    return printed


def main():
    try:
        figures = measure(Path(setting("SIGNOFF_DIR")))
    except BenchError as error:
        print(f"ota_stability bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
