import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, require
from humsig.benches import BenchError, poly, ratio
from humsig.layout import mos, resistor
from humsig.layout.layers import DBU, LAYERS

CASES = ROOT / "tests" / "cases" / "resistor" / "resistor.toml"
OUT = ROOT / "build" / "tests" / "resistor"
PORTS = "one two vss"

RESISTORS = {
    "res_9p48": resistor.Resistor(9.48),
    "res_160p8_s4": resistor.Resistor(160.8, 4),
    # least segment, odd count so that two lands on a top head
    "res_1p53_s3": resistor.Resistor(1.53, 3),
}

# substrate tap below the resistor
TAP_GAP = 500
TAP_WIDTH = 410
TAP_INSET = 300


def draw_tap(painter, bounds):
    top = bounds.bottom - TAP_GAP
    bottom = top - TAP_WIDTH
    middle = (top + bottom) // 2
    painter.box("tap", bounds.left, bottom, bounds.right, top)
    painter.box("psdm", bounds.left - mos.IMPLANT, bottom - mos.IMPLANT, bounds.right + mos.IMPLANT, top + mos.IMPLANT)
    half = mos.CONTACT // 2
    count = (bounds.width() - 2 * TAP_INSET) // mos.CONTACT_PITCH + 1
    first = bounds.center().x - (count - 1) * mos.CONTACT_PITCH // 2
    last = first + (count - 1) * mos.CONTACT_PITCH
    for index in range(count):
        painter.square("licon", first + index * mos.CONTACT_PITCH, middle, mos.CONTACT)
        painter.square("mcon", first + index * mos.CONTACT_PITCH, middle, mos.CONTACT)
    painter.box("li", first - half - mos.LI_END, middle - half, last + half + mos.LI_END, middle + half)
    return painter.box("met1", first - half - mos.M1_END, middle - half - mos.M1_END,
                       last + half + mos.M1_END, middle + half + mos.M1_END)


def draw_case(name, device, schematic=None):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    painter = mos.Painter(layout, cell)
    terminals = resistor.draw(painter, device)
    tap = draw_tap(painter, terminals.bounds)
    painter.label("met1", "one", terminals.one)
    painter.label("met1", "two", terminals.two)
    painter.label("met1", "vss", tap)
    (OUT / "gds").mkdir(parents=True, exist_ok=True)
    (OUT / "spice").mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT / "gds" / f"{name}.gds"))
    lines = [f"* {name}: written by tests/test_resistor.py", f".subckt {name} {PORTS}"]
    lines += resistor.netlist("R", schematic or device, "one", "two", "vss")
    lines.append(f".ends {name}")
    (OUT / "spice" / f"{name}.spice").write_text("\n".join(lines) + "\n")
    return layout


def draw_all():
    for name, device in RESISTORS.items():
        draw_case(name, device)


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))


def signoff(*extra):
    require("signoff")
    result = subprocess.run(["signoff", "run", str(CASES.relative_to(ROOT)), "--only", "drc,lvs", *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    return result.returncode, result.stdout + result.stderr


def extract(name):
    require("signoff")
    result = subprocess.run(["signoff", "extract", str(CASES.relative_to(ROOT)), name],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "extracted" / f"{name}.spice"


def instances(path, model):
    found = []
    for line in ratio.logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower().startswith("x") and model in words:
            found.append(dict(word.split("=", 1) for word in words if "=" in word))
    return found


@pytest.fixture(scope="module")
def measured():
    draw_all()
    values = {}
    for name, device in RESISTORS.items():
        netlist_path = extract(name)
        values[name] = (netlist_path, poly.measure(netlist_path, name, OUT / "ngspice"))
    return values


# sign-off

def test_cases_pass_drc_and_lvs():
    draw_all()
    status, output = signoff()
    assert status == 0, output
    assert "PASS  drc          3 of 3" in output, output
    assert "PASS  lvs          3 of 3" in output, output


def test_lvs_sees_a_body_of_half_length():
    draw_all()
    draw_case("res_9p48", RESISTORS["res_9p48"], schematic=resistor.Resistor(4.74))
    status, output = signoff()
    assert status != 0
    assert "fail res_9p48" in output, output


@pytest.mark.parametrize("name", sorted(RESISTORS))
def test_extraction_holds_one_device_a_segment(name, measured):
    device = RESISTORS[name]
    found = instances(measured[name][0], resistor.MODEL)
    assert len(found) == device.segments
    for parameters in found:
        assert float(parameters["l"]) == pytest.approx(device.segment * DBU, abs=1e-9)
        assert float(parameters.get("w", resistor.WIDTH_UM)) == pytest.approx(resistor.WIDTH_UM, abs=1e-9)


# the kit adds the contact heads and 0.247 um of body to each segment, about 1 kohm,
# which is a tenth of the short case and three times the body of the least one
@pytest.mark.parametrize("name", ["res_9p48", "res_160p8_s4"])
def test_resistance_is_the_sheet_estimate_and_the_ends(name, measured):
    device = RESISTORS[name]
    value = measured[name][1]
    assert 1.0 < value / poly.estimate(device.length_um) < 1.15
    assert 700 < poly.end_resistance(value, device.length_um, device.segments) < 1300


def test_every_segment_adds_the_same_ends(measured):
    ends = [poly.end_resistance(measured[name][1], device.length_um, device.segments)
            for name, device in RESISTORS.items()]
    assert max(ends) == pytest.approx(min(ends), rel=0.01)


# geometry

@pytest.mark.parametrize("name", sorted(RESISTORS))
def test_body_marker_is_the_drawn_size(name):
    device = RESISTORS[name]
    layout = draw_case(name, device)
    body = region(layout, "polyres")
    assert body.count() == device.segments
    assert body.area() * DBU ** 2 == pytest.approx(device.length_um * resistor.WIDTH_UM, rel=1e-9)
    assert (body - region(layout, "poly")).is_empty()
    for layer in ("rpm", "psdm", "npc"):
        assert (region(layout, "poly") - region(layout, layer)).is_empty()


def test_segments_stand_at_the_least_pitch():
    layout = draw_case("res_160p8_s4", RESISTORS["res_160p8_s4"])
    lefts = sorted(polygon.bbox().left for polygon in region(layout, "polyres").each())
    assert [right - left for left, right in zip(lefts, lefts[1:])] == [560] * 3


@pytest.mark.parametrize("length, segments", [(9.48, 1), (160.8, 4), (3.06, 3), (1.02, 2)])
def test_footprint_is_the_drawn_bounds(length, segments):
    device = resistor.Resistor(length, segments)
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("probe")
    terminals = resistor.draw(mos.Painter(layout, cell), device, 1000, -2000)
    width, height = resistor.footprint(device)
    assert terminals.bounds == db.Box(1000, -2000, 1000 + round(width / DBU), -2000 + round(height / DBU))
    assert terminals.bounds == cell.bbox()
    assert region(layout, "nwell").is_empty()


@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_terminals_sit_on_the_free_ends(segments):
    device = resistor.Resistor(2.0 * segments, segments)
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("probe")
    terminals = resistor.draw(mos.Painter(layout, cell), device)
    bodies = sorted((polygon.bbox() for polygon in region(layout, "polyres").each()), key=lambda box: box.left)
    assert terminals.one.center().y < bodies[0].bottom
    assert terminals.one.left == bodies[0].left
    assert terminals.two.left == bodies[-1].left
    if segments % 2:
        assert terminals.two.center().y > bodies[-1].top
    else:
        assert terminals.two.center().y < bodies[-1].bottom
    metal = region(layout, "met1").merged()
    assert metal.count() == segments + 1


def test_netlist_chains_the_segments():
    lines = resistor.netlist("rb", resistor.Resistor(160.8, 4), "a", "b", "vss")
    assert lines == [
        "Xrb_0 a rb_n1 vss sky130_fd_pr__res_high_po_0p35 l=40.2",
        "Xrb_1 rb_n1 rb_n2 vss sky130_fd_pr__res_high_po_0p35 l=40.2",
        "Xrb_2 rb_n2 rb_n3 vss sky130_fd_pr__res_high_po_0p35 l=40.2",
        "Xrb_3 rb_n3 b vss sky130_fd_pr__res_high_po_0p35 l=40.2",
    ]


def test_netlist_keeps_every_digit_of_a_long_segment():
    assert resistor.netlist("r", resistor.Resistor(1234.565), "a", "b", "vss")[0].endswith("l=1234.565")


# refusals

@pytest.mark.parametrize("length, segments, width, words", [
    (9.48, 1, 0.69, "is not the 0.35"),
    (9.48, 1, 0.355, "is not the 0.35"),
    (9.48, 1, float("nan"), "is not the 0.35"),
    (0.0, 1, 0.35, "above zero"),
    (-9.48, 1, 0.35, "above zero"),
    (float("inf"), 1, 0.35, "finite"),
    (float("nan"), 1, 0.35, "above zero"),
    (9.48, 0, 0.35, "at least 1"),
    (9.48, 2.0, 0.35, "whole number"),
    (9.48, True, 0.35, "whole number"),
    (9.483, 1, 0.35, "off the"),
    (9.4801, 1, 0.35, "off the"),
    (10.0, 3, 0.35, "off the"),
    (0.505, 1, 0.35, "under the least"),
    (1.0, 2, 0.35, "under the least"),
])
def test_a_resistor_off_the_rules_is_refused(length, segments, width, words):
    with pytest.raises(mos.DeviceError, match=words):
        resistor.Resistor(length, segments, width)


def test_least_segment_is_accepted():
    assert resistor.Resistor(1.02, 2).segment == 510


# resistance bench

def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("ohms", [1234.0, 1.01])
def test_bench_reads_a_plain_resistor(tmp_path, ohms):
    path = write(tmp_path, "plain.spice", f".subckt c one two vss\nR1 one two {ohms}\n.ends c\n")
    assert poly.measure(path, "c", tmp_path / "run") == pytest.approx(ohms, rel=1e-9)


@pytest.mark.parametrize("text, words", [
    (".subckt c one two vss\nR1 one x 1k\n.ends c\n", "singular matrix"),
    (".subckt c one two vss\nR1 one two 0\n.ends c\n", "shorted"),
    (".subckt c one two vss\nR1 one two 0.99\n.ends c\n", "shorted"),
    (".subckt c one two vss\nR1 one two -1k\n.ends c\n", "shorted"),
    (".subckt c two one vss\nR1 one two 1k\n.ends c\n", "expected one two vss"),
    (".subckt other one two vss\nR1 one two 1k\n.ends other\n", "holds no .subckt c"),
    ("\x00\xff garbled", "holds no .subckt c"),
])
def test_bench_refuses_a_bad_netlist(tmp_path, text, words):
    path = write(tmp_path, "bad.spice", text)
    with pytest.raises(BenchError, match=words):
        poly.measure(path, "c", tmp_path / "run")


def test_bench_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        poly.measure(tmp_path / "none.spice", "c", tmp_path / "run")


@pytest.mark.parametrize("length", [0.0, -1.0, float("nan")])
def test_estimate_refuses_a_length_that_is_no_body(length):
    with pytest.raises(BenchError, match="positive"):
        poly.estimate(length)


@pytest.mark.parametrize("segments", [0, 1.0, False])
def test_end_resistance_refuses_a_segment_count_that_is_no_count(segments):
    with pytest.raises(BenchError, match="whole number"):
        poly.end_resistance(10000.0, 9.48, segments)


def test_end_resistance_of_a_longer_body_is_smaller():
    assert poly.end_resistance(20000.0, 9.48, 1) > poly.end_resistance(20000.0, 9.5, 1)
