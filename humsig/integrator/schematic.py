from pathlib import Path

from . import CELL, PORTS, IntegratorError, instances


def lines(drawn=None):
    drawn = instances() if drawn is None else drawn
    names = [instance.name for instance in drawn]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise IntegratorError(f"instance names used twice: {', '.join(twice)}")
    text = [f".subckt {CELL} {' '.join(PORTS)}"]
    text += [instance.line() for instance in drawn]
    text.append(f".ends {CELL}")

    # a port that no instance reaches would pass as an open in LVS
    used = {net for instance in drawn for net in instance.nets.values()}
    unused = [port for port in PORTS if port not in used]
    if unused:
        raise IntegratorError(f"ports that no instance reaches: {' '.join(unused)}")
    return text


def write(path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {CELL}, written by {command} from its own cells"] + lines()) + "\n")
    return path
