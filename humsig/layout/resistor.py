import math
from dataclasses import dataclass

import klayout.db as db

from .layers import DBU, GRID
from .mos import CONTACT, CONTACT_PITCH, DeviceError, units

MODEL = "sky130_fd_pr__res_high_po_0p35"
WIDTH_UM = 0.35
# Magic reads the body 0.08 short at each end and wants it 0.35 long, so the kit's 0.5 is too short
MIN_SEGMENT_UM = 0.51

# sky130 rules that set the resistor, in database units
WIDTH = 350
SLOT_WIDTH = 190          # licon.1b
SLOT_LENGTH = 2000        # licon.1c
SLOT_ENCLOSURE = 80       # poly and li round the slot
HEAD = SLOT_LENGTH + SLOT_ENCLOSURE
SEGMENT_SPACE = 210       # poly.2 between precision resistors
PITCH = WIDTH + SEGMENT_SPACE
NPC_ENCLOSURE = 95
PSDM_ENCLOSURE = 110
RPM_ENCLOSURE = 200
RPM_MIN_WIDTH = 1270      # rpm.1a
M1_END = 60


@dataclass(frozen=True)
class Resistor:
    length_um: float
    segments: int = 1
    width_um: float = WIDTH_UM

    def __post_init__(self):
        if not abs(self.width_um - WIDTH_UM) <= 1e-9:
            raise DeviceError(f"width {self.width_um} um is not the {WIDTH_UM} um of {MODEL}")
        if not isinstance(self.segments, int) or isinstance(self.segments, bool) or self.segments < 1:
            raise DeviceError(f"segment count must be a whole number of at least 1, not {self.segments!r}")
        if not (self.length_um > 0 and math.isfinite(self.length_um)):
            raise DeviceError(f"length {self.length_um} um must be above zero and finite")
        body = self.length_um / self.segments / DBU
        if abs(body - round(body / GRID) * GRID) > 1e-6:
            raise DeviceError(f"{self.length_um} um in {self.segments} segments puts a segment off the {GRID * DBU} um grid")
        if self.segment < units(MIN_SEGMENT_UM):
            raise DeviceError(f"segment length {self.segment * DBU:g} um is under the least {MIN_SEGMENT_UM} um")

    @property
    def segment(self):
        """Body length of one segment in database units."""
        return round(self.length_um / self.segments / DBU / GRID) * GRID


@dataclass
class Terminals:
    one: db.Box           # met1 pad on the first segment's lower head
    two: db.Box           # met1 pad on the last segment's free head
    bounds: db.Box        # edge of the rpm implant, the outermost layer


def microns(value):
    return f"{value * DBU:.3f}".rstrip("0").rstrip(".")


def _rpm_margin(resistor):
    poly_width = (resistor.segments - 1) * PITCH + WIDTH
    return max(RPM_ENCLOSURE, (RPM_MIN_WIDTH - poly_width + 2 * GRID - 1) // (2 * GRID) * GRID)


def footprint(resistor):
    """Width and height in um of the drawn resistor, up to the edge of its resist implant."""
    margin = _rpm_margin(resistor)
    width = (resistor.segments - 1) * PITCH + WIDTH + 2 * margin
    height = resistor.segment + 2 * HEAD + 2 * RPM_ENCLOSURE
    return width * DBU, height * DBU


def _contacts(painter, left, bottom):
    """Slot, li and met1 on one head whose slot starts at bottom; returns the met1 pad."""
    right = left + WIDTH
    centre = left + WIDTH // 2
    painter.box("licon", centre - SLOT_WIDTH // 2, bottom, centre + SLOT_WIDTH // 2, bottom + SLOT_LENGTH)
    painter.box("li", left, bottom - SLOT_ENCLOSURE, right, bottom + SLOT_LENGTH + SLOT_ENCLOSURE)

    count = (SLOT_LENGTH - CONTACT) // CONTACT_PITCH + 1
    first = bottom + (SLOT_LENGTH - (count - 1) * CONTACT_PITCH) // 2
    for index in range(count):
        painter.square("mcon", centre, first + index * CONTACT_PITCH, CONTACT)
    low = first - CONTACT // 2 - M1_END
    high = first + (count - 1) * CONTACT_PITCH + CONTACT // 2 + M1_END
    return painter.box("met1", left, low, right, high)


def draw(painter, resistor, x0=0, y0=0):
    """Draw the resistor with the lower left corner of its bounds at (x0, y0) and return its terminals.

    Segment i runs upwards, the odd ones joined to the one before at the top and the even
    ones at the bottom. Nothing ties the substrate, so the cell above must place a p-tap near it
    and keep the resistor out of any n-well, where Magic would take the well for its bulk.
    """
    margin = _rpm_margin(resistor)
    body = resistor.segment
    left = x0 + margin
    bottom = y0 + RPM_ENCLOSURE + HEAD
    top = bottom + body
    box = painter.box

    # poly, body marker and contacts
    pads = []
    for index in range(resistor.segments):
        x = left + index * PITCH
        box("poly", x, bottom - HEAD, x + WIDTH, top + HEAD)
        box("polyres", x, bottom, x + WIDTH, top)
        lower = _contacts(painter, x, bottom - SLOT_LENGTH)
        upper = _contacts(painter, x, top)
        pads.append((lower, upper))

    # series joins at alternate ends
    for index in range(resistor.segments - 1):
        end = 1 if index % 2 == 0 else 0
        here, there = pads[index][end], pads[index + 1][end]
        box("met1", here.left, here.bottom, there.right, there.top)

    # implants over the whole resistor
    poly = db.Box(left, bottom - HEAD, left + (resistor.segments - 1) * PITCH + WIDTH, top + HEAD)
    box("npc", *_edges(poly.enlarged(NPC_ENCLOSURE, NPC_ENCLOSURE)))
    box("psdm", *_edges(poly.enlarged(PSDM_ENCLOSURE, PSDM_ENCLOSURE)))
    bounds = box("rpm", *_edges(poly.enlarged(margin, RPM_ENCLOSURE)))

    last = pads[-1][1] if resistor.segments % 2 else pads[-1][0]
    return Terminals(one=pads[0][0], two=last, bounds=bounds)


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def netlist(tag, resistor, one, two, bulk):
    """One kit instance per segment, in series from one to two."""
    nodes = [one] + [f"{tag}_n{index}" for index in range(1, resistor.segments)] + [two]
    length = microns(resistor.segment)
    return [f"X{tag}_{index} {nodes[index]} {nodes[index + 1]} {bulk} {MODEL} l={length}"
            for index in range(resistor.segments)]
