import math
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, require
from humsig.layout import mos, ota
from humsig.layout.layers import DBU, LAYERS
from humsig.layout.ota import cell as assembly
from humsig.layout.ota import devices, place, rows
from humsig.ota import schematic

CASES = ROOT / "tests" / "cases" / "ota_layout"
SIZES = CASES / "int1_ota.toml"
OUT = ROOT / "build" / "tests" / "ota_rows"
NFET, PFET = schematic.NFET, schematic.PFET

# a 2 + 2 nfet mirror and an ABBA pfet pair whose well is its common source
ROW_CASES = {
    "row_mirror": {
        "ports": "g out vss",
        "devices": [("MA", NFET, "g", "g", "vss", "vss", 2), ("MB", NFET, "out", "g", "vss", "vss", 2)],
        "slots": rows.ends(["MA", "MB", "MA", "MB"]),
        "length": 1.0,
    },
    "row_pair": {
        "ports": "da db ga gb tail",
        "devices": [("MA", PFET, "da", "ga", "tail", "tail", 2), ("MB", PFET, "db", "gb", "tail", "tail", 2)],
        "slots": rows.ends(rows.centroid("MA", "MB", 2)),
        "length": 0.5,
    },
}


def draw_row_case(name):
    case = ROW_CASES[name]
    lines = [f"* {name}: written by tests/test_ota_layout.py", f".subckt {name} {case['ports']}"]
    for base, model, drain, gate, source, bulk, count in case["devices"]:
        lines += [f"X{base}_{index} {drain} {gate} {source} {bulk} {model} w=2 l={case['length']:g} nf=1"
                  for index in range(count)]
    lines.append(f".ends {name}")
    found = devices.parse("\n".join(lines).replace(f".subckt {name}", ".subckt int1_ota"))
    row = rows.build(name, case["slots"], found.by_base())
    plan = place.Plan(place.stack([row], 0), [])
    cell, _ = assembly.assemble(name, plan, case["ports"].split())
    (OUT / "gds").mkdir(parents=True, exist_ok=True)
    (OUT / "spice").mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(OUT / "gds" / f"{name}.gds"))
    (OUT / "spice" / f"{name}.spice").write_text("\n".join(lines) + "\n")
    return cell


def test_matched_rows_pass_drc_and_lvs():
    require("signoff")
    for name in ROW_CASES:
        draw_row_case(name)
    result = subprocess.run(["signoff", "run", str((CASES / "rows.toml").relative_to(ROOT)), "--only", "drc,lvs"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "PASS  drc          2 of 2" in output, output
    assert "PASS  lvs          2 of 2" in output, output


def test_lvs_sees_a_pair_finger_missing_from_the_schematic():
    require("signoff")
    for name in ROW_CASES:
        draw_row_case(name)
    path = OUT / "spice" / "row_pair.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("XMB_1")) + "\n")
    result = subprocess.run(["signoff", "run", str((CASES / "rows.toml").relative_to(ROOT)), "--only", "lvs"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "fail row_pair" in output, output


def region(built, name):
    return db.Region(built.top.begin_shapes_rec(built.layout.layer(*LAYERS[name])))


@pytest.fixture(scope="module")
def built():
    return ota.build(ota.read_sizes(SIZES))


def _gates(built):
    """Gate centres by device, measured on the drawn poly over diffusion."""
    cell, plan, _ = built
    gates = region(cell, "diff") & region(cell, "poly")
    found = {}
    for row in plan.rows:
        for x, finger in row.cells():
            window = db.Region(db.Box(x, row.y, x + rows.pitch(finger), row.y + finger.width))
            piece = gates & window
            found.setdefault(finger.base, []).append((piece.area(), piece.bbox().center()))
    return found


def test_gate_area_of_every_device_is_its_sized_area(built):
    sizes = ota.read_sizes(SIZES)
    gates = _gates(built)
    for section in ("bias", "core"):
        for key, entry in sizes[section].items():
            if not isinstance(entry, dict):
                continue
            width = entry["finger_um"]
            expected = entry["fingers"] * width * entry["l"]
            bases = [base for base, name in BASES.items() if name == (section, key)]
            assert bases, f"{section}.{key} is drawn by no device"
            for base in bases:
                area = sum(piece for piece, _ in gates[base]) * DBU ** 2
                assert area == pytest.approx(expected, rel=1e-9), base


BASES = {
    "MBIN": ("bias", "reference"), "MBTS": ("bias", "tail_sink"), "MBTD": ("bias", "tail_diode"),
    "MBLS": ("bias", "load_sink"), "MBLD": ("bias", "load_diode"), "MBRS": ("bias", "vref1_source"),
    "MBRD": ("bias", "vref1_diode"), "MREP": ("bias", "replica"), "MREPS": ("bias", "replica_sink"),
    "MBCNS": ("bias", "ncascode_source"), "MBCND": ("bias", "ncascode_diode"), "MBCPD": ("bias", "pcascode_diode"),
    "MBCPS": ("bias", "pcascode_sink"), "MTAIL": ("core", "tail"), "MINP": ("core", "pair"),
    "MINN": ("core", "pair"), "MSINKP": ("core", "sink"), "MSINKN": ("core", "sink"),
    "MNCP": ("core", "ncascode"), "MNCN": ("core", "ncascode"), "MPCP": ("core", "pcascode"),
    "MPCN": ("core", "pcascode"), "MCMPA": ("core", "cm_pair"), "MCMRA": ("core", "cm_pair"),
    "MCMPB": ("core", "cm_pair"), "MCMRB": ("core", "cm_pair"), "MDRP": ("core", "driver"),
    "MDRN": ("core", "driver"), "MLDP": ("core", "load"), "MLDN": ("core", "load"), "MTOPA": ("core", "top"),
    "MTOPB": ("core", "top"), "MCMTA": ("core", "cm_tail"), "MCMTB": ("core", "cm_tail"),
    "MCMD": ("core", "cm_diode"), "MCMDD": ("core", "cm_diode"),
}


def test_side_devices_are_mirrored_about_the_axis(built):
    gates = _gates(built)
    for a, b in place.DEVICE_SIDES:
        if a not in gates:
            continue
        left = sorted((-centre.x, centre.y) for _, centre in gates[a])
        right = sorted((centre.x, centre.y) for _, centre in gates[b])
        own = sorted((centre.x, centre.y) for _, centre in gates[a])
        # the common-centroid pair maps each side onto itself
        assert left == right or (left == own and sorted((-c.x, c.y) for _, c in gates[b]) == right), (a, b)


def test_pair_well_is_its_own_and_holds_only_the_pair(built):
    cell, plan, _ = built
    pair = next(row for row in plan.rows if row.name == "pair")
    assert {finger.base for finger in pair.fingers} == {"MINP", "MINN", "dummy"}
    assert pair.bulk == "tail"
    wells = region(cell, "nwell").merged()
    pdiff = region(cell, "diff") & region(cell, "psdm")
    (mine,) = [polygon for polygon in wells.each() if polygon.bbox().contains(db.Point(0, pair.y))]
    holds = pdiff & db.Region(mine)
    assert holds.bbox() == (pdiff & db.Region(pair.outline())).bbox()
    count = sum(1 for _ in holds.each())
    assert count == len(pair.fingers)

    # a p-tap guard ring on vss stands round the well
    assert pair.guard == "vss"
    ptap = (region(cell, "tap") & region(cell, "psdm")).merged()
    (guard,) = [polygon for polygon in ptap.each() if polygon.bbox() == pair.guard_ring()]
    assert guard.holes() == 1
    assert (db.Region(mine.bbox()) - db.Region(guard.bbox().enlarged(-mos.RING_WIDTH, -mos.RING_WIDTH))).is_empty()


def test_every_port_is_labelled_on_metal(built):
    cell, _, _ = built
    found = {}
    for name, pair in LAYERS.items():
        if name.endswith(".label"):
            for shape in cell.top.shapes(cell.layout.layer(*pair)).each():
                if shape.is_text():
                    found[shape.text.string] = name.split(".")[0]
    assert sorted(found) == sorted(schematic.TOP_PORTS.split())
    assert all(layer.startswith("met") for layer in found.values())


def test_no_cell_row_is_folded_past_its_limit(built):
    _, plan, _ = built
    assert all(row.width <= place.MAX_ROW + 4 * max(rows.pitch(f) for f in row.fingers) for row in plan.rows)
    box = built[0].top.dbbox()
    assert max(box.width(), box.height()) <= 4 * min(box.width(), box.height())


def _groups(count):
    text = ".subckt int1_ota a g s\n" + "\n".join(
        f"XMA_{index} a g s s {NFET} w=2 l=1 nf=1" for index in range(count)) + "\n.ends int1_ota\n"
    return place.Groups(devices.parse(text))


def test_a_row_folds_just_past_its_length():
    step = rows.pitch(devices.parse(f".subckt int1_ota a g s\nXMA_0 a g s s {NFET} w=2 l=1 nf=1\n.ends\n")
                      .fingers["MA_0"])
    most = place.MAX_ROW // step
    assert len(_groups(most).plain(["MA"], dummies=False)) == 1
    assert len(_groups(most + 1).plain(["MA"], dummies=False)) == 2


def test_sizes_without_an_entry_are_refused():
    sizes = ota.read_sizes(SIZES)
    del sizes["core"]["pair"]
    with pytest.raises(ota.LayoutError, match="pair"):
        ota.build(sizes)


@pytest.mark.parametrize("section, key, value", [
    ("core", "sink", {"fingers": "many", "l": 2.0}),
    ("core", "load", {"fingers": 36, "l": 0.1}),
    ("bias", "reference", {"fingers": 24, "l": 2.0, "finger_um": 2.003}),
])
def test_garbled_sizes_are_refused(section, key, value):
    sizes = ota.read_sizes(SIZES)
    sizes[section][key] = value
    with pytest.raises(ota.LayoutError):
        ota.build(sizes)


def test_unreadable_sizes_are_refused(tmp_path):
    with pytest.raises(ota.LayoutError, match="cannot read"):
        ota.read_sizes(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[core\n")
    with pytest.raises(ota.LayoutError, match="garbled.toml"):
        ota.read_sizes(garbled)


def test_long_resistors_are_written_in_the_fewest_segments_on_the_grid():
    sizes = ota.read_sizes(SIZES)
    found = devices.read(sizes)
    for name, key in (("RREP", "replica_resistor_um"), ("RCN", "ncascode_resistor_um"),
                      ("RCP", "pcascode_resistor_um")):
        length = sizes["bias"][key]
        drawn = found.resistors[name].resistor
        assert drawn.length_um == pytest.approx(length, abs=1e-6)
        assert length / drawn.segments <= schematic.SEGMENT_UM
        fewer = [count for count in range(math.ceil(length / schematic.SEGMENT_UM), drawn.segments)
                 if round(length * 1000) % (count * 5) == 0]
        assert not fewer, name


@pytest.mark.parametrize("length, segments", [(31.0, 1), (31.01, 2), (31.005, 3), (62.01, 3), (91.9, 4)])
def test_a_resistor_splits_just_past_the_segment_length(length, segments):
    assert schematic.resistor(length).segments == segments


@pytest.mark.parametrize("length", ["long", 0.0, 12.3456])
def test_a_garbled_resistor_length_is_refused(length):
    with pytest.raises(schematic.SchematicError):
        schematic.resistor(length)


def _depths(slots):
    return {net: index for index, slot in enumerate(slots) for net in slot}


def _pairs_level(slots, uses):
    depth = _depths(slots)
    return all(depth[a] == depth[b] for a, b in place.NET_SIDES if a in depth and b in depth)


# a cmfb refresh row in miniature: r1pt and outp on the left half only, their partners mirrored on the right
REFRESH_USES = [(-4, "vref1"), (-4, "r1pt"), (-3, "vcm_out"), (-3, "r1pb"), (-2, "vcmfb"), (-2, "r1pt"),
                (-1, "outp"), (-1, "r1pb"), (1, "r1nb"), (1, "outn"), (2, "r1nt"), (2, "vcmfb"),
                (3, "r1nb"), (3, "vcm_out"), (4, "r1nt"), (4, "vref1")]


def test_side_pairs_share_a_track_depth_in_a_mirrored_row():
    slots = rows.track_slots(REFRESH_USES, place.NETS, last=["vss"])
    assert _pairs_level(slots, REFRESH_USES)
    depth = _depths(slots)
    assert abs(depth["vcmfb"] - depth["outp"]) > 1
    assert slots[-1] == ("vss",)


def test_first_appearance_order_leaves_side_pairs_at_different_depths():
    assert not _pairs_level(rows.track_slots(REFRESH_USES, {}), REFRESH_USES)


def test_an_interleaved_pair_keeps_two_tracks():
    uses = [(-2, "outp"), (-1, "outn"), (1, "outp"), (2, "outn")]
    assert rows.track_slots(uses, place.NETS) == [("outp",), ("outn",)]
