import tomllib
from pathlib import Path

import klayout.db as db

from . import mos
from .layers import DBU, GRID

# the node that must see the least junction goes on the drain, which has the fewer columns
SINGLE = {
    "int1_sw_top": ("n", {"drain": "top", "source": "vcm_in", "gate": "g", "bulk": "vss"}),
    "int1_sw_p2": ("n", {"drain": "sum", "source": "top", "gate": "g", "bulk": "vss"}),
    "int1_sw_rsum": ("n", {"drain": "sum", "source": "vcm_in", "gate": "g", "bulk": "vss"}),
    "int1_sw_refn": ("n", {"drain": "bot", "source": "refn", "gate": "g", "bulk": "vss"}),
    "int1_sw_refp": ("p", {"drain": "bot", "source": "refp", "gate": "gb", "bulk": "vdd"}),
}
GATES = {
    "int1_sw_in": {"drain": "bot", "source": "in"},
    "int1_sw_rout": {"drain": "out", "source": "vcm_out"},
    "int1_sw_cmfb": {"drain": "a", "source": "b"},
}
CHOPPER = "int1_sw_chop"
CELLS = list(SINGLE) + list(GATES) + [CHOPPER]

WELL_GAP = 700            # ptap ring to the PMOS ring, nwell 0.52 from the ptap
STUB = 300
LINE = 400
LINE_PITCH = 800
VIA2_PAD = 370


class LayoutError(ValueError):
    pass


def _snap(value):
    return round(value / GRID) * GRID


def _device(sizes, cell, kind):
    try:
        entry = sizes[cell][kind]
        return mos.Mos(kind, float(entry["finger_um"]), float(entry["l"]), entry["fingers"])
    except KeyError as missing:
        raise LayoutError(f"switch sizes: {cell} has no {missing}") from None
    except (TypeError, ValueError) as error:
        raise LayoutError(f"switch sizes: {cell}.{kind}: {error}") from None


def read_sizes(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LayoutError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from None


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.painter = mos.Painter(self.layout, self.top)

    def bridge(self, layer, left, right):
        """Join two buses that lie at the same height."""
        y1, y2 = max(left.bottom, right.bottom), min(left.top, right.top)
        if y2 - y1 <= 0:
            raise LayoutError(f"{layer} buses at different heights")
        return self.painter.box(layer, left.right - 10, y1, right.left + 10, y2)


def single(name, kind, nets, device):
    cell = Cell(name)
    terminals = mos.draw(cell.painter, device)
    label = cell.painter.label
    label("met2", nets["drain"], terminals.drain)
    label("met1", nets["source"], terminals.source)
    label("met1", nets["gate"], terminals.gate)
    label("met1", nets["bulk"], terminals.bulk)
    return cell


def transmission_gate(name, nets, nmos, pmos):
    cell = Cell(name)
    n = mos.draw(cell.painter, nmos)
    offset = n.ring.right + WELL_GAP - mos.ring_box(pmos).left
    p = mos.draw(cell.painter, pmos, offset, 0)

    # both devices stand on the same baseline, so their buses line up
    source = cell.bridge("met1", n.source, p.source)
    drain = cell.bridge("met2", n.drain, p.drain)
    label = cell.painter.label
    label("met2", nets["drain"], drain)
    label("met1", nets["source"], source)
    label("met1", "g", n.gate)
    label("met1", "gb", p.gate)
    label("met1", "vss", n.bulk)
    label("met1", "vdd", p.bulk)
    return cell


def chopper(name, device):
    """Four switches in one ring row: inp-gp (ch), inp-gn (chb), inn-gn (ch), inn-gp (chb)."""
    cell = Cell(name)
    painter = cell.painter
    ring = mos.ring_box(device)
    step = ring.width() - mos.RING_WIDTH
    drawn = [mos.draw(painter, device, index * step, 0) for index in range(4)]
    first, second, third, fourth = drawn

    # inputs on the source buses, gn across the middle pair's drains
    inp = cell.bridge("met1", first.source, second.source)
    inn = cell.bridge("met1", third.source, fourth.source)
    gn = cell.bridge("met2", second.drain, third.drain)

    # gp on met3 from the outer pair's drains, over gn
    pads = []
    for terminals, outward in ((first, -1), (fourth, 1)):
        bus = terminals.drain
        end = bus.left if outward < 0 else bus.right
        x = end + outward * (mos.DRAIN_BUS_END + VIA2_PAD // 2 - mos.VIA // 2)
        pads.append(painter.box("met2", min(end, x - VIA2_PAD // 2), bus.center().y - VIA2_PAD // 2,
                                max(end, x + VIA2_PAD // 2), bus.center().y + VIA2_PAD // 2))
        painter.via2(x, bus.center().y)
    gp = painter.box("met3", pads[0].left, pads[0].bottom, pads[1].right, pads[0].top)

    # clock lines on met3 above the rings, reached by met2 stubs from each gate bar
    base = ring.top + LINE_PITCH
    lines = {"ch": base, "chb": base + LINE_PITCH}
    spans = {"ch": [], "chb": []}
    for terminals, clock in zip(drawn, ("ch", "chb", "ch", "chb")):
        x = _snap(terminals.gate.center().x)
        y = terminals.gate.bottom + mos.GATE_BAR_FOOT + mos.CONTACT // 2
        painter.via1(x, y)
        top = lines[clock]
        painter.box("met2", x - STUB // 2, y - mos.VIA // 2 - 85, x + STUB // 2, top + VIA2_PAD // 2)
        painter.via2(x, top)
        spans[clock].append(x)
    boxes = {}
    for clock, xs in spans.items():
        y = lines[clock]
        boxes[clock] = painter.box("met3", min(xs) - VIA2_PAD // 2, y - LINE // 2, max(xs) + VIA2_PAD // 2, y + LINE // 2)

    bulk = db.Box(first.bulk.left, first.bulk.bottom, fourth.bulk.right, fourth.bulk.top)
    label = painter.label
    label("met1", "inp", inp)
    label("met1", "inn", inn)
    label("met2", "gn", gn)
    label("met3", "gp", gp)
    label("met3", "ch", boxes["ch"])
    label("met3", "chb", boxes["chb"])
    label("met1", "vss", bulk)
    return cell


def build(name, sizes):
    if name in SINGLE:
        kind, nets = SINGLE[name]
        return single(name, kind, nets, _device(sizes, name, kind))
    if name in GATES:
        return transmission_gate(name, GATES[name], _device(sizes, name, "n"), _device(sizes, name, "p"))
    if name == CHOPPER:
        return chopper(name, _device(sizes, name, "n"))
    raise LayoutError(f"unknown switch cell {name!r}")


def write(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in CELLS:
        cell = build(name, sizes)
        path = folder / f"{name}.gds"
        cell.layout.write(str(path))
        written.append(path)
    return written
