from collections import Counter

from .schematic import MIM, NFET, PFET, POLY

KINDS = {NFET: "mos", PFET: "mos", POLY: "resistor", MIM: "mim"}


class CountError(ValueError):
    pass


def _own(text):
    """Kit devices and subcircuit instances of each subcircuit, as written."""
    devices, children, cell = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"line {number}"
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise CountError(f"{where}: .subckt inside {cell}")
            if len(words) < 2 or words[1] in devices:
                raise CountError(f"{where}: a subcircuit needs a name of its own")
            cell = words[1]
            devices[cell], children[cell] = Counter(), []
        elif head == ".ends":
            if cell is None:
                raise CountError(f"{where}: .ends outside a subcircuit")
            cell = None
        elif cell is None:
            continue
        elif head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise CountError(f"{where}: {words[0]} names no model or subcircuit")
            if names[-1] in KINDS:
                devices[cell][KINDS[names[-1]]] += 1
            else:
                children[cell].append(names[-1])
        else:
            # a bare element or a continuation line would slip past the count
            raise CountError(f"{where}: cannot count {words[0]!r}, only kit devices and subcircuits")
    if cell is not None:
        raise CountError(f"subcircuit {cell} has no .ends")
    return devices, children


def count(text):
    """Kit devices of every subcircuit by kind, with those of the subcircuits that it holds."""
    devices, children = _own(text)
    totals = {}

    def total(cell, path):
        if cell in path:
            raise CountError(f"subcircuit {cell} holds itself")
        if cell not in devices:
            raise CountError(f"subcircuit {cell} is not defined in the netlist")
        if cell not in totals:
            summed = Counter(devices[cell])
            for child in children[cell]:
                summed += total(child, path + (cell,))
            totals[cell] = summed
        return totals[cell]

    for cell in devices:
        total(cell, ())
    return totals


def describe(counted):
    return f"{counted['mos']} MOS, {counted['resistor']} resistors, {counted['mim']} MIMs"
