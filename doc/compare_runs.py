#!/usr/bin/env python3
"""Figures of one recorded run against another's, row by row, as a table for doc/design.rst.

Each run is a values.csv that `signoff run` or `signoff sim` leaves in its spec folder. A row
and place (corner, sample or temperature) found in both is compared, and the difference is held
to the tolerance of its row, within which a change of bench or simulator setting counts as
leaving the figure unchanged. A row with no tolerance here is printed and not judged.
"""

import argparse
import csv
import pathlib
import sys

# ROW TOLERANCES
# settled figures in their own units, backward excursions in LSB, times in us or ns
TOLERANCES = {
    "dnl": 0.001, "dnl_mismatch": 0.001, "inl": 0.001, "inl_mismatch": 0.001,
    "inl_half": 0.001, "zero_scale": 0.01, "zero_scale_mismatch": 0.01, "gain_error": 0.001,
    "gain_error_mismatch": 0.001, "superposition": 0.001, "superposition_mismatch": 0.001,
    "dnl_mismatch_extremes": 0.001, "inl_mismatch_extremes": 0.001,
    "zero_scale_mismatch_extremes": 0.01, "gain_error_mismatch_extremes": 0.001,
    "ramp": 0.001, "ramp_full": 0.001, "ramp_full_overlap": 0.001, "model_agreement": 0.001,
    "ramp_backward": 0.02, "settling_backward": 0.02,
    "settling": 0.005, "settling_down": 0.005, "model_halfway": 5,
}


class CompareError(Exception):
    """A values file that cannot be compared."""


def read_values(path):
    """{(row, where): (value, unit)} of a values.csv."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from error
    values = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise CompareError(f"{path}: expected the columns row, where, value and unit")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CompareError(f"{path}:{number}: {line['value']!r} is not a number") from None
            values[(line["row"], line["where"])] = (value, line["unit"])
    if not values:
        raise CompareError(f"{path}: no figures")
    return values


def compare(before, after, renames=None):
    """Rows of (row, where, before, after, difference, tolerance) for every row and place that
    both runs hold; renames maps a row of the earlier run to its name in the later."""
    renames = renames or {}
    rows = []
    for (row, where), (old, unit) in sorted(before.items()):
        name = renames.get(row, row)
        if (name, where) not in after:
            continue
        new, new_unit = after[(name, where)]
        if new_unit != unit:
            raise CompareError(f"{name} at {where}: unit {unit} before and {new_unit} after")
        rows.append((name, where, old, new, new - old, TOLERANCES.get(name)))
    if not rows:
        raise CompareError("the two runs share no row")
    return rows


def tolerance_text(tolerance):
    return "none" if tolerance is None else f"{tolerance:g}"


def mark(difference, tolerance):
    """A row with no tolerance here is printed and not judged."""
    if tolerance is None:
        return "not judged"
    return "within" if abs(difference) <= tolerance else "OUTSIDE"


def table(rows):
    lines = ["| Row | Where | Before | After | Difference | Tolerance | |", "|---|---|---|---|---|---|---|"]
    for name, where, old, new, difference, tolerance in rows:
        lines.append(f"| {name} | {where} | {old:.6g} | {new:.6g} | {difference:+.3g} | "
                     f"{tolerance_text(tolerance)} | {mark(difference, tolerance)} |")
    return "\n".join(lines) + "\n"


def summary(rows):
    """Largest difference of each row, with the place where it falls."""
    lines = ["| Row | Places | Largest difference | Where | Tolerance | |", "|---|---|---|---|---|---|"]
    for name in sorted({row[0] for row in rows}):
        own = [row for row in rows if row[0] == name]
        worst = max(own, key=lambda row: abs(row[4]))
        lines.append(f"| {name} | {len(own)} | {worst[4]:+.3g} | {worst[1]} | "
                     f"{tolerance_text(worst[5])} | {mark(worst[4], worst[5])} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=pathlib.Path, help="values.csv of the earlier run")
    parser.add_argument("after", type=pathlib.Path, help="values.csv of the later run")
    parser.add_argument("--rename", action="append", default=[], metavar="BEFORE=AFTER",
                        help="a row of the earlier run that the later run names otherwise")
    parser.add_argument("--full", action="store_true", help="every place, not the largest of each row")
    arguments = parser.parse_args()
    try:
        renames = {}
        for pair in arguments.rename:
            old, separator, new = pair.partition("=")
            if not separator or not old or not new:
                raise CompareError(f"--rename {pair}: expected BEFORE=AFTER")
            renames[old] = new
        rows = compare(read_values(arguments.before), read_values(arguments.after), renames)
        print(table(rows) if arguments.full else summary(rows))
    except CompareError as error:
        sys.exit(f"compare_runs: {error}")
    if any(mark(row[4], row[5]) == "OUTSIDE" for row in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
