import importlib.util
import pathlib

import pytest

from measure import linearity, superposition
from measure.common import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LSB = linearity.ideal_lsb(0.6)


def decks():
    spec = importlib.util.spec_from_file_location("decks", ROOT / "benches" / "dac" / "decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def waveform(path, voltages, step_us=1.0, end_us=29.0):
    """A 'time volts' file on a 1 us grid holding each code from its sample time back."""
    times = superposition.SAMPLE_US
    lines = []
    for index in range(int(end_us / step_us) + 1):
        time_us = index * step_us
        held = next((code for code, sample in zip(linearity.SUPERPOSITION_CODES, times)
                     if time_us <= sample), 255)
        lines.append(f"{time_us * 1e-6:.9e} {voltages[held]:.12f}")
    path.write_text("\n".join(lines) + "\n")


def test_plan_matches_the_deck():
    module = decks()
    assert tuple(module.SUPERPOSITION_CODES) == linearity.SUPERPOSITION_CODES
    starts = [sum(module.SUPERPOSITION_HOLDS[:index])
              for index in range(len(module.SUPERPOSITION_CODES))]
    samples = tuple(4 + 3 * (start + hold - 1)
                    for start, hold in zip(starts, module.SUPERPOSITION_HOLDS))
    assert samples == superposition.SAMPLE_US
    assert ((ROOT / "benches" / "dac" / "superposition_transient.sp").read_text()
            == module.superposition_transient())


def test_same_residual_as_the_linearity_bench():
    # a transfer with a bow: every code's step grows with the code
    voltages = {code: 0.6 + code * LSB * (1 + 2e-5 * code) for code in range(256)}
    measured = {code: voltages[code] for code in linearity.MEASURED_CODES}
    expected = linearity.figures(measured, 0.6)["superposition_lsb"]
    short = {code: voltages[code] for code in linearity.SUPERPOSITION_CODES}
    assert superposition_residual(short) == pytest.approx(expected, rel=1e-12)
    # the bow makes the binary steps at 240 longer than at 0, so the built 255 falls short
    assert expected < 0


def superposition_residual(voltages):
    return linearity.superposition_residual(voltages)


def test_known_residual_from_the_waveform(tmp_path):
    voltages = {code: 0.6 + code * LSB for code in linearity.SUPERPOSITION_CODES}
    voltages[255] -= 0.02 * LSB
    path = tmp_path / "superposition.txt"
    waveform(path, voltages)
    found = superposition.measured_voltages(path)
    assert found == pytest.approx(voltages, rel=1e-12)
    assert superposition_residual(found) == pytest.approx(0.02, rel=1e-6)


def test_a_waveform_missing_a_sample_fails(tmp_path):
    voltages = {code: 0.6 + code * LSB for code in linearity.SUPERPOSITION_CODES}
    path = tmp_path / "superposition.txt"
    waveform(path, voltages, step_us=3.0)
    with pytest.raises(MeasureError, match="no sample"):
        superposition.measured_voltages(path)


def test_missing_code_and_flat_transfer_fail():
    voltages = {code: 0.6 + code * LSB for code in linearity.SUPERPOSITION_CODES}
    del voltages[240]
    with pytest.raises(MeasureError, match="240"):
        superposition_residual(voltages)
    with pytest.raises(MeasureError, match="full scale"):
        superposition_residual({code: 0.6 for code in linearity.SUPERPOSITION_CODES})
