import math
from pathlib import Path

import numpy as np
import pytest

from humsig import capacitors, design, model
from humsig.benches import BenchError
from humsig.benches.clocks import RESET_CLOCKS
from humsig.benches.sndr.deck import FIRST_WALK_CLOCK, SETTLE_CLOCKS
from humsig.benches.sndr import array, bench, deck, walk
from humsig.plot import read_bits

from conftest import REFERENCE

CASES = Path(__file__).resolve().parent / "cases" / "sndr"
UNIT_F = 40e-15
# a unit that gives the model walk a Cin near the design's, so that kT/C stays at its size
MODEL_UNIT_F = 440e-15


# the array read from the extracted netlist

def test_array_counts_and_wiring():
    cells = array.read((CASES / "array.spice").read_text())
    assert (cells.unit_w_um, cells.unit_l_um) == (4.34, 4.34)
    p, n = cells.sides["p"], cells.sides["n"]
    assert (p.cin_units, p.c1f_units, n.cin_units, n.c1f_units) == (3, 6, 3, 6)
    assert p.cin_wiring_f == pytest.approx(6.5e-15)
    assert p.c1f_wiring_f == pytest.approx(12e-15)
    # the other side's summing node counts twice, a wire between a side's own nodes not at all
    assert p.summing_f == pytest.approx(18.1e-15)
    assert n.summing_f == pytest.approx(16e-15)
    assert cells.cin_f(UNIT_F) == pytest.approx(125.75e-15)
    assert cells.c1f_f(UNIT_F) == pytest.approx(251.5e-15)
    assert cells.a1(UNIT_F) == pytest.approx(0.5)
    assert cells.summing_f() == pytest.approx(17.05e-15)


@pytest.mark.parametrize("old, new, message", [
    ("X0 topp drvp", "X0 topp drvq", None),
    ("X3 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34", "X3 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.5",
     "a unit of 4.5 x 4.34 um"),
    ("Cw2 outp sump 12f", "Cw2 outp sump 12x", "not a capacitance"),
    ("Cw2 outp sump 12f", "Cw2 outp sump -12f", "not a capacitance"),
    ("X1 topp drvp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34", "X1 topp drvp sky130_fd_pr__cap_mim_m3_1 l=4.34",
     "no readable w and l"),
    (".subckt integrator1", ".subckt integrator2", "no Cin unit"),
])
def test_array_refusals(old, new, message):
    text = (CASES / "array.spice").read_text()
    assert old in text
    text = text.replace(old, new, 1)
    if message is None:
        # one unit moved off Cin leaves the sides unequal, which the reader still takes
        cells = array.read(text)
        assert cells.sides["p"].cin_units == 2
        return
    with pytest.raises(BenchError, match=message):
        array.read(text)


def test_array_with_no_c1f_on_a_side():
    text = (CASES / "array.spice").read_text().replace("sumn outn sky130", "sumn outx sky130")
    with pytest.raises(BenchError, match="side n: 3 Cin units between topn and drvn, 0 C1f units"):
        array.read(text)


# the deck's clocks and reads

def test_sequence_reset_walk_and_staircase():
    plan = walk.plan(33 / 68)
    clocks, stairs = deck.sequence(plan)
    assert all(clock.reset for clock in clocks[:RESET_CLOCKS])
    settling = clocks[RESET_CLOCKS:FIRST_WALK_CLOCK]
    assert len(settling) == SETTLE_CLOCKS
    # a settling clock holds x1: its input equals its decision's reference
    assert all(clock.decision == walk.RESET_DECISION and clock.u == 1.0 and not clock.reset for clock in settling)
    for step, clock in zip(plan, clocks[FIRST_WALK_CLOCK:]):
        assert clock.u == step.u_v and clock.decision == (1 if step.v > 0 else 0)
        assert not clock.held_chopper
    assert [stair.level_v for stair in stairs] == deck.stair_levels()
    assert len(stairs) == 31 and stairs[0].level_v == -1.5 and stairs[-1].level_v == 1.5
    # the bottom level is held a clock longer
    assert stairs[0].hold_clock == stairs[0].step_clock + 2
    for stair in stairs[1:]:
        assert stair.hold_clock == stair.step_clock + 1
        assert clocks[stair.step_clock].held_chopper and clocks[stair.hold_clock].held_chopper
    # the moves from the walk's last level reach the staircase in steps of at most 0.8 V
    levels = [plan[-1].end_v] + [clock.level for clock in clocks[FIRST_WALK_CLOCK + len(plan):]]
    assert max(abs(b - a) for a, b in zip(levels, levels[1:])) <= deck.STAIR_MOVE_V + 1e-9
    # the bottom level is entered by one staircase step
    before = clocks[stairs[0].step_clock - 1].level
    assert stairs[0].level_v - before == pytest.approx(-deck.STAIR_STEP_V)


def test_reads_come_before_p2e_opens():
    plan = walk.plan(33 / 68)
    clocks, stairs, line, found = deck.reads(plan, 33 / 68)
    points = line.wave["p2e"].points
    falls = [later for (earlier, high), (later, low) in zip(points, points[1:]) if high == 1 and low == 0]
    assert len(falls) == len(clocks)
    for read in found:
        # p2e starts to fall an edge before it reaches 0
        assert read.at_ns == falls[read.clock] - 1 - 2
    names = [read.name for read in found]
    assert len(names) == len(set(names))
    assert names[0] == f"x1_{FIRST_WALK_CLOCK - 1:04d}"
    assert sum(name.startswith("vs_") for name in names) == 2 * len(stairs)


def test_chopper_held_on_the_staircase():
    plan = walk.plan(33 / 68)
    clocks, stairs, line, _ = deck.reads(plan, 33 / 68)
    start_ns = line.reads_ns[stairs[0].step_clock - 1]
    assert not [at for at, _ in line.wave["ch"].points if at > start_ns]
    turns = [at for at, _ in line.wave["ch"].points]
    assert len(turns) >= 2 * (FIRST_WALK_CLOCK + len(plan)) - 2


def test_a_walk_clock_with_no_decision_fails():
    plan = list(walk.plan(33 / 68))
    plan[3] = walk.Clock(plan[3].index, plan[3].kind, plan[3].u_v, 0, plan[3].start_v, plan[3].end_v, plan[3].cell)
    with pytest.raises(BenchError, match="decision 0"):
        deck.sequence(plan)


# the staircase's gain curve

def staircase_values(gain_db, sense=-1.0, offset_v=3e-6):
    plan = walk.plan(33 / 68)
    _, stairs = deck.sequence(plan)
    values = {}
    for stair in stairs:
        for clock in (stair.step_clock, stair.hold_clock):
            x1 = stair.level_v + 2e-4
            values[f"x1_{clock:04d}"] = x1
            values[f"vs_{clock:04d}"] = offset_v + sense * x1 / 10 ** (gain_db(x1) / 20)
    return stairs, values


@pytest.mark.parametrize("sense", (-1.0, 1.0))
def test_gain_curve_of_a_known_gain(sense):
    stairs, values = staircase_values(lambda x1: 100.0, sense)
    curve, steps = bench.gain_curve(stairs, values)
    assert len(steps) == 30
    assert np.allclose(curve.gain_db, 100.0, atol=1e-6)
    assert curve.vout_v[0] == pytest.approx(-1.4998) and curve.vout_v[-1] == pytest.approx(1.5002)


def test_gain_curve_follows_the_output():
    stairs, values = staircase_values(lambda x1: 105.0 - 10 * x1 ** 2)
    curve, _ = bench.gain_curve(stairs, values)
    middle = np.interp(0.05, curve.vout_v, curve.gain_db)
    edge = np.interp(1.45, curve.vout_v, curve.gain_db)
    # the staircase reads the incremental gain, a little below the large-signal gain where it falls
    assert middle == pytest.approx(105.0, abs=0.15)
    def summing(x1):
        return x1 / 10 ** ((105.0 - 10 * x1 ** 2) / 20)
    # the incremental gain of the top step, by hand
    assert edge == pytest.approx(20 * math.log10(0.1 / (summing(1.5002) - summing(1.4002))), abs=0.01)


def test_gain_curve_refuses_a_step_in_the_other_sense():
    stairs, values = staircase_values(lambda x1: 100.0)
    clock = stairs[10].hold_clock
    values[f"vs_{clock:04d}"] = -values[f"vs_{clock:04d}"] * 50
    with pytest.raises(BenchError, match="one sense"):
        bench.gain_curve(stairs, values)


# figures of the loop

def test_dc_limit_hand_values():
    # a DC of d reads (5/3) d^2 against a -3 dBFS tone of 0.25 V^2
    assert bench.dc_limit_db(12.2e-6, 0.5 ** 0.5) == pytest.approx(90.0, abs=0.05)
    assert bench.dc_limit_db(-12.2e-6, 0.5 ** 0.5) == bench.dc_limit_db(12.2e-6, 0.5 ** 0.5)
    assert bench.dc_limit_db(24.4e-6, 0.5 ** 0.5) == pytest.approx(90.0 - 6.02, abs=0.05)
    assert bench.dc_limit_db(0.0, 0.5 ** 0.5) == math.inf


def test_ota_noise_hand_value():
    # 2 k T gamma (1 + rho) beta / Cc at 300 K with beta 0.6
    expected = math.sqrt(2 * 1.380649e-23 * 300 * 2 * 0.6 / 586e-15)
    assert bench.ota_noise_v(300 - 273.15, 0.6) == pytest.approx(expected, rel=1e-3)
    assert bench.ota_noise_v(125, 0.6) > bench.ota_noise_v(-40, 0.6)
    # a smaller Cc at the low passives corner gives more noise
    assert bench.ota_noise_v(27, 0.6, 500e-15) == pytest.approx(expected * (586 / 500) ** 0.5, rel=2e-3)


# the whole analysis on a walk of a model integrator

def model_walk(memory_v=0.0, offset_v=0.0, gain_db=100.0):
    """Reads of a walk and staircase stepped on a finite-gain integrator with a memory and an offset."""
    cells = array.read((CASES / "array.spice").read_text())
    a1 = cells.a1(MODEL_UNIT_F)
    plan = bench.walk_plan(cells)
    clocks, stairs = deck.sequence(plan)
    gain = 10 ** (gain_db / 20)
    values = {f"x1_{FIRST_WALK_CLOCK - 1:04d}": 0.0}
    x1, previous = 0.0, 1
    for step in plan:
        x1 = x1 + a1 * (step.u_v - step.v) - x1 * 3 / gain + memory_v * previous + offset_v
        values[f"x1_{FIRST_WALK_CLOCK + step.index:04d}"] = x1
        previous = step.v
    for stair in stairs:
        for clock in (stair.step_clock, stair.hold_clock):
            values[f"vs_{clock:04d}"] = -stair.level_v / gain
    for number in range(FIRST_WALK_CLOCK + len(plan), len(clocks)):
        values[f"x1_{number:04d}"] = clocks[number].level
    return bench.Walked(cells, MODEL_UNIT_F, 27.0, values)


@pytest.fixture(scope="module")
def analysed(tmp_path_factory):
    results = {}
    for name, memory, offset in (("plain", 0.0, 0.0), ("memory", 240e-6, 0.0), ("offset", 0.0, -37e-6)):
        folder = tmp_path_factory.mktemp(name)
        results[name] = (dict(bench.analyse(model_walk(memory, offset), folder)), folder)
    return results


def test_analysis_of_a_plain_integrator(analysed):
    figures, folder = analysed["plain"]
    assert figures["a1"] == pytest.approx(0.5, rel=1e-3)
    assert figures["gain_min_db"] == pytest.approx(100.0, abs=0.01)
    assert abs(figures["memory_uv"]) < 0.5
    assert figures["sndr_psd_db"] > 90
    assert abs(figures["sndr_psd_db"] - figures["sndr_fit_db"]) < 1.0
    assert (folder / "bits.txt").read_text().count("+") > 40_000
    assert len(read_bits(folder / "bits.txt")) == 100_000


def test_analysis_finds_the_memory(analysed):
    figures, _ = analysed["memory"]
    assert figures["memory_uv"] == pytest.approx(240.0, abs=1.0)
    # the model walk has no gain error, so what is left is the hand figure's own 13 uV of finite gain
    plain = analysed["plain"][0]["hand_difference_less_memory_uv"]
    assert figures["hand_difference_less_memory_uv"] == pytest.approx(plain, abs=1.0)
    assert figures["hand_difference_uv"] - plain == pytest.approx(240.0, abs=1.0)
    # the previous decision's share is a delayed feedback, which the loop shapes
    assert figures["sndr_psd_db"] == pytest.approx(analysed["plain"][0]["sndr_psd_db"], abs=1.0)


def test_analysis_reads_an_offset_as_dc(analysed):
    figures, _ = analysed["offset"]
    assert figures["dc"] * 1e6 == pytest.approx(-37 / 0.5, rel=0.05)
    assert figures["sndr_psd_db"] == pytest.approx(figures["dc_limit_db"], abs=1.5)
    assert figures["sndr_psd_db"] < 80
    # with the record's mean taken out the figure comes back to that of the plain integrator
    assert figures["sndr_less_dc_db"] == pytest.approx(analysed["plain"][0]["sndr_psd_db"], abs=0.5)


def test_analysis_with_a_read_missing(tmp_path):
    walked = model_walk()
    del walked.values[f"x1_{FIRST_WALK_CLOCK + 7:04d}"]
    with pytest.raises(BenchError, match=f"no value for 1 reads, the first x1_{FIRST_WALK_CLOCK + 7:04d}"):
        bench.analyse(walked, tmp_path)


# the reads as the bench writes them

def test_read_walked_round_trip(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "array.spice").read_text())
    (tmp_path / bench.READS).write_text("# unit_f = 4e-14\n# temp_c = 27.0\nx1_0005 = 1.5e-05\nvs_0140 = -2e-06\n")
    walked = bench.read_walked(tmp_path)
    assert walked.unit_f == 4e-14 and walked.temp_c == 27.0
    assert walked.values == {"x1_0005": 1.5e-05, "vs_0140": -2e-06}


@pytest.mark.parametrize("text, message", [
    ("x1_0005 = 1.5e-05\n", "does not give temp_c, unit_f"),
    ("# unit_f = 4e-14\n# temp_c = 27.0\nx1_0005 = a\n", "line 3 is not"),
    ("# unit_f = 4e-14\n# temp_c = 27.0\nx1_0005\n", "line 3 is not"),
])
def test_read_walked_refuses_garbled_reads(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text((CASES / "array.spice").read_text())
    (tmp_path / bench.READS).write_text(text)
    with pytest.raises(BenchError, match=message):
        bench.read_walked(tmp_path)


def test_read_walked_without_its_files(tmp_path):
    with pytest.raises(BenchError, match="cannot read the walk"):
        bench.read_walked(tmp_path)


@pytest.mark.parametrize("text", ("", "+-+x\n", "+ -\n"))
def test_read_bits_refuses_garbled_records(tmp_path, text):
    (tmp_path / "bits.txt").write_text(text)
    with pytest.raises(ValueError):
        read_bits(tmp_path / "bits.txt")
