import klayout.db as db
import pytest

from humsig import capacitors, design, plan
from humsig.layout import caps
from conftest import REFERENCE


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    placement = plan.common_centroid(capacitors.choose_units(design.load(REFERENCE)))
    path = tmp_path_factory.mktemp("gds") / "int1_caps.gds"
    caps.write(placement, path)
    loaded = db.Layout()
    loaded.read(str(path))
    return placement, loaded


def region(loaded, name):
    return db.Region(loaded.top_cell().begin_shapes_rec(loaded.layer(*caps.LAYERS[name])))


def test_one_capm_a_unit(drawn):
    placement, loaded = drawn
    capm = region(loaded, "capm").merged()
    assert capm.count() == len(placement.units)
    side = round(placement.side_um * 1000)
    assert all(box.width() == side and box.height() == side for box in (p.bbox() for p in capm.each()))


def test_pitch_meets_bottom_plate_spacing(drawn):
    placement, loaded = drawn
    geometry = caps.Geometry(placement)
    assert geometry.pitch_y - geometry.plate >= 1.2
    assert geometry.pitch_x - geometry.plate - caps.TAB_LENGTH >= 1.2


def test_every_port_is_labelled_on_metal(drawn):
    _, loaded = drawn
    labels = {}
    for name in ("met3.pin", "met4.pin", "met5.pin"):
        for shape in loaded.top_cell().shapes(loaded.layer(*caps.LAYERS[name])).each():
            if shape.is_text():
                labels[shape.text_string] = name
    assert set(labels) == set(plan.PORTS)


def test_cin_top_plates_reach_met5(drawn):
    placement, loaded = drawn
    geometry = caps.Geometry(placement)
    via4 = region(loaded, "via4")
    assert via4.count() == len(placement.by_role("cin_p")) + len(placement.by_role("cin_n"))
    for unit in placement.units:
        x, y = geometry.origin(unit)
        capm = db.Region(db.Box(round(x * 1000), round(y * 1000),
                                round((x + geometry.side) * 1000), round((y + geometry.side) * 1000)))
        assert via4.interacting(capm).count() == (1 if unit.role.startswith("cin") else 0), unit


def test_one_met5_net_a_side(drawn):
    _, loaded = drawn
    met5 = region(loaded, "met5").merged()
    assert met5.count() == 2
    labels = {}
    for shape in loaded.top_cell().shapes(loaded.layer(*caps.LAYERS["met5.label"])).each():
        if shape.is_text():
            labels[shape.text_string] = shape.text.position()
    assert set(labels) == {"topp", "topn"}
    left, right = sorted(met5.each(), key=lambda polygon: polygon.bbox().left)
    assert left.inside(labels["topp"]) and right.inside(labels["topn"])


def test_both_output_buses_in_every_core_row(drawn):
    placement, loaded = drawn
    geometry = caps.Geometry(placement)
    met2 = region(loaded, "met2")
    for row in range(1, placement.rows - 1):
        for net in ("outp", "outn"):
            y = round((row * geometry.pitch_y + geometry.bus_y(net)) * 1000)
            probe = db.Region(db.Box(round(geometry.left * 1000), y - 10, round(geometry.right * 1000), y + 10))
            assert (probe - met2).is_empty(), (row, net)


def test_one_bottom_via_a_unit(drawn):
    placement, loaded = drawn
    via2 = region(loaded, "via2")
    met3 = region(loaded, "met3").merged()
    plates = met3.interacting(region(loaded, "capm"))
    assert plates.count() == len(placement.units)
    for plate in plates.each():
        assert via2.interacting(db.Region(plate)).count() == 1


def test_reference_array_has_its_ring(tmp_path):
    from humsig import ringcheck
    placement = plan.common_centroid(capacitors.choose_units(design.load(REFERENCE)))
    path = tmp_path / "int1_caps.gds"
    caps.write(placement, path)
    result = ringcheck.check(path, "int1_caps")
    assert result.passed
    assert (result.units, result.dummies) == (273, 71)
