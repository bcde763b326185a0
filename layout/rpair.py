#!/usr/bin/env python3
import argparse
import pathlib

from drawing import Drawing, cell_script, spaced

rpair = cell_script("rpair")

# PIECE GEOMETRY
# Copied from the kit's Magic generator for res_high_po_1p41 at l = 9.65 um, which passes DRC
# alone and extracts as that device. Sizes in um from the piece centre.
POLY_Y = rpair.PIECE_L / 2 + 2.08
BODY_Y = rpair.PIECE_L / 2
HEAD = (BODY_Y - 0.08, POLY_Y)  # li over the head
SLOTS = ((-0.45, -0.26), (0.26, 0.45))  # licon slots, 2 um long
MCON_X = (-0.54, -0.18, 0.18, 0.54)
MCON_Y = [BODY_Y + 0.095 + 0.36 * k for k in range(6)]
MET1_HEAD = (BODY_Y - 0.055, POLY_Y - 0.03)
NPC = (0.8, POLY_Y + 0.095)
PSDM = (0.815, POLY_Y + 0.11)
RPM = (0.905, POLY_Y + 0.2)

# RING
# A contacted p-tap ring, labelled body, holds the substrate under the pieces.
RING_W = 0.6
RING_GAP = 2.5  # from the outer bus and from the rows
DUMMY_STRAP_W = 1.0


def piece(drawing, x, y, contacted):
    """One piece; contacted names the heads that get mcon and met1 for a lead."""
    half = rpair.PIECE_W / 2
    drawing.box("poly", x - half, y - POLY_Y, x + half, y + POLY_Y)
    drawing.box("poly_res", x - half, y - BODY_Y, x + half, y + BODY_Y)
    drawing.box("npc", x - NPC[0], y - NPC[1], x + NPC[0], y + NPC[1])
    for head, sign in (("top", 1), ("bottom", -1)):
        drawing.box("li", x - half, y + sign * HEAD[0], x + half, y + sign * HEAD[1])
        for left, right in SLOTS:
            drawing.box("licon", x + left, y + sign * BODY_Y, x + right, y + sign * (BODY_Y + 2.0))
        if head in contacted:
            for mcon_x in MCON_X:
                for mcon_y in MCON_Y:
                    drawing.cut("mcon", x + mcon_x, y + sign * mcon_y)
            drawing.box("met1", x - rpair.HEAD_MET1, y + sign * MET1_HEAD[0],
                        x + rpair.HEAD_MET1, y + sign * MET1_HEAD[1])


def draw():
    drawing = Drawing("idac_rpair")
    pieces = rpair.pieces()

    # PIECES
    # Each string's end heads carry met1 for its leads. A dummy's heads are strapped in li
    # to the ring, so LVS drops them as shorted.
    ends = {}
    for lead in rpair.leads():
        string, index, head = lead.a.rsplit("_", 2)
        ends.setdefault((string, int(index)), set()).add(head)
    for item in pieces:
        piece(drawing, item.x, item.y, ends.get((item.string, item.index), set()))

    # ROW IMPLANTS
    rows = {}
    for item in pieces:
        rows.setdefault(item.y, []).append(item.x)
    for y, xs in rows.items():
        drawing.box("psdm", min(xs) - PSDM[0], y - PSDM[1], max(xs) + PSDM[0], y + PSDM[1])
        drawing.box("rpm", min(xs) - RPM[0], y - RPM[1], max(xs) + RPM[0], y + RPM[1])

    # JUMPERS
    for jumper in rpair.jumpers():
        for box in jumper.boxes:
            drawing.box("li", *box)
            drawing.box("li_res", *box)

    # LEADS
    # Marked from the head's met1 to a plain met1 patch under the bus, where two vias land.
    for lead in rpair.leads():
        (x1, y1, x2, y2), = lead.boxes
        drawing.box("met1", x1, y1, x2, y2)
        drawing.box("met1_res", x1, y1, x2, y2)
        port = lead.b.rsplit("_", 1)[0]
        x = rpair.bus_x(port)
        y = (y1 + y2) / 2
        drawing.box("met1", x - rpair.BUS_W / 2, y1, x + rpair.BUS_W / 2, y2)
        for offset in (-0.3, 0.3):
            drawing.cut("via", x + offset, y)

    # BUSES
    for port, patches in rpair.bus_patches().items():
        x = rpair.bus_x(port)
        bottom = patches[0][0] - rpair.PATCH / 2
        top = patches[-1][0] + rpair.PATCH / 2
        drawing.box("met2", x - rpair.BUS_W / 2, bottom, x + rpair.BUS_W / 2, top)
        drawing.label("met2_label", port, x, rpair.PIN_Y)
    for segment in rpair.bus_segments():
        for box in segment.boxes:
            drawing.box("met2_res", *box)

    # TAP RING
    outer_bus = max(rpair.BUS_X.values()) + rpair.BUS_W / 2
    left, right = -outer_bus - RING_GAP - RING_W, outer_bus + RING_GAP + RING_W
    top = max(rows) + RPM[1] + RING_GAP + RING_W
    bottom = min(rows) - RPM[1] - RING_GAP - RING_W
    sides = [
        (left, bottom, left + RING_W, top), (right - RING_W, bottom, right, top),
        (left, bottom, right, bottom + RING_W), (left, top - RING_W, right, top),
    ]
    for x1, y1, x2, y2 in sides:
        drawing.box("tap", x1, y1, x2, y2)
        drawing.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        drawing.box("li", x1, y1, x2, y2)
        drawing.box("met1", x1, y1, x2, y2)

    # contacts along each side, the corners left to the vertical sides
    for x1, y1, x2, y2 in sides[:2]:
        for y in spaced(y1, y2):
            drawing.cut("licon", (x1 + x2) / 2, y)
            drawing.cut("mcon", (x1 + x2) / 2, y)
    for x1, y1, x2, y2 in sides[2:]:
        for x in spaced(x1 + RING_W, x2 - RING_W):
            drawing.cut("licon", x, (y1 + y2) / 2)
            drawing.cut("mcon", x, (y1 + y2) / 2)
    drawing.label("met1_label", "body", left + RING_W / 2, 0)

    # DUMMY STRAPS
    for item in pieces:
        if item.string is not None:
            continue
        edge = item.x + (rpair.PIECE_W / 2 if item.x > 0 else -rpair.PIECE_W / 2)
        ring = right - RING_W if item.x > 0 else left + RING_W
        for sign in (1, -1):
            y = item.y + sign * rpair.HEAD_Y
            drawing.box("li", edge, y - DUMMY_STRAP_W / 2, ring, y + DUMMY_STRAP_W / 2)

    drawing.box("boundary", left, bottom, right, top)
    return drawing.layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/idac_rpair.gds")
    arguments = parser.parse_args()

    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    draw().write(str(output))


if __name__ == "__main__":
    main()
