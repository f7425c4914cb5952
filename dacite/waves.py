# ----------------------------------------------------------------------
# waves.py   reader for ngspice wrdata records
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np


# d_cosim prints these when the controller and the analog solver have
# fallen out of step, after which the record looks whole but is wrong
COSIM_FAULTS = ("XSPICE time is behind vtime", "output scheduled with impossible delay")


class RecordError(ValueError):
    """A record that is missing, short, garbled or lacks a column."""


def check_run_log(directory):
    """Fail on a missing simulator log or one that shows the co-simulation
    out of step."""
    path = Path(directory) / "run.log"
    if not path.is_file():
        raise RecordError(f"{path}: no simulator log")
    text = path.read_text(errors="replace")
    for message in COSIM_FAULTS:
        if message in text:
            raise RecordError(f"{path}: the co-simulation fell out of step ({message})")


def read_record(path, required=(), min_rows=10, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array; the scale (time, or frequency
    for a noise record) is always present.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise RecordError(f"{path}: first line is not a header starting with '{scale}'")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated column names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value that is not finite")
        rows.append(values)

    if len(rows) < min_rows:
        raise RecordError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = np.array(rows)
    record = {name: table[:, index] for index, name in enumerate(names)}

    if np.any(np.diff(record[scale]) <= 0):
        raise RecordError(f"{path}: {scale} does not increase")

    missing = [name for name in required if name not in record]
    if missing:
        raise RecordError(f"{path}: missing columns {', '.join(missing)}")
    return record


def constant(record, name):
    """The value of a column that must be the same in every row."""
    values = record[name]
    if np.ptp(values) > 1e-9 * float(np.max(np.abs(values))):
        raise RecordError(f"column {name} is not constant")
    return float(values[0])


def value_at(record, name, time):
    """Linear interpolation of one column at one time inside the record."""
    times = record["time"]
    if time < times[0] or time > times[-1]:
        raise RecordError(f"{name} asked at {time:g} s, outside the record")
    return float(np.interp(time, times, record[name]))


def run_post(load, compute, check=None):
    """A bench's post script: print each figure, or fail on a bad record.

    check, given the printed figures, names a reason to fail the run after
    all, or returns None.
    """
    try:
        figures = compute(load())
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    problem = check(figures) if check else None
    if problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0
