import importlib.util
import pathlib
import shutil

import pytest

from measure import logic, model, spice
from measure.common import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
IDEAL = ROOT / "model" / "ideal.txt"
LSB = 2.75e-3

def step_waveform(offset=0.0, delay=0.0):
    """Code levels of the model deck's sequence, each step a 100 ns ramp starting 10 ns
    plus delay after its edge."""
    times, values = [0.0], [0.6 + offset]
    level = 0.6 + offset
    for index, code in enumerate(model.MODEL_CODES[1:], 1):
        edge = 3e-6 * index + 1.01e-6
        new = 0.6 + code * LSB + offset
        times += [edge + 10e-9 + delay, edge + 110e-9 + delay]
        values += [level, new]
        level = new
    times.append(3e-6 * len(model.MODEL_CODES) + 1.05e-6)
    values.append(level)
    return times, values


def levels(waveform):
    """Settled levels of a waveform at the codes, as the operating points give them."""
    return model.code_levels(waveform)


def ideal_ramp():
    return [0.6 + code * LSB for code in range(256)]


# COMPARISON

def test_equal_waveforms_agree():
    result = model.compare(step_waveform(), levels(step_waveform()), step_waveform(), ideal_ramp(),
                           0.6)
    assert result["error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["halfway_ns"] == pytest.approx(0, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_offset_and_delay_are_read_back():
    result = model.compare(step_waveform(offset=0.3 * LSB, delay=7e-9), levels(step_waveform()),
                           step_waveform(), ideal_ramp(), 0.6)
    assert result["error_signed_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert result["halfway_ns"] == pytest.approx(7.0, rel=1e-6)


def test_one_code_off_is_the_worst():
    times, values = step_waveform()
    # code 128 is held from 3*9+1.01 us until the next step starts at 31.02 us
    values = [value + 0.4 * LSB if 28e-6 < time < 31.021e-6 else value
              for time, value in zip(times, values)]
    changed = (times, values)
    result = model.compare(changed, levels(step_waveform()), step_waveform(), ideal_ramp(), 0.6)
    assert result["error_code"] == 128
    assert result["error_lsb"] == pytest.approx(0.4, rel=1e-6)


def test_long_code_gives_known_dnl():
    ramp = ideal_ramp()
    ramp = [value + (0.6 * LSB if code >= 128 else 0.0) for code, value in enumerate(ramp)]
    result = model.compare(step_waveform(), levels(step_waveform()), step_waveform(), ramp, 0.6)
    lsb = (255 + 0.6) / 255
    assert result["dnl_lsb"] == pytest.approx(1.6 / lsb - 1, rel=1e-9)


def test_waveform_without_the_step_fails():
    flat = ([0.0, 60e-6], [0.6, 0.6])
    with pytest.raises(MeasureError):
        model.compare(flat, levels(step_waveform()), step_waveform(), ideal_ramp(), 0.6)
    with pytest.raises(MeasureError):
        model.compare(step_waveform(), levels(step_waveform()), flat, ideal_ramp(), 0.6)


def test_transistor_step_delay_is_read_back():
    result = model.compare(step_waveform(), levels(step_waveform()), step_waveform(delay=-4e-9),
                           ideal_ramp(), 0.6)
    assert result["halfway_ns"] == pytest.approx(4.0, rel=1e-6)
    assert result["error_lsb"] == pytest.approx(0, abs=1e-9)


def test_transistor_levels_need_every_code():
    voltages = {code: 0.6 + code * LSB for code in model.MODEL_CODES}
    assert model.transistor_levels(voltages)[1] == pytest.approx(0.6 + 255 * LSB)
    del voltages[128]
    with pytest.raises(MeasureError, match="128"):
        model.transistor_levels(voltages)
    with pytest.raises(MeasureError):
        model.compare(step_waveform(), levels(step_waveform())[:-1], step_waveform(),
                      ideal_ramp(), 0.6)


# PARAMETERS

def test_current_sweep(tmp_path):
    names = ["v-sweep", "v(out)"] + [f"i(v{element})" for element in model.ELEMENTS]
    rows = []
    for share in (0.0, 0.5, 1.0):
        rows.append([share, 0.6] + [-(1 + 1e-3 * share) * (8e-6 if element.startswith("seg")
                                                            else 0.5e-6 * 2 ** int(element[3:]))
                                    for element in model.ELEMENTS])
    path = tmp_path / "currents.txt"
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n"
                                                    for row in rows))
    zero, full = model.read_current_sweep(path)
    assert zero["seg0"] == pytest.approx(8e-6)
    assert full["bin3"] == pytest.approx(4.004e-6)


def test_missing_block_figure_fails():
    currents = ({element: 1e-6 for element in model.ELEMENTS},) * 2
    with pytest.raises(MeasureError):
        model.parameters(currents, {"out_zero_v": 0.6}, {"slew_vus": 2.7, "tau_ns": 35},
                         {"clk_to_switch_ns": 3})


def test_compose_writes_includes_in_place(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.sp").write_text('.model d d_cosim sim_args=["$ROOT/x.vvp"]\n')
    deck = "title\n.include $ROOT/cells/top.sp\nv1 a 0 1\n"
    text = spice.compose(deck, "/h.spice", "/n.spice", tmp_path)
    assert text.splitlines() == ["title", ".include /h.spice", ".include /n.spice",
                                 f'.model d d_cosim sim_args=["{tmp_path}/x.vvp"]', "v1 a 0 1"]


def test_ngspice_error_is_caught():
    with pytest.raises(MeasureError):
        spice.check_log("deck", "Error: circuit not parsed.\n")
    spice.check_log("deck", "Warning: Model issue on line 116 :\n")


# MODEL IN ICARUS

def test_ideal_model_is_the_ideal_line(tmp_path):
    parameters = tmp_path / "ideal.txt"
    parameters.write_text("# written as the model bench writes its files\n" + IDEAL.read_text())
    model.run_model(tmp_path, ROOT, parameters)
    ramp = model.read_ramp(tmp_path / "model_ramp.txt")
    assert max(abs(value - 0.6 - code * LSB) for code, value in enumerate(ramp)) < 1e-5
    waveform = model.read_waveform(str(tmp_path / "model_wave.txt"))
    levels = model.code_levels(waveform)
    assert levels[1] == pytest.approx(0.6 + 255 * LSB, abs=1e-5)
    # half of the full-scale step at the ideal 2.75 V/us, after the 2 ns switch delay and
    # the clock's own half nanosecond to mid-swing
    expected = 0.5e-9 + 2e-9 + 255 * LSB / 2 / 2.75e6
    assert model.halfway_time(waveform, levels) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("drop", ["tau_ns", "i_full_bin2_a"])
def test_model_stops_on_a_missing_parameter(tmp_path, drop):
    parameters = tmp_path / "short.txt"
    parameters.write_text("".join(line for line in IDEAL.read_text().splitlines(True)
                                  if not line.startswith(drop + " ")))
    with pytest.raises(MeasureError, match=drop):
        model.run_model(tmp_path, ROOT, parameters)


def test_model_stops_on_a_garbled_parameter(tmp_path):
    parameters = tmp_path / "garbled.txt"
    parameters.write_text(IDEAL.read_text().replace("tau_ns 35", "tau_ns fast"))
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, ROOT, parameters)


@pytest.mark.parametrize("bench, figure", [("logic", "failures"), ("reset", "unknown_outputs")])
def test_logic_benches_pass_on_the_product(tmp_path, bench, figure):
    assert logic.simulate(tmp_path, ROOT, bench) == {figure: 0}


def test_count_needs_exactly_one_line():
    assert logic.count("x\nlogic_failures = 3\n", "logic_failures") == 3
    with pytest.raises(MeasureError):
        logic.count("logic_failures = 3\nlogic_failures = 0\n", "logic_failures")
    with pytest.raises(MeasureError):
        logic.count("cut short\n", "logic_failures")


def test_codes_match_the_transistor_deck():
    spec = importlib.util.spec_from_file_location("decks", ROOT / "benches" / "dac" / "decks.py")
    decks = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(decks)
    assert decks.MODEL_CODES == model.MODEL_CODES
    assert (ROOT / "benches" / "dac" / "model_codes.sp").read_text() == decks.model_codes()
    assert (ROOT / "benches" / "dac" / "model_step.sp").read_text() == decks.model_step()
