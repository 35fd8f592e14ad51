import copy
import itertools
import re

import pytest

from humsig import gates, kit
from humsig.benches import run_ngspice
from humsig.layout import gates as gate_layout
from humsig.layout import switches as switch_layout
from humsig.layout.layers import LAYERS

from conftest import REFERENCE, require

SIZES = {
    "int1_inv": {"n": {"fingers": 1, "finger_um": 0.42, "l": 0.15}, "p": {"fingers": 1, "finger_um": 0.84, "l": 0.15}},
    "int1_nand2": {"n": {"fingers": 2, "finger_um": 0.42, "l": 0.15}, "p": {"fingers": 1, "finger_um": 0.42, "l": 0.15}},
    "int1_nor2": {"n": {"fingers": 1, "finger_um": 0.42, "l": 0.15}, "p": {"fingers": 3, "finger_um": 0.84, "l": 0.15}},
}
PORTS = {"int1_inv": "a y vdd vss", "int1_nand2": "a b y vdd vss", "int1_nor2": "a b y vdd vss"}
LOGIC = {"int1_inv": lambda a: not a, "int1_nand2": lambda a, b: not (a and b), "int1_nor2": lambda a, b: not (a or b)}
VDD = 1.8


def netlist(name, sizes=SIZES):
    return gates.cell_lines(gates.CELLS[name], sizes[name])


# netlists

@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_are_in_the_order_given(name):
    assert netlist(name)[0] == f".subckt {name} {PORTS[name]}"
    assert netlist(name)[-1] == f".ends {name}"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_one_instance_a_finger_and_no_multiplier(name):
    devices = netlist(name)[1:-1]
    assert len(devices) == gates.instances(name, SIZES)
    assert len(devices) == sum(SIZES[name][device.kind]["fingers"] for device in gates.CELLS[name].devices)
    for line in devices:
        assert " nf=1 " in line
        assert not re.search(r"\bm\s*=", line)


def test_reference_sizes_are_read():
    sizes = gates.load(REFERENCE)
    assert sorted(sizes) == sorted(PORTS)
    assert all(size["l"] == 0.15 for cell in sizes.values() for size in cell.values())


# sizes that must fail

def design(sizes):
    return {"gates": copy.deepcopy(sizes)}


def test_least_finger_width_is_drawn():
    sizes = design(SIZES)
    sizes["gates"]["int1_inv"]["n"]["finger_um"] = 0.42
    assert gates.parse(sizes, "case")["int1_inv"]["n"]["finger_um"] == 0.42


@pytest.mark.parametrize("key, value, message", [
    ("finger_um", 0.41, "under the least"),
    ("l", 0.145, "under the least"),
    ("fingers", 0, "at least 1"),
    ("fingers", "two", "whole number"),
    ("fingers", 1.5, "whole number"),
    ("finger_um", "0.42", "number in um"),
    ("finger_um", float("nan"), "number in um"),
    ("finger_um", 0.423, "grid"),
])
def test_garbled_size_fails(key, value, message):
    sizes = design(SIZES)
    sizes["gates"]["int1_nor2"]["p"][key] = value
    with pytest.raises(gates.GateError, match=message):
        gates.parse(sizes, "case")


def test_missing_size_fails():
    sizes = design(SIZES)
    del sizes["gates"]["int1_nand2"]["p"]
    with pytest.raises(gates.GateError, match="int1_nand2.*no p size"):
        gates.parse(sizes, "case")
    sizes = design(SIZES)
    del sizes["gates"]["int1_inv"]["n"]["finger_um"]
    with pytest.raises(gates.GateError, match="missing finger_um"):
        gates.parse(sizes, "case")
    del sizes["gates"]["int1_inv"]
    with pytest.raises(gates.GateError, match="no sizes for int1_inv"):
        gates.parse(sizes, "case")
    with pytest.raises(gates.GateError, match=r"missing section \[gates\]"):
        gates.parse({}, "case")


def test_unreadable_design_fails(tmp_path):
    with pytest.raises(gates.GateError, match="cannot read"):
        gates.load(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[gates.int1_inv\nn = 1\n")
    with pytest.raises(gates.GateError, match="garbled.toml"):
        gates.load(garbled)


def test_layout_refuses_a_missing_size():
    sizes = copy.deepcopy(SIZES)
    del sizes["int1_nor2"]["n"]
    with pytest.raises(switch_layout.LayoutError, match="int1_nor2 has no 'n'"):
        gate_layout.build("int1_nor2", sizes)


# logic on the schematic at tt

def logic_deck(folder, name):
    inputs = [port for port in PORTS[name].split() if port in ("a", "b")]
    states = list(itertools.product((False, True), repeat=len(inputs)))
    step = 20e-9
    lines = [f"* {name} truth table", kit.header("tt", 27.0, VDD, seed=1).rstrip(), *netlist(name),
             f"vdd vdd 0 {VDD}", "vss vss 0 0"]
    for index, port in enumerate(inputs):
        points = []
        for number, state in enumerate(states):
            level = VDD if state[index] else 0.0
            points += [f"{number * step + 0.5e-9:g}", f"{level:g}", f"{(number + 1) * step:g}", f"{level:g}"]
        lines.append(f"v{port} {port} 0 pwl(0 0 {' '.join(points)})")
    lines.append(f"x1 {' '.join(PORTS[name].split())} {name}")
    lines.append("cload y 0 15f")
    lines += [".option num_threads=1", f".tran 0.1n {len(states) * step:g}", ".control", "run"]
    for number in range(len(states)):
        lines.append(f"meas tran y{number} find v(y) at={(number + 1) * step - 1e-9:g}")
    lines += [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, inputs, states


def levels(output, count):
    found = dict(re.findall(r"^(y\d+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", output, re.MULTILINE | re.IGNORECASE))
    assert len(found) == count, f"ngspice gave {sorted(found)} of {count} levels"
    return [float(found[f"y{number}"]) for number in range(count)]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_truth_table_at_tt(tmp_path, name):
    require("ngspice")
    deck, inputs, states = logic_deck(tmp_path, name)
    measured = levels(run_ngspice(deck, tmp_path / f"{name}.log"), len(states))
    for state, level in zip(states, measured):
        expected = VDD if LOGIC[name](*state) else 0.0
        assert abs(level - expected) < 0.05 * VDD, f"{name} {dict(zip(inputs, state))}: y at {level:.3f} V"


def test_a_missing_level_fails():
    with pytest.raises(AssertionError, match="levels"):
        levels("y0 = 1.8\ny1 = garbled\n", 2)


# layout

def labels(cell):
    found = {}
    for layer, pair in LAYERS.items():
        if not layer.endswith(".label"):
            continue
        for shape in cell.top.shapes(cell.layout.layer(*pair)).each():
            if shape.is_text():
                found[shape.text.string] = layer.split(".")[0]
    return found


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_port_is_labelled_on_met1_or_met2(name):
    found = labels(gate_layout.build(name, SIZES))
    assert sorted(found) == sorted(PORTS[name].split())
    assert set(found.values()) <= {"met1", "met2"}


@pytest.mark.parametrize("n_um, p_um", [(0.84, 0.42), (0.42, 0.84)])
def test_input_lines_clear_the_taller_ring(n_um, p_um):
    sizes = {"int1_inv": {"n": {"fingers": 1, "finger_um": n_um, "l": 0.15},
                          "p": {"fingers": 1, "finger_um": p_um, "l": 0.15}}}
    cell = gate_layout.build("int1_inv", sizes)
    taps = gate_layout.mos.db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*LAYERS["tap"])))
    line = [shape.box for shape in cell.top.shapes(cell.layout.layer(*LAYERS["met2.pin"])).each()
            if shape.is_box() and shape.box.top > taps.bbox().top]
    assert line and min(box.bottom for box in line) > taps.bbox().top


# saturation currents behind the hand figure of the gates' edges

def test_saturation_currents_of_the_hand_figure(tmp_path):
    require("ngspice")
    from humsig.switches.schematic import bare
    lines = ["* gate devices at ss, -40 C, 1.6 V", kit.header("ss", -40.0, 1.6, seed=1).rstrip(),
             "vdd vdd 0 1.6", "vn dn 0 1.6", "vp dp 0 0", "vq dq 0 0",
             bare("MN", "n", "dn", "0", "vdd", 0.42, 0.15), bare("MP", "p", "dp", "vdd", "0", 0.84, 0.15),
             bare("MQ", "p", "dq", "vdd", "0", 0.42, 0.15),
             ".option num_threads=1", ".control", "op",
             "print -i(vn)/0.42 i(vp)/0.84 i(vq)/0.42", ".endc", ".end"]
    deck = tmp_path / "idsat.sp"
    deck.write_text("\n".join(lines) + "\n")
    output = run_ngspice(deck, tmp_path / "idsat.log")
    found = re.findall(r"=\s*([-+]?[0-9.]+e[-+]?\d+)", output)
    assert len(found) == 3, output[-400:]
    n_ua, wide_p_ua, narrow_p_ua = (float(value) * 1e6 for value in found)
    # the figures that the gates' document takes, in uA a um of the drawn fingers
    assert n_ua == pytest.approx(286, rel=0.05)
    assert wide_p_ua == pytest.approx(97, rel=0.05)
    assert narrow_p_ua == pytest.approx(87, rel=0.05)
