"""DNL and INL of the 256 codes built from the array's 19 element currents."""

import argparse
import math

from measure.common import MeasureError, in_run_folder, print_figures, run
from measure.linearity import endpoint_errors, transfer, worst

SEGMENTS = [f"seg{k}" for k in range(15)]
BINARY = [f"bin{k}" for k in range(4)]


def read_currents(path):
    """Element name and current pairs, every element exactly once."""
    currents = {}
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in SEGMENTS + BINARY:
                raise MeasureError(f"{path}:{number}: expected an element and a current")
            if fields[0] in currents:
                raise MeasureError(f"{path}:{number}: {fields[0]} twice")
            try:
                value = float(fields[1])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {fields[1]} is not a current")
            currents[fields[0]] = value
    missing = [name for name in SEGMENTS + BINARY if name not in currents]
    if missing:
        raise MeasureError(f"{path}: no current for {', '.join(missing)}")
    return currents


def figures(currents):
    """The sources hold the drains, so the current an element sinks reads negative."""
    binary = [-currents[name] for name in BINARY]
    segments = [-currents[name] for name in SEGMENTS]
    inl, dnl, lsb = endpoint_errors(transfer(0.0, binary, segments))
    return {
        "dnl_lsb": abs(worst(dnl)),
        "inl_lsb": abs(worst(inl)),
        "dnl_signed_lsb": worst(dnl),
        "inl_signed_lsb": worst(inl),
        "unit_na": lsb * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--currents", default="currents.txt", help="'element amperes' lines")
    arguments = parser.parse_args()
    print_figures(figures(read_currents(in_run_folder(arguments.currents))))


if __name__ == "__main__":
    run(main)
