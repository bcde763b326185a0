#!/usr/bin/env python3
"""Types out cells/idac_rpair.sp, the matched resistor pair R_ref and R_fb."""

import argparse
from dataclasses import dataclass

# PIECE
# The kit's res_high_po at w = 1.41 um. Offsets are from the piece centre, as the kit's Magic
# generator draws it.
PIECE_W = 1.41
PIECE_L = 9.65
HEAD_Y = 5.825  # head centre
HEAD_MET1 = 0.655  # half width of the met1 over a contacted head

# STRINGS
# R_ref is two strings of ten pieces in parallel and R_fb five strings of eleven, so both are
# whole pieces of one size and R_fb / R_ref is exactly 11/25. Each string fills one row, and
# the two R_ref rows sit where their mean and mean square of height equal those of R_fb's five.
PIECES = {"ref": 10, "fb": 11}
ROWS = ("fb", "ref", "fb", "fb", "fb", "ref", "fb")
PORTS = {"ref": ("ref_top", "ref_bot"), "fb": ("fb_top", "fb_bot")}

# DRAWN PITCHES
# A jumper is the li between neighbouring heads, under the li resistor marker. A lead is the
# marked met1 from a string's end head, over the dummy, to its bus. Buses are met2, plain at
# every tap and at the pin, and marked between.
PITCH = 1.89  # piece pitch along a row, the kit generator's
ROW_PITCH = 16.0
JUMPER_W = 2.0
LEAD_W = 1.0
BUS_W = 2.0
PATCH = 1.2  # plain met2 height at a tap or the pin
BUS_X = {"fb": 14.0, "ref": 17.0}  # bus centre, left of the block for the top ports
PIN_Y = 0.0


@dataclass(frozen=True)
class Piece:
    name: str
    string: str | None  # None for a dummy
    index: int
    x: float
    y: float


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    a: str
    b: str
    w: float
    l: float
    boxes: tuple  # marked area, as boxes x1 y1 x2 y2


def row_y(row):
    return (row - (len(ROWS) - 1) / 2) * ROW_PITCH


def strings():
    """String name, kind and row, in row order."""
    counts = {"ref": 0, "fb": 0}
    result = []
    for row, kind in enumerate(ROWS):
        result.append((f"{kind}{counts[kind]}", kind, row))
        counts[kind] += 1
    return result


def piece_x(count, index):
    return (index - (count - 1) / 2) * PITCH


def pieces():
    """Every drawn piece, dummies included, a dummy at both ends of every row."""
    result = []
    for string, kind, row in strings():
        count = PIECES[kind]
        y = row_y(row)
        result.append(Piece(f"dummy{row}l", None, -1, piece_x(count, -1), y))
        for index in range(count):
            result.append(Piece(f"{string}_{index}", string, index, piece_x(count, index), y))
        result.append(Piece(f"dummy{row}r", None, count, piece_x(count, count), y))
    return result


def end_head(index):
    """Current enters piece 0 at its bottom head and turns at every head after."""
    return "top" if index % 2 == 0 else "bottom"


def node(string, index, head):
    return f"{string}_{index}_{head}"


def jumpers():
    result = []
    for string, kind, row in strings():
        count = PIECES[kind]
        for index in range(count - 1):
            head = end_head(index)
            y = row_y(row) + (HEAD_Y if head == "top" else -HEAD_Y)
            x1 = piece_x(count, index) + PIECE_W / 2
            x2 = piece_x(count, index + 1) - PIECE_W / 2
            result.append(Resistor(
                f"rj_{string}_{index}", "sky130_fd_pr__res_generic_l1",
                node(string, index, head), node(string, index + 1, head),
                JUMPER_W, x2 - x1, ((x1, y - JUMPER_W / 2, x2, y + JUMPER_W / 2),)))
    return result


def taps():
    """Bus taps: port, side (-1 left, 1 right), lead y and the end node of the string."""
    result = []
    for string, kind, row in strings():
        count = PIECES[kind]
        last_head = end_head(count - 1)
        left_y = row_y(row) - HEAD_Y
        right_y = row_y(row) + (HEAD_Y if last_head == "top" else -HEAD_Y)
        result.append((string, PORTS[kind][0], -1, left_y, piece_x(count, 0),
                       node(string, 0, "bottom")))
        result.append((string, PORTS[kind][1], 1, right_y, piece_x(count, count - 1),
                       node(string, count - 1, last_head)))
    return result


def bus_x(port):
    """Bus centre, the top ports left of the block and the bottom ports right of it."""
    side = -1 if port.endswith("top") else 1
    kind = "ref" if port.startswith("ref") else "fb"
    return side * BUS_X[kind]


def tap_node(port, string):
    return f"{port}_{string}"


def leads():
    result = []
    for string, port, side, y, x_end, end in taps():
        head_edge = x_end + side * HEAD_MET1
        patch_edge = bus_x(port) - side * BUS_W / 2
        x1, x2 = sorted((head_edge, patch_edge))
        result.append(Resistor(
            f"rl_{string}_{'left' if side < 0 else 'right'}", "sky130_fd_pr__res_generic_m1",
            end, tap_node(port, string), LEAD_W, x2 - x1,
            ((x1, y - LEAD_W / 2, x2, y + LEAD_W / 2),)))
    return result


def bus_patches():
    """Each port's plain met2 patches, bottom first, as (y, node)."""
    patches = {}
    for string, port, side, y, _, _ in taps():
        patches.setdefault(port, []).append((y, tap_node(port, string)))
    for port in patches:
        patches[port].append((PIN_Y, port))
        patches[port].sort()
    return patches


def bus_segments():
    result = []
    for port, patches in bus_patches().items():
        x = bus_x(port)
        for index, ((y1, a), (y2, b)) in enumerate(zip(patches, patches[1:])):
            bottom, top = y1 + PATCH / 2, y2 - PATCH / 2
            result.append(Resistor(
                f"rb_{port}_{index}", "sky130_fd_pr__res_generic_m2", a, b, BUS_W, top - bottom,
                ((x - BUS_W / 2, bottom, x + BUS_W / 2, top),)))
    return result


def netlist():
    lines = [
        "* Generated by cells/rpair.py; edit that script, not this file.",
        "",
        ".subckt idac_rpair ref_top ref_bot fb_top fb_bot body",
    ]
    for string, kind, row in strings():
        lines.append(f"* ROW {row}, {string}")
        for index in range(PIECES[kind]):
            lines.append(f"xp_{string}_{index} {node(string, index, 'bottom')}"
                         f" {node(string, index, 'top')} body sky130_fd_pr__res_high_po"
                         f" w={PIECE_W:g} l={PIECE_L:g}")
    lines.append("* JUMPERS, LEADS AND BUSES")
    for resistor in jumpers() + leads() + bus_segments():
        lines.append(f"{resistor.name} {resistor.a} {resistor.b} {resistor.model}"
                     f" w={round(resistor.w, 3):g} l={round(resistor.l, 3):g}")
    lines.append(".ends idac_rpair")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="cells/idac_rpair.sp")
    arguments = parser.parse_args()
    with open(arguments.output, "w") as handle:
        handle.write(netlist())


if __name__ == "__main__":
    main()
