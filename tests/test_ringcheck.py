import random
import subprocess
import sys
from pathlib import Path

import pytest

from cases import ringcases as cases
from humsig import ringcheck

ROOT = Path(__file__).resolve().parents[1]


def check(tmp_path, *blocks):
    return ringcheck.check(cases.write(tmp_path / "caps.gds", *blocks))


def cli(*args):
    command = [sys.executable, "-m", "humsig.ringcheck", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def faulty(result):
    return {(fault.row, fault.col) for fault in result.failures}


def missing(result):
    return {fault.missing for fault in result.failures}


# ring contents

@pytest.mark.parametrize("vss_label", ["met2", "met3"])
def test_complete_ring_passes(tmp_path, vss_label):
    result = check(tmp_path, cases.Block(cases.ring(), vss_label=vss_label))
    assert result.passed
    assert (len(result.arrays), result.units, result.dummies) == (1, 30, 18)
    assert (result.arrays[0].pitch_x, result.arrays[0].pitch_y) == pytest.approx((6.6, 5.82))


def test_missing_ring_unit_fails(tmp_path):
    result = check(tmp_path, cases.Block(cases.put(cases.ring(), 0, 2, ".")))
    assert missing(result) == {(0, 2)}
    assert faulty(result) == {(1, 1), (1, 2), (1, 3)}


@pytest.mark.parametrize("kind", ["A", "H", "T"], ids=["active", "bottom_not_vss", "tied_unlabelled"])
def test_ring_unit_that_is_no_dummy_fails(tmp_path, kind):
    result = check(tmp_path, cases.Block(cases.put(cases.ring(), 4, 2, kind)))
    assert faulty(result) == {(4, 2)}
    assert missing(result) == {(5, 1), (5, 2), (5, 3)}


@pytest.mark.parametrize("fraction, passes", [(0.245, True), (0.255, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_displaced_ring_unit(tmp_path, axis, fraction, passes):
    # move a ring unit outwards, away from the active core
    if axis == "x":
        spot, shift = (2, 0), (-fraction * cases.PITCH_X, 0.0)
    else:
        spot, shift = (0, 2), (0.0, -fraction * cases.PITCH_Y)
    result = check(tmp_path, cases.Block(cases.ring(), shifts={spot: shift}))
    assert result.passed is passes
    assert result.units == 30
    if not passes:
        assert missing(result) == {spot}


@pytest.mark.parametrize("broken_first", [True, False])
@pytest.mark.parametrize("broken_left", [True, False])
def test_two_arrays_with_one_broken_fail(tmp_path, broken_left, broken_first):
    right = (12 * cases.PITCH_X, 0.0)
    broken = cases.Block(cases.put(cases.ring(), 2, 5, "."), origin=(0.0, 0.0) if broken_left else right)
    complete = cases.Block(cases.ring(), origin=right if broken_left else (0.0, 0.0))
    blocks = [broken, complete] if broken_first else [complete, broken]
    result = check(tmp_path, *blocks)
    assert len(result.arrays) == 2
    assert {fault.array for fault in result.failures} == {1 if broken_left else 2}
    assert missing(result) == {(2, 5)}


def test_active_unit_off_grid_fails(tmp_path):
    result = check(tmp_path, cases.Block(cases.ring(), shifts={(2, 2): (0.3 * cases.PITCH_X, 0.0)}))
    off_grid = [str(fault) for fault in result.failures if fault.missing is None]
    assert off_grid == ["dummy ring incomplete: array 1: active unit at x 15.180 y 11.640 um is off the array grid"]
    assert missing(result) == {None, (2, 2)}


def test_bare_core_fails(tmp_path):
    result = check(tmp_path, cases.Block(cases.core(3, 4)))
    assert result.dummies == 0
    assert faulty(result) == {(row, col) for row in range(3) for col in range(4)} - {(1, 1), (1, 2)}


# unusable input

def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return [path]


@pytest.mark.parametrize(
    "arguments, reason",
    [
        (lambda tmp_path: [tmp_path / "absent.gds"], "no such file"),
        (lambda tmp_path: [cases.write(tmp_path / "caps.gds", cases.Block(cases.ring())), "--cell", "int1_caps"], "no cell"),
        (garbled, "cannot read"),
        (lambda tmp_path: [cases.write_without_capm(tmp_path / "bare.gds")], "no capm"),
    ],
    ids=["missing", "unknown_cell", "garbled", "no_capm"],
)
def test_unusable_input_is_an_error(tmp_path, capsys, arguments, reason):
    assert ringcheck.main([str(argument) for argument in arguments(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("dummy ring: error:")
    assert reason in output.err
    assert len(output.err.splitlines()) == 1


# command line

def test_cli_pass(tmp_path):
    run = cli(cases.write(tmp_path / "caps.gds", cases.Block(cases.ring())))
    assert run.returncode == 0
    assert run.stdout.startswith("dummy ring: pass")
    assert "1 array, 30 units, 18 dummies" in run.stdout


def test_cli_fail(tmp_path):
    run = cli(cases.write(tmp_path / "caps.gds", cases.Block(cases.put(cases.ring(), 2, 0, "."))))
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert len(lines) == 3
    assert all(line.startswith("dummy ring incomplete: array 1: active unit at row") for line in lines)
    assert "lacks a neighbour at row 2 col 0 (x 0.000 y 11.640 um)" in lines[0]


def test_cli_garbled(tmp_path):
    run = cli(*garbled(tmp_path))
    assert run.returncode == 2
    assert run.stderr.startswith("dummy ring: error:")
    assert "dummy ring: pass" not in run.stdout


def test_vss_shorted_to_another_net_holds_no_dummy(tmp_path):
    result = check(tmp_path, cases.Block(cases.ring(), second_label="sump"))
    assert not result.passed
    assert result.dummies == 0
