from dataclasses import dataclass, field

import klayout.db as db

from ..layers import LAYERS
from .parts import METALS, AssemblyError

STUB = 400                # met3 stubs, risers and side columns
TRACK = 400               # met4 tracks
PITCH = 1000              # track to track
COLUMN = 900              # exit column to exit column
DEPTH = 700               # exit jog to exit jog
EXIT_MARGIN = 500         # first jog beyond the cell outline
WIRE = 300                # met1 and met2 exits and jogs
PAD = 400
PAD3 = 500                # met3 pad alone in a stack, for the 0.24 um2 area rule
SPACE = 200               # kept from a cell's own met1 and met2
SPACE3 = 400              # kept from a cell's own met3
CUTS = {"met2": ("via1", 150), "met3": ("via2", 200), "met4": ("via3", 200), "met5": ("via4", 800)}
PADS = {"met4": {"via4": 1200}, "met5": {"via4": 1600}}


def snap(value):
    return int(round(value / 5.0)) * 5


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.drawn = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        self.drawn.append((layer, box, net))
        return box

    def square(self, layer, x, y, side, net=None):
        return self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)

    def stack(self, x, y, low, high, net=None, low_pad=None):
        """Vias and their pads from metal low up to metal high at one point."""
        for index in range(METALS.index(low), METALS.index(high)):
            lower, upper = METALS[index], METALS[index + 1]
            cut, side = CUTS[upper]
            self.square(cut, x, y, side)
            pad = low_pad if lower == low and low_pad else PADS.get(lower, {}).get(cut, PAD)
            self.square(lower, x, y, PAD3 if lower == "met3" and pad == PAD else pad, net)
            pad = PADS.get(upper, {}).get(cut, PAD)
            self.square(upper, x, y, PAD3 if upper == "met3" else pad, net)

    def label(self, layer, net, box):
        self.cell.shapes(self.layout.layer(*LAYERS[layer + ".pin"])).insert(box)
        centre = box.center()
        for purpose in (".pin", ".label"):
            self.cell.shapes(self.layout.layer(*LAYERS[layer + purpose])).insert(
                db.Text(net, db.Trans(centre.x, centre.y)))


@dataclass
class Exit:
    net: str
    layer: str
    x: int
    y: int
    direction: int
    column: int = 0
    depth: int = 0


def landing_pad(layer):
    """The pad on a pin's own metal under the first via, 0.085 um round the cut."""
    return CUTS[METALS[METALS.index(layer) + 1]][1] + 170


def _obstacles(part, pin, layer):
    region = part.metal[layer]
    if layer == pin.layer:
        region = region - db.Region(pin.polygon)
    return region


def _fits(part, pin, layer, x, y, edge, taken, direction):
    """Whether an exit on layer can leave pin at x and run to edge clear of the cell's other metal."""
    if not pin.polygon.inside(db.Point(x, y)):
        return False
    # exits of one direction below met3 keep apart, so that no jog lands on another's stripe
    if layer != "met3" and any(abs(x - other) < PAD + SPACE for other in taken.get(direction, [])):
        return False
    width = STUB if layer == "met3" else WIRE
    stripe = db.Box(x - width // 2, min(y, edge), x + width // 2, max(y, edge))
    space = SPACE3 if layer == "met3" else SPACE
    shapes = [(layer, db.Region(stripe))]
    for index in range(METALS.index(pin.layer), METALS.index(layer)):
        for metal in METALS[index:index + 2]:
            side = landing_pad(pin.layer) if metal == pin.layer else PAD
            pad = db.Region(db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2))
            if metal == pin.layer:
                pad -= db.Region(pin.polygon)
            shapes.append((metal, pad))
    for metal, region in shapes:
        grown = region.sized(SPACE3 if metal == "met3" else space)
        if not (grown & _obstacles(part, pin, metal)).is_empty():
            return False
        if metal == "met3":
            grown = region.sized(COLUMN - STUB)
        if not (grown & taken.get(metal, db.Region())).is_empty():
            return False
    return True


def plan_exits(part, requests):
    """Exits of every request; a pin that finds no way out is tried again ahead of the others."""
    order = list(requests)
    for _ in range(len(order)):
        try:
            return _plan_exits(part, order)
        except _Blocked as blocked:
            order.remove(blocked.request)
            order.insert(0, blocked.request)
    raise AssemblyError(f"{part.name}: no clear way out of pin {order[0][0]} "
                        f"{'up' if order[0][1] > 0 else 'down'}")


class _Blocked(Exception):
    def __init__(self, request):
        super().__init__(request)
        self.request = request


def _plan_exits(part, requests):
    """Choose where each (net, direction) leaves the cell, then spread the exits into columns.

    Exits of one direction jog on met2 to columns COLUMN apart, the rightmost jogging nearest the cell,
    so that no jog crosses another exit's stripe.
    """
    taken = {}
    exits = []
    for net, direction in requests:
        pin = part.pin(net)
        edge = part.bbox.top + EXIT_MARGIN if direction > 0 else part.bbox.bottom - EXIT_MARGIN
        far = edge + direction * 6 * DEPTH
        box = pin.box
        y = min(max(pin.point.y, box.bottom + PAD // 2), box.top - PAD // 2) if box.height() > PAD else box.center().y
        xs = sorted(range(box.left, box.right + 1, 50), key=lambda x: (abs(x - pin.point.x), x))
        found = None
        for layer in METALS[METALS.index(pin.layer):METALS.index("met3") + 1]:
            for x in xs:
                x = snap(x)
                if _fits(part, pin, layer, x, y, far, taken, direction):
                    found = Exit(net, layer, x, y, direction)
                    break
            if found:
                break
        if found is None:
            raise _Blocked((net, direction))
        width = STUB if found.layer == "met3" else WIRE
        if found.layer != "met3":
            taken.setdefault(direction, []).append(found.x)
        for index in range(METALS.index(pin.layer) + 1, METALS.index(found.layer)):
            taken.setdefault(METALS[index], db.Region()).insert(
                db.Box(found.x - PAD // 2, y - PAD // 2, found.x + PAD // 2, y + PAD // 2))
        taken.setdefault(found.layer, db.Region()).insert(
            db.Box(found.x - width // 2, min(y, far), found.x + width // 2, max(y, far)))
        exits.append(found)

    for direction in (1, -1):
        group = sorted((item for item in exits if item.direction == direction and item.layer != "met3"),
                       key=lambda item: item.x)
        fixed = [item.x for item in exits if item.direction == direction and item.layer == "met3"]
        for item in exits:
            if item.direction == direction and item.layer == "met3":
                item.column, item.depth = item.x, item.y
        if any(abs(a - b) < COLUMN for a in fixed for b in fixed if a is not b and a != b):
            raise AssemblyError(f"{part.name}: two exits on met3 crowd each other")
        edge = part.bbox.top + EXIT_MARGIN if direction > 0 else part.bbox.bottom - EXIT_MARGIN
        previous = None
        for rank, item in enumerate(group):
            column = item.x if previous is None else max(item.x, previous + COLUMN)
            while any(abs(column - other) < COLUMN for other in fixed):
                column = max(other for other in fixed if abs(column - other) < COLUMN) + COLUMN
            item.column = previous = column
            item.depth = edge + direction * DEPTH * (len(group) - 1 - rank)
    return exits


def draw_exit(painter, exit_, pin_layer, trans):
    """Draw an exit of an instance placed by trans; returns the global point where its met3 starts."""
    def point(x, y):
        return trans * db.Point(x, y)

    def box(layer, x1, y1, x2, y2):
        shape = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))).transformed(trans)
        painter.box(layer, shape.left, shape.bottom, shape.right, shape.top, exit_.net)

    def stack(x, y, low, high):
        where = point(x, y)
        painter.stack(where.x, where.y, low, high, exit_.net)

    x, y, depth, column = exit_.x, exit_.y, exit_.depth, exit_.column
    if exit_.layer != pin_layer:
        where = point(x, y)
        painter.stack(where.x, where.y, pin_layer, exit_.layer, exit_.net, landing_pad(pin_layer))
    width = STUB if exit_.layer == "met3" else WIRE
    box(exit_.layer, x - width // 2, min(y, depth), x + width // 2, max(y, depth))
    if exit_.layer == "met3":
        return point(x, depth)
    if exit_.layer == "met1":
        stack(x, depth, "met1", "met2")
    box("met2", min(x, column) - PAD // 2, depth - PAD // 2, max(x, column) + PAD // 2, depth + PAD // 2)
    stack(column, depth, "met2", "met3")
    return point(column, depth)


@dataclass
class Band:
    """Horizontal met4 tracks, one a net (side pairs share a height), stacked away from start."""
    start: int
    direction: int
    slots: list
    gaps: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)

    def __post_init__(self):
        self.heights = {}
        offset = PITCH // 2
        for slot in self.slots:
            offset += self.gaps.get(slot[0], 0)
            for net in slot:
                self.heights[net] = self.start + self.direction * offset
            offset += PITCH + self.gaps.get(slot[0], 0)
        self.end = self.start + self.direction * (offset - PITCH // 2)

    def y(self, net):
        try:
            return self.heights[net]
        except KeyError:
            raise AssemblyError(f"no track for {net} in the band at {self.start / 1000:g} um") from None

    def reach(self, net, x):
        self.y(net)
        self.points.setdefault(net, []).append(x)

    def drop(self, painter, net, x, y_from, owner=None):
        """A met3 stub from y_from to this net's track, with its via3; owner tags the shapes if not net."""
        y = self.y(net)
        painter.box("met3", x - STUB // 2, min(y, y_from), x + STUB // 2, max(y, y_from), owner or net)
        painter.stack(x, y, "met3", "met4", owner or net)
        self.reach(net, x)

    def draw(self, painter):
        tracks = {}
        for net, xs in self.points.items():
            y = self.heights[net]
            tracks[net] = painter.box("met4", min(xs) - PAD // 2, y - TRACK // 2, max(xs) + PAD // 2, y + TRACK // 2, net)
        return tracks
