from dataclasses import replace
from pathlib import Path

from .. import corners, gmid
from . import config, instances, predict, schematic, sizing

CELL = "int1_ota"
ROWS = ("vcm_in_v", "pair_vsg_v", "tail_vsd_v", "first_stage_db", "gain_min_db", "gain_edge_db", "ugf_mhz",
        "tau_mid_ns", "tau_edge_ns", "pm_deg", "slew_v_us", "settle_ns")


def at_low_supply(corner_list, vdd=1.6):
    """The gain and settling targets hold at 1.6 V, so every corner is sized there."""
    return [replace(corner, vdd=vdd) for corner in corner_list]


def size(design_path, folder=gmid.FOLDER):
    targets, currents, load, finger_um = config.load(design_path)
    worst = at_low_supply(corners.ci())
    sized = sizing.size(targets, load, currents, ("tt", 27.0), targets.pair_vsg_corner, worst, finger_um, folder)
    return targets, load, sized, sizing.schematic(sized)


def _toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return f"{value:g}" if "." in f"{value:g}" or "e" in f"{value:g}" else f"{value:g}.0"
    return str(value)


def write_sizes(drawn, sized, path, source):
    lines = [f"# written by humsig ota from {source}; rerun it rather than editing", ""]
    for section in ("bias", "core", "compensation", "cmfb", "switches"):
        lines.append(f"[{section}]")
        lines += [f"{key} = {_toml_value(value)}" for key, value in drawn[section].items()]
        lines.append("")
    lines.append("[sizing]")
    lines.append(f"second_stage_ua = {_toml_value(float(sized.second_stage_ua))}")
    lines.append("notes = [" + ", ".join(_toml_value(note) for note in sized.notes) + "]")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def take_switches(drawn, switch_sizes):
    """The input chopper and the CMFB refresh gates are integrator1's own switch cells, so the OTA draws their sizes."""
    try:
        chopper = switch_sizes["int1_sw_chop"]["n"]
        refresh = switch_sizes["int1_sw_cmfb"]
        drawn["switches"]["input"] = {key: chopper[key] for key in ("fingers", "finger_um", "l")}
        drawn["switches"]["cmfb"] = {kind: {key: refresh[kind][key] for key in ("fingers", "finger_um", "l")}
                                     for kind in ("n", "p")}
    except (KeyError, TypeError) as error:
        raise sizing.SizingError(f"switch sizes lack {error}") from None
    return drawn


def counted(path):
    """Instance counts of int1_bias and int1_ota in a netlist, or the reason there are none."""
    try:
        totals = instances.count(Path(path).read_text())
    except OSError as error:
        return f"no netlist at {path} ({error.strerror})"
    except instances.CountError as error:
        return f"{path} cannot be counted ({error})"
    missing = [cell for cell in ("int1_bias", CELL) if cell not in totals]
    if missing:
        return f"{path} holds no {', '.join(missing)}"
    return {cell: totals[cell] for cell in ("int1_bias", CELL)}


def build(design_path, out, switch_sizes=None):
    """Sizes and netlist, and the instance counts of the netlist that was there before and of the new one."""
    out = Path(out)
    targets, load, sized, drawn = size(design_path, out / "gmid")
    if switch_sizes is not None:
        take_switches(drawn, switch_sizes)
    sizes_path = out / "ota" / f"{CELL}.toml"
    netlist = out / "spice" / f"{CELL}.spice"
    before = counted(netlist)
    write_sizes(drawn, sized, sizes_path, design_path)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    schematic.write(schematic.load(sizes_path), netlist, f" in {sizes_path}")
    after = counted(netlist)
    if isinstance(after, str):
        raise sizing.SizingError(after)
    return targets, load, sized, drawn, (before, after)


def predicted(sized, load, corner_list, folder, pair_fingers=None):
    return [(corner, predict.figures(sized, load, corner, folder, pair_fingers)) for corner in corner_list]


DEVICES = {
    "bias": [("reference", "n", "ibias diode"), ("tail_sink", "n", "tail bias branch"),
             ("tail_diode", "p", "tail gate (vbp)"), ("replica", "p", "vcm_in replica of one pair device"),
             ("replica_sink", "n", "replica current"), ("vref1_source", "p", "vref1 branch"),
             ("vref1_diode", "n", "vref1, a copy of the driver density"), ("load_sink", "n", "vbp2 branch"),
             ("load_diode", "p", "vbp2, a copy of the load density"), ("ncascode_source", "p", "vbnc branch"),
             ("ncascode_diode", "n", "vbnc"), ("pcascode_diode", "p", "vbpc"), ("pcascode_sink", "n", "vbpc branch")],
    "core": [("tail", "p", "tail"), ("pair", "p", "input pair, each side"), ("sink", "n", "folding sinks"),
             ("ncascode", "n", "nmos cascodes"), ("top", "p", "chopped top sources"),
             ("pcascode", "p", "pmos cascodes"), ("cm_tail", "n", "common-mode pair tails"),
             ("cm_pair", "n", "common-mode pairs, each device"), ("cm_diode", "p", "vtop diode and its dummy"),
             ("driver", "n", "second-stage drivers"), ("load", "p", "second-stage loads")],
}


def sizes_table(drawn):
    from ..studies import table
    rows = []
    for section, entries in DEVICES.items():
        for name, kind, role in entries:
            device = drawn[section][name]
            width = device["finger_um"]
            rows.append((name, f"{kind}fet_01v8", f"{device['fingers']} x {width:g}", f"{device['l']:g}", role))
    bias, compensation, cmfb = drawn["bias"], drawn["compensation"], drawn["cmfb"]
    passives = [("replica_resistor", "res_high_po", "0.35", f"{bias['replica_resistor_um']:g}", "0.2 V replica drop"),
                ("ncascode_resistor", "res_high_po", "0.35", f"{bias['ncascode_resistor_um']:g}", "folding-node drop"),
                ("pcascode_resistor", "res_high_po", "0.35", f"{bias['pcascode_resistor_um']:g}", "top-source drop"),
                ("nulling_resistor", "res_high_po", "0.35", f"{compensation['resistor_um']:g}", "Miller zero"),
                ("miller_capacitor", "cap_mim_m3_1", f"{compensation['capacitor_um']:g}",
                 f"{compensation['capacitor_um']:g}", "Cc, each side"),
                ("cmfb_sense", "cap_mim_m3_1", f"{cmfb['sense_um']:g}", f"{cmfb['sense_um']:g}", "each output"),
                ("cmfb_refresh", "cap_mim_m3_1", f"{cmfb['refresh_um']:g}", f"{cmfb['refresh_um']:g}",
                 "two each output"),
                ("vcm_in_decoupling", "cap_mim_m3_1", f"{bias['decoupling_um']:g}", f"{bias['decoupling_um']:g}",
                 "vcm_in to vss")]
    return table(("device", "kit device", "fingers x width (um)", "length (um)", "role"), rows) + "\n" + \
        table(("element", "kit device", "width (um)", "length (um)", "role"), passives)
