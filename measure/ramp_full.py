"""Codes 0 to 255 at 1 MHz on the whole DAC, as four segments of 64 codes run in parallel."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import time

from measure import ramp
from measure.common import MeasureError, pick_samples, print_figures, read_columns, run
from measure.linearity import ideal_lsb
from measure.spice import command_setting, compose, simulate

# as in benches/dac/decks.py
SEGMENTS = 4
SEGMENT_CODES = 64
LEAD = 2
HOLD_US = 6
FIRST_HOLD_US = 2

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
KLU = "Using KLU as Direct Linear Solver"


def segment_codes(index):
    """Codes of a segment and its hold, from the edge at 1.01 us that loads the first code to
    the edge that loads the second."""
    first = index * SEGMENT_CODES
    if index == 0:
        return list(range(SEGMENT_CODES)), FIRST_HOLD_US
    return list(range(first - LEAD, first + SEGMENT_CODES)), HOLD_US


def sample_times(index):
    codes, hold = segment_codes(index)
    return [(hold + 1 + position) * 1e-6 for position in range(len(codes))]


def judged_from(index):
    """Position in the segment of the first step that it judges; the steps before are overlaps."""
    return 1 if index == 0 else LEAD


# ONE SEGMENT

def read_segment(folder, index):
    """Samples of a segment's codes, each sampled 10 ns before the next code's edge."""
    times = sample_times(index)
    samples = pick_samples(read_columns(str(folder / "ramp.txt"), 2), times)
    if not all(math.isfinite(value) for value in samples):
        raise MeasureError(f"{folder}/ramp.txt: a sample that is not a number")
    return samples


# STITCHING
# Each later segment reaches its start code through its own settling, so its absolute level
# can differ from the one the previous segment reached. The whole ramp is therefore rebuilt
# from the judged steps, starting at the first segment's code 0, and never from the levels.

def stitch(segments, vref):
    """Figures of codes 0 to 255 from the samples of every segment, in order.

    Returns the figures and the step into each code, in volts.
    """
    if len(segments) != SEGMENTS:
        raise MeasureError(f"{len(segments)} segments, expected {SEGMENTS}")
    lsb = ideal_lsb(vref)
    steps = {}
    overlaps = []
    for index, samples in enumerate(segments):
        codes = segment_codes(index)[0]
        if len(samples) != len(codes):
            raise MeasureError(f"segment {index}: {len(samples)} samples for {len(codes)} codes")
        for position in range(1, len(codes)):
            step = samples[position] - samples[position - 1]
            code = codes[position]
            if position < judged_from(index):
                if code not in steps:
                    raise MeasureError(f"segment {index}: the step into code {code} was not judged before")
                overlaps.append(abs(step - steps[code]) / lsb)
            elif code in steps:
                raise MeasureError(f"segment {index}: the step into code {code} is judged twice")
            else:
                steps[code] = step
    if sorted(steps) != list(range(1, 256)):
        raise MeasureError("the segments do not judge every step from code 0 to 255 once")
    if not overlaps:
        raise MeasureError("no overlap step")

    levels = [segments[0][0]]
    for code in range(1, 256):
        levels.append(levels[-1] + steps[code])
    result = ramp.figures(levels, vref, list(range(256)))
    result["overlap_lsb"] = max(overlaps)
    return result, steps


# SIMULATION

def solver_options(header):
    """Words of the header's .option lines, in lower case."""
    words = []
    for line in header.splitlines():
        fields = line.lower().split()
        if fields and fields[0] in (".option", ".options"):
            words += fields[1:]
    return words


def simulate_segment(folder, deck):
    folder.mkdir(exist_ok=True)
    started = time.monotonic()
    simulate(folder, "ramp_full", deck)
    return time.monotonic() - started


def check_segment_log(folder, index, header):
    """The analysis time that ngspice gives, once the log shows the header's solver was used."""
    log = (folder / "ramp_full.log").read_text()
    if "klu" in solver_options(header) and KLU not in log:
        raise MeasureError(f"segment {index}: the header asks for KLU and ngspice never says it used it")
    found = ANALYSIS_TIME.findall(log)
    try:
        seconds, = map(float, found)
    except ValueError:
        raise MeasureError(f"segment {index}: expected one analysis time in ramp_full.log") from None
    return seconds


def write_steps(path, steps, vref):
    lsb = ideal_lsb(vref)
    lines = ["# Steps of codes 0 to 255 as measure/ramp_full.py stitched them, in LSB.\n"]
    lines += [f"{code} {steps[code] / lsb:.9f}\n" for code in sorted(steps)]
    path.write_text("".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vref", type=float, required=True, help="reference source value, V")
    parser.add_argument("--decks", default="benches/dac/ramp_full_{index}.sp",
                        help="the segments' decks, {index} standing for the segment")
    arguments = parser.parse_args()

    folder, header, netlist, root = command_setting()
    header_text = pathlib.Path(header).read_text()

    # SEGMENTS IN PARALLEL
    folders = [folder / f"segment{index}" for index in range(SEGMENTS)]
    decks = [compose(pathlib.Path(root, arguments.decks.format(index=index)).read_text(),
                     header, netlist, root) for index in range(SEGMENTS)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=SEGMENTS) as pool:
        futures = [pool.submit(simulate_segment, folders[index], decks[index])
                   for index in range(SEGMENTS)]
        concurrent.futures.wait(futures)
    failures = [f"segment {index}: {future.exception()}" for index, future in enumerate(futures)
                if future.exception()]
    if failures:
        raise MeasureError("; ".join(failures))

    # TIMES
    for index in range(SEGMENTS):
        analysis = check_segment_log(folders[index], index, header_text)
        codes, hold = segment_codes(index)
        print(f"segment {index}: codes {codes[0]} to {codes[-1]}, {hold + len(codes) + 0.05:g} us simulated, "
              f"ngspice analysis {analysis:.1f} s, wall {futures[index].result():.1f} s")

    # FIGURES
    segments = [read_segment(folders[index], index) for index in range(SEGMENTS)]
    result, steps = stitch(segments, arguments.vref)
    write_steps(folder / "steps.txt", steps, arguments.vref)
    print_figures(result)


if __name__ == "__main__":
    run(main)
