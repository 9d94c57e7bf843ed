# ============================================================================
# tables.py : read whitespace tables written by ngspice decks
# ============================================================================

import math
from pathlib import Path


class TableError(ValueError):
    """A table file is missing, has the wrong header or a line that is no row."""


def read_columns(path, names):
    """Return {name: [float, ...]} from a file whose first line names the columns."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty table")
    header, rows = lines[0], lines[1:]
    if header != list(names):
        raise TableError(f"{path}: header {' '.join(header)!r}, expected {' '.join(names)!r}")
    if not rows:
        raise TableError(f"{path}: header but no rows")

    columns = {name: [] for name in names}
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}:{number}: {name} = {field!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} = {field!r} is not finite")
            columns[name].append(value)
    return columns
