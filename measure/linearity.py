"""Static linearity of the DAC from its element steps."""

import argparse

from measure.common import (MeasureError, in_run_folder, pick_samples, print_figures,
                            read_columns, read_value, run)

CODES = 256
SEGMENT = 16
BINARY_CODES = (1, 2, 4, 8)
SEGMENT_CODES = tuple(range(16, 241, 16))
MEASURED_CODES = (0,) + BINARY_CODES + SEGMENT_CODES + (255,)
SUPERPOSITION_CODES = (0,) + BINARY_CODES + (240, 255)


def ideal_lsb(vref):
    """One LSB of the ideal resistor and mirror ratio: vref * (11/25) / 96."""
    return vref * 11.0 / 2400.0


def element_steps(voltages):
    """The four binary and fifteen segment steps, in volts, from the measured codes."""
    missing = [code for code in MEASURED_CODES if code not in voltages]
    if missing:
        raise MeasureError(f"codes not measured: {missing}")
    zero = voltages[0]
    binary = [voltages[code] - zero for code in BINARY_CODES]
    segments = []
    previous = zero
    for code in SEGMENT_CODES:
        segments.append(voltages[code] - previous)
        previous = voltages[code]
    return binary, segments


def transfer(zero, binary, segments):
    """All 256 output voltages built by superposition of the element steps."""
    output = []
    for code in range(CODES):
        value = zero
        value += sum(segments[: code // SEGMENT])
        for bit in range(4):
            if code >> bit & 1:
                value += binary[bit]
        output.append(value)
    return output


def endpoint_errors(output):
    """INL and DNL of every code against the straight line through codes 0 and 255, in its LSB."""
    lsb = (output[-1] - output[0]) / (len(output) - 1)
    if lsb <= 0:
        raise MeasureError(f"full scale is not above zero scale (LSB {lsb:.3g} V)")
    inl = [(value - output[0]) / lsb - code for code, value in enumerate(output)]
    dnl = [(output[code] - output[code - 1]) / lsb - 1 for code in range(1, len(output))]
    return inl, dnl, lsb


def worst(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def superposition_residual(voltages):
    """Code 255 built from code 240 and the four binary steps, less code 255 as measured, in the
    LSB of the built transfer. It bounds what building all 256 codes from the measured ones
    can miss, because it is the one code that is both built and measured."""
    missing = [code for code in SUPERPOSITION_CODES if code not in voltages]
    if missing:
        raise MeasureError(f"codes not measured: {missing}")
    zero = voltages[0]
    built = voltages[240] + sum(voltages[code] - zero for code in BINARY_CODES)
    lsb = (built - zero) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"full scale is not above zero scale (LSB {lsb:.3g} V)")
    return (built - voltages[255]) / lsb


def figures(voltages, vref):
    output = all_codes(voltages)
    inl, dnl, lsb = endpoint_errors(output)
    ideal = ideal_lsb(vref)
    full_scale = voltages[255] - voltages[0]
    return {
        "dnl_lsb": abs(worst(dnl)),
        "inl_lsb": abs(worst(inl)),
        "dnl_signed_lsb": worst(dnl),
        "inl_signed_lsb": worst(inl),
        "zero_mv": (voltages[0] - vref) * 1e3,
        "gain_pct": (full_scale / (255 * ideal) - 1) * 100,
        "lsb_mv": lsb * 1e3,
        "superposition_lsb": superposition_residual(voltages),
    }


def read_samples(path, columns=2):
    """Code and output voltage pairs, each code once, from the last two of `columns` columns.

    The operating-point decks write them with ngspice's wrdata, which puts the plot's scale in
    a first column.
    """
    voltages = {}
    for row in read_columns(path, columns):
        code, value = row[-2:]
        if code != int(code) or not 0 <= code < CODES:
            raise MeasureError(f"{path}: {code} is not a code")
        if int(code) in voltages:
            raise MeasureError(f"{path}: code {int(code)} twice")
        voltages[int(code)] = value
    return voltages


def measured_voltages(path, first_us=4.0, period_us=3.0):
    """Output voltage of each measured code, sampled from the bench's 'time volts' lines."""
    rows = read_columns(path, 2)
    times = [(first_us + index * period_us) * 1e-6 for index in range(len(MEASURED_CODES))]
    return dict(zip(MEASURED_CODES, pick_samples(rows, times)))


def all_codes(voltages):
    """The 256 output voltages built from the measured codes."""
    binary, segments = element_steps(voltages)
    return transfer(voltages[0], binary, segments)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--codes", default="linearity.txt",
                        help="'scale code volts' lines of the operating-point deck, one a code")
    source.add_argument("--waveform", help="'time volts' lines of the transient deck")
    parser.add_argument("--vref", default="vref.txt", help="file holding the reference source value in volts")
    parser.add_argument("--first-us", type=float, default=4.0, help="sample time of code 0 in the waveform")
    parser.add_argument("--period-us", type=float, default=3.0)
    arguments = parser.parse_args()
    if arguments.waveform:
        voltages = measured_voltages(in_run_folder(arguments.waveform), arguments.first_us,
                                     arguments.period_us)
    else:
        voltages = read_samples(in_run_folder(arguments.codes), columns=3)
    vref = read_value(in_run_folder(arguments.vref))
    print_figures(figures(voltages, vref))


if __name__ == "__main__":
    run(main)
