import pytest

from measure import array_currents
from measure.common import MeasureError

UNIT = 0.5e-6
WEIGHTS = {**{f"seg{k}": 16 for k in range(15)}, "bin0": 1, "bin1": 2, "bin2": 4, "bin3": 8}


def write_currents(path, currents):
    path.write_text("".join(f"{name} {value:.12e}\n" for name, value in currents.items()))
    return path


def ideal():
    return {name: -units * UNIT for name, units in WEIGHTS.items()}


def test_ideal_array_has_no_error(tmp_path):
    currents = array_currents.read_currents(write_currents(tmp_path / "c.txt", ideal()))
    result = array_currents.figures(currents)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["unit_na"] == pytest.approx(500, rel=1e-9)


def test_long_segment_gives_known_dnl():
    # the fourth segment (codes 63 to 64) is 0.4 unit long
    currents = ideal()
    currents["seg3"] -= 0.4 * UNIT
    result = array_currents.figures(currents)
    endpoint = (255 + 0.4) / 255
    assert result["dnl_signed_lsb"] == pytest.approx(1.4 / endpoint - 1, rel=1e-9)
    assert result["inl_signed_lsb"] == pytest.approx(64.4 / endpoint - 64, rel=1e-9)


def test_short_binary_element_gives_known_dnl():
    currents = ideal()
    currents["bin3"] += 0.3 * UNIT
    result = array_currents.figures(currents)
    endpoint = (255 - 0.3) / 255
    assert result["dnl_lsb"] == pytest.approx(1.3 / endpoint - 1, rel=1e-9)


def test_a_sourcing_array_fails():
    currents = {name: -value for name, value in ideal().items()}
    with pytest.raises(MeasureError):
        array_currents.figures(currents)


def test_missing_element_fails(tmp_path):
    currents = ideal()
    del currents["bin2"]
    with pytest.raises(MeasureError, match="bin2"):
        array_currents.read_currents(write_currents(tmp_path / "c.txt", currents))


def test_garbled_or_repeated_lines_fail(tmp_path):
    path = tmp_path / "c.txt"
    write_currents(path, ideal())
    with open(path, "a") as handle:
        handle.write("seg3 -8e-6\n")
    with pytest.raises(MeasureError, match="twice"):
        array_currents.read_currents(path)
    for garbled in ("seg0 nan-ish\n", "seg0 nan\n", "seg0\n", "seg15 -8e-6\n"):
        path.write_text(garbled)
        with pytest.raises(MeasureError):
            array_currents.read_currents(path)
    with pytest.raises(MeasureError):
        array_currents.read_currents(tmp_path / "absent.txt")
