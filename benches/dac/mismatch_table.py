#!/usr/bin/env python3
"""Types the mismatch table of doc/design.rst from the values.csv of `make mismatch` runs."""

import argparse
import csv
import pathlib
import statistics
import sys

ROWS = ("dnl_mismatch", "inl_mismatch", "zero_scale_mismatch", "gain_error_mismatch")
FIGURES = {"dnl_lsb": "dnl_mismatch", "inl_lsb": "inl_mismatch", "zero_mv": "zero_scale_mismatch",
           "gain_pct": "gain_error_mismatch"}


def sample_values(path):
    values = {row: [] for row in ROWS}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["row"] in values and "sample" in record["where"]:
                values[record["row"]].append(float(record["value"]))
    return values, 0


def folder_values(spec):
    """Samples of a run folder whose values.csv holds none, because one of its runs failed.

    Each sample's figures are read from its run's post.log, and a run without one is counted
    as failed.
    """
    values = {row: [] for row in ROWS}
    runs = sorted(pathlib.Path(spec, "linearity").glob("*_sample_*"))
    failed = 0
    for run in runs:
        log = run / "post.log"
        if not log.exists():
            failed += 1
            continue
        printed = dict(line.split(" = ", 1) for line in log.read_text().splitlines() if " = " in line)
        for figure, row in FIGURES.items():
            if figure not in printed:
                sys.exit(f"mismatch_table: {log} prints no {figure}")
            values[row].append(float(printed[figure]))
    return values, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+",
                        help="CORNER=path/to/values.csv, or CORNER=path/to/spec to read the runs")
    arguments = parser.parse_args()

    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Corner")
    print("     - Samples")
    for row in ROWS:
        print(f"     - {row}, worst")
        print(f"     - {row}, 3 sigma")
    for run in arguments.runs:
        corner, path = run.split("=", 1)
        values, failed = (folder_values if pathlib.Path(path).is_dir() else sample_values)(path)
        counts = {len(found) for found in values.values()}
        if len(counts) != 1 or 0 in counts:
            sys.exit(f"mismatch_table: {path} has sample counts {sorted(counts)}")
        count = counts.pop()
        print(f"   * - {corner}")
        print(f"     - {count}" + (f" of {count + failed}, {failed} failed" if failed else ""))
        for row in ROWS:
            found = values[row]
            print(f"     - {max(found, key=abs):.3g}")
            print(f"     - {3 * statistics.stdev(found):.3g}")


if __name__ == "__main__":
    main()
