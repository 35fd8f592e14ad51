import json
import math
import re
import shutil
import subprocess
import sys

import pytest

from humsig import corners, gmid, kit, ota
from humsig.ota import config, instances, predict, schematic, sizing
from conftest import REFERENCE, ROOT, require

TABLES = ROOT / "build" / "gmid"
SLICE = ROOT / "tests" / "cases" / "gmid"
FINGER_UM = 4.0


@pytest.fixture(scope="module")
def sized():
    # the tables are swept by make tables, which make check runs first
    return ota.size(REFERENCE, TABLES)


def corner(name):
    return corners.named(name)


def write_design(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


# design file

def test_reference_section_reads():
    targets, currents, load, finger_um = config.load(REFERENCE)
    assert targets.edge_time_constant_s == 43e-9 and currents.tail_ua == 5.0
    assert load.cin == pytest.approx(33 * 40.32e-15, rel=1e-3)
    assert finger_um == FINGER_UM and config.table_widths(REFERENCE) == (FINGER_UM,)


@pytest.mark.parametrize("old, new, message", [
    ("tail_ua = 5.0\n", "", "missing key 'tail_ua'"),
    ("tail_ua = 5.0", 'tail_ua = "6"', "'tail_ua' must be a number"),
    ("tail_ua = 5.0", "tail_ua = 0.006", "outside the plausible"),
    ("tail_ua = 5.0", "tail_ua = 101.0", "outside the plausible"),
    ("summing_f = 196.0e-15", "summing_f = 196.0", "outside the plausible"),
    ("tail_ua = 5.0", "tail_ua = 6.0\ntail_current = 6.0", "unknown key tail_current"),
    ("[ota]", "[ota_first]", "missing section [ota]"),
    ("finger_um = 4.0\n", "", "missing key 'finger_um'"),
    ("finger_um = 4.0", 'finger_um = "4 um"', "'finger_um' must be a number"),
    ("finger_um = 4.0", "finger_um = true", "'finger_um' must be a number"),
    ("finger_um = 4.0", "finger_um = 3.99", "finger_um = 3.99 is outside the plausible 4 to 10"),
    ("finger_um = 4.0", "finger_um = 10.01", "finger_um = 10.01 is outside the plausible 4 to 10"),
])
def test_design_section_refused(tmp_path, old, new, message):
    with pytest.raises(config.ConfigError, match=re.escape(message)):
        config.load(write_design(tmp_path, old, new))


def test_design_edges_accepted(tmp_path):
    path = write_design(tmp_path, "tail_ua = 5.0", "tail_ua = 100.0")
    assert config.load(path)[1].tail_ua == 100.0
    for width in (4.0, 10.0):
        assert config.load(write_design(tmp_path, "finger_um = 4.0", f"finger_um = {width}"))[3] == width


def test_garbled_design(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[ota\ntail_ua = 6\n")
    with pytest.raises(config.ConfigError):
        config.load(path)


# sizing pieces

def test_mim_side_stays_at_or_below():
    target = 682e-15
    side = sizing.mim_side(target)
    assert kit.mim_capacitance(side, side) <= target < kit.mim_capacitance(side + 0.01, side + 0.01)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(gmid.GmidError, match="no table for nfet_01v8 at tt, 27 C, 4 um fingers"):
        ota.size(REFERENCE, tmp_path)


def test_tables_of_another_width_are_refused(tmp_path):
    # 2 um tables under the names of the 4 um ones
    for device in gmid.DEVICES:
        shutil.copy(gmid.table_path(device, "tt", 27, 2.0, SLICE), gmid.table_path(device, "tt", 27, FINGER_UM, tmp_path))
    with pytest.raises(gmid.GmidError, match="is swept at 2 um fingers, not at the 4 um"):
        ota.size(REFERENCE, tmp_path)


# finger counts

@pytest.mark.parametrize("share, fingers", [(1.0, 2), (1.000001, 3), (0.999999, 2), (1e-4, 1)])
def test_fingers_just_past_a_whole_finger(share, fingers):
    # two fingers of 4 um at 0.5 uA/um hold 4 uA
    assert sizing.fingers_for(share * 4e-6, 0.5e-6, 4.0) == fingers


def test_even_fingers():
    assert [sizing.even(count) for count in (1, 2, 3, 4)] == [2, 2, 4, 4]


@pytest.mark.parametrize("order", [1, -1])
def test_choice_spends_the_least_branch_within_the_tolerance(order):
    # (branch, diode, value): 5/8 exact at 5 units, 3/5 4 % low at 3 units, 2/3 7 % high at 2 units
    choices = [(5, 8, 0.625), (3, 5, 0.6), (2, 3, 2 / 3)][::order]
    assert sizing.choose(0.625, choices, 0.05)[:2] == (3, 5)
    assert sizing.choose(0.625, choices, 0.01)[:2] == (5, 8)
    assert sizing.choose(0.625, choices, 0.0667)[:2] == (2, 3)


def test_choice_just_past_the_tolerance():
    choices = [(1, 1, 1.0401), (4, 1, 1.0)]
    assert sizing.choose(1.0, choices, 0.04)[0] == 4
    assert sizing.choose(1.0, choices, 0.0402)[0] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_closest_where_none_is_within(order):
    choices = [(1, 1, 1.3), (2, 1, 0.8), (3, 1, 1.15)][::order]
    assert sizing.choose(1.0, choices, 0.01)[0] == 3
    # on a tie the smaller branch
    assert sizing.choose(1.0, [(3, 1, 1.2), (2, 1, 0.8)][::order], 0.01)[0] == 2


def test_every_device_is_drawn_in_fingers_of_the_design_width(sized):
    _, _, sizes, drawn = sized
    assert sizes.finger_um == FINGER_UM
    for section in ("bias", "core"):
        for name, device in drawn[section].items():
            if isinstance(device, dict):
                assert device["finger_um"] == FINGER_UM and device["fingers"] >= 1, name
    assert drawn["core"]["pair"]["fingers"] % 2 == 0
    # the switches inside the OTA keep their own widths
    assert drawn["switches"]["fold"]["finger_um"] == 2.0 and drawn["switches"]["cmfb"]["n"]["finger_um"] == 1.0


def test_sizes_file_gives_every_device_its_finger_width(sized, tmp_path):
    _, _, sizes, drawn = sized
    path = tmp_path / "int1_ota.toml"
    ota.write_sizes(drawn, sizes, path, REFERENCE)
    written = schematic.load(path)
    for section in ("bias", "core"):
        for name, device in written[section].items():
            if isinstance(device, dict):
                assert device["finger_um"] == FINGER_UM, name
    for name, device in written["switches"].items():
        assert "finger_um" in device or all("finger_um" in part for part in device.values()), name


def test_schematic_refuses_a_device_without_its_width(sized, tmp_path):
    _, _, _, drawn = sized
    spoilt = json.loads(json.dumps(drawn))
    del spoilt["core"]["sink"]["finger_um"]
    with pytest.raises(schematic.SchematicError, match="MSINKP: the sizes give no finger_um"):
        schematic.write(spoilt, tmp_path / "int1_ota.spice")


def test_diodes_copy_the_density_they_stand_for(sized):
    _, _, sizes, drawn = sized
    bias, core = drawn["bias"], drawn["core"]
    second = sizes.second_stage_ua
    vref1_ua = bias["vref1_source"]["fingers"] * sizes.currents.tail_ua / core["tail"]["fingers"]
    # the vref1 diode must carry the driver's current per finger within the mirror's rounding
    per_finger = vref1_ua / bias["vref1_diode"]["fingers"]
    assert per_finger == pytest.approx(second / core["driver"]["fingers"], rel=0.06)


def test_top_sources_carry_what_the_sinks_leave(sized):
    _, _, sizes, drawn = sized
    bias, core = drawn["bias"], drawn["core"]
    shares = sizes.drain_shares
    unit = sizes.currents.ibias_ua / bias["reference"]["fingers"]
    tail = bias["tail_sink"]["fingers"] * unit * core["tail"]["fingers"] / bias["tail_diode"]["fingers"]
    needed = core["sink"]["fingers"] * unit * shares["sink"] - tail * shares["tail"] / 2
    provided = (core["top"]["fingers"] / core["cm_diode"]["fingers"] * core["cm_tail"]["fingers"] * unit
                * shares["cm_tail"] * shares["top"])
    assert provided == pytest.approx(needed, rel=0.01)


def test_drain_share_against_the_table():
    # a pmos top source of L = 1 um at 0.5 uA a 4 um finger: its diode's gate voltage, then 0.2 V across
    pfet = gmid.Table.load("pfet_01v8", "tt", 27.0, FINGER_UM, TABLES)
    share = sizing.drain_share(pfet, 1.0, 0.125e-6, 0.2)
    vsg = pfet.by_id_w(1.0, 0.125e-6, 1.0)
    for _ in range(20):
        vsg = pfet.by_id_w(1.0, 0.125e-6, vsg.vgs)
    assert share == pytest.approx(pfet.at(1.0, vsg.vgs, 0.2).id / (0.125e-6 * FINGER_UM), rel=1e-4)
    assert 0.9 < share < 1.0
    # at the diode's own drain voltage the share is one
    assert sizing.drain_share(pfet, 1.0, 0.125e-6, vsg.vgs) == pytest.approx(1.0, rel=1e-6)


def test_every_drain_share_lies_below_one(sized):
    _, _, sizes, _ = sized
    assert sorted(sizes.drain_shares) == ["cm_tail", "sink", "tail", "top"]
    assert all(0.85 < share < 1.0 for share in sizes.drain_shares.values())


# schematic

def test_schematic_draws_kit_devices_finger_by_finger(sized, tmp_path):
    _, _, _, drawn = sized
    path = tmp_path / "int1_ota.spice"
    schematic.write(drawn, path)
    text = path.read_text()
    assert " m=" not in text and " mult=" not in text
    devices = [line for line in text.splitlines() if line.startswith("X") and "_01v8" in line]
    assert devices and all(" w=" in line and " nf=1 " in line for line in devices)
    pair = [line for line in devices if line.startswith("XMINP")]
    assert len(pair) == drawn["core"]["pair"]["fingers"]
    assert all(f" w={FINGER_UM:g} " in line for line in pair)
    chopper = [line for line in devices if line.startswith("XSIPA")]
    assert chopper and all(f" w={drawn['switches']['input']['finger_um']:g} " in line for line in chopper)
    header = next(line for line in text.splitlines() if line.startswith(".subckt int1_ota "))
    assert header.split()[2:] == schematic.TOP_PORTS.split()


# instance counts

def test_instance_count_of_the_drawn_sizes(sized, tmp_path):
    _, _, _, drawn = sized
    path = tmp_path / "int1_ota.spice"
    schematic.write(drawn, path)
    totals = instances.count(path.read_text())
    bias = sum(device["fingers"] for device in drawn["bias"].values() if isinstance(device, dict))
    core = drawn["core"]
    # one tail, four common-mode pair devices, and two of every other device
    twice = ("pair", "sink", "ncascode", "top", "pcascode", "cm_tail", "cm_diode", "driver", "load")
    own = core["tail"]["fingers"] + 2 * sum(core[name]["fingers"] for name in twice) + 4 * core["cm_pair"]["fingers"]
    switches = drawn["switches"]
    gates = 16 * (switches["cmfb"]["n"]["fingers"] + switches["cmfb"]["p"]["fingers"])
    own += 4 * (switches["input"]["fingers"] + switches["fold"]["fingers"] + switches["top"]["fingers"])
    own += switches["reset"]["fingers"] + switches["reset_cmfb"]["fingers"] + gates
    # every resistor counts its segments, one kit instance each
    segments = lambda length: schematic.resistor(length).segments
    drops = sum(segments(drawn["bias"][name]) for name in
                ("replica_resistor_um", "ncascode_resistor_um", "pcascode_resistor_um"))
    nulling = 2 * segments(drawn["compensation"]["resistor_um"])
    assert drops > 3
    assert totals["int1_bias"] == {"mos": bias, "resistor": drops}
    assert totals["int1_ota_core"] == {"mos": own, "resistor": nulling, "mim": 8}
    assert totals["int1_ota"] == {"mos": bias + own, "resistor": drops + nulling, "mim": 9}


NETLIST = """* counted
.subckt inner a b
XM1 a b b b sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XR1 a b b sky130_fd_pr__res_high_po_0p35 l=10
.ends inner
.subckt outer a b
XI1 a b inner
XI2 b a inner
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends outer
"""


def test_instance_count_holds_the_subcircuits():
    totals = instances.count(NETLIST)
    assert totals["inner"] == {"mos": 1, "resistor": 1}
    assert totals["outer"] == {"mos": 2, "resistor": 2, "mim": 1}
    assert instances.describe(totals["outer"]) == "2 MOS, 2 resistors, 1 MIMs"


@pytest.mark.parametrize("old, new, message", [
    (".ends outer\n", "", "subcircuit outer has no .ends"),
    ("XI2 b a inner", "XI2 b a nokit_cell", "subcircuit nokit_cell is not defined"),
    ("XC1 a b", "C1 a b", "cannot count 'C1'"),
    ("XI1 a b inner", "XI1 a b outer", "subcircuit outer holds itself"),
    (".subckt outer a b", ".subckt inner a b", "a subcircuit needs a name of its own"),
    (".ends inner\n", "", ".subckt inside inner"),
])
def test_instance_count_refuses_a_garbled_netlist(old, new, message):
    assert old in NETLIST
    with pytest.raises(instances.CountError, match=re.escape(message)):
        instances.count(NETLIST.replace(old, new))


def test_build_counts_the_netlist_before_and_after(tmp_path):
    out = tmp_path / "build"
    out.mkdir()
    (out / "gmid").symlink_to(TABLES)
    *_, (before, after) = ota.build(REFERENCE, out)
    assert before.startswith("no netlist at")
    *_, (again, second) = ota.build(REFERENCE, out)
    assert again == after == second
    assert after["int1_ota"]["mos"] > after["int1_bias"]["mos"] > 0

    (out / "spice" / "int1_ota.spice").write_text(".subckt int1_ota a\nXM1 a a a a nokit_device\n")
    *_, (garbled, _) = ota.build(REFERENCE, out)
    assert "cannot be counted" in garbled


def test_every_switch_on_a_summing_node_is_an_nmos(sized, tmp_path):
    _, _, _, drawn = sized
    path = tmp_path / "int1_ota.spice"
    schematic.write(drawn, path)
    touching = [line for line in path.read_text().splitlines()
                if line.startswith("XS") and ({"inp", "inn"} & set(line.split()[1:4]))]
    assert len(touching) == 4
    assert all("nfet_01v8" in line for line in touching)


# predictions against hand calculations from the tables

def test_vcm_in_against_a_hand_calculation(sized):
    _, _, sizes, drawn = sized
    tt = corner("tt")
    pfet = gmid.Table.load("pfet_01v8", "tt", 27.0, FINGER_UM, TABLES)

    # res_high_po: 325 ohm/sq, tc1 0.514e-3 about 30 C, body 0.35 um narrowed to 0.3262 um
    resistance = 325.0 * (1 + 0.514e-3 * (27 - 30)) * drawn["bias"]["replica_resistor_um"] / 0.3262
    current = 10e-6 / drawn["bias"]["reference"]["fingers"] * drawn["bias"]["replica_sink"]["fingers"]
    density = current / (drawn["bias"]["replica"]["fingers"] * FINGER_UM)
    vsg = 0.9
    for _ in range(10):
        vsg = pfet.by_id_w(0.5, density, vsg).vgs
    hand = 1.8 - current * resistance - vsg
    level, _, _ = predict.vcm_in(sizes, tt, TABLES)
    print(f"vcm_in at tt: hand {hand:.4f} V, sizing {level:.4f} V")
    assert level == pytest.approx(hand, abs=2e-3)


def test_vcm_in_against_ngspice(sized, tmp_path):
    require("ngspice")
    _, _, sizes, drawn = sized
    netlist = tmp_path / "int1_ota.spice"
    schematic.write(drawn, netlist)
    ss_cold = corner("ss_cold")
    deck = tmp_path / "bias.sp"
    deck.write_text(f"* vcm_in of the bias cell\n{kit.header('ss', -40.0, 1.6, 'high')}.include {netlist}\n"
                    "vdd vdd 0 1.6\nib vdd ibias 10u\n"
                    "xbias ibias vcm_in vbp vbnc vbpc vref1 vbp2 vdd 0 int1_bias\n"
                    ".control\nset num_threads=1\nop\nprint v(vcm_in)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/usr/local/bin:/bin"})
    match = re.search(r"v\(vcm_in\)\s*=\s*(\S+)", result.stdout)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    simulated = float(match.group(1))
    level, _, _ = predict.vcm_in(sizes, ss_cold, TABLES)
    print(f"vcm_in at ss_cold: ngspice {simulated:.4f} V, sizing {level:.4f} V")
    assert level == pytest.approx(simulated, abs=0.025)


def test_vcm_in_follows_the_plan_across_corners(sized):
    _, _, sizes, _ = sized
    levels = {name: predict.vcm_in(sizes, corner(name), TABLES)[0]
              for name in ("sf_cold_1v6", "ss_cold", "tt", "ff_cold", "fs_hot_1v95")}
    # the lowest at sf, -40 C and 1.6 V, the highest at fs, 125 C and 1.95 V
    assert min(levels, key=levels.get) == "sf_cold_1v6"
    assert max(levels, key=levels.get) == "fs_hot_1v95"
    assert 0.2 < levels["sf_cold_1v6"] < 0.4 and 0.9 < levels["fs_hot_1v95"] < 1.2


def test_unity_gain_frequency_against_a_hand_calculation(sized):
    _, load, sizes, drawn = sized
    tt = corner("tt")
    pfet = gmid.Table.load("pfet_01v8", "tt", 27.0, FINGER_UM, TABLES)
    level, _, _ = predict.vcm_in(sizes, tt, TABLES)
    density = sizes.currents.tail_ua / 2 * 1e-6 / (drawn["core"]["pair"]["fingers"] * FINGER_UM)
    vsg = pfet.by_id_w(0.5, density, 1.0).vgs
    pair = pfet.by_id_w(0.5, density, level + vsg - 0.2)
    gm1 = pair.gm * drawn["core"]["pair"]["fingers"]
    side = drawn["compensation"]["capacitor_um"]
    # cap_mim_m3_1 at nominal passives: 2 fF/um2 on the side less the kit's edge bias
    cc = kit.mim_capacitance(side, side)
    hand = gm1 / (2 * math.pi * cc) / 1e6
    figures = predict.figures(sizes, load, tt, TABLES)
    print(f"unity-gain frequency at tt: hand {hand:.3f} MHz, sizing {figures['ugf_mhz']:.3f} MHz")
    assert figures["ugf_mhz"] == pytest.approx(hand, rel=0.02)


def test_least_gain_picks_the_lower_side(sized, monkeypatch):
    _, load, sizes, _ = sized
    tt = corner("tt")
    real = predict.predict_second_stage_gain

    def lopsided(*args, **kwargs):
        gains = real(*args, **kwargs)
        return dict(gains, a2_low=gains["a2_low"] / 10)

    monkeypatch.setattr(predict, "predict_second_stage_gain", lopsided)
    lower = predict.figures(sizes, load, tt, TABLES)
    monkeypatch.setattr(predict, "predict_second_stage_gain", real)
    plain = predict.figures(sizes, load, tt, TABLES)
    assert lower["gain_min_db"] < plain["gain_min_db"]


# the halved input pair (review finding R4)

HALF_PAIR_MISS = ("half_input_pair: the sizing predicts that halving the pair width moves neither the gain "
                  "row nor the settling row past its limit at any CI corner (doc/studies/half_input_pair.rst)")


@pytest.mark.xfail(strict=True, reason=HALF_PAIR_MISS)
def test_half_input_pair_moves_a_row_past_its_limit(tmp_path):
    require("patch")
    copy = tmp_path / "copy"
    for folder in ("humsig", "signoff", "designs"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "half_input_pair.patch")],
                   cwd=copy, check=True, capture_output=True)
    script = ("import sys, json\n"
              "from humsig import ota, corners\n"
              f"targets, load, sizes, drawn = ota.size({str(REFERENCE)!r}, {str(TABLES)!r})\n"
              "rows = {c.name: ota.predict.figures(sizes, load, c, "
              f"{str(TABLES)!r}) for c in ota.at_low_supply(corners.ci())}}\n"
              "print(json.dumps(rows))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True)
    rows = json.loads(result.stdout.splitlines()[-1])
    for name, figures in rows.items():
        print(f"{name}: gain_min_db {figures['gain_min_db']:.1f}, settle_ns {figures['settle_ns']:.0f}")
    assert any(figures["gain_min_db"] < 60 or figures["settle_ns"] > 500 for figures in rows.values())


def test_load_mirror_sets_the_second_stage_current(sized):
    _, _, sizes, drawn = sized
    bias, core = drawn["bias"], drawn["core"]
    unit = sizes.currents.ibias_ua / bias["reference"]["fingers"]
    second = bias["load_sink"]["fingers"] * unit * core["load"]["fingers"] / bias["load_diode"]["fingers"]
    assert bias["load_diode"]["fingers"] >= 2
    assert second == pytest.approx(sizes.second_stage_ua, rel=0.03)


def test_reset_shorts_the_first_stage_and_presets_vcmfb(sized, tmp_path):
    _, _, _, drawn = sized
    path = tmp_path / "int1_ota.spice"
    schematic.write(drawn, path)
    lines = {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.startswith("XSRST")}
    assert sorted(lines) == ["XSRSTC", "XSRSTO"]
    assert {lines["XSRSTO"][1], lines["XSRSTO"][3]} == {"o1p", "o1n"} and lines["XSRSTO"][2] == "rst"
    assert {lines["XSRSTC"][1], lines["XSRSTC"][3]} == {"vcmfb", "vref1"} and lines["XSRSTC"][2] == "rst"
