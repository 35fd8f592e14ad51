import csv
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

from . import capacitors, model

GAIN_COLUMNS = ("vout_v", "gain_db")
CAPACITORS = ("cin_f", "c1f_f", "c2in_f", "c2f_f", "c2dac_f")
# plausible ranges, so that a value in the wrong unit (pF for F, C for K) is refused
RANGES = {
    "cin_f": (1e-15, 1e-10), "c1f_f": (1e-15, 1e-10), "c2in_f": (1e-15, 1e-10), "c2f_f": (1e-15, 1e-10),
    "c2dac_f": (1e-15, 1e-10), "parasitic_f": (0.0, 1e-10), "tau_s": (1e-12, 1e-5), "slew_v_per_s": (1e4, 1e11),
    "offset_v": (-1.0, 1.0), "hysteresis_v": (0.0, 1.0), "temp_k": (200.0, 450.0), "ota_noise_v": (0.0, 0.1),
    "input_ohm": (1.0, 1e8),
}
SECTIONS = {
    "capacitors": set(CAPACITORS),
    "first": {"gain_table", "gain_db", "parasitic_f", "tau_s", "slew_v_per_s"},
    "second": {"gain_table", "gain_db", "parasitic_f", "tau_s", "slew_v_per_s"},
    "comparator": {"offset_v", "hysteresis_v"},
    "noise": {"temp_k", "ota_noise_v"},
    "switch": {"input_ohm"},
}


class ConditionsError(ValueError):
    pass


def read_gain_table(path):
    """OTA gain against differential output, a CSV file with the columns vout_v and gain_db."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConditionsError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ConditionsError(f"{path}: not a text file") from None

    rows = [row for row in csv.reader(line for line in text.splitlines() if not line.startswith("#")) if row]
    if not rows:
        raise ConditionsError(f"{path}: no header line")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in GAIN_COLUMNS if name not in header]
    if missing:
        raise ConditionsError(f"{path}: missing column {', '.join(missing)} (the header has {', '.join(header)})")
    columns = [header.index(name) for name in GAIN_COLUMNS]

    vout, gain = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ConditionsError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
        try:
            values = [float(row[column]) for column in columns]
        except ValueError:
            raise ConditionsError(f"{path}: line {number} holds a field that is not a number: {','.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise ConditionsError(f"{path}: line {number} holds a value that is not finite: {','.join(row)}")
        vout.append(values[0])
        gain.append(values[1])

    for number in range(1, len(vout)):
        if vout[number] <= vout[number - 1]:
            raise ConditionsError(
                f"{path}: vout_v must rise strictly, but {vout[number]:g} V follows {vout[number - 1]:g} V "
                f"at line {number + 2}"
            )
    try:
        return model.GainCurve(tuple(vout), tuple(gain))
    except model.ModelError as error:
        raise ConditionsError(f"{path}: {error}") from None


def _number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConditionsError(f"{where}: key '{key}' must be a finite number")
    low, high = RANGES.get(key, (-math.inf, math.inf))
    if not low <= value <= high:
        raise ConditionsError(f"{where}: key '{key}' is {value:g}, outside {low:g} to {high:g}")
    return float(value)


def _integrator(table, where, folder, feedback_f):
    gain = None
    if "gain_table" in table and "gain_db" in table:
        raise ConditionsError(f"{where}: give gain_table or gain_db, not both")
    if "gain_table" in table:
        if not isinstance(table["gain_table"], str):
            raise ConditionsError(f"{where}: key 'gain_table' must be a path")
        gain = read_gain_table(folder / table["gain_table"])
    elif "gain_db" in table:
        try:
            gain = model.GainCurve.flat(_number(table, "gain_db", where))
        except model.ModelError as error:
            raise ConditionsError(f"{where}: {error}") from None
    parasitic = _number(table, "parasitic_f", where) / feedback_f if "parasitic_f" in table else 0.0
    tau = _number(table, "tau_s", where) if "tau_s" in table else None
    slew = _number(table, "slew_v_per_s", where) if "slew_v_per_s" in table else None
    if slew is not None and tau is None:
        raise ConditionsError(f"{where}: slew_v_per_s needs tau_s beside it")
    return model.Integrator(gain=gain, parasitic_ratio=parasitic, tau_s=tau, slew_v_per_s=slew)


def load(path, design):
    """Nonidealities of a loop run: the capacitors (default, the sized ones) and model.Conditions."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except OSError as error:
        raise ConditionsError(f"{path}: cannot read ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ConditionsError(f"{path}: not a valid TOML file ({error})") from None

    for name, value in data.items():
        if name not in SECTIONS:
            raise ConditionsError(f"{path}: unknown section [{name}]")
        if not isinstance(value, dict):
            raise ConditionsError(f"{path}: [{name}] must be a table")
        unknown = set(value) - SECTIONS[name]
        if unknown:
            raise ConditionsError(f"{path}: [{name}] has unknown keys {', '.join(sorted(unknown))}")

    sized = capacitors.size(design)
    given = data.get("capacitors", {})
    caps = SimpleNamespace(**{
        name: _number(given, name, f"{path} [capacitors]") if name in given else getattr(sized, name)
        for name in CAPACITORS
    })

    folder = path.parent
    first = _integrator(data.get("first", {}), f"{path} [first]", folder, caps.c1f_f)
    second = _integrator(data.get("second", {}), f"{path} [second]", folder, caps.c2f_f)
    comparator_table = data.get("comparator", {})
    comparator = model.Comparator(
        offset_v=_number(comparator_table, "offset_v", f"{path} [comparator]") if "offset_v" in comparator_table else 0.0,
        hysteresis_v=(_number(comparator_table, "hysteresis_v", f"{path} [comparator]")
                      if "hysteresis_v" in comparator_table else 0.0),
    )
    noise = data.get("noise", {})
    switch = data.get("switch", {})
    conditions = model.Conditions(
        first=first,
        second=second,
        comparator=comparator,
        temp_k=_number(noise, "temp_k", f"{path} [noise]") if "temp_k" in noise else None,
        ota_noise_v=_number(noise, "ota_noise_v", f"{path} [noise]") if "ota_noise_v" in noise else 0.0,
        switch_ohm=_number(switch, "input_ohm", f"{path} [switch]") if "input_ohm" in switch else None,
    )
    return caps, conditions
