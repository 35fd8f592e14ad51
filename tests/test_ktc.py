import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import require
from humsig import kit, noise
from humsig.benches import BenchError, ktc, read_values, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
GATE = ROOT / "tests" / "cases" / "ktc" / "int1_sw_in.spice"
SWITCH_OHM = 200.0

# a plain resistor, for figures that hand calculation can follow; the ideal sw
# element reads as open in ngspice's small-signal analyses, and the resistor never
# opens, so its samples are taken at the same instants but not held
RESISTOR = f"""\
.subckt int1_sw_in bot in g gb vdd vss
rgate bot in {SWITCH_OHM:g}
.ends int1_sw_in
"""


def environment(folder, netlist, process="tt", temp=27, vdd=1.8, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(process, temp, vdd))
    if isinstance(netlist, str):
        path = folder / "int1_sw_in.spice"
        path.write_text(netlist)
        netlist = path
    settings = dict(
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_HEADER=str(header),
        SIGNOFF_DIR=str(folder / "run"),
        SIGNOFF_CORNER=process,
        SIGNOFF_PROCESS=process,
        SIGNOFF_VDD=f"{vdd:g}",
        SIGNOFF_TEMP=f"{temp:g}",
    )
    if seed is not None:
        settings["SIGNOFF_SEED"] = str(seed)
    return settings


def use(monkeypatch, settings):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return ktc.Setup()


def run_bench(settings, drop=()):
    values = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    values.update({name: value for name, value in settings.items() if name not in drop})
    return subprocess.run([sys.executable, "-m", "humsig.benches.ktc"], cwd=ROOT, env=values,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def resistor_noise(tmp_path_factory):
    require("ngspice")
    settings = environment(tmp_path_factory.mktemp("resistor"), RESISTOR)
    with pytest.MonkeyPatch.context() as patch:
        setup = use(patch, settings)
        return setup, ktc.noise_analysis(setup)


# hand figures

def test_ktc_at_300_k():
    variance = noise.thermal_variance(1.3306e-12, 300 - noise.ZERO_CELSIUS_K)
    assert variance == pytest.approx(3.11e-9, rel=2e-3)
    assert math.sqrt(variance) == pytest.approx(55.8e-6, rel=1e-3)


def test_counted_input_capacitor():
    assert ktc.input_capacitance() == pytest.approx(1330.6e-15, abs=0.1e-15)


def test_sampled_source_text():
    text = noise.sampled_source("vn", "a", "b", 1.3306e-12, 300 - noise.ZERO_CELSIUS_K, 1e-6)
    assert text == "vn a b dc 0 trrandom(2 1e-06 0 5.57928e-05 0)"


@pytest.mark.parametrize("arguments", [
    ("vn", "a", "b", -1e-12, 27, 1e-6),
    ("vn", "a", "b", 0.0, 27, 1e-6),
    ("vn", "a", "b", 1e-12, 27, 0.0),
    ("vn", "a", "b", float("nan"), 27, 1e-6),
    ("vn", "a", "b", 1e-12, -300, 1e-6),
    ("rn", "a", "b", 1e-12, 27, 1e-6),
    ("v n", "a", "b", 1e-12, 27, 1e-6),
])
def test_sampled_source_refuses(arguments):
    with pytest.raises(noise.NoiseError):
        noise.sampled_source(*arguments)


def test_density_and_resistance():
    density = 4 * noise.BOLTZMANN * 300 * 200
    assert noise.noise_resistance(density, 300 - noise.ZERO_CELSIUS_K) == pytest.approx(200)
    assert noise.resistor_density(200, 300 - noise.ZERO_CELSIUS_K) == pytest.approx(3.313558e-18, rel=1e-6)


def test_ktc_refuses_bad_capacitor_and_temperature():
    with pytest.raises(noise.NoiseError):
        noise.thermal_variance(0.0, 27)
    with pytest.raises(noise.NoiseError):
        noise.thermal_variance(1e-12, -300)


# ngspice's noise sources

SOURCE_DECK = """\
noise source samples
v1 a 0 dc 0 {source}
.control
set num_threads=1
setseed 3
save v(a)
tran {grid} {stop} {start} {step}
linearize v(a)
wrdata samples.txt v(a)
.endc
.end
"""


def source_samples(folder, source, start, count=20000, step=1e-9):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "source.sp"
    deck.write_text(SOURCE_DECK.format(source=source, grid=f"{step:g}", start=f"{start:g}",
                                       stop=f"{start + (count + 1) * step:g}", step=f"{step:g}"))
    run_ngspice(deck, folder / "source.log")
    values = [float(line.split()[1]) for line in (folder / "samples.txt").read_text().splitlines() if line.strip()]
    assert len(values) >= count
    return values[1:count]


def test_sampled_source_draws_once_a_clock(tmp_path):
    require("ngspice")
    text = noise.sampled_source("v1", "a", "0", 1e-12, 27, 1e-9).split(" dc 0 ")[1]
    rms = math.sqrt(noise.thermal_variance(1e-12, 27))

    # each draw holds for the clock, so the middle of a clock reads the same variance
    at_draws = source_samples(tmp_path / "draws", text, 10e-9)
    assert ktc.variance(at_draws) / rms ** 2 == pytest.approx(1.0, abs=0.05)
    between = source_samples(tmp_path / "between", text, 10.5e-9)
    assert ktc.variance(between) / rms ** 2 == pytest.approx(1.0, abs=0.05)


def test_trnoise_ignores_seed(tmp_path):
    require("ngspice")
    text = "trnoise(1m 1n 0 0)"
    first = source_samples(tmp_path / "first", text, 10e-9, count=50)
    second = source_samples(tmp_path / "second", text, 10e-9, count=50)
    assert first != second
    text = "trrandom(2 1n 0 1m 0)"
    assert source_samples(tmp_path / "third", text, 10e-9, count=50) == source_samples(tmp_path / "fourth", text, 10e-9, count=50)


# bench parts against a resistor

def test_resistor_noise(resistor_noise):
    setup, (ron, density, integrated) = resistor_noise
    assert ron == pytest.approx(SWITCH_OHM, rel=1e-3)
    assert density == pytest.approx(4 * noise.BOLTZMANN * 300.15 * SWITCH_OHM, rel=1e-3)
    assert integrated / setup.hand == pytest.approx(1.0, abs=0.005)


def test_resistor_transient(resistor_noise):
    setup, (ron, _, _) = resistor_noise
    # 400 samples hold the variance within 7 % (one sigma)
    ratio = ktc.held_variance(setup, ron, samples=400) / setup.hand
    assert ratio == pytest.approx(1.0, abs=0.28)


def test_seed_repeats(tmp_path, monkeypatch):
    require("ngspice")
    results = []
    for draw in (5, 5, 6):
        setup = use(monkeypatch, environment(tmp_path / f"seed{len(results)}", RESISTOR, seed=draw))
        results.append(ktc.held_variance(setup, SWITCH_OHM, samples=20))
    assert results[0] == results[1]
    assert results[0] != results[2]


def test_bench_figures(tmp_path):
    require("ngspice")
    settings = environment(tmp_path, RESISTOR, seed=2)
    values = {}
    with pytest.MonkeyPatch.context() as patch:
        use(patch, settings)
        values = dict(ktc.measure(samples=100))
    tau = SWITCH_OHM * 1330.567e-15
    assert values["tau_ns"] == pytest.approx(tau * 1e9, rel=2e-3)
    density = 4 * noise.BOLTZMANN * 300.15 * SWITCH_OHM
    assert values["density_nv"] == pytest.approx(math.sqrt(density) * 1e9, rel=1e-3)
    assert values["noise_to_ron"] == pytest.approx(1.0, abs=2e-3)
    assert values["ktc_uv"] == pytest.approx(55.8, abs=0.1)
    assert values["ktc_samples"] == 100
    assert values["ktc_seed"] == 2


# the schematic input gate

def test_gate_noise_against_its_resistance(tmp_path, monkeypatch):
    require("ngspice")
    setup = use(monkeypatch, environment(tmp_path, GATE.read_text()))
    ron, density, integrated = ktc.noise_analysis(setup)
    assert 100 < ron < 400
    # the shortfall of the integral is the shortfall of the density against 4kT Ron
    shortfall = noise.noise_resistance(density, setup.temp) / ron
    assert integrated / setup.hand == pytest.approx(shortfall, abs=0.03)


@pytest.mark.xfail(strict=True, reason="the kit's channel noise (tnoimod = 1) at zero drain voltage is "
                                       "0.86 of 4kT/Ron in tt and 0.83 at ss_hot, so the gate integrates "
                                       "to 0.85 and 0.81 of kT/C")
@pytest.mark.parametrize("process, temp, vdd", [("tt", 27, 1.8), ("ss", 125, 1.6)])
def test_gate_noise_within_tolerance(tmp_path, monkeypatch, process, temp, vdd):
    require("ngspice")
    setup = use(monkeypatch, environment(tmp_path, GATE.read_text(), process, temp, vdd))
    _, _, integrated = ktc.noise_analysis(setup)
    assert abs(integrated / setup.hand - 1) <= 0.1


def test_gate_transient_gives_kt_over_c(tmp_path, monkeypatch):
    require("ngspice")
    setup = use(monkeypatch, environment(tmp_path, GATE.read_text()))
    ron, _, _ = ktc.noise_analysis(setup)
    # 60 samples hold the variance within 18 % (one sigma)
    ratio = ktc.held_variance(setup, ron, samples=60) / setup.hand
    assert ratio == pytest.approx(1.0, abs=0.5)


# checks

def test_span():
    ktc.check_span(1e3, 1e9, 1e6)
    with pytest.raises(BenchError, match="decades"):
        ktc.check_span(1.1e4, 1e9, 1e6)
    with pytest.raises(BenchError, match="decades"):
        ktc.check_span(1e3, 0.9e8, 1e6)
    with pytest.raises(BenchError, match="range"):
        ktc.check_span(1e9, 1e3, 1e6)


def held_text(count, period=1e-9, shift=0.0):
    return "".join(f" {index * period + shift:.8e}  {0.8 + 1e-4 * (index % 3):.8e}\n" for index in range(count))


def test_held_samples():
    values = ktc.held_samples(held_text(13), 1e-9, 10)
    assert len(values) == 10
    assert values[0] == pytest.approx(0.8)


@pytest.mark.parametrize("text, match", [
    (held_text(12), "12 held samples"),
    (held_text(13, shift=0.3e-9), "off the"),
    (held_text(13) + "0.0 nan\n", "one time"),
    (held_text(13) + "garbled line\n", "not numbers"),
    (held_text(13).replace("  ", "  0.1 ", 1), "one time"),
    ("", "0 held samples"),
])
def test_held_samples_refuse(text, match):
    with pytest.raises(BenchError, match=match):
        ktc.held_samples(text, 1e-9, 10)


def test_variance_hand():
    assert ktc.variance([1.0, 2.0, 3.0, 4.0]) == pytest.approx(5 / 3)
    with pytest.raises(BenchError):
        ktc.variance([1.0])


@pytest.mark.parametrize("output", [
    "ron_ohm = 200\nonoise_total = 5e-05\ndensity_low = 1e-9\nf_low = 1\n",
    "ron_ohm = 200\nonoise_total = 5e-05\ndensity_low = 1e-9\nf_low = 1\nf_high = garbled\n",
    "ron_ohm = 200\nonoise_total = 5e-05\ndensity_low = 1e-9\nf_low = 1\nf_high = 1e12\nf_high = 1e12\n",
])
def test_garbled_output(output):
    with pytest.raises(BenchError):
        read_values(output, ("ron_ohm", "onoise_total", "density_low", "f_low", "f_high"))


@pytest.mark.parametrize("word", ["abc", "0", "-3", "1.5"])
def test_seed_refuses(monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_SEED", word)
    with pytest.raises(BenchError, match="SIGNOFF_SEED"):
        ktc.seed()


def test_seed_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert ktc.seed() == ktc.DEFAULT_SEED
    monkeypatch.setenv("SIGNOFF_SEED", "10001")
    assert ktc.seed() == 10001


# inputs that must fail the bench

def test_missing_netlist(tmp_path):
    result = run_bench(environment(tmp_path, tmp_path / "absent.spice"))
    assert result.returncode == 1
    assert "SIGNOFF_NETLIST" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_setting(tmp_path, name):
    result = run_bench(environment(tmp_path, RESISTOR), drop=(name,))
    assert result.returncode == 1
    assert name in result.stderr and result.stdout == ""


def test_netlist_without_subckt(tmp_path):
    result = run_bench(environment(tmp_path, RESISTOR.replace("int1_sw_in", "int1_sw_top")))
    assert result.returncode == 1
    assert "no .subckt int1_sw_in" in result.stderr


def test_ports_out_of_order(tmp_path):
    result = run_bench(environment(tmp_path, RESISTOR.replace("bot in g gb", "in bot g gb", 1)))
    assert result.returncode == 1
    assert "in this order" in result.stderr


def test_failed_simulation(tmp_path):
    require("ngspice")
    broken = RESISTOR.replace("rgate bot in 200", "xgate bot g in vss nokit_nfet_01v8 w=4 l=0.15")
    result = run_bench(environment(tmp_path, broken))
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr and result.stdout == ""


def test_open_gate_fails(tmp_path):
    require("ngspice")
    result = run_bench(environment(tmp_path, RESISTOR.replace("rgate bot in 200", "rleak bot vss 1e9")))
    assert result.returncode == 1
    assert result.stdout == ""
