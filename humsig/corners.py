import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "integrator1.limits.toml"
CROSSINGS = ROOT / "signoff" / "characterise.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str = "nom"

    @property
    def devices(self):
        """The key of the transistor tables, which depend on process and temperature only."""
        return (self.process, self.temp)


def _corner(entry, where):
    if not isinstance(entry, dict):
        raise CornerError(f"{where}: each entry must be a table")
    missing = [key for key in ("name", "process", "temp", "vdd") if key not in entry]
    if missing:
        raise CornerError(f"{where}: missing {', '.join(missing)}")
    name = entry["name"]
    if not isinstance(name, str) or not name:
        raise CornerError(f"{where}: name must be a word")
    process = entry["process"]
    if process not in PROCESSES:
        raise CornerError(f"{where} {name}: unknown process {process!r}")
    numbers = {}
    for key in ("temp", "vdd"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{where} {name}: {key} must be a number")
        numbers[key] = float(value)
    if not -55 <= numbers["temp"] <= 150:
        raise CornerError(f"{where} {name}: temperature {numbers['temp']} C is outside -55 C to 150 C")
    if not 1.0 <= numbers["vdd"] <= 2.0:
        raise CornerError(f"{where} {name}: supply {numbers['vdd']} V is outside 1.0 V to 2.0 V")

    # the limits file names passives as res and cap, which must agree on sky130
    passives = entry.get("passives")
    res, cap = entry.get("res"), entry.get("cap")
    if res is not None or cap is not None:
        if res != cap:
            raise CornerError(f"{where} {name}: res and cap passives differ ({res}, {cap})")
        passives = res
    passives = passives or "nom"
    if passives not in PASSIVES:
        raise CornerError(f"{where} {name}: unknown passives {passives!r}")
    return Corner(name, process, numbers["temp"], numbers["vdd"], passives)


def _read(path, section):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CornerError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    entries = data.get(section)
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[{section}]] entries")
    corners = [_corner(entry, f"{path} [[{section}]]") for entry in entries]
    names = [corner.name for corner in corners]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CornerError(f"{path}: corner {', '.join(twice)} given twice")
    return corners


def ci(path=LIMITS):
    return _read(path, "corner")


def crossings(path=CROSSINGS):
    return _read(path, "corner")


def every(limits=LIMITS, crossing_file=CROSSINGS):
    return ci(limits) + crossings(crossing_file)


def named(name, limits=LIMITS, crossing_file=CROSSINGS):
    for corner in every(limits, crossing_file):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner or crossing named {name!r}")
