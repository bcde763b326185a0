"""Steps of a code ramp sampled once a code, and how far each step first moves backwards."""

import argparse

from measure.common import (MeasureError, in_run_folder, pick_samples, print_figures, read_columns,
                            read_waveform, run)
from measure.linearity import ideal_lsb
from measure.settling import backward


def ramp_codes(first_code, last_code, back):
    codes = list(range(first_code, last_code + 1))
    if back:
        codes += list(range(last_code - 1, first_code - 1, -1))
    return codes


def figures(samples, vref, codes):
    """samples: output voltages in ramp order, one for each of codes."""
    if len(samples) != len(codes):
        raise MeasureError(f"{len(samples)} samples for {len(codes)} codes")
    lsb = ideal_lsb(vref)
    steps = []
    for index in range(1, len(codes)):
        direction = codes[index] - codes[index - 1]
        steps.append((samples[index] - samples[index - 1]) * direction / lsb)
    result = {"min_step_lsb": min(steps), "max_step_lsb": max(steps)}
    if codes == list(range(0, 256)):
        average = (samples[-1] - samples[0]) / 255
        if average <= 0:
            raise MeasureError("full scale is not above zero scale")
        dnl = [(samples[k] - samples[k - 1]) / average - 1 for k in range(1, 256)]
        result["dnl_lsb"] = max(abs(value) for value in dnl)
    return result


def backward_lsb(times, values, vref, codes, edges, ends):
    """Largest backward excursion of any step, in LSB, on the raw waveform.

    Step index j moves to codes[j] at edges[j] and lasts until ends[j]; codes[0] has no step.
    """
    if not len(codes) == len(edges) == len(ends):
        raise MeasureError(f"{len(edges)} edges and {len(ends)} ends for {len(codes)} codes")
    worst = 0.0
    for index in range(1, len(codes)):
        direction = codes[index] - codes[index - 1]
        if direction == 0:
            continue
        excursion = backward(times, values, edges[index], ends[index], 1 if direction > 0 else -1)
        worst = max(worst, excursion)
    return worst / ideal_lsb(vref)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", default="ramp.txt", help="'time volts' lines")
    parser.add_argument("--vref", type=float, required=True)
    parser.add_argument("--first-us", type=float, default=3.0, help="sample time of the first code")
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--last", type=int, required=True)
    parser.add_argument("--back", action="store_true", help="the ramp returns to the first code")
    parser.add_argument("--raw", default="ramp_raw.txt", help="'time volts' lines at the simulator's own steps")
    parser.add_argument("--edge-lead-us", type=float, default=0.99, help="clock edge of a code before its sample")
    arguments = parser.parse_args()
    rows = read_columns(in_run_folder(arguments.waveform), 2)
    codes = ramp_codes(arguments.first, arguments.last, arguments.back)
    times = [(arguments.first_us + index) * 1e-6 for index in range(len(codes))]
    result = figures(pick_samples(rows, times), arguments.vref, codes)
    raw_times, raw_values = read_waveform(in_run_folder(arguments.raw))
    edges = [time - arguments.edge_lead_us * 1e-6 for time in times]
    result["backward_lsb"] = backward_lsb(raw_times, raw_values, arguments.vref, codes, edges, times)
    print_figures(result)


if __name__ == "__main__":
    run(main)
