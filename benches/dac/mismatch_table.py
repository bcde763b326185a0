#!/usr/bin/env python3
"""Types the mismatch table of doc/design.rst from the values.csv of `make mismatch` runs."""

import argparse
import csv
import pathlib
import statistics
import sys

# Each row across mismatch, with the bench and the figure that its samples print.
SOURCES = {
    "dnl_mismatch": ("linearity", "dnl_lsb"),
    "inl_mismatch": ("linearity", "inl_lsb"),
    "zero_scale_mismatch": ("linearity", "zero_mv"),
    "gain_error_mismatch": ("linearity", "gain_pct"),
    "superposition_mismatch": ("linearity", "superposition_lsb"),
}
ROWS = tuple(SOURCES)


def sample_values(path, corner=None):
    """Samples of each row in a values.csv, of one corner only where corner is given (a CI run
    holds the samples of every corner in one file). A row's samples at ss_cold and ff_hot stand
    under its name with _extremes in a CI run, and under both names in a run of one corner."""
    found = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            row = record["row"].removesuffix("_extremes")
            if row not in ROWS or "sample" not in record["where"]:
                continue
            if corner is not None and not record["where"].startswith(f"{corner} sample"):
                continue
            found.setdefault((row, record["where"]), float(record["value"]))
    values = {row: [value for (name, _), value in found.items() if name == row] for row in ROWS}
    return values, 0


def folder_values(spec):
    """Samples of a run folder whose values.csv holds none, because one of its runs failed.

    Each sample's figures are read from its run's post.log, and a run without one is counted
    as failed.
    """
    values = {row: [] for row in ROWS}
    failed = {}
    for row, (bench, figure) in SOURCES.items():
        failed[row] = 0
        for run in sorted(pathlib.Path(spec, bench).glob("*_sample_*")):
            log = run / "post.log"
            if not log.exists():
                failed[row] += 1
                continue
            printed = dict(line.split(" = ", 1) for line in log.read_text().splitlines()
                           if " = " in line)
            if figure not in printed:
                sys.exit(f"mismatch_table: {log} prints no {figure}")
            values[row].append(float(printed[figure]))
    if len(set(failed.values())) != 1:
        sys.exit(f"mismatch_table: {spec} has failed runs {failed}, which differ between benches")
    return values, failed[ROWS[0]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+",
                        help="LABEL=path/to/values.csv, LABEL=path/to/values.csv@CORNER for the "
                             "samples of one corner, or LABEL=path/to/spec to read the runs")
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
        if pathlib.Path(path).is_dir():
            values, failed = folder_values(path)
        else:
            path, _, only = path.partition("@")
            values, failed = sample_values(path, only or None)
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
