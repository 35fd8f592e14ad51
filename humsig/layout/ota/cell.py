from pathlib import Path

import klayout.db as db

from ...ota import schematic
from .. import caps, mos, resistor
from ..layers import DBU, GRID
from ..switches import read_sizes
from . import devices as reader
from . import place, route, rows
from .devices import LayoutError

CELL = "int1_ota"
PORTS = schematic.TOP_PORTS.split()

BOTTOM_TAP = 0.6          # um, bottom-plate trunk inside the plate's outer edge
TOP_TAP = 1.0             # um, top-plate trunk inside the plate's inner edge
STRAP = 1.0               # met4 from the top pad down past the plate
TOP_VIA_DROP = 1.6        # via3 below the plate, so its met3 keeps 1.34 um from capm
TERMINAL_PAD = 400


def _snap(value_um):
    return round(value_um / DBU / GRID) * GRID


class Cell:
    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.painter = mos.Painter(self.layout, self.top)

    def box_um(self, layer, x1, y1, x2, y2):
        return self.painter.box(layer, _snap(x1), _snap(y1), _snap(x2), _snap(y2))


def _capacitor(cell, element):
    """A MIM in the band and the trunks that drop from its plates: (net, x, top) in database units."""
    side = element.capacitor.side_um
    plate_left = element.x_um
    plate_right = plate_left + side + 2 * caps.PLATE_ENCLOSURE
    caps.mim(cell.box_um, plate_left + caps.PLATE_ENCLOSURE, caps.PLATE_ENCLOSURE, side)
    pad_bottom = caps.PLATE_ENCLOSURE + caps.PAD_MARGIN
    if element.flipped:
        bottom_x, top_x = plate_right - BOTTOM_TAP, plate_left + TOP_TAP
    else:
        bottom_x, top_x = plate_left + BOTTOM_TAP, plate_right - TOP_TAP
    via = -TOP_VIA_DROP
    cell.box_um("met4", top_x - STRAP / 2, via - 0.3, top_x + STRAP / 2, pad_bottom + 0.5)
    cell.painter.square("via3", _snap(top_x), _snap(via), 200)
    return [(element.capacitor.bottom, _snap(bottom_x), _snap(0.3)),
            (element.capacitor.top, _snap(top_x), _snap(via) + 200)]


def _resistor(cell, element):
    """A resistor inside its own p-tap ring, and the trunks that drop from its terminals."""
    resistance = element.resistance
    painter = cell.painter
    margin = place.TAP_GAP + mos.RING_WIDTH
    x0 = _snap(element.x_um) + margin
    drawn = resistor.draw(painter, resistance.resistor, x0, margin)
    ring = drawn.bounds.enlarged(margin, margin)
    inner = drawn.bounds.enlarged(place.TAP_GAP, place.TAP_GAP)
    for side in mos._ring_sides(ring, inner):
        painter.box("tap", side.left, side.bottom, side.right, side.top)
        painter.box("psdm", side.left - mos.IMPLANT, side.bottom - mos.IMPLANT,
                    side.right + mos.IMPLANT, side.top + mos.IMPLANT)
    mos._ring_contacts(painter, ring, inner)

    terminals = []
    for net, terminal in ((resistance.one, drawn.one), (resistance.two, drawn.two)):
        centre = terminal.center()
        x, y = round(centre.x / GRID) * GRID, round(centre.y / GRID) * GRID
        painter.via1(x, y)
        painter.square("met2", x, y, TERMINAL_PAD)
        if terminals and abs(terminals[0][1] - x) < route.COLUMN:
            # a single segment has both terminals over one column, so the far one steps aside on met2
            aside = terminals[0][1] + 3 * route.COLUMN // 2
            painter.box("met2", x - TERMINAL_PAD // 2, y - TERMINAL_PAD // 2, aside + TERMINAL_PAD // 2, y + TERMINAL_PAD // 2)
            x = aside
        painter.via2(x, y)
        terminals.append((net, x, y + route.TRUNK // 2))
    return terminals


def assemble(name, plan, ports):
    cell = Cell(name)
    pins = []
    for row in plan.rows:
        pins += rows.draw(cell.painter, row)

    terminals = []
    for element in plan.band:
        terminals += _capacitor(cell, element) if element.capacitor else _resistor(cell, element)

    channel = [(net, plan.channel_track(net)) for net in plan.channel_nets]
    by_net = route.tracks_of(pins, channel)
    trunks = route.plan_trunks(by_net, terminals, place.TRUNK_SIDES, place.SHIELDS)
    route.draw(cell.painter, by_net, trunks, ports)
    return cell, trunks


def build(sizes, name=CELL):
    plan = place.plan(reader.read(sizes))
    cell, trunks = assemble(name, plan, PORTS)
    return cell, plan, trunks


def write(sizes, folder):
    cell, plan, trunks = build(sizes)
    path = Path(folder) / "gds" / f"{CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(path))
    return path, cell, plan
