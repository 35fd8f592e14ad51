import math
from dataclasses import dataclass

from . import kit

BOLTZMANN = 1.380649e-23


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitors:
    noise_power_v2: float
    cin_f: float
    c1f_f: float
    c2in_f: float
    c2f_f: float
    c2dac_f: float


@dataclass(frozen=True)
class UnitChoice:
    side_um: float
    unit_f: float
    cin_units: int
    c1f_units: int
    target_ratio: float

    @property
    def ratio(self):
        return self.cin_units / self.c1f_units

    @property
    def ratio_error_pct(self):
        return (self.ratio / self.target_ratio - 1) * 100

    @property
    def cin_f(self):
        return self.cin_units * self.unit_f

    @property
    def c1f_f(self):
        return self.c1f_units * self.unit_f


def size(design):
    signal_power = (design.input_amplitude * design.full_scale_v) ** 2 / 2
    noise_power = signal_power / 10 ** (design.snr_ktc_db / 10)
    cin = 4 * BOLTZMANN * design.temp_k / (noise_power * design.osr)
    a1, a2 = design.a
    c1 = design.c[0]
    c2f = design.c2in_f / c1
    return Capacitors(
        noise_power_v2=noise_power,
        cin_f=cin,
        c1f_f=cin / a1,
        c2in_f=design.c2in_f,
        c2f_f=c2f,
        c2dac_f=c2f * a2,
    )


def unit_side_um(unit_f, passives="nom"):
    """Side of a square cap_mim_m3_1 of at least unit_f, rounded up to 0.01 um."""
    area_cap, edge_bias = kit.mim_parameters(passives)
    side = math.sqrt(unit_f / area_cap) - edge_bias
    # 0.01 um steps keep the half side, and so a centred plate, on the 5 nm grid
    return math.ceil(round(side / 0.01, 6)) * 0.01


def choose_units(design, capacitors=None):
    """Fewest Cin units whose Cin/C1f count ratio lies within the tolerance of a1."""
    capacitors = capacitors or size(design)
    a1 = design.a[0]
    tolerance = design.ratio_tolerance_pct / 100
    least = math.ceil(capacitors.cin_f / design.unit_max_f)
    most = math.floor(capacitors.cin_f / design.unit_min_f)
    for cin_units in range(max(least, 1), most + 1):
        c1f_units = round(cin_units / a1)
        if abs(cin_units / c1f_units / a1 - 1) > tolerance:
            continue
        side = unit_side_um(capacitors.cin_f / cin_units)
        unit = kit.mim_capacitance(side, side)
        return UnitChoice(side, unit, cin_units, c1f_units, a1)
    raise SizingError(
        f"no unit between {design.unit_min_f * 1e15:.0f} fF and {design.unit_max_f * 1e15:.0f} fF "
        f"gives Cin/C1f within {design.ratio_tolerance_pct} % of a1 = {a1}"
    )
