import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..benches import BenchError, run_ngspice
from . import CELLS, LENGTH_UM, SwitchError, resistance, schematic

FINGER_WIDTHS_UM = (0.5, 0.6, 0.7, 0.8, 0.9, 1.2, 1.5, 1.8, 2.0, 2.2, 2.5, 2.8, 3.2, 3.5, 4.0)
GATE_RATIOS = (1.0, 1.5, 2.0, 3.0)
# a size within this fraction of the least total width counts as least, and the fewest fingers win
WIDTH_SLACK = 0.1
MOST_FINGERS = 200
JOBS = 2


@dataclass(frozen=True)
class Worst:
    ohm: float
    corner: str
    level: float


@dataclass(frozen=True)
class Choice:
    sizes: dict
    worst: Worst


def worst(entries):
    """The greatest resistance of (ohm, corner, level) entries, the first of equals."""
    found = None
    for ohm, corner, level in entries:
        if not math.isfinite(ohm) or ohm <= 0:
            raise SwitchError(f"{corner} at {level:g} V: {ohm!r} is not a resistance")
        if found is None or ohm > found.ohm:
            found = Worst(float(ohm), corner, float(level))
    if found is None:
        raise SwitchError("no resistance to pick a worst from")
    return found


def least_fingers(worst_ohm, limit_ohm, most=MOST_FINGERS):
    """The fewest parallel fingers that bring a finger's worst resistance within the limit."""
    if not limit_ohm > 0:
        raise SwitchError(f"the limit {limit_ohm!r} ohm is not a resistance")
    count = max(1, math.ceil(worst_ohm / limit_ohm))
    # ceil can land one short where the quotient rounds down
    while worst_ohm / count > limit_ohm:
        count += 1
    if count > most:
        raise SwitchError(f"{count} fingers would be needed, more than {most}")
    return count


def widths(kind):
    least = resistance.least_width_um(kind, LENGTH_UM)
    return tuple(dict.fromkeys((least,) + tuple(width for width in FINGER_WIDTHS_UM if width > least)))


def _size(count, width):
    return {"fingers": int(count), "finger_um": float(width), "l": LENGTH_UM}


def _fewest(candidates):
    """The candidate (total width, fingers, choice) of fewest fingers within the slack of the least width."""
    least = min(total for total, _, _ in candidates)
    near = [entry for entry in candidates if entry[0] <= least * (1 + WIDTH_SLACK) + 1e-9]
    return min(near, key=lambda entry: (entry[1], entry[0]))[2]


def pick_single(table, kind, width_list, limit_ohm):
    """Least total width of one device kind; table[corner][(kind, width)] holds (level, ohm) pairs."""
    candidates = []
    for width in width_list:
        finger = worst((ohm, corner, level) for corner, rows in table.items() for level, ohm in rows[(kind, width)])
        try:
            count = least_fingers(finger.ohm, limit_ohm)
        except SwitchError:
            continue
        candidates.append((count * width, count,
                           Choice({kind: _size(count, width)}, Worst(finger.ohm / count, finger.corner, finger.level))))
    if not candidates:
        raise SwitchError(f"no {kind} device of up to {MOST_FINGERS} fingers meets {limit_ohm:.4g} ohm")
    return _fewest(candidates)


def pick_gate(table, width_list, ratios, limit_ohm):
    """Least total width of a transmission gate, pmos fingers at a ratio of the nmos fingers."""
    candidates = []
    corners = list(table)
    for width in width_list:
        rows_n = [table[corner][("n", width)] for corner in corners]
        rows_p = [table[corner][("p", width)] for corner in corners]
        for rows in rows_n + rows_p:
            worst((ohm, "", level) for level, ohm in rows)
        levels = [level for rows in rows_n for level, _ in rows]
        where = [corner for corner, rows in zip(corners, rows_n) for _ in rows]
        if [level for rows in rows_p for level, _ in rows] != levels:
            raise SwitchError("the nmos and pmos tables hold different levels")
        conductance_n = 1 / np.array([ohm for rows in rows_n for _, ohm in rows])
        conductance_p = 1 / np.array([ohm for rows in rows_p for _, ohm in rows])
        for ratio in ratios:
            for count_n in range(1, MOST_FINGERS + 1):
                count_p = max(1, round(ratio * count_n))
                ohms = 1 / (count_n * conductance_n + count_p * conductance_p)
                index = int(np.argmax(ohms))
                if ohms[index] > limit_ohm:
                    continue
                sizes = {"n": _size(count_n, width), "p": _size(count_p, width)}
                candidates.append(((count_n + count_p) * width, count_n + count_p,
                                   Choice(sizes, Worst(float(ohms[index]), where[index], levels[index]))))
                break
    if not candidates:
        raise SwitchError(f"no transmission gate of up to {MOST_FINGERS} nmos fingers meets {limit_ohm:.4g} ohm")
    return _fewest(candidates)


# sweeps

def finger_deck(corner, width_lists, levels, offsets):
    header = kit.header(corner.process, corner.temp, corner.vdd, corner.passives)
    body, probes = [], []
    for kind, width_list in width_lists.items():
        gate = "vdd" if kind == "n" else "0"
        for index, width in enumerate(width_list):
            probe = f"{kind}{index}"
            body.append(f"v{probe} lp m{probe} dc 0")
            body.append(schematic.bare(f"{probe}", kind, f"m{probe}", "lv", gate, width, LENGTH_UM))
            probes.append(probe)
    title = f"switch fingers at {corner.name}, written by humsig switches"
    return resistance.deck(title, header, body, probes, levels, corner.vdd, offsets=offsets), probes


def cells_deck(corner, folder, levels, offsets):
    header = kit.header(corner.process, corner.temp, corner.vdd, corner.passives)
    body, probes = [], {}
    for index, (name, cell) in enumerate(CELLS.items()):
        body.append(f'.include "{Path(folder) / f"{name}.spice"}"')
        lines, found = resistance.instances(cell, f"c{index}", corner.vdd)
        body += lines
        probes[name] = found
    title = f"switch cells at {corner.name}, written by humsig switches"
    every = [probe for found in probes.values() for probe in found]
    return resistance.deck(title, header, body, every, levels, corner.vdd, offsets=offsets), probes


def _run(deck_text, probes, levels, offsets, folder, stem):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{stem}.sp"
    path.write_text(deck_text)
    try:
        output = run_ngspice(path, folder / f"{stem}.log")
    except BenchError as error:
        raise SwitchError(str(error)) from None
    return resistance.read(output, probes, levels, offsets)


def _finger_job(corner, width_lists, levels, offsets, folder):
    text, probes = finger_deck(corner, width_lists, levels, offsets)
    return _run(text, probes, levels, offsets, Path(folder), f"fingers_{corner.name}")


def _cells_job(corner, netlists, levels, offsets, folder):
    text, probes = cells_deck(corner, netlists, levels, offsets)
    every = [probe for found in probes.values() for probe in found]
    vcm_in, ohms = _run(text, every, levels, offsets, Path(folder), f"cells_{corner.name}")
    return vcm_in, {name: {probe: ohms[probe] for probe in found} for name, found in probes.items()}


def _side_by_side(job, corner_list, arguments, jobs):
    # at most two ngspice runs at once, one thread each
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, JOBS, len(corner_list)))) as pool:
        futures = [pool.submit(job, corner, *arguments) for corner in corner_list]
        return [future.result() for future in futures]


def _table(cell, targets, levels, corner_list, results, width_lists):
    table = {}
    for corner, (vcm_in, ohms) in zip(corner_list, results):
        chosen = resistance.cell_levels(cell, targets.passed(cell), levels, vcm_in, targets.offsets)
        rows = {}
        for kind, width_list in width_lists.items():
            for number, width in enumerate(width_list):
                row = ohms[f"{kind}{number}"]
                rows[(kind, width)] = [(level, resistance.at(row, index)) for level, index in chosen]
        table[corner.name] = rows
    return table


@dataclass(frozen=True)
class Sized:
    cell: str
    sizes: dict
    predicted: Worst
    confirmed: Worst
    limit_ohm: float
    load_f: float
    target: float
    pole: bool

    @property
    def rc_ns(self):
        return self.confirmed.ohm * self.load_f * 1e9

    @property
    def pole_hz(self):
        return 1 / (2 * math.pi * self.confirmed.ohm * self.load_f)

    @property
    def margin_pct(self):
        return (self.limit_ohm / self.confirmed.ohm - 1) * 100


def corner_entries(cell, targets, levels, corner, vcm_in, by_cell):
    """(ohm, corner, level) of a cell's drawn netlist over its paths and levels at one corner."""
    chosen = resistance.cell_levels(cell, targets.passed(cell), levels, vcm_in, targets.offsets)
    return [(resistance.at(row, index), corner.name, level)
            for row in by_cell[cell.name].values() for level, index in chosen]


def confirmed_worst(cell, targets, levels, corner_list, results):
    """Worst on-resistance of a cell's drawn netlist over its paths, levels and corners."""
    return worst(entry for corner, (vcm_in, by_cell) in zip(corner_list, results)
                 for entry in corner_entries(cell, targets, levels, corner, vcm_in, by_cell))


def series_worst(per_corner):
    """The greatest sum of (corner, ohm, ohm) entries, as Worst with no level, the first of equals."""
    return worst((first + second, corner, float("nan")) for corner, first, second in per_corner)


def sampling(targets, levels, corner_list, results):
    """The input gate and the top-plate switch in series with Cin at each corner, against the sampling target.

    Their worst corners lie apart (the gate at the cold ones, the switch where vcm_in is highest),
    so each is sized alone and the sum is held here.
    """
    def corner_worst(name, corner, vcm_in, by_cell):
        return worst(corner_entries(CELLS[name], targets, levels, corner, vcm_in, by_cell)).ohm

    per_corner = [(corner.name, corner_worst("int1_sw_in", corner, vcm_in, by_cell),
                   corner_worst("int1_sw_top", corner, vcm_in, by_cell))
                  for corner, (vcm_in, by_cell) in zip(corner_list, results)]
    found = series_worst(per_corner)
    rc_ns = found.ohm * targets.cin_f * 1e9
    if rc_ns > targets.targets["sampling_rc_ns"]:
        raise SwitchError(f"the input gate and the top-plate switch in series reach {rc_ns:.2f} ns with Cin at "
                          f"{found.corner}, above {targets.targets['sampling_rc_ns']:g} ns")
    return rc_ns, found.corner


def size_all(targets, corner_list, out, jobs=JOBS, command="humsig switches"):
    out = Path(out)
    runs = out / "switches" / "runs"
    levels = resistance.sweep_levels(targets.ranges)
    width_lists = {kind: widths(kind) for kind in ("n", "p")}

    # one finger of every width at every corner
    finger_results = _side_by_side(_finger_job, corner_list, (width_lists, levels, targets.offsets, runs), jobs)
    picks = {}
    for name, cell in CELLS.items():
        table = _table(cell, targets, levels, corner_list, finger_results, width_lists)
        limit = targets.limit_ohm(cell)
        if len(cell.kinds) == 2:
            picks[name] = pick_gate(table, width_lists["n"], GATE_RATIOS, limit)
        else:
            kind = cell.kinds[0]
            picks[name] = pick_single(table, kind, width_lists[kind], limit)

    # the drawn cells, every finger an instance, at every corner
    netlists = out / "spice"
    schematic.write_all({name: pick.sizes for name, pick in picks.items()}, netlists, command)
    cell_results = _side_by_side(_cells_job, corner_list, (netlists.resolve(), levels, targets.offsets, runs), jobs)
    sized = []
    for name, cell in CELLS.items():
        confirmed = confirmed_worst(cell, targets, levels, corner_list, cell_results)
        sized.append(Sized(name, picks[name].sizes, picks[name].worst, confirmed, targets.limit_ohm(cell),
                           targets.load_f(cell), targets.targets[cell.target], cell.pole))
    vcm = {corner.name: vcm_in for corner, (vcm_in, _) in zip(corner_list, cell_results)}
    return sized, vcm, sampling(targets, levels, corner_list, cell_results)


# records

def _value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        text = f"{value:.6g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    return str(value)


def figure(entry):
    if entry.pole:
        return f"pole {entry.pole_hz / 1e6:.1f} MHz", f"{entry.target / 1e6:g} MHz"
    return f"R x C {entry.rc_ns:.2f} ns", f"{entry.target:g} ns"


def size_text(sizes):
    return ", ".join(f"{kind} {size['fingers']} x {size['finger_um']:g} um" for kind, size in sizes.items())


def write_sizes(sized, vcm, path, source, series=None):
    lines = [f"# written by humsig switches from {source}; rerun it rather than editing", ""]
    for entry in sized:
        cell = CELLS[entry.cell]
        lines.append(f"[{entry.cell}]")
        lines += [f"{kind} = {_value(size)}" for kind, size in entry.sizes.items()]
        lines += [f"worst_ohm = {_value(entry.confirmed.ohm)}", f"worst_corner = {_value(entry.confirmed.corner)}",
                  f"worst_level_v = {_value(round(entry.confirmed.level, 4))}", f"load_f = {_value(entry.load_f)}",
                  f"rc_ns = {_value(entry.rc_ns)}"]
        if entry.pole:
            lines += [f"pole_hz = {_value(entry.pole_hz)}", f"target_{cell.target} = {_value(entry.target)}"]
        else:
            lines.append(f"target_{cell.target} = {_value(entry.target)}")
        lines += [f"margin_pct = {_value(round(entry.margin_pct, 2))}", ""]
    if series is not None:
        lines += ["[sampling]", f"rc_ns = {_value(series[0])}", f"corner = {_value(series[1])}", ""]
    lines.append("[vcm_in]")
    lines += [f"{name} = {_value(round(level, 4))}" for name, level in vcm.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def rows(sized):
    found = []
    for entry in sized:
        value, target = figure(entry)
        found.append((entry.cell, size_text(entry.sizes), f"{entry.confirmed.ohm / 1e3:.3g}", entry.confirmed.corner,
                      f"{entry.confirmed.level:.3f}", value, target,
                      f"{entry.margin_pct:.1f} %"))
    return found


HEADER = ("cell", "size", "worst R (kohm)", "corner", "level (V)", "figure", "target", "margin")
