#!/usr/bin/env python3
"""Types the mismatch table of doc/design.rst from the values.csv of `make mismatch` runs."""

import argparse
import csv
import statistics
import sys

ROWS = ("dnl_mismatch", "inl_mismatch", "zero_scale_mismatch", "gain_error_mismatch")


def sample_values(path):
    values = {row: [] for row in ROWS}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["row"] in values and "sample" in record["where"]:
                values[record["row"]].append(float(record["value"]))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=path/to/values.csv")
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
        values = sample_values(path)
        counts = {len(found) for found in values.values()}
        if len(counts) != 1 or 0 in counts:
            sys.exit(f"mismatch_table: {path} has sample counts {sorted(counts)}")
        print(f"   * - {corner}")
        print(f"     - {counts.pop()}")
        for row in ROWS:
            found = values[row]
            print(f"     - {max(found, key=abs):.3g}")
            print(f"     - {3 * statistics.stdev(found):.3g}")


if __name__ == "__main__":
    main()
