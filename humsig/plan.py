import json
from dataclasses import asdict, dataclass
from pathlib import Path

NETS = {
    "cin_p": ("sump", "drvp"),
    "cin_n": ("sumn", "drvn"),
    "c1f_p": ("sump", "outp"),
    "c1f_n": ("sumn", "outn"),
    "dummy": ("vss", "vss"),
}
PORTS = ["sump", "sumn", "drvp", "drvn", "outp", "outn", "vss"]
ROLES = ["cin_p", "cin_n", "c1f_p", "c1f_n"]

# three cells about the centre whose centroid is the centre; their mirror images stay empty
TRIPLE = [(2, 0), (-1, 1), (-1, -1)]


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    row: int
    col: int
    role: str

    @property
    def top(self):
        return NETS[self.role][0]

    @property
    def bottom(self):
        return NETS[self.role][1]


@dataclass
class Plan:
    cell: str
    side_um: float
    unit_f: float
    rows: int
    cols: int
    counts: dict
    units: list

    def by_role(self, role):
        return [unit for unit in self.units if unit.role == role]

    def centroid(self, role):
        units = self.by_role(role)
        if not units:
            raise PlanError(f"no units of {role}")
        row = sum(unit.row for unit in units) / len(units)
        col = sum(unit.col for unit in units) / len(units)
        return row - (self.rows - 1) / 2, col - (self.cols - 1) / 2

    def save(self, path):
        data = asdict(self)
        data["units"] = [[unit.row, unit.col, unit.role] for unit in self.units]
        Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
        units = [Unit(int(row), int(col), str(role)) for row, col, role in data.pop("units")]
        plan = Plan(units=units, **data)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlanError(f"{path}: not a placement plan ({error})") from None
    for unit in plan.units:
        if unit.role not in NETS:
            raise PlanError(f"{path}: unknown role '{unit.role}'")
    return plan


def _grid(total):
    """Smallest odd-by-odd core holding total cells plus the centre and triple spares, at most twice as wide as tall."""
    best = None
    for rows in range(3, 101, 2):
        for cols in range(rows, 2 * rows + 1, 2):
            cells = rows * cols
            if cells < total + 3 or (cells - total - 7) % 2:
                continue
            if best is None or cells < best[0] * best[1]:
                best = (rows, cols)
    return best


def common_centroid(choice, cell="int1_caps"):
    counts = {
        "cin_p": choice.cin_units,
        "cin_n": choice.cin_units,
        "c1f_p": choice.c1f_units,
        "c1f_n": choice.c1f_units,
    }
    odd = [role for role in ROLES if counts[role] % 2]
    if len(odd) not in (0, 2):
        raise PlanError(f"cannot centre {len(odd)} odd unit counts ({', '.join(odd)}) in one array")
    total = sum(counts.values())
    rows, cols = _grid(total)
    half_rows, half_cols = (rows - 1) // 2, (cols - 1) // 2

    placed = {}
    remaining = dict(counts)
    if odd:
        placed[(0, 0)] = odd[0]
        for cell_xy in TRIPLE:
            placed[cell_xy] = odd[1]
            placed[(-cell_xy[0], -cell_xy[1])] = "dummy"
        remaining[odd[0]] -= 1
        remaining[odd[1]] -= 3
    else:
        placed[(0, 0)] = "dummy"

    # one of each mirrored pair, row by row; the group furthest behind its share takes the pair
    representatives = [
        (x, y)
        for y in range(0, half_rows + 1)
        for x in range(-half_cols, half_cols + 1)
        if (y > 0 or x > 0) and (x, y) not in placed
    ]
    pairs = {role: remaining[role] // 2 for role in ROLES}
    pairs["dummy"] = len(representatives) - sum(pairs.values())
    if pairs["dummy"] < 0:
        raise PlanError("core grid too small")
    given = {role: 0 for role in pairs}
    for index, cell_xy in enumerate(representatives):
        role = min(pairs, key=lambda r: ((given[r] + 0.5) / pairs[r] if pairs[r] else 2.0, r))
        given[role] += 1
        placed[cell_xy] = role
        placed[(-cell_xy[0], -cell_xy[1])] = role

    units = []
    for row in range(rows + 2):
        for col in range(cols + 2):
            x, y = col - 1 - half_cols, row - 1 - half_rows
            ring = row in (0, rows + 1) or col in (0, cols + 1)
            units.append(Unit(row, col, "dummy" if ring else placed[(x, y)]))

    plan = Plan(cell, choice.side_um, choice.unit_f, rows + 2, cols + 2, counts, units)
    for role in ROLES:
        if len(plan.by_role(role)) != counts[role]:
            raise PlanError(f"{role}: placed {len(plan.by_role(role))} of {counts[role]} units")
    return plan
