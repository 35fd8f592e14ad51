import math
from pathlib import Path

from . import BenchError


def read_columns(path, names, least_rows=2):
    """Named columns of a file that ngspice wrote with wrdata, wr_vecnames and wr_singlescale set.

    ngspice writes a complex vector as two columns under the same name, so such a
    column comes back as complex numbers.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing, so the deck stopped before writing it") from None
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0][1]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)} (its header is '{' '.join(header)}')")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise BenchError(f"{path}, line {number}: {len(words)} fields where the header names {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}, line {number}: '{' '.join(words)}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}, line {number}: '{' '.join(words)}' holds a value that is not finite")
        rows.append(row)
    if len(rows) < least_rows:
        raise BenchError(f"{path} holds {len(rows)} rows, fewer than the {least_rows} the bench needs")

    columns = {}
    for name in names:
        index = header.index(name)
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
        else:
            columns[name] = [row[index] for row in rows]
    return columns
