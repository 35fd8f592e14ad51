import argparse
import math
import re
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from .. import capacitors, design, kit, model
from . import BenchError, read_rows
from .merge import MergeError, merge_file

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "benches" / "integrator1_open_loop.csv"
CLOCKS = 200
COLUMNS = ("clock", "u_v", "v")

# levels at tt
VDD = 1.8
REFP, REFN = 1.3, 0.3
COMMON_MODE = 0.8
IBIAS = 10e-6

# clock plan inside each period, in seconds from its start
P1_START, P2_START = 10e-9, 510e-9
PHASE = 480e-9
# p1e and p2e open the top-plate switches this much before p1 and p2 end
EARLY = 5e-9
RESET_CLOCKS = 2
# x1 is read once p2e has opened and before p2 starts to fall
READ_AT = 988e-9

METHODS = ("gear", "trap")

# a tenth of the settling band, 0.1 % of the largest step of 0.83 V differential
LIMIT_V = 0.1 * 1e-3 * 0.83

_X1 = re.compile(r"^\s*(x1_\d+)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Settings:
    reltol: float = 1e-3
    vntol: float = 1e-6
    abstol: float = 1e-12
    max_step_s: float = 10e-9
    edge_s: float = 1e-9

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise BenchError(f"setting {field.name} must be a positive number, not {value!r}")
        if self.edge_s > 10e-9:
            raise BenchError(f"a clock edge of {self.edge_s * 1e9:g} ns eats into the 20 ns gaps")

    def tighter(self, factor=10.0):
        if not factor > 1:
            raise BenchError(f"a tightening factor must be above 1, not {factor:g}")
        return replace(self, **{field.name: getattr(self, field.name) / factor for field in fields(self)})


@dataclass(frozen=True)
class Record:
    u_v: tuple
    v: tuple

    def __len__(self):
        return len(self.v)


def record(reference, clocks=CLOCKS):
    """The ideal loop's input and decisions for its first clocks, with the reference's own tone."""
    u = model.sine(reference, clocks)
    run = model.simulate(reference, capacitors.size(reference), u, model.Conditions())
    return Record(tuple(float(value) for value in u[0]), tuple(int(value) for value in run.v[0]))


def write_record(path, stimulus, command):
    lines = [f"# written by {command}", ",".join(COLUMNS)]
    lines += [f"{clock},{u:.9f},{v:d}" for clock, (u, v) in enumerate(zip(stimulus.u_v, stimulus.v))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, clocks=CLOCKS, full_scale_v=1.0):
    path = Path(path)
    rows = read_rows(path, COLUMNS)
    u, v = [], []
    for number, row in enumerate(rows):
        words = row.split(",")
        try:
            clock, level, decision = int(words[0]), float(words[1]), int(words[2])
        except (ValueError, IndexError):
            raise BenchError(f"{path}: '{row}' is not a row of clock, input and decision") from None
        if len(words) != 3 or clock != number:
            raise BenchError(f"{path}: row '{row}' should be clock {number}")
        if decision not in (-1, 1) or not math.isfinite(level) or abs(level) > full_scale_v:
            raise BenchError(f"{path}: clock {clock} has input {level:g} V or decision {decision}, outside the loop's")
        u.append(level)
        v.append(decision)
    if len(v) < clocks:
        raise BenchError(f"{path} holds {len(v)} clocks, fewer than {clocks}")
    return Record(tuple(u[:clocks]), tuple(v[:clocks]))


def _ns(seconds):
    return f"{seconds * 1e9:.10g}n"


def _pulse(name, net, start, edge, width, period, inverted=False):
    low, high = (VDD, 0) if inverted else (0, VDD)
    return f"{name} {net} 0 pulse({low} {high} {_ns(start)} {_ns(edge)} {_ns(edge)} {_ns(width)} {_ns(period)})"


def _steps(name, net, first, changes, edge):
    """A piecewise-linear source that holds first and ramps to each (time, level) in one edge."""
    points = [f"0 {first:.9g}"]
    level, last = first, 0.0
    for time, new in changes:
        if new != level:
            if not time > last:
                raise BenchError(f"{name} would step back in time at {_ns(time)}")
            points.append(f"{_ns(time)} {level:.9g} {_ns(time + edge)} {new:.9g}")
            level, last = new, time + edge
    return f"{name} {net} 0 pwl({' '.join(points)})"


def clock_lines(settings, clocks, period):
    edge = settings.edge_s
    width = PHASE - 2 * edge
    lines = [
        _pulse("vp1", "p1", P1_START, edge, width, period),
        _pulse("vp1b", "p1b", P1_START, edge, width, period, inverted=True),
        _pulse("vp1e", "p1e", P1_START, edge, width - EARLY, period),
        _pulse("vp2", "p2", P2_START, edge, width, period),
        _pulse("vp2b", "p2b", P2_START, edge, width, period, inverted=True),
        _pulse("vp2e", "p2e", P2_START, edge, width - EARLY, period),
        # the chopper turns at each p1 rise, so it adds no breakpoint
        _pulse("vch", "ch", P1_START, edge, period - edge, 2 * period),
        _pulse("vchb", "chb", P1_START, edge, period - edge, 2 * period, inverted=True),
    ]
    release = RESET_CLOCKS * period + P1_START
    lines.append(_steps("vrst", "rst", VDD, [(release, 0.0)], edge))
    return lines


def stimulus_lines(stimulus, settings, period):
    edge, start = settings.edge_s, RESET_CLOCKS * period
    # each decision changes at its clock's p1 rise, each input at the p2 rise before its clock
    high = [(start + clock * period + P1_START, VDD if v > 0 else 0.0) for clock, v in enumerate(stimulus.v)]
    low = [(time, VDD - level) for time, level in high]
    inputs = [(start + (clock - 1) * period + P2_START, u) for clock, u in enumerate(stimulus.u_v)]
    positive = [(time, COMMON_MODE + u / 2) for time, u in inputs]
    negative = [(time, COMMON_MODE - u / 2) for time, u in inputs]
    return [
        _steps("vd", "d", VDD, high, edge),
        _steps("vdb", "db", 0.0, low, edge),
        _steps("vinp", "inp", COMMON_MODE, positive, edge),
        _steps("vinn", "inn", COMMON_MODE, negative, edge),
    ]


def read_times(clocks, period):
    return [RESET_CLOCKS * period + clock * period + READ_AT for clock in range(clocks)]


def deck(netlists, stimulus, settings, period, header, method="gear", title="integrator1 open loop"):
    if method not in METHODS:
        raise BenchError(f"integration method {method!r} is not one of {', '.join(METHODS)}")
    clocks = len(stimulus)
    stop = (RESET_CLOCKS + clocks) * period
    lines = [f"{title}, {clocks} clocks after {RESET_CLOCKS} of reset", f'.include "{header}"']
    lines += [f'.include "{path}"' for path in netlists]
    lines.append(f".option reltol={settings.reltol:.3g} vntol={settings.vntol:.3g} abstol={settings.abstol:.3g} "
                 f"method={method}")
    lines += [
        "xdut inp inn refp refn vcm_out outp outn p1 p1b p1e p2 p2b p2e d db ch chb rst ibias vdd vss integrator1",
        f"vdd vdd 0 {VDD}",
        "vss vss 0 0",
        f"vrefp refp 0 {REFP}",
        f"vrefn refn 0 {REFN}",
        f"vcmo vcm_out 0 {COMMON_MODE}",
        f"ib vdd ibias {IBIAS:g}",
    ]
    lines += clock_lines(settings, clocks, period)
    lines += stimulus_lines(stimulus, settings, period)
    lines += [".control", "set num_threads=1", "save outp outn",
              f"tran {_ns(settings.max_step_s)} {_ns(stop)} 0 {_ns(settings.max_step_s)}",
              "let x1 = v(outp) - v(outn)"]
    lines += [f"meas tran x1_{clock:03d} find x1 at={_ns(time)}" for clock, time in
              enumerate(read_times(clocks, period))]
    lines += ["rusage trantime tranpoints traniter totaltime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_x1(text, clocks):
    """x1 at the end of each p2, as the deck prints it, one value a clock."""
    values = {}
    for line in text.splitlines():
        match = _X1.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {word}")
        if name in values:
            raise BenchError(f"{name} is printed twice")
        values[name] = value
    expected = [f"x1_{clock:03d}" for clock in range(clocks)]
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"no value for {len(missing)} clocks, the first {missing[0]}")
    extra = sorted(set(values) - set(expected))
    if extra:
        raise BenchError(f"values for clocks the deck does not run: {', '.join(extra[:3])}")
    return np.array([values[name] for name in expected])


def compare(chosen, tight, limit=LIMIT_V):
    """The clock where the two runs differ most and that difference; past the limit it fails."""
    chosen, tight = np.asarray(chosen, dtype=float), np.asarray(tight, dtype=float)
    if chosen.shape != tight.shape or chosen.ndim != 1 or len(chosen) == 0:
        raise BenchError(f"the runs hold {chosen.shape} and {tight.shape} clocks")
    differences = np.abs(chosen - tight)
    clock = int(np.argmax(differences))
    if not differences[clock] <= limit:
        raise BenchError(f"x1 of clock {clock} moves by {differences[clock] * 1e6:.1f} uV at ten times tighter "
                         f"settings, more than {limit * 1e6:.1f} uV")
    return clock, float(differences[clock])


def step_difference(chosen, tight):
    """The clock whose change of x1 differs most between the runs, that difference, and the mean difference a clock.

    x1 sums every clock's change, so a bias in the change grows with the clock count; these are printed beside the
    check and judge nothing.
    """
    chosen, tight = np.asarray(chosen, dtype=float), np.asarray(tight, dtype=float)
    if chosen.shape != tight.shape or chosen.ndim != 1 or len(chosen) == 0:
        raise BenchError(f"the runs hold {chosen.shape} and {tight.shape} clocks")
    differences = np.diff(np.concatenate(([0.0], chosen - tight)))
    clock = int(np.argmax(np.abs(differences)))
    return clock, float(abs(differences[clock])), float(np.mean(differences))


def merged_netlists(netlists, folder):
    """Each netlist with kit transistors merged into folder, with the instance counts before and after."""
    folder = Path(folder)
    paths, counts = [], {}
    for path in map(Path, netlists):
        text = path.read_text()
        name = re.search(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if name is None:
            raise BenchError(f"{path} holds no .subckt")
        # the schematic's top instantiates the project's cells, which are merged on their own
        if name.group(1) == "integrator1" and "sky130_fd_pr__" not in text:
            paths.append(path)
            continue
        try:
            result = merge_file(path, folder / path.name)
        except MergeError as error:
            raise BenchError(f"{path}: {error}") from None
        counts[name.group(1)] = (result.before, result.after)
        paths.append(folder / path.name)
    return paths, counts


def flat_counts(top, counts):
    """Device instances of the whole integrator before and after the merge, from each cell's counts."""
    before = after = 0
    for line in Path(top).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        if cell not in counts:
            raise BenchError(f"{top}: {words[0]} is a {cell}, whose netlist was not given")
        before += counts[cell][0]
        after += counts[cell][1]
    return before, after


def _record_command(args):
    reference = design.load(args.design)
    stimulus = record(reference, args.clocks)
    write_record(args.out, stimulus, f"python -m humsig.benches.open_loop record {args.design} --clocks "
                 f"{args.clocks} --out {args.out}")
    print(f"{args.out}: {len(stimulus)} clocks, input {min(stimulus.u_v):.4f} V to {max(stimulus.u_v):.4f} V, "
          f"mean decision {np.mean(stimulus.v):+.3f}")


def _deck_command(args):
    reference = design.load(args.design)
    stimulus = read_record(args.record, args.clocks, reference.full_scale_v)
    settings = Settings(args.reltol, args.vntol, args.abstol, args.max_step, args.edge)
    if args.tight:
        settings = settings.tighter()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    netlists = [Path(path) for path in args.netlists]
    top = next((path for path in netlists if re.search(r"^\.subckt\s+integrator1\b", path.read_text(), re.M)), None)
    if top is None:
        raise BenchError("no netlist given holds .subckt integrator1")
    if args.merged:
        netlists, counts = merged_netlists(netlists, args.merged)
        before, after = counts["integrator1"] if "integrator1" in counts else flat_counts(top, counts)
        print(f"integrator1: {before} device instances before the merge, {after} after")
    header = out.parent / f"{out.stem}.header.spice"
    header.write_text(kit.header("tt", 27.0, VDD))
    out.write_text(deck([path.resolve() for path in netlists], stimulus, settings, 1 / reference.fs_hz,
                        header.resolve(), args.method))
    print(f"{out}: reltol {settings.reltol:.3g}, vntol {settings.vntol:.3g}, abstol {settings.abstol:.3g}, "
          f"largest step {settings.max_step_s * 1e9:.3g} ns, edges {settings.edge_s * 1e9:.3g} ns")


def _compare_command(args):
    texts = []
    for path in (args.chosen, args.tight):
        try:
            texts.append(Path(path).read_text(errors="replace"))
        except OSError as error:
            raise BenchError(f"cannot read {path} ({error.strerror})") from None
    chosen, tight = (read_x1(text, args.clocks) for text in texts)
    step_clock, step, drift = step_difference(chosen, tight)
    print(f"change of x1 a clock: worst difference {step * 1e6:.2f} uV at clock {step_clock}, "
          f"mean {drift * 1e6:+.3f} uV a clock")
    clock, difference = compare(chosen, tight, args.limit)
    print(f"x1 agrees within {difference * 1e6:.2f} uV over {args.clocks} clocks (worst at clock {clock}), "
          f"against {args.limit * 1e6:.1f} uV")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m humsig.benches.open_loop")
    commands = parser.add_subparsers(dest="command", required=True)
    recording = commands.add_parser("record", help="write the ideal loop's input and decisions")
    recording.add_argument("design")
    recording.add_argument("--clocks", type=int, default=CLOCKS)
    recording.add_argument("--out", default=str(RECORD.relative_to(ROOT)))
    recording.set_defaults(run=_record_command)
    writing = commands.add_parser("deck", help="write the open-loop deck of integrator1 at tt")
    writing.add_argument("netlists", nargs="+", help="the cells' netlists and integrator1's on top")
    writing.add_argument("--design", default="designs/reference.toml")
    writing.add_argument("--record", default=str(RECORD.relative_to(ROOT)))
    writing.add_argument("--clocks", type=int, default=CLOCKS)
    writing.add_argument("--out", required=True)
    writing.add_argument("--merged", help="merge the cells' fingers into this folder first")
    writing.add_argument("--tight", action="store_true", help="every setting ten times tighter")
    defaults = Settings()
    writing.add_argument("--reltol", type=float, default=defaults.reltol)
    writing.add_argument("--vntol", type=float, default=defaults.vntol)
    writing.add_argument("--abstol", type=float, default=defaults.abstol)
    writing.add_argument("--max-step", type=float, default=defaults.max_step_s, help="seconds")
    writing.add_argument("--edge", type=float, default=defaults.edge_s, help="clock edges in seconds")
    writing.add_argument("--method", choices=METHODS, default="gear")
    writing.set_defaults(run=_deck_command)
    comparing = commands.add_parser("compare", help="compare x1 clock by clock in two runs' logs")
    comparing.add_argument("chosen")
    comparing.add_argument("tight")
    comparing.add_argument("--clocks", type=int, default=CLOCKS)
    comparing.add_argument("--limit", type=float, default=LIMIT_V, help="volts")
    comparing.set_defaults(run=_compare_command)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (BenchError, design.DesignError, kit.KitError, model.ModelError) as error:
        print(f"open_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
