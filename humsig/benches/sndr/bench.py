import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ... import capacitors, design, model, spectrum
from ...noise import kelvin
from .. import BenchError, number, print_figures, read_input, read_values, run_ngspice, setting
from ..merge import MergeError, merge_file
from ..ota_gain import step_gains
from . import array, deck, table, walk

DESIGN = "designs/reference.toml"
RUN_LIMIT_S = 3600
READS = "reads.txt"

# input-referred thermal noise of the OTA, sampled at the end of p2: 2 kT gamma (1 + rho) beta / Cc,
# with gamma = 1 and the load devices' noise equal to the pair's (rho = 1)
NOISE_GAMMA = 1.0
NOISE_LOAD_SHARE = 1.0
COMPENSATION_F = 586e-15


@dataclass(frozen=True)
class Setup:
    netlist: Path
    text: str
    header: Path
    folder: Path
    corner: str
    vdd: float
    temp_c: float


def setup():
    netlist, text = read_input("SIGNOFF_NETLIST")
    header, _ = read_input("SIGNOFF_HEADER")
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    return Setup(netlist, text, header, folder, os.environ.get("SIGNOFF_CORNER", ""), number("SIGNOFF_VDD"),
                 number("SIGNOFF_TEMP"))


def unit_capacitance(where, shape):
    deck_path = where.folder / "unit.sp"
    deck_path.write_text(array.UNIT_DECK.format(header=where.header, mim=array.MIM, w=shape[0], l=shape[1]))
    output = run_ngspice(deck_path, where.folder / "unit.log")
    value = read_values(output, ("unit_f",))["unit_f"]
    if not 1e-15 < value < 1e-12:
        raise BenchError(f"one MIM unit of {shape[0]:g} x {shape[1]:g} um reads {value:g} F")
    return value


def gain_curve(stairs, values, read="hold_clock"):
    """The staircase's incremental gain against output, held flat out to the outermost levels."""
    levels = [stair.level_v for stair in stairs]
    x1 = [values[f"x1_{getattr(stair, read):04d}"] for stair in stairs]
    summing = [values[f"vs_{getattr(stair, read):04d}"] for stair in stairs]
    steps = step_gains(levels, x1, summing)
    senses = {step.change_out_v * step.change_in_v > 0 for step in steps}
    if len(senses) != 1 or any(step.change_in_v == 0 for step in steps):
        raise BenchError("the summing nodes do not move against the output in one sense over the whole staircase")
    vout = [x1[0]] + [(step.start_v + step.end_v) / 2 for step in steps] + [x1[-1]]
    gain = [steps[0].gain_db] + [step.gain_db for step in steps] + [steps[-1].gain_db]
    return model.GainCurve(tuple(vout), tuple(gain)), steps


def measured_clocks(plan, values):
    # the chopper turns in every clock, so its state follows the clock's parity
    records = []
    for step in plan:
        clock = deck.FIRST_WALK_CLOCK + step.index
        records.append(table.Measured(step, values[f"x1_{clock - 1:04d}"], values[f"x1_{clock:04d}"], clock % 2))
    return records


def dc_limit_db(dc, amplitude):
    # the PSD's doubled one-sided sum reads a DC of d as (5/3) d^2
    if dc == 0:
        return math.inf
    return 10 * math.log10((amplitude ** 2 / 2) / (5 / 3 * dc ** 2))


def ota_noise_v(temp_c, beta, compensation_f=COMPENSATION_F):
    return math.sqrt(2 * capacitors.BOLTZMANN * kelvin(temp_c) * NOISE_GAMMA * (1 + NOISE_LOAD_SHARE) * beta
                     / compensation_f)


@dataclass(frozen=True)
class Walked:
    """What one corner's walk gives the analysis: the array's figures and every read."""
    cells: array.Array
    unit_f: float
    temp_c: float
    values: dict


def walk_plan(cells):
    return walk.plan(cells.sides["p"].cin_units / cells.sides["p"].c1f_units)


def simulate(where):
    cells = array.read(where.text)
    unit_f = unit_capacitance(where, (cells.unit_w_um, cells.unit_l_um))
    plan = walk_plan(cells)

    # fingers merged, which is exact on a netlist with coupling capacitors only
    merged = where.folder / "integrator1.merged.spice"
    try:
        result = merge_file(where.netlist, merged)
    except MergeError as error:
        raise BenchError(f"{where.netlist}: {error}") from None
    text, _, _, reads = deck.deck(plan, cells.a1(unit_f), where.header, merged,
                                  f"sndr walk of integrator1 {where.corner}")
    deck_path = where.folder / "walk.sp"
    deck_path.write_text(text)
    output = run_ngspice(deck_path, where.folder / "walk.log", timeout=RUN_LIMIT_S)
    values = read_values(output, [read.name for read in reads])
    (where.folder / READS).write_text(f"# unit_f = {unit_f!r}\n# temp_c = {where.temp_c!r}\n"
                                      + "".join(f"{name} = {value!r}\n" for name, value in values.items()))
    counts = [("instances_before", result.before), ("instances_after", result.after)]
    return Walked(cells, unit_f, where.temp_c, values), counts


def read_walked(folder):
    """A walk's reads as the bench wrote them, with the array of the netlist beside them."""
    folder = Path(folder)
    try:
        lines = (folder / READS).read_text().splitlines()
        text = (folder / "cells.spice").read_text()
    except OSError as error:
        raise BenchError(f"cannot read the walk in {folder} ({error.strerror})") from None
    settings, values = {}, {}
    for number, line in enumerate(lines, 1):
        words = line.lstrip("# ").split(" = ")
        try:
            value = float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{folder / READS}: line {number} is not 'name = number'") from None
        (settings if line.startswith("#") else values)[words[0]] = value
    missing = {"unit_f", "temp_c"} - set(settings)
    if missing:
        raise BenchError(f"{folder / READS} does not give {', '.join(sorted(missing))}")
    return Walked(array.read(text), settings["unit_f"], settings["temp_c"], values)


def analyse(walked, folder):
    reference = design.load(DESIGN)
    cells, unit_f, values = walked.cells, walked.unit_f, walked.values
    a1 = cells.a1(unit_f)
    cin, c1f, summing = cells.cin_f(unit_f), cells.c1f_f(unit_f), cells.summing_f()
    plan = walk_plan(cells)
    _, stairs = deck.sequence(plan)
    expected = [read.name for read in deck.reads(plan, a1)[3]]
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"the walk gives no value for {len(missing)} reads, the first {missing[0]}")

    # gain curve, then the residual table over it
    curve, steps = gain_curve(stairs, values)
    sized = capacitors.size(reference)
    caps = SimpleNamespace(cin_f=cin, c1f_f=c1f, c2in_f=sized.c2in_f, c2f_f=sized.c2f_f, c2dac_f=sized.c2dac_f)
    first = model.Integrator(gain=curve, parasitic_ratio=summing / c1f)
    analysis = table.analyse(measured_clocks(plan, values), plan, a1, model.first_end(reference, caps, first))
    hand_gain = 10 ** (np.interp(plan[0].end_v, curve.vout_v, curve.gain_db) / 20)
    # the same staircase read at the end of each step's own clock, for the hold clock's share
    stepped, _ = gain_curve(stairs, values, read="step_clock")

    # the loop
    beta = c1f / (c1f + cin + summing)
    # Cc is a MIM capacitor, so it follows the array's unit at the corner
    nominal_unit_f = capacitors.choose_units(reference, sized).unit_f
    noise = ota_noise_v(walked.temp_c, beta, COMPENSATION_F * unit_f / nominal_unit_f)
    conditions = model.Conditions(first=first, table=analysis.table, temp_k=kelvin(walked.temp_c), ota_noise_v=noise,
                                  memory_v=analysis.memory_v)
    loop = model.loop_figures(reference, caps, conditions)
    # the same record less its Hann-weighted mean, which shows what the DC leaves of the figure
    record = np.array(loop.bits, dtype=float)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(record)) / len(record))
    less_dc = spectrum.sndr(record - np.sum(window * record) / np.sum(window), reference.input_hz, reference.fs_hz,
                            reference.osr)

    figures = [
        ("sndr_psd_db", loop.sndr_psd_db),
        ("sndr_fit_db", loop.sndr_fit_db),
        ("hd3_dbc", loop.hd3_dbc),
        ("dc", loop.dc),
        # the SNDR that the fitted DC alone leaves, since DC counts as in-band noise
        ("dc_limit_db", dc_limit_db(loop.dc, reference.input_amplitude)),
        ("sndr_less_dc_db", less_dc.sndr_psd_db),
        ("x1_peak_v", loop.peak_x1_v),
        ("outside_clocks", loop.outside),
        ("a1", a1),
        ("cin_ff", cin * 1e15),
        ("c1f_ff", c1f * 1e15),
        ("summing_ff", summing * 1e15),
        ("ota_noise_uv", noise * 1e6),
        ("gain_min_db", min(step.gain_db for step in steps)),
        ("gain_edge_db", min(steps[0].gain_db, steps[-1].gain_db)),
        ("gain_step_read_db", max(abs(a - b) for a, b in zip(curve.gain_db, stepped.gain_db))),
    ]
    figures += table.figures(analysis, cin, c1f, summing, hand_gain)
    # the first clock also carries its start and the previous decision's memory, which the hand figure leaves out
    hand = dict(figures)
    figures.append(("hand_difference_less_memory_uv",
                    hand["hand_difference_uv"] - hand["hand_start_uv"] - analysis.memory_v * 1e6 * walk.RESET_DECISION))
    folder = Path(folder)
    (folder / "residual_table.txt").write_text(table.text_table(analysis))
    (folder / "gain_curve.txt").write_text("".join(f"{vout:+.4f} {gain:.3f}\n"
                                                   for vout, gain in zip(curve.vout_v, curve.gain_db)))
    (folder / "bits.txt").write_text("".join("+" if bit > 0 else "-" for bit in loop.bits) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humsig.benches.sndr")
    parser.add_argument("--replay", metavar="FOLDER", help="analyse a walk that the bench wrote before, without ngspice")
    options = parser.parse_args(argv)
    try:
        if options.replay:
            figures = analyse(read_walked(options.replay), options.replay)
        else:
            where = setup()
            walked, counts = simulate(where)
            figures = analyse(walked, where.folder) + counts
    except (BenchError, model.ModelError, spectrum.SpectrumError, design.DesignError, OSError) as error:
        print(f"sndr bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
