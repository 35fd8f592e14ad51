import math
import os
import re
import subprocess
import sys

import pytest

from humsig import kit, switches
from humsig.benches import run_ngspice
from humsig.switches import schematic

from conftest import ROOT, require

CORNERS = {"tt": ("tt", 27.0, 1.8, "nom"), "ff_hot_1v6": ("ff", 125.0, 1.6, "nom")}
# one 2 um finger sits in the kit's 1 um to 3 um bin at L = 0.15 um
FINGER_UM = 2.0
BIN = "nshort_model.32"


def netlist(folder, name, sizes):
    path = folder / f"{name}.spice"
    schematic.write(switches.CELLS[name], sizes, path, "tests/test_switch_bench.py")
    return path


def one_finger(width=FINGER_UM):
    return {"fingers": 1, "finger_um": width, "l": 0.15}


def run_bench(folder, cell, netlist_path, corner="tt"):
    require("ngspice")
    process, temp, vdd, passives = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(process, temp, vdd, passives, seed=1))
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED="1")
    return subprocess.run([sys.executable, "-m", "humsig.benches.switches", cell], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def refn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("refn")
    return figures(run_bench(folder, "int1_sw_refn", netlist(folder, "int1_sw_refn", {"n": one_finger()})))


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    folder = tmp_path_factory.mktemp("top")
    return figures(run_bench(folder, "int1_sw_top", netlist(folder, "int1_sw_top", {"n": one_finger()})))


@pytest.fixture(scope="module")
def targets():
    return switches.load(ROOT / "designs" / "reference.toml")


# on-resistance against the square law

def bin_parameters(name):
    text = (kit.model_library().parent / "continuous" / "models_fet.spice").read_text()
    match = re.search(rf"^\.model\s+{re.escape(name)}\s+nmos\s*\n((?:\+.*\n)+)", text, re.MULTILINE)
    assert match, f"no {name} in the kit"
    values = {}
    for key, word in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1)):
        try:
            values[key] = float(word)
        except ValueError:
            # lint and wint hold the tt corner's zero shift in braces
            number = re.match(r"\{\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", word)
            if number:
                values[key] = float(number.group(1))
    return values


def hand_resistance(width_um, vgs, vsb, temp_k=300.15):
    """1/(ueff Cox Weff/Leff (Vgs - Vt)) with the bin's threshold terms and mobility degradation, plus the series
    resistance of the model (rdsw) and of the kit's subcircuit (nrd and nrs squares of its diffusion sheet).

    The threshold takes the body effect as BSIM4 does, k1 (sqrt(phis + Vsb) - sqrt(phis)) sqrt(1 + lpeb/Leff)
    with k2 Vsb, and adds the lateral doping term k1 (sqrt(1 + lpe0/Leff) - 1) sqrt(phis).
    """
    card = bin_parameters(BIN)
    leff = 0.15e-6 - 2 * card["lint"]
    weff = width_um * 1e-6 - 2 * card["wint"]

    # binunit 2 scales the length and width terms in metres
    def binned(key):
        return (card[key] + card.get("l" + key, 0) / leff + card.get("w" + key, 0) / weff
                + card.get("p" + key, 0) / (leff * weff))

    cox = 3.9 * 8.854e-12 / card["toxe"]
    thermal = 1.380649e-23 * temp_k / 1.602177e-19
    phis = 0.4 + thermal * math.log(card["ndep"] * 1e6 / 1.45e16)
    k1 = card["k1"]
    vt = (binned("vth0") + k1 * (math.sqrt(phis + vsb) - math.sqrt(phis)) * math.sqrt(1 + card["lpeb"] / leff)
          + binned("k2") * vsb + k1 * (math.sqrt(1 + card["lpe0"] / leff) - 1) * math.sqrt(phis)
          + card["kt1"] * (temp_k / (card["tnom"] + 273.15) - 1))
    field = (vgs + vt) / card["toxe"]
    mobility = (binned("u0") * (temp_k / (card["tnom"] + 273.15)) ** card["ute"]
                / (1 + (binned("ua") - binned("uc") * vsb) * field + binned("ub") * field ** 2))
    channel = leff / (mobility * cox * weff * (vgs - vt))
    model_series = card["rdsw"] * (1 + card["prwg"] * (vgs - vt)) / (weff * 1e6)
    kit_series = 2 * (0.14 / width_um) * (89.1 / width_um + 443.5)
    return channel + model_series + kit_series, vt


def test_ron_against_the_square_law(refn):
    # refn passes 0.3 V, so the gate sees 1.5 V and the bulk sits 0.3 V below the source
    expected, vt = hand_resistance(FINGER_UM, 1.8 - 0.3, 0.3)
    assert 0.7 < vt < 0.85
    assert refn["ron_max_kohm"] * 1e3 == pytest.approx(expected, rel=0.15)
    assert refn["v_worst"] == pytest.approx(0.3)


def test_rc_and_pole_follow_the_load(refn, targets):
    load = targets.load_f("int1_sw_refn")
    assert refn["rc_ns"] == pytest.approx(refn["ron_max_kohm"] * 1e3 * load * 1e9, rel=1e-5)
    assert refn["pole_mhz"] == pytest.approx(1e3 / (2 * math.pi * refn["rc_ns"]), rel=1e-5)


def test_nmos_is_worst_at_the_corner_vcm_in(top, targets):
    # the replica of the architecture document gives 0.67 V in tt at 1.8 V; the top-plate switch
    # passes it with the OTA replica's margin
    assert top["vcm_in_v"] == pytest.approx(0.67, abs=0.01)
    assert top["v_worst"] == pytest.approx(top["vcm_in_v"] + targets.offsets[0], abs=1e-6)
    assert top["ron_min_kohm"] < top["ron_max_kohm"] < top["ron_range_max_kohm"]


# capacitance against the device's own operating-point capacitances

def test_capacitance_against_the_operating_point(tmp_path, refn):
    require("ngspice")
    model = "sky130_fd_pr__nfet_01v8"
    area, perimeter = FINGER_UM * 0.29, 2 * (FINGER_UM + 0.29)
    deck = tmp_path / "op.sp"
    deck.write_text("\n".join([
        "switch drain capacitance", kit.header("tt", 27.0, 1.8).rstrip(),
        "vd d 0 dc 0.3", "vs s 0 dc 0.3", "vg g 0 dc 0",
        f"xd d g s 0 {model} w={FINGER_UM:g} l=0.15 nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ".control", "set num_threads=1", "op",
        f"let c_drain = @m.xd.m{model}[cgdo] - @m.xd.m{model}[cgd] + @m.xd.m{model}[capbd]",
        "print c_drain", ".endc", ".end", ""]))
    output = run_ngspice(deck, tmp_path / "op.log")
    found = re.search(r"c_drain = (\S+)", output)
    assert found, output
    assert refn["c_bot_off_ff"] == pytest.approx(float(found.group(1)) * 1e15, rel=0.1)
    # the on channel adds gate capacitance
    assert refn["c_bot_on_ff"] > refn["c_bot_off_ff"] * 1.2


# leakage

def test_leakage_grows_by_about_a_decade(tmp_path):
    folder = tmp_path
    values = figures(run_bench(folder, "int1_sw_top", netlist(folder, "int1_sw_top", {"n": one_finger(1.0)}),
                               "ff_hot_1v6"))
    assert values["leak_200mv_na"] > 0
    # some 100 mV a decade at 125 C
    assert 4 < values["leak_300mv_na"] / values["leak_200mv_na"] < 25


def test_leakage_against_a_lone_device(tmp_path, top):
    require("ngspice")
    model = "sky130_fd_pr__nfet_01v8"
    area, perimeter = FINGER_UM * 0.29, 2 * (FINGER_UM + 0.29)
    deck = tmp_path / "leak.sp"
    deck.write_text("\n".join([
        "off switch leakage", kit.header("tt", 27.0, 1.8).rstrip(),
        "vd d 0 dc 1.06", "vs s 0 dc -0.3", "vg g 0 dc 0",
        f"xd s g d 0 {model} w={FINGER_UM:g} l=0.15 nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ".control", "set num_threads=1", "op", "let leak = -i(vd)", "print leak", ".endc", ".end", ""]))
    output = run_ngspice(deck, tmp_path / "leak.log")
    found = re.search(r"leak = (\S+)", output)
    assert found, output
    assert top["leak_300mv_na"] == pytest.approx(float(found.group(1)) * 1e9, rel=0.05)


# inputs that must fail

def test_missing_netlist_fails(tmp_path):
    result = run_bench(tmp_path, "int1_sw_refn", tmp_path / "none.spice")
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    path = netlist(tmp_path, "int1_sw_refp", {"p": one_finger()})
    result = run_bench(tmp_path, "int1_sw_refn", path)
    assert result.returncode != 0
    assert "no .subckt int1_sw_refn" in result.stderr


def test_ports_out_of_order_fail(tmp_path):
    path = netlist(tmp_path, "int1_sw_refn", {"n": one_finger()})
    path.write_text(path.read_text().replace(".subckt int1_sw_refn bot refn g vss", ".subckt int1_sw_refn refn bot g vss"))
    result = run_bench(tmp_path, "int1_sw_refn", path)
    assert result.returncode != 0
    assert "in this order" in result.stderr


def test_broken_device_fails(tmp_path):
    path = netlist(tmp_path, "int1_sw_refn", {"n": one_finger()})
    path.write_text(path.read_text().replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    result = run_bench(tmp_path, "int1_sw_refn", path)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_unknown_cell_fails(tmp_path):
    path = netlist(tmp_path, "int1_sw_refn", {"n": one_finger()})
    result = run_bench(tmp_path, "int1_sw_nokit", path)
    assert result.returncode != 0
    assert "unknown switch cell" in result.stderr


def test_garbled_supply_fails(tmp_path):
    path = netlist(tmp_path, "int1_sw_refn", {"n": one_finger()})
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt", 27.0, 1.8))
    environment = dict(os.environ, SIGNOFF_NETLIST=str(path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8V",
                       SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "humsig.benches.switches", "int1_sw_refn"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
