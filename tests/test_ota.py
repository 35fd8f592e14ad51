import json
import math
import re
import shutil
import subprocess
import sys

import pytest

from humsig import corners, gmid, kit, ota
from humsig.ota import config, predict, schematic, sizing
from conftest import REFERENCE, ROOT, require

TABLES = ROOT / "build" / "gmid"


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
    targets, currents, load = config.load(REFERENCE)
    assert targets.edge_time_constant_s == 43e-9 and currents.tail_ua == 5.0
    assert load.cin == pytest.approx(33 * 40.32e-15, rel=1e-3)


@pytest.mark.parametrize("old, new, message", [
    ("tail_ua = 5.0\n", "", "missing key 'tail_ua'"),
    ("tail_ua = 5.0", 'tail_ua = "6"', "'tail_ua' must be a number"),
    ("tail_ua = 5.0", "tail_ua = 0.006", "outside the plausible"),
    ("tail_ua = 5.0", "tail_ua = 101.0", "outside the plausible"),
    ("summing_f = 196.0e-15", "summing_f = 196.0", "outside the plausible"),
    ("tail_ua = 5.0", "tail_ua = 6.0\ntail_current = 6.0", "unknown key tail_current"),
    ("[ota]", "[ota_first]", "missing section [ota]"),
])
def test_design_section_refused(tmp_path, old, new, message):
    with pytest.raises(config.ConfigError, match=re.escape(message)):
        config.load(write_design(tmp_path, old, new))


def test_design_edges_accepted(tmp_path):
    path = write_design(tmp_path, "tail_ua = 5.0", "tail_ua = 100.0")
    assert config.load(path)[1].tail_ua == 100.0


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
    with pytest.raises(gmid.GmidError, match="no table"):
        ota.size(REFERENCE, tmp_path)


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
    unit = sizes.currents.ibias_ua / bias["reference"]["fingers"]
    tail = bias["tail_sink"]["fingers"] * unit * core["tail"]["fingers"] / bias["tail_diode"]["fingers"]
    needed = core["sink"]["fingers"] * unit - tail / 2
    provided = core["top"]["fingers"] / core["cm_diode"]["fingers"] * core["cm_tail"]["fingers"] * unit
    assert provided == pytest.approx(needed, rel=0.03)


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
    header = next(line for line in text.splitlines() if line.startswith(".subckt int1_ota "))
    assert header.split()[2:] == schematic.TOP_PORTS.split()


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
    pfet = gmid.Table.load("pfet_01v8", "tt", 27.0, TABLES)

    # res_high_po: 325 ohm/sq, tc1 0.514e-3 about 30 C, body 0.35 um narrowed to 0.3262 um
    resistance = 325.0 * (1 + 0.514e-3 * (27 - 30)) * drawn["bias"]["replica_resistor_um"] / 0.3262
    current = 10e-6 / drawn["bias"]["reference"]["fingers"] * drawn["bias"]["replica_sink"]["fingers"]
    density = current / (drawn["bias"]["replica"]["fingers"] * 2.0)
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
    pfet = gmid.Table.load("pfet_01v8", "tt", 27.0, TABLES)
    level, _, _ = predict.vcm_in(sizes, tt, TABLES)
    density = sizes.currents.tail_ua / 2 * 1e-6 / (drawn["core"]["pair"]["fingers"] * 2.0)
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
