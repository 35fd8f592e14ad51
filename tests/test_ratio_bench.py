import os
import subprocess
import sys
from pathlib import Path

import pytest

from humsig import kit
from humsig.benches import BenchError, read_values

ROOT = Path(__file__).resolve().parents[1]
A1 = 0.4852
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=4.34 l=4.34"
UNIT_F = kit.mim_capacitance(4.34, 4.34)


def caps_netlist(cin_p=33, c1f_p=68, cin_n=33, c1f_n=68, dummies=8, extra=()):
    lines = [".subckt int1_caps sump sumn topp topn drvp drvn outp outn vss"]
    groups = [
        ("cinp", cin_p, "topp drvp"),
        ("c1fp", c1f_p, "sump outp"),
        ("cinn", cin_n, "topn drvn"),
        ("c1fn", c1f_n, "sumn outn"),
        ("dummy", dummies, "vss vss"),
    ]
    for prefix, count, nodes in groups:
        lines += [f"x{prefix}{index} {nodes} {UNIT}" for index in range(count)]
    lines += list(extra)
    lines.append(".ends int1_caps")
    return "\n".join(lines) + "\n"


def run_bench(folder, netlist_text=None, netlist_path=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f'.lib "{kit.model_library()}" tt\n.temp 27\n')
    if netlist_path is None:
        netlist_path = folder / "int1_caps.spice"
        netlist_path.write_text(netlist_text)
    environment = dict(
        os.environ,
        SIGNOFF_NETLIST=str(netlist_path),
        SIGNOFF_HEADER=str(header),
        SIGNOFF_DIR=str(folder / "run"),
        SIGNOFF_CORNER="tt",
        SIGNOFF_PROCESS="tt",
        SIGNOFF_VDD="1.8",
        SIGNOFF_TEMP="27",
        SIGNOFF_SEED="1",
    )
    return subprocess.run(
        [sys.executable, "-m", "humsig.benches.ratio"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=300,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def parasitic_for_error(error_pct):
    """Extra drvp-topp capacitance that moves Cin_p/C1f_p to the given error."""
    return 68 * UNIT_F * A1 * (1 + error_pct / 100) - 33 * UNIT_F


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return figures(run_bench(tmp_path_factory.mktemp("nominal"), caps_netlist()))


# hand calculation

def test_nominal_ratio(nominal):
    assert nominal["ratio_p"] == pytest.approx(33 / 68, rel=1e-4)
    assert nominal["ratio_n"] == pytest.approx(33 / 68, rel=1e-4)
    assert nominal["cin_p_ff"] == pytest.approx(33 * 40.3202, rel=0.005)
    assert nominal["c1f_n_ff"] == pytest.approx(68 * 40.3202, rel=0.005)
    assert nominal["error_pct"] == pytest.approx(0.0194, abs=0.001)
    assert nominal["ratio_signed_pct_p"] == pytest.approx(0.0194, abs=0.001)


def test_printed_names(nominal):
    assert set(nominal) == {
        "error_pct",
        "ratio_p",
        "ratio_n",
        "ratio_signed_pct_p",
        "ratio_signed_pct_n",
        "cin_p_ff",
        "cin_n_ff",
        "c1f_p_ff",
        "c1f_n_ff",
    }


# one side short of a unit

@pytest.mark.parametrize("side", ["p", "n"])
def test_worst_side_is_reported(tmp_path, side):
    counts = {"c1f_p": 67} if side == "p" else {"c1f_n": 67}
    values = figures(run_bench(tmp_path, caps_netlist(**counts)))
    other = "n" if side == "p" else "p"

    assert values[f"ratio_{side}"] == pytest.approx(33 / 67, rel=1e-4)
    assert values[f"ratio_{other}"] == pytest.approx(33 / 68, rel=1e-4)
    expected = (33 / 67 / A1 - 1) * 100
    assert values[f"ratio_signed_pct_{side}"] == pytest.approx(expected, abs=0.001)
    assert values["error_pct"] == pytest.approx(abs(values[f"ratio_signed_pct_{side}"]), abs=1e-6)
    assert values["error_pct"] > abs(values[f"ratio_signed_pct_{other}"])


# either side of a 0.1 % limit

@pytest.mark.parametrize("target_pct", [0.11, 0.09])
def test_limit_edge(tmp_path, target_pct):
    extra = [f"cpar drvp topp {parasitic_for_error(target_pct):.6e}"]
    values = figures(run_bench(tmp_path, caps_netlist(extra=extra)))

    assert values["error_pct"] == pytest.approx(target_pct, abs=0.002)
    assert values["ratio_signed_pct_p"] > 0
    assert (values["error_pct"] > 0.1) == (target_pct > 0.1)


# cross-coupling

def test_cross_coupling_lowers_cin(tmp_path, nominal):
    coupling_f = 2e-15
    values = figures(run_bench(tmp_path, caps_netlist(extra=[f"cx drvn topp {coupling_f:e}"])))

    assert values["cin_p_ff"] == pytest.approx(33 * UNIT_F * 1e15 - 2.0, rel=1e-6)
    assert values["cin_p_ff"] < nominal["cin_p_ff"]
    assert values["cin_n_ff"] == pytest.approx(nominal["cin_n_ff"], rel=1e-9)
    assert values["ratio_signed_pct_p"] < 0


# a drive coupled straight into a summing node is no part of Cin, an output coupled to a top plate is part of C1f

def test_drive_to_summing_node_left_out(tmp_path, nominal):
    values = figures(run_bench(tmp_path, caps_netlist(extra=["cd drvp sump 5e-15"])))
    assert values["cin_p_ff"] == pytest.approx(nominal["cin_p_ff"], rel=1e-9)
    assert values["c1f_p_ff"] == pytest.approx(nominal["c1f_p_ff"], rel=1e-9)


@pytest.mark.parametrize("output, sign", [("outp", 1), ("outn", -1)])
def test_output_to_top_plate_counts_in_c1f(tmp_path, nominal, output, sign):
    values = figures(run_bench(tmp_path, caps_netlist(extra=[f"co {output} topp 3e-15"])))
    assert values["c1f_p_ff"] == pytest.approx(nominal["c1f_p_ff"] + sign * 3.0, rel=1e-6)
    assert values["cin_p_ff"] == pytest.approx(nominal["cin_p_ff"], rel=1e-9)
    assert values["c1f_n_ff"] == pytest.approx(nominal["c1f_n_ff"], rel=1e-9)


# broken inputs

def test_missing_netlist(tmp_path):
    result = run_bench(tmp_path, netlist_path=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "error_pct" not in result.stdout


def test_netlist_without_cell(tmp_path):
    text = caps_netlist().replace("int1_caps", "int2_caps")
    result = run_bench(tmp_path, text)
    assert result.returncode != 0
    assert "no .subckt int1_caps" in result.stderr
    assert "error_pct" not in result.stdout


@pytest.mark.parametrize(
    "ports",
    [
        "sump sumn topn topp drvp drvn outp outn vss",
        "sump sumn topp topn drvp drvn outp outn",
        "sump sumn topp topn drvp drvn outp outn vss sub",
        "sump sumn drvp drvn outp outn vss",
    ],
    ids=["swapped", "one short", "one more", "no top nets"],
)
def test_netlist_with_other_ports(tmp_path, ports):
    text = caps_netlist().replace("sump sumn topp topn drvp drvn outp outn vss", ports, 1)
    result = run_bench(tmp_path, text)
    assert result.returncode != 0
    assert "expected sump sumn topp topn drvp drvn outp outn vss in this order" in result.stderr
    assert "error_pct" not in result.stdout


def test_garbled_netlist(tmp_path):
    text = caps_netlist(extra=["cbroken sump", "xlost drvp sump no_such_cell"])
    result = run_bench(tmp_path, text)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "error_pct" not in result.stdout


@pytest.mark.parametrize(
    "output",
    [
        "cin_p = 1e-14\n",
        "cin_p = 1e-14\ncin_n = nan\n",
        "cin_p = 1e-14\ncin_n = 1e-14,0.0\n",
        "cin_p = 1e-14\ncin_p = 1e-14\ncin_n = 1e-14\n",
    ],
    ids=["missing", "nan", "complex", "twice"],
)
def test_output_is_read_strictly(output):
    with pytest.raises(BenchError):
        read_values(output, ("cin_p", "cin_n"))
