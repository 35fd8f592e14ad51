import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS_K = 273.15

# noise steps per RC time constant of the switch and its capacitor
STEPS_PER_TIME_CONSTANT = 20

# ngspice draws one Gaussian value of rms NA every NT. trnoise interpolates
# linearly between the draws and trrandom (type 2) holds each draw, so both have
# the one-sided density 2 NA^2 NT well below 1/NT, rolled off by sinc^4 or sinc^2
# of f NT above it. At NT = tau/20 a first-order RC therefore holds 2.3 %
# (trnoise) or 1.6 % (trrandom) less than S/(4RC).
KINDS = ("trnoise", "trrandom")


class NoiseError(ValueError):
    pass


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{what} must be a positive number, got {value!r}")
    return float(value)


def kelvin(temp_c):
    return _positive(temp_c + ZERO_CELSIUS_K, "absolute temperature")


def thermal_variance(capacitance_f, temp_c):
    """kT/C in V2."""
    return BOLTZMANN * kelvin(temp_c) / _positive(capacitance_f, "capacitance")


def resistor_density(resistance_ohm, temp_c):
    """4kTR, the one-sided density of a resistor."""
    return 4 * BOLTZMANN * kelvin(temp_c) * _positive(resistance_ohm, "resistance")


def noise_resistance(density_v2_hz, temp_c):
    """The resistance whose 4kTR equals a one-sided voltage density."""
    return _positive(density_v2_hz, "noise density") / (4 * BOLTZMANN * kelvin(temp_c))


def sample_step(time_constant_s):
    return _positive(time_constant_s, "time constant") / STEPS_PER_TIME_CONSTANT


def amplitude(density_v2_hz, step_s):
    """NA that gives a one-sided density at sample step NT."""
    return math.sqrt(_positive(density_v2_hz, "noise density") / (2 * _positive(step_s, "sample step")))


def one_sided_density(amplitude_v, step_s):
    return 2 * _positive(amplitude_v, "amplitude") ** 2 * _positive(step_s, "sample step")


def source(name, plus, minus, density_v2_hz, time_constant_s, kind="trnoise"):
    """A series voltage source whose white noise matches a switch's measured density.

    trnoise draws from a generator that neither setseed nor .option seed reaches,
    so it differs from run to run. kind="trrandom" gives the same density from the
    generator that they do control.
    """
    if not isinstance(name, str) or not name[:1].lower() == "v" or len(name.split()) != 1:
        raise NoiseError(f"source name {name!r} must be one word beginning with V")
    if kind not in KINDS:
        raise NoiseError(f"unknown noise source kind {kind!r}, expected one of {', '.join(KINDS)}")
    step = sample_step(time_constant_s)
    rms = amplitude(density_v2_hz, step)
    if kind == "trnoise":
        return f"{name} {plus} {minus} dc 0 trnoise({rms:.6g} {step:.6g} 0 0)"
    return f"{name} {plus} {minus} dc 0 trrandom(2 {step:.6g} 0 {rms:.6g} 0)"
