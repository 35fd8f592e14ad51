from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..layers import DBU, LAYERS

METALS = ("met1", "met2", "met3", "met4", "met5")


class AssemblyError(ValueError):
    pass


@dataclass
class Pin:
    net: str
    layer: str
    point: db.Point
    polygon: db.Polygon
    marker: db.Box = None

    @property
    def box(self):
        return self.polygon.bbox()

    @property
    def mark(self):
        """The pin shape under the label, or the label point alone."""
        return self.marker or db.Box(self.point, self.point)

    def span(self, x):
        """The pin's metal along a vertical line at x, as a box."""
        return (db.Region(self.polygon) & db.Region(db.Box(x - 1, -10**9, x + 1, 10**9))).bbox()


@dataclass
class Part:
    """A cell read from its GDS: its layout, outline, pins and metal, in its own database units."""
    name: str
    layout: db.Layout
    cell: db.Cell
    bbox: db.Box
    pins: dict = field(default_factory=dict)
    metal: dict = field(default_factory=dict)

    def pin(self, net):
        try:
            return self.pins[net][0]
        except KeyError:
            raise AssemblyError(f"{self.name} has no label {net!r} on metal") from None


def read(path, name, ports):
    path = Path(path)
    if not path.is_file():
        raise AssemblyError(f"{name}: no layout at {path}; build it first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AssemblyError(f"{name}: cannot read {path} ({str(error).splitlines()[0]})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise AssemblyError(f"{name}: {path} has a database unit of {layout.dbu} um, not {DBU}")
    cell = layout.cell(name)
    if cell is None:
        raise AssemblyError(f"{name}: {path} holds no cell of that name")

    part = Part(name, layout, cell, cell.bbox())
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        part.metal[metal] = region
        index = layout.find_layer(*LAYERS[metal + ".pin"])
        markers = [] if index is None else [shape.bbox() for shape in cell.shapes(index).each() if shape.is_box()]
        for purpose in (".label", ".pin"):
            index = layout.find_layer(*LAYERS[metal + purpose])
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                net = shape.text.string
                point = shape.text.trans.disp
                if any(pin.point == point for pin in part.pins.get(net, [])):
                    continue
                found = [polygon for polygon in region.each() if polygon.inside(point)]
                if not found:
                    raise AssemblyError(f"{name}: label {net} at ({point.x * DBU:g}, {point.y * DBU:g}) um "
                                        f"lies on no {metal}")
                marker = next((box for box in markers if box.contains(point)), None)
                part.pins.setdefault(net, []).append(Pin(net, metal, point, found[0], marker))

    missing = [port for port in ports if port not in part.pins]
    if missing:
        raise AssemblyError(f"{name}: {path} labels no {' '.join(missing)}")
    return part
