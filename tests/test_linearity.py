import importlib.util
import pathlib
import subprocess

import pytest

from measure import linearity
from measure.common import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VREF = 0.6
LSB = linearity.ideal_lsb(VREF)


def ideal_voltages(lsb=LSB, zero=VREF):
    return {code: zero + code * lsb for code in linearity.MEASURED_CODES}


def test_ideal_lsb_is_2_75_mv():
    assert linearity.ideal_lsb(0.6) == pytest.approx(2.75e-3, rel=1e-12)


def test_ideal_dac_has_no_error():
    result = linearity.figures(ideal_voltages(), VREF)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["zero_mv"] == pytest.approx(0, abs=1e-9)
    assert result["gain_pct"] == pytest.approx(0, abs=1e-9)
    assert result["superposition_lsb"] == pytest.approx(0, abs=1e-9)


def test_long_segment_gives_known_dnl_and_inl():
    # segment 3 (code 64) is 0.4 LSB long: every code from 64 up moves by 0.4 LSB
    voltages = ideal_voltages()
    for code in linearity.MEASURED_CODES:
        if code >= 64:
            voltages[code] += 0.4 * LSB
    result = linearity.figures(voltages, VREF)
    endpoint_lsb = (255 + 0.4) / 255
    assert result["dnl_signed_lsb"] == pytest.approx(1.4 / endpoint_lsb - 1, rel=1e-9)
    expected_inl = 64.4 / endpoint_lsb - 64
    assert result["inl_signed_lsb"] == pytest.approx(expected_inl, rel=1e-9)
    assert result["inl_lsb"] == pytest.approx(expected_inl, rel=1e-9)


def test_short_binary_step_gives_known_dnl():
    voltages = ideal_voltages()
    for code in linearity.MEASURED_CODES:
        if code & 8:
            voltages[code] -= 0.3 * LSB
    result = linearity.figures(voltages, VREF)
    endpoint_lsb = (255 - 0.3) / 255
    # 7 to 8 is short by 0.3 LSB and 15 to 16 long by as much
    assert result["dnl_lsb"] == pytest.approx(1.3 / endpoint_lsb - 1, rel=1e-9)


def test_worst_keeps_largest_magnitude_in_both_orders():
    assert linearity.worst([-0.3, 0.2]) == -0.3
    assert linearity.worst([0.2, -0.3]) == -0.3
    assert linearity.worst([0.3, -0.2]) == 0.3
    assert linearity.worst([-0.2, 0.3]) == 0.3


def test_zero_scale_sign_and_units():
    high = linearity.figures(ideal_voltages(zero=VREF + 4e-3), VREF)
    low = linearity.figures(ideal_voltages(zero=VREF - 4e-3), VREF)
    assert high["zero_mv"] == pytest.approx(4.0)
    assert low["zero_mv"] == pytest.approx(-4.0)


def test_gain_error_sign_and_size():
    result = linearity.figures(ideal_voltages(lsb=LSB * 1.02), VREF)
    assert result["gain_pct"] == pytest.approx(2.0)
    result = linearity.figures(ideal_voltages(lsb=LSB * 0.5), VREF)
    assert result["gain_pct"] == pytest.approx(-50.0)


def test_superposition_residual_sees_a_code_255_that_disagrees():
    voltages = ideal_voltages()
    voltages[255] += 0.1 * LSB
    result = linearity.figures(voltages, VREF)
    assert result["superposition_lsb"] == pytest.approx(-0.1, rel=1e-9)


def test_frozen_output_cannot_be_judged():
    frozen = {code: VREF for code in linearity.MEASURED_CODES}
    with pytest.raises(MeasureError):
        linearity.figures(frozen, VREF)


def test_missing_code_fails():
    voltages = ideal_voltages()
    del voltages[128]
    with pytest.raises(MeasureError, match="128"):
        linearity.figures(voltages, VREF)


def test_sample_file_reads_and_garbled_file_fails():
    voltages = linearity.read_samples(CASES / "linearity_ideal.txt")
    assert linearity.figures(voltages, VREF)["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasureError):
        linearity.read_samples(CASES / "linearity_garbled.txt")
    with pytest.raises(MeasureError):
        linearity.read_samples(CASES / "does_not_exist.txt")
    with pytest.raises(MeasureError):
        linearity.read_samples(CASES / "empty.txt")


def test_operating_point_file_reads():
    voltages = linearity.read_samples(CASES / "linearity_operating_points.txt", columns=3)
    assert sorted(voltages) == sorted(linearity.MEASURED_CODES)
    result = linearity.figures(voltages, VREF)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["gain_pct"] == pytest.approx(0, abs=1e-6)
    # the two-column file is not an operating-point file, nor the reverse
    with pytest.raises(MeasureError):
        linearity.read_samples(CASES / "linearity_ideal.txt", columns=3)
    with pytest.raises(MeasureError):
        linearity.read_samples(CASES / "linearity_operating_points.txt")


def decks():
    spec = importlib.util.spec_from_file_location("decks", ROOT / "benches" / "dac" / "decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_operating_point_deck_holds_each_code():
    module = decks()
    assert module.LINEARITY_CODES == list(linearity.MEASURED_CODES)
    assert (ROOT / "benches" / "dac" / "linearity.sp").read_text() == module.linearity()
    levels = module.element_levels(0)
    assert not any(levels.values())
    assert all(module.element_levels(255).values())
    assert [name for name, level in module.element_levels(8).items() if level] == ["bin3"]
    assert [name for name, level in module.element_levels(16).items() if level] == ["therm0"]
    on = [name for name, level in module.element_levels(240).items() if level]
    assert on == [f"therm{k}" for k in range(15)]
    on = [name for name, level in module.element_levels(37).items() if level]
    assert on == ["therm0", "therm1", "bin0", "bin2"]


def test_operating_point_deck_sets_sources_before_each_operating_point():
    deck = decks().linearity()
    body = deck[deck.index(".control"):]
    blocks = body.split("\n* CODE ")[1:]
    assert [int(block.split("\n")[0]) for block in blocks] == list(linearity.MEASURED_CODES)
    # code 240 follows code 224: only the fifteenth segment turns on
    block = next(block for block in blocks if block.startswith("240\n"))
    assert [line for line in block.split("\n") if line.startswith("alter")] == [
        "alter @vtherm14[dc] = high"]
    # code 255 then adds the four binary elements
    block = next(block for block in blocks if block.startswith("255\n"))
    assert sorted(line for line in block.split("\n") if line.startswith("alter")) == [
        f"alter @vbin{k}[dc] = high" for k in range(4)]
    assert "set strict_errorhandling" in body


def test_failed_operating_point_ends_the_run(tmp_path):
    # a node with no DC path has no operating point, which ngspice would otherwise take from a
    # transient and report as found
    control = "\n".join(decks().OPERATING_POINT_CONTROL)
    (tmp_path / "deck.sp").write_text(f"""no operating point
i1 0 floating 1m
c1 floating 0 1p
v1 held 0 1
r1 held 0 1k
.control
{control}
op
let level = v(held)
echo "level = $&level"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode != 0
    assert "Transient op started" not in log
    assert "level =" not in log


def test_every_operating_point_deck_takes_the_same_starting_guesses():
    module = decks()
    control = "\n".join(module.OPERATING_POINT_CONTROL + module.starting_guess_control())
    include = ".include $ROOT/benches/dac/starting_guesses.sp"
    assert (ROOT / "benches" / "dac" / "starting_guesses.sp").read_text() == module.starting_guesses()
    for name in ("linearity.sp", "model_codes.sp", "stability.sp"):
        deck = (ROOT / "benches" / "dac" / name).read_text()
        assert include in deck
        assert control in deck
    # the model's current bench holds the blocks at its top, with no instance name before them
    blocks = ROOT / "benches" / "blocks"
    assert (blocks / "starting_guesses.sp").read_text() == module.starting_guesses("")
    deck = (blocks / "model_currents.sp").read_text()
    assert ".include $ROOT/benches/blocks/starting_guesses.sp" in deck
    assert "\n".join(module.OPERATING_POINT_CONTROL + module.starting_guess_control("")) in deck


def test_starting_guesses_name_nets_of_the_cells():
    module = decks()
    core = (ROOT / "cells" / "idac.sp").read_text().split(".ends idac_core")[0]
    converter = (ROOT / "cells" / "idac_v2i.sp").read_text()
    for net in module.CORE_GUESSES:
        assert f" {net} " in core or f" {net}\n" in core, net
    for net in module.CONVERTER_GUESSES:
        assert f" {net} " in converter or f" {net}\n" in converter, net
