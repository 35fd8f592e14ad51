import shutil
import subprocess
import sys

import numpy as np
import pytest

from humsig import capacitors, conditions, design, model
from conftest import REFERENCE, ROOT

CASES = ROOT / "tests" / "cases" / "loop"


@pytest.fixture(scope="module")
def reference():
    return design.load(REFERENCE)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_gain_table():
    curve = conditions.read_gain_table(CASES / "target_gain.csv")
    assert curve.vout_v[0] == -1.5 and curve.vout_v[-1] == 1.5
    assert curve.gain_db[curve.vout_v.index(1.46)] == 60.0


def test_columns_in_any_order(tmp_path):
    path = write(tmp_path, "gain.csv", "gain_db,vout_v\n60,-1\n70,1\n")
    curve = conditions.read_gain_table(path)
    assert curve.vout_v == (-1.0, 1.0) and curve.gain_db == (60.0, 70.0)


@pytest.mark.parametrize("text, message", [
    ("vout_v,gain_db\n-1,60\n0.5,60\n0.2,60\n1,60\n", "must rise strictly, but 0.2 V follows 0.5 V at line 4"),
    ("vout_v,gain_db\n-1,60\n0,60\n0,60\n1,60\n", "must rise strictly"),
    ("vout_v,gain_db\n-1,60\n0,nan\n1,60\n", "line 3 holds a value that is not finite"),
    ("vout_v,gain\n-1,60\n1,60\n", "missing column gain_db"),
    ("vout_v,gain_db\n-1,60\n1,sixty\n", "line 3 holds a field that is not a number"),
    ("vout_v,gain_db\n-1,60,3\n1,60\n", "line 2 has 3 fields"),
    ("", "no header"),
    ("vout_v,gain_db\n0.1,60\n1,60\n", "0 V inside"),
])
def test_bad_gain_table(tmp_path, text, message):
    with pytest.raises(conditions.ConditionsError, match=message):
        conditions.read_gain_table(write(tmp_path, "gain.csv", text))


def test_missing_gain_table(tmp_path):
    with pytest.raises(conditions.ConditionsError, match="cannot read"):
        conditions.read_gain_table(tmp_path / "none.csv")


def test_conditions_file(reference):
    caps, given = conditions.load(CASES / "conditions.toml", reference)
    sized = capacitors.size(reference)
    assert caps.cin_f == 1.3306e-12 and caps.c2f_f == sized.c2f_f
    assert given.first.parasitic_ratio == pytest.approx(0.35 / 2.7418)
    assert given.first.gain.gain_db[0] == 58.7
    assert given.second.gain == model.GainCurve.flat(60.0)
    assert given.comparator.hysteresis_v == 0.005
    assert given.switch_ohm == 1000.0 and given.temp_k == 300.0


@pytest.mark.parametrize("text, message", [
    ("[capacitors]\nc2f_f = -3.3e-14\n", r"key 'c2f_f' is -3.3e-14, outside 1e-15 to 1e-10"),
    ("[capacitors]\ncin = 1e-12\n", "unknown keys cin"),
    ("[ota]\ngain_db = 60\n", r"unknown section \[ota\]"),
    ("[first]\nslew_v_per_s = 1e7\n", "needs tau_s"),
    ("[first]\ngain_db = 60\ngain_table = 'a.csv'\n", "not both"),
    ("[first]\ntau_s = 'fast'\n", "must be a finite number"),
    ("[noise]\ntemp_k = 0\n", "outside 200 to 450"),
    ("[first]\ngain_db = 600\n", "outside -40 dB to 160 dB"),
    ("[first\n", "not a valid TOML"),
])
def test_bad_conditions(tmp_path, reference, text, message):
    with pytest.raises(conditions.ConditionsError, match=message):
        conditions.load(write(tmp_path, "conditions.toml", text), reference)


@pytest.mark.parametrize("section, key, inside, outside", [
    ("capacitors", "cin_f", 1.0e-15, 0.99e-15),
    ("capacitors", "c1f_f", 1.0e-10, 1.01e-10),
    ("first", "tau_s", 1e-12, 0.99e-12),
    ("first", "slew_v_per_s", 1e11, 1.01e11),
    ("comparator", "offset_v", -1.0, -1.01),
    ("comparator", "hysteresis_v", 1.0, 1.01),
    ("noise", "temp_k", 200.0, 199.9),
    ("noise", "temp_k", 450.0, 450.1),
    ("noise", "ota_noise_v", 0.1, 0.11),
    ("switch", "input_ohm", 1.0, 0.99),
])
def test_ranges_either_side(tmp_path, reference, section, key, inside, outside):
    extra = "tau_s = 4e-8\n" if key == "slew_v_per_s" else ""
    conditions.load(write(tmp_path, "inside.toml", f"[{section}]\n{key} = {inside!r}\n{extra}"), reference)
    with pytest.raises(conditions.ConditionsError, match=f"key '{key}' is"):
        conditions.load(write(tmp_path, "outside.toml", f"[{section}]\n{key} = {outside!r}\n{extra}"), reference)


def test_unit_slips_are_refused(tmp_path, reference):
    # capacitors in pF, a temperature in C and a gain table in mV
    for text in ("[capacitors]\ncin_f = 1.3306\n", "[noise]\ntemp_k = 27\n"):
        with pytest.raises(conditions.ConditionsError, match="outside"):
            conditions.load(write(tmp_path, "slip.toml", text), reference)
    with pytest.raises(conditions.ConditionsError, match="past the 4 V"):
        conditions.read_gain_table(write(tmp_path, "gain.csv", "vout_v,gain_db\n-1500,60\n1500,60\n"))


def run_loop(*arguments):
    return subprocess.run([sys.executable, "-m", "humsig", "loop", str(REFERENCE), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("gain_text, caps_text, message", [
    ("vout_v,gain_db\n-1,60\n0.5,60\n0.2,60\n1,60\n", "", "must rise strictly"),
    ("vout_v,gain_db\n-1,60\n0,NaN\n1,60\n", "", "not finite"),
    ("vout,gain_db\n-1,60\n1,60\n", "", "missing column vout_v"),
    ("vout_v,gain_db\n-1,60\n1,60\n", "[capacitors]\ncin_f = -1.33e-12\n", "outside 1e-15 to 1e-10"),
])
def test_bad_input_writes_nothing(tmp_path, gain_text, caps_text, message):
    write(tmp_path, "gain.csv", gain_text)
    path = write(tmp_path, "conditions.toml", caps_text + "[first]\ngain_table = 'gain.csv'\n")
    out = tmp_path / "build"
    result = run_loop("--conditions", path, "--out", out)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""
    assert not out.exists()


def test_bad_gain_table_option_writes_nothing(tmp_path):
    path = write(tmp_path, "gain.csv", "vout_v,gain_db\n-1,60\n1,60\n1,60\n")
    out = tmp_path / "build"
    result = run_loop("--gain-table", path, "--out", out)
    assert result.returncode == 1
    assert "must rise strictly" in result.stderr
    assert not out.exists()


def test_loop_command(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    result = run_loop("--conditions", folder / "conditions.toml", "--out", tmp_path / "build")
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert lines[0].startswith("design reference: NTF peak gain 1.5000")
    rows = {line.split("  ")[0]: line.split() for line in lines if line.startswith(("ideal", "kT/C", "conditions"))}
    assert set(rows) == {"ideal", "kT/C of Cin at 300 K", "conditions of conditions.toml"}
    assert float(rows["ideal"][1]) == pytest.approx(101.8, abs=0.5)
    assert float(rows["conditions of conditions.toml"][3]) > 90
    assert abs(float(rows["ideal"][4])) < 1.0
    picture = tmp_path / "build" / "loop" / "reference_psd.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
