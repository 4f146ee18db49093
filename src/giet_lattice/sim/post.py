import math
import os
import sys
from pathlib import Path

from . import corners


class PostError(ValueError):
    pass


# arguments and environment

def run_folder(arguments, script):
    """The folder a post script reads: its last argument when given, else SIGNOFF_DIR."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError(f"{script}: no folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def setting(environment, name):
    value = environment.get(name)
    if not value:
        raise PostError(f"{name} is not set")
    return value


def level(environment, name):
    """The kit's res or cap corner from signoff's SIGNOFF_RES or SIGNOFF_CAP."""
    value = setting(environment, name)
    try:
        return corners.level(value)
    except corners.CornerError:
        raise PostError(f"unknown {name[len('SIGNOFF_'):].lower()} corner {value!r}") from None


def temperature(environment):
    value = setting(environment, "SIGNOFF_TEMP")
    try:
        number = float(value)
    except ValueError:
        raise PostError(f"SIGNOFF_TEMP {value!r} is not a number") from None
    if not math.isfinite(number):
        raise PostError(f"SIGNOFF_TEMP is {value}")
    return number


# wrdata tables

def read_table(path, scale, columns, least_rows=2):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames.

    ngspice writes a complex vector as two columns under one name, real part first, and it comes back
    as a list of complex numbers. The scale must rise strictly from row to row.
    """
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{path.name} is empty")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != scale:
        raise PostError(f"{path.name} does not start with a {scale} column")
    places = {}
    for index, name in enumerate(header[1:], start=1):
        places.setdefault(name, []).append(index)
    for name, indices in places.items():
        if name == scale or len(indices) > 2 or indices[-1] - indices[0] != len(indices) - 1:
            raise PostError(f"{path.name} has the column {name} in {len(indices)} places")
    missing = [name for name in columns if name.lower() not in places]
    if missing:
        raise PostError(f"{path.name} lacks {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PostError(f"{path.name} line {number} has {len(fields)} fields for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path.name} line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path.name} line {number} holds NaN or inf")
        rows.append(values)
    if len(rows) < least_rows:
        raise PostError(f"{path.name} holds {len(rows)} rows, fewer than {least_rows}")

    axis = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise PostError(f"{path.name} has its {scale} standing still or going backwards")

    table = {scale: axis}
    for name in columns:
        indices = places[name.lower()]
        if len(indices) == 2:
            table[name] = [complex(row[indices[0]], row[indices[1]]) for row in rows]
        else:
            table[name] = [row[indices[0]] for row in rows]
    return table


def interpolate(xs, ys, x):
    for index in range(len(xs) - 1):
        low, high = xs[index], xs[index + 1]
        if low <= x <= high:
            return ys[index] + (ys[index + 1] - ys[index]) * (x - low) / (high - low)
    raise PostError(f"{x} lies outside {xs[0]} to {xs[-1]}")


# figures

def worst(figures, pick):
    """The key and value of the least (pick=min) or greatest (pick=max) figure."""
    if not figures:
        raise PostError("no figures to pick from")
    key = pick(figures, key=lambda name: figures[name])
    return key, figures[key]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(script, arguments, measure, usage, count=0, choices=None, errors=()):
    """Entry of a post script called as SCRIPT ARGUMENT... [FOLDER].

    The first count arguments go to measure, the first of them one of choices when given, and the
    run folder follows them. The figures that measure returns are printed as "name = value". The exit
    status is 2 for a wrong call and 1 for a failed measurement.
    """
    if len(arguments) not in (count, count + 1) or (choices is not None and arguments[0] not in choices):
        print(f"usage: {script} {usage}", file=sys.stderr)
        return 2
    try:
        folder = run_folder(arguments[count:], script)
        figures = measure(*arguments[:count], folder)
    except (PostError, *errors) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
