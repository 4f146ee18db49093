import math
import os
from pathlib import Path


class TableError(ValueError):
    pass


def run_folder(arguments, script):
    """The folder a post script reads: its last argument when given, else SIGNOFF_DIR."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TableError(f"{script}: no folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, scale, columns, least_rows=2):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames.

    ngspice writes a complex vector as two columns under one name, real part first, and it comes back
    as a list of complex numbers. The scale must rise strictly from row to row.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path.name} is empty")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != scale:
        raise TableError(f"{path.name} does not start with a {scale} column")
    places = {}
    for index, name in enumerate(header[1:], start=1):
        places.setdefault(name, []).append(index)
    for name, indices in places.items():
        if name == scale or len(indices) > 2 or indices[-1] - indices[0] != len(indices) - 1:
            raise TableError(f"{path.name} has the column {name} in {len(indices)} places")
    missing = [name for name in columns if name.lower() not in places]
    if missing:
        raise TableError(f"{path.name} lacks {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"{path.name} line {number} has {len(fields)} fields for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path.name} line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path.name} line {number} holds NaN or inf")
        rows.append(values)
    if len(rows) < least_rows:
        raise TableError(f"{path.name} holds {len(rows)} rows, fewer than {least_rows}")

    axis = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise TableError(f"{path.name} has its {scale} standing still or going backwards")

    table = {scale: axis}
    for name in columns:
        indices = places[name.lower()]
        if len(indices) == 2:
            table[name] = [complex(row[indices[0]], row[indices[1]]) for row in rows]
        else:
            table[name] = [row[indices[0]] for row in rows]
    return table


def worst(figures, pick):
    """The key and value of the least (pick=min) or greatest (pick=max) figure."""
    if not figures:
        raise TableError("no figures to pick from")
    key = pick(figures, key=lambda name: figures[name])
    return key, figures[key]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
