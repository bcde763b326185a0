"""Settling time and backward excursion of a step from a sampled waveform."""

import argparse

from measure.common import (MeasureError, in_run_folder, print_figures, read_value, read_waveform,
                            run, value_at)
from measure.linearity import ideal_lsb

# Finer than the shortest excursion seen (about 20 ns), so one that lasts a few
# nanoseconds is still sampled.
MAX_GAP = 10e-9


def settle_time(times, values, edge, band, final=None):
    """Time from edge until the waveform last enters final +- band for good.

    final defaults to the last sample. A waveform still outside the band at its end,
    or one that does not reach past the edge, cannot be judged.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("sample times do not rise")
    if not times[0] <= edge < times[-1]:
        raise MeasureError(f"edge {edge:g} s lies outside the waveform")
    if band <= 0:
        raise MeasureError("band must be positive")
    if final is None:
        final = values[-1]
    if abs(values[-1] - final) > band:
        raise MeasureError("waveform ends outside the band")

    last_outside = None
    for time, value in zip(times, values):
        if time >= edge and abs(value - final) > band:
            last_outside = time
    if last_outside is None:
        return 0.0
    index = times.index(last_outside)
    # interpolate the entry into the band between the last sample outside and the next
    t0, v0 = times[index], values[index]
    t1, v1 = times[index + 1], values[index + 1]
    limit = final + band if v0 > final else final - band
    if v1 == v0:
        return t1 - edge
    return t0 + (limit - v0) * (t1 - t0) / (v1 - v0) - edge


def backward(times, values, edge, end, direction):
    """How far the waveform moves against direction (+1 up, -1 down) between edge and end, in
    volts and never below zero.

    A move against the step is a fall below any level already reached on the way, for an
    upward step, or a rise above one for a downward step: below the value at the edge first,
    and later below what the step had reached, as in a dip in the middle of a slewing step.
    Levels past the step's final value (its value at end) count only up to that value, so the
    return from an overshoot is not a move against the step.

    The raw samples are used. A waveform with a gap over MAX_GAP inside the window cannot
    resolve a short excursion, so it is refused.
    """
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short")
    if not edge < end:
        raise MeasureError("window ends before it starts")
    start = value_at(times, values, edge)
    final = value_at(times, values, end)
    inside = [index for index, time in enumerate(times) if edge < time < end]
    window = [start] + [values[index] for index in inside] + [final]
    points = [edge] + [times[index] for index in inside] + [end]
    if any(later < earlier for earlier, later in zip(points, points[1:])):
        raise MeasureError("sample times do not rise")
    # a simulator step of exactly MAX_GAP lands a rounding error past it
    if max(later - earlier for earlier, later in zip(points, points[1:])) > MAX_GAP * (1 + 1e-9):
        raise MeasureError(f"samples more than {MAX_GAP * 1e9:g} ns apart between {edge:g} and {end:g} s")
    # in the step's own sense, so that a move against it is always a fall
    reached = direction * start
    ceiling = direction * final
    excursion = 0.0
    for value in window:
        level = direction * value
        excursion = max(excursion, reached - level)
        reached = max(reached, min(level, ceiling))
    return excursion


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="file of 'time volts' lines")
    edge = parser.add_mutually_exclusive_group(required=True)
    edge.add_argument("--edge", type=float, help="seconds")
    edge.add_argument("--edge-file", help="file holding the edge time in seconds")
    parser.add_argument("--band", type=float, required=True, help="volts")
    parser.add_argument("--final", type=float, help="volts; default the last sample")
    parser.add_argument("--expect", type=float, help="volts the output must settle to")
    parser.add_argument("--tolerance", type=float, help="volts the settled output may lie from --expect")
    parser.add_argument("--name", default="settle_us")
    parser.add_argument("--until", type=float, help="seconds; end of the step, default the end of the waveform")
    parser.add_argument("--down-edge", type=float, help="seconds; edge of a full-scale step back down, timed as settle_down_us")
    parser.add_argument("--vref", type=float, help="volts; prints the backward excursion of every step in LSB")
    arguments = parser.parse_args()
    if (arguments.expect is None) != (arguments.tolerance is None):
        raise MeasureError("--expect and --tolerance go together")
    times, values = read_waveform(in_run_folder(arguments.waveform))
    edge = arguments.edge
    if edge is None:
        edge = read_value(in_run_folder(arguments.edge_file))
    until = arguments.until if arguments.until is not None else times[-1]
    if arguments.down_edge is not None and arguments.until is None:
        raise MeasureError("--down-edge needs --until, the end of the first step")
    up_times, up_values = window(times, values, until)
    if arguments.expect is not None:
        check_level(up_values[-1], arguments.expect, arguments.tolerance)
    settle = settle_time(up_times, up_values, edge, arguments.band, arguments.final)
    figures = {arguments.name: settle * 1e6, "final_v": up_values[-1]}
    if arguments.down_edge is not None:
        if not until <= arguments.down_edge < times[-1]:
            raise MeasureError("the down edge must follow the end of the first step")
        check_return(times, values, edge, until, arguments.down_edge)
        figures["settle_down_us"] = settle_time(times, values, arguments.down_edge, arguments.band) * 1e6
        figures["final_down_v"] = values[-1]
    if arguments.vref is not None:
        steps = [(edge, until, 1 if up_values[-1] > value_at(times, values, edge) else -1)]
        if arguments.down_edge is not None:
            steps.append((arguments.down_edge, times[-1], -steps[0][2]))
        excursion = max(backward(times, values, start, end, direction) for start, end, direction in steps)
        figures["backward_lsb"] = excursion / ideal_lsb(arguments.vref)
    print_figures(figures)


def window(times, values, until):
    """The waveform up to and including time until."""
    count = sum(1 for time in times if time <= until)
    if count < 2:
        raise MeasureError(f"no waveform before {until:g} s")
    return times[:count], values[:count]


def check_return(times, values, edge, until, down_edge):
    """The step back must undo most of the first step, so a frozen output never reads 0 us."""
    first = value_at(times, values, until) - value_at(times, values, edge)
    back = values[-1] - value_at(times, values, down_edge)
    if first == 0 or -back / first < 0.5:
        raise MeasureError(f"the step back moves {back:.4g} V after a step of {first:.4g} V")


def check_level(final, expect, tolerance):
    """A settled output must also be the right one, so a dead circuit never passes."""
    if abs(final - expect) > tolerance:
        raise MeasureError(f"output settles at {final:.6g} V, {expect:.6g} V +- {tolerance:.3g} V expected")


if __name__ == "__main__":
    run(main)
