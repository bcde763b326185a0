#!/usr/bin/env python3
"""Runs and minutes of every bench of a recorded sign-off run, as a table for the README.

Each simulation runs on one thread, so the minutes of a run are its wall time from the file
times that signoff and the command benches leave: a deck or command run lasts from its command
file (run.log.cmd or command.log.cmd) to the last write of its log, and a command bench that
runs decks of its own is the sum of those decks, each from its deck to its log. Faults are
counted apart, by fault, and every further configuration in one line.
"""

import argparse
import pathlib
import sys


class TimingError(Exception):
    """A run folder whose times cannot be read."""


def seconds_between(start, end):
    if not start.exists() or not end.exists():
        raise TimingError(f"{end.parent}: no {start.name} or {end.name}")
    return end.stat().st_mtime - start.stat().st_mtime


def run_minutes(folder):
    """Minutes of one run folder: its own decks where a command ran them, else the run itself."""
    decks = [deck for deck in sorted(folder.rglob("*.sp"))
             if deck.name not in ("run.sp", "cells.spice") and deck.with_suffix(".log").exists()]
    if decks:
        return [seconds_between(deck, deck.with_suffix(".log")) / 60 for deck in decks]
    log = "command.log" if (folder / "command.log.cmd").exists() else "run.log"
    return [seconds_between(folder / f"{log}.cmd", folder / log) / 60]


def bench_rows(spec):
    """Bench name, runs, minutes and longest run under one spec folder."""
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        minutes = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            minutes += run_minutes(run)
        if not minutes:
            raise TimingError(f"{bench}: no runs")
        rows.append((bench.name, len(minutes), sum(minutes), max(minutes)))
    if not rows:
        raise TimingError(f"{spec}: no benches")
    return rows


def fault_rows(run):
    """A row of each fault of a run: its name with its benches, runs, minutes and longest run."""
    rows = []
    faults = run / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            fault_spec = fault / "run" / "spec"
            if not fault_spec.is_dir():
                continue
            own = bench_rows(fault_spec)
            rows.append((f"fault {fault.name} ({', '.join(row[0] for row in own)})",
                         sum(row[1] for row in own), sum(row[2] for row in own),
                         max(row[3] for row in own)))
    return rows


def table(runs):
    """One table of the first run's benches and faults, with each further run (another
    configuration) in a line of its own, every row's share of the whole and the total."""
    for run in runs:
        if not (run / "spec").is_dir():
            raise TimingError(f"{run}: no spec folder")
    first = runs[0]
    benches = sorted(bench_rows(first / "spec"), key=lambda row: -row[2])
    rows = list(benches)
    rows.append((f"all benches of {first.name}", sum(row[1] for row in benches),
                 sum(row[2] for row in benches), None))
    rows += fault_rows(first)
    for run in runs[1:]:
        own = bench_rows(run / "spec") + fault_rows(run)
        rows.append((f"{run.name}, its benches and faults", sum(row[1] for row in own),
                     sum(row[2] for row in own), max(row[3] for row in own)))
    total = sum(row[2] for row in rows if not row[0].startswith("all benches"))
    if total <= 0:
        raise TimingError("no run time at all")
    lines = ["| Bench | Runs | Minutes of runs | Share | Longest run |", "|---|---|---|---|---|"]
    for name, count, minutes, longest in rows:
        longest_text = "" if longest is None else f"{longest:.1f}"
        lines.append(f"| {name} | {count} | {minutes:.1f} | {100 * minutes / total:.1f}% | {longest_text} |")
    runs_total = sum(row[1] for row in rows if not row[0].startswith("all benches"))
    lines.append(f"| total | {runs_total} | {total:.1f} | 100% | |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=pathlib.Path, nargs="+",
                        help="folder of a signoff run, for example build/signoff/idac, then those "
                             "of the other configurations")
    arguments = parser.parse_args()
    try:
        print(table(arguments.run))
    except (TimingError, OSError) as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
