import subprocess
import sys

import pytest

from humsig import kit
from humsig.benches import read_values, run_ngspice
from humsig.benches.merge import MergeError, main, merge, merge_file

from conftest import ROOT, require

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
SIZES = {"ad": "0.29", "pd": "2.58", "as": "0.29", "ps": "2.58", "w": "1", "l": "0.15"}
OUT = ROOT / "build" / "tests" / "merge"


def finger(name, nets="a g b vss", model=NFET, **changed):
    sizes = dict(SIZES, **changed)
    return f"{name} {nets} {model} " + " ".join(f"{key}={value}" for key, value in sizes.items())


def cell(*lines):
    return "\n".join([".subckt cut a b g vss", *lines, ".ends cut"]) + "\n"


def devices(result):
    return [line for line in result.text.splitlines() if line.startswith("X")]


def multiplier(line):
    found = [word for word in line.split() if word.startswith("m=")]
    return int(found[0][2:]) if found else 1


# merging

def test_equal_fingers_merge_into_one_instance_of_their_count():
    result = merge(cell(*(finger(f"X{n}") for n in range(5))))
    assert devices(result) == [finger("X0") + " m=5"]
    assert (result.before, result.after) == (5, 1)


@pytest.mark.parametrize("key, value", [("w", "1.01"), ("l", "0.18"), ("ad", "0.3"), ("as", "0.3"), ("pd", "2.6"),
                                        ("ps", "2.6"), ("nf", "2")])
def test_fingers_that_differ_in_one_parameter_stay_apart(key, value):
    result = merge(cell(finger("X0"), finger("X1"), finger("X2", **{key: value})))
    assert sorted(multiplier(line) for line in devices(result)) == [1, 2]


@pytest.mark.parametrize("nets", ["a g c vss", "a h b vss", "c g b vss", "a g b vdd"])
def test_fingers_that_differ_in_one_net_stay_apart(nets):
    result = merge(cell(finger("X0"), finger("X1"), finger("X2", nets=nets)))
    assert sorted(multiplier(line) for line in devices(result)) == [1, 2]


def test_other_models_stay_apart():
    result = merge(cell(finger("X0"), finger("X1", model=PFET)))
    assert [multiplier(line) for line in devices(result)] == [1, 1]


def test_equal_values_written_differently_merge():
    result = merge(cell(finger("X0", w="1"), finger("X1", w="1.000"), finger("X2", w="1000m")))
    assert [multiplier(line) for line in devices(result)] == [3]


def test_an_instance_with_m_is_counted_by_its_m():
    result = merge(cell(finger("X0") + " m=3", finger("X1"), finger("X2", l="0.5") + " m=2"))
    assert sorted(multiplier(line) for line in devices(result)) == [2, 4]
    assert (result.before, result.after) == (6, 2)


def test_swapped_drain_and_source_merge_with_their_end_geometry():
    first = finger("X0", ad="0.4", pd="3.1")
    swapped = finger("X1", nets="b g a vss", **{"as": "0.4", "ps": "3.1"})
    assert [multiplier(line) for line in devices(merge(cell(first, swapped)))] == [2]


def test_swapped_drain_and_source_with_unswapped_geometry_stay_apart():
    first = finger("X0", ad="0.4", pd="3.1")
    swapped = finger("X1", nets="b g a vss", ad="0.4", pd="3.1")
    assert [multiplier(line) for line in devices(merge(cell(first, swapped)))] == [1, 1]


def test_capacitors_resistors_and_wiring_are_left_alone():
    mim = "X{} a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    poly = "X{} a b vss sky130_fd_pr__res_high_po_0p35 l=16.75"
    text = cell(mim.format(0), mim.format(1), poly.format(2), poly.format(3), "Cw0 a b 1.2e-15", "Cw1 a b 1.2e-15",
                "Rtie0 a b 1m")
    result = merge(text)
    assert result.text == text
    assert (result.before, result.after, result.wiring) == (4, 4, 3)


def test_fingers_of_two_cells_stay_apart():
    text = cell(finger("X0")) + cell(finger("X0")).replace("cut", "other")
    assert [multiplier(line) for line in devices(merge(text))] == [1, 1]


def test_continued_lines_are_joined():
    split = finger("X1").replace(" ad=", "\n+ ad=").replace(" w=", "\n+ w=")
    result = merge(cell(finger("X0"), split))
    assert devices(result) == [finger("X0") + " m=2"]


# refusals

@pytest.mark.parametrize("text, words", [
    (cell(finger("X0", model="sky130_fd_pr__nfet_01v8_lvt")), "no kit device"),
    (cell(finger("X0", model="my_switch")), "no kit device"),
    (cell(finger("X0", nets="a g b")), "3 terminals"),
    (cell(finger("X0") + " loose"), "bare word"),
    (cell(finger("X0", w="{2*wf}")), "not a plain number"),
    (cell(finger("X0", w="1u2")), "not a plain number"),
    (cell(finger("X0") + " w=2"), "given twice"),
    (cell(finger("X0") + " m=1.5"), "no whole count"),
    (cell(finger("X0") + " m=0"), "no whole count"),
    (cell(finger("X0").replace(" l=0.15", "")), "no w or no l"),
    (cell(finger("X0"), finger("X0")), "used twice"),
    (cell(finger("X0") + " $ dummy"), "inline comment"),
    (cell("M0 a g b vss nmos w=1 l=1"), "does not read"),
    (cell(".param wf=1", finger("X0")), "not read by the merge"),
    (cell("Cw0 a b"), "NAME NODE NODE VALUE"),
    (cell("Cw0 a b 1.2x"), "not a plain number"),
    ("+ w=1\n" + cell(finger("X0")), "continuation follows no element"),
    (".subckt cut a b g vss\n" + finger("X0") + "\n", "has no .ends"),
    (finger("X0") + "\n.ends cut\n", "closes no .subckt"),
])
def test_garbled_netlists_fail(text, words):
    with pytest.raises(MergeError, match=words):
        merge(text)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MergeError, match="cannot read"):
        merge_file(tmp_path / "absent.spice", tmp_path / "out.spice")


def test_a_file_with_no_device_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(cell("Cw0 a b 1e-15"))
    with pytest.raises(MergeError, match="no device"):
        merge_file(source, tmp_path / "out.spice")


def test_the_command_prints_both_counts(tmp_path, capsys):
    source = tmp_path / "cut.spice"
    source.write_text(cell(*(finger(f"X{n}") for n in range(3)), finger("X3", w="2")))
    assert main([str(source), str(tmp_path / "merged.spice")]) == 0
    assert "4 device instances before the merge, 2 after" in capsys.readouterr().out


def test_the_command_fails_on_a_garbled_netlist(tmp_path, capsys):
    source = tmp_path / "cut.spice"
    source.write_text(cell(finger("X0", nets="a g")))
    assert main([str(source), str(tmp_path / "merged.spice")]) == 1
    assert "terminals" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


# exactness on the extracted input gate, whose 102 fingers become 4 instances

RELTOL = 1e-4
VNTOL = 1e-6
ABSTOL = 1e-12

DECK = """\
merge exactness {label}
.include "{header}"
.include "{netlist}"
.option reltol={reltol} vntol={vntol} abstol={abstol}
xdut bot in g gb vdd vss int1_sw_in
vdd vdd 0 1.8
vss vss 0 0
{sources}
.control
set num_threads=1
{analysis}
.endc
.end
"""

# both gates half on, the plate pulled through a resistor, so every finger carries current
OPERATING = ("vin in 0 0.55\nvg g 0 1.3\nvgb gb 0 0.4\nrload bot far 20k\nvfar far 0 1.2",
             "op\nlet vbot = v(bot)\nlet iin = i(vin)\nprint vbot\nprint iin")
# p1 closes the gate onto Cin, then opens it while the input steps
TRANSIENT = ("vin in 0 pwl(0 0.3 100n 0.3 101n 1.3 300n 1.3 301n 0.3)\n"
             "vg g 0 pwl(0 0 20n 0 21n 1.8 250n 1.8 251n 0)\nvgb gb 0 pwl(0 1.8 20n 1.8 21n 0 250n 0 251n 1.8)\n"
             "cload bot 0 1.33p",
             "tran 0.1n 400n\n" + "\n".join(f"meas tran v{n} find v(bot) at={t}n" for n, t in
                                            enumerate((25, 40, 105, 120, 160, 249, 252, 310, 400))))
TRANSIENT_NAMES = [f"v{n}" for n in range(9)]


@pytest.fixture(scope="module")
def netlists():
    require("signoff")
    result = subprocess.run(["signoff", "extract", "signoff/integrator1.toml", "int1_sw_in"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    OUT.mkdir(parents=True, exist_ok=True)
    extracted = ROOT / "build" / "extracted" / "int1_sw_in.spice"
    merged = merge_file(extracted, OUT / "int1_sw_in.merged.spice")
    assert (merged.before, merged.after) == (102, 4)
    header = OUT / "header.spice"
    header.write_text(kit.header("tt", 27.0, 1.8))
    return header, {"extracted": extracted, "merged": OUT / "int1_sw_in.merged.spice"}


def simulate(header, netlist, label, sources, analysis):
    require("ngspice")
    deck = OUT / f"{label}.sp"
    deck.write_text(DECK.format(label=label, header=header, netlist=netlist, reltol=RELTOL, vntol=VNTOL,
                                abstol=ABSTOL, sources=sources, analysis=analysis))
    return run_ngspice(deck, OUT / f"{label}.log")


def agree(one, other, floor):
    return abs(one - other) <= RELTOL * max(abs(one), abs(other)) + floor


def test_merged_input_gate_keeps_its_operating_point(netlists):
    header, paths = netlists
    values = {name: read_values(simulate(header, path, f"op_{name}", *OPERATING), ["vbot", "iin"])
              for name, path in paths.items()}
    assert abs(values["extracted"]["iin"]) > 1e-6, values
    assert agree(values["extracted"]["vbot"], values["merged"]["vbot"], VNTOL), values
    assert agree(values["extracted"]["iin"], values["merged"]["iin"], ABSTOL), values


def test_merged_input_gate_keeps_its_transient(netlists):
    header, paths = netlists
    values = {name: read_values(simulate(header, path, f"tran_{name}", *TRANSIENT), TRANSIENT_NAMES)
              for name, path in paths.items()}
    # the plate must have followed the step, or the comparison proves nothing
    assert values["extracted"]["v4"] > 1.2, values
    worst = max(abs(values["extracted"][name] - values["merged"][name]) for name in TRANSIENT_NAMES)
    print(f"merged input gate: worst plate difference {worst:.3g} V over {len(TRANSIENT_NAMES)} times")
    for name in TRANSIENT_NAMES:
        assert agree(values["extracted"][name], values["merged"][name], VNTOL), (name, values)
