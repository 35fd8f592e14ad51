import subprocess
import sys

import pytest

from humsig import design
from conftest import REFERENCE, ROOT


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def test_reference_loads():
    loaded = design.load(REFERENCE)
    assert loaded.a == [0.4852, 0.3807]
    assert loaded.c == [0.3039, 1.4671]
    assert loaded.b == [0.4852, 0.0, 0.0]
    assert loaded.g == 0.0
    assert loaded.fs_hz == 1e6
    assert loaded.osr == 500
    assert loaded.bandwidth_hz == 1000.0


@pytest.mark.parametrize("key", ["a", "osr", "fs_hz", "temp_k", "c2in_f", "input_amplitude", "h_inf", "input_hz",
                                 "start_clocks", "record_clocks", "seed"])
def test_missing_key_is_named(tmp_path, reference_text, key):
    lines = [line for line in reference_text.splitlines() if not line.startswith(f"{key} =")]
    with pytest.raises(design.DesignError, match=f"'{key}'"):
        design.load(write(tmp_path, "\n".join(lines)))


def test_wrong_type_is_named(tmp_path, reference_text):
    text = reference_text.replace("fs_hz = 1.0e6", 'fs_hz = "1 MHz"')
    with pytest.raises(design.DesignError, match="'fs_hz' must be a number"):
        design.load(write(tmp_path, text))


def test_short_coefficient_list(tmp_path, reference_text):
    text = reference_text.replace("a = [0.4852, 0.3807]", "a = [0.4852]")
    with pytest.raises(design.DesignError, match="'a' must be a list of 2"):
        design.load(write(tmp_path, text))


@pytest.mark.parametrize("old, new, message", [
    ("record_clocks = 100000", "record_clocks = 1", "'record_clocks' must be an integer of at least 2"),
    ("record_clocks = 100000", "record_clocks = 1.0e5", "'record_clocks' must be an integer"),
    ("start_clocks = 2000", "start_clocks = -1", "'start_clocks' must be an integer of at least 0"),
    ("input_hz = 300.0", "input_hz = 1000.0", "outside the 1000 Hz band"),
])
def test_bad_record(tmp_path, reference_text, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, reference_text.replace(old, new)))


def test_record_edges_accepted(tmp_path, reference_text):
    text = reference_text.replace("record_clocks = 100000", "record_clocks = 2").replace("start_clocks = 2000", "start_clocks = 0")
    loaded = design.load(write(tmp_path, text.replace("input_hz = 300.0", "input_hz = 999.0")))
    assert (loaded.record_clocks, loaded.start_clocks, loaded.input_hz) == (2, 0, 999.0)


def test_garbled_file(tmp_path):
    with pytest.raises(design.DesignError, match="not a valid TOML"):
        design.load(write(tmp_path, "[loop\na = ="))


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(tmp_path / "none.toml")


def test_bad_design_writes_nothing(tmp_path, reference_text):
    bad = write(tmp_path, reference_text.replace("osr = 500\n", ""))
    out = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "humsig", "caps", str(bad), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "'osr'" in result.stderr
    assert not out.exists()
