import os
import sys


class MeasureError(Exception):
    """Input that a measurement cannot use."""


def read_columns(path, columns, comments=False):
    """Rows of floats from a whitespace table, every row exactly `columns` wide.

    With comments, lines that start with # are skipped.
    """
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or (comments and fields[0].startswith("#")):
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: expected {columns} fields, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def read_waveform(path):
    """Times and values of a 'time volts' waveform with # comments, at least two rows."""
    rows = read_columns(path, 2, comments=True)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    return [row[0] for row in rows], [row[1] for row in rows]


def value_at(times, values, time):
    """Linear interpolation of the waveform at time, which must lie inside it."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def pick_samples(rows, times, tolerance=1e-9):
    """Values of a 'time value' table at the given times, each of which must be a row."""
    values = []
    index = 0
    for time in times:
        while index < len(rows) and rows[index][0] < time - tolerance:
            index += 1
        if index == len(rows) or abs(rows[index][0] - time) > tolerance:
            raise MeasureError(f"no sample at {time:.9g} s")
        values.append(rows[index][1])
    return values


def read_value(path):
    """The single number that a file holds."""
    rows = read_columns(path, 1)
    if len(rows) != 1:
        raise MeasureError(f"{path}: expected one number, got {len(rows)}")
    return rows[0][0]


def in_run_folder(path):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except MeasureError as error:
        sys.exit(f"measure: {error}")
