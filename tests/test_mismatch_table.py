import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def table():
    spec = importlib.util.spec_from_file_location(
        "mismatch_table", ROOT / "benches" / "dac" / "mismatch_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_values(path):
    # a CI run's values.csv: nominal rows, and superposition samples at two corners
    lines = ["row,where,value,unit,netlist", "dnl,tt,0.004,LSB,schematic"]
    for sample in (1, 2):
        lines.append(f"dnl_mismatch,tt sample {sample},0.{sample},LSB,schematic")
        lines.append(f"superposition_mismatch,tt sample {sample},-0.00{sample},LSB,schematic")
        lines.append(f"superposition_mismatch,ff_hot sample {sample},-0.0{sample},LSB,schematic")
    path.write_text("\n".join(lines) + "\n")


def test_one_corner_keeps_only_its_own_samples(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path)
    values, failed = table().sample_values(path, "tt")
    assert failed == 0
    assert values["dnl_mismatch"] == [0.1, 0.2]
    assert values["superposition_mismatch"] == [-0.001, -0.002]
    values, _ = table().sample_values(path, "ff_hot")
    assert values["superposition_mismatch"] == [-0.01, -0.02]


def test_without_a_corner_every_sample_counts(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path)
    values, _ = table().sample_values(path)
    assert len(values["superposition_mismatch"]) == 4


def test_extremes_rows_stand_for_their_row_once(tmp_path):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for sample in (1, 2):
        # a run of one corner prints the same samples under both names
        lines.append(f"dnl_mismatch,ss_cold sample {sample},0.{sample},LSB,schematic")
        lines.append(f"dnl_mismatch_extremes,ss_cold sample {sample},0.{sample},LSB,schematic")
        # a CI run prints them under the extremes name alone
        lines.append(f"dnl_mismatch_extremes,ff_hot sample {sample},0.0{sample},LSB,schematic")
    path.write_text("\n".join(lines) + "\n")
    values, _ = table().sample_values(path, "ss_cold")
    assert values["dnl_mismatch"] == [0.1, 0.2]
    values, _ = table().sample_values(path, "ff_hot")
    assert values["dnl_mismatch"] == [0.01, 0.02]
