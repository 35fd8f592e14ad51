from pathlib import Path

from . import mos
from .switches import STUB, LINE, LINE_PITCH, WELL_GAP, Cell, LayoutError, _snap
from .. import gates

SUPPLY = {"n": "vss", "p": "vdd"}
PAD = 330                 # met1 pad under a via1 and an mcon, 0.085 round the via


def _device(sizes, name, kind):
    try:
        size = gates.check_size(f"{name} {kind}", sizes[name][kind])
    except KeyError as missing:
        raise LayoutError(f"gate sizes: {name} has no {missing}") from None
    except gates.GateError as error:
        raise LayoutError(f"gate sizes: {error}") from None
    return mos.Mos(kind, size["finger_um"], size["l"], size["fingers"])


def _tie_source(painter, terminals, device):
    """Join each source column to the tap ring under it, for a source on the supply."""
    ring = terminals.ring
    y = ring.bottom + mos.RING_WIDTH // 2
    centres = mos.columns(device)
    first = terminals.source.left + mos.M1_STRIPE // 2
    for centre in centres[0::2]:
        x = first + centre - centres[0]
        painter.box("met1", x - mos.M1_STRIPE // 2, y - mos.CONTACT // 2 - mos.M1_END, x + mos.M1_STRIPE // 2,
                    terminals.source.top)
        painter.square("mcon", x, y, mos.CONTACT)


def _tie_drain(painter, terminals):
    """Carry a drain on the supply along its met2 bus to the ring side on its right."""
    x = terminals.ring.right - mos.RING_WIDTH // 2
    y = terminals.drain.center().y
    bus = terminals.drain
    painter.box("met2", bus.right - 10, bus.bottom, x + PAD // 2, bus.top)
    painter.via1(x, y)
    painter.square("met1", x, y, PAD)
    painter.square("mcon", x, y, mos.CONTACT)


def build(name, sizes):
    if name not in gates.CELLS:
        raise LayoutError(f"unknown gate cell {name!r}")
    gate = gates.CELLS[name]
    cell = Cell(name)
    painter = cell.painter

    # devices in a row, rings of one kind sharing a side
    drawn = []
    previous = None
    for device in gate.devices:
        shape = _device(sizes, name, device.kind)
        ring = mos.ring_box(shape)
        if previous is None:
            x = 0
        elif previous[0].kind == device.kind:
            x = previous[1].ring.right - mos.RING_WIDTH - ring.left
        else:
            x = previous[1].ring.right + WELL_GAP - ring.left
        terminals = mos.draw(painter, shape, x, 0)
        drawn.append((device, terminals, shape))
        previous = (device, terminals)

    # supply ties
    for device, terminals, shape in drawn:
        if device.source == SUPPLY[device.kind]:
            _tie_source(painter, terminals, shape)
        if device.drain == SUPPLY[device.kind]:
            _tie_drain(painter, terminals)

    # neighbours that share a net join their buses
    output = None
    for (left, left_terminals, _), (right, right_terminals, _) in zip(drawn, drawn[1:]):
        if left.drain == right.drain and left.drain not in SUPPLY.values():
            box = cell.bridge("met2", left_terminals.drain, right_terminals.drain)
            if left.drain == "y":
                output = output or box
        if left.source == right.source and left.source not in SUPPLY.values():
            cell.bridge("met1", left_terminals.source, right_terminals.source)
    if output is None:
        raise LayoutError(f"{name}: the output has no bridge between its drains")

    # inputs on met2 lines above the rings, the inner pair lowest
    top = max(terminals.ring.top for _, terminals, _ in drawn)
    inputs = [port for port in gate.ports if port in {device.gate for device in gate.devices}]
    lines = {}
    for depth, port in enumerate(inputs):
        height = top + LINE_PITCH * (depth + 1)
        spans = []
        for device, terminals, _ in drawn:
            if device.gate != port:
                continue
            x = _snap(terminals.gate.center().x)
            y = terminals.gate.bottom + mos.GATE_BAR_FOOT + mos.CONTACT // 2
            painter.via1(x, y)
            painter.box("met2", x - STUB // 2, y - mos.VIA // 2 - 85, x + STUB // 2, height + LINE // 2)
            spans.append(x)
        lines[port] = painter.box("met2", min(spans) - STUB // 2, height - LINE // 2, max(spans) + STUB // 2,
                                  height + LINE // 2)

    # ports on metal in the top cell
    label = painter.label
    for port, box in lines.items():
        label("met2", port, box)
    label("met2", "y", output)
    for kind, net in SUPPLY.items():
        bulk = [terminals.bulk for device, terminals, _ in drawn if device.kind == kind]
        label("met1", net, bulk[0])
    return cell


def write(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in gates.CELLS:
        cell = build(name, sizes)
        path = folder / f"{name}.gds"
        cell.layout.write(str(path))
        written.append((path, cell))
    return written
