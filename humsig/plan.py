import json
from dataclasses import asdict, dataclass
from pathlib import Path

NETS = {
    "cin_p": ("topp", "drvp"),
    "cin_n": ("topn", "drvn"),
    "c1f_p": ("sump", "outp"),
    "c1f_n": ("sumn", "outn"),
    "dummy": ("vss", "vss"),
}
PORTS = ["sump", "sumn", "topp", "topn", "drvp", "drvn", "outp", "outn", "vss"]
ROLES = ["cin_p", "cin_n", "c1f_p", "c1f_n"]

# three cells about the centre whose centroid is the centre; their mirror images stay empty
TRIPLE = [(0, -2), (1, 1), (-1, 1)]

# a Cin group stays in the rows of its own side, because its top plates leave the row on one met5 line
ROW_SIDE = {"cin_p": "p", "cin_n": "n"}
ROLE_OF_SIDE = {side: role for role, side in ROW_SIDE.items()}
C1F_SIDE = {"c1f_p": "p", "c1f_n": "n"}


def row_side(offset):
    """Side of the core row at this offset from the centre row.

    The centre row is p, so that it can take the odd cin_p cell, and rows 1 and 2 either
    way are n for the cin_n triple. Further out the sides alternate.
    """
    distance = abs(offset)
    if distance == 0:
        return "p"
    if distance <= 2:
        return "n"
    return "p" if distance % 2 else "n"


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
    for rows in range(5, 101, 2):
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

    for cell_xy, role in placed.items():
        if role in ROW_SIDE and row_side(cell_xy[1]) != ROW_SIDE[role]:
            raise PlanError(f"{role} placed at {cell_xy} in a row of the other side")

    # one of each mirrored pair, by the side of its row
    representatives = {"p": [], "n": []}
    for y in range(0, half_rows + 1):
        for x in range(-half_cols, half_cols + 1):
            if (y > 0 or x > 0) and (x, y) not in placed:
                representatives[row_side(y)].append((x, y))
    pairs = {role: remaining[role] // 2 for role in ROLES}

    # each side's rows take its Cin, then as much of its C1f as fits, so that a met5 line
    # passes few plates of the other summing node. C1f that does not fit goes to the other side.
    quotas = {side: {role: 0 for role in ROLES + ["dummy"]} for side in representatives}
    for role, side in ROW_SIDE.items():
        room = len(representatives[side])
        if pairs[role] > room:
            raise PlanError(f"{role}: {pairs[role]} pairs do not fit in the {room} pair cells of its rows")
        quotas[side][role] = pairs[role]
    for role, side in C1F_SIDE.items():
        other = "n" if side == "p" else "p"
        own = min(pairs[role], len(representatives[side]) - quotas[side][ROLE_OF_SIDE[side]])
        quotas[side][role] = own
        quotas[other][role] = pairs[role] - own
    for side, cells in representatives.items():
        quotas[side]["dummy"] = len(cells) - sum(quotas[side].values())
        if quotas[side]["dummy"] < 0:
            raise PlanError(f"core grid too small for the {side} rows")

    # row by row, the group furthest behind its share of the side's cells takes the pair
    for side, cells in representatives.items():
        quota = quotas[side]
        given = {role: 0 for role in quota}
        for index, cell_xy in enumerate(cells, start=1):
            candidates = [role for role in quota if given[role] < quota[role]]
            role = max(candidates, key=lambda r: (index * quota[r] / len(cells) - given[r], -list(quota).index(r)))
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
