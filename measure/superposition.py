"""Superposition residual of the DAC from the earlier transient deck of codes 0, 1, 2, 4, 8, 240
and 255, which make reference runs."""

import argparse

from measure.common import in_run_folder, pick_samples, print_figures, read_columns, run
from measure.linearity import SUPERPOSITION_CODES, superposition_residual

# Sample times of the codes in benches/dac/superposition_transient.sp, 10 ns before the next edge.
SAMPLE_US = (4, 7, 10, 13, 16, 25, 28)


def measured_voltages(path):
    rows = read_columns(path, 2)
    times = [time * 1e-6 for time in SAMPLE_US]
    return dict(zip(SUPERPOSITION_CODES, pick_samples(rows, times)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", default="superposition.txt", help="'time volts' lines")
    arguments = parser.parse_args()
    voltages = measured_voltages(in_run_folder(arguments.waveform))
    print_figures({"superposition_lsb": superposition_residual(voltages)})


if __name__ == "__main__":
    run(main)
