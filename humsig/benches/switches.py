import math
import sys
from pathlib import Path

from .. import switches
from ..switches import resistance
from . import BenchError, number, print_figures, read_input, read_values, run_ngspice, setting
from .ratio import subckt_ports

DESIGN = Path(__file__).resolve().parents[2] / "designs" / "reference.toml"
FREQUENCY_HZ = 1e6
DIPS_V = (0.2, 0.3)


def levels_of(cell, targets):
    low, high = targets.passed(cell)
    return [low] if low == high else resistance.grid(low, high)


def _signal_ports(cell):
    gates = {device.gate for device in cell.devices}
    return [port for port in cell.ports if port not in gates and port not in ("vdd", "vss")]


def _rails(port, vdd):
    return {"vdd": "vdd", "vss": "0"}.get(port)


def leakage_lines(cell, vdd, holding_v):
    """An off instance with its dipping terminal below vss and the holding terminal at the top of the range.

    The figure is the current that leaves the holding terminal into the cell, so a channel that
    conducts toward the dipping node reads positive.
    """
    body, control = [], []
    gates = sorted({device.gate for device in cell.devices})
    nodes = {}
    for port in cell.ports:
        rail = _rails(port, vdd)
        if rail:
            nodes[port] = rail
        elif port in gates:
            nodes[port] = f"lk_{port}"
            body.append(f"vlk_{port} lk_{port} 0 dc {cell.gate_level(port, False, vdd):g}")
        elif port == cell.dipping:
            nodes[port] = "lk_dip"
        elif port == cell.holding:
            nodes[port] = "lk_hold"
        else:
            nodes[port] = "lk_rest"
    body += [f"vlkdip lk_dip 0 dc {-DIPS_V[0]:g}", f"vlkhold lk_hold 0 dc {holding_v:g}",
             f"vlkrest lk_rest 0 dc {holding_v:g}",
             f"xleak {' '.join(nodes[port] for port in cell.ports)} {cell.name}"]
    for dip in DIPS_V:
        name = f"leak_{round(dip * 1000)}mv"
        control += [f"alter vlkdip dc = {-dip:g}", "op", f"let {name} = -i(vlkhold)", f"print {name}"]
    return body, control


def capacitance_lines(cell, vdd, level):
    """One instance whose ports sit at the middle of the passed range, each measured port driven in turn."""
    body, control, names = [], [], []
    gates = sorted({device.gate for device in cell.devices})
    on_gates = resistance.states(cell)[0][0]
    nodes = {}
    for port in cell.ports:
        rail = _rails(port, vdd)
        nodes[port] = rail or f"cp_{port}"
        if rail:
            continue
        if port in gates:
            body.append(f"vcp_{port} cp_{port} 0 dc {cell.gate_level(port, False, vdd):g}")
        else:
            body.append(f"vcp_{port} cp_{port} 0 dc {level:g} ac 0")
    body.append(f"xcap {' '.join(nodes[port] for port in cell.ports)} {cell.name}")

    for state in ("off", "on"):
        for port in gates:
            on = state == "on" and port in on_gates
            control.append(f"alter vcp_{port} dc = {cell.gate_level(port, on, vdd):g}")
        for port in cell.touches + cell.bottom:
            name = f"c_{port}_{state}"
            control += [f"alter vcp_{port} acmag = 1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                        f"let {name} = imag(-i(vcp_{port})) / (2 * pi * {FREQUENCY_HZ:g})", f"print {name}",
                        f"alter vcp_{port} acmag = 0"]
            names.append(name)
    return body, control, names


def measure(name):
    cell = switches.CELLS.get(name)
    if cell is None:
        raise BenchError(f"unknown switch cell {name!r} (one of {', '.join(switches.CELLS)})")
    netlist_path, netlist = read_input("SIGNOFF_NETLIST")
    header_path, _ = read_input("SIGNOFF_HEADER")
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    vdd = number("SIGNOFF_VDD")
    temp = number("SIGNOFF_TEMP")
    corner = setting("SIGNOFF_CORNER")

    # netlist
    ports = subckt_ports(netlist, cell.name)
    if ports is None:
        raise BenchError(f"{netlist_path} holds no .subckt {cell.name}")
    if [port.lower() for port in ports] != list(cell.ports):
        raise BenchError(f"{netlist_path}: .subckt {cell.name} has the ports {' '.join(ports)}, "
                         f"expected {' '.join(cell.ports)} in this order")
    try:
        targets = switches.load(DESIGN)
    except switches.SwitchError as error:
        raise BenchError(str(error)) from None

    # deck
    levels = levels_of(cell, targets)
    low, high = targets.passed(cell)
    body, probes = resistance.instances(cell, "", vdd)
    body = [f'.include "{netlist_path}"'] + body
    control = []
    if cell.dipping:
        lines, more = leakage_lines(cell, vdd, targets.ranges["vcm_in_v"][1])
        body += lines
        control += more
    capacitance_names = []
    if cell.touches or cell.bottom:
        lines, more, capacitance_names = capacitance_lines(cell, vdd, (low + high) / 2)
        body += lines
        control += more
    title = f"{cell.name} switch bench at {corner}, {temp:g} C, {vdd:g} V"
    try:
        text = resistance.deck(title, f'.include "{header_path}"', body, probes, levels, vdd, control,
                               targets.offsets)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "switches.sp"
        deck.write_text(text)
    except switches.SwitchError as error:
        raise BenchError(str(error)) from None
    except OSError as error:
        raise BenchError(f"cannot write the deck in {folder} ({error.strerror})") from None
    output = run_ngspice(deck, folder / "switches.log")

    # on-resistance, the worst path at each level
    try:
        vcm_in, ohms = resistance.read(output, probes, levels, targets.offsets)
        chosen = resistance.cell_levels(cell, (low, high), levels, vcm_in, targets.offsets)
    except switches.SwitchError as error:
        raise BenchError(str(error)) from None
    count = len(targets.offsets)
    path_worst = [max(row[point] for row in ohms.values()) for point in range(count + len(levels))]
    passed = [(path_worst[index], level) for level, index in chosen]
    ron_max, v_worst = max(passed, key=lambda entry: entry[0])
    ron_min = min(ohm for ohm, _ in passed)
    load = targets.load_f(cell)
    figures = [("ron_max_kohm", ron_max / 1e3), ("ron_min_kohm", ron_min / 1e3), ("v_worst", v_worst),
               ("rc_ns", ron_max * load * 1e9)]
    if cell.pole:
        figures.append(("pole_mhz", 1 / (2 * math.pi * ron_max * load) / 1e6))
    if cell.levels == "vcm_in_v":
        figures += [("vcm_in_v", vcm_in), ("ron_range_max_kohm", max(path_worst[count:]) / 1e3)]
    if cell.name == "int1_sw_in":
        figures += [("rc_low_ns", path_worst[count] * load * 1e9), ("rc_high_ns", path_worst[-1] * load * 1e9)]

    # leakage and capacitance
    names = [f"leak_{round(dip * 1000)}mv" for dip in DIPS_V] if cell.dipping else []
    values = read_values(output, names + capacitance_names)
    figures += [(f"{name}_na", values[name] * 1e9) for name in names]
    for name in capacitance_names:
        if not values[name] > 0:
            raise BenchError(f"{name} is {values[name]:g} F, so {netlist_path} does not connect it as {cell.name} expects")
        figures.append((f"{name}_ff", values[name] * 1e15))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("switch bench: give one cell name", file=sys.stderr)
        return 1
    try:
        figures = measure(argv[0])
    except BenchError as error:
        print(f"switch bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
