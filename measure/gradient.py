"""Error of the resistor pair's ratio and of the array's linearity under a linear gradient."""

import argparse
import math
import os

import klayout.db as db

from layout.drawing import cell_script
from measure.array_currents import BINARY, SEGMENTS
from measure.common import MeasureError, print_figures, run
from measure.linearity import endpoint_errors, transfer, worst

GRADIENT = 0.01  # of a piece's resistance or a unit's current, across the block
AXES = ("x", "y")
KINDS = ("ref", "fb")
BODY_LAYER = (66, 13)
MATCH = 0.005  # um between a drawn body centre and its piece
WEIGHTS = {**{name: 16 for name in SEGMENTS}, "bin0": 1, "bin1": 2, "bin2": 4, "bin3": 8}


def places(coordinates):
    """Each coordinate's place across the span of all of them, from -0.5 to 0.5."""
    if not coordinates:
        raise MeasureError("nothing is placed")
    low, high = min(coordinates), max(coordinates)
    if high - low <= 0:
        raise MeasureError("the placement has no extent along the gradient")
    middle = (low + high) / 2
    return [(coordinate - middle) / (high - low) for coordinate in coordinates]


# RESISTOR PAIR

def ratio_change(pieces, axis):
    """Change of R_fb / R_ref in percent under the gradient along axis.

    Pieces are (string, kind, x, y); a dummy, whose string is None, only widens the span.
    """
    index = 2 + AXES.index(axis)
    graded = {}
    plain = {}
    kinds = {}
    for (string, kind, *_), place in zip(pieces, places([piece[index] for piece in pieces])):
        if string is None:
            continue
        if kind not in KINDS:
            raise MeasureError(f"string {string} is of kind {kind}, neither ref nor fb")
        if kinds.setdefault(string, kind) != kind:
            raise MeasureError(f"string {string} is both {kinds[string]} and {kind}")
        graded[string] = graded.get(string, 0.0) + 1 + GRADIENT * place
        plain[string] = plain.get(string, 0.0) + 1
    for kind in KINDS:
        if kind not in kinds.values():
            raise MeasureError(f"no {kind} string")

    def ratio(resistances):
        conductance = {kind: 0.0 for kind in KINDS}
        for string, resistance in resistances.items():
            conductance[kinds[string]] += 1 / resistance
        return conductance["ref"] / conductance["fb"]

    return (ratio(graded) / ratio(plain) - 1) * 100


def drawn_bodies(path):
    """Centres in um of the resistor body markers in the flattened top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: {str(error).removesuffix(' in Layout.read')}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, expected one")
    layer = layout.find_layer(*BODY_LAYER)
    if layer is None:
        raise MeasureError(f"{path}: no shape on {BODY_LAYER[0]}/{BODY_LAYER[1]}")

    centres = []
    for polygon in db.Region(tops[0].begin_shapes_rec(layer)).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if not polygon.is_box():
            raise MeasureError(f"{path}: body marker around {box.center()} is not a box")
        centres.append((box.center().x, box.center().y))
    if not centres:
        raise MeasureError(f"{path}: no resistor body")
    return centres


def drawn_positions(centres, map_pieces):
    """Name and drawn centre of every piece, each body matched to one piece of the map."""
    positions = {}
    for x, y in centres:
        near = [piece for piece in map_pieces if math.hypot(piece.x - x, piece.y - y) <= MATCH]
        if not near:
            raise MeasureError(f"body at ({x:.3f}, {y:.3f}) matches no piece of the map")
        if near[0].name in positions:
            raise MeasureError(f"two bodies on piece {near[0].name}")
        positions[near[0].name] = (x, y)
    missing = [piece.name for piece in map_pieces if piece.name not in positions]
    if missing:
        raise MeasureError(f"no body drawn for {', '.join(missing)}")
    return positions


def subcircuit(path, cell):
    """Ports and device lines of one subcircuit, continuation lines joined."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, devices = None, []
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = [field for field in fields[2:] if "=" not in field]
        elif ports is not None and fields[0].lower() == ".ends":
            return ports, devices
        elif ports is not None:
            devices.append(fields)
    raise MeasureError(f"{path}: no whole subcircuit {cell}")


def tie(value):
    """A resistor of a teraohm or more, which holds a floating net of the extraction."""
    try:
        return float(value) >= 1e12
    except ValueError:
        return False


def extracted_strings(path, cell="idac_rpair"):
    """(piece, string, kind) of every piece that carries current in the extracted pair.

    Wiring resistors join their nets. A piece is named by its nets, which keep the schematic's
    names, and every piece must lie on one chain of pieces from a top port to its bottom port.
    """
    ports, devices = subcircuit(path, cell)
    if not {"ref_top", "ref_bot", "fb_top", "fb_bot", "body"} <= set(ports):
        raise MeasureError(f"{path}: {cell} has ports {' '.join(ports)}")
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    pieces = []
    for fields in devices:
        model = next((field for field in reversed(fields) if "=" not in field), "")
        letter = fields[0][0].lower()
        if letter == "c":
            continue
        if letter == "r" and "res_generic" in model:
            find(fields[1])
            parent[find(fields[1])] = find(fields[2])
        elif letter == "r" and tie(model):
            continue
        elif letter == "x" and "res_high_po" in model:
            pieces.append((fields[1], fields[2]))
        else:
            raise MeasureError(f"{path}: {fields[0]} is neither a piece nor wiring")

    # NAMED PIECES
    live = {}
    for first, second in pieces:
        if find(first) == find(second):
            continue
        names = {net.rsplit("_", 1)[0] for net in (first, second)}
        heads = {net.rsplit("_", 1)[-1] for net in (first, second)}
        if len(names) != 1 or heads != {"top", "bottom"}:
            raise MeasureError(f"{path}: the piece between {first} and {second} has no name")
        live[names.pop()] = (find(first), find(second))

    # CHAINS FROM PORT TO PORT
    result = []
    for kind in KINDS:
        start, end = find(f"{kind}_top"), find(f"{kind}_bot")
        for first in [name for name, ends in live.items() if start in ends]:
            chain, name, group = [], first, start
            while True:
                chain.append(name)
                group = live.pop(name)[1] if live[name][0] == group else live.pop(name)[0]
                if group == end:
                    break
                if group == start:
                    raise MeasureError(f"{path}: the {kind} string through {name} turns back")
                onward = [other for other, ends in live.items() if group in ends]
                if len(onward) != 1:
                    raise MeasureError(f"{path}: the {kind} string through {name} branches or ends")
                name = onward[0]
            result += [(piece, first, kind) for piece in chain]
    if live:
        raise MeasureError(f"{path}: {', '.join(sorted(live))} on no string between the ports")
    return result


def rpair_figures(gds, netlist):
    cells = cell_script("rpair")
    positions = drawn_positions(drawn_bodies(gds), cells.pieces())
    placed = []
    for piece, string, kind in extracted_strings(netlist):
        if piece not in positions:
            raise MeasureError(f"{netlist}: piece {piece} is not in the map")
        placed.append((string, kind, *positions.pop(piece)))
    placed += [(None, None, x, y) for x, y in positions.values()]
    return {f"ratio_{axis}_pct": ratio_change(placed, axis) for axis in AXES}


# UNIT ARRAY

def array_errors(sites, rail_pitch, row_pitch, axis):
    """INL and DNL of the 256 codes under the gradient along axis.

    Sites map (row, column) to an element; a spare (None) or reference site only widens the span.
    """
    index = AXES.index(axis)
    keys = list(sites)
    coordinates = [(column * rail_pitch, row * row_pitch)[index] for row, column in keys]

    currents = {name: 0.0 for name in WEIGHTS}
    counts = {name: 0 for name in WEIGHTS}
    for key, place in zip(keys, places(coordinates)):
        name = sites[key]
        if name is None or name == "ref":
            continue
        if name not in WEIGHTS:
            raise MeasureError(f"site {key} holds {name}, which is no element")
        currents[name] += 1 + GRADIENT * place
        counts[name] += 1
    wrong = [f"{name} {counts[name]}" for name in WEIGHTS if counts[name] != WEIGHTS[name]]
    if wrong:
        raise MeasureError(f"unit counts differ: {', '.join(wrong)}")

    binary = [currents[name] for name in BINARY]
    segments = [currents[name] for name in SEGMENTS]
    inl, dnl, _ = endpoint_errors(transfer(0.0, binary, segments))
    return inl, dnl


def extracted_sites(path, rows, columns, cell="idac_array"):
    """(row, column) to element of every unit in the extracted array.

    Row r's source rail runs from port rail{r} through one marked met1 resistor a site, the
    last column first, so a site's column is its place along that chain. A unit is the sink
    whose gate is vbn and whose source is the site's patch, under the cascode whose gate is vcn;
    the cascode's drain names the element. A site with no unit is the spare.
    """
    ports, devices = subcircuit(path, cell)
    rails = [f"rail{row}" for row in range(rows)]
    if not {"vbn", "vcn", *rails} <= set(ports):
        raise MeasureError(f"{path}: {cell} has ports {' '.join(ports)}")
    wires = {}
    sinks = {}
    cascodes = {}
    for fields in devices:
        model = next((field for field in reversed(fields) if "=" not in field), "")
        letter = fields[0][0].lower()
        if letter == "c" or (letter == "r" and tie(model)):
            continue
        if letter == "r" and "res_generic_m1" in model:
            for a, b in ((fields[1], fields[2]), (fields[2], fields[1])):
                wires.setdefault(a, []).append(b)
        elif letter == "x" and "nfet" in model:
            drain, gate, source = fields[1:4]
            if {drain, gate, source} == {"vsub"}:
                continue  # a dummy
            if gate == "vbn":
                if source in sinks:
                    raise MeasureError(f"{path}: two sinks on {source}")
                sinks[source] = drain
            elif gate == "vcn":
                if source in cascodes:
                    raise MeasureError(f"{path}: two cascodes on {source}")
                cascodes[source] = drain
            else:
                raise MeasureError(f"{path}: {fields[0]} has its gate on {gate}")
        else:
            raise MeasureError(f"{path}: {fields[0]} is neither a unit nor rail")

    sites = {}
    for row, rail in enumerate(rails):
        chain, previous, net = [], None, rail
        while True:
            onward = [other for other in wires.get(net, []) if other != previous]
            if not onward:
                break
            if len(onward) > 1:
                raise MeasureError(f"{path}: the rail of row {row} branches at {net}")
            previous, net = net, onward[0]
            chain.append(net)
        if len(chain) != columns:
            raise MeasureError(f"{path}: the rail of row {row} has {len(chain)} sites, "
                               f"not {columns}")
        for place, net in enumerate(chain):
            column = columns - 1 - place
            if net not in sinks:
                sites[(row, column)] = None
                continue
            mid = sinks.pop(net)
            if mid not in cascodes:
                raise MeasureError(f"{path}: the sink of row {row}, column {column} "
                                   "has no cascode")
            sites[(row, column)] = cascodes.pop(mid)
    if sinks or cascodes:
        raise MeasureError(f"{path}: units on no row's rail: "
                           f"{', '.join(sorted(sinks) + sorted(cascodes))}")
    return sites


def array_figures(sites, rail_pitch, row_pitch):
    result = {}
    for axis in AXES:
        inl, dnl = array_errors(sites, rail_pitch, row_pitch, axis)
        result[f"dnl_{axis}_lsb"] = abs(worst(dnl))
        result[f"inl_{axis}_lsb"] = abs(worst(inl))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    rpair = modes.add_parser("rpair", help="R_fb / R_ref of the drawn idac_rpair")
    rpair.add_argument("--gds", default="build/gds/idac_rpair.gds")
    rpair.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                       help="extracted netlist holding idac_rpair (default $SIGNOFF_NETLIST)")
    array = modes.add_parser("array", help="DNL and INL of the extracted unit-sink array")
    array.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                       help="extracted netlist holding idac_array (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args()
    if not arguments.netlist:
        raise MeasureError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    if arguments.mode == "rpair":
        print_figures(rpair_figures(arguments.gds, arguments.netlist))
    else:
        cells = cell_script("array")
        sites = extracted_sites(arguments.netlist, cells.ROWS, cells.COLUMNS)
        print_figures(array_figures(sites, cells.RAIL_PITCH, cells.ROW_PITCH))


if __name__ == "__main__":
    run(main)
