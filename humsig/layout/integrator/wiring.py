"""Wiring capacitance of chosen nets in an extracted netlist, from its Cw elements."""
import sys
from pathlib import Path

from .parts import AssemblyError


def couplings(path):
    """Every wiring capacitor of the netlist as {net: {other net: farad}}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AssemblyError(f"cannot read {path} ({error.strerror})") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if not line[:2].lower() == "cw":
            continue
        fields = line.split()
        try:
            one, two, value = fields[1], fields[2], float(fields[3])
        except (IndexError, ValueError):
            raise AssemblyError(f"{path}:{number}: not a capacitor: {line.strip()}") from None
        if value < 0:
            raise AssemblyError(f"{path}:{number}: negative capacitance {value}")
        found.setdefault(one, {}).setdefault(two, 0.0)
        found[one][two] += value
        found.setdefault(two, {}).setdefault(one, 0.0)
        found[two][one] += value
    if not found:
        raise AssemblyError(f"{path}: no wiring capacitors (Cw) in the netlist")
    return found


def total_ff(found, net):
    try:
        return sum(found[net].values()) * 1e15
    except KeyError:
        raise AssemblyError(f"no wiring capacitance on net {net!r}") from None


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 2:
        print("usage: python -m humsig.layout.integrator.wiring NETLIST NET...", file=sys.stderr)
        return 2
    try:
        found = couplings(args[0])
        for net in args[1:]:
            biggest = sorted(found[net].items(), key=lambda item: -item[1])[:3] if net in found else []
            print(f"{net:8s} {total_ff(found, net):8.1f} fF   largest: "
                  + ", ".join(f"{other} {value * 1e15:.1f}" for other, value in biggest))
    except AssemblyError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
