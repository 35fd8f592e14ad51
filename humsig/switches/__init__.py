import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import capacitors, design, kit

LENGTH_UM = 0.15

# levels of the architecture document, section Levels
REFN_V = 0.3
REFP_V = 1.3
VCM_OUT_V = 0.8

RANGE_KEYS = ("vcm_in_v", "input_v", "output_v")
TARGET_KEYS = ("input_rc_ns", "top_rc_ns", "sampling_rc_ns", "p2_pole_hz", "reference_pole_hz", "chopper_pole_hz", "reset_rc_ns",
               "cmfb_rc_ns")
LOAD_KEYS = ("summing_parasitic_f", "chopper_load_f", "output_load_f", "cmfb_load_f")
OFFSET_KEYS = ("replica_margin_v", "summing_offset_v")

# plausible ranges, so that a unit slip (pF for F, MHz for Hz) is refused
PLAUSIBLE = {
    "input_rc_ns": (1, 500), "top_rc_ns": (0.1, 500), "sampling_rc_ns": (1, 500), "p2_pole_hz": (1e6, 1e9), "reference_pole_hz": (1e6, 1e9),
    "chopper_pole_hz": (1e6, 1e9), "reset_rc_ns": (1, 2000), "cmfb_rc_ns": (1, 500),
    "summing_parasitic_f": (0, 5e-12), "chopper_load_f": (1e-15, 5e-12), "output_load_f": (0, 10e-12),
    "cmfb_load_f": (1e-15, 5e-12), "replica_margin_v": (0, 0.2), "summing_offset_v": (0, 0.2),
}


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    label: str
    kind: str
    one: str
    two: str
    gate: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    levels: str
    target: str
    touches: tuple = ()
    bottom: tuple = ()
    # the terminal pulled below vss at the start of p2, and the one left at the top of the range
    dipping: str = ""
    holding: str = ""
    # which vcm_in point the switch passes: 0 the replica's own, 1 the summing node above it
    above: int = 0

    @property
    def kinds(self):
        return tuple(dict.fromkeys(device.kind for device in self.devices))

    @property
    def pole(self):
        return self.target.endswith("_pole_hz")

    def gate_level(self, port, on, vdd):
        """The gate voltage that turns the device on this port on or off."""
        kinds = {device.kind for device in self.devices if device.gate == port}
        if len(kinds) != 1:
            raise SwitchError(f"{self.name}: {port} is not the gate of one kind of device")
        high = (kinds == {"n"}) == on
        return vdd if high else 0.0


def _n(label, one, two, gate):
    return Device(label, "n", one, two, gate)


def _p(label, one, two, gate):
    return Device(label, "p", one, two, gate)


CELLS = {cell.name: cell for cell in (
    Cell("int1_sw_top", ("top", "vcm_in", "g", "vss"), (_n("n", "top", "vcm_in", "g"),), "vcm_in_v", "top_rc_ns",
         touches=("top",), dipping="top", holding="vcm_in"),
    Cell("int1_sw_p2", ("top", "sum", "g", "vss"), (_n("n", "top", "sum", "g"),), "vcm_in_v", "p2_pole_hz",
         touches=("top", "sum"), dipping="sum", holding="top", above=1),
    Cell("int1_sw_chop", ("inp", "inn", "gp", "gn", "ch", "chb", "vss"),
         (_n("pa", "inp", "gp", "ch"), _n("pb", "inp", "gn", "chb"), _n("na", "inn", "gn", "ch"),
          _n("nb", "inn", "gp", "chb")), "vcm_in_v", "chopper_pole_hz",
         touches=("inp",), dipping="inp", holding="gp", above=1),
    Cell("int1_sw_rsum", ("sum", "vcm_in", "g", "vss"), (_n("n", "sum", "vcm_in", "g"),), "vcm_in_v", "reset_rc_ns",
         touches=("sum",), dipping="sum", holding="vcm_in"),
    Cell("int1_sw_rout", ("out", "vcm_out", "g", "gb", "vdd", "vss"),
         (_n("n", "out", "vcm_out", "g"), _p("p", "out", "vcm_out", "gb")), "vcm_out", "reset_rc_ns"),
    Cell("int1_sw_refn", ("bot", "refn", "g", "vss"), (_n("n", "bot", "refn", "g"),), "refn", "reference_pole_hz",
         bottom=("bot",)),
    Cell("int1_sw_refp", ("bot", "refp", "gb", "vdd"), (_p("p", "bot", "refp", "gb"),), "refp", "reference_pole_hz",
         bottom=("bot",)),
    Cell("int1_sw_in", ("bot", "in", "g", "gb", "vdd", "vss"),
         (_n("n", "bot", "in", "g"), _p("p", "bot", "in", "gb")), "input_v", "input_rc_ns", bottom=("bot",)),
    Cell("int1_sw_cmfb", ("a", "b", "g", "gb", "vdd", "vss"),
         (_n("n", "a", "b", "g"), _p("p", "a", "b", "gb")), "output_v", "cmfb_rc_ns"),
)}

SINGLE_LEVELS = {"refn": REFN_V, "refp": REFP_V, "vcm_out": VCM_OUT_V}


@dataclass(frozen=True)
class Targets:
    ranges: dict
    targets: dict
    loads: dict
    cin_f: float
    c1f_f: float
    offsets: tuple = (0.0,)

    def load_f(self, cell):
        """The capacitance that a cell's on-resistance drives."""
        name = cell.name if isinstance(cell, Cell) else cell
        cin, c1f, summing = self.cin_f, self.c1f_f, self.loads["summing_parasitic_f"]
        if name == "int1_sw_p2":
            return cin * (c1f + summing) / (cin + c1f + summing)
        if name == "int1_sw_chop":
            return self.loads["chopper_load_f"]
        if name == "int1_sw_rsum":
            return cin + c1f + summing
        if name == "int1_sw_rout":
            return c1f + self.loads["output_load_f"]
        if name == "int1_sw_cmfb":
            return self.loads["cmfb_load_f"]
        if name in CELLS:
            return cin
        raise SwitchError(f"unknown switch cell {name!r}")

    def limit_ohm(self, cell):
        """The greatest on-resistance that meets the cell's target."""
        load = self.load_f(cell)
        target = self.targets[cell.target]
        if cell.pole:
            return 1 / (2 * math.pi * target * load)
        return target * 1e-9 / load

    def passed(self, cell):
        """The ends of the range that a cell passes (equal for a single level)."""
        if cell.levels in SINGLE_LEVELS:
            level = SINGLE_LEVELS[cell.levels]
            return level, level
        return self.ranges[cell.levels]


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SwitchError(f"cannot read {path} ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SwitchError(f"{path}: {error}") from None
    section = data.get("switches")
    if not isinstance(section, dict):
        raise SwitchError(f"{path}: missing section [switches]")

    ranges = {}
    for key in RANGE_KEYS:
        value = section.get(key)
        if (not isinstance(value, list) or len(value) != 2
                or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)):
            raise SwitchError(f"{path} [switches]: {key} must be a list of two numbers in volts")
        low, high = (float(item) for item in value)
        if not -0.5 <= low < high <= 2.0:
            raise SwitchError(f"{path} [switches]: {key} = [{low:g}, {high:g}] is not a rising range within -0.5 V to 2 V")
        ranges[key] = (low, high)

    values = {}
    for key in TARGET_KEYS + LOAD_KEYS + OFFSET_KEYS:
        if key not in section:
            raise SwitchError(f"{path} [switches]: missing key '{key}'")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SwitchError(f"{path} [switches]: key '{key}' must be a number")
        low, high = PLAUSIBLE[key]
        if not low <= value <= high:
            raise SwitchError(f"{path} [switches]: {key} = {value:g} is outside the plausible {low:g} to {high:g}")
        values[key] = float(value)

    try:
        reference = design.load(path)
        choice = capacitors.choose_units(reference, capacitors.size(reference))
    except (design.DesignError, capacitors.SizingError, kit.KitError) as error:
        raise SwitchError(str(error)) from None
    return Targets(ranges, {key: values[key] for key in TARGET_KEYS}, {key: values[key] for key in LOAD_KEYS},
                   choice.cin_units * choice.unit_f, choice.c1f_units * choice.unit_f,
                   (values["replica_margin_v"], values["replica_margin_v"] + values["summing_offset_v"]))
