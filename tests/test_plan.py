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


def test_cin_stays_in_rows_of_its_side(reference_plan):
    centre = (reference_plan.rows - 1) // 2
    rows = {role: {unit.row - centre for unit in reference_plan.by_role(role)} for role in ("cin_p", "cin_n")}
    assert rows["cin_p"] == {0, 3, -3, 5, -5}
    assert rows["cin_n"] == {1, -1, 2, -2, 4, -4}
    for role, side in plan.ROW_SIDE.items():
        assert all(plan.row_side(offset) == side for offset in rows[role])


def test_c1f_fills_the_rows_of_its_side_first(reference_plan):
    centre = (reference_plan.rows - 1) // 2
    core = [unit for unit in reference_plan.units
            if 0 < unit.row < reference_plan.rows - 1 and 0 < unit.col < reference_plan.cols - 1]
    held = {}
    for unit in core:
        key = (plan.row_side(unit.row - centre), unit.role)
        held[key] = held.get(key, 0) + 1
    # 95 p cells take 33 cin_p and 62 c1f_p; the other 6 c1f_p go to the n rows
    assert held == {("p", "cin_p"): 33, ("p", "c1f_p"): 62, ("n", "cin_n"): 33, ("n", "c1f_n"): 68,
                    ("n", "c1f_p"): 6, ("n", "dummy"): 7}


@pytest.mark.parametrize("offset, side", [(0, "p"), (1, "n"), (-2, "n"), (3, "p"), (-4, "n"), (5, "p"), (-7, "p")])
def test_row_sides(offset, side):
    assert plan.row_side(offset) == side


# the reference core's p rows hold the centre and 47 pairs, so 95 cin_p units fill them
def test_cin_filling_its_rows():
    filled = plan.common_centroid(capacitors.UnitChoice(4.34, 40.32e-15, 95, 6, 0.4852))
    assert (filled.rows, filled.cols) == (13, 21)
    assert len(filled.by_role("cin_p")) == 95
    assert filled.centroid("cin_p") == (0, 0)


def test_cin_one_pair_past_its_rows():
    choice = capacitors.UnitChoice(4.34, 40.32e-15, 97, 4, 0.4852)
    with pytest.raises(plan.PlanError, match="cin_p: 48 pairs do not fit in the 47"):
        plan.common_centroid(choice)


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
    assert pairs == {("topp", "drvp"): 33, ("topn", "drvn"): 33, ("sump", "outp"): 68,
                     ("sumn", "outn"): 68, ("vss", "vss"): 71}
    assert text.splitlines()[0] == ".subckt int1_caps sump sumn topp topn drvp drvn outp outn vss"
