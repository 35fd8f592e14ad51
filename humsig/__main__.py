import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import (benchmark, capacitors, conditions, corners, ota, design, gates, gmid, integrator, kit, loop, model,
               netlist, plan, plot, spectrum, studies, switches)
from .integrator import schematic as integrator_schematic
from .switches import sizing as switch_sizing
from .layout import caps as caps_layout
from .layout import integrator as integrator_layout
from .layout import gates as gate_layout
from .layout import ota as ota_layout
from .layout import switches as switch_layout


def caps(args):
    reference = design.load(args.design)
    sizes = capacitors.size(reference)
    choice = capacitors.choose_units(reference, sizes)
    placement = plan.common_centroid(choice)

    out = Path(args.out)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    placement.save(out / f"{placement.cell}.plan.json")
    netlist.write(plan.load(out / f"{placement.cell}.plan.json"), out / "spice" / f"{placement.cell}.spice")
    drawn = caps_layout.write(plan.load(out / f"{placement.cell}.plan.json"), out / "gds" / f"{placement.cell}.gds")
    box = drawn.top_cell().dbbox()

    rows = [
        ("Cin", sizes.cin_f, choice.cin_units),
        ("C1f", sizes.c1f_f, choice.c1f_units),
        ("C2in", sizes.c2in_f, None),
        ("C2f", sizes.c2f_f, None),
        ("C2dac", sizes.c2dac_f, None),
    ]
    print(f"design {reference.name}: in-band kT/C noise {sizes.noise_power_v2:.3e} V2")
    for name, value, units in rows:
        drawn_value = f"{units} units, {units * choice.unit_f * 1e15:.1f} fF" if units else "not drawn in this array"
        print(f"  {name:6s} {value * 1e15:9.2f} fF   {drawn_value}")
    print(f"unit {choice.side_um:.2f} um square, {choice.unit_f * 1e15:.2f} fF at nominal passives")
    for passives in ("low", "high"):
        print(f"  {passives:4s} passives {kit.mim_capacitance(choice.side_um, choice.side_um, passives) * 1e15:.2f} fF")
    print(f"Cin/C1f {choice.ratio:.6f} against a1 = {reference.a[0]}: {choice.ratio_error_pct:+.4f} %")
    print(f"array {placement.rows} x {placement.cols} units with its ring, {sum(1 for u in placement.units if u.role == 'dummy')} dummies")
    print(f"{placement.cell}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


def loop_run(args):
    reference = design.load(args.design)
    realised = loop.build(reference)
    peak = loop.check(realised, reference.h_inf)
    sized = capacitors.size(reference)

    # every input is read before anything runs or is written
    runs = [("ideal", sized, model.Conditions()),
            (f"kT/C of Cin at {reference.temp_k:g} K", sized, model.Conditions(temp_k=reference.temp_k))]
    curve = conditions.read_gain_table(args.gain_table) if args.gain_table else None
    if args.conditions:
        caps, given = conditions.load(args.conditions, reference)
        if curve is not None:
            given = replace(given, first=replace(given.first, gain=curve))
        runs.append((f"conditions of {Path(args.conditions).name}", caps, given))
    elif curve is not None:
        runs.append((f"gain table {Path(args.gain_table).name}, kT/C", sized,
                     model.Conditions(first=model.Integrator(gain=curve), temp_k=reference.temp_k)))

    poles = realised.poles()
    pole = poles[np.argmax(poles.imag)]
    print(f"design {reference.name}: NTF peak gain {peak:.4f}, poles {pole.real:.4f} +/- {abs(pole.imag):.4f}j, "
          f"zeros {', '.join(f'{zero.real:.4f}' for zero in realised.zeros())}")
    clocks = reference.start_clocks + reference.record_clocks
    print(f"{clocks} clocks of {reference.input_hz:g} Hz at {20 * np.log10(reference.input_amplitude):.2f} dBFS, "
          f"the first {reference.start_clocks} dropped")
    header = ("run", "sndr_psd_db", "sndr_fit_db", "hd3_dbc", "dc (uV)", "peak x1", "peak x2")
    rows, traces = [], []
    for label, caps, given in runs:
        result = model.simulate(reference, caps, model.sine(reference, clocks), given)
        bits = result.v[:, reference.start_clocks:]
        figures = spectrum.sndr(bits, reference.input_hz, reference.fs_hz, reference.osr)[0]
        peak_first, peak_second = result.peaks(reference.start_clocks)
        rows.append((label, f"{figures.sndr_psd_db:.2f}", f"{figures.sndr_fit_db:.2f}", f"{figures.hd3_dbc:.1f}",
                     f"{figures.dc * 1e6:.2f}", f"{peak_first[0]:.3f}", f"{peak_second[0]:.3f}"))
        traces.append((label, bits[0]))
    print(studies.table(header, rows), end="")

    out = Path(args.out) / "loop"
    out.mkdir(parents=True, exist_ok=True)
    picture = out / f"{reference.name}_psd.png"
    plot.psd(picture, traces, reference.fs_hz, reference.osr, f"{reference.name}: output PSD")
    print(f"psd plot {picture}")


def study_run(args):
    reference = design.load(args.design)
    header, rows = studies.STUDIES[args.name](reference)
    text = studies.table(header, rows)
    print(text, end="")
    if args.out:
        Path(args.out).write_text(
            f".. generated by humsig study {args.name} {args.design}; rerun it rather than editing\n\n" + text
        )


def benchmark_run(args):
    reference = design.load(args.design)
    rows = benchmark.measure(reference)
    header = ("runs", "clocks a run", "batched clocks/s", "plain clocks/s", "batched / plain")
    print(studies.table(header, [(f"{runs}", f"{clocks}", f"{batched:.0f}", f"{plain:.0f}", f"{ratio:.2f}")
                                 for runs, clocks, batched, plain, ratio in rows]), end="")


def _sweep_tables(keys, folder, jobs):
    start = time.perf_counter()
    for (device, process, temp, width), seconds in gmid.sweep_all(keys, folder, jobs=jobs):
        state = "current, not swept" if seconds is None else f"swept in {seconds:.1f} s"
        print(f"{device} {process} {temp:g} C, {width:g} um fingers: {state}", flush=True)
    print(f"{len(keys)} tables under {folder}, {time.perf_counter() - start:.1f} s wall")


def gmid_run(args):
    chosen = corners.ci() if args.corners == "ci" else corners.every()
    widths = ota.config.table_widths(args.design)
    _sweep_tables(gmid.tables_for(chosen, widths), Path(args.out) / "gmid", args.jobs)


def gmid_slice_run(args):
    folder = Path(args.out) / "gmid"
    _sweep_tables([(device, "tt", 27.0, width) for width in gmid.SLICE_WIDTHS for device in gmid.DEVICES],
                  folder, args.jobs)
    for path in gmid.write_slice(gmid.SLICE_WIDTHS, folder, args.to):
        print(f"slice {path}, {path.stat().st_size / 1e3:.0f} kB")


def ota_run(args):
    chosen = corners.ci() if args.corners == "ci" else corners.every()
    switch_sizes = switch_layout.read_sizes(args.switches) if args.switches else None
    targets, load, sized, drawn, (before, after) = ota.build(args.design, args.out, switch_sizes)
    folder = Path(args.out) / "gmid"
    print(f"int1_ota from {args.design}: sizes in {Path(args.out) / 'ota' / 'int1_ota.toml'}, "
          f"netlist in {Path(args.out) / 'spice' / 'int1_ota.spice'}, {sized.finger_um:g} um fingers")
    for note in sized.notes:
        print(f"  {note}")

    # every finger is one instance after extraction, which sets the time of every transistor-level run
    print("  instances as drawn (MOS fingers with the switches; resistors and MIMs apart), int1_ota holding int1_bias:")
    if isinstance(before, str):
        print(f"    before: {before}")
    for cell in ("int1_bias", "int1_ota"):
        if not isinstance(before, str):
            print(f"    {cell:9s} before {ota.instances.describe(before[cell])}")
        print(f"    {cell:9s} now    {ota.instances.describe(after[cell])}")
    print(f"  second stage {sized.second_stage_ua:g} uA a side, supply at tt {ota.predict.supply_ua(sized, drawn):.1f} uA "
          f"with ibias (the specification's limit is {targets.current_ua:g} uA)")

    # the table rows are the sizing's own predictions; the benches measure the same figures
    fingers = sized.fingers["pair"] // 2 if args.half_pair else None
    title = "predicted, at each corner's own supply"
    if args.half_pair:
        # the gain row holds at 1.6 V, where the settling is slowest too
        chosen = ota.at_low_supply(chosen)
        title = "predicted with the input pair at half its width, every corner at 1.6 V"
    rows = []
    for corner, figures in ota.predicted(sized, load, chosen, folder, fingers):
        rows.append((corner.name, f"{corner.vdd:g}") + tuple(f"{figures[name]:.3g}" for name in ota.ROWS))
    text = f"{title}\n\n" + studies.table(("corner", "vdd") + ota.ROWS, rows)
    print(text, end="")
    if args.sizes_table:
        Path(args.sizes_table).write_text(f".. generated by humsig ota {args.design} --sizes-table; "
                                          "rerun it rather than editing\n\n" + ota.sizes_table(drawn))
    if args.record:
        Path(args.record).write_text(f".. generated by humsig ota {args.design}"
                                     f"{' --half-pair' if args.half_pair else ''} --corners {args.corners}; "
                                     f"rerun it rather than editing\n\n" + text)


def ota_layout_run(args):
    path, cell, plan = ota_layout.write(ota_layout.read_sizes(args.sizes), args.out)
    box = cell.top.dbbox()
    fingers = sum(len(row.fingers) for row in plan.rows)
    dummies = sum(1 for row in plan.rows for finger in row.fingers if finger.dummy)
    print(f"{ota_layout.CELL} from {args.sizes}: {path}, {box.width():.2f} um x {box.height():.2f} um, "
          f"{len(plan.rows)} rows, {fingers} fingers of which {dummies} are shorted dummies")


def switches_run(args):
    targets = switches.load(args.design)
    chosen = corners.ci() if args.corners == "ci" else corners.every()
    command = f"humsig switches {args.design} --corners {args.corners}"
    sized, vcm, series = switch_sizing.size_all(targets, chosen, args.out, jobs=args.jobs, command=command)
    sizes_path = Path(args.out) / "switches" / "int1_switches.toml"
    switch_sizing.write_sizes(sized, vcm, sizes_path, args.design, series)
    switch_layout.write(switch_layout.read_sizes(sizes_path), Path(args.out) / "gds")

    print(f"integrator1 switches from {args.design}: sizes in {sizes_path}, netlists in {Path(args.out) / 'spice'}, "
          f"layouts in {Path(args.out) / 'gds'}, {len(chosen)} corners")
    for entry in sized:
        value, target = switch_sizing.figure(entry)
        print(f"  {entry.cell:13s} {switch_sizing.size_text(entry.sizes):32s} worst {entry.confirmed.ohm / 1e3:7.3f} kohm "
              f"at {entry.confirmed.corner}, {entry.confirmed.level:.3f} V   {value} against {target}, "
              f"margin {entry.margin_pct:.1f} %")
    print(f"  input gate and top-plate switch in series with Cin: {series[0]:.2f} ns at {series[1]}, "
          f"against {targets.targets['sampling_rc_ns']:g} ns")
    if args.record:
        text = studies.table(switch_sizing.HEADER, switch_sizing.rows(sized))
        Path(args.record).write_text(
            f"Written by ``python -m {command}``, which sizes every switch for the least total width that "
            f"meets its target at each of {len(chosen)} corners and measures the worst on-resistance on the "
            "drawn netlist. Rerun it rather than editing.\n\n" + text +
            f"\nThe input gate and the top-plate switch in series with Cin reach {series[0]:.2f} ns at worst, at "
            f"{series[1]}, against {targets.targets['sampling_rc_ns']:g} ns.\n")


def integrator_run(args):
    path = integrator_schematic.write(Path(args.out) / "spice" / f"{integrator.CELL}.spice",
                                      f"humsig integrator --out {args.out}")
    drawn = integrator.instances()
    print(f"{integrator.CELL}: {path}, {len(drawn)} instances of {len({i.cell for i in drawn})} cells")


def gates_run(args):
    sizes = gates.load(args.design)
    out = Path(args.out)
    gates.write(sizes, out / "spice", f"humsig gates {args.design}")
    drawn = gate_layout.write(sizes, out / "gds")
    print(f"integrator1 gates from {args.design}: netlists in {out / 'spice'}, layouts in {out / 'gds'}")
    for path, cell in drawn:
        name = cell.top.name
        box = cell.top.dbbox()
        devices = ", ".join(f"{kind} {size['fingers']} x {size['finger_um']:g} um" for kind, size in sizes[name].items())
        print(f"  {name:10s} {devices}, {gates.instances(name, sizes)} instances, "
              f"{box.width():.2f} um x {box.height():.2f} um")


def integrator_layout_run(args):
    folder = Path(args.out) / "gds"
    path, assembly = integrator_layout.write(folder, args.out)
    box = assembly.top.dbbox()
    print(f"{integrator.CELL}: {path}, {box.width():.2f} um x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, {len(assembly.placed)} instances")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="humsig")
    commands = parser.add_subparsers(dest="command", required=True)
    caps_command = commands.add_parser("caps", help="size the capacitors and build the integrator1 array")
    caps_command.add_argument("design")
    caps_command.add_argument("--out", default="build")
    caps_command.set_defaults(run=caps)
    loop_command = commands.add_parser("loop", help="simulate the behavioural loop and print its SNDR")
    loop_command.add_argument("design")
    loop_command.add_argument("--conditions", help="TOML file of nonidealities")
    loop_command.add_argument("--gain-table", help="CSV file of OTA gain against output (vout_v, gain_db)")
    loop_command.add_argument("--out", default="build")
    loop_command.set_defaults(run=loop_run)
    study_command = commands.add_parser("study", help="print a study of the loop as a table")
    study_command.add_argument("name", choices=sorted(studies.STUDIES))
    study_command.add_argument("design")
    study_command.add_argument("--out", help="also write the table to this RST file")
    study_command.set_defaults(run=study_run)
    benchmark_command = commands.add_parser("benchmark", help="time the batched model against a plain loop")
    benchmark_command.add_argument("design")
    benchmark_command.set_defaults(run=benchmark_run)
    gmid_command = commands.add_parser("gmid", help="sweep the gm/ID tables of nfet_01v8 and pfet_01v8 at the "
                                       "finger widths that the design's OTA is drawn with")
    gmid_command.add_argument("design")
    gmid_command.add_argument("--corners", choices=("ci", "all"), default="ci",
                              help="the CI corners, or those and the crossings")
    gmid_command.add_argument("--jobs", type=int, help=f"runs side by side, at most {gmid.MAX_JOBS}, one per CPU of "
                              "this process by default")
    gmid_command.add_argument("--out", default="build")
    gmid_command.set_defaults(run=gmid_run)
    slice_command = commands.add_parser("gmid-slice", help="write the slices of the tt, 27 C tables that the tests read")
    slice_command.add_argument("--jobs", type=int)
    slice_command.add_argument("--out", default="build", help="where the tables are kept")
    slice_command.add_argument("--to", default=str(gmid.SLICE_FOLDER))
    slice_command.set_defaults(run=gmid_slice_run)
    ota_command = commands.add_parser("ota", help="size the first-integrator OTA and its bias from the gm/ID tables")
    ota_command.add_argument("design")
    ota_command.add_argument("--out", default="build")
    ota_command.add_argument("--corners", choices=("ci", "all"), default="ci")
    ota_command.add_argument("--half-pair", action="store_true", help="predict with the input pair at half width")
    ota_command.add_argument("--record", help="also write the table to this RST file")
    ota_command.add_argument("--sizes-table", help="write the drawn sizes as an RST table to this file")
    ota_command.add_argument("--switches", help="take the input chopper and CMFB gates from these switch sizes")
    ota_command.set_defaults(run=ota_run)
    ota_layout_command = commands.add_parser("ota-layout", help="draw int1_ota and its bias cell from the OTA sizes")
    ota_layout_command.add_argument("sizes")
    ota_layout_command.add_argument("--out", default="build")
    ota_layout_command.set_defaults(run=ota_layout_run)
    switches_command = commands.add_parser("switches", help="size the integrator1 switches and write their netlists and layouts")
    switches_command.add_argument("design")
    switches_command.add_argument("--out", default="build")
    switches_command.add_argument("--corners", choices=("ci", "all"), default="all")
    switches_command.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side, at most 2")
    switches_command.add_argument("--record", help="also write the table to this RST file")
    switches_command.set_defaults(run=switches_run)
    integrator_command = commands.add_parser("integrator", help="write the integrator1 netlist from its own cells")
    integrator_command.add_argument("--out", default="build")
    integrator_command.set_defaults(run=integrator_run)
    integrator_layout_command = commands.add_parser("integrator-layout",
                                                    help="draw integrator1 from the GDS of its own cells in OUT/gds")
    integrator_layout_command.add_argument("--out", default="build")
    integrator_layout_command.set_defaults(run=integrator_layout_run)
    gates_command = commands.add_parser("gates", help="write the netlists and layouts of the integrator1 logic gates")
    gates_command.add_argument("design")
    gates_command.add_argument("--out", default="build")
    gates_command.set_defaults(run=gates_run)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, capacitors.SizingError, plan.PlanError, kit.KitError, loop.LoopError,
            model.ModelError, conditions.ConditionsError, spectrum.SpectrumError, corners.CornerError,
            gmid.GmidError, ota.config.ConfigError, ota.sizing.SizingError,
            ota.schematic.SchematicError, switches.SwitchError, gates.GateError,
            switch_layout.LayoutError, switch_layout.mos.DeviceError, ota_layout.LayoutError,
            integrator.IntegratorError, integrator_layout.AssemblyError) as error:
        print(f"humsig: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
