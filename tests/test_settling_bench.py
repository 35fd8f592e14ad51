import bisect
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import REFERENCE, require
from humsig import capacitors, corners, design, ota
from humsig.benches import BenchError, settling
from humsig.benches.convergence import tighten

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "settling.sp"
VDD = 1.8
BAND_V = 0.83e-3


def interpolate(points, t_ns):
    times = [at for at, _ in points]
    k = bisect.bisect_right(times, t_ns)
    if k == 0:
        return points[0][1] if points else 0.0
    if k == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[k - 1], points[k]
    return v0 + (v1 - v0) * (t_ns - t0) / (t1 - t0)


def shorten_hold(points, after_ns, by_ns):
    """The p2 points with the first fall after after_ns moved earlier by by_ns."""
    moved = list(points)
    for k in range(len(moved) - 1):
        (t0, v0), (t1, v1) = moved[k], moved[k + 1]
        if t0 > after_ns and v0 == 1 and v1 == 0:
            moved[k], moved[k + 1] = (t0 - by_ns, v0), (t1 - by_ns, v1)
            return moved
    raise AssertionError("no p2 fall after that time")


def settling_run(folder, tau_ns=None, cm_mv=None, dip_v=None, start_offset_v=None, bump=None, short_hold=None):
    """A run as the deck writes it, with x1 settling exponentially toward each clock's level from p2 on.

    Each dictionary is keyed by the name of a measured step: its tail time constant, its common-mode
    error at the start, the least summing-node voltage in it, and how far x1 starts it from its level.
    bump is (step, share of the band, ns after the start) and short_hold is (step, ns less).
    """
    tau_ns, cm_mv, dip_v = tau_ns or {}, cm_mv or {}, dip_v or {}
    start_offset_v = start_offset_v or {}
    wave, stop_ns = settling.waves()
    # each clock's p2 rises from these times
    starts = [at for at, value in wave["p2"].points[0::4]]
    names = {}
    previous = 0.0
    for start, clock in zip(starts, settling.SEQUENCE):
        names[start] = (settling.STEPS.get((round(previous, 2), round(clock.level, 2))), clock.level)
        previous = clock.level
    # the step that follows each clock, for the offset that the clock leaves
    following = dict(zip(starts[:-1], [names[start][0] for start in starts[1:]]))
    measured = {start: name for start, (name, _) in names.items() if name}

    p2 = wave["p2"].points
    if short_hold:
        step, less_ns = short_hold
        p2 = shorten_hold(p2, next(start for start, name in measured.items() if name == step), less_ns)

    rows = []
    x1 = 0.0
    segment = (0, 0.0, 0.0, 25.0, None)
    for t_ns in range(0, stop_ns + 1):
        if t_ns in names:
            name, level = names[t_ns]
            target = level + start_offset_v.get(following.get(t_ns), 0.0)
            segment = (t_ns, x1, target, tau_ns.get(name, 25.0), name)
        begin, start_v, target, tau, name = segment
        x1 = target + (start_v - target) * math.exp(-(t_ns - begin) / tau)
        if bump and name == bump[0] and begin + bump[2] <= t_ns <= begin + bump[2] + 20:
            x1 += bump[1] * BAND_V
        summing = dip_v.get(name, 0.3) if name and t_ns - begin == 5 else 0.6
        near = [step for start, step in measured.items() if abs(t_ns - start) <= 2]
        cm = cm_mv.get(near[0], 5.0) * 1e-3 if near else 0.0
        level = interpolate(wave["level"].points, t_ns)
        clock = VDD * interpolate(p2, t_ns)
        rows.append((t_ns * 1e-9, level, x1, cm, summing, 1.2 - summing, clock))

    lines = [" " + " ".join(f"{name:<16}" for name in settling.COLUMNS)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path = Path(folder) / settling.DATA
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    settling_run(folder)
    return folder


def printed(capsys):
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values, captured.err


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = settling.main([])
    values, err = printed(capsys)
    return status, values, err


# the plan

def test_a1_is_the_ratio_of_the_array():
    choice = capacitors.choose_units(design.load(REFERENCE))
    assert (choice.cin_units, choice.c1f_units) == (33, 68)
    assert settling.A1 == choice.cin_units / choice.c1f_units


@pytest.mark.parametrize("step_v", [0.83, -0.83, 0.2, -0.2, 0.63, -0.63])
def test_each_drive_makes_its_step(step_v):
    decision, u = settling.drive(step_v)
    reference = 1.0 if decision else -1.0
    assert settling.A1 * (u - reference) == pytest.approx(step_v, abs=1e-12)
    assert abs(u) <= 1.0


def test_drive_of_the_largest_step_matches_the_architecture():
    assert settling.drive(0.83) == (0, pytest.approx(0.7103, abs=1e-4))
    assert settling.drive(-0.83) == (1, pytest.approx(-0.7103, abs=1e-4))


@pytest.mark.parametrize("step_v, refused", [(0.97, False), (0.975, True), (-0.975, True)])
def test_input_range_edge(step_v, refused):
    # a1 (1 + 1) = 0.9706 V is the largest step with the input inside 1 V
    if refused:
        with pytest.raises(BenchError, match="beyond 1 V"):
            settling.drive(step_v)
    else:
        assert abs(settling.drive(step_v)[1]) <= 1.0


def test_plan_walks_every_level():
    wave, stop_ns = settling.waves()
    levels = [value for _, value in wave["level"].points[1::2]]
    assert levels == [0.83, 0.63, 1.46, 0.63, 0.0, -0.83, -0.63, -1.46, -0.63]
    steps = list(zip([0.0] + levels, levels))
    assert {pair for pair in steps if pair in settling.STEPS} == set(settling.STEPS)


def test_clock_timing():
    wave, _ = settling.waves()
    p1, p1e = wave["p1"].points, wave["p1e"].points
    p2, p2e = wave["p2"].points, wave["p2e"].points
    # the first clock: p1 and p1e rise together, p1e falls 5 ns early, p2 20 ns later
    assert p1[:4] == [(100, 0), (101, 1), (579, 1), (580, 0)]
    assert p1e[:4] == [(100, 0), (101, 1), (574, 1), (575, 0)]
    assert p2[:4] == [(600, 0), (601, 1), (1079, 1), (1080, 0)]
    assert p2e[:4] == [(600, 0), (601, 1), (1074, 1), (1075, 0)]
    # every p2 is 480 ns or held for 2 us, with 20 ns between phases
    lengths = sorted({p2[k + 3][0] - p2[k][0] for k in range(0, len(p2), 4)})
    assert lengths == [480, 2000]
    falls = [p1[k + 3][0] for k in range(0, len(p1), 4)]
    rises = [p2[k][0] for k in range(0, len(p2), 4)]
    assert {rise - fall for rise, fall in zip(rises, falls)} == {20}


def test_decision_and_input_settle_before_they_are_used():
    wave, _ = settling.waves()
    p1_rises = [at for at, value in wave["p1"].points[0::4]]
    p2 = wave["p2"].points
    windows = [(p2[k][0], p2[k + 3][0]) for k in range(0, len(p2), 4)]
    for at, _ in wave["d"].points[1::2]:
        assert any(rise < at < rise + 480 for rise in p1_rises)
    for at, _ in wave["u"].points[1::2]:
        assert any(rise - 20 < at < rise for rise in p1_rises)
    assert all(not rise <= at <= fall for at, _ in wave["rst"].points for rise, fall in windows)


def test_deck_holds_the_generated_stimulus():
    deck = DECK.read_text()
    text, stop_ns = settling.stimulus()
    assert text in deck
    assert re.search(rf"^tran \S+ {stop_ns / 1000:g}u 0 \S+$", deck, re.MULTILINE)
    assert deck.startswith("* ")
    assert re.search(r"^xdut inp inn refp refn vcm_out outp outn p1 p1b p1e p2 p2b p2e d db ch chb rst ibias vdd "
                     r"vss integrator1$", deck, re.MULTILINE)


# measurement of a whole run

def test_each_step_is_read(clean_run, monkeypatch, capsys):
    status, values, err = run_main(clean_run, monkeypatch, capsys)
    assert status == 0, err
    for name in settling.STEPS.values():
        assert values[f"settle_ns_{name}"] == pytest.approx(25 * math.log(1000), abs=1.0)
        assert values[f"tau_ns_{name}"] == pytest.approx(25, abs=0.2)
        assert values[f"cm_error_mv_{name}"] == pytest.approx(5.0, abs=1e-6)
    assert values["x1_start_v_edge_pos"] == pytest.approx(0.63, abs=1e-6)
    assert values["x1_start_v_back_neg"] == pytest.approx(-1.46, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(25 * math.log(1000), abs=1.0)
    assert values["sum_min_v"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("share, late", [(0.98, False), (1.02, True)], ids=["inside", "past"])
def test_band_edge(tmp_path, share, late):
    settling_run(tmp_path, bump=("back_neg", share, 900))
    results = {result.name: result for result in settling.measure(tmp_path)}
    if late:
        assert 919 < results["back_neg"].settle_ns < 921
    else:
        assert results["back_neg"].settle_ns == pytest.approx(25 * math.log(1000), abs=1.0)


@pytest.mark.parametrize("slow, fast", [("reset_pos", "back_neg"), ("back_neg", "reset_pos")])
def test_slowest_step_is_picked_in_either_order(tmp_path, monkeypatch, capsys, slow, fast):
    settling_run(tmp_path, tau_ns={slow: 50, fast: 40})
    status, values, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["settle_ns"] == pytest.approx(50 * math.log(1000), abs=1.0)
    assert values["settle_ns"] == values[f"settle_ns_{slow}"]
    assert values[f"settle_ns_{fast}"] < values["settle_ns"]


def test_small_step_is_not_in_the_row(tmp_path, monkeypatch, capsys):
    settling_run(tmp_path, tau_ns={"small_pos": 60, "edge_neg": 30})
    _, values, _ = run_main(tmp_path, monkeypatch, capsys)
    assert values["settle_ns"] == pytest.approx(30 * math.log(1000), abs=1.0)
    assert values["settle_ns_small_pos"] == pytest.approx(60 * math.log(1000), abs=1.0)


@pytest.mark.parametrize("low, high", [("edge_pos", "reset_neg"), ("reset_neg", "edge_pos")])
def test_least_summing_node_is_picked_in_either_order(tmp_path, monkeypatch, capsys, low, high):
    settling_run(tmp_path, dip_v={low: -0.12, high: -0.05, "small_pos": -0.3})
    _, values, _ = run_main(tmp_path, monkeypatch, capsys)
    # the small step is not among the largest, so its dip is left out
    assert values["sum_min_v"] == pytest.approx(-0.12, abs=1e-9)


@pytest.mark.parametrize("cm_mv, fails", [(19.9, False), (-19.9, False), (20.1, True), (-20.1, True)])
def test_common_mode_limit(tmp_path, monkeypatch, capsys, cm_mv, fails):
    settling_run(tmp_path, cm_mv={"edge_neg": cm_mv})
    status, values, err = run_main(tmp_path, monkeypatch, capsys)
    assert values["cm_error_mv_edge_neg"] == pytest.approx(cm_mv, abs=1e-6)
    assert (status != 0) == fails
    assert ("edge_neg step" in err and "more than 20 mV" in err) == fails


@pytest.mark.parametrize("offset_mv, fails", [(4.9, False), (-4.9, False), (5.1, True), (-5.1, True)])
def test_start_level_limit(tmp_path, monkeypatch, capsys, offset_mv, fails):
    settling_run(tmp_path, start_offset_v={"edge_neg": offset_mv * 1e-3})
    status, values, err = run_main(tmp_path, monkeypatch, capsys)
    assert values["x1_start_v_edge_neg"] == pytest.approx(-0.63 + offset_mv * 1e-3, abs=1e-6)
    assert (status != 0) == fails
    assert ("x1 starts the edge_neg step" in err) == fails


@pytest.mark.parametrize("less_ns, fails", [(0, False), (1.5, True)])
def test_hold_of_p2(tmp_path, less_ns, fails):
    settling_run(tmp_path, short_hold=("edge_pos", less_ns))
    if fails:
        with pytest.raises(BenchError, match="edge_pos step holds p2 for 1998.0 ns"):
            settling.measure(tmp_path)
    else:
        assert len(settling.measure(tmp_path)) == len(settling.STEPS)


# broken runs

@pytest.mark.parametrize("case", ["missing", "empty", "nan", "garbled", "backwards", "no back_neg step"])
def test_broken_run_fails(tmp_path, monkeypatch, capsys, clean_run, case):
    path = tmp_path / settling.DATA
    lines = (clean_run / settling.DATA).read_text().splitlines()
    if case == "empty":
        lines = []
    elif case == "nan":
        lines[500] = lines[500].rsplit(" ", 1)[0] + " nan"
    elif case == "garbled":
        lines[500] = lines[500][: len(lines[500]) // 2]
    elif case == "backwards":
        lines[500], lines[501] = lines[501], lines[500]
    elif case == "no back_neg step":
        # the run cut before the last step
        lines = [line for line in lines if line.split()[0] == "time" or float(line.split()[0]) < 24.6e-6]
    if case != "missing":
        path.write_text("\n".join(lines) + "\n")

    status, values, err = run_main(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert err.startswith("settling bench: ")
    assert "settle_ns" not in values
    if case == "no back_neg step":
        assert "no back_neg step" in err


def test_unknown_setting_is_refused(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settling.main([]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# comparison of two runs

def results(**moved):
    """Results of every step, one of them moved by (final volts, settling ns)."""
    made = []
    for (start, end), name in settling.STEPS.items():
        final_v, settle_ns = moved.get(name, (0.0, 0.0))
        made.append(settling.Result(name, start, start, end + final_v, 200.0 + settle_ns, 22.0, 5.0, 0.1))
    return made


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_final_value_limit(share, fails):
    # the band of the edge step is 0.83 mV
    chosen = results(edge_pos=(share * BAND_V, 0.0))
    if fails:
        with pytest.raises(BenchError, match="edge_pos step moves by 0.101 of the band"):
            settling.compare(chosen, results())
    else:
        assert settling.compare(chosen, results())[:2] == ("edge_pos", pytest.approx(share, rel=1e-6))


@pytest.mark.parametrize("moved_ns, fails", [(2.99, False), (3.01, True)])
def test_settling_time_limit(moved_ns, fails):
    chosen = results(back_neg=(0.0, -moved_ns))
    if fails:
        with pytest.raises(BenchError, match="back_neg step settles 3.01 ns apart"):
            settling.compare(chosen, results())
    else:
        assert settling.compare(chosen, results())[2:] == ("back_neg", pytest.approx(moved_ns))


@pytest.mark.parametrize("first, second", [("reset_pos", "edge_neg"), ("edge_neg", "reset_pos")])
def test_comparison_picks_the_worst_in_either_order(first, second):
    chosen = results(**{first: (0.05 * BAND_V, 2.0), second: (0.02 * BAND_V, 1.0)})
    final, _, settle, _ = settling.compare(chosen, results())
    assert (final, settle) == (first, first)
    final, _, settle, _ = settling.compare(results(), chosen)
    assert (final, settle) == (first, first)


def test_comparison_of_runs_with_other_steps_fails():
    with pytest.raises(BenchError, match="disagree.*small_pos"):
        settling.compare(results()[:-1], results())


# the bench at its chosen settings and ten times tighter, at tt on the schematic

OUT = ROOT / "build" / "tests" / "settling_convergence"
# the walk up to the step back from +1.46 V; the negative half repeats it on the other side
HALF = settling.SEQUENCE[:settling.RESET_CLOCKS + 4]
HALF_STEPS = {pair: name for pair, name in settling.STEPS.items() if name.endswith("_pos")}

CONFIG = """# settling bench at its chosen settings and ten times tighter, written by tests/test_settling_bench.py
include = "signoff/integrator1.toml"
name = "settling_convergence"
{benches}"""

BENCH = """
[[bench]]
name = "{name}"
deck = "{deck}"
"""


def half_walk(deck):
    whole, stop_ns = settling.stimulus()
    half, half_stop_ns = settling.stimulus(HALF)
    run = f"tran 1n {stop_ns / 1000:g}u "
    assert whole in deck and deck.count(run) == 1
    return deck.replace(whole, half).replace(run, f"tran 1n {half_stop_ns / 1000:g}u ")


def _simulate(bench):
    command = ["signoff", "sim", str((OUT / "convergence.toml").relative_to(ROOT)), bench, "--corner", "tt",
               "--schematic"]
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=3600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    folders = sorted((ROOT / "build" / "signoff" / f"settling_convergence.sim.{bench}" / "spec").glob("*/tt*"))
    assert len(folders) == 1, f"{bench}: expected one run folder, found {folders}"
    return settling.measure(folders[0], HALF_STEPS)


def hand_tau_ns():
    """Loop time constant 1/(2 pi fu beta) from the OTA sizing at tt."""
    gmid = ROOT / "build" / "gmid"
    _, load, sizes, _ = ota.size(REFERENCE, gmid)
    corner = corners.named("tt")
    pair_cap = ota.predict.predict_first_stage(sizes, load, corner, gmid)["pair_cap"]
    unity_hz = ota.predict.figures(sizes, load, corner, gmid)["ugf_mhz"] * 1e6
    # the schematic has no array wiring, so the summing node holds the pair's gates and the switches
    beta = load.c1f / (load.c1f + load.cin + pair_cap + load.switches)
    return 1e9 / (2 * math.pi * unity_hz * beta), beta, unity_hz


def test_half_walk_keeps_the_positive_steps():
    deck = half_walk(DECK.read_text())
    assert "tran 1n 16.18u 0 5n" in deck
    assert len(HALF_STEPS) == 4 and "edge_pos" in HALF_STEPS.values()


# about 4 minutes on one core, of which the tighter run takes 3.5
def test_settings_converge_at_tt():
    require("signoff")
    require("ngspice")
    OUT.mkdir(parents=True, exist_ok=True)
    text = half_walk(DECK.read_text())
    decks = {"settling_chosen": text, "settling_tight": tighten(text)}
    benches = ""
    for name, deck in decks.items():
        path = OUT / f"{name}.sp"
        path.write_text(deck)
        benches += BENCH.format(name=name, deck=path.relative_to(ROOT))
    (OUT / "convergence.toml").write_text(CONFIG.format(benches=benches))

    # one signoff run at a time
    chosen = _simulate("settling_chosen")
    tight = _simulate("settling_tight")
    final, share, settle, moved_ns = settling.compare(chosen, tight)
    print(f"settling at tt on the schematic: final value of {final} {share:.3f} of the band and {settle} "
          f"{moved_ns:.2f} ns from the run at ten times tighter settings")

    # the small step's tail against the loop time constant
    tau_ns, beta, unity_hz = hand_tau_ns()
    small = next(result for result in chosen if result.name == "small_pos")
    print(f"small step: tail {small.tau_ns:.2f} ns and {small.settle_ns:.1f} ns to 0.1 %, against "
          f"{tau_ns:.2f} ns and {tau_ns * math.log(1000):.1f} ns from fu {unity_hz / 1e6:.2f} MHz, beta {beta:.3f}")
    assert small.tau_ns == pytest.approx(tau_ns, rel=0.3)
    assert small.settle_ns == pytest.approx(tau_ns * math.log(1000), rel=0.3)
