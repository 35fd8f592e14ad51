import math
from dataclasses import dataclass, field, replace

import klayout.db as db

from .. import mos
from .devices import LayoutError

# one diffusion island a finger, in database units
END = 290                 # contacted diffusion beyond the gate
ISLAND_GAP = 300          # diffusion to diffusion between fingers
COLUMN_OFFSET = 140       # gate edge to the centre of its contact column
STUB = 270                # met1 stubs down to the source and drain tracks, up to the gate tracks
STUB_END = 160            # stub beyond its via1
HEAD = 165                # half width of the poly head
HEAD_BOTTOM = 130
HEAD_TOP = 490
GATE_CONTACT = 325        # gate licon centre above the finger's top edge
NPC_HALF = 185
LI_PAD_HALF = 200
GATE_STUB_FOOT = 185      # below the gate licon centre, 0.14 clear of the column stripes

TRACK_PITCH = 500
TRACK_WIDTH = 300
TRACK_END = 200
SD_TRACK_FIRST = 600      # first source or drain track below the diffusion
GATE_TRACK_FIRST = 800    # first gate track above the widest finger
RING_TRACK_GAP = 700      # outer track centre to the inner edge of the ring
RING_SIDE_GAP = 1000      # end finger cell to the inner edge of the ring
BULK_STUB_OFFSET = 400    # bulk stubs outside the end finger cells
WELL_ENCLOSURE = 180
GUARD_GAP = 500           # n-well to the p-tap guard ring round it


def pitch(finger):
    return int(math.ceil((2 * END + finger.length + ISLAND_GAP) / 10) * 10)


# patterns of base names, mirrored about the row's centre where the two sides meet

def swap(sequence, sides):
    return [sides.get(name, name) for name in reversed(sequence)]


def interleave(counts):
    """Names spread evenly, each in proportion to its count."""
    places = []
    for order, (name, count) in enumerate(counts):
        places += [((index + 0.5) / count, order, name) for index in range(count)]
    return [name for _, _, name in sorted(places)]


def chunks(sequence, parts):
    size, extra = divmod(len(sequence), parts)
    out, start = [], 0
    for index in range(parts):
        end = start + size + (1 if index < extra else 0)
        out.append(sequence[start:end])
        start = end
    return out


def symmetric_half(pairs, counts, blocks):
    """The left half of a mirrored group: pairs are (p side, n side) base names."""
    if blocks:
        return [a for a, _ in pairs for _ in range(counts[a])]
    slots = interleave([(index, counts[a]) for index, (a, _) in enumerate(pairs)])
    half, seen = [], {}
    for index in slots:
        a, b = pairs[index]
        turn = seen.get(index, 0)
        half.append(a if turn % 2 == 0 else b)
        seen[index] = turn + 1
    return half


def centroid(a, b, count):
    sequence = []
    for index in range(count):
        sequence += [a, b] if index % 2 == 0 else [b, a]
    return sequence


def track_slots(uses, sides, last=()):
    """Track depths from a row's (cell centre, net) uses, left to right.

    A side pair whose two nets keep to opposite halves shares one depth, so the
    pair sees the same neighbours and stub crossings. Such pairs take the depths
    nearest the row, and every other net follows in order of first appearance.
    """
    halves, order = {}, []
    for x, net in uses:
        if net not in halves:
            order.append(net)
        halves.setdefault(net, set()).add((x > 0) - (x < 0))
    for net in last:
        if net not in halves:
            order.append(net)
            halves[net] = {0}

    paired, shared, taken = [], [], set()
    for net in order:
        if net in taken:
            continue
        partner = sides.get(net)
        one = halves[net]
        if partner in halves and len(one) == 1 and 0 not in one and halves[partner] == {-side for side in one}:
            paired.append((net, partner))
            taken |= {net, partner}
        else:
            shared.append((net,))
            taken.add(net)
    return paired + shared


@dataclass
class Row:
    name: str
    fingers: list
    bulk: str
    kind: str
    y: int = 0            # bottom edge of the diffusion
    guard: str = ""       # net of a p-tap ring round the row's well
    mirrored: bool = False
    sd_nets: list = field(default_factory=list)
    gate_nets: list = field(default_factory=list)

    def __post_init__(self):
        self.order_tracks({})

    def order_tracks(self, sides):
        sd_uses, gate_uses = [], []
        for x, finger in self.cells():
            centre = x + pitch(finger) // 2
            sd_uses += [(centre, finger.source), (centre, finger.drain)]
            gate_uses.append((centre, finger.gate))
        self.sd_nets = track_slots(sd_uses, sides, last=[self.bulk])
        self.gate_nets = track_slots(gate_uses, sides)
        self._sd_depth = {net: index for index, slot in enumerate(self.sd_nets) for net in slot}
        self._gate_depth = {net: index for index, slot in enumerate(self.gate_nets) for net in slot}

    @property
    def width(self):
        return sum(pitch(finger) for finger in self.fingers)

    @property
    def top_width(self):
        return max(finger.width for finger in self.fingers)

    def cells(self):
        x = -self.width // 2
        for finger in self.fingers:
            yield x, finger
            x += pitch(finger)

    def sd_track(self, net):
        return self.y - SD_TRACK_FIRST - self._sd_depth[net] * TRACK_PITCH

    def gate_track(self, net):
        return self.y + self.top_width + GATE_TRACK_FIRST + self._gate_depth[net] * TRACK_PITCH

    def ring(self):
        left = -self.width // 2 - RING_SIDE_GAP - mos.RING_WIDTH
        bottom = self.sd_track(self.sd_nets[-1][0]) - RING_TRACK_GAP - mos.RING_WIDTH
        top = self.gate_track(self.gate_nets[-1][0]) + RING_TRACK_GAP + mos.RING_WIDTH
        return db.Box(left, bottom, -left, top)

    def well(self):
        return self.ring().enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)

    def guard_ring(self):
        margin = GUARD_GAP + mos.RING_WIDTH
        return self.well().enlarged(margin, margin)

    def outline(self):
        if self.guard:
            return self.guard_ring()
        return self.well() if self.kind == "p" else self.ring()

    def below(self):
        """Distance from the diffusion's bottom edge down to the outline."""
        return self.y - self.outline().bottom

    def above(self):
        return self.outline().top - self.y


def ends(sequence):
    """A dummy at each end, each the size of the finger beside it."""
    return [f"dummy:{sequence[0]}"] + list(sequence) + [f"dummy:{sequence[-1]}"]


def build(name, slots, devices):
    """A row from a list of base names; 'dummy:BASE' is a shorted finger of BASE's size."""
    models = {base: items[0] for base, items in devices.items() if items}
    fingers = []
    for slot in slots:
        base = slot.partition(":")[2] if slot.startswith("dummy:") else slot
        if base not in models:
            raise LayoutError(f"row {name} wants {base}, which the schematic does not have")
        if slot.startswith("dummy:"):
            fingers.append(models[base])
            continue
        if not devices[slot]:
            raise LayoutError(f"row {name} wants more fingers of {slot} than the schematic has")
        fingers.append(devices[slot].pop(0))
    kinds = {finger.kind for finger in fingers}
    bulks = {finger.bulk for finger in fingers}
    if len(kinds) != 1 or len(bulks) != 1:
        raise LayoutError(f"row {name} mixes device kinds or bulks: {sorted(kinds)} {sorted(bulks)}")
    bulk = bulks.pop()
    for index, slot in enumerate(slots):
        if slot.startswith("dummy:"):
            fingers[index] = replace(fingers[index], name=f"{name}_dummy{index}", base="dummy",
                                     drain=bulk, gate=bulk, source=bulk)
    return Row(name, fingers, bulk, kinds.pop())


@dataclass
class Pin:
    net: str
    x: int
    y: int


def draw(painter, row):
    """Fingers, their stubs and the tap ring of a placed row; returns the pins on each track."""
    box = painter.box
    pins = []
    implant, ring_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    y0 = row.y
    for x, finger in row.cells():
        step = pitch(finger)
        centre = x + step // 2
        left = centre - finger.length // 2
        right = left + finger.length
        width = finger.width

        box("diff", left - END, y0, right + END, y0 + width)
        box(implant, x, y0 - mos.IMPLANT, x + step, y0 + width + mos.IMPLANT)

        # source column on the left, drain on the right, each down to its own track.
        # The right half of a mirrored row is flipped to mirror the left half's columns.
        rows = mos.contact_rows(width)
        li_top = rows[-1] + mos.CONTACT // 2 + mos.LI_END
        li_bottom = min(rows[0] - mos.CONTACT // 2 - mos.LI_END, li_top - mos.LI_STRIPE_MIN)
        stripe_top = max(rows[-1] + mos.CONTACT // 2 + mos.M1_END,
                         rows[0] - mos.CONTACT // 2 - mos.M1_END + mos.M1_STRIPE_MIN)
        columns = ((left - COLUMN_OFFSET, finger.source), (right + COLUMN_OFFSET, finger.drain))
        if row.mirrored and centre > 0:
            columns = ((left - COLUMN_OFFSET, finger.drain), (right + COLUMN_OFFSET, finger.source))
        for column, net in columns:
            for contact in rows:
                painter.square("licon", column, y0 + contact, mos.CONTACT)
                painter.square("mcon", column, y0 + contact, mos.CONTACT)
            box("li", column - mos.CONTACT // 2, y0 + li_bottom, column + mos.CONTACT // 2, y0 + li_top)
            track = row.sd_track(net)
            box("met1", column - STUB // 2, track - STUB_END, column + STUB // 2, y0 + stripe_top)
            painter.via1(column, track)
            pins.append(Pin(net, column, track))

        # gate with its head, contact and stub up to the gate track
        head = y0 + width + HEAD_BOTTOM
        contact = y0 + width + GATE_CONTACT
        box("poly", left, y0 - mos.ENDCAP, right, y0 + width + HEAD_TOP)
        box("poly", min(left, centre - HEAD), head, max(right, centre + HEAD), y0 + width + HEAD_TOP)
        painter.square("licon", centre, contact, mos.CONTACT)
        painter.square("mcon", centre, contact, mos.CONTACT)
        box("npc", centre - NPC_HALF, contact - NPC_HALF, centre + NPC_HALF, contact + NPC_HALF)
        box("li", centre - LI_PAD_HALF, contact - mos.CONTACT // 2, centre + LI_PAD_HALF, contact + mos.CONTACT // 2)
        track = row.gate_track(finger.gate)
        box("met1", centre - STUB // 2, contact - GATE_STUB_FOOT, centre + STUB // 2, track + STUB_END)
        painter.via1(centre, track)
        pins.append(Pin(finger.gate, centre, track))

    # tap ring, its met1 along the bottom side and a stub up to the bulk track at each end
    ring = row.ring()
    rail_y = _tap_ring(painter, ring, ring_implant)
    track = row.sd_track(row.bulk)
    for x in (-row.width // 2 - BULK_STUB_OFFSET, row.width // 2 + BULK_STUB_OFFSET):
        box("met1", x - STUB // 2, rail_y, x + STUB // 2, track + STUB_END)
        painter.via1(x, track)
        pins.append(Pin(row.bulk, x, track))

    if row.kind == "p":
        well = row.well()
        box("nwell", well.left, well.bottom, well.right, well.top)

    # the guard's rail is its own track, which the router takes to the guard net's trunks
    if row.guard:
        guard = row.guard_ring()
        guard_y = _tap_ring(painter, guard, "psdm")
        for x in (guard.left + mos.RING_LICON_INSET, guard.right - mos.RING_LICON_INSET):
            painter.via1(x, guard_y)
            pins.append(Pin(row.guard, x, guard_y))
    return pins


def _tap_ring(painter, ring, implant):
    """Tap ring with li and licons all round and met1 along its bottom side; returns the rail's centre."""
    box = painter.box
    inner = ring.enlarged(-mos.RING_WIDTH, -mos.RING_WIDTH)
    for side in mos._ring_sides(ring, inner):
        box("tap", side.left, side.bottom, side.right, side.top)
        box(implant, side.left - mos.IMPLANT, side.bottom - mos.IMPLANT,
            side.right + mos.IMPLANT, side.top + mos.IMPLANT)
    mos._ring_contacts(painter, ring, inner)
    rail_y = ring.bottom + mos.RING_WIDTH // 2
    box("met1", ring.left, rail_y - mos.CONTACT // 2 - mos.M1_END, ring.right, rail_y + mos.CONTACT // 2 + mos.M1_END)
    x = ring.left + mos.RING_LICON_INSET
    while x <= ring.right - mos.RING_LICON_INSET:
        painter.square("mcon", x, rail_y, mos.CONTACT)
        x += mos.CONTACT_PITCH * 2
    return rail_y
