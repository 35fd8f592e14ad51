import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class DesignError(ValueError):
    pass


def _number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: key '{key}' must be a number, got {type(value).__name__}")
    if not math.isfinite(value):
        raise DesignError(f"{where}: key '{key}' is not finite")
    return float(value)


def _positive(table, key, where):
    value = _number(table, key, where)
    if value <= 0:
        raise DesignError(f"{where}: key '{key}' must be positive, got {value}")
    return value


def _vector(table, key, where, length):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if not isinstance(value, list) or len(value) != length:
        raise DesignError(f"{where}: key '{key}' must be a list of {length} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise DesignError(f"{where}: key '{key}' holds a non-number: {item!r}")
    return [float(item) for item in value]


def _section(data, name):
    if name not in data:
        raise DesignError(f"missing section [{name}]")
    if not isinstance(data[name], dict):
        raise DesignError(f"[{name}] must be a table")
    return data[name]


@dataclass(frozen=True)
class Design:
    name: str
    a: list
    b: list
    c: list
    g: float
    h_inf: float
    fs_hz: float
    osr: int
    full_scale_v: float
    snr_ktc_db: float
    temp_k: float
    input_amplitude: float
    c2in_f: float
    unit_min_f: float
    unit_max_f: float
    ratio_tolerance_pct: float
    input_hz: float
    start_clocks: int
    record_clocks: int
    seed: int

    @property
    def bandwidth_hz(self):
        return self.fs_hz / (2 * self.osr)


def load(path):
    path = Path(path)
    try:
        text = path.read_bytes()
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: not a valid TOML file ({error})") from None

    loop = _section(data, "loop")
    noise = _section(data, "noise")
    caps = _section(data, "capacitors")
    record = _section(data, "record")

    order = loop.get("order")
    if order != 2 or isinstance(order, bool):
        raise DesignError("[loop]: key 'order' must be the integer 2 (only the second-order CRFB loop is sized)")
    osr = loop.get("osr")
    if isinstance(osr, bool) or not isinstance(osr, int) or osr < 2:
        raise DesignError("[loop]: key 'osr' must be an integer of at least 2")
    counts = {}
    for key, least in (("start_clocks", 0), ("record_clocks", 2), ("seed", 0)):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise DesignError(f"[record]: key '{key}' must be an integer of at least {least}")
        counts[key] = value

    design = Design(
        name=path.stem,
        a=_vector(loop, "a", "[loop]", order),
        b=_vector(loop, "b", "[loop]", order + 1),
        c=_vector(loop, "c", "[loop]", order),
        g=_number(loop, "g", "[loop]"),
        h_inf=_positive(loop, "h_inf", "[loop]"),
        fs_hz=_positive(loop, "fs_hz", "[loop]"),
        osr=osr,
        full_scale_v=_positive(loop, "full_scale_v", "[loop]"),
        snr_ktc_db=_positive(noise, "snr_ktc_db", "[noise]"),
        temp_k=_positive(noise, "temp_k", "[noise]"),
        input_amplitude=_positive(noise, "input_amplitude", "[noise]"),
        c2in_f=_positive(caps, "c2in_f", "[capacitors]"),
        unit_min_f=_positive(caps, "unit_min_f", "[capacitors]"),
        unit_max_f=_positive(caps, "unit_max_f", "[capacitors]"),
        ratio_tolerance_pct=_positive(caps, "ratio_tolerance_pct", "[capacitors]"),
        input_hz=_positive(record, "input_hz", "[record]"),
        **counts,
    )
    if design.a[0] <= 0 or design.c[0] <= 0 or design.a[1] <= 0:
        raise DesignError("[loop]: a1, a2 and c1 must be positive to give capacitors")
    if design.unit_min_f >= design.unit_max_f:
        raise DesignError("[capacitors]: unit_min_f must be below unit_max_f")
    if design.input_amplitude > 1:
        raise DesignError("[noise]: input_amplitude is a fraction of full scale and must not exceed 1")
    if design.input_hz >= design.bandwidth_hz:
        raise DesignError(f"[record]: input_hz {design.input_hz:g} Hz lies outside the {design.bandwidth_hz:g} Hz band")
    return design
