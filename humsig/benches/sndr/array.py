import math
import re
from dataclasses import dataclass

from .. import BenchError
from ..merge import logical_lines

MIM = "sky130_fd_pr__cap_mim_m3_1"
SIDES = {"p": ("topp", "sump", "drvp", "outp"), "n": ("topn", "sumn", "drvn", "outn")}

# one unit of the array in the kit's model, read at the corner
UNIT_DECK = """\
one MIM unit of the array
.include "{header}"
xunit top 0 {mim} w={w:g} l={l:g}
vtop top 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1k 1k
let unit_f = abs(imag(i(vtop))) / (2 * pi * 1k)
print unit_f
.endc
.end
"""

_VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


@dataclass(frozen=True)
class Side:
    cin_units: int
    c1f_units: int
    # wiring beside each array, and every other wire on the summing node
    cin_wiring_f: float
    c1f_wiring_f: float
    summing_f: float


@dataclass(frozen=True)
class Array:
    unit_w_um: float
    unit_l_um: float
    sides: dict

    def cin_f(self, unit_f):
        return sum(side.cin_units * unit_f + side.cin_wiring_f for side in self.sides.values()) / 2

    def c1f_f(self, unit_f):
        return sum(side.c1f_units * unit_f + side.c1f_wiring_f for side in self.sides.values()) / 2

    def summing_f(self):
        return sum(side.summing_f for side in self.sides.values()) / 2

    def a1(self, unit_f):
        return self.cin_f(unit_f) / self.c1f_f(unit_f)


def farads(word, where):
    match = _VALUE.match(word)
    scale = _SCALE.get(match.group(2).lower()[:1]) if match else None
    if match is None or scale is None:
        raise BenchError(f"{where}: {word} is not a capacitance")
    try:
        value = float(match.group(1)) * scale
    except ValueError:
        raise BenchError(f"{where}: {word} is not a capacitance") from None
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"{where}: {word} is not a capacitance")
    return value


def read(text, cell="integrator1"):
    """Unit counts and wiring of Cin and C1f on each side of the extracted integrator."""
    units = {}
    size = None
    wires = []
    inside = False
    for where, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends" or not inside:
            inside = inside and head != ".ends"
            continue
        if head.startswith("x") and MIM in words:
            at = words.index(MIM)
            nets = tuple(words[1:at])
            values = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
            try:
                shape = (float(values["w"]), float(values["l"]))
            except (KeyError, ValueError):
                raise BenchError(f"line {where}: the MIM device {words[0]} has no readable w and l") from None
            if len(nets) != 2:
                raise BenchError(f"line {where}: the MIM device {words[0]} has {len(nets)} terminals")
            units.setdefault(nets, []).append(shape)
            if nets in {(top, bottom) for top, _, bottom, _ in SIDES.values()}:
                if size is not None and shape != size:
                    raise BenchError(f"line {where}: Cin unit of {shape[0]:g} x {shape[1]:g} um among units of "
                                     f"{size[0]:g} x {size[1]:g} um")
                size = shape
        elif head.startswith("c") and len(words) >= 4:
            wires.append((words[1], words[2], farads(words[3], f"line {where}")))
    if size is None:
        raise BenchError(f"no Cin unit of .subckt {cell} lies between topp and drvp")

    sides = {}
    for name, (top, summing, bottom, out) in SIDES.items():
        cin = units.get((top, bottom), [])
        c1f = units.get((summing, out), [])
        if not cin or not c1f:
            raise BenchError(f"side {name}: {len(cin)} Cin units between {top} and {bottom}, "
                             f"{len(c1f)} C1f units between {summing} and {out}")
        odd = [shape for shape in cin + c1f if shape != size]
        if odd:
            raise BenchError(f"side {name}: a unit of {odd[0][0]:g} x {odd[0][1]:g} um among units of "
                             f"{size[0]:g} x {size[1]:g} um")
        node = {top, summing}
        cin_wiring = c1f_wiring = other = 0.0
        for a, b, value in wires:
            ends = {a, b}
            if not ends & node or ends <= node:
                continue
            far = (ends - node).pop()
            if far == bottom:
                cin_wiring += value
            elif far == out:
                c1f_wiring += value
            elif far in ("sump", "sumn", "topp", "topn"):
                # the other side's node moves the other way, so it counts twice
                other += 2 * value
            else:
                other += value
        sides[name] = Side(len(cin), len(c1f), cin_wiring, c1f_wiring, other)
    return Array(size[0], size[1], sides)
