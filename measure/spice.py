"""Decks run by a command bench: composed with signoff's header and cells, run in ngspice, checked."""

import os
import pathlib
import re
import subprocess

from measure.common import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def compose(deck, header, netlist, root):
    """A deck run outside signoff: its title, the corner's header and cells, then its body.

    Files included from $ROOT are written in place, with $ROOT resolved, because ngspice
    does not expand it.
    """
    lines = deck.splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            included = pathlib.Path(root, match.group(1)).read_text()
            body.extend(included.replace("$ROOT", str(root)).splitlines())
        else:
            body.append(line.replace("$ROOT", str(root)))
    return "\n".join(body) + "\n"


def figures_of(log):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return values


NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|Undefined parameter|"
                           r"Unable to open input file|meas.*failed!", re.IGNORECASE)


def check_log(name, log):
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise MeasureError(f"{name}: ngspice error: {errors[0]}")


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(name, log)
    return figures_of(log)


def command_setting(*more):
    """Run folder, header, netlist and project root of a command bench that signoff started.

    SPICE_USERINIT_DIR holds the start-up file that signoff gives every ngspice run, so it
    must be set too, with any further names in more.
    """
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR") + more
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    return (folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            pathlib.Path.cwd().resolve())
