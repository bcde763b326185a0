"""The decoder's testbench and reset test around the real-number model, in Icarus."""

import argparse
import os
import pathlib
import re
import subprocess

from measure.common import MeasureError, print_figures, run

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
    image = folder / f"{top}.vvp"
    sources = [str(root / path) for path in SOURCES + (source,)]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
    result = subprocess.run(["vvp", "-n", image.name, f"+parameters={root / IDEAL}"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log:
        raise MeasureError(f"{top} failed: {log.strip()[-2000:]}")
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
