import re

from .. import kit
from ..benches import BenchError, read_values
from . import SINGLE_LEVELS, SwitchError

PROBE_V = 1e-3
OFF_S = 1e-15
POINTS = 41

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
BULK = {"n": "0", "p": "vdd"}

# the vcm_in replica of the architecture document (section Levels): VDD less the source-gate
# voltage of a diode-connected pfet_01v8 of W/L = 100/0.5 at 10 uA, less 0.2 V for the tail
REPLICA_W_UM = 100.0
REPLICA_L_UM = 0.5
REPLICA_A = 10e-6
TAIL_V = 0.2

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def grid(low, high, points=POINTS):
    if points < 2 or not high > low:
        raise SwitchError(f"cannot lay {points} points from {low:g} V to {high:g} V")
    return [round(low + (high - low) * step / (points - 1), 6) for step in range(points)]


def sweep_levels(ranges):
    """Every range at POINTS points and the single levels, rising, each once."""
    levels = set(SINGLE_LEVELS.values())
    for low, high in ranges.values():
        levels.update(grid(low, high))
    return sorted(levels)


def cell_levels(cell, passed, levels, vcm_in=None, offsets=(0.0,)):
    """The points that a cell passes at one corner, as (level, index into a probe's row).

    A row holds the vcm_in points first, one for each offset above the replica's vcm_in, and then
    the swept levels. A vcm_in switch passes the swept levels below its own point and the point
    itself, which may lie above the range when the corner's vcm_in does.
    """
    low, high = passed
    count = len(offsets)
    inside = [(level, count + index) for index, level in enumerate(levels) if low - 1e-9 <= level <= high + 1e-9]
    if not inside:
        raise SwitchError(f"{cell.name}: no swept level lies within {low:g} V to {high:g} V")
    if cell.levels != "vcm_in_v":
        return inside
    if vcm_in is None:
        raise SwitchError(f"{cell.name}: the corner's vcm_in is not known")
    if not 0 <= cell.above < count:
        raise SwitchError(f"{cell.name}: no vcm_in offset number {cell.above}")
    top = vcm_in + offsets[cell.above]
    return [entry for entry in inside if entry[0] < top] + [(top, cell.above)]


def least_width_um(kind, length_um):
    """The least finger width that the kit's bins cover at this length."""
    path = kit.model_library().parent / "continuous" / "models_fet.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SwitchError(f"cannot read {path} ({error.strerror})") from None
    prefix = {"n": "nshort_model", "p": "pshort_model"}[kind]
    cards = re.findall(rf"^\.model\s+{prefix}\.\d+\s+[np]mos\s*\n((?:\+.*\n)+)", text, re.MULTILINE)
    widths = []
    for card in cards:
        numbers = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", card))
        try:
            lmin, lmax, wmin = (float(numbers[key]) * 1e6 for key in ("lmin", "lmax", "wmin"))
        except KeyError:
            continue
        if lmin - 1e-9 <= length_um < lmax - 1e-9:
            widths.append(wmin)
    if not widths:
        raise SwitchError(f"{path}: no {prefix} bin covers L = {length_um:g} um")
    return round(min(widths), 4)


def replica_lines():
    return [f"irep rep 0 dc {REPLICA_A:g}",
            f"xrep rep rep vdd vdd {MODELS['p']} w={REPLICA_W_UM:g} l={REPLICA_L_UM:g} nf=1"]


def deck(title, header, body, probes, levels, vdd, control=(), offsets=(0.0,)):
    """An on-resistance deck: every probe is an ammeter from node lp to one path, whose other end is lv.

    The source vlevel holds lv at each point in turn: the replica's vcm_in raised by each offset,
    then every level.
    vstep lifts lp by 1 mV over lv and then drops it to 0 V, and the difference of the two currents
    leaves out the junction leakage of the probed terminal, which swamps an off device.
    """
    for probe in probes:
        if not _NAME.match(probe):
            raise SwitchError(f"probe name {probe!r} is not a lower-case word")
    lines = [title, header.rstrip(), f"vsupply vdd 0 dc {vdd:g}", f"vlevel lv 0 dc {levels[0]:g}",
             f"vstep lp lv dc {PROBE_V:g}"]
    lines += replica_lines() + body
    lines += ["", ".control", "set num_threads=1", "set numdgt=10", "op",
              f"let vcmin = {vdd:g} - (v(vdd) - v(rep)) - {TAIL_V:g}", "print vcmin"]
    for number, offset in enumerate(offsets):
        lines += [f"let lift{number} = vcmin + {offset:g}", f'set lift{number} = "$&lift{number}"']
    points = [f"$lift{number}" for number in range(len(offsets))] + [f"{level:g}" for level in levels]
    for index, point in enumerate(points):
        lines.append(f"alter vlevel dc = {point}")
        for edge, step in (("hi", PROBE_V), ("lo", 0.0)):
            lines += [f"alter vstep dc = {step:g}", "op"]
            names = [f"i_{probe}_{index}_{edge}" for probe in probes]
            lines += [f"let {name} = i(v{probe})" for name, probe in zip(names, probes)]
            # ngspice prints each scalar on its own line as name = value
            lines += [f"print {' '.join(names[start:start + 8])}" for start in range(0, len(names), 8)]
    lines += list(control) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(output, probes, levels, offsets=(0.0,)):
    """The replica's vcm_in and, for each probe, its resistance at the vcm_in points and then at each level.

    A path that conducts less than OFF_S reads as 1/OFF_S.
    """
    count = len(offsets) + len(levels)
    names = ["vcmin"] + [f"i_{probe}_{index}_{edge}" for probe in probes for index in range(count)
                         for edge in ("hi", "lo")]
    try:
        values = read_values(output, names)
    except BenchError as error:
        raise SwitchError(str(error)) from None
    ohms = {}
    for probe in probes:
        row = []
        for index in range(count):
            conductance = (values[f"i_{probe}_{index}_hi"] - values[f"i_{probe}_{index}_lo"]) / PROBE_V
            row.append(1 / max(conductance, OFF_S))
        ohms[probe] = row
    return values["vcmin"], ohms


def at(row, index):
    """A probe's resistance at an index from cell_levels."""
    return row[index]


def states(cell):
    """The cell's paths grouped by the gates that turn them on, each group for one instance.

    A path is the pair of terminals with every device between them, so a transmission gate is one
    path with both its gates on.
    """
    paths = {}
    for device in cell.devices:
        paths.setdefault((device.one, device.two), []).append(device)
    groups = {}
    for (one, two), devices in paths.items():
        gates = tuple(sorted({device.gate for device in devices}))
        label = "".join(device.label for device in devices)
        groups.setdefault(gates, []).append((label, one, two))
    return list(groups.items())


def instances(cell, prefix, vdd):
    """Instance and probe lines for every path of a cell, on the one level node lv."""
    lines, probes = [], []
    gate_ports = {device.gate for device in cell.devices}
    for number, (gates, paths) in enumerate(states(cell)):
        nodes = {}
        for port in cell.ports:
            if port == "vdd":
                nodes[port] = "vdd"
            elif port == "vss":
                nodes[port] = "0"
            elif port in gate_ports:
                nodes[port] = f"{prefix}g{number}_{port}"
            else:
                nodes[port] = "lv"
        for label, one, two in paths:
            probe = f"{prefix}{label}"
            nodes[two] = f"{prefix}m_{label}"
            lines.append(f"v{probe} lp {nodes[two]} dc 0")
            probes.append(probe)
        for port in sorted(gate_ports):
            level = cell.gate_level(port, port in gates, vdd)
            lines.append(f"v{nodes[port]} {nodes[port]} 0 dc {level:g}")
        lines.append(f"x{prefix}{number} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    return lines, probes
