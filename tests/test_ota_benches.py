import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import require
from humsig import corners, kit, ota
from humsig.benches import BenchError, ota_gain, ota_stability, ota_step
from humsig.benches.wrdata import read_columns

ROOT = Path(__file__).resolve().parents[1]
BAND_V = 0.83e-3


def write_table(path, names, rows):
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def exponential(tau_s, start_v, end_v, delay_s=0.0, slew_v_per_s=0.0):
    """Output of a step: a constant rate for delay_s, then a single time constant."""
    direction = 1 if end_v > start_v else -1
    slewed_v = start_v + direction * slew_v_per_s * delay_s

    def value(t):
        if t <= delay_s:
            return start_v + direction * slew_v_per_s * t
        return end_v + (slewed_v - end_v) * math.exp(-(t - delay_s) / tau_s)

    return value


def sampled(value, stop_s, step_s=0.5e-9):
    count = round(stop_s / step_s)
    time = [k * step_s for k in range(count + 1)]
    return time, [value(t) for t in time]


# settling

def test_clean_exponential_settles_at_its_time_constant_times_ln_1000():
    time, vout = sampled(exponential(50e-9, 0.0, 0.83), 1.9e-6)
    settle = ota_step.settling_time(time, vout, 0.0, 1.9e-6)
    assert settle * 1e9 == pytest.approx(50 * math.log(1000), abs=0.2)


@pytest.mark.parametrize("blip_share, expect_late", [(0.98, False), (1.02, True)], ids=["inside", "past"])
def test_band_edge(blip_share, expect_late):
    smooth = exponential(40e-9, 0.0, 0.83)

    def value(t):
        # a bump of the given share of the band at 900 ns, 20 ns wide
        bump = blip_share * BAND_V if 900e-9 <= t <= 920e-9 else 0.0
        return smooth(t) + bump

    time, vout = sampled(value, 1.9e-6)
    settle = ota_step.settling_time(time, vout, 0.0, 1.9e-6) * 1e9
    if expect_late:
        assert 919 < settle < 921
    else:
        assert settle == pytest.approx(40 * math.log(1000), abs=0.2)


def test_band_is_a_share_of_the_step_not_of_the_final_value():
    # 0.63 V into 1.46 V, 160 ns at 1 V/us, then 52 ns
    value = exponential(52e-9, 0.63, 1.46, delay_s=160e-9, slew_v_per_s=1e6)
    time, vout = sampled(value, 1.9e-6)
    left_v = 1.46 - (0.63 + 0.16)
    of_step = 160 + 52 * math.log(left_v / (1e-3 * 0.83))
    of_final = 160 + 52 * math.log(left_v / (1e-3 * 1.46))
    assert of_final < 500 < of_step

    settle = ota_step.settling_time(time, vout, 0.0, 1.9e-6) * 1e9
    assert settle == pytest.approx(of_step, abs=0.5)


def test_falling_step_settles_from_below():
    time, vout = sampled(exponential(30e-9, 1.46, 0.63), 1.9e-6)
    settle = ota_step.settling_time(time, vout, 0.0, 1.9e-6)
    assert settle * 1e9 == pytest.approx(30 * math.log(1000), abs=0.2)


def test_step_that_does_not_move_is_refused():
    time = [0.0, 1e-9, 2e-9]
    with pytest.raises(BenchError, match="did not move"):
        ota_step.settling_time(time, [0.5, 0.5, 0.5], 0.0, 2e-9)


# the step bench on a whole run

LEVELS = [0.0, 0.83, 0.63, 1.46, 0.63, 0.0, -0.83, -0.63, -1.46, -0.63]
NAMES = {1: "reset_pos", 3: "edge_pos", 4: "back_pos", 6: "reset_neg", 8: "edge_neg", 9: "back_neg"}


def step_run(folder, tau_ns=None, cm_mv=None, vdd=1.8):
    """A run as the step deck writes it: each level starts with p2, 2.5 us apart, the edge 1 ns long."""
    tau_ns = tau_ns or {}
    cm_mv = cm_mv or {}
    period = 2.5e-6
    step_s = 1e-9
    rows = [(0.0, 0.0, 0.0, 0.0, 0.0)]
    vout = 0.0
    for slot in range(1, len(LEVELS)):
        settle = exponential(tau_ns.get(NAMES.get(slot), 40) * 1e-9, vout, LEVELS[slot])
        cm = cm_mv.get(NAMES.get(slot), 0.0) * 1e-3
        for k in range(round(period / step_s)):
            t = k * step_s
            level = LEVELS[slot - 1] if k == 0 else LEVELS[slot]
            clock = vdd if 10e-9 <= t <= 1990e-9 else 0.0
            rows.append((slot * period + t, level, settle(t), cm, clock))
        vout = settle(period)
    return write_table(folder / ota_step.DATA, ("time", "level", "vout", "cm", "clock"), rows)


def figures_of(printed):
    return dict(printed)


def test_each_named_step_is_read(tmp_path):
    step_run(tmp_path, tau_ns={"edge_neg": 60})
    figures, far = ota_step.measure(tmp_path)
    values = figures_of(figures)
    assert not far
    for name in NAMES.values():
        expected = (60 if name == "edge_neg" else 40) * math.log(1000)
        assert values[f"settle_ns_{name}"] == pytest.approx(expected, abs=1.0)
        assert values[f"cm_error_mv_{name}"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slow, fast", [("reset_pos", "back_neg"), ("back_neg", "reset_pos")])
def test_largest_settling_is_picked_in_either_order(tmp_path, slow, fast):
    step_run(tmp_path, tau_ns={slow: 70, fast: 55})
    values = figures_of(ota_step.measure(tmp_path)[0])
    assert values["settle_ns_max"] == pytest.approx(70 * math.log(1000), abs=1.0)
    assert values["settle_ns_max"] == values[f"settle_ns_{slow}"]
    assert values[f"settle_ns_{fast}"] < values["settle_ns_max"]


@pytest.mark.parametrize("cm_mv, fails", [(19.9, False), (-19.9, False), (20.1, True), (-20.1, True)])
def test_common_mode_limit(tmp_path, monkeypatch, capsys, cm_mv, fails):
    step_run(tmp_path, cm_mv={"edge_pos": cm_mv})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = ota_step.main()
    captured = capsys.readouterr()
    assert f"cm_error_mv_edge_pos = {cm_mv:.7g}" in captured.out
    assert (status != 0) == fails
    assert ("more than 20 mV from vcm_in" in captured.err) == fails


def test_missing_step_is_refused(tmp_path):
    path = step_run(tmp_path)
    lines = path.read_text().splitlines()
    # cut the run before the last step
    kept = [line for line in lines[1:] if float(line.split()[0]) < 9 * 2.5e-6]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(BenchError, match="no back_neg step"):
        ota_step.measure(tmp_path)


# gain staircase

def staircase(gain_db_at):
    """Levels -1.5 V to +1.5 V and the input that a given gain per step makes."""
    level = [round(-1.5 + 0.1 * k, 2) for k in range(31)]
    vout = [value * (1 - 2e-5) for value in level]
    vin = [3e-6]
    for k in range(1, len(level)):
        midpoint = (level[k - 1] + level[k]) / 2
        gain = 10 ** (gain_db_at(midpoint) / 20)
        vin.append(vin[-1] - (vout[k] - vout[k - 1]) / gain)
    return level, vout, vin


def gain_run(folder, gain_db_at):
    level, vout, vin = staircase(gain_db_at)
    rows = [(k, level[k], vout[k], vin[k]) for k in range(len(level))]
    return write_table(folder / ota_gain.DATA, ("sample", "level", "vout", "vin"), rows)


def profile(dips):
    def gain_db(midpoint):
        for at, value in dips.items():
            if abs(midpoint - at) < 1e-6:
                return value
        return 80.0 if abs(midpoint) < 1.2 else 55.0

    return gain_db


def test_staircase_with_a_known_gain(tmp_path):
    gain_run(tmp_path, profile({-0.35: 62.0}))
    values = figures_of(ota_gain.measure(tmp_path)[0])
    assert values["gain_min_db"] == pytest.approx(62.0, abs=1e-3)
    assert values["gain_db_m035"] == pytest.approx(62.0, abs=1e-3)
    assert values["gain_db_p005"] == pytest.approx(80.0, abs=1e-3)
    assert values["gain_db_m145"] == pytest.approx(55.0, abs=1e-3)
    assert values["gain_db_p145"] == pytest.approx(55.0, abs=1e-3)
    assert len([name for name in values if name.startswith("gain_db_")]) == 30


@pytest.mark.parametrize("low_at, high_at", [(-0.35, 0.45), (0.45, -0.35)])
def test_least_gain_is_picked_in_either_order(tmp_path, low_at, high_at):
    gain_run(tmp_path, profile({low_at: 62.0, high_at: 66.0}))
    values = figures_of(ota_gain.measure(tmp_path)[0])
    assert values["gain_min_db"] == pytest.approx(62.0, abs=1e-3)


def test_window_edge_steps():
    # 0.6 to 0.7 V lies inside +/-0.71 V, 0.7 to 0.8 V does not
    level, vout, vin = staircase(profile({0.65: 63.0, 0.75: 61.0}))
    steps = ota_gain.step_gains(level, vout, vin)
    assert ota_gain.least_gain(steps).gain_db == pytest.approx(63.0, abs=1e-3)


def test_step_in_the_wrong_sense_fails_the_bench(tmp_path, monkeypatch, capsys):
    path = gain_run(tmp_path, profile({}))
    lines = path.read_text().splitlines()
    # the input at +0.1 V moves back past its value at 0 V
    words = lines[17].split()
    words[3] = f"{float(lines[16].split()[3]) + 1e-9:.10e}"
    lines[17] = " " + " ".join(words)
    path.write_text("\n".join(lines) + "\n")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_gain.main() != 0
    captured = capsys.readouterr()
    assert "same sense" in captured.err and "+0.05 V" in captured.err
    assert "gain_min_db" not in captured.out
    assert "gain_db_m005 = 80" in captured.out
    assert "gain_db_p005" not in captured.out


# loop gain

def test_loop_gain_of_a_driver_and_load():
    # driver with open-circuit gain h and output impedance z1, load z2: the loop gain is -h z2 / (z1 + z2)
    for h, z1, z2 in [(-1e4, 1.0, 3.0), (-50 + 20j, 2 - 1j, 0.5 + 4j), (-0.3j, 10.0, 1j)]:
        d = 1 - h + z1 / z2
        vx = 1 / d
        ix = 1 - z1 / (z2 * d)
        assert ota_stability.loop_gain(vx, ix, 1 - ix) == pytest.approx(-h * z2 / (z1 + z2), rel=1e-12)


def pair(value):
    return value.real, value.imag


def injections(loop):
    """vx, ix and iload that a driver and load of equal unit impedances give for this loop gain."""
    d = 2 + 2 * loop
    return 1 / d, 1 - 1 / d, 1 / d


def single_pole_loop(tmp_path, levels=None):
    # T = 1e5 / (1 + j f / 100 Hz) crosses unity at 10 MHz with 90 degrees of margin
    levels = levels or ota_stability.LEVELS
    names = ("frequency", "level_v", "vx", "vx", "ix", "ix", "iload", "iload", "vout", "vout", "vin", "vin")
    for level, level_v in levels.items():
        rows = []
        for k in range(181):
            frequency = 10 ** (k / 20)
            loop = 1e5 / (1 + 1j * frequency / 100)
            ota = loop / 0.65
            vx, ix, iload = injections(loop)
            rows.append((frequency, level_v, *pair(vx), *pair(ix), *pair(iload), *pair(ota), 1.0, 0.0))
        write_table(tmp_path / f"ota_stability_{level}.txt", names, rows)


def test_single_pole_loop(tmp_path):
    single_pole_loop(tmp_path)
    values = figures_of(ota_stability.measure(tmp_path))
    assert values["crossover_mhz_mid"] == pytest.approx(10.0, rel=2e-3)
    assert values["pm_deg_pos"] == pytest.approx(90.0, abs=0.1)
    assert values["ugf_mhz_neg"] == pytest.approx(10.0 / 0.65, rel=2e-3)
    assert values["loop_gain_db_mid"] == pytest.approx(100.0, abs=1e-3)
    assert values["ota_gain_db_mid"] == pytest.approx(100.0 - 20 * math.log10(0.65), abs=1e-3)
    assert values["feedback_mid"] == pytest.approx(0.65, rel=1e-6)
    assert values["level_v_neg"] == -1.46


def test_operating_point_off_its_level_is_refused(tmp_path):
    single_pole_loop(tmp_path, {"mid": 0.0, "pos": 1.46, "neg": -0.02})
    with pytest.raises(BenchError, match="ota_stability_neg.txt: the operating point lies at -0.02 V"):
        ota_stability.measure(tmp_path)


def test_sweep_that_starts_above_the_first_pole_is_refused(tmp_path):
    names = ("frequency", "level_v", "vx", "vx", "ix", "ix", "iload", "iload", "vout", "vout", "vin", "vin")
    for level, level_v in ota_stability.LEVELS.items():
        rows = []
        for k in range(181):
            frequency = 10 ** (k / 20)
            loop = 1e5 / (1 + 1j * frequency / 0.1)
            vx, ix, iload = injections(loop)
            rows.append((frequency, level_v, *pair(vx), *pair(ix), *pair(iload), 1e5, 0.0, 1.0, 0.0))
        write_table(tmp_path / f"ota_stability_{level}.txt", names, rows)
    with pytest.raises(BenchError, match="degrees of phase"):
        ota_stability.measure(tmp_path)


# broken files

def broken_files():
    return {
        "missing": None,
        "empty": "",
        "nan": " sample level vout vin\n 0 -1.5 -1.49 nan\n 1 -1.4 -1.39 1e-6\n",
        "garbled": " sample level vout vin\n 0 -1.5 -1.49 3e-6\n 1 -1.4 Error: -1.39\n",
        "short line": " sample level vout vin\n 0 -1.5 -1.49 3e-6\n 1 -1.4 -1.39\n",
        "one row": " sample level vout vin\n 0 -1.5 -1.49 3e-6\n",
        "no header": " 0 -1.5 -1.49 3e-6\n 1 -1.4 -1.39 2e-6\n",
    }


@pytest.mark.parametrize("case", list(broken_files()))
def test_broken_gain_file(tmp_path, monkeypatch, capsys, case):
    text = broken_files()[case]
    if text is not None:
        (tmp_path / ota_gain.DATA).write_text(text)
    with pytest.raises(BenchError):
        ota_gain.measure(tmp_path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_gain.main() != 0
    captured = capsys.readouterr()
    assert captured.err.startswith("ota_gain bench: ")
    assert "gain_min_db" not in captured.out


@pytest.mark.parametrize("case", ["missing", "empty", "nan", "garbled"])
def test_broken_step_file(tmp_path, monkeypatch, capsys, case):
    path = tmp_path / ota_step.DATA
    if case != "missing":
        step_run(tmp_path)
        lines = path.read_text().splitlines()
        if case == "empty":
            lines = []
        elif case == "nan":
            lines[500] = lines[500].rsplit(" ", 1)[0] + " nan"
        else:
            lines[500] = lines[500][: len(lines[500]) // 2]
        path.write_text("\n".join(lines) + "\n")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_step.main() != 0
    captured = capsys.readouterr()
    assert captured.err.startswith("ota_step bench: ")
    assert "settle_ns_max" not in captured.out


@pytest.mark.parametrize("case", ["missing", "empty", "nan", "garbled"])
def test_broken_stability_file(tmp_path, monkeypatch, capsys, case):
    single_pole_loop(tmp_path)
    path = tmp_path / "ota_stability_pos.txt"
    lines = path.read_text().splitlines()
    if case == "missing":
        path.unlink()
    elif case == "empty":
        path.write_text("")
    elif case == "nan":
        lines[3] = lines[3].replace(lines[3].split()[2], "-nan", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[3] = lines[3] + " 1.0"
        path.write_text("\n".join(lines) + "\n")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_stability.main() != 0
    captured = capsys.readouterr()
    assert captured.err.startswith("ota_stability bench: ota_stability_pos.txt: ")
    assert "pm_deg_min" not in captured.out


def test_complex_columns_are_paired(tmp_path):
    path = write_table(tmp_path / "ac.txt", ("frequency", "vx", "vx"), [(1.0, 0.5, -0.25), (2.0, 0.4, -0.5)])
    columns = read_columns(path, ("frequency", "vx"))
    assert columns["frequency"] == [1.0, 2.0]
    assert columns["vx"] == [complex(0.5, -0.25), complex(0.4, -0.5)]


# one deck run

def test_stability_deck_at_tt(tmp_path):
    require("ngspice")
    cells = [ROOT / "build" / "spice" / f"{cell}.spice" for cell in ("int1_ota", "int1_caps")]
    missing = [str(path) for path in cells if not path.is_file()]
    assert not missing, f"run 'make gds' first, {', '.join(missing)} not found"

    # the netlist under test holds the input pair in fingers of the design's width
    width = ota.config.load(ROOT / "designs" / "reference.toml")[3]
    pair = [line for line in cells[0].read_text().splitlines() if line.startswith("XMINP")]
    assert pair and all(f" w={width:g} " in line for line in pair)

    deck = (ROOT / "benches" / "ota_stability.sp").read_text()
    title, body = deck.split("\n", 1)
    (tmp_path / "cells.spice").write_text("".join(path.read_text() for path in cells))
    (tmp_path / "run.sp").write_text(
        title + "\n" + kit.header("tt", 27, 1.8, seed=1) + ".include cells.spice\n" + body
    )
    # as signoff starts ngspice
    init = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"],
        cwd=tmp_path,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE)

    values = figures_of(ota_stability.measure(tmp_path))
    assert 60 < values["pm_deg_min"] < 120
    assert 5 < values["ugf_mhz_mid"] < 30
    assert values["crossover_mhz_mid"] == pytest.approx(values["feedback_mid"] * values["ugf_mhz_mid"], rel=0.2)
    assert 0.6 < values["feedback_mid"] < 0.7
    assert values["loop_gain_db_mid"] > 60
    assert values["level_v_pos"] == pytest.approx(1.46, abs=0.01)

    # the sizing's own figures are the hand calculation from the sizes and the tables
    _, load, sizes, _ = ota.size(ROOT / "designs" / "reference.toml", ROOT / "build" / "gmid")
    hand = ota.predict.figures(sizes, load, corners.named("tt"), ROOT / "build" / "gmid")
    print(f"tt: unity-gain frequency {values['ugf_mhz_mid']:.2f} MHz against {hand['ugf_mhz']:.2f} MHz from the hand calculation, "
          f"gain {values['ota_gain_db_mid']:.1f} dB against {hand['gain_min_db']:.1f} dB, "
          f"phase margin {values['pm_deg_mid']:.1f} against {hand['pm_deg']:.1f} degrees")
    assert values["ugf_mhz_mid"] == pytest.approx(hand["ugf_mhz"], rel=0.15)
    assert abs(values["ota_gain_db_mid"] - hand["gain_min_db"]) < 6
    assert abs(values["pm_deg_mid"] - hand["pm_deg"]) < 15
