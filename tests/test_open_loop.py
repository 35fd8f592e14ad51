import re

import numpy as np
import pytest

from humsig import design
from humsig.benches import BenchError
from humsig.benches.open_loop import (LIMIT_V, RECORD, Record, Settings, compare, deck, flat_counts, merged_netlists,
                                      read_record, read_x1, record, step_difference, write_record)

from conftest import REFERENCE, ROOT

PERIOD = 1e-6


def printed(values, skip=()):
    return "\n".join(f"x1_{clock:03d}              =  {value:.6e}" for clock, value in enumerate(values)
                     if clock not in skip) + "\n"


# the recorded stimulus

def test_the_committed_record_is_what_the_model_gives():
    recorded, fresh = read_record(RECORD), record(design.load(REFERENCE))
    assert recorded.v == fresh.v
    assert recorded.u_v == pytest.approx(fresh.u_v, abs=1e-9)


def test_the_record_moves_x1_by_a1_times_input_less_decision():
    recorded = read_record(RECORD)
    x1 = np.cumsum(0.4852 * (np.array(recorded.u_v) - np.array(recorded.v)))
    assert x1[0] == pytest.approx(-0.4852)
    # the first 200 clocks stay inside the loop's reach and hold both decisions
    assert np.max(np.abs(x1)) < 1.47
    assert set(recorded.v) == {-1, 1}


def test_a_record_reads_back_as_written(tmp_path):
    stimulus = Record((0.0, 0.25, -0.125), (1, -1, 1))
    write_record(tmp_path / "r.csv", stimulus, "a test")
    assert read_record(tmp_path / "r.csv", clocks=3) == stimulus


@pytest.mark.parametrize("body, words", [
    ("clock,u_v,v\n0,0.1,1\n1,0.1,0\n", "outside the loop's"),
    ("clock,u_v,v\n0,0.1,1\n1,1.5,1\n", "outside the loop's"),
    ("clock,u_v,v\n0,0.1,1\n2,0.1,1\n", "should be clock 1"),
    ("clock,u_v,v\n0,0.1,1\n1,zero,1\n", "not a row"),
    ("clock,u_v,v\n0,0.1,1\n1,0.1,1,7\n", "should be clock 1"),
    ("clock,u,v\n0,0.1,1\n1,0.1,1\n", "must begin with the columns"),
    ("clock,u_v,v\n0,0.1,1\n", "fewer than 2"),
])
def test_garbled_records_fail(tmp_path, body, words):
    (tmp_path / "r.csv").write_text(body)
    with pytest.raises(BenchError, match=words):
        read_record(tmp_path / "r.csv", clocks=2)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_record(tmp_path / "absent.csv")


# settings

def test_tighter_settings_divide_every_setting():
    tight = Settings(1e-3, 1e-6, 1e-12, 10e-9, 1e-9).tighter()
    values = (tight.reltol, tight.vntol, tight.abstol, tight.max_step_s, tight.edge_s)
    assert values == pytest.approx((1e-4, 1e-7, 1e-13, 1e-9, 1e-10), rel=1e-9)


@pytest.mark.parametrize("changed", [{"reltol": 0}, {"max_step_s": -1e-9}, {"edge_s": float("nan")},
                                     {"edge_s": 11e-9}])
def test_settings_out_of_range_fail(changed):
    with pytest.raises(BenchError):
        Settings(**changed)


# the deck

def test_deck_drives_the_decisions_and_reads_each_p2():
    stimulus = Record((0.0, 0.1, -0.2), (1, -1, -1))
    text = deck(["cells.spice"], stimulus, Settings(), PERIOD, "header.spice")
    # d falls at the second clock's p1 rise and stays low; the reset takes two clocks
    assert "vd d 0 pwl(0 1.8 3010n 1.8 3011n 0)" in text
    assert "vdb db 0 pwl(0 0 3010n 0 3011n 1.8)" in text
    assert "vrst rst 0 pwl(0 1.8 2010n 1.8 2011n 0)" in text
    # the input for a clock is set at the p2 rise before it
    assert "vinp inp 0 pwl(0 0.8 2510n 0.8 2511n 0.85 3510n 0.85 3511n 0.7)" in text
    assert "vinn inn 0 pwl(0 0.8 2510n 0.8 2511n 0.75 3510n 0.75 3511n 0.9)" in text
    reads = re.findall(r"meas tran (x1_\d+) find x1 at=(\S+)", text)
    assert reads == [("x1_000", "2988n"), ("x1_001", "3988n"), ("x1_002", "4988n")]
    assert "tran 10n 5000n 0 10n" in text


def test_deck_keeps_p1e_and_p2e_inside_their_phases_at_tight_edges():
    text = deck(["cells.spice"], Record((0.0,), (1,)), Settings().tighter(), PERIOD, "header.spice")
    assert "vp1 p1 0 pulse(0 1.8 10n 0.1n 0.1n 479.8n 1000n)" in text
    assert "vp2e p2e 0 pulse(0 1.8 510n 0.1n 0.1n 474.8n 1000n)" in text
    assert "reltol=0.0001 vntol=1e-07 abstol=1e-13" in text


def test_counts_add_up_the_cells_of_the_top(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt integrator1 a b\nXA a b one\nXB a b one\nXC a two\n.ends integrator1\n")
    assert flat_counts(top, {"one": (10, 2), "two": (5, 5)}) == (25, 9)


def test_counts_fail_on_a_cell_without_its_netlist(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt integrator1 a b\nXA a b one\nXB a b three\n.ends integrator1\n")
    with pytest.raises(BenchError, match="three"):
        flat_counts(top, {"one": (10, 2)})


# reading and comparing x1

def test_x1_reads_one_value_a_clock():
    assert list(read_x1(printed([0.1, -0.2, 0.3]), 3)) == [0.1, -0.2, 0.3]


@pytest.mark.parametrize("text, words", [
    (printed([0.1, 0.2, 0.3], skip={1}), "no value for 1 clocks, the first x1_001"),
    (printed([0.1, 0.2]) + "x1_000 = 0.1\n", "printed twice"),
    (printed([0.1, 0.2]).replace("2.000000e-01", "failed"), "not a number"),
    (printed([0.1, 0.2]).replace("2.000000e-01", "nan"), "x1_001 = nan"),
    (printed([0.1, 0.2, 0.3]), "does not run"),
    ("", "no value for 2 clocks"),
])
def test_garbled_or_short_logs_fail(text, words):
    with pytest.raises(BenchError, match=words):
        read_x1(text, 2)


def test_the_limit_is_a_tenth_of_the_band_of_the_largest_step():
    assert LIMIT_V == pytest.approx(83e-6)


def test_runs_within_the_limit_pass_with_their_worst_clock():
    chosen = np.array([0.1, -0.4, 0.3])
    tight = chosen + np.array([10e-6, -82e-6, 40e-6])
    assert compare(chosen, tight) == (1, pytest.approx(82e-6))


@pytest.mark.parametrize("order", ["chosen first", "tight first"])
def test_a_clock_just_past_the_limit_fails_in_either_order(order):
    chosen = np.array([0.1, -0.4, 0.3, 0.2])
    tight = chosen + np.array([10e-6, 84e-6, -30e-6, 0.0])
    first, second = (chosen, tight) if order == "chosen first" else (tight, chosen)
    with pytest.raises(BenchError, match="clock 1 moves by 84.0 uV"):
        compare(first, second)


def test_the_worst_clock_is_found_wherever_it_lies():
    chosen = np.zeros(4)
    assert compare(chosen, np.array([5e-6, 20e-6, 1e-6, 0.0]))[0] == 1
    assert compare(chosen, np.array([20e-6, 5e-6, 1e-6, 0.0]))[0] == 0
    assert compare(chosen, np.array([1e-6, 5e-6, 0.0, -20e-6]))[0] == 3


def test_runs_of_different_lengths_fail():
    with pytest.raises(BenchError, match="clocks"):
        compare(np.zeros(200), np.zeros(199))


def test_step_difference_finds_the_clock_whose_change_differs_most():
    chosen = np.array([0.1, 0.2, 0.3, 0.4])
    tight = chosen + np.array([1e-6, 2e-6, 10e-6, 11e-6])
    clock, difference, drift = step_difference(chosen, tight)
    assert clock == 2 and difference == pytest.approx(8e-6)
    assert drift == pytest.approx(-11e-6 / 4)
    assert step_difference(tight, chosen)[:2] == (2, pytest.approx(8e-6))


def test_step_difference_fails_on_runs_of_different_lengths():
    with pytest.raises(BenchError, match="clocks"):
        step_difference(np.zeros(3), np.zeros(4))


FINGER = "X{} a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"


def test_a_flat_integrator1_is_merged_and_a_schematic_top_is_not(tmp_path):
    flat = tmp_path / "flat" / "integrator1.spice"
    flat.parent.mkdir()
    flat.write_text(".subckt integrator1 a b g vss\n" + "\n".join(FINGER.format(n) for n in range(3)) + "\n.ends\n")
    paths, counts = merged_netlists([flat], tmp_path / "merged")
    assert counts == {"integrator1": (3, 1)} and paths == [tmp_path / "merged" / "integrator1.spice"]

    top = tmp_path / "top" / "integrator1.spice"
    top.parent.mkdir()
    top.write_text(".subckt integrator1 a b g vss\nXA a g b vss one\n.ends\n")
    cell = tmp_path / "top" / "one.spice"
    cell.write_text(".subckt one a g b vss\n" + "\n".join(FINGER.format(n) for n in range(2)) + "\n.ends\n")
    paths, counts = merged_netlists([cell, top], tmp_path / "merged_top")
    assert counts == {"one": (2, 1)} and paths[1] == top
