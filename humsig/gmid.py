import json
import math
import os
import re
import subprocess
import time
import zipfile
import zlib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from operator import attrgetter
from pathlib import Path

import numpy as np

from . import kit

FORMAT = 1
FOLDER = Path("build") / "gmid"
SLICE_FOLDER = Path("tests") / "cases" / "gmid"
COMMAND = "python -m humsig gmid DESIGN"
SLICE_COMMAND = "python -m humsig gmid-slice"
SOURCE = Path(__file__).resolve()
TIME_LIMIT_S = 600

DEVICES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
# pfet tables hold magnitudes (VSG, VSD, VBS and the current out of the drain)
POLARITY = {"nfet_01v8": 1.0, "pfet_01v8": -1.0}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# each table holds one finger of the width that it is swept at
FINGERS = 1
# the kit's least nfet_01v8 and pfet_01v8 width
MIN_WIDTH_UM = 0.42

# ngspice runs side by side, each on one thread
MAX_JOBS = 3

# the kit's subcircuits default ad, as, pd and ps to zero, which drops the junction
# capacitance, so the diffusions are given as xschem's sky130 symbols draw them
DIFFUSION_UM = 0.29

LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
VGS_V = tuple(round(0.025 * step, 3) for step in range(79))
VDS_V = (0.0, 0.025) + tuple(round(0.05 * step, 3) for step in range(1, 40))
VSB_V = (0.0, 0.1, 0.2, 0.4, 0.8)

QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdb", "csb")
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb",
              "cgso", "cgdo", "cgbo", "capbd", "capbs")
AXES = ("l_um", "vsb_v", "vds_v", "vgs_v")
LABELS = {"l_um": ("L", "um"), "vsb_v": ("VSB", "V"), "vds_v": ("VDS", "V"), "vgs_v": ("VGS", "V")}
SLICE = {"lengths": (0.5, 1.0), "vds": (0.2, 0.5, 0.9), "vsb": (0.0, 0.2)}
# the OTA's finger width and the next model bin down
SLICE_WIDTHS = (2.0, 4.0)

# these go by their logarithm along every axis, because weak inversion is exponential in VGS
# and in the threshold, which moves with L and VSB
LOGARITHMIC = ("id", "gm", "gds", "gmbs")

# grid values are matched to this, in um or V
TOLERANCE = 1e-9

_PROBLEM = re.compile(r"\b(error|fatal|warning)\b|singular matrix|timestep too small|not available|failed",
                      re.IGNORECASE)
_WRAPPED = re.compile(r"[iv]\((@.+)\)")
_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


class GmidError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple = LENGTHS_UM
    vgs: tuple = VGS_V
    vds: tuple = VDS_V
    vsb: tuple = VSB_V

    def axes(self):
        return dict(zip(AXES, (self.lengths, self.vsb, self.vds, self.vgs)))


GRID = Grid()


@dataclass(frozen=True)
class Point:
    l: float
    vgs: float
    vds: float
    vsb: float
    width_um: float
    id: float
    gm: float
    gds: float
    gmbs: float
    vth: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float

    @property
    def gm_id(self):
        if self.id <= 0:
            raise GmidError(f"gm/ID is undefined at ID = {self.id:.3g} A ({self._bias()})")
        return self.gm / self.id

    @property
    def gm_gds(self):
        if self.gds <= 0:
            raise GmidError(f"gm/gds is undefined at gds = {self.gds:.3g} S ({self._bias()})")
        return self.gm / self.gds

    @property
    def id_w(self):
        return self.id / self.width_um

    def _bias(self):
        return f"L = {self.l:g} um, VGS = {self.vgs:g} V, VDS = {self.vds:g} V, VSB = {self.vsb:g} V"


def table_name(device, process, temp, width_um):
    return f"{device}_{process}_{float(temp):g}_w{float(width_um):g}"


def table_path(device, process, temp, width_um, folder=FOLDER):
    return Path(folder) / f"{table_name(device, process, temp, width_um)}.npz"


def _check_request(device, process, width_um):
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r} (the tables hold {', '.join(DEVICES)})")
    if process not in PROCESSES:
        raise GmidError(f"unknown process corner {process!r} (the tables hold {', '.join(PROCESSES)})")
    width = _finite_number(width_um, "the finger width")
    if width < MIN_WIDTH_UM - TOLERANCE:
        raise GmidError(f"a finger of {width:g} um is narrower than the kit's least {MIN_WIDTH_UM:g} um")
    return width


def settings(device, process, temp, width_um):
    """Metadata that a table must carry to count as swept at the present settings."""
    width = _check_request(device, process, width_um)
    try:
        root = str(kit.pdk_root())
    except kit.KitError as error:
        raise GmidError(str(error)) from None
    return {
        "format": FORMAT,
        "device": device,
        "model": DEVICES[device],
        "process": process,
        "temp": float(temp),
        "width_um": width,
        "fingers": FINGERS,
        "diffusion_um": DIFFUSION_UM,
        "kit": root,
    }


def tables_for(corner_list, widths):
    keys = []
    for width in widths:
        for corner in corner_list:
            process, temp = corner.devices
            keys += [(device, process, float(temp), float(width)) for device in DEVICES]
    return list(dict.fromkeys(keys))


# sweep

def _number(value):
    return f"{value:.6g}"


def deck(device, process, temp, width_um, grid=GRID):
    width = _check_request(device, process, width_um)
    model = DEVICES[device]
    sign = POLARITY[device]
    vgs = np.asarray(grid.vgs, dtype=float)
    steps = np.diff(vgs)
    if len(vgs) < 2 or steps[0] <= 0 or not np.allclose(steps, steps[0], atol=TOLERANCE):
        raise GmidError("the VGS grid must hold two or more evenly spaced, rising values")
    try:
        header = kit.header(process, temp)
    except kit.KitError as error:
        raise GmidError(str(error)) from None

    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    lines = [f"gm/ID sweep of {model} at {process}, {float(temp):g} C, {width:g} um fingers", header.rstrip()]
    for index, length in enumerate(grid.lengths):
        lines.append(f"xl{index} d g 0 b {model} l={_number(length)} w={_number(width)} nf={FINGERS} "
                     f"ad={_number(area)} as={_number(area)} pd={_number(perimeter)} ps={_number(perimeter)}")
    lines += ["vg g 0 dc 0", "vd d 0 dc 0", "vb b 0 dc 0", "", ".control", "set num_threads=1",
              "set filetype=ascii", "set appendwrite"]
    saved = [f"@m.xl{index}.m{model}[{name}]" for index in range(len(grid.lengths)) for name in PARAMETERS]
    lines.append("save v(g) v(d) v(b) " + " ".join(saved))

    # pfet biases are magnitudes, so its gate, drain and bulk go the other way
    sweep_line = f"dc vg {_number(sign * vgs[0])} {_number(sign * vgs[-1])} {_number(sign * steps[0])}"
    for vsb in grid.vsb:
        lines.append(f"alter vb dc={_number(-sign * vsb)}")
        for vds in grid.vds:
            lines += [f"alter vd dc={_number(sign * vds)}", sweep_line, "write sweep.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _model_checks(text):
    """BSIM4 model-check warnings, each under its 'Checking parameters' line, apart from the other lines."""
    checks, others, model = [], [], None
    for line in (raw.strip() for raw in text.splitlines()):
        if line.startswith("Checking parameters for BSIM"):
            model = line.rsplit(" ", 1)[-1]
        elif model and line.startswith("Warning:"):
            checks.append(f"{model}: {line.removeprefix('Warning:').strip()}")
            continue
        elif line:
            model = None
        others.append(line)
    return list(dict.fromkeys(checks)), others


def run_ngspice(deck_path, log, temp=None):
    """Run a deck in batch mode and return the kit's model-check warnings that it printed."""
    # ngspice takes its thread count from OpenMP as well as from num_threads in the deck
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=environment,
                                capture_output=True, text=True, errors="replace", timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise GmidError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice did not finish {deck_path} within {TIME_LIMIT_S} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)

    # the kit's ss and ff cards trip BSIM4's parameter checks (a negative eta0, a2 above 1), which
    # ngspice reports and clamps. Those are kept in the table, and any other warning stops the run.
    checks, others = _model_checks(text)
    problems = [line for line in others if _PROBLEM.search(line)]
    if temp is not None:
        problems += [line for line in others if (match := _TEMP.match(line)) and abs(float(match[1]) - temp) > 1e-6]
    if result.returncode != 0 or problems:
        cause = "; ".join(problems[:3]) if problems else f"exit status {result.returncode}"
        raise GmidError(f"ngspice failed on {deck_path}: {cause} (log in {log})")
    return checks


def read_raw(path, plots, points):
    """Every plot of an ascii raw file as a dict of arrays by vector name."""
    try:
        text = path.read_text()
    except OSError as error:
        raise GmidError(f"ngspice wrote no results to {path} ({error.strerror})") from None
    blocks = text.split("Title: ")[1:]
    if len(blocks) != plots:
        raise GmidError(f"{path} holds {len(blocks)} sweeps, not {plots}")

    found, version = [], None
    for number, block in enumerate(blocks, 1):
        where = f"{path}, sweep {number}"
        head, marker, body = block.partition("\nValues:\n")
        if not marker:
            raise GmidError(f"{where}: no values")
        fields, names = {}, []
        for line in head.splitlines()[1:]:
            if line.startswith("\t"):
                parts = line.split("\t")
                if len(parts) != 4:
                    raise GmidError(f"{where}: cannot read the variable line {line.strip()!r}")
                match = _WRAPPED.fullmatch(parts[2])
                names.append(match.group(1) if match else parts[2])
            else:
                key, colon, value = line.partition(":")
                if not colon:
                    raise GmidError(f"{where}: cannot read the header line {line!r}")
                fields[key.strip()] = value.strip()
        if fields.get("Flags") != "real":
            raise GmidError(f"{where}: the values are not real numbers ({fields.get('Flags')})")
        if fields.get("No. Variables") != str(len(names)) or fields.get("No. Points") != str(points):
            raise GmidError(f"{where}: {fields.get('No. Points')} points of {fields.get('No. Variables')} "
                            f"variables, expected {points} of {len(names)}")
        if len(set(names)) != len(names):
            raise GmidError(f"{where}: a variable is named twice")
        version = fields.get("Command", version)

        words = body.split()
        if len(words) != points * (len(names) + 1):
            raise GmidError(f"{where}: {len(words)} numbers, expected {points * (len(names) + 1)}")
        try:
            table = np.array(words, dtype=float).reshape(points, len(names) + 1)
        except ValueError:
            raise GmidError(f"{where}: a value is not a number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise GmidError(f"{where}: the point numbers are out of order")
        if not np.all(np.isfinite(table)):
            raise GmidError(f"{where}: ngspice wrote a value that is not finite")
        found.append(dict(zip(names, table[:, 1:].T)))
    return found, version


def _collect(device, grid, plots):
    model = DEVICES[device]
    sign = POLARITY[device]
    shape = (len(grid.lengths), len(grid.vsb), len(grid.vds), len(grid.vgs))
    raw = {name: np.empty(shape) for name in PARAMETERS}
    vgs = np.asarray(grid.vgs, dtype=float)
    for index in range(shape[1] * shape[2]):
        bulk, drain = divmod(index, shape[2])
        vectors = plots[index]
        biases = {"v(g)": sign * vgs, "v(d)": sign * grid.vds[drain], "v(b)": -sign * grid.vsb[bulk]}
        for name, wanted in biases.items():
            if name not in vectors:
                raise GmidError(f"sweep {index + 1} holds no {name}")
            if not np.allclose(vectors[name], wanted, rtol=0, atol=1e-6):
                raise GmidError(f"sweep {index + 1}: {name} is not at the grid's biases")
        for length in range(shape[0]):
            for name in PARAMETERS:
                vector = f"@m.xl{length}.m{model}[{name}]"
                if vector not in vectors:
                    raise GmidError(f"sweep {index + 1} holds no {vector}")
                raw[name][length, bulk, drain] = vectors[vector]

    # ngspice gives the intrinsic gate capacitances as dQg/dV and keeps the overlaps apart
    return {
        "id": raw["id"], "gm": raw["gm"], "gds": raw["gds"], "gmbs": raw["gmbs"],
        "vth": raw["vth"], "vdsat": raw["vdsat"],
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": raw["cgso"] - raw["cgs"],
        "cgd": raw["cgdo"] - raw["cgd"],
        "cgb": raw["cgbo"] - raw["cgb"],
        "cdb": raw["capbd"],
        "csb": raw["capbs"],
    }


def sweep(device, process, temp, width_um, folder=FOLDER, grid=GRID):
    """Sweep one table into folder and return the seconds it took."""
    start = time.perf_counter()
    meta = settings(device, process, temp, width_um)
    text = deck(device, process, temp, width_um, grid)
    run = Path(folder) / "runs" / table_name(device, process, temp, width_um)
    run.mkdir(parents=True, exist_ok=True)
    deck_path, log, raw = run / "sweep.sp", run / "sweep.log", run / "sweep.raw"

    # the deck appends to sweep.raw, so an old one must go first
    raw.unlink(missing_ok=True)
    deck_path.write_text(text)
    checks = run_ngspice(deck_path, log, float(temp))
    plots, version = read_raw(raw, len(grid.vsb) * len(grid.vds), len(grid.vgs))
    try:
        values = _collect(device, grid, plots)
    except GmidError as error:
        raise GmidError(f"{raw}: {error}") from None
    # the table holds every value, and a full raw file is some 65 MB
    raw.unlink()

    seconds = time.perf_counter() - start
    meta.update(generated=COMMAND, ngspice=version or "", seconds=round(seconds, 2), model_checks=checks)
    path = table_path(device, process, temp, width_um, folder)
    grids = {axis: np.asarray(points, dtype=float) for axis, points in grid.axes().items()}
    Table(meta, grids, values, source=str(path)).save(path)
    return seconds


def current(device, process, temp, width_um, folder=FOLDER, grid=GRID):
    """Whether the table on disk is newer than this module and swept at the present settings."""
    path = table_path(device, process, temp, width_um, folder)
    try:
        if path.stat().st_mtime <= SOURCE.stat().st_mtime:
            return False
        table = Table.read(path)
    except (OSError, GmidError):
        return False
    wanted = settings(device, process, temp, width_um)
    if any(table.meta.get(key) != value for key, value in wanted.items()):
        return False
    return all(np.array_equal(table.grids[axis], np.asarray(values, dtype=float))
               for axis, values in grid.axes().items())


def sweep_all(keys, folder=FOLDER, grid=GRID, jobs=None):
    """Sweep every stale table of keys side by side, yielding each key with its seconds (None if current)."""
    jobs = min(MAX_JOBS, len(os.sched_getaffinity(0))) if jobs is None else jobs
    if not 1 <= jobs <= MAX_JOBS:
        raise GmidError(f"jobs must be 1 to {MAX_JOBS}, not {jobs}")
    stale = []
    for key in dict.fromkeys(keys):
        if current(*key, folder=folder, grid=grid):
            yield key, None
        else:
            stale.append(key)
    if not stale:
        return

    with ProcessPoolExecutor(max_workers=min(jobs, len(stale))) as pool:
        futures = {pool.submit(sweep, *key, folder, grid): key for key in stale}
        try:
            for future in as_completed(futures):
                yield futures[future], future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def write_slice(widths, folder=FOLDER, out=SLICE_FOLDER, process="tt", temp=27.0):
    paths = []
    for width in widths:
        for device in DEVICES:
            part = Table.load(device, process, temp, width, folder).slice(**SLICE)
            path = table_path(device, process, temp, width, out)
            part.save(path)
            paths.append(path)
    return paths


# look-up

def _finite_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GmidError(f"{what} must be a finite number, not {value!r}")
    return float(value)


class Table:
    def __init__(self, meta, grids, values, source="table"):
        self.source = source
        self.meta = dict(meta)
        self._check_meta()
        self.grids = {}
        for axis in AXES:
            grid = np.asarray(grids[axis], dtype=float)
            if grid.ndim != 1 or len(grid) < (2 if axis == "vgs_v" else 1):
                raise GmidError(f"{source}: the {axis} grid has the wrong shape {grid.shape}")
            if not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
                raise GmidError(f"{source}: the {axis} grid must hold finite, rising values")
            self.grids[axis] = grid
        shape = tuple(len(self.grids[axis]) for axis in AXES)
        self.values = {}
        for name in QUANTITIES:
            array = np.asarray(values[name], dtype=float)
            if array.shape != shape:
                raise GmidError(f"{source}: {name} has the shape {array.shape}, not {shape}")
            if not np.all(np.isfinite(array)):
                raise GmidError(f"{source}: {name} holds a value that is not finite")
            self.values[name] = array

    def _check_meta(self):
        meta = self.meta
        if meta.get("format") != FORMAT:
            raise GmidError(f"{self.source} is of format {meta.get('format')!r}, and this humsig reads format "
                            f"{FORMAT}: run `{COMMAND}`")
        if meta.get("device") not in DEVICES or meta.get("process") not in PROCESSES:
            raise GmidError(f"{self.source} names no known device and process corner")
        for key in ("temp", "width_um"):
            if isinstance(meta.get(key), bool) or not isinstance(meta.get(key), (int, float)) \
                    or not math.isfinite(meta[key]):
                raise GmidError(f"{self.source}: the metadata {key} is not a number")
        if meta["width_um"] <= 0:
            raise GmidError(f"{self.source}: the finger width must be positive")
        for key in ("kit", "generated"):
            if not isinstance(meta.get(key), str):
                raise GmidError(f"{self.source}: the metadata holds no {key}")

    @property
    def device(self):
        return self.meta["device"]

    @property
    def process(self):
        return self.meta["process"]

    @property
    def temp(self):
        return float(self.meta["temp"])

    @property
    def width_um(self):
        return float(self.meta["width_um"])

    def describe(self):
        return f"the {self.device} table at {self.process}, {self.temp:g} C, {self.width_um:g} um fingers"

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {name: archive[name] for name in archive.files}
        except FileNotFoundError:
            raise GmidError(f"no table at {path}: run `{COMMAND}`") from None
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise GmidError(f"{path} is not a readable table ({error}): run `{COMMAND}`") from None

        wanted = {"meta", *AXES, *QUANTITIES}
        missing, extra = wanted - arrays.keys(), arrays.keys() - wanted
        if missing or extra:
            parts = [f"missing {', '.join(sorted(missing))}"] if missing else []
            parts += [f"unknown {', '.join(sorted(extra))}"] if extra else []
            raise GmidError(f"{path} does not hold the arrays of a table ({'; '.join(parts)}): run `{COMMAND}`")
        meta = arrays["meta"]
        try:
            if meta.ndim != 0 or meta.dtype.kind != "U":
                raise ValueError
            meta = json.loads(str(meta))
            if not isinstance(meta, dict):
                raise ValueError
        except ValueError:
            raise GmidError(f"{path}: the metadata is not a JSON record: run `{COMMAND}`") from None
        for name in (*AXES, *QUANTITIES):
            if arrays[name].dtype.kind not in "fi":
                raise GmidError(f"{path}: {name} is not numeric")
        return cls(meta, arrays, arrays, source=str(path))

    @classmethod
    def load(cls, device, process, temp, width_um, folder=FOLDER):
        width = _check_request(device, process, width_um)
        temp = _finite_number(temp, "the temperature")
        path = table_path(device, process, temp, width, folder)
        if not path.is_file():
            raise GmidError(f"no table for {device} at {process}, {temp:g} C, {width:g} um fingers under {folder}: "
                            f"run `{COMMAND}`")
        table = cls.read(path)
        if (table.device, table.process) != (device, process) or abs(table.temp - temp) > TOLERANCE:
            raise GmidError(f"{path} holds {table.device} at {table.process}, {table.temp:g} C, "
                            f"not {device} at {process}, {temp:g} C: run `{COMMAND}`")

        # the kit's bin follows the finger width, so a table of another width reads the wrong model
        if abs(table.width_um - width) > TOLERANCE:
            raise GmidError(f"{path} is swept at {table.width_um:g} um fingers, not at the {width:g} um "
                            f"of the device it is read for: run `{COMMAND}`")
        return table

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)

        # written aside and moved, so that a stopped run never leaves half a table
        partial = path.with_name(path.name + ".partial")
        with open(partial, "wb") as handle:
            np.savez_compressed(handle, meta=np.array(json.dumps(self.meta, sort_keys=True)),
                                **self.grids, **self.values)
        os.replace(partial, path)

    def slice(self, lengths, vds, vsb):
        picks = {}
        for axis, wanted in (("l_um", lengths), ("vsb_v", vsb), ("vds_v", vds)):
            grid = self.grids[axis]
            picks[axis] = []
            for value in wanted:
                hits = np.flatnonzero(np.abs(grid - value) <= TOLERANCE)
                if len(hits) != 1:
                    name, unit = LABELS[axis]
                    raise GmidError(f"{name} = {value:g} {unit} is not on the grid of {self.describe()}")
                picks[axis].append(int(hits[0]))
        picks["vgs_v"] = list(range(len(self.grids["vgs_v"])))
        grids = {axis: self.grids[axis][picks[axis]] for axis in AXES}
        values = {name: self.values[name][np.ix_(*(picks[axis] for axis in AXES))] for name in QUANTITIES}
        meta = dict(self.meta, generated=SLICE_COMMAND, slice_of=Path(self.source).name)
        return Table(meta, grids, values, source=f"slice of {self.source}")

    def _weights(self, axis, value):
        name, unit = LABELS[axis]
        value = _finite_number(value, name)
        grid = self.grids[axis]
        if value < grid[0] - TOLERANCE or value > grid[-1] + TOLERANCE:
            raise GmidError(f"{name} = {value:g} {unit} is outside the {grid[0]:g} {unit} to {grid[-1]:g} {unit} "
                            f"of {self.describe()}")
        if len(grid) == 1:
            return np.array([0]), np.array([1.0])
        lower = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
        fraction = min(max((value - grid[lower]) / (grid[lower + 1] - grid[lower]), 0.0), 1.0)
        return np.array([lower, lower + 1]), np.array([1.0 - fraction, fraction])

    def _bias(self, l, vds, vsb):
        return [self._weights(axis, value) for axis, value in (("l_um", l), ("vsb_v", vsb), ("vds_v", vds))]

    def _reduce(self, name, bias, columns):
        """Values at the requested L, VSB and VDS for the given VGS columns of the grid."""
        (lengths, length_weights), (bulks, bulk_weights), (drains, drain_weights) = bias
        block = self.values[name][np.ix_(lengths, bulks, drains, columns)]
        linear = np.einsum("abcg,a,b,c->g", block, length_weights, bulk_weights, drain_weights)
        if name not in LOGARITHMIC:
            return linear
        positive = np.all(block > 0, axis=(0, 1, 2))
        logs = np.einsum("abcg,a,b,c->g", np.log(np.where(block > 0, block, 1.0)),
                         length_weights, bulk_weights, drain_weights)
        return np.where(positive, np.exp(logs), linear)

    def _value(self, name, bias, vgs_weights):
        columns, (_, fraction) = vgs_weights
        low, high = self._reduce(name, bias, columns)
        if name in LOGARITHMIC and low > 0 and high > 0:
            return float(low * (high / low) ** fraction)
        return float(low + fraction * (high - low))

    def at(self, l, vgs, vds, vsb=0.0):
        bias = self._bias(l, vds, vsb)
        vgs_weights = self._weights("vgs_v", vgs)
        values = {name: self._value(name, bias, vgs_weights) for name in QUANTITIES}
        return Point(l=float(l), vgs=float(vgs), vds=float(vds), vsb=float(vsb), width_um=self.width_um, **values)

    def _solve(self, l, vds, vsb, curve, first, target, measure):
        # the highest VGS interval that holds the target, then bisection on the interpolated curve
        holds = [index for index in range(first, len(curve) - 1)
                 if min(curve[index], curve[index + 1]) <= target <= max(curve[index], curve[index + 1])]
        if not holds:
            return None
        vgs = self.grids["vgs_v"]
        low, high = vgs[holds[-1]], vgs[holds[-1] + 1]
        start = measure(self.at(l, low, vds, vsb)) - target
        for _ in range(60):
            if start == 0:
                break
            middle = 0.5 * (low + high)
            if (measure(self.at(l, middle, vds, vsb)) - target > 0) == (start > 0):
                low = middle
            else:
                high = middle
        return self.at(l, low, vds, vsb)

    def _where(self, l, vds, vsb):
        return f"{self.device} at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, {self.process}, {self.temp:g} C"

    def by_gm_id(self, l, gm_id, vds, vsb=0.0):
        target = _finite_number(gm_id, "gm/ID")
        bias = self._bias(l, vds, vsb)
        columns = np.arange(len(self.grids["vgs_v"]))
        drain = self._reduce("id", bias, columns)
        gm = self._reduce("gm", bias, columns)
        positive = drain > 0
        if positive.sum() < 2:
            raise GmidError(f"{self._where(l, vds, vsb)} carries no current to take gm/ID of")
        ratio = np.full(len(drain), -np.inf)
        ratio[positive] = gm[positive] / drain[positive]

        # gm/ID falls from its weak-inversion peak, but the pfet cards put a small bump in it near
        # threshold. Where a target is met more than once, the highest VGS is taken.
        peak = int(np.argmax(ratio))
        reached = ratio[peak:][np.isfinite(ratio[peak:])]
        point = None
        if reached.min() <= target <= ratio[peak]:
            point = self._solve(l, vds, vsb, ratio, peak, target, attrgetter("gm_id"))
        if point is None:
            raise GmidError(f"gm/ID = {target:g} S/A is outside the {reached.min():.4g} to {ratio[peak]:.4g} S/A "
                            f"that {self._where(l, vds, vsb)} reaches")
        return point

    def by_id_w(self, l, id_w, vds, vsb=0.0):
        target = _finite_number(id_w, "ID/W") * self.width_um
        bias = self._bias(l, vds, vsb)
        drain = self._reduce("id", bias, np.arange(len(self.grids["vgs_v"])))
        point = None
        if target > 0:
            point = self._solve(l, vds, vsb, drain, 0, target, attrgetter("id"))
        if point is None:
            raise GmidError(f"ID/W = {id_w:g} A/um is outside the {drain.min() / self.width_um:.4g} to "
                            f"{drain.max() / self.width_um:.4g} A/um that {self._where(l, vds, vsb)} reaches")
        return point
