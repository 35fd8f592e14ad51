from dataclasses import dataclass

import klayout.db as db

# stand-in until the res_high_po generator lands: terminals and footprint only, no body
MODEL = "sky130_fd_pr__res_high_po"
PITCH_UM = 1.5
HEAD_UM = 1.5


@dataclass(frozen=True)
class Resistor:
    length_um: float
    segments: int = 1
    width_um: float = 0.35


@dataclass
class Terminals:
    one: db.Box
    two: db.Box
    bounds: db.Box


def footprint(resistor):
    return resistor.segments * PITCH_UM + 1.0, resistor.length_um / resistor.segments + 2 * HEAD_UM


def draw(painter, resistor, x0=0, y0=0):
    width, height = footprint(resistor)
    w, h = round(width * 1000 / 5) * 5, round(height * 1000 / 5) * 5
    one = painter.box("met1", x0 + 300, y0 + 300, x0 + 700, y0 + 700)
    far = y0 + h - 700 if resistor.segments % 2 else y0 + 300
    right = x0 + w - 700
    two = painter.box("met1", right, far, right + 400, far + 400)
    return Terminals(one=one, two=two, bounds=db.Box(x0, y0, x0 + w, y0 + h))


def netlist(tag, resistor, one, two, bulk):
    nodes = [one] + [f"{tag}_n{index}" for index in range(1, resistor.segments)] + [two]
    length = resistor.length_um / resistor.segments
    return [f"X{tag}_{index} {nodes[index]} {nodes[index + 1]} {bulk} {MODEL} w={resistor.width_um:g} l={length:g}"
            for index in range(resistor.segments)]
