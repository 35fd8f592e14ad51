import shutil
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT
from humsig import integrator
from humsig.layout import integrator as assembly
from humsig.layout.integrator import parts, route, wiring
from humsig.layout.layers import LAYERS

CELLS = ROOT / "build" / "gds"
LIMITS = ROOT / "signoff" / "integrator1.limits.toml"
SIDE_PAIRS = [("sump", "sumn"), ("topp", "topn"), ("outp", "outn"), ("drvp", "drvn"), ("inp", "inn")]


@pytest.fixture(scope="module")
def built():
    return assembly.build(CELLS)


def labels(built):
    found = []
    for name, pair in LAYERS.items():
        if name.endswith(".label"):
            index = built.layout.find_layer(*pair)
            if index is None:
                continue
            found += [(shape.text.string, name.split(".")[0]) for shape in built.top.shapes(index).each()
                      if shape.is_text()]
    return found


def test_every_instance_of_the_netlist_is_placed_as_its_own_cell(built):
    placed = {built.layout.cell(instance.cell_index).name for instance in built.top.each_inst()}
    assert sorted(built.placed) == sorted(item.name for item in integrator.instances())
    assert placed == set(integrator.CELLS)
    assert built.top.child_instances() == len(integrator.instances())


def test_every_port_is_labelled_once_on_metal(built):
    found = labels(built)
    assert sorted(net for net, _ in found) == sorted(integrator.PORTS)
    assert all(layer.startswith("met") for _, layer in found)


def test_bounding_box_is_within_the_area_row(built):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    limit = next(row["max"] for row in rows if row["name"] == "area")
    box = built.top.dbbox()
    assert box.width() * box.height() < limit


def _wiring(built, net):
    found = {}
    for layer, box, owner in built.painter.drawn:
        if owner == net:
            found.setdefault(layer, db.Region()).insert(box)
    return {layer: region.merged() for layer, region in found.items()}


@pytest.mark.parametrize("p, n", SIDE_PAIRS)
def test_side_wiring_is_mirrored_about_the_axis(built, p, n):
    left, right = _wiring(built, p), _wiring(built, n)
    assert left, f"no wiring of {p}"
    assert sorted(left) == sorted(right)
    mirror = db.Trans(db.Trans.M90, db.Vector(0, 0))
    for layer in left:
        assert (left[layer].transformed(mirror) ^ right[layer]).is_empty(), f"{p} and {n} differ on {layer}"


def test_side_instances_are_mirrored_about_the_axis(built):
    mirror = db.Trans(db.Trans.M90, db.Vector(0, 0))
    pairs = [name[:-2] for name in built.placed if name.endswith("_p")]
    assert pairs
    for name in pairs:
        p, n = built.placed[f"{name}_p"], built.placed[f"{name}_n"]
        cell = built.parts[built.instances[f"{name}_p"].cell]
        assert cell.bbox.transformed(p).transformed(mirror) == cell.bbox.transformed(n)


def test_array_and_ota_stand_on_the_axis(built):
    ota = built.parts["int1_ota"]
    inputs = [ota.pin(port).box.transformed(built.placed["OTA"]).center().x for port in ("inp", "inn")]
    assert sum(inputs) == pytest.approx(0, abs=10)
    caps = built.parts["int1_caps"]
    trunks = [caps.pin(port).mark.transformed(built.placed["CAPS"]).center().x for port in ("sump", "sumn")]
    assert sum(trunks) == pytest.approx(0, abs=10)


def _copy(tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(CELLS, folder)
    return folder


def test_a_missing_cell_is_refused(tmp_path):
    folder = _copy(tmp_path)
    (folder / "int1_sw_p2.gds").unlink()
    with pytest.raises(assembly.AssemblyError, match="int1_sw_p2: no layout"):
        assembly.build(folder)


def test_a_garbled_cell_is_refused(tmp_path):
    folder = _copy(tmp_path)
    (folder / "int1_nor2.gds").write_bytes(b"not a stream file")
    with pytest.raises(assembly.AssemblyError, match="int1_nor2: cannot read"):
        assembly.build(folder)


def test_a_cell_without_a_port_label_is_refused(tmp_path):
    folder = _copy(tmp_path)
    layout = db.Layout()
    layout.read(str(folder / "int1_sw_top.gds"))
    for purpose in (".label", ".pin"):
        shapes = layout.top_cell().shapes(layout.layer(*LAYERS["met1" + purpose]))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == "g":
                shapes.erase(shape)
    layout.write(str(folder / "int1_sw_top.gds"))
    with pytest.raises(assembly.AssemblyError, match="int1_sw_top: .* labels no g"):
        assembly.build(folder)


def test_a_cell_under_another_name_is_refused(tmp_path):
    folder = _copy(tmp_path)
    layout = db.Layout()
    layout.read(str(folder / "int1_sw_rsum.gds"))
    layout.top_cell().name = "int1_sw_other"
    layout.write(str(folder / "int1_sw_rsum.gds"))
    with pytest.raises(assembly.AssemblyError, match="holds no cell of that name"):
        assembly.build(folder)


def _part(tmp_path, shapes, labels_):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
    for layer, net, x, y in labels_:
        cell.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(db.Text(net, db.Trans(x, y)))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return parts.read(path, "probe", [net for _, net, _, _ in labels_])


def test_close_exits_are_spread_to_columns_in_either_order(tmp_path):
    part = _part(tmp_path, [("met1", db.Box(0, 0, 300, 2000)), ("met1", db.Box(1000, 0, 1300, 2000))],
                 [("met1", "a", 150, 1000), ("met1", "b", 1150, 1000)])
    first = {item.net: (item.column, item.depth) for item in route.plan_exits(part, [("a", 1), ("b", 1)])}
    second = {item.net: (item.column, item.depth) for item in route.plan_exits(part, [("b", 1), ("a", 1)])}
    assert first == second
    assert abs(first["a"][0] - first["b"][0]) >= route.COLUMN


def test_exits_just_apart_keep_their_own_columns(tmp_path):
    x = route.COLUMN + 150
    part = _part(tmp_path, [("met1", db.Box(0, 0, 300, 2000)), ("met1", db.Box(x - 150, 0, x + 150, 2000))],
                 [("met1", "a", 150, 1000), ("met1", "b", x, 1000)])
    columns = {item.net: item.column for item in route.plan_exits(part, [("a", 1), ("b", 1)])}
    assert columns == {"a": 150, "b": x}


def test_a_pin_walled_in_on_every_metal_is_refused(tmp_path):
    wall = db.Box(-2000, 1600, 2300, 1900)
    part = _part(tmp_path, [("met1", db.Box(0, 0, 300, 1200)), ("met1", wall), ("met2", wall), ("met3", wall)],
                 [("met1", "a", 150, 600)])
    with pytest.raises(assembly.AssemblyError, match="no clear way out of pin a up"):
        route.plan_exits(part, [("a", 1)])


def test_wiring_adds_every_capacitor_on_a_net(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt x a b c\nCw0 a b 1e-15\nCw1 c a 2.5e-15\nCw2 b c 4e-15\nM1 a b c c nfet\n.ends\n")
    found = wiring.couplings(path)
    assert wiring.total_ff(found, "a") == pytest.approx(3.5)
    assert wiring.total_ff(found, "c") == pytest.approx(6.5)


def test_wiring_refuses_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(assembly.AssemblyError, match="cannot read"):
        wiring.couplings(tmp_path / "absent.spice")
    path = tmp_path / "x.spice"
    path.write_text("Cw0 a b one\n")
    with pytest.raises(assembly.AssemblyError, match="not a capacitor"):
        wiring.couplings(path)
    path.write_text("M1 a b c c nfet\n")
    with pytest.raises(assembly.AssemblyError, match="no wiring capacitors"):
        wiring.couplings(path)
    path.write_text("Cw0 a b 1e-15\n")
    with pytest.raises(assembly.AssemblyError, match="no wiring capacitance on net 'sump'"):
        wiring.total_ff(wiring.couplings(path), "sump")
