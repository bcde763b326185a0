import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def module():
    spec = importlib.util.spec_from_file_location("bench_times", ROOT / "doc" / "bench_times.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def write_run(folder, minutes):
    """A run folder whose deck ran for the given minutes, by its files' times."""
    folder.mkdir(parents=True)
    start, end = folder / "run.log.cmd", folder / "run.log"
    start.write_text("ngspice\n")
    end.write_text("done\n")
    os.utime(start, (1000, 1000))
    os.utime(end, (1000 + 60 * minutes, 1000 + 60 * minutes))


def test_shares_and_total(tmp_path):
    times = module()
    first = tmp_path / "idac"
    write_run(first / "spec" / "ramp" / "tt", 6)
    write_run(first / "spec" / "linearity" / "tt", 1)
    write_run(first / "spec" / "linearity" / "ff_hot", 1)
    write_run(first / "faults" / "slip" / "run" / "spec" / "stability" / "tt", 1)
    other = tmp_path / "idac_array"
    write_run(other / "spec" / "array_dc" / "tt", 1)
    lines = times.table([first, other]).splitlines()
    assert lines[2] == "| ramp | 1 | 6.0 | 60.0% | 6.0 |"
    assert lines[3] == "| linearity | 2 | 2.0 | 20.0% | 1.0 |"
    assert lines[4].startswith("| all benches of idac | 3 | 8.0 | 80.0% |")
    assert lines[5] == "| fault slip (stability) | 1 | 1.0 | 10.0% | 1.0 |"
    assert lines[6] == "| idac_array, its benches and faults | 1 | 1.0 | 10.0% | 1.0 |"
    assert lines[7] == "| total | 5 | 10.0 | 100% | |"


def test_missing_spec_folder_fails(tmp_path):
    times = module()
    with pytest.raises(times.TimingError):
        times.table([tmp_path])
