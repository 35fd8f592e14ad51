import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, require
from humsig import netlist
from humsig.layout import mos
from humsig.layout.layers import DBU, LAYERS

CASES = ROOT / "tests" / "cases" / "mos" / "mos.toml"
OUT = ROOT / "build" / "tests" / "mos"

DEVICES = {
    "mos_n_min": mos.Mos("n", 0.42, 0.15, 1),
    "mos_n_long": mos.Mos("n", 1.0, 0.5, 4),
    "mos_p_wide": mos.Mos("p", 4.0, 0.15, 6),
    # contacts fill the finger to its top edge, where the columns come nearest the gate bar
    "mos_n_full": mos.Mos("n", 3.17, 0.15, 2),
}


def draw_case(name, device):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    painter = mos.Painter(layout, cell)
    terminals = mos.draw(painter, device)
    painter.label("met2", "d", terminals.drain)
    painter.label("met1", "s", terminals.source)
    painter.label("met1", "g", terminals.gate)
    painter.label("met1", "b", terminals.bulk)
    (OUT / "gds").mkdir(parents=True, exist_ok=True)
    (OUT / "spice").mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT / "gds" / f"{name}.gds"))
    lines = [f"* {name}: written by tests/test_mos.py", f".subckt {name} d g s b"]
    lines += netlist.mos("M", device, "d", "g", "s", "b")
    lines.append(f".ends {name}")
    (OUT / "spice" / f"{name}.spice").write_text("\n".join(lines) + "\n")
    return layout


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))


def signoff(*extra):
    require("signoff")
    result = subprocess.run(["signoff", "run", str(CASES.relative_to(ROOT)), "--only", "drc,lvs", *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def test_cases_pass_drc_and_lvs():
    for name, device in DEVICES.items():
        draw_case(name, device)
    status, output = signoff()
    assert status == 0, output
    assert "PASS  drc          4 of 4" in output, output
    assert "PASS  lvs          4 of 4" in output, output


def test_lvs_sees_a_finger_width_off_by_a_fifth():
    for name, device in DEVICES.items():
        draw_case(name, device)
    wrong = mos.Mos("n", 1.2, 0.5, 4)
    lines = [".subckt mos_n_long d g s b", *netlist.mos("M", wrong, "d", "g", "s", "b"), ".ends mos_n_long"]
    (OUT / "spice" / "mos_n_long.spice").write_text("\n".join(lines) + "\n")
    status, output = signoff()
    assert status != 0
    assert "fail mos_n_long" in output, output


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_gate_area_is_the_drawn_size(name):
    device = DEVICES[name]
    layout = draw_case(name, device)
    gate = region(layout, "diff") & region(layout, "poly")
    assert gate.count() == device.fingers
    assert gate.area() * DBU ** 2 == pytest.approx(device.fingers * device.finger_um * device.l, rel=1e-9)


def test_pmos_sits_in_a_well_that_holds_its_ring():
    layout = draw_case("mos_p_wide", DEVICES["mos_p_wide"])
    well = region(layout, "nwell")
    assert (region(layout, "tap") - well).is_empty()
    assert (region(layout, "diff") - well).is_empty()


def test_nmos_has_no_well():
    layout = draw_case("mos_n_min", DEVICES["mos_n_min"])
    assert region(layout, "nwell").is_empty()


def test_netlist_alternates_drain_and_source():
    lines = netlist.mos("M", mos.Mos("n", 2.0, 0.15, 3), "a", "g", "b", "vss")
    assert [line.split()[1] for line in lines] == ["a", "b", "a"]
    assert all("w=2 l=0.15 nf=1" in line for line in lines)


@pytest.mark.parametrize("kind, width, length, fingers, words", [
    ("n", 0.415, 0.15, 1, "under the least"),
    ("n", 0.42, 0.145, 1, "under the least"),
    ("n", 0.423, 0.15, 1, "off the"),
    ("n", 1.0, 0.15, 0, "at least 1"),
    ("n", 1.0, 0.15, 2.0, "whole number"),
    ("x", 1.0, 0.15, 1, "unknown device kind"),
])
def test_a_device_off_the_rules_is_refused(kind, width, length, fingers, words):
    with pytest.raises(mos.DeviceError, match=words):
        mos.Mos(kind, width, length, fingers)


def test_least_device_is_accepted():
    device = mos.Mos("n", 0.42, 0.15, 1)
    assert mos.contact_rows(mos.units(device.finger_um)) == [mos.DIFF_ENCLOSURE + mos.CONTACT // 2]
