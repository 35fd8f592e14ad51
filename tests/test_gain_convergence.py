import os
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, require
from humsig.benches import BenchError
from humsig.benches.convergence import check, read_figures, shorten, tighten, worst_difference

DECK = ROOT / "benches" / "ota_gain.sp"
OUT = ROOT / "build" / "tests" / "convergence"
LIMIT_DB = 0.1
# the staircase down to -1.5 V and back up to -0.6 V holds the steepest steps and one inside +/-0.71 V
LEVELS = 11

CONFIG = """# gain bench at its chosen settings and ten times tighter, written by tests/test_gain_convergence.py
kind = "analog"
kit = "sky130"
name = "gain_convergence"

[library]
cells = ["int1_caps", "int1_ota"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/spice/{{cell}}.spice"

[[cell]]
name = "int1_caps"
ports = "sump sumn topp topn drvp drvn outp outn vss"

[[cell]]
name = "int1_ota"
ports = "inp inn outp outn vcm_in vcm_out ibias ch chb p1 p1b p2 p2b rst vdd vss"

[[corner]]
name = "tt"
process = "tt"
temp = 27
vdd = 1.6

[[corner]]
name = "ss_hot"
process = "ss"
temp = 125
vdd = 1.6

[[corner]]
name = "ff_cold"
process = "ff"
temp = -40
vdd = 1.95
{benches}"""

BENCH = """
[[bench]]
name = "{name}"
deck = "{deck}"
post = "python3 -m humsig.benches.ota_gain"
"""


# deck rewriting

def test_tighten_divides_the_relative_and_voltage_tolerances_and_the_largest_step():
    deck = ".option reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-17 method=gear\ntran 1n 30u 0 10n\n"
    text = tighten(deck)
    assert ".option reltol=1e-06 vntol=1e-10 abstol=1e-14 chgtol=1e-17 method=gear" in text
    assert "tran 1n 30u 0 1e-09" in text


def test_tighten_of_the_bench_deck_keeps_the_rest():
    original = DECK.read_text()
    text = tighten(original)
    assert "reltol=1e-06" in text and "vntol=1e-10" in text
    assert text.count("\n") == original.count("\n")


@pytest.mark.parametrize("deck, words", [
    ("tran 1n 30u 0 10n\n", "exactly one .option"),
    (".option reltol=1e-5\ntran 1n 30u 0 10n\n", "sets no vntol"),
    (".option reltol=x vntol=1e-9 abstol=1e-14 chgtol=1e-17\ntran 1n 30u 0 10n\n", "not a number"),
    (".option reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-17\ntran 1n 30u\n", "four arguments"),
    (".option reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-17\ntran 1n 30u 0 ten\n", "not a number"),
])
def test_a_deck_that_cannot_be_tightened_is_refused(deck, words):
    with pytest.raises(BenchError, match=words):
        tighten(deck)


def test_a_factor_of_one_is_refused():
    with pytest.raises(BenchError, match="above 1"):
        tighten(DECK.read_text(), factor=1)


def test_shorten_cuts_the_staircase():
    assert "let nstep = 11\n" in shorten(DECK.read_text(), 11)
    with pytest.raises(BenchError, match="outside"):
        shorten(DECK.read_text(), 33)
    with pytest.raises(BenchError, match="no single"):
        shorten("let n = 3\n", 3)


# comparison

def test_read_figures_takes_the_steps_only():
    text = "gain_min_db = 104.0\ngain_db_m145 = 80.9\ngain_db_p005 = 104.5\nnoise\n"
    assert read_figures(text) == {"gain_db_m145": 80.9, "gain_db_p005": 104.5}


@pytest.mark.parametrize("text, words", [("", "no figure"), ("gain_db_m145 = nan\n", "gain_db_m145"),
                                         ("gain_db_m145 = eighty\n", "not a number")])
def test_missing_or_garbled_figures_fail(text, words):
    with pytest.raises(BenchError, match=words):
        read_figures(text)


def test_worst_difference_in_both_orders():
    chosen = {"a": 80.0, "b": 100.0}
    tight = {"a": 80.02, "b": 100.09}
    assert worst_difference(chosen, tight) == ("b", pytest.approx(0.09))
    assert worst_difference(tight, chosen) == ("b", pytest.approx(0.09))
    assert worst_difference({"a": 80.09, "b": 100.0}, {"a": 80.0, "b": 100.02})[0] == "a"


@pytest.mark.parametrize("difference, passes", [(0.099, True), (0.101, False)])
def test_limit_edge(difference, passes):
    chosen, tight = {"gain_db_m145": 80.0}, {"gain_db_m145": 80.0 + difference}
    if passes:
        assert check(chosen, tight, LIMIT_DB)[1] == pytest.approx(difference)
    else:
        with pytest.raises(BenchError, match="more than 0.1"):
            check(chosen, tight, LIMIT_DB)


def test_runs_that_print_different_steps_fail():
    with pytest.raises(BenchError, match="disagree"):
        worst_difference({"a": 1.0}, {"a": 1.0, "b": 2.0})


# the convergence run itself at tt

EXTRACTED_MISS = ("on the extracted OTA the run at ten times tighter settings stops with a time step too small at "
                  "the bench's controlled source edrvn (at erst, before rstd had a source of its own), so the "
                  "settings hold only on the schematic")


def _run(bench, netlist):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["signoff", "sim", str((OUT / "convergence.toml").relative_to(ROOT)), bench, "--corner", "tt"]
    if netlist == "schematic":
        command.append("--schematic")
    return subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def _post_log(bench):
    logs = sorted((ROOT / "build" / "signoff" / f"gain_convergence.sim.{bench}" / "spec").glob("*/tt*/post.log"))
    assert len(logs) == 1, f"{bench}: expected one post.log, found {logs}"
    return logs[0].read_text()


@pytest.mark.parametrize("netlist", ["schematic",
                                     pytest.param("extracted", marks=pytest.mark.xfail(reason=EXTRACTED_MISS))])
def test_gain_bench_settings_converge_at_tt(netlist):
    require("signoff")
    require("ngspice")
    OUT.mkdir(parents=True, exist_ok=True)
    text = shorten(DECK.read_text(), LEVELS)
    decks = {"gain_chosen": text, "gain_tight": tighten(text)}
    benches = ""
    for name, deck in decks.items():
        path = OUT / f"{name}.sp"
        path.write_text(deck)
        benches += BENCH.format(name=name, deck=path.relative_to(ROOT))
    (OUT / "convergence.toml").write_text(CONFIG.format(benches=benches))

    # both runs side by side, one ngspice thread each
    runs = {name: _run(name, netlist) for name in decks}
    outputs = {name: run.communicate(timeout=3600)[0] for name, run in runs.items()}
    for name, run in runs.items():
        assert run.returncode == 0, outputs[name]
    chosen, tight = (read_figures(_post_log(name)) for name in decks)
    name, difference = check(chosen, tight, LIMIT_DB)
    print(f"gain bench at tt on the {netlist}: worst step {name}, {difference:.4f} dB from the run at ten times "
          "tighter settings")
