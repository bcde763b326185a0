"""The decoder's testbench and reset test around the real-number model, in Icarus."""

import argparse
import os
import pathlib
import re

from measure.common import MeasureError, print_figures, run
from measure.icarus import compile_bench, run_bench

SOURCES = ("rtl/idac_decoder.sv", "model/idac_model.sv")
IDEAL = "model/ideal.txt"
BENCHES = {
    "logic": ("benches/logic/logic_tb.sv", "logic_tb", "logic_failures", "failures"),
    "reset": ("benches/logic/logic_reset_tb.sv", "logic_reset_tb", "unknown_outputs", "unknown_outputs"),
}


def count(log, name):
    """The one count that the testbench prints last under name."""
    matches = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(matches) != 1:
        raise MeasureError(f"the testbench printed {len(matches)} lines '{name} = N'")
    return int(matches[0])


def simulate(folder, root, bench):
    source, top, printed, figure = BENCHES[bench]
    image = compile_bench(folder, root, SOURCES + (source,), top)
    log = run_bench(folder, image, [f"+parameters={root / IDEAL}"], top)
    return {figure: count(log, printed)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give --folder or set SIGNOFF_DIR")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print_figures(simulate(folder, pathlib.Path.cwd().resolve(), arguments.bench))


if __name__ == "__main__":
    run(main)
