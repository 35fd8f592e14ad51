import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS_K = 273.15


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


def sampled_source(name, plus, minus, capacitance_f, temp_c, period_s):
    """A series source beside a sampling switch that draws one value of rms sqrt(kT/C) each clock.

    A switch at rest leaves kT/C on its capacitor whatever its resistance, and the resistance
    of an input gate moves by two decades over its input range, so the draw is sized from the
    capacitor and held for the clock rather than shaped as white noise of one resistance.
    trnoise draws from a generator that neither setseed nor .option seed reaches, so the
    repeatable trrandom holds each draw.
    """
    if not isinstance(name, str) or not name[:1].lower() == "v" or len(name.split()) != 1:
        raise NoiseError(f"source name {name!r} must be one word beginning with V")
    rms = math.sqrt(thermal_variance(capacitance_f, temp_c))
    period = _positive(period_s, "clock period")
    return f"{name} {plus} {minus} dc 0 trrandom(2 {period:.6g} 0 {rms:.6g} 0)"
