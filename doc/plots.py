#!/usr/bin/env python3
"""Datasheet plots from a recorded sign-off run.

The transistor DNL and INL come from the linearity bench's operating points on the extracted
array and resistor pair (linearity/CORNER/linearity.txt, and the mismatch samples of one corner),
built to 256 codes as the bench's own measure builds them. The model's curves come from the
model bench's runs (model/CORNER/model_ramp.txt), its mismatch spread from a run of that bench
with samples, and the steps from the settling bench on the extracted blocks
(settling/CORNER_temp_T/settling.txt).
Each file's name says where its curves come from.
"""

import argparse
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError  # noqa: E402
from measure.linearity import all_codes, endpoint_errors, read_samples  # noqa: E402
from measure.model import read_ramp  # noqa: E402

CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss_cold, 1.62 V, -40 C",
           "ff_hot": "ff_hot, 1.98 V, 125 C"}
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
TEMPERATURES = {"tt": 27, "ss_cold": -40, "ff_hot": 125}
UP_EDGE, DOWN_EDGE = 2.01e-6, 5.01e-6  # as in benches/dac/settling.sp


def load_matplotlib():
    """matplotlib is not part of the machine's Python, so it is installed where this runs."""
    try:
        import matplotlib
    except ImportError:
        pip = [sys.executable, "-m", "pip", "install", "--quiet", "matplotlib"]
        if subprocess.run(pip).returncode != 0:
            subprocess.run(pip + ["--break-system-packages"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def corner_ramps(run):
    ramps = {}
    for corner in CORNERS:
        path = run / "model" / corner / "model_ramp.txt"
        if not path.exists():
            sys.exit(f"plots: no {path}")
        ramps[corner] = read_ramp(path)
    return ramps


def sample_ramps(samples):
    paths = sorted(samples.glob("model/*_sample_*/model_ramp.txt"))
    if not paths:
        sys.exit(f"plots: no mismatch samples of the model under {samples}")
    return [read_ramp(path) for path in paths]


def linearity_codes(folder):
    """The 256 codes that the linearity bench built in one run folder."""
    try:
        return all_codes(read_samples(folder / "linearity.txt", columns=3))
    except MeasureError as error:
        sys.exit(f"plots: {error}")


def transistor_linearity(run, sample_corner):
    corners = {}
    for corner in CORNERS:
        folder = run / "linearity" / corner
        if not folder.is_dir():
            sys.exit(f"plots: no {folder}")
        corners[corner] = linearity_codes(folder)
    folders = sorted((run / "linearity").glob(f"{sample_corner}_sample_*"))
    if not folders:
        sys.exit(f"plots: no mismatch samples of the linearity bench under {run}")
    return corners, [linearity_codes(folder) for folder in folders]


def settling_waveform(run, corner):
    path = run / "settling" / f"{corner}_temp_{TEMPERATURES[corner]}" / "settling.txt"
    if not path.exists():
        sys.exit(f"plots: no {path}")
    times, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
    return times, values


def transfer(pyplot, ramps, output):
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    codes = list(range(256))
    for corner, ramp in ramps.items():
        axis.plot(codes, ramp, color=COLOURS[corner], label=CORNERS[corner], linewidth=1)
    axis.set_xlabel("code")
    axis.set_ylabel("out (V)")
    axis.set_xlim(0, 255)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Transfer function, real-number model", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def linearity(pyplot, ramps, samples, sample_corner, title, output):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5), dpi=80, sharex=True)
    for index, ramp in enumerate(samples):
        inl, dnl, _ = endpoint_errors(ramp)
        label = f"{len(samples)} mismatch samples at {sample_corner}" if index == 0 else None
        top.plot(range(1, 256), dnl, color="#999999", linewidth=0.5, label=label)
        bottom.plot(range(256), inl, color="#999999", linewidth=0.5, label=label)
    for corner, ramp in ramps.items():
        inl, dnl, _ = endpoint_errors(ramp)
        top.plot(range(1, 256), dnl, color=COLOURS[corner], linewidth=1, label=CORNERS[corner])
        bottom.plot(range(256), inl, color=COLOURS[corner], linewidth=1, label=CORNERS[corner])
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=7, ncol=2)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def settling(pyplot, run, output):
    figure, (up, down) = pyplot.subplots(1, 2, figsize=(7, 3.4), dpi=100, sharey=True)
    for corner in CORNERS:
        times, values = settling_waveform(run, corner)
        for axis, edge in ((up, UP_EDGE), (down, DOWN_EDGE)):
            window = [(1e6 * (t - edge), v) for t, v in zip(times, values)
                      if -0.2e-6 <= t - edge <= 1.5e-6]
            axis.plot([t for t, _ in window], [v for _, v in window], color=COLOURS[corner],
                      linewidth=1, label=CORNERS[corner])
    up.set_title("0 to 255", fontsize=9)
    down.set_title("255 to 0", fontsize=9)
    up.set_ylabel("out (V)")
    for axis in (up, down):
        axis.set_xlabel("time from the clock edge (us)")
        axis.grid(True, linewidth=0.3)
    up.legend(fontsize=7)
    figure.suptitle("Full-scale steps into 2 pF, transistors with the extracted array and resistor pair",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=pathlib.Path, help="spec folder of a signoff run of signoff/idac.toml")
    parser.add_argument("--samples", type=pathlib.Path,
                        help="spec folder of a model run with samples; without it the model's "
                             "DNL and INL plot is left as it is")
    parser.add_argument("--sample-corner", default="tt")
    parser.add_argument("--run-name", required=True, help="the run, as the plot names it")
    parser.add_argument("--output", type=pathlib.Path, default=HERE)
    arguments = parser.parse_args()

    pyplot = load_matplotlib()
    corners, samples = transistor_linearity(arguments.run, arguments.sample_corner)
    linearity(pyplot, corners, samples, arguments.sample_corner,
              "DNL and endpoint INL, linearity bench on transistors with the extracted blocks,\n"
              f"{arguments.run_name}", arguments.output / "linearity_extracted.png")
    ramps = corner_ramps(arguments.run)
    transfer(pyplot, ramps, arguments.output / "transfer_model.png")
    if arguments.samples:
        linearity(pyplot, ramps, sample_ramps(arguments.samples), arguments.sample_corner,
                  "DNL and endpoint INL of all 256 codes, real-number model",
                  arguments.output / "linearity_model.png")
    else:
        print("plots: linearity_model.png left as it is, because no model samples were given")
    settling(pyplot, arguments.run, arguments.output / "settling_extracted.png")


if __name__ == "__main__":
    main()
