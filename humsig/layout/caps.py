import klayout.db as db

from .. import plan as plans
from .layers import DBU, LAYERS

# unit cell rules, um
PLATE_ENCLOSURE = 0.14
PLATE_GAP = 1.24          # capm.2b asks 1.2 between bottom plates; Magic counts from capm, 1.34
ROW_GAP = 1.84            # room to keep the summing-node buses 1 um from the other side's pads
TAB_LENGTH = 0.8
TAB_WIDTH = 0.4
CUT = 0.2
CUT_SPACE = 0.2
BUS_WIDTH = 0.3
BUS_PITCH = 0.9
TOP_BUS_WIDTH = 0.4
PAD_MARGIN = 0.07         # met4 pad just covers the via3 array
STUB_WIDTH = 1.0
STUMP_OVERHANG = 0.1      # just past the bottom plate
TRUNK_WIDTH = 1.0
TRUNK_SPACE = 0.5
TRUNK_CLEARANCE = 1.3     # unrelated met3 to a bottom plate
TOP_TRUNK_WIDTH = 0.5
TOP_TRUNK_CLEARANCE = 0.36
VIA4 = 0.8
VIA4_MET5_ENCLOSURE = 0.31
LINE_WIDTH = 1.6          # met5 minimum width

# met2 buses under each row, bottom to top
BUS_NETS = ["drvp", "outp", "vss", "outn", "drvn"]
LEFT_NETS = ["vss", "outp", "drvp"]
RIGHT_NETS = ["outn", "drvn"]

# Cin top plates leave on met5, p to the left edge and n to the right
LINE_NETS = {"topp": {"edge": "left", "bus": "sump"}, "topn": {"edge": "right", "bus": "sumn"}}


def cut_array(box, layer, x1, y1, x2, y2):
    """Square cuts centred in a window, returning the extent of the array."""
    pitch = CUT + CUT_SPACE
    count_x = int((x2 - x1 - CUT) / pitch + 1e-9) + 1
    count_y = int((y2 - y1 - CUT) / pitch + 1e-9) + 1
    start_x = (x1 + x2) / 2 - (count_x - 1) * pitch / 2
    start_y = (y1 + y2) / 2 - (count_y - 1) * pitch / 2
    for i in range(count_x):
        for j in range(count_y):
            cx, cy = start_x + i * pitch, start_y + j * pitch
            box(layer, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    return (count_x - 1) * pitch + CUT, (count_y - 1) * pitch + CUT


def mim(box, x, y, side):
    """One cap_mim_m3_1 square with its capm corner at (x, y), drawn through box(layer, x1, y1, x2, y2) in um.

    Returns the bottom plate (met3) and the top pad (met4) as (x1, y1, x2, y2).
    """
    box("capm", x, y, x + side, y + side)
    plate = (x - PLATE_ENCLOSURE, y - PLATE_ENCLOSURE, x + side + PLATE_ENCLOSURE, y + side + PLATE_ENCLOSURE)
    box("met3", *plate)
    margin = PLATE_ENCLOSURE + 0.01
    extent_x, extent_y = cut_array(box, "via3", x + margin, y + margin, x + side - margin, y + side - margin)
    inset_x = (side - extent_x) / 2 - PAD_MARGIN
    inset_y = (side - extent_y) / 2 - PAD_MARGIN
    pad = (x + inset_x, y + inset_y, x + side - inset_x, y + side - inset_y)
    box("met4", *pad)
    return plate, pad


class Geometry:
    def __init__(self, plan):
        self.side = plan.side_um
        self.plate = self.side + 2 * PLATE_ENCLOSURE
        self.pitch_x = self.plate + TAB_LENGTH + PLATE_GAP
        self.pitch_y = self.plate + ROW_GAP
        self.rows = plan.rows
        self.cols = plan.cols

    def origin(self, unit):
        return unit.col * self.pitch_x, unit.row * self.pitch_y

    def bus_y(self, net):
        return 0.37 + BUS_PITCH * BUS_NETS.index(net)

    @property
    def left(self):
        return -PLATE_ENCLOSURE

    @property
    def right(self):
        return (self.cols - 1) * self.pitch_x + self.side + PLATE_ENCLOSURE + TAB_LENGTH

    def gap_net(self, gap):
        # gaps alternate sumn, sump from the bottom, so each row reaches both summing nodes
        return "sump" if gap % 2 else "sumn"


class Tiler:
    def __init__(self, plan):
        self.plan = plan
        self.geometry = Geometry(plan)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(plan.cell)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU), round(max(x1, x2) / DBU), round(max(y1, y2) / DBU))
        )

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def label(self, layer, net, x, y, x1, y1, x2, y2):
        self.box(layer + ".pin", x1, y1, x2, y2)
        for purpose in (".pin", ".label"):
            self.cell.shapes(self.index[layer + purpose]).insert(db.Text(net, db.Trans(round(x / DBU), round(y / DBU))))

    def unit(self, unit):
        side = self.geometry.side
        x, y = self.geometry.origin(unit)

        plate, pad = mim(self.box, x, y, side)

        # bottom plate tab down to its met2 bus
        tab_x = x + side + PLATE_ENCLOSURE
        tab_y = y + self.geometry.bus_y(unit.bottom)
        self.box("met3", tab_x - 0.01, tab_y - TAB_WIDTH / 2, tab_x + TAB_LENGTH, tab_y + TAB_WIDTH / 2)
        self.cut("via2", tab_x + 0.2, tab_y)

        if unit.role == "dummy":
            # top plate shorted to the bottom plate through a via3 clear of capm
            self.cut("via3", tab_x + 0.6, tab_y)
            self.box("met4", x + side - 0.5, tab_y - TAB_WIDTH / 2, tab_x + TAB_LENGTH, tab_y + TAB_WIDTH / 2)
            return

        # pad widened to the plate so that a met5 line sees no bottom plate, on every active unit alike
        self.box("met4", plate[0], pad[1], plate[2], pad[3])
        centre = x + side / 2
        middle = y + side / 2

        # top plate stub to the summing-node bus above or below
        # a Cin unit has the same stub, stopped short of its own side's bus, so that both groups carry the same wiring
        line = unit.top in LINE_NETS
        bus = LINE_NETS[unit.top]["bus"] if line else unit.top
        gap_above, gap_below = unit.row, unit.row - 1
        reach = PLATE_ENCLOSURE + STUMP_OVERHANG if line else (self.geometry.pitch_y - side) / 2
        if self.geometry.gap_net(gap_above) == bus:
            self.box("met4", centre - STUB_WIDTH / 2, middle, centre + STUB_WIDTH / 2, y + side + reach)
        elif self.geometry.gap_net(gap_below) == bus:
            self.box("met4", centre - STUB_WIDTH / 2, y - reach, centre + STUB_WIDTH / 2, middle)
        else:
            raise plans.PlanError(f"unit at row {unit.row} col {unit.col} reaches no {bus} bus")

        if line:
            self.box("via4", centre - VIA4 / 2, middle - VIA4 / 2, centre + VIA4 / 2, middle + VIA4 / 2)

    def trunk_x(self, net):
        if net in LEFT_NETS:
            outer = self.geometry.left - TRUNK_CLEARANCE - LEFT_NETS.index(net) * (TRUNK_WIDTH + TRUNK_SPACE)
            return outer - TRUNK_WIDTH, outer
        inner = self.geometry.right + TRUNK_CLEARANCE + RIGHT_NETS.index(net) * (TRUNK_WIDTH + TRUNK_SPACE)
        return inner, inner + TRUNK_WIDTH

    def bottom_routing(self):
        geometry = self.geometry
        low, high = None, None
        for row in range(geometry.rows):
            # a row with active units carries both output buses, so that the outputs see the same bus wiring
            nets = {unit.bottom for unit in self.plan.units if unit.row == row}
            if nets - {"vss"}:
                nets |= {"outp", "outn"}
            for net in BUS_NETS:
                if net not in nets:
                    continue
                y = row * geometry.pitch_y + geometry.bus_y(net)
                trunk = self.trunk_x(net)
                x1 = min(geometry.left, trunk[0])
                x2 = max(geometry.right, trunk[1])
                self.box("met2", x1, y - BUS_WIDTH / 2, x2, y + BUS_WIDTH / 2)
                self.cut("via2", trunk[0] + 0.3, y)
                self.cut("via2", trunk[1] - 0.3, y)
                low = y if low is None else min(low, y)
                high = y if high is None else max(high, y)

        for net in LEFT_NETS + RIGHT_NETS:
            x1, x2 = self.trunk_x(net)
            self.box("met3", x1, low - 0.5, x2, high + 0.5)
            self.label("met3", net, (x1 + x2) / 2, high, x1, high - 0.5, x2, high + 0.5)

    def top_routing(self):
        geometry = self.geometry
        side = geometry.side
        # summing-node trunks sit inside the met3 trunks, so that no summing node crosses a driven node
        trunks = {
            "sump": (geometry.left - TOP_TRUNK_CLEARANCE - TOP_TRUNK_WIDTH, geometry.left - TOP_TRUNK_CLEARANCE),
            "sumn": (geometry.right + TOP_TRUNK_CLEARANCE, geometry.right + TOP_TRUNK_CLEARANCE + TOP_TRUNK_WIDTH),
        }
        spans = {}
        for gap in range(0, geometry.rows - 1):
            net = geometry.gap_net(gap)
            y = gap * geometry.pitch_y + side + (geometry.pitch_y - side) / 2
            x1 = trunks[net][0] if net == "sump" else geometry.left
            x2 = trunks[net][1] if net == "sumn" else geometry.right
            self.box("met4", x1, y - TOP_BUS_WIDTH / 2, x2, y + TOP_BUS_WIDTH / 2)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
        for net, (x1, x2) in trunks.items():
            low, high = spans[net]
            self.box("met4", x1, low - TOP_BUS_WIDTH / 2, x2, high + TOP_BUS_WIDTH / 2)
            self.label("met4", net, (x1 + x2) / 2, high, x1, high - TOP_BUS_WIDTH / 2, x2, high + TOP_BUS_WIDTH / 2)

    def line_routing(self):
        geometry = self.geometry
        side = geometry.side
        half_line = LINE_WIDTH / 2
        reach = VIA4 / 2 + VIA4_MET5_ENCLOSURE

        # trunks run over the ring columns, where they cover only vss plates
        trunks = {}
        for net, place in LINE_NETS.items():
            col = 0 if place["edge"] == "left" else geometry.cols - 1
            centre = col * geometry.pitch_x + side / 2
            trunks[net] = (centre - half_line, centre + half_line)

        spans = {}
        for row in range(geometry.rows):
            units = [unit for unit in self.plan.units if unit.row == row and unit.top in LINE_NETS]
            if not units:
                continue
            nets = {unit.top for unit in units}
            if len(nets) > 1:
                raise plans.PlanError(f"row {row} holds Cin units of both sides ({', '.join(sorted(nets))})")
            net = nets.pop()
            centres = [geometry.origin(unit)[0] + side / 2 for unit in units]
            if LINE_NETS[net]["edge"] == "left":
                x1, x2 = trunks[net][0], max(centres) + reach
            else:
                x1, x2 = min(centres) - reach, trunks[net][1]
            y = row * geometry.pitch_y + side / 2
            self.box("met5", x1, y - half_line, x2, y + half_line)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))

        for net, (low, high) in spans.items():
            x1, x2 = trunks[net]
            self.box("met5", x1, low - half_line, x2, high + half_line)
            self.label("met5", net, (x1 + x2) / 2, high, x1, high - half_line, x2, high + half_line)

    def build(self):
        for unit in self.plan.units:
            self.unit(unit)
        self.bottom_routing()
        self.top_routing()
        self.line_routing()
        return self.layout


def write(plan, path):
    layout = Tiler(plan).build()
    layout.write(str(path))
    return layout
