import importlib.util
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "poly_res": (66, 13), "rpm": (86, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "li_res": (67, 13), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "met1_res": (68, 13),
    "met2_res": (69, 13), "met1_label": (68, 5), "met2_label": (69, 5), "met4_label": (71, 5),
    "boundary": (235, 4),
}
CUT = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}


def cell_script(name):
    """A script of cells/ loaded by path, because cells/ is no package and array shadows a module."""
    spec = importlib.util.spec_from_file_location(f"cell_{name}", ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spaced(low, high, pitch=0.5, margin=0.3):
    """Contact centres at the pitch, centred in the span and margin clear of its ends."""
    count = int((high - low - 2 * margin) / pitch) + 1
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [first + pitch * k for k in range(count)]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, x, y):
        half = CUT[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
