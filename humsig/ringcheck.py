import argparse
import math
import sys
from bisect import bisect_right
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path
from statistics import median, median_low

import klayout.db as db

METALS = {
    "met2": [(69, 20), (69, 16)],
    "met3": [(70, 20), (70, 16)],
    "met4": [(71, 20), (71, 16)],
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
VIA2 = (69, 44)
VIA3 = (70, 44)
CAPM = (89, 44)

DUMMY_NET = "vss"
REACH = 1.5
TOLERANCE = 0.25
NEIGHBOURS = [(rows, cols) for rows in (-1, 0, 1) for cols in (-1, 0, 1) if rows or cols]


class RingCheckError(Exception):
    pass


@dataclass
class Unit:
    x: float
    y: float
    width: float
    height: float
    dummy: bool
    row: int = None
    col: int = None

    @property
    def on_grid(self):
        return self.row is not None


@dataclass
class Array:
    index: int
    pitch_x: float
    pitch_y: float
    origin: tuple
    units: list

    @property
    def dummies(self):
        return sum(unit.dummy for unit in self.units)

    def position(self, row, col):
        return self.origin[0] + col * self.pitch_x, self.origin[1] + row * self.pitch_y


@dataclass(frozen=True)
class Fault:
    array: int
    row: int
    col: int
    missing: tuple
    x: float
    y: float

    def __str__(self):
        if self.missing is None:
            text = f"active unit at x {_um(self.x)} y {_um(self.y)} um is off the array grid"
        else:
            row, col = self.missing
            text = (
                f"active unit at row {self.row} col {self.col} lacks a neighbour at row {row} col {col}"
                f" (x {_um(self.x)} y {_um(self.y)} um)"
            )
        return f"dummy ring incomplete: array {self.array}: {text}"


def _um(value):
    return f"{round(value, 3) + 0.0:.3f}"


@dataclass
class Result:
    cell: str
    arrays: list
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    @property
    def units(self):
        return sum(len(array.units) for array in self.arrays)

    @property
    def dummies(self):
        return sum(array.dummies for array in self.arrays)

    def summary(self):
        arrays = len(self.arrays)
        return (
            f"dummy ring: pass: {arrays} array{'s' if arrays != 1 else ''}, {self.units} units,"
            f" {self.dummies} dummies in {self.cell}"
        )


def check(gds_path, cell=None):
    layout, top = _open(Path(gds_path), cell)
    units = _units(layout, top)
    if not units:
        raise RingCheckError(f"{gds_path}: cell {top.name} contains no capm ({CAPM[0]}/{CAPM[1]}) units")
    arrays = _arrays(units)
    failures = [fault for array in arrays for fault in _faults(array)]
    return Result(top.name, arrays, failures)


# layout input

def _open(path, name):
    if not path.is_file():
        raise RingCheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise RingCheckError(f"{path}: cannot read as GDS ({reason})") from None

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RingCheckError(f"{path}: no cell named {name}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if not tops:
        raise RingCheckError(f"{path}: layout contains no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise RingCheckError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, layout.cell(tops[0])


def _region(layout, cell, specs):
    region = db.Region()
    for layer, datatype in specs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region


def _texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Texts()

    # only labels drawn in the checked cell name its nets
    shapes = cell.begin_shapes_rec(index)
    shapes.max_depth = 0
    return db.Texts(shapes)


def _units(layout, cell):
    capm = _region(layout, cell, [CAPM]).merged()
    if capm.is_empty():
        return []
    metals = {name: _region(layout, cell, specs) for name, specs in METALS.items()}
    via2 = _region(layout, cell, [VIA2])
    via3 = _region(layout, cell, [VIA3])
    labels = {name: _texts(layout, cell, spec) for name, spec in LABELS.items()}

    # a via3 cut across a capm edge reaches both plates, so it is kept in both sets
    via3_top = via3.overlapping(capm)
    via3_bottom = via3.not_inside(capm)

    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    layers = dict(metals, capm=capm, via2=via2, via3_top=via3_top, via3_bottom=via3_bottom)
    for name, region in layers.items():
        extractor.register(region, name)
        extractor.connect(region)
    for name, texts in labels.items():
        extractor.register(texts, f"{name}_label")
        extractor.connect(metals[name], texts)
    extractor.connect(metals["met2"], via2)
    extractor.connect(via2, metals["met3"])
    extractor.connect(metals["met3"], via3_bottom)
    extractor.connect(via3_bottom, metals["met4"])
    extractor.connect(capm, via3_top)
    extractor.connect(via3_top, metals["met4"])
    extractor.extract_netlist()

    # a dummy has its capm and every met3 piece under it on one net labelled vss
    dummies = set()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net() if circuit else []:
        # labels compare without case, as net names do in SPICE
        names = set()
        for texts in labels.values():
            names.update(text.string.lower() for text in extractor.texts_of_net(net, extractor.layer_of(texts)).each())
        # a vss net that carries another name as well is a short, and holds no dummy
        if names != {DUMMY_NET}:
            continue
        tops = extractor.shapes_of_net(net, capm, True)
        bottoms = extractor.shapes_of_net(net, metals["met3"], True)
        foreign = metals["met3"] - bottoms
        tied = capm.overlapping(tops).overlapping(bottoms).not_overlapping(foreign)
        dummies.update(polygon.bbox() for polygon in tied.each())

    units = []
    for polygon in capm.each():
        box = polygon.bbox()
        centre = box.center()
        units.append(
            Unit(
                centre.x * layout.dbu,
                centre.y * layout.dbu,
                box.width() * layout.dbu,
                box.height() * layout.dbu,
                box in dummies,
            )
        )
    return units


# grouping into arrays

def _pairs(units, reach_x, reach_y):
    buckets = defaultdict(list)
    for index, unit in enumerate(units):
        buckets[(math.floor(unit.x / reach_x), math.floor(unit.y / reach_y))].append(index)
    pairs = []
    for (column, row), members in buckets.items():
        for other_column in (column - 1, column, column + 1):
            for other_row in (row - 1, row, row + 1):
                for j in buckets.get((other_column, other_row), ()):
                    for i in members:
                        if i < j and abs(units[i].x - units[j].x) <= reach_x and abs(units[i].y - units[j].y) <= reach_y:
                            pairs.append((i, j))
    return pairs


def _groups(indices, pairs):
    parent = {index: index for index in indices}

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, j in pairs:
        parent[root(i)] = root(j)
    groups = defaultdict(list)
    for index in indices:
        groups[root(index)].append(index)
    return list(groups.values())


def _mode(values):
    """Median of the largest set of values within 2 % of one another."""
    if not values:
        return None
    values = sorted(values)
    best = (0, 0)
    for start, value in enumerate(values):
        stop = bisect_right(values, value * 1.02, start)
        if stop - start > best[1] - best[0]:
            best = (start, stop)
    return median(values[best[0]:best[1]])


def _pitches(units, members, pairs):
    nearest_x, nearest_y = {}, {}
    for i, j in pairs:
        a, b = units[i], units[j]
        dx, dy = abs(a.x - b.x), abs(a.y - b.y)
        if dx > 0 and dy <= min(a.height, b.height) / 2:
            for index in (i, j):
                nearest_x[index] = min(nearest_x.get(index, dx), dx)
        if dy > 0 and dx <= min(a.width, b.width) / 2:
            for index in (i, j):
                nearest_y[index] = min(nearest_y.get(index, dy), dy)
    pitch_x, pitch_y = _mode(list(nearest_x.values())), _mode(list(nearest_y.values()))

    # a single row, column or unit borrows the spacing of the other axis
    width = median(units[index].width for index in members)
    height = median(units[index].height for index in members)
    if pitch_x is not None:
        gap = pitch_x - width
    elif pitch_y is not None:
        gap = pitch_y - height
    else:
        gap = max(width, height) / 2
    return pitch_x or width + gap, pitch_y or height + gap


def _origin(values, pitch):
    # the low median is one unit's own offset, so at least that unit lands on the grid
    reference = min(values)
    return reference + median_low((value - reference + pitch / 2) % pitch - pitch / 2 for value in values)


def _arrays(units):
    # coarse clusters first, reaching two unit sizes past every edge, then the pitch rule within each
    reach_x = 3 * max(unit.width for unit in units)
    reach_y = 3 * max(unit.height for unit in units)
    pairs = _pairs(units, reach_x, reach_y)
    cluster_of = {}
    clusters = _groups(range(len(units)), pairs)
    for number, cluster in enumerate(clusters):
        for index in cluster:
            cluster_of[index] = number
    cluster_pairs = defaultdict(list)
    for pair in pairs:
        cluster_pairs[cluster_of[pair[0]]].append(pair)

    groups = []
    for number, cluster in enumerate(clusters):
        pitch_x, pitch_y = _pitches(units, cluster, cluster_pairs[number])
        close = [
            (i, j)
            for i, j in cluster_pairs[number]
            if abs(units[i].x - units[j].x) <= REACH * pitch_x and abs(units[i].y - units[j].y) <= REACH * pitch_y
        ]
        for group in _groups(cluster, close):
            members = set(group)
            groups.append((group, [pair for pair in close if pair[0] in members]))

    arrays = []
    for group, group_pairs in groups:
        pitch_x, pitch_y = _pitches(units, group, group_pairs)
        members = [units[index] for index in group]
        arrays.append(_place(members, pitch_x, pitch_y))
    arrays.sort(key=lambda array: (min(unit.x for unit in array.units), min(unit.y for unit in array.units)))
    for number, array in enumerate(arrays, 1):
        array.index = number
    return arrays


def _place(members, pitch_x, pitch_y):
    x0 = _origin([unit.x for unit in members], pitch_x)
    y0 = _origin([unit.y for unit in members], pitch_y)
    for unit in members:
        col = round((unit.x - x0) / pitch_x)
        row = round((unit.y - y0) / pitch_y)
        off_x = unit.x - x0 - col * pitch_x
        off_y = unit.y - y0 - row * pitch_y
        if abs(off_x) <= TOLERANCE * pitch_x + 1e-6 and abs(off_y) <= TOLERANCE * pitch_y + 1e-6:
            unit.row, unit.col = row, col

    # number rows and columns from the lower left unit on the grid
    placed = [unit for unit in members if unit.on_grid]
    first_row = min(unit.row for unit in placed)
    first_col = min(unit.col for unit in placed)
    for unit in placed:
        unit.row -= first_row
        unit.col -= first_col
    origin = (x0 + first_col * pitch_x, y0 + first_row * pitch_y)
    members.sort(key=lambda unit: (unit.y, unit.x))
    return Array(0, pitch_x, pitch_y, origin, members)


def _faults(array):
    occupied = {(unit.row, unit.col) for unit in array.units if unit.on_grid}
    faults = []
    for unit in array.units:
        if unit.dummy:
            continue
        if not unit.on_grid:
            faults.append(Fault(array.index, None, None, None, unit.x, unit.y))
            continue
        for rows, cols in NEIGHBOURS:
            spot = (unit.row + rows, unit.col + cols)
            if spot not in occupied:
                faults.append(Fault(array.index, unit.row, unit.col, spot, *array.position(*spot)))
    return faults


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"dummy ring: error: {message}\n")


def main(argv=None):
    parser = _Parser(
        prog="python3 -m humsig.ringcheck",
        description="Check that every capacitor array in a GDS cell has a complete ring of dummy units.",
    )
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        result = check(args.gds, args.cell)
    except RingCheckError as error:
        print(f"dummy ring: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # exit 2 on any other exception too, so that a crash never reads as a pass or a fail
        print(f"dummy ring: error: {args.gds}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    if result.passed:
        print(result.summary())
        return 0
    for fault in result.failures:
        print(fault)
    return 1


if __name__ == "__main__":
    sys.exit(main())
