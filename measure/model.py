"""The real-number model against the transistors at one corner.

The model's parameters come from block benches (element currents, output amplifier, driver),
and it is compared with separate operating points of idac_core at the major-carry codes and a
whole-circuit transient of the step from 0 to 255.
"""

import argparse
import math
import os
import pathlib

from measure.array_currents import BINARY, SEGMENTS
from measure.common import (MeasureError, print_figures, read_columns, read_waveform, run,
                            value_at)
from measure.icarus import compile_bench, run_bench
from measure.linearity import endpoint_errors, ideal_lsb, read_samples, worst
from measure.spice import command_setting, compose, simulate

ELEMENTS = SEGMENTS + BINARY
BLOCK_DECKS = ("model_currents", "tia_dc", "tia_step", "driver_tran")
# The transistors' levels come from operating points at the codes, and the step from 0 to 255
# from a transient of its own. The earlier deck, a transient through every code, can still be
# run in their place.
TRANSISTOR_DECKS = ("model_codes", "model_step")
TRANSIENT_DECK = "model_codes_transient"
# as in benches/dac/decks.py: code j is clocked in at 3j+1.01 us and sampled at 3j+4 us, in the
# model's run and, for the first two codes, in model_step
MODEL_CODES = [0, 255] + list(range(16, 241, 16))
FULL_SCALE_EDGE = 4.01e-6
MODEL_SOURCES = ("rtl/idac_decoder.sv", "model/idac_model.sv", "benches/logic/model_tb.sv")


def sample_times():
    return [3e-6 * index + 4e-6 for index in range(len(MODEL_CODES))]


# DECKS

def need(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise MeasureError(f"{deck} printed no {name}")
    return values[name]


# PARAMETERS

def read_current_sweep(path):
    """Element currents sunk with the output amplifier idle and at full scale, from the
    first and last rows of the model_currents sweep."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: expected a header and two rows at least")
    header = lines[0]
    columns = {}
    for element in ELEMENTS:
        name = f"i(v{element})"
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[element] = header.index(name)
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: expected {len(header)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if rows[0][0] != 0.0 or rows[-1][0] != 1.0:
        raise MeasureError(f"{path}: the sweep must run from 0 to 1")
    zero = {element: -rows[0][column] for element, column in columns.items()}
    full = {element: -rows[-1][column] for element, column in columns.items()}
    for element in ELEMENTS:
        if not zero[element] > 0 or not full[element] > 0:
            raise MeasureError(f"{path}: {element} sinks no current")
    return zero, full


def parameters(currents, tia_dc, tia_step, driver):
    zero, full = currents
    result = {
        "v_zero_v": need(tia_dc, "out_zero_v", "tia_dc"),
        "r_t_ohm": need(tia_dc, "rt_kohm", "tia_dc") * 1e3,
        "t_d_ns": need(driver, "clk_to_switch_ns", "driver_tran"),
        "slew_v_per_us": need(tia_step, "slew_vus", "tia_step"),
        "tau_ns": need(tia_step, "tau_ns", "tia_step"),
        "lead": need(tia_step, "lead", "tia_step"),
    }
    for element in ELEMENTS:
        result[f"i_zero_{element}_a"] = zero[element]
    for element in ELEMENTS:
        result[f"i_full_{element}_a"] = full[element]
    for name in ("r_t_ohm", "slew_v_per_us", "tau_ns"):
        if not result[name] > 0:
            raise MeasureError(f"{name} = {result[name]:.6g} is not positive")
    return result


def write_parameters(path, values, corner):
    head = (f"# Parameters of model/idac_model.sv at {corner}, written by measure/model.py from\n"
            "# the block benches model_currents, tia_dc, tia_step and driver_tran of one run.\n")
    path.write_text(head + "".join(f"{name} {value:.9g}\n" for name, value in values.items()))


# MODEL IN ICARUS

def run_model(folder, root, parameter_file, codes=True):
    """The model's 256-code ramp, and with codes its waveform at the major-carry codes."""
    image = compile_bench(folder, pathlib.Path(root), MODEL_SOURCES, "model_tb")
    runs = [("model_ramp", ["+ramp=model_ramp.txt"])]
    if codes:
        (folder / "codes.txt").write_text("".join(f"{code}\n" for code in MODEL_CODES))
        runs.insert(0, ("model_codes", ["+codes=codes.txt", "+waveform=model_wave.txt"]))
    for name, arguments in runs:
        run_bench(folder, image, [f"+parameters={parameter_file.name}"] + arguments,
                  f"{name}.vvp")


def read_ramp(path):
    """The model's settled output at every code, each code exactly once."""
    rows = read_columns(str(path), 2)
    codes = [row[0] for row in rows]
    if codes != list(range(256)):
        raise MeasureError(f"{path}: expected codes 0 to 255 once each, in order")
    values = [row[1] for row in rows]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: an output that is not a number")
    return values


# COMPARISON

def rising_crossing(times, values, level, after):
    """First time after `after` at which the waveform rises through level."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"the waveform never rises through {level:.6g} V after {after:.9g} s")


def code_levels(waveform, count=len(MODEL_CODES)):
    """Levels of the first count codes of MODEL_CODES, sampled before the edge of the next."""
    times, values = waveform
    return [value_at(times, values, time) for time in sample_times()[:count]]


def halfway_time(waveform, levels):
    """Half-way crossing of the step from code 0 to code 255, from its clock edge; levels holds
    the settled outputs of codes 0 and 255 at least, in the order of MODEL_CODES."""
    times, values = waveform
    level = (levels[MODEL_CODES.index(0)] + levels[MODEL_CODES.index(255)]) / 2
    return rising_crossing(times, values, level, FULL_SCALE_EDGE) - FULL_SCALE_EDGE


def ramp_figures(ramp):
    """DNL and endpoint INL of the model's 256 codes, largest magnitudes."""
    inl, dnl, _ = endpoint_errors(ramp)
    return {"dnl_lsb": abs(worst(dnl)), "inl_lsb": abs(worst(inl))}


def transistor_levels(voltages):
    """The operating points' outputs in the order of MODEL_CODES, every code present."""
    missing = [code for code in MODEL_CODES if code not in voltages]
    if missing:
        raise MeasureError(f"codes not measured: {missing}")
    return [voltages[code] for code in MODEL_CODES]


def compare(model, transistors, step, ramp, vref):
    """model: the model's waveform through MODEL_CODES; transistors: the transistors' settled
    levels in that order; step: the transistors' waveform of the step from 0 to 255."""
    lsb = ideal_lsb(vref)
    model_levels = code_levels(model)
    if len(transistors) != len(MODEL_CODES):
        raise MeasureError(f"{len(transistors)} transistor levels for {len(MODEL_CODES)} codes")
    errors = [(m - t) / lsb for m, t in zip(model_levels, transistors)]
    largest = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {
        "error_lsb": abs(errors[largest]),
        "error_signed_lsb": errors[largest],
        "error_code": MODEL_CODES[largest],
        "halfway_ns": (halfway_time(model, model_levels)
                       - halfway_time(step, code_levels(step, 2))) * 1e9,
        **ramp_figures(ramp),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vref", type=float, default=0.6, help="reference source value, V")
    parser.add_argument("--ramp-only", action="store_true",
                        help="the model's 256 codes alone, without the whole-circuit transient")
    parser.add_argument("--transient", action="store_true",
                        help="the transistors' levels from the earlier transient through every code")
    arguments = parser.parse_args()
    transistor_decks = (TRANSIENT_DECK,) if arguments.transient else TRANSISTOR_DECKS

    folder, header, netlist, root = command_setting("SIGNOFF_CORNER")

    # BLOCK BENCHES
    printed = {}
    for name in BLOCK_DECKS + (() if arguments.ramp_only else transistor_decks):
        level = "dac" if name in transistor_decks else "blocks"
        deck = pathlib.Path(root, "benches", level, f"{name}.sp").read_text()
        printed[name] = simulate(folder, name, compose(deck, header, netlist, root))

    # PARAMETER FILE
    values = parameters(read_current_sweep(folder / "currents.txt"), printed["tia_dc"],
                        printed["tia_step"], printed["driver_tran"])
    parameter_file = folder / f"idac_model.{os.environ['SIGNOFF_CORNER']}.txt"
    write_parameters(parameter_file, values, os.environ["SIGNOFF_CORNER"])

    # MODEL AND COMPARISON
    run_model(folder, root, parameter_file, codes=not arguments.ramp_only)
    ramp = read_ramp(folder / "model_ramp.txt")
    if arguments.ramp_only:
        result = ramp_figures(ramp)
    elif arguments.transient:
        transistors = read_waveform(str(folder / "model_codes.txt"))
        result = compare(read_waveform(str(folder / "model_wave.txt")), code_levels(transistors),
                         transistors, ramp, arguments.vref)
    else:
        levels = transistor_levels(read_samples(str(folder / "model_codes.txt"), columns=3))
        result = compare(read_waveform(str(folder / "model_wave.txt")), levels,
                         read_waveform(str(folder / "model_step.txt")), ramp, arguments.vref)
    result["r_t_kohm"] = values["r_t_ohm"] / 1e3
    result["t_d_ns"] = values["t_d_ns"]
    result["slew_vus"] = values["slew_v_per_us"]
    result["tau_ns"] = values["tau_ns"]
    result["lead"] = values["lead"]
    print_figures(result)


if __name__ == "__main__":
    run(main)
