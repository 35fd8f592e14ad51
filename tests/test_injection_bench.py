import numpy as np
import pytest

from humsig.benches import BenchError, injection
from humsig.benches.settling import waves

HEADER = injection.COLUMNS


def level(points, start, times):
    if not points:
        return np.full(len(times), float(start))
    at = np.array([0.0] + [p[0] * 1e-9 for p in points])
    values = np.array([float(start)] + [float(p[1]) for p in points])
    return np.interp(times, at, values)


def write_run(folder, p1_uv, p2_uv, p1_chopped_uv=0.0, p2_chopped_uv=0.0, stop_s=None, hold_chopper=False):
    """A run whose x1 moves by a fixed amount in each p1 and each p2 after reset, plus or minus with the chopper."""
    wave, stop_ns = waves(injection.SEQUENCE)
    stop_s = stop_s or stop_ns * 1e-9
    times = np.arange(0.0, stop_s, 2e-9)
    clock1 = level(wave["p1"].points, 0, times)
    clock2 = level(wave["p2"].points, 0, times)
    chopper = np.zeros(len(times)) if hold_chopper else level(wave["ch"].points, 0, times)
    release = injection.release_time()

    x1 = np.zeros(len(times))
    value = 0.0
    for index in range(1, len(times)):
        if times[index] > release:
            sign = 1 if chopper[index] > 0.5 else -1
            # the p1 part in the state that the chopper takes within that p1
            if clock1[index] > 0.5 and (chopper[index] > 0.5) != (chopper[index - 1] > 0.5):
                value += (p1_uv + sign * p1_chopped_uv) * 1e-6
            if clock2[index] > 0.5 >= clock2[index - 1]:
                value += (p2_uv + sign * p2_chopped_uv) * 1e-6
        x1[index] = value
    cm = 0.33 + 1e-3 * clock2
    rows = np.column_stack([times, x1, cm, cm, 1.8 * clock1, 1.8 * clock2, 1.8 * chopper])
    path = folder / injection.DATA
    np.savetxt(path, rows, header=" ".join(HEADER), comments="")
    return path


def test_reads_the_change_of_each_phase(tmp_path):
    write_run(tmp_path, p1_uv=-14.0, p2_uv=-22.0, p1_chopped_uv=40.0, p2_chopped_uv=-28.0)
    printed = dict(injection.figures(injection.measure(tmp_path, injection.release_time())))
    assert printed["dx1_p1_uv"] == pytest.approx(-14.0, abs=0.01)
    assert printed["dx1_p2_uv"] == pytest.approx(-22.0, abs=0.01)
    assert printed["dx1_p1_chopped_uv"] == pytest.approx(40.0, abs=0.01)
    assert printed["dx1_p2_chopped_uv"] == pytest.approx(-28.0, abs=0.01)
    assert printed["offset_uv"] == pytest.approx(-36.0 / (33 / 68), abs=0.05)
    assert printed["dcm_p2_mv"] == pytest.approx(1.0, abs=1e-6)
    assert printed["dcm_p1_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_chopper_sense_follows_the_state(tmp_path):
    write_run(tmp_path, p1_uv=0.0, p2_uv=5.0, p1_chopped_uv=-40.0, p2_chopped_uv=28.0)
    printed = dict(injection.figures(injection.measure(tmp_path, injection.release_time())))
    assert printed["dx1_p1_chopped_uv"] == pytest.approx(-40.0, abs=0.01)
    assert printed["dx1_p2_chopped_uv"] == pytest.approx(28.0, abs=0.01)
    assert printed["dx1_p2_uv"] == pytest.approx(5.0, abs=0.01)


def test_a_run_cut_short_fails(tmp_path):
    wave, stop_ns = waves(injection.SEQUENCE)
    write_run(tmp_path, 1.0, 1.0, stop_s=(stop_ns - 3000) * 1e-9)
    with pytest.raises(BenchError, match="whole clocks"):
        injection.measure(tmp_path, injection.release_time())


def test_one_chopper_state_fails(tmp_path):
    write_run(tmp_path, 1.0, 1.0, hold_chopper=True)
    with pytest.raises(BenchError, match="one chopper state"):
        injection.figures(injection.measure(tmp_path, injection.release_time()))


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        injection.measure(tmp_path, injection.release_time())
    path = write_run(tmp_path, 1.0, 1.0)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not a row of numbers"):
        injection.measure(tmp_path, injection.release_time())


def test_deck_holds_the_generated_stimulus():
    from conftest import ROOT
    text, stop_ns = injection.stimulus(injection.SEQUENCE, command=injection.COMMAND)
    deck = (ROOT / "benches" / "injection.sp").read_text()
    assert text in deck
    assert f"tran 1n {stop_ns / 1000:g}u 0 5n" in deck
