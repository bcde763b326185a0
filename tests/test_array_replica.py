import importlib.util
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent

# cells/array.py shares its name with the standard library's array module, so it is loaded by path
_spec = importlib.util.spec_from_file_location("cell_array", ROOT / "cells" / "array.py")
cell_array = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cell_array)


def replica_size(device):
    deck = (ROOT / "benches" / "blocks" / "array_dc.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith(f"x{device} "))
    width = float(re.search(r"\bw=([\d.]+)", line).group(1))
    length = float(re.search(r"\bl=([\d.]+)", line).group(1))
    return width, length


def test_replica_sink_is_the_unit_of_every_site():
    sizes = {cell_array.unit_size(row, column)
             for row in range(cell_array.ROWS) for column in range(cell_array.COLUMNS)}
    assert sizes == {replica_size("replica_sink")}


def test_replica_cascode_is_the_unit_cascode():
    assert replica_size("replica_cascode") == (cell_array.CASCODE_W, cell_array.CASCODE_L)
