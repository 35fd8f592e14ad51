import re

import pytest

from humsig import integrator
from humsig.integrator import Instance, IntegratorError, schematic

from conftest import ROOT

SIDES = [("topp", "topn"), ("sump", "sumn"), ("drvp", "drvn"), ("inp", "inn"), ("outp", "outn"), ("d", "db"),
         ("refp_gate_p", "refp_gate_n"), ("refn_gate_p", "refn_gate_n")]
MIRROR = dict(SIDES + [(right, left) for left, right in SIDES])


def _mirror(net):
    return MIRROR.get(net, net)


def test_netlist_holds_every_port_once_and_no_multiplier():
    lines = schematic.lines()
    assert lines[0].split()[2:] == list(integrator.PORTS)
    assert lines[-1] == ".ends integrator1"
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    assert len(lines) == 2 + 3 + 2 * 9


def test_the_two_sides_are_mirror_images():
    drawn = {instance.name: instance for instance in integrator.instances()}
    sides = [name for name in drawn if name.endswith("_p")]
    assert len(sides) == 9
    for name in sides:
        left, right = drawn[name], drawn[name[:-1] + "n"]
        assert left.cell == right.cell
        assert {port: _mirror(net) for port, net in left.nets.items()} == right.nets, name


def test_decision_sends_side_p_to_refp():
    drawn = {instance.name: instance for instance in integrator.instances()}
    assert drawn["NAND_p"].nets["b"] == "d" and drawn["NAND_p"].nets["y"] == drawn["REFP_p"].nets["gb"]
    assert drawn["NOR_p"].nets["a"] == "p2b" and drawn["NOR_p"].nets["y"] == drawn["REFN_p"].nets["g"]
    assert drawn["REFP_p"].nets["bot"] == drawn["IN_p"].nets["bot"] == "drvp"
    assert drawn["OTA"].nets["inp"] == drawn["P2_p"].nets["sum"] == "sump"


def test_top_plate_opens_before_the_bottom_plate():
    drawn = {instance.name: instance for instance in integrator.instances()}
    assert drawn["TOP_p"].nets["g"] == "p1e" and drawn["IN_p"].nets["g"] == "p1"
    assert drawn["P2_p"].nets["g"] == "p2e"


@pytest.mark.parametrize("cell", sorted(integrator.CELLS))
def test_port_orders_match_the_cells_netlists(cell):
    path = ROOT / "build" / "spice" / f"{cell}.spice"
    assert path.exists(), f"{path} is not built; run make integrator"
    heads = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(".subckt")]
    ports = {head[1]: tuple(head[2:]) for head in heads}
    assert ports.get(cell) == integrator.CELLS[cell]


def test_wrong_ports_fail():
    bad = Instance("TOP_p", "int1_sw_top", {"top": "topp", "vcm_in": "vcm_in", "g": "p1e"})
    with pytest.raises(IntegratorError, match="has ports"):
        bad.line()


def test_unknown_cell_fails():
    with pytest.raises(IntegratorError, match="no cell"):
        Instance("X", "nokit_cell", {}).line()


def test_instance_named_twice_fails():
    drawn = integrator.instances()
    with pytest.raises(IntegratorError, match="used twice"):
        schematic.lines(drawn + [drawn[-1]])


def test_port_that_nothing_reaches_fails():
    drawn = [instance for instance in integrator.instances() if instance.cell != "int1_sw_in"]
    with pytest.raises(IntegratorError, match="inp inn"):
        schematic.lines(drawn)
