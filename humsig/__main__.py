import argparse
import sys
from pathlib import Path

from . import capacitors, design, kit, layout, netlist, plan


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
    drawn = layout.write(plan.load(out / f"{placement.cell}.plan.json"), out / "gds" / f"{placement.cell}.gds")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="humsig")
    commands = parser.add_subparsers(dest="command", required=True)
    caps_command = commands.add_parser("caps", help="size the capacitors and build the integrator1 array")
    caps_command.add_argument("design")
    caps_command.add_argument("--out", default="build")
    caps_command.set_defaults(run=caps)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, capacitors.SizingError, plan.PlanError, kit.KitError) as error:
        print(f"humsig: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
