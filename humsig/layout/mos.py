from dataclasses import dataclass

import klayout.db as db

from .layers import DBU, GRID, LAYERS

# sky130 rules that set the device, in database units
CONTACT = 170
CONTACT_PITCH = 360       # licon spacing is 0.17, but mcon needs 0.19 and sits on every licon
END_DIFFUSION = 290       # outer source or drain: licon, 0.055 to the gate, 0.065 to the edge
MID_DIFFUSION = 280       # shared source or drain between two gates
GATE_SPACE = 55           # licon on diffusion to gate
DIFF_ENCLOSURE = 60       # diffusion beyond the end licons of a column
LI_END = 80
LI_STRIPE_MIN = 400       # li.6 area
M1_STRIPE = 270
M1_END = 60
M1_STRIPE_MIN = 320       # m1.6 area
ENDCAP = 130
HEAD_BOTTOM = 130         # poly head above the diffusion
HEAD_LICON = 240          # licon on poly at least 0.235 from p diffusion (licon.9 with psdm.5a)
HEAD_HEIGHT = 360
NPC_ENCLOSURE = 100
GATE_BAR_MIN = 400
IMPLANT = 125
VIA = 150
VIA_ENCLOSURE = 60
BUS_WIDTH = 260
DRAIN_BUS_END = 160        # via1 0.085 inside the met2 end
GATE_BAR_ENCLOSURE = 145   # room for a via1 on the gate bar
GATE_BAR_FOOT = 100        # keeps 0.14 to a column stripe that runs to the diffusion's top
SOURCE_BUS_TOP = -300
DRAIN_BUS_Y = 160         # via1 just above the first mcon, 0.085 inside the stripe's foot
RING_GAP = 400            # diffusion or poly head to the tap ring
RING_TOP_GAP = 660
RING_WIDTH = 410          # licon with 0.12 of tap each side
RING_LICON_INSET = 500
WELL_ENCLOSURE = 180

KINDS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
MIN_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.15


class DeviceError(ValueError):
    pass


def units(um):
    value = round(um / DBU)
    if value % GRID:
        raise DeviceError(f"{um} um is off the {GRID * DBU} um grid")
    return value


@dataclass(frozen=True)
class Mos:
    kind: str
    finger_um: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.kind not in KINDS:
            raise DeviceError(f"unknown device kind {self.kind!r}")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise DeviceError(f"finger count must be a whole number of at least 1, not {self.fingers!r}")
        if self.finger_um < MIN_WIDTH_UM - 1e-9:
            raise DeviceError(f"finger width {self.finger_um} um is under the least {MIN_WIDTH_UM} um")
        if self.l < MIN_LENGTH_UM - 1e-9:
            raise DeviceError(f"length {self.l} um is under the least {MIN_LENGTH_UM} um")
        units(self.finger_um)
        units(self.l)

    @property
    def model(self):
        return KINDS[self.kind]


@dataclass
class Terminals:
    """Where a drawn device can be reached, boxes in database units."""
    source: db.Box        # met1 bus under the device, across the source columns
    drain: db.Box         # met2 bus across the drain columns
    gate: db.Box          # met1 bar over the poly head
    bulk: db.Box          # met1 on the top side of the tap ring
    ring: db.Box          # outer edge of the tap ring
    well: db.Box = None   # n-well of a PMOS


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def square(self, layer, x, y, side):
        return self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def via1(self, x, y):
        self.square("via1", x, y, VIA)

    def via2(self, x, y):
        self.square("via2", x, y, 200)

    def label(self, layer, net, box):
        self.cell.shapes(self.layout.layer(*LAYERS[layer + ".pin"])).insert(box)
        centre = box.center()
        for purpose in (".pin", ".label"):
            self.cell.shapes(self.layout.layer(*LAYERS[layer + purpose])).insert(db.Text(net, db.Trans(centre.x, centre.y)))


def columns(device):
    """Centres of the contact columns, source first, in database units from the diffusion's left edge."""
    length = units(device.l)
    centres = [END_DIFFUSION - GATE_SPACE - CONTACT // 2]
    x = END_DIFFUSION + length
    for _ in range(device.fingers - 1):
        centres.append(x + GATE_SPACE + CONTACT // 2)
        x += MID_DIFFUSION + length
    centres.append(x + GATE_SPACE + CONTACT // 2)
    return centres


def gates(device):
    length = units(device.l)
    starts = []
    x = END_DIFFUSION
    for _ in range(device.fingers):
        starts.append(x)
        x += length + MID_DIFFUSION
    return [(start, start + length) for start in starts]


def diffusion_width(device):
    return 2 * END_DIFFUSION + device.fingers * units(device.l) + (device.fingers - 1) * MID_DIFFUSION


def contact_rows(width):
    count = (width - 2 * DIFF_ENCLOSURE - CONTACT) // CONTACT_PITCH + 1
    return [DIFF_ENCLOSURE + CONTACT // 2 + index * CONTACT_PITCH for index in range(count)]


def ring_box(device):
    width = units(device.finger_um)
    return db.Box(-RING_GAP - RING_WIDTH, -RING_GAP - RING_WIDTH,
                  diffusion_width(device) + RING_GAP + RING_WIDTH, width + RING_TOP_GAP + RING_WIDTH)


def draw(painter, device, x0=0, y0=0):
    """Draw one device with its diffusion's lower left corner at (x0, y0) and return its terminals.

    Even contact columns are sources and odd ones drains, so a device with an even finger
    count has sources at both ends.
    """
    width = units(device.finger_um)
    total = diffusion_width(device)
    rows = contact_rows(width)
    box = painter.box

    # diffusion and implant
    box("diff", x0, y0, x0 + total, y0 + width)
    implant, ring_implant = ("nsdm", "psdm") if device.kind == "n" else ("psdm", "nsdm")
    box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + total + IMPLANT, y0 + width + IMPLANT)

    # source and drain columns
    li_top = rows[-1] + CONTACT // 2 + LI_END
    li_bottom = min(rows[0] - CONTACT // 2 - LI_END, li_top - LI_STRIPE_MIN)
    source_stripes, drain_stripes = [], []
    for index, centre in enumerate(columns(device)):
        x = x0 + centre
        for row in rows:
            painter.square("licon", x, y0 + row, CONTACT)
            painter.square("mcon", x, y0 + row, CONTACT)
        box("li", x - CONTACT // 2, y0 + li_bottom, x + CONTACT // 2, y0 + li_top)
        top = max(rows[-1] + CONTACT // 2 + M1_END, rows[0] - CONTACT // 2 - M1_END + M1_STRIPE_MIN)
        if index % 2 == 0:
            source_stripes.append(box("met1", x - M1_STRIPE // 2, y0 + SOURCE_BUS_TOP, x + M1_STRIPE // 2, y0 + top))
        else:
            bottom = rows[0] - CONTACT // 2 - M1_END
            drain_stripes.append(box("met1", x - M1_STRIPE // 2, y0 + bottom, x + M1_STRIPE // 2, y0 + top))
            painter.via1(x, y0 + DRAIN_BUS_Y)

    # gates and their head
    head_y = y0 + width + HEAD_BOTTOM
    licon_y = y0 + width + HEAD_LICON + CONTACT // 2
    spans = gates(device)
    centres = [x0 + (start + end) // 2 for start, end in spans]
    for start, end in spans:
        box("poly", x0 + start, y0 - ENDCAP, x0 + end, head_y + HEAD_HEIGHT)
    head_left = min(x0 + spans[0][0], centres[0] - CONTACT // 2 - LI_END)
    head_right = max(x0 + spans[-1][1], centres[-1] + CONTACT // 2 + LI_END)
    box("poly", head_left, head_y, head_right, head_y + HEAD_HEIGHT)
    for centre in centres:
        painter.square("licon", centre, licon_y, CONTACT)
        painter.square("mcon", centre, licon_y, CONTACT)
    box("npc", centres[0] - CONTACT // 2 - NPC_ENCLOSURE, licon_y - CONTACT // 2 - NPC_ENCLOSURE,
        centres[-1] + CONTACT // 2 + NPC_ENCLOSURE, licon_y + CONTACT // 2 + NPC_ENCLOSURE)
    bar_left = min(centres[0] - CONTACT // 2 - LI_END, (centres[0] + centres[-1]) // 2 - GATE_BAR_MIN // 2)
    bar_right = max(centres[-1] + CONTACT // 2 + LI_END, (centres[0] + centres[-1]) // 2 + GATE_BAR_MIN // 2)
    box("li", bar_left, licon_y - CONTACT // 2, bar_right, licon_y + CONTACT // 2)

    # tap ring with its contacts on li all round
    ring = ring_box(device).moved(db.Vector(x0, y0))
    inner = ring.enlarged(-RING_WIDTH, -RING_WIDTH)
    for side in _ring_sides(ring, inner):
        box("tap", side.left, side.bottom, side.right, side.top)
    for side in _ring_sides(ring, inner):
        box(ring_implant, side.left - IMPLANT, side.bottom - IMPLANT, side.right + IMPLANT, side.top + IMPLANT)
    _ring_contacts(painter, ring, inner)

    # met1 on the top side of the ring carries the bulk
    half = RING_WIDTH // 2
    bulk = box("met1", ring.left, ring.top - half - CONTACT // 2 - M1_END, ring.right, ring.top - half + CONTACT // 2 + M1_END)
    x = ring.left + RING_LICON_INSET
    while x <= ring.right - RING_LICON_INSET:
        painter.square("mcon", x, ring.top - half, CONTACT)
        x += CONTACT_PITCH * 2

    well = None
    if device.kind == "p":
        well = box("nwell", ring.left - WELL_ENCLOSURE, ring.bottom - WELL_ENCLOSURE,
                   ring.right + WELL_ENCLOSURE, ring.top + WELL_ENCLOSURE)

    # buses that the cell above extends to its ports
    gate = box("met1", bar_left, licon_y - CONTACT // 2 - GATE_BAR_FOOT, bar_right, licon_y + CONTACT // 2 + GATE_BAR_ENCLOSURE)
    sources = [x0 + centre for centre in columns(device)[0::2]]
    drains = [x0 + centre for centre in columns(device)[1::2]]
    source = box("met1", sources[0] - M1_STRIPE // 2, y0 + SOURCE_BUS_TOP - BUS_WIDTH, sources[-1] + M1_STRIPE // 2, y0 + SOURCE_BUS_TOP)
    drain = box("met2", drains[0] - DRAIN_BUS_END, y0 + DRAIN_BUS_Y - BUS_WIDTH // 2,
                drains[-1] + DRAIN_BUS_END, y0 + DRAIN_BUS_Y + BUS_WIDTH // 2)
    return Terminals(source=source, drain=drain, gate=gate, bulk=bulk, ring=ring, well=well)


def _ring_sides(ring, inner):
    return [
        db.Box(ring.left, ring.bottom, ring.right, inner.bottom),
        db.Box(ring.left, inner.top, ring.right, ring.top),
        db.Box(ring.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, ring.right, inner.top),
    ]


def _ring_contacts(painter, ring, inner):
    half = RING_WIDTH // 2
    for y in (ring.bottom + half, ring.top - half):
        painter.box("li", ring.left + half - CONTACT // 2, y - CONTACT // 2, ring.right - half + CONTACT // 2, y + CONTACT // 2)
        x = ring.left + RING_LICON_INSET
        while x <= ring.right - RING_LICON_INSET:
            painter.square("licon", x, y, CONTACT)
            x += CONTACT_PITCH * 2
    for x in (ring.left + half, ring.right - half):
        painter.box("li", x - CONTACT // 2, ring.bottom + half, x + CONTACT // 2, ring.top - half)
        y = ring.bottom + RING_LICON_INSET
        while y <= ring.top - RING_LICON_INSET:
            painter.square("licon", x, y, CONTACT)
            y += CONTACT_PITCH * 2
