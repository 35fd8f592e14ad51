from pathlib import Path

from ..ota.schematic import DIFFUSION_UM
from . import CELLS, SwitchError
from .resistance import BULK, MODELS

BULK_PORT = {"n": "vss", "p": "vdd"}


def fingers(name, kind, one, two, gate, size, bulk=None):
    """One kit instance per finger, with drain and source swapping from finger to finger as shared diffusion does."""
    try:
        count, width, length = int(size["fingers"]), float(size["finger_um"]), float(size["l"])
    except (KeyError, TypeError, ValueError):
        raise SwitchError(f"{name}: a size needs fingers, finger_um and l, not {size!r}") from None
    if count < 1 or width <= 0 or length <= 0:
        raise SwitchError(f"{name}: {count} fingers of {width:g} um x {length:g} um is not a device")
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    bulk = bulk or BULK_PORT[kind]
    lines = []
    for index in range(count):
        drain, source = (one, two) if index % 2 == 0 else (two, one)
        lines.append(f"X{name}_{index} {drain} {gate} {source} {bulk} {MODELS[kind]} w={width:g} l={length:g} nf=1 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


def cell_lines(cell, sizes):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        if device.kind not in sizes:
            raise SwitchError(f"{cell.name}: no {device.kind} size")
        lines += fingers(f"M{device.label.upper()}", device.kind, device.one, device.two, device.gate,
                         sizes[device.kind])
    lines.append(f".ends {cell.name}")
    return lines


def write(cell, sizes, path, command):
    text = [f"* {cell.name}, written by {command}"] + cell_lines(cell, sizes)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


def write_all(sizes, folder, command):
    paths = []
    for name, cell in CELLS.items():
        if name not in sizes:
            raise SwitchError(f"no sizes for {name}")
        path = Path(folder) / f"{name}.spice"
        write(cell, sizes[name], path, command)
        paths.append(path)
    return paths


# finger decks of the sizing sweep hold bare devices, with bulk on a node rather than a port
def bare(name, kind, one, two, gate, width_um, length_um):
    return fingers(name, kind, one, two, gate, {"fingers": 1, "finger_um": width_um, "l": length_um},
                   bulk=BULK[kind])[0]
