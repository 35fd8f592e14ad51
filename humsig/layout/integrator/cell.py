from pathlib import Path

import klayout.db as db

from ... import integrator
from ..layers import DBU
from . import floorplan as plan
from . import parts
from .parts import AssemblyError
from .route import PAD, PITCH, STUB, TRACK, Band, Painter, draw_exit, plan_exits, snap

CELL = integrator.CELL

# ports that leave a switch cell towards the array; every other port leaves the other way
ARRAY_SIDE = {"int1_sw_top": ("top", "vcm_in"), "int1_sw_p2": ("sum", "top"), "int1_sw_rsum": ("sum", "vcm_in"),
              "int1_sw_rout": ("out", "vcm_out"), "int1_sw_in": ("bot", "in"), "int1_sw_refp": ("bot", "refp"),
              "int1_sw_refn": ("bot", "refn")}
ARRAY_UP = ("sump", "sumn", "topp", "topn", "outp", "outn", "vss")
SIDE_PAIRS = (("sump", "sumn"), ("topp", "topn"), ("outp", "outn"), ("drvp", "drvn"))
OTA_DOWN_TRUNKS = {"vcm_in": "B1", "vdd": "B2", "vss": "B2", "ibias": "B2"}
OTA_RIGHT = ("p1", "p1b", "vcm_out")
OTA_LEFT = ("p2", "p2b")


def um(value):
    return snap(value / DBU)


class Assembly:
    def __init__(self, folder, unlabelled=()):
        folder = Path(folder)
        self.parts = {name: parts.read(folder / f"{name}.gds", name, [port for port in ports if port not in unlabelled])
                      for name, ports in integrator.CELLS.items()}
        self.instances = {item.name: item for item in integrator.instances()}
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(CELL)
        self.painter = Painter(self.layout, self.top)
        self.cells = {}
        self.placed = {}
        self.labels = []

    def cell_index(self, name):
        if name not in self.cells:
            target = self.layout.create_cell(name)
            target.copy_tree(self.parts[name].cell)
            self.cells[name] = target.cell_index()
        return self.cells[name]

    def place(self, instance, trans):
        cell = self.instances[instance].cell
        self.top.insert(db.CellInstArray(self.cell_index(cell), trans))
        self.placed[instance] = trans
        return self.parts[cell].bbox.transformed(trans)

    def net(self, instance, port):
        return self.instances[instance].nets[port]

    # rows of small cells
    def row(self, entries, base, flipped):
        """Place (instance, cell, x) with the outline's edge nearest the array on base; n side mirrored."""
        boxes = []
        for name, cell, x in entries:
            bbox = self.parts[cell].bbox
            x = um(x)
            for tag, sign in (("p", 1), ("n", -1)):
                instance = name if name in self.instances else f"{name}_{tag}"
                if instance in self.placed or instance not in self.instances:
                    continue
                centre = sign * x
                if flipped:
                    # the outline's top sits on base, turned upside down
                    rotation = db.Trans.M0 if sign > 0 else db.Trans.R180
                    dy = base + bbox.bottom
                else:
                    rotation = db.Trans.R0 if sign > 0 else db.Trans.M90
                    dy = base - bbox.bottom
                dx = snap(centre - bbox.center().x if sign > 0 else centre + bbox.center().x)
                dy = snap(dy)
                boxes.append(self.place(instance, db.Trans(rotation, db.Vector(dx, dy))))
        return boxes

    def exits(self, instance, bands):
        cell = self.instances[instance].cell
        part = self.parts[cell]
        toward = ARRAY_SIDE.get(cell, ())
        requests = [(port, -1 if port in toward else 1) for port in integrator.CELLS[cell]]
        trans = self.placed[instance]
        for item in plan_exits(part, requests):
            start = draw_exit(self.painter, item, part.pin(item.net).layer, trans)
            net = self.net(instance, item.net)
            going = (trans * db.Point(0, item.direction) - trans * db.Point(0, 0)).y
            bands[going > 0].drop(self.painter, net, start.x, start.y)

    def edge_label(self, layer, net, x, y):
        self.labels.append((layer, net, db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)))


def _landing(ota, trans, pins, lane=None):
    """Extend met2 pins of the OTA sideways, each by the same length, to where a via stack clears its met3.

    pins holds (pin, outward) pairs; a side pair so lands on mirrored points. With lane, the OTA's height
    in its own frame that a met4 wire runs down to from the landing, the wire must pass over no met3.
    """
    for step in range(0, 20000, 50):
        found = []
        for pin, outward in pins:
            box = pin.box
            y = box.center().y
            start = box.right if outward > 0 else box.left
            x = start + outward * (step + PAD // 2)
            wire = db.Box(min(start, x) - PAD // 2, y - box.height() // 2, max(start, x) + PAD // 2,
                          y + box.height() // 2)
            pad = db.Region(db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)).sized(450)
            if not (db.Region(wire).sized(200) & (ota.metal["met2"] - db.Region(pin.polygon))).is_empty():
                raise AssemblyError(f"int1_ota: no room for a via stack on pin {pin.net}")
            if not (pad & ota.metal["met3"]).is_empty() or not (pad & ota.metal["met4"]).is_empty():
                break
            if lane is not None:
                wire_down = db.Region(db.Box(x - TRACK // 2, lane, x + TRACK // 2, y)).sized(300)
                if not (wire_down & ota.metal["met3"]).is_empty():
                    break
            found.append((wire.transformed(trans), trans * db.Point(x, y)))
        if len(found) == len(pins):
            return found
    raise AssemblyError(f"int1_ota: no room for a via stack on pins {' '.join(pin.net for pin, _ in pins)}")


def _trunk(ota, pin):
    return pin.box


def build(folder, unlabelled=()):
    asm = Assembly(folder, unlabelled)
    painter = asm.painter
    caps, ota = asm.parts["int1_caps"], asm.parts["int1_ota"]

    # array on the axis between its summing-node trunks
    sump, sumn = caps.pin("sump").mark.center(), caps.pin("sumn").mark.center()
    axis = snap((sump.x + sumn.x) / 2)
    array = asm.place("CAPS", db.Trans(db.Vector(-axis, 0)))

    b1 = Band(array.top + um(plan.MARGIN), 1, plan.BAND_B1, {net: um(0.8) for net in plan.GAPS})
    zone = um(plan.EXIT_ZONE)
    row_b = b1.end + zone
    b_boxes = asm.row(list(plan.ROW_B.items() and [(name, cell, x) for name, (cell, x) in plan.ROW_B.items()]) +
                      [plan.INVERTER], row_b, False)
    b2 = Band(max(box.top for box in b_boxes) + zone, 1, plan.BAND_B2)
    ota_bottom = b2.end + um(plan.MARGIN)
    ota_trans = db.Trans(db.Vector(0, ota_bottom - ota.bbox.bottom))
    asm.place("OTA", ota_trans)

    d1 = Band(array.bottom - um(plan.MARGIN), -1, plan.BAND_D1)
    row_d = d1.end - zone
    d_boxes = asm.row([(name, cell, x) for name, (cell, x) in plan.ROW_D.items()], row_d, True)
    d2 = Band(min(box.bottom for box in d_boxes) - zone, -1, plan.BAND_D2)
    bands = {"B1": b1, "B2": b2, "D1": d1, "D2": d2}

    # side columns and the outer edge
    extent = max(max(abs(box.left), abs(box.right)) for box in b_boxes + d_boxes +
                 [array, ota.bbox.transformed(ota_trans)])
    side = extent + um(plan.SIDE_GAP)
    columns = {net: -(side + index * PITCH) for index, net in enumerate(plan.LEFT_COLUMNS)}
    columns.update({net: side + index * PITCH for index, net in enumerate(plan.RIGHT_COLUMNS)})
    edge = side + max(len(plan.LEFT_COLUMNS), len(plan.RIGHT_COLUMNS)) * PITCH + PITCH

    # small cells
    for name in asm.placed:
        if name in ("CAPS", "OTA"):
            continue
        row_bands = {True: b2, False: b1} if name in _names(plan.ROW_B, plan.INVERTER) else {True: d1, False: d2}
        asm.exits(name, row_bands)

    # array trunks straight out of its top and bottom edges, a side pair from the same height
    trunks = {}
    for net in integrator.CELLS["int1_caps"]:
        if net in caps.pins:
            pin = caps.pin(net)
            box = pin.span(pin.mark.center().x).transformed(asm.placed["CAPS"])
            trunks[net] = (pin, box, box.top - PAD if net in ARRAY_UP else box.bottom + PAD)
    for p, n in SIDE_PAIRS:
        if p in trunks and n in trunks:
            pick = min if p in ARRAY_UP else max
            start = pick(trunks[p][2], trunks[n][2])
            trunks[p], trunks[n] = trunks[p][:2] + (start,), trunks[n][:2] + (start,)
    mirrored = {p: n for p, n in SIDE_PAIRS}
    mirrored.update({n: p for p, n in SIDE_PAIRS})
    for net, (pin, box, end) in trunks.items():
        x = snap(box.center().x)
        band = b1 if net in ARRAY_UP else d1
        y = band.y(net)
        # shapes on the array's own trunk columns are tagged apart, since the array sets their columns
        owner = f"{net}@array"
        if pin.layer == "met4":
            width = pin.mark.transformed(asm.placed["CAPS"])
            painter.box("met4", width.left, min(y, end), width.right, max(y, end) + TRACK // 2, owner)
            band.reach(net, x)
        elif pin.layer == "met3":
            band.drop(painter, net, x, end, owner)
        elif pin.layer == "met5":
            painter.box("met5", x - 800, min(y, end), x + 800, max(y, end), owner)
            painter.stack(x, y, "met4", "met5", owner)
            band.reach(net, x)
        else:
            raise AssemblyError(f"int1_caps: port {net} on {pin.layer}, where no trunk can leave the array")
        if mirrored.get(net) in trunks:
            # the track of a side pair spans both trunk columns mirrored, so the two tracks are mirror images
            other = trunks[mirrored[net]][1]
            band.reach(net, -snap(other.center().x))

    # OTA: summing nodes from its met2 input pins, down over the OTA on met4
    below = ota_bottom - 700
    landed = _landing(ota, ota_trans, [(ota.pin("inp"), -1), (ota.pin("inn"), 1)], ota.bbox.bottom)
    for port, (wire, point) in zip(("inp", "inn"), landed):
        net = asm.net("OTA", port)
        painter.box("met2", wire.left, wire.bottom, wire.right, wire.top, net)
        painter.stack(point.x, point.y, "met2", "met4", net)
        painter.box("met4", point.x - TRACK // 2, below, point.x + TRACK // 2, point.y, net)
        painter.stack(point.x, below, "met3", "met4", net)
        b1.drop(painter, net, point.x, below)

    # trunks that end near the OTA's bottom edge run straight on down
    for port, band_name in OTA_DOWN_TRUNKS.items():
        pin = ota.pin(port)
        box = pin.span(pin.mark.center().x).transformed(ota_trans)
        x = box.center().x
        lane = db.Box(x - STUB // 2, ota.bbox.transformed(ota_trans).bottom - 10, x + STUB // 2, box.bottom)
        others = (ota.metal["met3"] - db.Region(pin.polygon)).transformed(ota_trans)
        if not (db.Region(lane).sized(400) & others).is_empty():
            raise AssemblyError(f"int1_ota: trunk of {port} cannot run down out of the cell")
        bands[band_name].drop(painter, port, x, box.bottom + PAD)

    # outputs from the higher foot of their two trunks, down over the OTA
    feet = {port: ota.pin(port).span(ota.pin(port).mark.center().x).transformed(ota_trans) for port in ("outp", "outn")}
    out_foot = max(box.bottom for box in feet.values()) + PAD
    for port, box in feet.items():
        x = box.center().x
        painter.stack(x, out_foot, "met3", "met4", port)
        painter.box("met4", x - TRACK // 2, below, x + TRACK // 2, out_foot, port)
        painter.stack(x, below, "met3", "met4", port)
        b1.drop(painter, port, x, below)

    # chopper clocks up past the output feet and out to the edge
    for port, sign in (("ch", 1), ("chb", -1)):
        pin = ota.pin(port)
        box = pin.span(pin.mark.center().x).transformed(ota_trans)
        x, y = box.center().x, box.top - PAD
        level = out_foot + um(3.0)
        painter.stack(x, y, "met3", "met4", port)
        painter.box("met4", x - TRACK // 2, y, x + TRACK // 2, level + TRACK // 2, port)
        painter.box("met4", min(x, sign * edge), level - TRACK // 2, max(x, sign * edge), level + TRACK // 2, port)
        asm.edge_label("met4", port, sign * edge, level)

    # reset up from its met2 pin, below the chopper clocks' level, and out to its side column
    (wire, point), = _landing(ota, ota_trans, [(ota.pin("rst"), -1)])
    painter.box("met2", wire.left, wire.bottom, wire.right, wire.top, "rst")
    painter.stack(point.x, point.y, "met2", "met4", "rst")
    level = out_foot + um(2.0)
    column = columns["rst"]
    painter.box("met4", point.x - TRACK // 2, point.y, point.x + TRACK // 2, level + TRACK // 2, "rst")
    painter.box("met4", column - PAD // 2, level - TRACK // 2, point.x + TRACK // 2, level + TRACK // 2, "rst")
    painter.stack(column, level, "met3", "met4", "rst")
    b2.drop(painter, "rst", column, level)

    # clocks and vcm_out out to the side columns
    for port in OTA_RIGHT + OTA_LEFT:
        pin = ota.pin(port)
        box = pin.span(pin.mark.center().x).transformed(ota_trans)
        x = box.center().x
        y = box.top - PAD if port in ("p1", "p1b") else box.bottom + PAD
        column = columns[port]
        painter.stack(x, y, "met3", "met4", port)
        painter.box("met4", min(x, column) - PAD // 2, y - TRACK // 2, max(x, column) + PAD // 2, y + TRACK // 2, port)
        painter.stack(column, y, "met3", "met4", port)
        band = b1 if port == "vcm_out" else d2
        band.drop(painter, port, column, y)
        asm.edge_label("met3", port, column, band.y(port))

    # supplies between the bands
    for net in ("vdd", "vss"):
        column = columns[net]
        low, high = d2.y(net), b2.y(net)
        painter.box("met3", column - STUB // 2, low, column + STUB // 2, high, net)
        for band in (d2, b2) + ((b1,) if net == "vss" else ()):
            painter.stack(column, band.y(net), "met3", "met4", net)
            band.reach(net, column)
        asm.edge_label("met3", net, column, low + PAD)

    for band_name, net, sign in plan.EDGE_PORTS:
        band = bands[band_name]
        band.reach(net, sign * edge)
        asm.edge_label("met4", net, sign * edge, band.y(net))

    for band in bands.values():
        band.draw(painter)
    for layer, net, box in asm.labels:
        painter.label(layer, net, box)
    return asm


def _names(row, inverter):
    names = set()
    for name in list(row) + [inverter[0]]:
        names.update({name, f"{name}_p", f"{name}_n"})
    return names


def write(folder, out, unlabelled=()):
    asm = build(folder, unlabelled)
    path = Path(out) / "gds" / f"{CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    asm.layout.write(str(path))
    return path, asm
