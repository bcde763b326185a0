#!/usr/bin/env python3
import argparse
import pathlib

from drawing import CUT, Drawing, cell_script, spaced

cell_array = cell_script("array")

ELEMENTS = ([f"seg{k}" for k in range(cell_array.SEGMENTS)] + [f"bin{k}" for k in range(4)]
            + ["ref"])

# UNIT GEOMETRY
# Current flows up the column: source row under the rail, sink gate, mid node, cascode gate and
# drain. Sizes in um, x from the site centre and y from the bottom of the row.
PITCH_X = cell_array.RAIL_PITCH
PITCH_Y = cell_array.ROW_PITCH
RAIL_Y = 0.3
SOURCE_Y = RAIL_Y + cell_array.RAIL_W / 2
CONTACT_ROW = 0.29  # diffusion from gate edge to the far side of its contact row
DIFF_GAP = 0.27
ENDCAP = 0.13
VBN_X = cell_array.SINK_W / 2 + 0.19 + 0.085  # gate contacts 0.19 um clear of the diffusion
VCN_X = -cell_array.CASCODE_W / 2 - 0.19 - 0.085
TAP_X = (1.45, 1.75)
TRACK_Y = 0.55
TRACK_PITCH = 0.7
TRACK_W = 0.4
BUS_PITCH = 1.2
BUS_W = 0.4


def contact_row(width):
    """Contact centres across a diffusion of this width, at pitch 0.34."""
    return spaced(-width / 2, width / 2, pitch=0.34, margin=0.145)


def unit(drawing, x0, y0, sink, cascode, net=None, track=None):
    """One sink and cascode; net None draws a dummy with every terminal on vsub."""
    sink_w, sink_l = sink
    cascode_w, cascode_l = cascode
    box = lambda layer, x1, y1, x2, y2: drawing.box(layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
    cut = lambda layer, x, y: drawing.cut(layer, x0 + x, y0 + y)

    # diffusion and gates
    sink_bottom = SOURCE_Y - CUT["licon"] / 2 - 0.06
    sink_gate = sink_bottom + CONTACT_ROW
    sink_top = sink_gate + sink_l + CONTACT_ROW
    cascode_bottom = sink_top + DIFF_GAP
    cascode_gate = cascode_bottom + CONTACT_ROW
    cascode_top = cascode_gate + cascode_l + CONTACT_ROW
    box("diff", -sink_w / 2, sink_bottom, sink_w / 2, sink_top)
    box("diff", -cascode_w / 2, cascode_bottom, cascode_w / 2, cascode_top)
    box("nsdm", -cascode_w / 2 - 0.125, sink_bottom - 0.125, cascode_w / 2 + 0.125,
        cascode_top + 0.125)
    box("poly", -sink_w / 2 - ENDCAP, sink_gate, sink_w / 2 + ENDCAP, sink_gate + sink_l)
    box("poly", -cascode_w / 2 - ENDCAP, cascode_gate, cascode_w / 2 + ENDCAP,
        cascode_gate + cascode_l)

    # source, drain and mid contact rows
    rows = {
        "source": (sink_w, SOURCE_Y),
        "sink_drain": (sink_w, sink_top - 0.06 - 0.085),
        "cascode_source": (cascode_w, cascode_bottom + 0.06 + 0.085),
        "drain": (cascode_w, cascode_top - 0.06 - 0.085),
    }
    for width, y in rows.values():
        xs = contact_row(width)
        for x in xs:
            cut("licon", x, y)
        box("li", xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
    box("li", -cascode_w / 2, rows["sink_drain"][1] - 0.085, cascode_w / 2,
        rows["cascode_source"][1] + 0.085)

    # gate contacts: sink on the right, cascode on the left
    sink_contact = (VBN_X, sink_gate + sink_l / 2)
    cascode_contact = (VCN_X, cascode_gate + cascode_l / 2)
    for (x, y), edge in ((sink_contact, sink_w / 2 + ENDCAP),
                         (cascode_contact, -cascode_w / 2 - ENDCAP)):
        box("poly", edge, y - 0.25, x + (0.165 if x > 0 else -0.165), y + 0.25)
        cut("licon", x, y)
        box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    # tap beside the unit, joined by its own strip to the ring
    for k in range(int((cascode_top - sink_bottom) / 1.0)):
        cut("licon", sum(TAP_X) / 2, sink_bottom + 0.5 + k)

    if net is None:
        box("li", VCN_X - 0.085, sink_bottom + 0.06, TAP_X[1] - 0.065, cascode_top - 0.06)
        return

    # source to rail
    for x in (-0.18, 0.18):
        cut("mcon", x, SOURCE_Y)

    # gates to the vbn and vcn lines
    for x, y in (sink_contact, cascode_contact):
        cut("mcon", x, y)
        box("met1", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        cut("via", x, y)

    # drain to its element track
    y_drain = rows["drain"][1]
    y_track = TRACK_Y + TRACK_PITCH * track
    cut("mcon", 0, y_drain)
    box("met1", -0.25, y_drain - 0.25, 0.25, y_drain + 0.25)
    cut("via", 0, y_drain)
    box("met2", -0.15, min(y_drain, y_track) - 0.2, 0.15, max(y_drain, y_track) + 0.2)
    cut("via2", 0, y_track)


def draw(tile=None):
    drawing = Drawing("idac_array")
    sites = cell_array.site_map()
    rows = range(cell_array.ROWS) if tile is None else range(tile[0], tile[0] + tile[1])
    columns = range(cell_array.COLUMNS) if tile is None else range(tile[2], tile[2] + tile[3])
    sink_default = (cell_array.SINK_W, cell_array.SINK_L)
    cascode = (cell_array.CASCODE_W, cell_array.CASCODE_L)
    first_row, last_row = rows[0], rows[-1]
    first_column, last_column = columns[0], columns[-1]
    x = lambda column: PITCH_X * column
    y = lambda row: PITCH_Y * row

    # UNITS AND DUMMY RING
    for row in range(first_row - 1, last_row + 2):
        for column in range(first_column - 1, last_column + 2):
            name = sites.get((row, column)) if row in rows and column in columns else None
            if name is None:
                unit(drawing, x(column), y(row), sink_default, cascode)
            else:
                unit(drawing, x(column), y(row), cell_array.unit_size(row, column), cascode,
                     name, ELEMENTS.index(name))

    # TAPS
    bottom = y(first_row - 1) - 0.5
    top = y(last_row + 2) + 0.5
    left = x(first_column - 1) - PITCH_X / 2
    right = x(last_column + 1) + PITCH_X / 2
    for column in range(first_column - 1, last_column + 2):
        tap_x = (x(column) + TAP_X[0], x(column) + TAP_X[1])
        drawing.box("tap", tap_x[0], bottom, tap_x[1], top)
        drawing.box("psdm", tap_x[0] - 0.125, bottom - 0.125, tap_x[1] + 0.125, top + 0.125)
        drawing.box("li", tap_x[0] + 0.065, bottom, tap_x[1] - 0.065, top)
    for edge in (bottom, top - 0.3):
        drawing.box("tap", left, edge, right + 0.2, edge + 0.3)
        drawing.box("psdm", left - 0.125, edge - 0.125, right + 0.325, edge + 0.425)
        drawing.box("li", left, edge + 0.065, right + 0.2, edge + 0.235)
        for k in range(int((right - left) / 0.5)):
            drawing.cut("licon", left + 0.3 + 0.5 * k, edge + 0.15)
            drawing.cut("mcon", left + 0.3 + 0.5 * k, edge + 0.15)
        drawing.box("met1", left, edge - 0.1, right + 0.2, edge + 0.4)
    drawing.label("met1_label", "vsub", left + 1.0, bottom + 0.15)

    # SOURCE RAILS
    # Patches are plain met1, and everything between them is met1 under the resistor marker.
    half = cell_array.RAIL_PATCH / 2
    pin = x(last_column) + half + cell_array.PIN_RUN_L
    for row in rows:
        rail = (y(row) + RAIL_Y, y(row) + RAIL_Y + cell_array.RAIL_W)
        drawing.box("met1", x(first_column) - half, rail[0], pin + 2 * half, rail[1])
        for column in range(first_column, last_column):
            drawing.box("met1_res", x(column) + half, rail[0], x(column + 1) - half, rail[1])
        drawing.box("met1_res", x(last_column) + half, rail[0], pin, rail[1])
        drawing.label("met1_label", f"rail{row}", pin + half, sum(rail) / 2)

    # BIAS LINES
    # vbn joins above the array and vcn below it, so the two met2 line sets never cross.
    for column in columns:
        vbn_x = x(column) + VBN_X
        vcn_x = x(column) + VCN_X
        drawing.box("met2", vbn_x - 0.15, y(first_row) + 2.5, vbn_x + 0.15, top + 1.5)
        drawing.box("met2", vcn_x - 0.15, bottom - 1.5, vcn_x + 0.15, y(last_row) + PITCH_Y - 0.5)
    drawing.box("met2", x(first_column) - 1.5, top + 0.7, x(last_column) + 1.5, top + 1.5)
    drawing.box("met2", x(first_column) - 1.5, bottom - 1.5, x(last_column) + 1.5, bottom - 0.7)
    drawing.label("met2_label", "vbn", x(first_column), top + 1.1)
    drawing.label("met2_label", "vcn", x(first_column), bottom - 1.1)

    # ELEMENT TRACKS AND BUSES
    # Each element has its own met3 track position in every row, drawn only from its met4 bus
    # left of the array to its last unit in that row, to keep the element nodes light.
    bus_x = [left - 1.0 - BUS_PITCH * k for k in range(len(ELEMENTS))]
    for row in rows:
        for k, name in enumerate(ELEMENTS):
            used = [column for column in columns if sites.get((row, column)) == name]
            if not used:
                continue
            track_y = y(row) + TRACK_Y + TRACK_PITCH * k
            drawing.box("met3", bus_x[k] - 0.3, track_y - TRACK_W / 2, x(max(used)) + 0.5,
                        track_y + TRACK_W / 2)
            drawing.cut("via3", bus_x[k], track_y)
    for k, name in enumerate(ELEMENTS):
        drawing.box("met4", bus_x[k] - BUS_W / 2, y(first_row), bus_x[k] + BUS_W / 2,
                    y(last_row) + PITCH_Y)
        drawing.label("met4_label", name, bus_x[k], y(last_row) + PITCH_Y - 0.5)

    drawing.box("boundary", bus_x[-1] - 1.0, bottom - 2.0, pin + 2 * half, top + 2.0)
    return drawing.layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/idac_array.gds")
    parser.add_argument("--tile", type=int, nargs=4, metavar=("ROW", "ROWS", "COLUMN", "COLUMNS"),
                        help="draw only part of the site map")
    arguments = parser.parse_args()

    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    draw(arguments.tile).write(str(output))


if __name__ == "__main__":
    main()
