from dataclasses import dataclass, field

import klayout.db as db

SIDE = 4.34
MARGIN = 0.14
CUT = 0.2
PITCH_X = 6.6
PITCH_Y = 5.82

LAYERS = {
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
}

# D dummy, A active, H top plate on vss but bottom plate on drvp, T plates tied to an unlabelled net
KINDS = {"D": "dummy", "A": "active", "H": "half_tied", "T": "tied_floating"}


@dataclass
class Block:
    grid: list
    origin: tuple = (0.0, 0.0)
    shifts: dict = field(default_factory=dict)
    vss_label: str = "met2"
    second_label: str = None


def ring(rows=5, cols=6):
    """Rows of kind letters from the bottom up, with dummies around an active core."""
    return ["D" * cols] + ["D" + "A" * (cols - 2) + "D" for _ in range(rows - 2)] + ["D" * cols]


def core(rows=3, cols=4):
    return ["A" * cols for _ in range(rows)]


def put(grid, row, col, kind):
    grid = list(grid)
    grid[row] = grid[row][:col] + kind + grid[row][col + 1:]
    return grid


def _box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))


def _label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(x, y)))


def _cut(cell, layer, x, y):
    _box(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def _unit_cell(layout, kind):
    cell = layout.create_cell(f"mim_unit_{KINDS[kind]}")
    half = SIDE / 2
    plate = half + MARGIN
    _box(cell, "capm", -half, -half, half, half)
    _box(cell, "met3", -plate, -plate, plate, plate)

    # top plate contacts under the met4 pad
    for x in (-1.2, -0.4, 0.4, 1.2):
        for y in (-1.2, -0.4, 0.4, 1.2):
            _cut(cell, "via3", x, y)
    _box(cell, "met4", -1.5, -1.5, 1.5, 1.5)
    if kind == "A":
        return cell

    # tab beside the plate, clear of capm, tying met4 down to met3 and on to the met2 shield
    # the H tab is a separate met3 island, so only the top plate reaches vss
    start = plate if kind in "DT" else plate + 0.3
    _box(cell, "met3", start, -0.6, start + 0.6, 0.6)
    _cut(cell, "via3", start + 0.3, 0.25)
    _box(cell, "met4", 1.4, 0.05, start + 0.5, 0.45)
    if kind in "DH":
        _cut(cell, "via2", start + 0.3, -0.25)
    return cell


def _draw(top, block, cells):
    x0, y0 = block.origin
    rows, cols = len(block.grid), len(block.grid[0])
    for row, line in enumerate(block.grid):
        for col, kind in enumerate(line):
            if kind == ".":
                continue
            dx, dy = block.shifts.get((row, col), (0.0, 0.0))
            x, y = x0 + col * PITCH_X + dx, y0 + row * PITCH_Y + dy
            top.insert(db.DCellInstArray(cells[kind].cell_index(), db.DTrans(x, y)))
            if kind in "AH":
                _label(top, "met3_label", "drvp", x - SIDE / 2 - MARGIN / 2, y)
            if kind == "A":
                _label(top, "met4_label", "sump", x, y)

    # met2 shield under the block, tied to vss
    edge = 2 * PITCH_X
    left, bottom = x0 - edge, y0 - edge
    _box(top, "met2", left, bottom, x0 + cols * PITCH_X + edge, y0 + rows * PITCH_Y + edge)
    if block.second_label:
        _label(top, "met2_label", block.second_label, left + 1.0, bottom + 0.5)
    if block.vss_label == "met2":
        _label(top, "met2_label", "vss", left + 0.5, bottom + 0.5)
    else:
        _label(top, "met3_label", "vss", x0 + SIDE / 2 + MARGIN + 0.3, y0 - 0.45)


def write(path, *blocks, cell="ring_caps"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    kinds = {kind for block in blocks for line in block.grid for kind in line if kind in KINDS}
    cells = {kind: _unit_cell(layout, kind) for kind in sorted(kinds)}
    for block in blocks:
        _draw(top, block, cells)
    layout.write(str(path))
    return path


def write_without_capm(path, cell="ring_caps"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    _box(top, "met3", 0, 0, 10, 10)
    _label(top, "met3_label", "vss", 5, 5)
    layout.write(str(path))
    return path
