import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

DECK = "deck.sp"
OUTPUT = "vectors.dat"
LOG = "ngspice.log"

# ngspice keeps going after some faults (a garbled instance line is dropped with a warning), so the log
# is searched as well as the exit code
FAULTS = re.compile(r"\berror\b|\bfatal\b|not a valid|ignored|can't find|unknown|singular matrix"
                    r"|timestep too small|no such vector|interrupted|aborted", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def control_block(vectors, tran=None):
    """Control section that runs the deck and writes `vectors` to OUTPUT.

    tran is the argument string of a tran command ("10n 5m 0 10n"); without it the deck's own .tran runs.
    """
    if not vectors:
        raise SimulationError("no vectors requested")

    # wrdata prints 8 digits by default, so time points under 0.1 ns apart at switch edges come out equal
    lines = [".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=15",
             f"tran {tran}" if tran else "run",
             f"wrdata {OUTPUT} {' '.join(vectors)}",
             ".endc"]
    return "\n".join(lines) + "\n"


def _with_control(deck_text, vectors):
    if re.search(r"^\s*\.control\b", deck_text, re.IGNORECASE | re.MULTILINE):
        return deck_text
    ends = list(re.finditer(r"^\s*\.end\s*$", deck_text, re.IGNORECASE | re.MULTILINE))
    if not ends:
        raise SimulationError("deck has neither a .control block nor an .end line")
    place = ends[-1].start()
    return deck_text[:place] + control_block(vectors) + deck_text[place:]


def _read(path, vectors):
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    rows = [line for line in lines[1:] if line.strip()]
    if not header or header[0] != "time":
        raise SimulationError(f"{path.name} does not start with a time column: {header[:3]}")
    if not rows:
        raise SimulationError(f"{path.name} holds no data rows")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} has an unreadable line: {error}") from None
    if table.shape[1] != len(header):
        raise SimulationError(f"{path.name} has {table.shape[1]} columns for {len(header)} names")

    names = [name.lower() for name in header]
    result = {"time": table[:, 0]}
    for vector in vectors:
        if vector.lower() not in names:
            raise SimulationError(f"vector {vector} is absent from {path.name} (holds {', '.join(header[1:])})")
        column = table[:, names.index(vector.lower())]
        if not np.all(np.isfinite(column)):
            raise SimulationError(f"vector {vector} holds NaN or inf")
        result[vector] = column
    return result


def _program():
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    return program


def _execute(program, folder, text):
    """Write the deck into a folder of its own, run it with one thread and return the checked log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if (folder / DECK).exists():
        raise SimulationError(f"{folder} already holds a run, every run needs a folder of its own")
    (folder / DECK).write_text(text)

    # the kit's compatibility mode, as signoff runs it; without it a switch at ss and -40 C reads 5% low
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", DECK], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}:\n{log[-2000:]}")
    faults = [line.strip() for line in log.splitlines() if FAULTS.search(line)]
    if faults:
        raise SimulationError(f"ngspice reported in {folder}:\n" + "\n".join(faults[:20]))
    return log


def run(deck_text, folder, vectors):
    """Run ngspice on deck_text in its own folder and return time and vectors as numpy arrays."""
    vectors = list(vectors)
    if not vectors:
        raise SimulationError("no vectors requested")
    program = _program()
    _execute(program, folder, _with_control(deck_text, vectors))
    return _read(Path(folder) / OUTPUT, vectors)


def run_log(folder, deck_text):
    """Run a deck with its own .control block in a folder of its own and return the log."""
    return _execute(_program(), folder, deck_text)


def printed(log, names, signed=False):
    """Values that ngspice printed as "name = number", each exactly once, finite, and positive unless signed."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in values:
            raise SimulationError(f"{name} was printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{name} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        if not signed and value <= 0.0:
            raise SimulationError(f"{name} is {value}, not a positive value")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return values
