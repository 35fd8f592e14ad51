import json

import pytest

from humsig import capacitors, design, netlist, plan
from conftest import REFERENCE


@pytest.fixture(scope="module")
def reference_plan():
    return plan.common_centroid(capacitors.choose_units(design.load(REFERENCE)))


def test_counts(reference_plan):
    counts = {role: len(reference_plan.by_role(role)) for role in plan.ROLES}
    assert counts == {"cin_p": 33, "cin_n": 33, "c1f_p": 68, "c1f_n": 68}
    assert (reference_plan.rows, reference_plan.cols) == (13, 21)
    assert len(reference_plan.units) == 13 * 21


@pytest.mark.parametrize("role", plan.ROLES)
def test_common_centroid(reference_plan, role):
    row, col = reference_plan.centroid(role)
    assert abs(row) < 1e-9 and abs(col) < 1e-9


def test_ring_is_dummy(reference_plan):
    last_row, last_col = reference_plan.rows - 1, reference_plan.cols - 1
    for unit in reference_plan.units:
        if unit.row in (0, last_row) or unit.col in (0, last_col):
            assert unit.role == "dummy", unit


def test_every_active_unit_has_eight_neighbours(reference_plan):
    occupied = {(unit.row, unit.col) for unit in reference_plan.units}
    for unit in reference_plan.units:
        if unit.role == "dummy":
            continue
        for dr in (-1, 0, 1):
            for dc in (-1, 0, 1):
                assert (unit.row + dr, unit.col + dc) in occupied


def test_round_trip(tmp_path, reference_plan):
    path = tmp_path / "plan.json"
    reference_plan.save(path)
    loaded = plan.load(path)
    assert loaded.units == reference_plan.units
    assert loaded.side_um == reference_plan.side_um


def test_garbled_plan(tmp_path):
    path = tmp_path / "plan.json"
    path.write_text("{units: 3")
    with pytest.raises(plan.PlanError, match="not a placement plan"):
        plan.load(path)


def test_unknown_role(tmp_path, reference_plan):
    path = tmp_path / "plan.json"
    reference_plan.save(path)
    data = json.loads(path.read_text())
    data["units"][5][2] = "cin_q"
    path.write_text(json.dumps(data))
    with pytest.raises(plan.PlanError, match="unknown role"):
        plan.load(path)


def test_four_odd_counts_refused():
    choice = capacitors.UnitChoice(4.34, 40.32e-15, 33, 67, 0.4852)
    with pytest.raises(plan.PlanError, match="cannot centre 4 odd"):
        plan.common_centroid(choice)


def test_netlist_one_instance_a_unit(reference_plan):
    text = netlist.caps_subcircuit(reference_plan)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == len(reference_plan.units)
    assert not any(field.lower().startswith("m=") for line in instances for field in line)
    pairs = {}
    for fields in instances:
        pairs[(fields[1], fields[2])] = pairs.get((fields[1], fields[2]), 0) + 1
    assert pairs == {("sump", "drvp"): 33, ("sumn", "drvn"): 33, ("sump", "outp"): 68,
                     ("sumn", "outn"): 68, ("vss", "vss"): 71}
    assert text.splitlines()[0] == ".subckt int1_caps sump sumn drvp drvn outp outn vss"
