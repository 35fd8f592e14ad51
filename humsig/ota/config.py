import tomllib
from pathlib import Path

from .. import capacitors, design
from .sizing import Currents, Load, Targets

TARGET_KEYS = ("unity_gain_hz", "edge_time_constant_s", "phase_margin_deg", "edge_output_v", "gain_db",
               "first_stage_db", "current_ua", "settle_ns", "settle_margin", "gain_margin_db", "pair_vsg_max_v")
CURRENT_KEYS = ("tail_ua", "top_ratio", "ibias_ua", "replica_ua", "branch_ua", "cascode_bias_ua", "cm_tail_ua")
LOAD_KEYS = ("summing_f", "output_f", "switches_f", "next_stage_f")
DRAWING_KEYS = ("finger_um",)

# plausible ranges, so that a unit slip (pF for F, mA for uA) is refused
RANGES = {
    "unity_gain_hz": (1e6, 100e6), "edge_time_constant_s": (5e-9, 200e-9), "phase_margin_deg": (30, 90),
    "edge_output_v": (0.5, 1.6), "gain_db": (30, 120), "first_stage_db": (30, 120), "current_ua": (10, 500),
    "settle_ns": (50, 2000), "settle_margin": (0, 0.5), "gain_margin_db": (0, 20), "pair_vsg_max_v": (0.5, 1.5),
    "tail_ua": (1, 100), "top_ratio": (1.0, 3.0), "ibias_ua": (1, 100), "replica_ua": (0.2, 20),
    "branch_ua": (0.2, 20), "cascode_bias_ua": (0.2, 20), "cm_tail_ua": (0.2, 20),
    "summing_f": (0, 2e-12), "output_f": (0, 5e-12), "switches_f": (0, 1e-12), "next_stage_f": (0, 2e-12),
    # a device wider than 8 um must be drawn in fingers of 4 um or more, and the OTA has one finger width
    "finger_um": (4.0, 10.0),
}

# largest step and output kick per side, from the architecture's settling budget
LARGEST_STEP_V = 0.415
KICK_V = 0.53


class ConfigError(ValueError):
    pass


def load(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ConfigError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    section = data.get("ota")
    if not isinstance(section, dict):
        raise ConfigError(f"{path}: missing section [ota]")

    values = {}
    for key in TARGET_KEYS + CURRENT_KEYS + LOAD_KEYS + DRAWING_KEYS:
        if key not in section:
            raise ConfigError(f"{path} [ota]: missing key '{key}'")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ConfigError(f"{path} [ota]: key '{key}' must be a number")
        low, high = RANGES[key]
        if not low <= value <= high:
            raise ConfigError(f"{path} [ota]: {key} = {value:g} is outside the plausible {low:g} to {high:g}")
        values[key] = float(value)
    unknown = sorted(set(section) - set(values))
    if unknown:
        raise ConfigError(f"{path} [ota]: unknown key {', '.join(unknown)}")

    reference = design.load(path)
    choice = capacitors.choose_units(reference, capacitors.size(reference))
    targets = Targets(**{key: values[key] for key in TARGET_KEYS}, pair_vsg_corner=("sf", -40.0))
    currents = Currents(**{key: values[key] for key in CURRENT_KEYS})
    load = Load(cin=choice.cin_units * choice.unit_f, c1f=choice.c1f_units * choice.unit_f,
                summing=values["summing_f"], output=values["output_f"], switches=values["switches_f"],
                next_stage=values["next_stage_f"], largest_step_v=LARGEST_STEP_V, kick_v=KICK_V)
    return targets, currents, load, values["finger_um"]


def table_widths(path):
    """The finger widths that the sizing reads gm/ID tables at."""
    return (load(path)[3],)
