import math
import re

from . import BenchError

# tolerances that a deck's .option line must set; the first two are scaled
TOLERANCES = ("reltol", "vntol", "abstol", "chgtol")
# ngspice stops with a time step too small at abstol 1e-15 and chgtol 1e-18 on the OTA, so those stay
SCALED = ("reltol", "vntol")
_OPTION = re.compile(r"^\.option\b(.*)$", re.IGNORECASE | re.MULTILINE)
_TRAN = re.compile(r"^([ \t]*tran\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)[ \t]*$", re.MULTILINE)
_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def _option_values(line):
    values = {}
    for word in line.split():
        name, _, value = word.partition("=")
        values[name.lower()] = value
    return values


def tighten(deck, factor=10.0):
    """The deck with reltol, vntol and the largest time step divided by factor."""
    if factor <= 1:
        raise BenchError(f"a tightening factor must be above 1, not {factor:g}")
    options = _OPTION.findall(deck)
    if len(options) != 1:
        raise BenchError(f"the deck must hold exactly one .option line, not {len(options)}")
    values = _option_values(options[0])
    missing = [name for name in TOLERANCES if name not in values]
    if missing:
        raise BenchError(f"the .option line sets no {', '.join(missing)}")
    tightened = []
    for name, value in values.items():
        if name in SCALED:
            try:
                value = f"{float(value) / factor:.3g}"
            except ValueError:
                raise BenchError(f".option {name}={value} is not a number") from None
        tightened.append(f"{name}={value}")
    deck = _OPTION.sub(".option " + " ".join(tightened), deck)

    # the fourth tran argument is the largest step; a deck without one is refused
    runs = _TRAN.findall(deck)
    if len(runs) != 1:
        raise BenchError(f"the deck must hold exactly one tran line with four arguments, not {len(runs)}")
    return _TRAN.sub(lambda match: f"{match.group(1)}{match.group(2)} {match.group(3)} {match.group(4)} "
                                   f"{_scaled(match.group(5), factor)}", deck)


def _scaled(word, factor):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", word)
    if not match:
        raise BenchError(f"largest time step '{word}' is not a number")
    seconds = float(match.group(1)) * units.get(match.group(2), 1.0)
    return f"{seconds / factor:.4g}"


def shorten(deck, steps):
    """The gain deck with its staircase cut to the given number of levels."""
    pattern = re.compile(r"^(let nstep = )(\d+)[ \t]*$", re.MULTILINE)
    found = pattern.findall(deck)
    if len(found) != 1:
        raise BenchError("the deck has no single 'let nstep' line")
    if not 2 <= steps <= int(found[0][1]):
        raise BenchError(f"{steps} levels is outside 2 to {found[0][1]}")
    return pattern.sub(lambda match: f"{match.group(1)}{steps}", deck)


def read_figures(text, prefix="gain_db_"):
    """Figures printed as 'name = value' whose names start with prefix."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or not match.group(1).startswith(prefix):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{match.group(1)} = {match.group(2)}")
        figures[match.group(1)] = value
    if not figures:
        raise BenchError(f"no figure named {prefix}* was printed")
    return figures


def worst_difference(chosen, tight):
    """The figure whose values differ most between the two runs, and that difference."""
    missing = sorted(set(chosen) ^ set(tight))
    if missing:
        raise BenchError(f"the runs disagree on which figures they print: {', '.join(missing)}")
    name = max(sorted(chosen), key=lambda key: abs(chosen[key] - tight[key]))
    return name, abs(chosen[name] - tight[name])


def check(chosen, tight, limit):
    name, difference = worst_difference(chosen, tight)
    if not difference <= limit:
        raise BenchError(f"{name} moves by {difference:.4g} at ten times tighter settings, "
                         f"more than {limit:g}")
    return name, difference

