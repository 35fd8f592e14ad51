import re
from dataclasses import dataclass

from ...ota import schematic
from .. import mos, resistor
from ..switches import LayoutError

KINDS = {schematic.NFET: "n", schematic.PFET: "p"}
TOP = "int1_ota"


@dataclass(frozen=True)
class Finger:
    name: str
    base: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int

    @property
    def dummy(self):
        return self.base == "dummy"


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    side_um: float


@dataclass(frozen=True)
class Resistance:
    name: str
    one: str
    two: str
    resistor: resistor.Resistor


@dataclass
class Devices:
    fingers: dict
    capacitors: dict
    resistors: dict

    def by_base(self):
        groups = {}
        for finger in self.fingers.values():
            groups.setdefault(finger.base, []).append(finger)
        return groups


def _params(tokens):
    values = {}
    for token in tokens:
        key, _, value = token.partition("=")
        values[key] = float(value)
    return values


def _subcircuits(text):
    circuits, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = (words[1], words[2:], [])
            circuits[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
    return circuits


def _flatten(circuits, name, nets, found):
    _, ports, lines = circuits[name]
    local = dict(zip(ports, nets))
    for words in lines:
        model_at = next((index for index, word in enumerate(words) if word in circuits or word.startswith("sky130_")), None)
        if model_at is None:
            raise LayoutError(f"cannot read the schematic line {' '.join(words)!r}")
        nodes = [local.get(node, node) for node in words[1:model_at]]
        model = words[model_at]
        if model in circuits:
            _flatten(circuits, model, nodes, found)
        else:
            found.append((words[0][1:], model, nodes, _params(words[model_at + 1:])))


def read(sizes):
    """Every finger, capacitor and resistor of int1_ota, on the top cell's nets, as the schematic writes them."""
    try:
        text = "\n".join(schematic.bias(sizes) + schematic.core(sizes) + schematic.top(sizes))
    except KeyError as missing:
        raise LayoutError(f"OTA sizes have no {missing}") from None
    except (TypeError, ValueError, AttributeError, schematic.SchematicError, mos.DeviceError) as error:
        raise LayoutError(f"OTA sizes are garbled: {error}") from None
    return parse(text)


def parse(text):
    circuits = _subcircuits(text)
    if TOP not in circuits:
        raise LayoutError(f"the schematic has no {TOP}")
    found = []
    _flatten(circuits, TOP, circuits[TOP][1], found)

    fingers, capacitors, segments = {}, {}, {}
    for name, model, nodes, params in found:
        if model in KINDS:
            drain, gate, source, bulk = nodes
            try:
                device = mos.Mos(KINDS[model], params["w"], params["l"], 1)
            except mos.DeviceError as error:
                raise LayoutError(f"{name}: {error}") from None
            if mos.units(device.l) % 10:
                raise LayoutError(f"{name}: length {device.l} um is not a whole number of 10 nm")
            base = re.sub(r"_\d+$", "", name)
            fingers[name] = Finger(name, base, device.kind, drain, gate, source, bulk,
                                   mos.units(device.finger_um), mos.units(device.l))
        elif model == schematic.MIM:
            if params["w"] != params["l"]:
                raise LayoutError(f"{name}: only square capacitors are drawn")
            capacitors[name] = Capacitor(name, nodes[0], nodes[1], params["w"])
        elif model == schematic.POLY:
            tag = re.sub(r"_\d+$", "", name)
            segments.setdefault(tag, []).append((nodes, params))
        else:
            raise LayoutError(f"{name}: no layout for {model}")

    resistors = {}
    for tag, parts in segments.items():
        one, two = parts[0][0][0], parts[-1][0][1]
        length = sum(params["l"] for _, params in parts)
        try:
            drawn = resistor.Resistor(round(length, 3), len(parts))
        except mos.DeviceError as error:
            raise LayoutError(f"{tag}: {error}") from None
        resistors[tag] = Resistance(tag, one, two, drawn)
    return Devices(fingers, capacitors, resistors)
