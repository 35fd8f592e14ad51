import os
import subprocess

import pytest

from humsig import capacitors, design, kit
from conftest import REFERENCE, require


@pytest.fixture
def reference():
    return design.load(REFERENCE)


@pytest.mark.parametrize("name, expected", [
    ("cin_f", 1.33e-12),
    ("c1f_f", 2.74e-12),
    ("c2in_f", 10e-15),
    ("c2f_f", 32.9e-15),
    ("c2dac_f", 12.5e-15),
])
def test_against_reference_values(reference, name, expected):
    value = getattr(capacitors.size(reference), name)
    assert abs(value / expected - 1) < 0.005


def test_ktc_hand_calculation(reference):
    # 4kT/(Vn2 OSR) with Vn2 = 0.25 V2 / 1e10
    cin = 4 * 1.380649e-23 * 300 / (2.5e-11 * 500)
    assert capacitors.size(reference).cin_f == pytest.approx(cin, rel=1e-6)


def test_unit_choice(reference):
    choice = capacitors.choose_units(reference)
    assert (choice.cin_units, choice.c1f_units) == (33, 68)
    assert choice.side_um == pytest.approx(4.34)
    assert choice.unit_f == pytest.approx(40.32e-15, rel=1e-4)
    assert 30e-15 <= choice.unit_f <= 100e-15
    assert choice.ratio_error_pct == pytest.approx(0.0194, abs=1e-4)


def test_tolerance_either_side_of_the_pick(reference):
    # 33/68 is 0.0194 % off a1, and no other count in the unit range comes closer
    loose = design.Design(**{**reference.__dict__, "ratio_tolerance_pct": 0.0195})
    assert capacitors.choose_units(loose).cin_units == 33
    tight = design.Design(**{**reference.__dict__, "ratio_tolerance_pct": 0.019})
    with pytest.raises(capacitors.SizingError, match="within 0.019 %"):
        capacitors.choose_units(tight)


def test_no_unit_in_range(reference):
    narrow = design.Design(**{**reference.__dict__, "unit_min_f": 41e-15, "unit_max_f": 42e-15})
    with pytest.raises(capacitors.SizingError, match="no unit between"):
        capacitors.choose_units(narrow)


def test_unit_side_rounds_up():
    side = capacitors.unit_side_um(40.16e-15)
    assert side == pytest.approx(4.34)
    assert kit.mim_capacitance(side, side) >= 40.16e-15


def test_kit_parameters_garbled(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = 2e-15\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.mim_parameters("nom")


def test_wrong_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="not found"):
        kit.mim_parameters("nom")


def test_unit_against_ngspice(tmp_path):
    require("ngspice")
    library = kit.model_library()
    deck = tmp_path / "unit.sp"
    deck.write_text(f"""one cap_mim_m3_1 unit, 4.34 um square
.lib "{library}" tt
.temp 27
.option rshunt=1e12
vtop top 0 dc 0 ac 1
vbot bot 0 dc 0
xunit top bot sky130_fd_pr__cap_mim_m3_1 w=4.34 l=4.34
.control
set num_threads=1
ac lin 1 1meg 1meg
let cunit = -imag(i(vbot)) / (2 * pi * 1e6)
print cunit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    assert result.returncode == 0, result.stderr
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().startswith("cunit")]
    assert len(values) == 1, result.stdout
    measured = float(values[0])
    assert measured == pytest.approx(kit.mim_capacitance(4.34, 4.34), rel=1e-3)
