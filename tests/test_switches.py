import math

import pytest

from humsig import switches
from humsig.corners import Corner
from humsig.switches import resistance, schematic, sizing
from humsig.switches.sizing import Worst

from conftest import REFERENCE

TOP = switches.CELLS["int1_sw_top"]
GATE = switches.CELLS["int1_sw_in"]


@pytest.fixture(scope="module")
def targets():
    return switches.load(REFERENCE)


# design file

def test_loads_from_the_counted_units(targets):
    assert targets.cin_f == pytest.approx(1330.6e-15, rel=1e-3)
    assert targets.c1f_f == pytest.approx(2741.8e-15, rel=1e-3)
    assert targets.ranges["vcm_in_v"] == (0.28, 1.06)


def test_series_load_of_the_p2_switch(targets):
    series = 1330.6e-15 * (2741.8e-15 + 350e-15) / (1330.6e-15 + 2741.8e-15 + 350e-15)
    assert targets.load_f("int1_sw_p2") == pytest.approx(series, rel=1e-3)
    assert targets.limit_ohm(switches.CELLS["int1_sw_p2"]) == pytest.approx(
        1 / (2 * math.pi * 30e6 * series), rel=1e-3)


def test_rc_limits(targets):
    assert targets.limit_ohm(TOP) == pytest.approx(20e-9 / 1330.6e-15, rel=1e-3)
    reset = switches.CELLS["int1_sw_rout"]
    assert targets.limit_ohm(reset) == pytest.approx(92e-9 / (2741.8e-15 + 800e-15), rel=1e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[switches]", "[switched]"), "missing section"),
    (lambda text: text.replace("cmfb_rc_ns = 44.0\n", ""), "cmfb_rc_ns"),
    (lambda text: text.replace("p2_pole_hz = 30.0e6", "p2_pole_hz = 30.0"), "plausible"),
    (lambda text: text.replace("vcm_in_v = [0.28, 1.06]", "vcm_in_v = [1.06, 0.28]"), "rising"),
    (lambda text: text.replace("[switches]", "[switches"), "bad.toml"),
])
def test_bad_design_file_fails(tmp_path, reference_text, edit, message):
    path = tmp_path / "bad.toml"
    path.write_text(edit(reference_text))
    with pytest.raises(switches.SwitchError, match=message):
        switches.load(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(switches.SwitchError, match="cannot read"):
        switches.load(tmp_path / "none.toml")


# levels

def test_grid_holds_both_ends():
    points = resistance.grid(0.28, 1.06)
    assert len(points) >= 21
    assert points[0] == 0.28 and points[-1] == 1.06


def test_sweep_holds_the_single_levels(targets):
    levels = resistance.sweep_levels(targets.ranges)
    for level in (0.3, 0.8, 1.3, 0.07, 1.53, 1.06):
        assert level in levels
    assert levels == sorted(set(levels))


OFFSETS = (0.025, 0.075)
P2 = switches.CELLS["int1_sw_p2"]


def test_vcm_levels_stop_at_the_corner_vcm_in():
    levels = [0.2, 0.28, 0.5, 0.7, 1.06, 1.2]
    chosen = resistance.cell_levels(TOP, (0.28, 1.06), levels, 0.6, OFFSETS)
    assert chosen == [(0.28, 3), (0.5, 4), (pytest.approx(0.625), 0)]
    assert resistance.cell_levels(TOP, (0.28, 1.06), levels, 0.25, OFFSETS) == [(pytest.approx(0.275), 0)]


def test_vcm_point_may_lie_above_the_range():
    levels = [0.2, 0.28, 0.5, 0.7, 1.06, 1.2]
    chosen = resistance.cell_levels(P2, (0.28, 1.06), levels, 1.0625, OFFSETS)
    assert chosen == [(0.28, 3), (0.5, 4), (0.7, 5), (1.06, 6), (pytest.approx(1.1375), 1)]


def test_summing_switches_pass_the_higher_point():
    assert P2.above == 1 and switches.CELLS["int1_sw_chop"].above == 1
    assert TOP.above == 0 and switches.CELLS["int1_sw_rsum"].above == 0


def test_other_cells_pass_their_whole_range():
    levels = [0.2, 0.3, 0.8, 1.3, 1.4]
    assert resistance.cell_levels(GATE, (0.3, 1.3), levels, 0.5, OFFSETS) == [(0.3, 3), (0.8, 4), (1.3, 5)]


def test_vcm_levels_need_the_corner_vcm_in():
    with pytest.raises(switches.SwitchError, match="vcm_in"):
        resistance.cell_levels(TOP, (0.28, 1.06), [0.3, 0.5], None, OFFSETS)


# worst and least

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    entries = [(1200.0, "ss_cold", 0.32), (3400.0, "fs_hot_1v95", 1.06), (900.0, "tt", 0.67)][::order]
    assert sizing.worst(entries) == Worst(3400.0, "fs_hot_1v95", 1.06)


def test_worst_refuses_a_bad_value():
    with pytest.raises(switches.SwitchError):
        sizing.worst([(1000.0, "tt", 0.5), (float("nan"), "ss_hot", 0.5)])
    with pytest.raises(switches.SwitchError):
        sizing.worst([])


def test_least_fingers_at_and_just_past_the_limit():
    assert sizing.least_fingers(3000.0, 1000.0) == 3
    assert sizing.least_fingers(3000.3, 1000.0) == 4
    assert sizing.least_fingers(999.9, 1000.0) == 1
    with pytest.raises(switches.SwitchError, match="more than"):
        sizing.least_fingers(1e9, 1.0)


def _single(table_ohms):
    return {corner: {("n", width): [(0.5, ohm)] for width, ohm in rows.items()} for corner, rows in table_ohms.items()}


def test_single_pick_takes_the_least_width():
    table = _single({"tt": {1.0: 2000.0, 2.0: 900.0}, "ss_hot": {1.0: 3000.0, 2.0: 1400.0}})
    choice = sizing.pick_single(table, "n", (1.0, 2.0), 1500.0)
    assert choice.sizes == {"n": {"fingers": 1, "finger_um": 2.0, "l": 0.15}}
    assert choice.worst == Worst(1400.0, "ss_hot", 0.5)


def test_single_pick_just_past_the_target():
    table = _single({"tt": {2.0: 1500.0}, "ss_hot": {2.0: 1500.3}})
    assert sizing.pick_single(table, "n", (2.0,), 1500.0).sizes["n"]["fingers"] == 2
    table = _single({"tt": {2.0: 1500.0}, "ss_hot": {2.0: 1499.7}})
    assert sizing.pick_single(table, "n", (2.0,), 1500.0).sizes["n"]["fingers"] == 1


def test_single_pick_prefers_fewer_fingers_within_the_slack():
    # 3 x 1 um meets at 3 um, and 1 x 3.2 um is within the slack of it
    table = _single({"tt": {1.0: 2900.0, 3.2: 950.0}})
    assert sizing.pick_single(table, "n", (1.0, 3.2), 1000.0).sizes["n"] == {"fingers": 1, "finger_um": 3.2, "l": 0.15}
    table = _single({"tt": {1.0: 2900.0, 4.0: 950.0}})
    assert sizing.pick_single(table, "n", (1.0, 4.0), 1000.0).sizes["n"] == {"fingers": 3, "finger_um": 1.0, "l": 0.15}


def _gate(rows):
    return {"ss_cold": {("n", 1.0): [(level, n) for level, n, _ in rows],
                        ("p", 1.0): [(level, p) for level, _, p in rows]}}


def test_gate_pick_combines_both_devices():
    # one finger each: 1/(1/2000 + 1/2000) = 1000 ohm at both levels
    table = _gate([(0.3, 2000.0, 2000.0), (1.3, 2000.0, 2000.0)])
    choice = sizing.pick_gate(table, (1.0,), (1.0,), 1000.0)
    assert choice.sizes["n"]["fingers"] == 1 and choice.sizes["p"]["fingers"] == 1
    assert choice.worst.ohm == pytest.approx(1000.0)


def test_gate_pick_just_past_the_target():
    table = _gate([(0.3, 2000.0, 2000.6), (0.8, 1000.0, 1000.0)])
    choice = sizing.pick_gate(table, (1.0,), (1.0,), 1000.0)
    # one finger each reads 1000.15 ohm at 0.3 V, so both go to two
    assert choice.sizes["n"]["fingers"] == 2 and choice.sizes["p"]["fingers"] == 2
    assert choice.worst == Worst(pytest.approx(1000.15 / 2, rel=1e-4), "ss_cold", 0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_pick_finds_the_worst_level_in_both_orders(order):
    rows = [(0.3, 1000.0, 1e9), (0.8, 4000.0, 4000.0), (1.3, 1e9, 1200.0)][::order]
    choice = sizing.pick_gate(_gate(rows), (1.0,), (1.0,), 2500.0)
    assert choice.worst.level == 0.8
    assert choice.worst.ohm == pytest.approx(2000.0)


# kit

@pytest.mark.parametrize("kind", ["n", "p"])
def test_least_width_at_the_switch_length(kind):
    assert resistance.least_width_um(kind, 0.15) == pytest.approx(0.42)


def test_widths_start_at_the_least_width():
    assert sizing.widths("n")[0] == pytest.approx(0.42)
    assert max(sizing.widths("n")) <= 4.0


# deck and parser

def test_read_turns_currents_into_resistance():
    lines = ["vcmin = 6.7e-01"]
    for index in range(3):
        lines += [f"i_n_{index}_hi = {1e-6 + 1e-11:e}", f"i_n_{index}_lo = 1e-11"]
    vcm_in, ohms = resistance.read("\n".join(lines), ["n"], [0.3, 0.5])
    assert vcm_in == pytest.approx(0.67)
    assert ohms["n"] == pytest.approx([1000.0] * 3)


def test_read_caps_an_off_path():
    lines = ["vcmin = 0.5"] + [f"i_p_{index}_{edge} = 2e-11" for index in range(2) for edge in ("hi", "lo")]
    _, ohms = resistance.read("\n".join(lines), ["p"], [0.3])
    assert ohms["p"] == [1 / resistance.OFF_S] * 2


@pytest.mark.parametrize("text", [
    "vcmin = 0.5\ni_n_0_hi = 1e-6\ni_n_0_lo = 0\ni_n_1_hi = 1e-6",
    "vcmin = 0.5\ni_n_0_hi = 1e-6\ni_n_0_lo = 0\ni_n_1_hi = 1e-6\ni_n_1_lo = garbled",
    "vcmin = 0.5\ni_n_0_hi = 1e-6\ni_n_0_lo = 0\ni_n_1_hi = 1e-6\ni_n_1_lo = 0\ni_n_1_lo = 0",
    "",
])
def test_read_refuses_missing_or_garbled_output(text):
    with pytest.raises(switches.SwitchError):
        resistance.read(text, ["n"], [0.3])


def test_chopper_paths_go_by_clock():
    groups = resistance.states(switches.CELLS["int1_sw_chop"])
    assert groups == [(("ch",), [("pa", "inp", "gp"), ("na", "inn", "gn")]),
                      (("chb",), [("pb", "inp", "gn"), ("nb", "inn", "gp")])]


def test_gate_is_one_path_with_both_gates_on():
    assert resistance.states(GATE) == [(("g", "gb"), [("np", "bot", "in")])]
    lines, probes = resistance.instances(GATE, "c7", 1.6)
    assert probes == ["c7np"]
    assert "vc7g0_g c7g0_g 0 dc 1.6" in lines
    assert "vc7g0_gb c7g0_gb 0 dc 0" in lines
    assert lines[-1] == "xc70 lv c7m_np c7g0_g c7g0_gb vdd 0 int1_sw_in"


def test_deck_refuses_a_bad_probe_name():
    with pytest.raises(switches.SwitchError):
        resistance.deck("t", "", [], ["Bad-name"], [0.3], 1.8)


# schematic

def test_fingers_alternate_drain_and_source():
    lines = schematic.fingers("MN", "n", "top", "sum", "g", {"fingers": 3, "finger_um": 2.0, "l": 0.15})
    assert [line.split()[1:5] for line in lines] == [["top", "g", "sum", "vss"], ["sum", "g", "top", "vss"],
                                                     ["top", "g", "sum", "vss"]]
    assert all("w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" in line for line in lines)


def test_cell_ports_in_order(tmp_path):
    size = {"fingers": 2, "finger_um": 1.0, "l": 0.15}
    path = tmp_path / "int1_sw_in.spice"
    schematic.write(GATE, {"n": size, "p": size}, path, "humsig switches test")
    lines = path.read_text().splitlines()
    assert lines[0] == "* int1_sw_in, written by humsig switches test"
    assert lines[1] == ".subckt int1_sw_in bot in g gb vdd vss"
    assert sum("sky130_fd_pr__pfet_01v8" in line and " vdd " in line for line in lines) == 2
    assert lines[-1] == ".ends int1_sw_in"


def test_chopper_holds_four_devices():
    size = {"fingers": 2, "finger_um": 1.5, "l": 0.15}
    lines = schematic.cell_lines(switches.CELLS["int1_sw_chop"], {"n": size})
    assert lines[0] == ".subckt int1_sw_chop inp inn gp gn ch chb vss"
    assert len(lines) == 2 + 8
    assert "XMPB_0 inp chb gn vss" in "\n".join(lines)


def test_missing_size_fails():
    with pytest.raises(switches.SwitchError):
        schematic.cell_lines(GATE, {"n": {"fingers": 1, "finger_um": 1.0, "l": 0.15}})
    with pytest.raises(switches.SwitchError):
        schematic.fingers("MN", "n", "a", "b", "g", {"fingers": 0, "finger_um": 1.0, "l": 0.15})


# records

def test_sizes_file(tmp_path):
    entry = sizing.Sized("int1_sw_p2", {"n": {"fingers": 1, "finger_um": 2.8, "l": 0.15}},
                         Worst(5141.0, "fs_hot_1v95", 1.06), Worst(5141.0, "fs_hot_1v95", 1.06),
                         5703.0, 930.3e-15, 30e6, True)
    assert entry.margin_pct == pytest.approx((5703.0 / 5141.0 - 1) * 100)
    assert entry.pole_hz == pytest.approx(1 / (2 * math.pi * 5141.0 * 930.3e-15))
    path = tmp_path / "int1_switches.toml"
    sizing.write_sizes([entry], {"tt": 0.67}, path, "designs/reference.toml")
    text = path.read_text()
    assert text.startswith("# written by humsig switches from designs/reference.toml; rerun it rather than editing")
    assert 'n = {fingers = 1, finger_um = 2.8, l = 0.15}' in text
    assert 'worst_corner = "fs_hot_1v95"' in text
    assert "target_p2_pole_hz = 3e+07" in text


@pytest.mark.parametrize("order", [1, -1])
def test_series_worst_in_both_orders(order):
    entries = [("ss_cold", 29.7e3, 0.3e3), ("fs_hot_1v95", 0.1e3, 14.0e3)][::order]
    found = sizing.series_worst(entries)
    assert found.corner == "ss_cold"
    assert found.ohm == pytest.approx(30.0e3)


def results_for(ohm_in, ohm_top, levels):
    rows = {"int1_sw_in": {"bot-in": [ohm_in] * (len(levels) + 1)},
            "int1_sw_top": {"top-vcm_in": [ohm_top] * (len(levels) + 1)}}
    return [(0.67, rows)]


@pytest.mark.parametrize("total_ns, good", [(44.99, True), (45.01, False)])
def test_sampling_just_past_its_target(targets, total_ns, good):
    levels = resistance.sweep_levels(targets.ranges)
    corner = Corner("tt", "tt", 27.0, 1.8)
    ohm_in = 40e-9 / targets.cin_f
    ohm_top = (total_ns - 40) * 1e-9 / targets.cin_f
    results = results_for(ohm_in, ohm_top, levels)
    if good:
        rc_ns, name = sizing.sampling(targets, levels, [corner], results)
        assert rc_ns == pytest.approx(total_ns)
        assert name == "tt"
    else:
        with pytest.raises(switches.SwitchError, match="in series"):
            sizing.sampling(targets, levels, [corner], results)
