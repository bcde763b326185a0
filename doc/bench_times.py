#!/usr/bin/env python3
"""Runs and minutes of every bench of a recorded sign-off run, as a table for the README.

Each simulation runs on one thread, so the minutes of a run are its wall time from the file
times that signoff and the command benches leave: a deck or command run lasts from its command
file (run.log.cmd or command.log.cmd) to the last write of its log, and a command bench that
runs decks of its own is the sum of those decks, each from its deck to its log. Faults are
counted apart, by fault.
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


def table(run):
    spec = run / "spec"
    if not spec.is_dir():
        raise TimingError(f"{run}: no spec folder")
    lines = ["| Bench | Runs | Minutes of runs | Longest run |", "|---|---|---|---|"]
    rows = sorted(bench_rows(spec), key=lambda row: -row[2])
    for name, runs, total, longest in rows:
        lines.append(f"| {name} | {runs} | {total:.1f} | {longest:.1f} |")
    total = sum(row[2] for row in rows)
    lines.append(f"| all benches | {sum(row[1] for row in rows)} | {total:.1f} | |")
    faults = run / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            fault_spec = fault / "run" / "spec"
            if not fault_spec.is_dir():
                continue
            fault_rows = bench_rows(fault_spec)
            lines.append(f"| fault {fault.name} ({', '.join(row[0] for row in fault_rows)}) "
                         f"| {sum(row[1] for row in fault_rows)} "
                         f"| {sum(row[2] for row in fault_rows):.1f} "
                         f"| {max(row[3] for row in fault_rows):.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=pathlib.Path, nargs="+",
                        help="folder of a signoff run, for example build/signoff/idac")
    arguments = parser.parse_args()
    try:
        for run in arguments.run:
            print(f"{run}\n")
            print(table(run))
    except (TimingError, OSError) as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
