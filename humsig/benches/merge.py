import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# transistors whose parallel fingers are merged; both models have the same source and drain junctions
MERGED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
# kit devices that pass through as written, with their terminal counts
KEPT = {
    "sky130_fd_pr__cap_mim_m3_1": 2,
    "sky130_fd_pr__cap_mim_m3_2": 2,
    "sky130_fd_pr__res_high_po_0p35": 3,
    "sky130_fd_pr__res_high_po_0p69": 3,
    "sky130_fd_pr__res_high_po_1p41": 3,
    "sky130_fd_pr__res_xhigh_po_0p35": 3,
}
# geometry that belongs to one end of the channel, swapped with the drain and source nets
ENDS = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))
CARDS = (".subckt", ".ends", ".global", ".end")

_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)")
_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
           "a": 1e-18, "": 1.0}


class MergeError(ValueError):
    pass


def number(word, where):
    match = _NUMBER.fullmatch(word.lower())
    if not match:
        raise MergeError(f"{where}: '{word}' is not a plain number")
    return float(match.group(1)) * _SCALES[match.group(2)]


@dataclass
class Device:
    name: str
    nets: list
    model: str
    words: dict
    count: int

    def key(self, scope):
        """The nets and sizes that a parallel finger must share, drain and source in sorted order."""
        drain, gate, source, body = self.nets
        values = {name: number(word, self.name) for name, word in self.words.items()}
        if drain > source:
            drain, source = source, drain
            for one, other in ENDS:
                if one in values or other in values:
                    values[one], values[other] = values.get(other), values.get(one)
        return scope, self.model, drain, gate, source, body, tuple(sorted(values.items(), key=lambda item: item[0]))

    def line(self):
        words = [f"{name}={word}" for name, word in self.words.items()]
        if self.count > 1:
            words.append(f"m={self.count}")
        return " ".join([self.name, *self.nets, self.model, *words])


@dataclass
class Result:
    text: str
    before: int
    after: int
    transistors_before: int
    transistors_after: int
    wiring: int


def logical_lines(text):
    """Lines with their '+' continuations joined, each with the number of its first line."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined or not joined[-1][1] or joined[-1][1].startswith("*"):
                raise MergeError(f"line {number_}: a continuation follows no element or card")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
            continue
        joined.append((number_, line))
    return joined


def _device(words, where):
    name = words[0]
    split = next((at for at, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[split:]):
        raise MergeError(f"{where}: {name} has a bare word among its parameters")
    nets, model = words[1:split - 1], words[split - 1] if split > 1 else ""
    model_key = model.lower()
    if model_key not in MERGED and model_key not in KEPT:
        raise MergeError(f"{where}: {name} is a '{model}', which is no kit device that the merge knows")
    terminals = 4 if model_key in MERGED else KEPT[model_key]
    if len(nets) != terminals:
        raise MergeError(f"{where}: {name} has {len(nets)} terminals where a {model} has {terminals}")

    parameters = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value or key in parameters:
            raise MergeError(f"{where}: {name} has a parameter '{word}' that is empty or given twice")
        number(value, f"{where}: {name}")
        parameters[key] = value
    count = 1
    if "m" in parameters:
        multiplier = number(parameters.pop("m"), f"{where}: {name}")
        if multiplier < 1 or multiplier != int(multiplier):
            raise MergeError(f"{where}: {name} has m={multiplier:g}, which is no whole count of devices")
        count = int(multiplier)
    if model_key in MERGED and not {"w", "l"} <= set(parameters):
        raise MergeError(f"{where}: {name} gives no w or no l")
    return Device(name, nets, model, parameters, count)


def _wire(words, where):
    if len(words) != 4:
        raise MergeError(f"{where}: {words[0]} must read NAME NODE NODE VALUE")
    number(words[3], f"{where}: {words[0]}")


def merge(text):
    """The netlist with each set of parallel transistor fingers as one instance with m= its count."""
    out, groups, names = [], {}, set()
    scope, before, transistors_before, wiring = None, 0, 0, 0
    for number_, line in logical_lines(text):
        where = f"line {number_}"
        if not line or line.startswith("*"):
            out.append(line)
            continue
        words = line.split()
        if any(word.startswith(("$", ";")) for word in words):
            raise MergeError(f"{where}: an inline comment is not read")
        head = words[0].lower()
        if head.startswith("."):
            if head not in CARDS:
                raise MergeError(f"{where}: the card '{words[0]}' is not read by the merge")
            if head == ".subckt":
                if scope is not None or len(words) < 2:
                    raise MergeError(f"{where}: a .subckt inside {scope} or without a name")
                scope = words[1].lower()
            elif head == ".ends":
                if scope is None:
                    raise MergeError(f"{where}: .ends closes no .subckt")
                scope = None
            out.append(line)
            continue
        if (scope, words[0].lower()) in names:
            raise MergeError(f"{where}: the name {words[0]} is used twice")
        names.add((scope, words[0].lower()))

        if head[0] in "rc":
            _wire(words, where)
            wiring += 1
            out.append(line)
            continue
        if head[0] != "x":
            raise MergeError(f"{where}: '{words[0]}' is an element that the merge does not read")

        device = _device(words, where)
        before += device.count
        if device.model.lower() not in MERGED:
            out.append(device)
            continue
        transistors_before += device.count
        key = device.key(scope)
        if key in groups:
            groups[key].count += device.count
        else:
            groups[key] = device
            out.append(device)
    if scope is not None:
        raise MergeError(f".subckt {scope} has no .ends")

    lines = [part.line() if isinstance(part, Device) else part for part in out]
    after = sum(1 for part in out if isinstance(part, Device))
    transistors_after = sum(1 for part in out if isinstance(part, Device) and part.model.lower() in MERGED)
    return Result("\n".join(lines) + "\n", before, after, transistors_before, transistors_after, wiring)


def merge_file(source, target):
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except OSError as error:
        raise MergeError(f"cannot read {source} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MergeError(f"{source} is not a text file") from None
    result = merge(text)
    if result.before == 0:
        raise MergeError(f"{source} holds no device")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result.text)
    return result


def summary(name, result):
    return (f"{name}: {result.before} device instances before the merge, {result.after} after "
            f"({result.transistors_before} transistors into {result.transistors_after}), "
            f"{result.wiring} wiring elements kept")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m humsig.benches.merge",
                                     description="merge the parallel transistor fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        result = merge_file(args.netlist, args.out)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(summary(Path(args.netlist).name, result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
