import math
import os
import re
import subprocess
from pathlib import Path

TIME_LIMIT_S = 600

_PROBLEM = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small", re.IGNORECASE)
_VALUE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(name):
    """A setting that must be a finite number."""
    word = setting(name)
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{name} = {word!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {word!r} is not a number")
    return value


def read_input(name):
    path = Path(setting(name)).resolve()
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{name}: cannot read {path} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BenchError(f"{name}: {path} is not a text file") from None
    return path, text


def run_ngspice(deck, log, timeout=TIME_LIMIT_S):
    # ngspice takes its thread count from OpenMP as well as from num_threads in the deck
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            env=environment,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {deck} within {timeout} s") from None
    log.write_text(result.stdout + result.stderr)

    problems = [line.strip() for line in (result.stdout + result.stderr).splitlines() if _PROBLEM.search(line)]
    if result.returncode != 0 or problems:
        cause = "; ".join(problems[:3]) if problems else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {cause} (log in {log})")
    return result.stdout


def read_rows(path, columns):
    """Rows of a comma-separated file whose first line, after '#' comments, names the columns."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0].split(",")) != tuple(columns):
        raise BenchError(f"{path} must begin with the columns {','.join(columns)}")
    return rows[1:]


def read_values(output, names):
    """Values printed by ngspice as 'name = number', each exactly once."""
    values = {}
    for line in output.splitlines():
        match = _VALUE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in values:
            raise BenchError(f"ngspice printed {name} more than once")
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {word}, which is not a real number") from None
        if not math.isfinite(value):
            raise BenchError(f"ngspice printed {name} = {word}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.7g}")
