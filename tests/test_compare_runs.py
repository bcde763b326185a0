import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def module():
    spec = importlib.util.spec_from_file_location("compare_runs", ROOT / "doc" / "compare_runs.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def write(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},extracted"
                                                for row, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_differences_and_their_tolerances(tmp_path):
    compare = module()
    before = write(tmp_path / "before.csv", [("dnl", "tt", 0.0040, "LSB"),
                                             ("settling", "tt temp=27.0", 1.040, "us"),
                                             ("settling_backward", "tt temp=27.0", 0.56, "LSB")])
    after = write(tmp_path / "after.csv", [("dnl", "tt", 0.0045, "LSB"),
                                           ("settling", "tt temp=27.0", 1.050, "us"),
                                           ("settling_backward", "tt temp=27.0", 0.53, "LSB")])
    rows = {row[0]: row for row in compare.compare(compare.read_values(before),
                                                    compare.read_values(after))}
    assert rows["dnl"][4] == pytest.approx(0.0005)
    assert abs(rows["dnl"][4]) <= rows["dnl"][5]
    # 10 ns is outside the 5 ns of a time, and 0.03 LSB outside the 0.02 of an excursion
    assert rows["settling"][4] == pytest.approx(0.010)
    assert abs(rows["settling"][4]) > rows["settling"][5]
    assert rows["settling_backward"][4] == pytest.approx(-0.03)
    assert abs(rows["settling_backward"][4]) > rows["settling_backward"][5]


def test_largest_difference_in_either_order(tmp_path):
    compare = module()
    places = [("dnl", "tt sample 1", 0.1, "LSB"), ("dnl", "tt sample 2", 0.2, "LSB")]
    before = compare.read_values(write(tmp_path / "before.csv", places))
    for shifts in ((0.0002, -0.0007), (-0.0007, 0.0002)):
        moved = [(row, where, value + shift, unit)
                 for (row, where, value, unit), shift in zip(places, shifts)]
        after = compare.read_values(write(tmp_path / "after.csv", moved))
        summary = compare.summary(compare.compare(before, after))
        assert "-0.0007" in summary
        assert "within" in summary


def test_renamed_row(tmp_path):
    compare = module()
    before = compare.read_values(write(tmp_path / "before.csv",
                                       [("settling_backward_fine", "tt temp=27.0", 0.70, "LSB")]))
    after = compare.read_values(write(tmp_path / "after.csv",
                                      [("settling_backward", "tt temp=27.0", 0.66, "LSB")]))
    with pytest.raises(compare.CompareError):
        compare.compare(before, after)
    rows = compare.compare(before, after, {"settling_backward_fine": "settling_backward"})
    assert rows[0][4] == pytest.approx(-0.04)


def test_missing_or_garbled_values_fail(tmp_path):
    compare = module()
    with pytest.raises(compare.CompareError):
        compare.read_values(tmp_path / "absent.csv")
    with pytest.raises(compare.CompareError):
        compare.read_values(CASES / "empty.txt")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ndnl,tt,0.00x,LSB,extracted\n")
    with pytest.raises(compare.CompareError):
        compare.read_values(garbled)
    before = compare.read_values(write(tmp_path / "before.csv", [("dnl", "tt", 0.1, "LSB")]))
    after = compare.read_values(write(tmp_path / "after.csv", [("dnl", "tt", 0.1, "mV")]))
    with pytest.raises(compare.CompareError):
        compare.compare(before, after)


def test_row_without_tolerance_is_printed_and_not_judged(tmp_path):
    compare = module()
    before = compare.read_values(write(tmp_path / "before.csv", [("pm_output", "tt", 77.0, "deg")]))
    after = compare.read_values(write(tmp_path / "after.csv", [("pm_output", "tt", 70.0, "deg")]))
    rows = compare.compare(before, after)
    assert rows[0][5] is None
    assert "not judged" in compare.summary(rows)
