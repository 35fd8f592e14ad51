import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .layout import mos
from .switches import SwitchError
from .switches.schematic import fingers


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    label: str
    kind: str
    drain: str
    source: str
    gate: str


@dataclass(frozen=True)
class Gate:
    name: str
    ports: tuple
    # drawing order, left to right: the NMOS first, and each input's pair nested inside the previous one's
    devices: tuple


# the drain is the terminal on the met2 bus and the source the one on the met1 bus
CELLS = {gate.name: gate for gate in (
    Gate("int1_inv", ("a", "y", "vdd", "vss"),
         (Device("n", "n", "y", "vss", "a"), Device("p", "p", "y", "vdd", "a"))),
    Gate("int1_nand2", ("a", "b", "y", "vdd", "vss"),
         (Device("nb", "n", "vss", "mid", "b"), Device("na", "n", "y", "mid", "a"),
          Device("pa", "p", "y", "vdd", "a"), Device("pb", "p", "y", "vdd", "b"))),
    Gate("int1_nor2", ("a", "b", "y", "vdd", "vss"),
         (Device("nb", "n", "y", "vss", "b"), Device("na", "n", "y", "vss", "a"),
          Device("pa", "p", "y", "mid", "a"), Device("pb", "p", "vdd", "mid", "b"))),
)}
KINDS = ("n", "p")


def check_size(where, size):
    """A size as fingers, finger_um and l, refused unless the device generator can draw it."""
    if not isinstance(size, dict):
        raise GateError(f"{where}: a size is a table of fingers, finger_um and l, not {size!r}")
    missing = [key for key in ("fingers", "finger_um", "l") if key not in size]
    if missing:
        raise GateError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(size) - {"fingers", "finger_um", "l"})
    if unknown:
        raise GateError(f"{where}: unknown key {', '.join(unknown)}")
    count, width, length = size["fingers"], size["finger_um"], size["l"]
    if isinstance(count, bool) or not isinstance(count, int):
        raise GateError(f"{where}: fingers must be a whole number, not {count!r}")
    for key, value in (("finger_um", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GateError(f"{where}: {key} must be a number in um, not {value!r}")
    try:
        mos.Mos("n", float(width), float(length), count)
    except mos.DeviceError as error:
        raise GateError(f"{where}: {error}") from None
    return {"fingers": count, "finger_um": float(width), "l": float(length)}


def parse(data, source):
    section = data.get("gates")
    if not isinstance(section, dict):
        raise GateError(f"{source}: missing section [gates]")
    unknown = sorted(set(section) - set(CELLS))
    if unknown:
        raise GateError(f"{source} [gates]: unknown cell {', '.join(unknown)}")
    sizes = {}
    for name in CELLS:
        entry = section.get(name)
        if not isinstance(entry, dict):
            raise GateError(f"{source} [gates]: no sizes for {name}")
        extra = sorted(set(entry) - set(KINDS))
        if extra:
            raise GateError(f"{source} [gates.{name}]: unknown device kind {', '.join(extra)}")
        sizes[name] = {}
        for kind in KINDS:
            if kind not in entry:
                raise GateError(f"{source} [gates.{name}]: no {kind} size")
            sizes[name][kind] = check_size(f"{source} [gates.{name}] {kind}", entry[kind])
    return sizes


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise GateError(f"cannot read {path} ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GateError(f"{path}: {error}") from None
    return parse(data, path)


def cell_lines(gate, sizes):
    lines = [f".subckt {gate.name} {' '.join(gate.ports)}"]
    for device in gate.devices:
        try:
            lines += fingers(f"M{device.label.upper()}", device.kind, device.drain, device.source, device.gate,
                             sizes[device.kind])
        except KeyError:
            raise GateError(f"{gate.name}: no {device.kind} size") from None
        except SwitchError as error:
            raise GateError(str(error)) from None
    lines.append(f".ends {gate.name}")
    return lines


def write(sizes, folder, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, gate in CELLS.items():
        if name not in sizes:
            raise GateError(f"no sizes for {name}")
        path = folder / f"{name}.spice"
        path.write_text("\n".join([f"* {name}, written by {command}"] + cell_lines(gate, sizes[name])) + "\n")
        paths.append(path)
    return paths


def instances(name, sizes):
    return sum(sizes[name][device.kind]["fingers"] for device in CELLS[name].devices)
