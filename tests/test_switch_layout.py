import klayout.db as db
import pytest

from humsig.layout import mos, switches
from humsig.layout.layers import DBU, LAYERS

SIZES = {
    "int1_sw_top": {"n": {"fingers": 1, "finger_um": 4.0, "l": 0.15}},
    "int1_sw_p2": {"n": {"fingers": 1, "finger_um": 2.8, "l": 0.15}},
    "int1_sw_rsum": {"n": {"fingers": 1, "finger_um": 1.2, "l": 0.15}},
    "int1_sw_refn": {"n": {"fingers": 1, "finger_um": 1.2, "l": 0.15}},
    "int1_sw_refp": {"p": {"fingers": 2, "finger_um": 2.8, "l": 0.15}},
    "int1_sw_in": {"n": {"fingers": 3, "finger_um": 0.8, "l": 0.15}, "p": {"fingers": 5, "finger_um": 0.8, "l": 0.15}},
    "int1_sw_rout": {"n": {"fingers": 3, "finger_um": 3.2, "l": 0.15}, "p": {"fingers": 3, "finger_um": 3.2, "l": 0.15}},
    "int1_sw_cmfb": {"n": {"fingers": 2, "finger_um": 0.7, "l": 0.15}, "p": {"fingers": 3, "finger_um": 0.7, "l": 0.15}},
    "int1_sw_chop": {"n": {"fingers": 1, "finger_um": 1.5, "l": 0.15}},
}


def region(cell, name):
    layout = cell.layout
    return db.Region(cell.top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def labels(cell):
    found = {}
    for name, pair in LAYERS.items():
        if not name.endswith(".label"):
            continue
        for shape in cell.top.shapes(cell.layout.layer(*pair)).each():
            if shape.is_text():
                found[shape.text.string] = name.split(".")[0]
    return found


@pytest.mark.parametrize("name, ports", [
    ("int1_sw_top", "top vcm_in g vss"), ("int1_sw_p2", "top sum g vss"), ("int1_sw_rsum", "sum vcm_in g vss"),
    ("int1_sw_refn", "bot refn g vss"), ("int1_sw_refp", "bot refp gb vdd"), ("int1_sw_in", "bot in g gb vdd vss"),
    ("int1_sw_rout", "out vcm_out g gb vdd vss"), ("int1_sw_cmfb", "a b g gb vdd vss"),
    ("int1_sw_chop", "inp inn gp gn ch chb vss"),
])
def test_every_port_is_labelled_on_metal(name, ports):
    cell = switches.build(name, SIZES)
    found = labels(cell)
    assert sorted(found) == sorted(ports.split())
    assert all(layer.startswith("met") for layer in found.values())


@pytest.mark.parametrize("name", sorted(SIZES))
def test_gate_area_is_the_sized_width(name):
    cell = switches.build(name, SIZES)
    gate = region(cell, "diff") & region(cell, "poly")
    devices = 4 if name == switches.CHOPPER else 1
    expected = sum(size["fingers"] * size["finger_um"] * size["l"] for size in SIZES[name].values()) * devices
    assert gate.area() * DBU ** 2 == pytest.approx(expected, rel=1e-9)


def test_summing_node_goes_on_the_drain_side():
    # an even finger count puts sources at both ends, so the drain has the fewer columns
    device = mos.Mos("n", 1.0, 0.15, 2)
    assert len(mos.columns(device)[1::2]) < len(mos.columns(device)[0::2])
    assert switches.SINGLE["int1_sw_p2"][1]["drain"] == "sum"
    assert switches.SINGLE["int1_sw_rsum"][1]["drain"] == "sum"
    assert switches.SINGLE["int1_sw_top"][1]["drain"] == "top"


def test_pmos_of_a_gate_is_in_a_well_and_the_nmos_is_not():
    cell = switches.build("int1_sw_in", SIZES)
    well = region(cell, "nwell")
    nmos = region(cell, "diff") & region(cell, "nsdm")
    pmos = region(cell, "diff") & region(cell, "psdm")
    assert (pmos - well).is_empty()
    assert (nmos & well).is_empty()


def test_missing_size_fails():
    sizes = {key: value for key, value in SIZES.items() if key != "int1_sw_in"}
    with pytest.raises(switches.LayoutError, match="int1_sw_in"):
        switches.build("int1_sw_in", sizes)


def test_gate_without_its_pmos_fails():
    sizes = dict(SIZES, int1_sw_cmfb={"n": SIZES["int1_sw_cmfb"]["n"]})
    with pytest.raises(switches.LayoutError, match="no 'p'"):
        switches.build("int1_sw_cmfb", sizes)


def test_garbled_size_fails():
    sizes = dict(SIZES, int1_sw_p2={"n": {"fingers": 1, "finger_um": "wide", "l": 0.15}})
    with pytest.raises(switches.LayoutError, match="int1_sw_p2"):
        switches.build("int1_sw_p2", sizes)


def test_unknown_cell_fails():
    with pytest.raises(switches.LayoutError, match="unknown switch cell"):
        switches.build("int1_sw_nokit", SIZES)


def test_unreadable_sizes_fail(tmp_path):
    with pytest.raises(switches.LayoutError, match="cannot read"):
        switches.read_sizes(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[int1_sw_top\n")
    with pytest.raises(switches.LayoutError, match="garbled.toml"):
        switches.read_sizes(garbled)


def test_buses_at_different_heights_are_not_bridged():
    cell = switches.Cell("bridge_case")
    with pytest.raises(switches.LayoutError, match="different heights"):
        cell.bridge("met1", db.Box(0, 0, 100, 100), db.Box(200, 300, 300, 400))
