import json
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from humsig import __main__, corners, gmid, kit
from humsig.benches import read_values
from conftest import REFERENCE, ROOT, require

SLICE = ROOT / "tests" / "cases" / "gmid"
TINY = gmid.Grid(lengths=(0.5,), vgs=(0.6, 0.7, 0.8), vds=(0.5, 0.9), vsb=(0.0,))
TT = [("nfet_01v8", "tt", 27.0, 4.0), ("pfet_01v8", "tt", 27.0, 4.0)]

OP_DECK = """operating point of one finger
{header}
xm1 d g 0 b {model} l={l} w={w} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}
vg g 0 dc {vg}
vd d 0 dc {vd}
vb b 0 dc {vb}

.control
set num_threads=1
op
let id = @m.xm1.m{model}[id]
let gm = @m.xm1.m{model}[gm]
let gds = @m.xm1.m{model}[gds]
print id gm gds
.endc
.end
"""


@pytest.fixture(scope="module")
def nfet():
    return gmid.Table.load("nfet_01v8", "tt", 27, 2.0, folder=SLICE)


@pytest.fixture(scope="module")
def pfet():
    return gmid.Table.load("pfet_01v8", "tt", 27, 2.0, folder=SLICE)


def operating_point(folder, device, l, vgs, vds, vsb, width=2.0):
    require("ngspice")
    sign = gmid.POLARITY[device]
    deck = folder / "op.sp"
    deck.write_text(OP_DECK.format(header=kit.header("tt", 27).rstrip(), model=gmid.DEVICES[device], l=l, w=width,
                                   area=width * 0.29, perimeter=2 * (width + 0.29),
                                   vg=sign * vgs, vd=sign * vds, vb=-sign * vsb))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_values(result.stdout, ("id", "gm", "gds"))


def arrays_of(path):
    with np.load(path, allow_pickle=False) as archive:
        return {name: archive[name] for name in archive.files}


def rewrite(folder, name, arrays, **meta):
    changed = dict(arrays)
    if meta:
        changed["meta"] = np.array(json.dumps(dict(json.loads(str(arrays["meta"])), **meta)))
    path = folder / name
    np.savez(path, **changed)
    return path


# against ngspice

@pytest.mark.parametrize("device, l, vgs, vds, vsb, width", [
    ("nfet_01v8", 0.5, 0.7, 0.9, 0.0, 2.0),
    ("pfet_01v8", 1.0, 0.9, 0.5, 0.2, 2.0),
    # weak inversion, midway between two VGS points
    ("nfet_01v8", 0.5, 0.3125, 0.9, 0.0, 2.0),
    ("nfet_01v8", 0.5, 0.7, 0.9, 0.0, 4.0),
    ("pfet_01v8", 1.0, 0.9, 0.5, 0.2, 4.0),
])
def test_look_up_matches_ngspice(tmp_path, device, l, vgs, vds, vsb, width):
    table = gmid.Table.load(device, "tt", 27, width, folder=SLICE)
    point = table.at(l, vgs, vds, vsb)
    direct = operating_point(tmp_path, device, l, vgs, vds, vsb, width)
    print(device, width, point, direct)
    assert point.id == pytest.approx(direct["id"], rel=0.01)
    assert point.gm == pytest.approx(direct["gm"], rel=0.01)
    assert point.gds == pytest.approx(direct["gds"], rel=0.01)


@pytest.mark.parametrize("device, vgs", [("nfet_01v8", 0.7), ("pfet_01v8", 1.1)])
def test_finger_widths_read_their_own_bins(device, vgs):
    # one 4 um finger and two 2 um fingers differ by more than 5 % at the same bias, so neither table
    # stands in for the other
    narrow = gmid.Table.load(device, "tt", 27, 2.0, folder=SLICE).at(0.5, vgs, 0.9)
    wide = gmid.Table.load(device, "tt", 27, 4.0, folder=SLICE).at(0.5, vgs, 0.9)
    print(f"{device}: {narrow.id_w * 1e6:.4f} uA/um at 2 um, {wide.id_w * 1e6:.4f} uA/um at 4 um")
    assert abs(wide.id_w / narrow.id_w - 1) > 0.05


# look-up

def test_grid_point_is_stored_value(nfet):
    point = nfet.at(0.5, 0.7, 0.9, 0.0)
    column = list(nfet.grids["vgs_v"]).index(0.7)
    stored = {name: nfet.values[name][0, 0, 2, column] for name in gmid.QUANTITIES}
    for name, value in stored.items():
        assert getattr(point, name) == pytest.approx(value, rel=1e-12), name
    assert point.gm_id == pytest.approx(stored["gm"] / stored["id"], rel=1e-12)
    assert point.gm_gds == pytest.approx(stored["gm"] / stored["gds"], rel=1e-12)
    assert point.id_w == pytest.approx(stored["id"] / 2.0, rel=1e-12)


def test_current_goes_by_its_logarithm(nfet):
    low, high = nfet.at(0.5, 0.2, 0.9), nfet.at(0.5, 0.225, 0.9)
    middle = nfet.at(0.5, 0.2125, 0.9)
    assert high.id > 1.5 * low.id
    assert middle.id == pytest.approx(math.sqrt(low.id * high.id), rel=1e-12)
    assert middle.id < 0.99 * 0.5 * (low.id + high.id)
    assert middle.gm == pytest.approx(math.sqrt(low.gm * high.gm), rel=1e-12)
    assert middle.cgg == pytest.approx(0.5 * (low.cgg + high.cgg), rel=1e-12)

    strong = [nfet.at(0.5, vgs, 0.9) for vgs in (0.9, 0.9125, 0.925)]
    assert strong[0].id < strong[1].id < strong[2].id
    assert strong[0].vdsat < strong[1].vdsat < strong[2].vdsat


@pytest.mark.parametrize("axis, ends, middle", [
    ("l", (0.5, 1.0), 0.75),
    ("vds", (0.2, 0.5), 0.35),
    ("vsb", (0.0, 0.2), 0.1),
])
def test_between_grid_points(nfet, axis, ends, middle):
    bias = {"l": 0.5, "vgs": 0.8, "vds": 0.5, "vsb": 0.0}
    low, high, between = (nfet.at(**dict(bias, **{axis: value})) for value in (*ends, middle))
    assert between.id == pytest.approx(math.sqrt(low.id * high.id), rel=1e-12)
    assert between.vth == pytest.approx(0.5 * (low.vth + high.vth), rel=1e-12)
    assert between.cgs == pytest.approx(0.5 * (low.cgs + high.cgs), rel=1e-12)


@pytest.mark.parametrize("device, l, vds, vsb", [
    ("nfet_01v8", 0.5, 0.9, 0.0),
    ("nfet_01v8", 0.75, 0.35, 0.1),
    ("pfet_01v8", 1.0, 0.5, 0.2),
    ("pfet_01v8", 0.5, 0.9, 0.0),
])
@pytest.mark.parametrize("target", [25.0, 17.1, 12.0, 5.0])
def test_by_gm_id(device, l, vds, vsb, target):
    table = gmid.Table.load(device, "tt", 27, 2.0, folder=SLICE)
    point = table.by_gm_id(l, target, vds, vsb)
    assert table.at(l, point.vgs, vds, vsb).gm_id == pytest.approx(target, rel=0.005)
    assert point.gm_id == pytest.approx(target, rel=0.005)


def test_by_gm_id_takes_the_highest_vgs(pfet):
    # the pfet meets 17.1 S/A three times near threshold at L = 0.5 um
    vgs = pfet.grids["vgs_v"]
    ratio = np.array([pfet.at(0.5, value, 0.9).gm_id for value in vgs])
    crossings = np.flatnonzero(np.diff(np.sign(ratio - 17.1)))
    assert len(crossings) == 3
    assert pfet.by_gm_id(0.5, 17.1, 0.9).vgs > vgs[crossings[-1]]


def test_by_id_w(pfet):
    point = pfet.by_id_w(0.5, 0.1e-6, 0.5)
    assert pfet.at(0.5, point.vgs, 0.5).id_w == pytest.approx(0.1e-6, rel=1e-9)
    assert 0.8 < point.vgs < 1.0
    with pytest.raises(gmid.GmidError, match="ID/W = 1 A/um is outside"):
        pfet.by_id_w(0.5, 1.0, 0.5)


def test_gm_id_edges(nfet):
    vgs = nfet.grids["vgs_v"]
    ratio = [nfet.at(0.5, value, 0.9).gm_id for value in vgs]
    top, bottom = max(ratio), min(ratio)
    assert nfet.by_gm_id(0.5, top, 0.9).vgs == pytest.approx(vgs[int(np.argmax(ratio))], abs=1e-9)
    assert nfet.by_gm_id(0.5, bottom, 0.9).vgs == pytest.approx(vgs[-1], abs=1e-9)
    for target in (top * 1.001, bottom * 0.999):
        with pytest.raises(gmid.GmidError, match=r"gm/ID = \S+ S/A is outside the .* nfet_01v8 at L = 0.5 um"):
            nfet.by_gm_id(0.5, target, 0.9)


@pytest.mark.parametrize("key, inside, outside, name", [
    ("l", 0.5, 0.499, "L"), ("l", 1.0, 1.001, "L"),
    ("vgs", 0.0, -0.001, "VGS"), ("vgs", 1.95, 1.951, "VGS"),
    ("vds", 0.2, 0.199, "VDS"), ("vds", 0.9, 0.901, "VDS"),
    ("vsb", 0.0, -0.001, "VSB"), ("vsb", 0.2, 0.201, "VSB"),
])
def test_range_limits(nfet, key, inside, outside, name):
    bias = {"l": 0.5, "vgs": 0.7, "vds": 0.5, "vsb": 0.0}
    nfet.at(**dict(bias, **{key: inside}))
    with pytest.raises(gmid.GmidError, match=f"{name} = {outside:g} .* is outside the"):
        nfet.at(**dict(bias, **{key: outside}))
    if key != "vgs":
        del bias["vgs"]
        nfet.by_gm_id(gm_id=10.0, **dict(bias, **{key: inside}))
        with pytest.raises(gmid.GmidError, match=f"{name} = {outside:g} .* is outside the"):
            nfet.by_gm_id(gm_id=10.0, **dict(bias, **{key: outside}))


def test_undefined_ratios():
    point = gmid.Point(l=0.5, vgs=0.0, vds=0.0, vsb=0.0, width_um=2.0, id=0.0, gm=0.0, gds=0.0,
                       **{name: 1.0 for name in gmid.QUANTITIES if name not in ("id", "gm", "gds")})
    with pytest.raises(gmid.GmidError, match="gm/ID is undefined at ID = 0 A"):
        point.gm_id
    with pytest.raises(gmid.GmidError, match="gm/gds is undefined"):
        point.gm_gds


# table files

@pytest.mark.parametrize("width", gmid.SLICE_WIDTHS)
def test_slice_says_how_it_was_made(width):
    for device in gmid.DEVICES:
        table = gmid.Table.load(device, "tt", 27, width, folder=SLICE)
        assert table.meta["generated"] == "python -m humsig gmid-slice"
        assert table.meta["slice_of"] == f"{device}_tt_27_w{width:g}.npz"
        assert table.meta["width_um"] == width and table.meta["fingers"] == 1
        assert table.meta["format"] == gmid.FORMAT
        assert list(table.grids["l_um"]) == [0.5, 1.0]
    assert sum(path.stat().st_size for path in SLICE.glob("*.npz")) < 400e3


def test_missing_table(tmp_path):
    folder = tmp_path / "gmid"
    with pytest.raises(gmid.GmidError) as caught:
        gmid.Table.load("nfet_01v8", "ss", 125, 4.0, folder=folder)
    assert str(caught.value) == (f"no table for nfet_01v8 at ss, 125 C, 4 um fingers under {folder}: "
                                 "run `python -m humsig gmid DESIGN`")


@pytest.mark.parametrize("device, process, width, message", [
    ("nfet_nokit", "tt", 2.0, "unknown device 'nfet_nokit'"),
    ("nfet_01v8", "nokit", 2.0, "unknown process corner 'nokit'"),
    ("nfet_01v8", "tt", 0.419, "a finger of 0.419 um is narrower than the kit's least 0.42 um"),
    ("nfet_01v8", "tt", "4", "the finger width must be a finite number, not '4'"),
    ("nfet_01v8", "tt", float("nan"), "the finger width must be a finite number, not nan"),
    ("nfet_01v8", "tt", None, "the finger width must be a finite number, not None"),
])
def test_unknown_request(device, process, width, message):
    with pytest.raises(gmid.GmidError, match=re.escape(message)):
        gmid.Table.load(device, process, 27, width, folder=SLICE)


def test_least_width_is_a_request():
    # 0.42 um passes the request and only then finds no table
    with pytest.raises(gmid.GmidError, match="no table for nfet_01v8 at tt, 27 C, 0.42 um fingers"):
        gmid.Table.load("nfet_01v8", "tt", 27, 0.42, folder=SLICE)


@pytest.mark.parametrize("swept, wanted", [(2.0, 4.0), (4.0, 2.0)])
def test_table_of_another_width_is_refused(tmp_path, swept, wanted):
    for device in gmid.DEVICES:
        shutil.copy(gmid.table_path(device, "tt", 27, swept, SLICE), gmid.table_path(device, "tt", 27, wanted, tmp_path))
        with pytest.raises(gmid.GmidError, match=f"is swept at {swept:g} um fingers, not at the {wanted:g} um"):
            gmid.Table.load(device, "tt", 27, wanted, folder=tmp_path)


def test_width_tolerance(tmp_path):
    path = gmid.table_path("nfet_01v8", "tt", 27, 4.0, tmp_path)
    rewrite(tmp_path, path.name, arrays_of(gmid.table_path("nfet_01v8", "tt", 27, 4.0, SLICE)), width_um=4.0 + 0.5e-9)
    gmid.Table.load("nfet_01v8", "tt", 27, 4.0, folder=tmp_path)
    rewrite(tmp_path, path.name, arrays_of(gmid.table_path("nfet_01v8", "tt", 27, 4.0, SLICE)), width_um=4.0 + 2e-9)
    with pytest.raises(gmid.GmidError, match="is swept at 4 um fingers"):
        gmid.Table.load("nfet_01v8", "tt", 27, 4.0, folder=tmp_path)


def test_table_names_carry_the_width():
    assert gmid.table_name("pfet_01v8", "ss", -40, 4) == "pfet_01v8_ss_-40_w4"
    assert gmid.table_name("nfet_01v8", "tt", 27.0, 0.7) == "nfet_01v8_tt_27_w0.7"


def test_tables_for_every_width():
    chosen = corners.ci()
    keys = gmid.tables_for(chosen + chosen, (4.0, 2.0, 4.0))
    processes = {corner.devices for corner in chosen}
    assert len(keys) == 2 * 2 * len(processes)
    assert {key[3] for key in keys} == {2.0, 4.0}
    assert keys[0] == ("nfet_01v8", "tt", 27.0, 4.0)


def test_truncated_table(tmp_path):
    text = (SLICE / "nfet_01v8_tt_27_w2.npz").read_bytes()
    (tmp_path / "nfet_01v8_tt_27_w2.npz").write_bytes(text[: len(text) // 2])
    with pytest.raises(gmid.GmidError, match="is not a readable table"):
        gmid.Table.load("nfet_01v8", "tt", 27, 2.0, folder=tmp_path)


def test_garbled_table(tmp_path):
    arrays = arrays_of(SLICE / "nfet_01v8_tt_27_w2.npz")
    spoilt = dict(arrays, gm=arrays["gm"].copy())
    spoilt["gm"][0, 1, 2, 40] = np.nan
    cases = [
        (dict(spoilt), {}, "gm holds a value that is not finite"),
        (dict(arrays, cgg=arrays["cgg"][..., :-1]), {}, r"cgg has the shape \(2, 2, 3, 78\), not \(2, 2, 3, 79\)"),
        ({name: value for name, value in arrays.items() if name != "cgb"}, {}, "missing cgb"),
        (dict(arrays, extra=np.zeros(3)), {}, "unknown extra"),
        (dict(arrays, meta=np.array("{format: 1")), {}, "metadata is not a JSON record"),
        (dict(arrays), {"format": 0}, "of format 0, and this humsig reads format 1"),
        (dict(arrays), {"width_um": "2"}, "the metadata width_um is not a number"),
        (dict(arrays), {"width_um": None}, "the metadata width_um is not a number"),
    ]
    for changed, meta, message in cases:
        rewrite(tmp_path, "nfet_01v8_tt_27_w2.npz", changed, **meta)
        with pytest.raises(gmid.GmidError, match=message):
            gmid.Table.load("nfet_01v8", "tt", 27, 2.0, folder=tmp_path)


@pytest.mark.parametrize("name, device, process, temp, holds", [
    ("nfet_01v8_ss_125_w2.npz", "nfet_01v8", "ss", 125, "not nfet_01v8 at ss, 125 C"),
    ("nfet_01v8_tt_125_w2.npz", "nfet_01v8", "tt", 125, "not nfet_01v8 at tt, 125 C"),
    ("pfet_01v8_tt_27_w2.npz", "pfet_01v8", "tt", 27, "not pfet_01v8 at tt, 27 C"),
])
def test_table_of_another_sweep(tmp_path, name, device, process, temp, holds):
    shutil.copy(SLICE / "nfet_01v8_tt_27_w2.npz", tmp_path / name)
    with pytest.raises(gmid.GmidError, match=f"holds nfet_01v8 at tt, 27 C, {holds}"):
        gmid.Table.load(device, process, temp, 2.0, folder=tmp_path)


def test_save_and_read_back(tmp_path, nfet):
    path = tmp_path / "nfet_01v8_tt_27_w2.npz"
    nfet.save(path)
    again = gmid.Table.load("nfet_01v8", "tt", 27, 2.0, folder=tmp_path)
    assert again.meta == nfet.meta
    assert all(np.array_equal(again.values[name], nfet.values[name]) for name in gmid.QUANTITIES)
    assert not path.with_name(path.name + ".partial").exists()


def test_slice_off_the_grid(nfet):
    with pytest.raises(gmid.GmidError, match="L = 0.7 um is not on the grid"):
        nfet.slice(lengths=(0.7,), vds=(0.5,), vsb=(0.0,))


# raw files

RAW = """Title: raw test
Date: now
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(@m.xl0.msky130_fd_pr__nfet_01v8[id])\tcurrent
Values:
 0\t0.0
\t{first}
 1\t0.1
\t2.0e-9
"""


def test_raw_file(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW.format(first="1.0e-9"))
    (plot,), _ = gmid.read_raw(path, 1, 2)
    assert list(plot["@m.xl0.msky130_fd_pr__nfet_01v8[id]"]) == [1.0e-9, 2.0e-9]
    for first, message in (("nan", "not finite"), ("1.0e-9x", "not a number"), ("", "numbers, expected 6")):
        path.write_text(RAW.format(first=first))
        with pytest.raises(gmid.GmidError, match=message):
            gmid.read_raw(path, 1, 2)
    with pytest.raises(gmid.GmidError, match="holds 1 sweeps, not 2"):
        path.write_text(RAW.format(first="1.0e-9"))
        gmid.read_raw(path, 2, 2)
    with pytest.raises(gmid.GmidError, match="ngspice wrote no results"):
        gmid.read_raw(tmp_path / "none.raw", 1, 2)


# sweeps

@pytest.mark.parametrize("width", gmid.SLICE_WIDTHS)
def test_tiny_sweep(tmp_path, width):
    require("ngspice")
    seconds = gmid.sweep("nfet_01v8", "tt", 27, width, folder=tmp_path, grid=TINY)
    assert seconds > 0
    run = tmp_path / "runs" / f"nfet_01v8_tt_27_w{width:g}"
    deck = (run / "sweep.sp").read_text()
    assert "set num_threads=1" in deck
    assert f" w={width:g} nf=1 ad={width * 0.29:g} " in deck
    assert (run / "sweep.log").is_file() and not (run / "sweep.raw").exists()

    table = gmid.Table.load("nfet_01v8", "tt", 27, width, folder=tmp_path)
    assert table.meta["generated"] == "python -m humsig gmid DESIGN" and table.meta["model_checks"] == []
    assert table.meta["width_um"] == width
    assert list(table.grids["vgs_v"]) == [0.6, 0.7, 0.8]
    sliced_table = gmid.Table.load("nfet_01v8", "tt", 27, width, folder=SLICE)
    for vgs in TINY.vgs:
        swept, sliced = table.at(0.5, vgs, 0.9), sliced_table.at(0.5, vgs, 0.9)
        for name in ("id", "gm", "gds", "cgg", "cdb"):
            assert getattr(swept, name) == pytest.approx(getattr(sliced, name), rel=1e-4), name


def test_stale_tables_are_swept_again(tmp_path):
    require("ngspice")
    first = dict(gmid.sweep_all(TT, tmp_path, TINY, jobs=3))
    assert set(first) == set(TT) and all(seconds > 0 for seconds in first.values())
    assert all(seconds is None for seconds in dict(gmid.sweep_all(TT, tmp_path, TINY, jobs=2)).values())

    # the same devices at another width are other tables
    narrow = [key[:3] + (2.0,) for key in TT]
    assert not any(gmid.current(*key, folder=tmp_path, grid=TINY) for key in narrow)

    # a table older than the module, and one of another grid
    older = gmid.SOURCE.stat().st_mtime - 10
    os.utime(gmid.table_path(*TT[0], tmp_path), (older, older))
    again = dict(gmid.sweep_all(TT, tmp_path, TINY, jobs=2))
    assert again[TT[0]] is not None and again[TT[1]] is None
    wider = gmid.Grid(lengths=(0.5,), vgs=(0.6, 0.7, 0.8), vds=(0.5, 0.9, 1.2), vsb=(0.0,))
    assert all(seconds is not None for seconds in dict(gmid.sweep_all(TT, tmp_path, wider, jobs=1)).values())


def test_sweep_that_ngspice_cannot_run(tmp_path, monkeypatch):
    require("ngspice")
    monkeypatch.setitem(gmid.DEVICES, "nfet_01v8", "sky130_fd_pr__nfet_nokit")
    with pytest.raises(gmid.GmidError, match=r"ngspice failed on .*sweep.sp: .*unknown subckt"):
        gmid.sweep("nfet_01v8", "tt", 27, 4.0, folder=tmp_path, grid=TINY)
    assert "unknown subckt" in (tmp_path / "runs" / "nfet_01v8_tt_27_w4" / "sweep.log").read_text()
    assert not gmid.table_path("nfet_01v8", "tt", 27, 4.0, tmp_path).exists()


def test_uneven_vgs_grid():
    with pytest.raises(gmid.GmidError, match="evenly spaced"):
        gmid.deck("nfet_01v8", "tt", 27, 4.0, gmid.Grid(vgs=(0.0, 0.1, 0.3)))


@pytest.mark.parametrize("jobs, message", [("0", "jobs must be 1 to 3, not 0"), ("4", "jobs must be 1 to 3, not 4")])
def test_command_refuses_jobs_out_of_range(tmp_path, capsys, jobs, message):
    assert __main__.main(["gmid", str(REFERENCE), "--jobs", jobs, "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gmid").exists()


@pytest.mark.parametrize("old, new, message", [
    ("finger_um = 4.0\n", "", "missing key 'finger_um'"),
    ("finger_um = 4.0", 'finger_um = "four"', "'finger_um' must be a number"),
    ("finger_um = 4.0", "finger_um = 3.9", "finger_um = 3.9 is outside the plausible 4 to 10"),
])
def test_command_takes_the_widths_from_the_design(tmp_path, capsys, old, new, message):
    design = tmp_path / "design.toml"
    text = REFERENCE.read_text()
    assert old in text
    design.write_text(text.replace(old, new))
    assert __main__.main(["gmid", str(design), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gmid").exists()
