import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from measure import gradient
from measure.common import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BODY = (66, 13)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layout_rpair():
    # layout/rpair.py imports drawing from its own folder, and that folder's array.py would
    # shadow the standard library's on sys.path, so drawing goes into sys.modules instead
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(sys.modules, "drawing", load("drawing", ROOT / "layout" / "drawing.py"))
        return load("layout_rpair", ROOT / "layout" / "rpair.py")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    # the schematic keeps the names that the extracted netlist carries
    path = tmp_path_factory.mktemp("netlist") / "idac_rpair.sp"
    path.write_text(gradient.cell_script("rpair").netlist())
    return path


def bodies(layout):
    return layout.top_cell().shapes(layout.layer(*BODY))


def written(layout, path):
    layout.write(str(path))
    return path


# RESISTOR PAIR, MADE-UP PLACEMENTS

def test_ref_and_fb_at_opposite_ends():
    # ref at u = +0.5 reads 1.005 and fb at u = -0.5 reads 0.995; the dummy gives the other axis
    # its span, along which both pieces sit at u = -0.5 and the ratio holds
    along_x = [("ref0", "ref", 10.0, 0.0), ("fb0", "fb", 0.0, 0.0), (None, None, 5.0, 20.0)]
    along_y = [(string, kind, y, x) for string, kind, x, y in along_x]
    change = (0.995 / 1.005 - 1) * 100
    assert gradient.ratio_change(along_x, "x") == pytest.approx(change, rel=1e-9)
    assert gradient.ratio_change(along_x, "y") == pytest.approx(0, abs=1e-12)
    assert gradient.ratio_change(along_y, "y") == pytest.approx(change, rel=1e-9)
    assert gradient.ratio_change(along_y, "x") == pytest.approx(0, abs=1e-12)


def test_mirrored_ends_change_sign():
    # ref at u = -0.5 reads 0.995 and fb at u = +0.5 reads 1.005
    along_x = [("ref0", "ref", 0.0, 0.0), ("fb0", "fb", 10.0, 0.0), (None, None, 5.0, 20.0)]
    along_y = [(string, kind, y, x) for string, kind, x, y in along_x]
    change = (1.005 / 0.995 - 1) * 100
    assert gradient.ratio_change(along_x, "x") == pytest.approx(change, rel=1e-9)
    assert gradient.ratio_change(along_y, "y") == pytest.approx(change, rel=1e-9)


def test_parallel_ref_strings_are_summed_exactly():
    # ref0 is one piece at u = -0.5, 0.995; ref1 two pieces at u = 0 and +0.5, 2.005.
    # R_ref is 0.995 * 2.005 / 3.0 against 2 / 3 without gradient, and fb sits at u = 0.
    # To first order the change would be 0.25 %.
    pieces = [
        ("ref0", "ref", 0.0, 0.0),
        ("ref1", "ref", 5.0, 0.0),
        ("ref1", "ref", 10.0, 0.0),
        ("fb0", "fb", 5.0, 1.0),
    ]
    graded = 0.995 * 2.005 / 3.0
    change = (2.0 / 3.0 / graded - 1) * 100
    assert gradient.ratio_change(pieces, "x") == pytest.approx(change, rel=1e-9)
    assert abs(gradient.ratio_change(pieces, "x") - 0.25) > 1e-3


def test_placement_without_both_kinds_fails():
    with pytest.raises(MeasureError, match="no fb string"):
        gradient.ratio_change([("ref0", "ref", 0.0, 0.0), ("ref1", "ref", 1.0, 0.0)], "x")
    with pytest.raises(MeasureError, match="extent"):
        gradient.ratio_change([("ref0", "ref", 0.0, 0.0), ("fb0", "fb", 0.0, 1.0)], "x")
    with pytest.raises(MeasureError):
        gradient.ratio_change([], "x")


def test_string_of_two_kinds_fails():
    pieces = [("ref0", "ref", 0.0, 0.0), ("ref0", "fb", 1.0, 0.0), ("fb0", "fb", 2.0, 0.0)]
    with pytest.raises(MeasureError, match="ref0"):
        gradient.ratio_change(pieces, "x")


# RESISTOR PAIR, DRAWN

def test_drawn_pair_holds_its_ratio(layout_rpair, netlist, tmp_path):
    result = gradient.rpair_figures(written(layout_rpair.draw(), tmp_path / "rpair.gds"), netlist)
    assert set(result) == {"ratio_x_pct", "ratio_y_pct"}
    assert abs(result["ratio_x_pct"]) < 1e-3
    assert abs(result["ratio_y_pct"]) < 1e-3


def test_bodies_in_a_placed_subcell_are_flattened(layout_rpair, netlist, tmp_path):
    flat = gradient.rpair_figures(written(layout_rpair.draw(), tmp_path / "flat.gds"), netlist)

    # bodies drawn 5 um down and left in a subcell placed 5 um up and right
    layout = layout_rpair.draw()
    top = layout.top_cell()
    drawn = bodies(layout)
    child = layout.create_cell("bodies")
    for shape in list(drawn.each()):
        child.shapes(layout.layer(*BODY)).insert(shape.dbox.moved(-5.0, -5.0))
        drawn.erase(shape)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5.0, 5.0))))
    nested = gradient.rpair_figures(written(layout, tmp_path / "nested.gds"), netlist)
    assert nested == pytest.approx(flat, abs=1e-12)


def test_absent_or_garbled_gds_fails(netlist, tmp_path):
    with pytest.raises(MeasureError, match="absent.gds"):
        gradient.rpair_figures(tmp_path / "absent.gds", netlist)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    with pytest.raises(MeasureError, match="garbled.gds"):
        gradient.rpair_figures(garbled, netlist)


def test_gds_without_bodies_fails(layout_rpair, netlist, tmp_path):
    layout = layout_rpair.draw()
    layout.clear_layer(layout.layer(*BODY))
    with pytest.raises(MeasureError, match="66/13"):
        gradient.rpair_figures(written(layout, tmp_path / "bare.gds"), netlist)


def test_moved_body_fails(layout_rpair, netlist, tmp_path):
    layout = layout_rpair.draw()
    shape = next(iter(bodies(layout).each()))
    shape.dbox = shape.dbox.moved(1.0, 0.0)
    with pytest.raises(MeasureError, match="matches no piece"):
        gradient.rpair_figures(written(layout, tmp_path / "moved.gds"), netlist)


def test_extra_body_fails(layout_rpair, netlist, tmp_path):
    layout = layout_rpair.draw()
    bodies(layout).insert(db.DBox(30.0, 0.0, 31.41, 9.65))
    with pytest.raises(MeasureError, match="matches no piece"):
        gradient.rpair_figures(written(layout, tmp_path / "extra.gds"), netlist)


def test_two_bodies_on_one_piece_fail(layout_rpair, netlist, tmp_path):
    layout = layout_rpair.draw()
    bodies(layout).insert(next(iter(bodies(layout).each())).dbox)
    with pytest.raises(MeasureError, match="two bodies"):
        gradient.rpair_figures(written(layout, tmp_path / "twice.gds"), netlist)


def test_missing_body_fails(layout_rpair, netlist, tmp_path):
    layout = layout_rpair.draw()
    bodies(layout).erase(next(iter(bodies(layout).each())))
    with pytest.raises(MeasureError, match="no body drawn"):
        gradient.rpair_figures(written(layout, tmp_path / "missing.gds"), netlist)


# RESISTOR PAIR, EXTRACTED STRINGS

TWO_PIECES = """* made-up extraction: the wiring, not the map, decides which piece is R_ref
.subckt idac_rpair ref_top ref_bot fb_top fb_bot body
X1 {ref}_0_bottom {ref}_0_top body sky130_fd_pr__res_high_po_1p41 l=9.65
R1 ref_top {ref}_0_bottom sky130_fd_pr__res_generic_m1 w=1 l=2.895
R2 {ref}_0_top ref_bot sky130_fd_pr__res_generic_m1 w=1 l=2.895
X2 {fb}_0_bottom {fb}_0_top body sky130_fd_pr__res_high_po_1p41
+ l=9.65
R3 fb_top {fb}_0_bottom sky130_fd_pr__res_generic_m1 w=1 l=2.895
R4 {fb}_0_top fb_bot sky130_fd_pr__res_generic_m1 w=1 l=2.895
X3 body body body sky130_fd_pr__res_high_po_1p41 l=9.65
C1 body fb_bot 1e-15
Rfloat0 net_1 0 1e15
.ends idac_rpair
"""


def two_pieces(tmp_path, ref, fb):
    path = tmp_path / f"{ref}_{fb}.spice"
    path.write_text(TWO_PIECES.format(ref=ref, fb=fb))
    return path


def test_wiring_decides_the_strings(layout_rpair, tmp_path):
    # fb0_0 (bottom row, u = -0.5 in y) wired as R_ref and fb4_0 (top row, u = +0.5) as R_fb;
    # both lie in the first column of an eleven-piece row, so x moves them alike
    gds = written(layout_rpair.draw(), tmp_path / "rpair.gds")
    result = gradient.rpair_figures(gds, two_pieces(tmp_path, "fb0", "fb4"))
    assert result["ratio_y_pct"] == pytest.approx((1.005 / 0.995 - 1) * 100, rel=1e-9)
    assert result["ratio_x_pct"] == pytest.approx(0, abs=1e-12)
    result = gradient.rpair_figures(gds, two_pieces(tmp_path, "fb4", "fb0"))
    assert result["ratio_y_pct"] == pytest.approx((0.995 / 1.005 - 1) * 100, rel=1e-9)


def test_the_whole_pair_is_read_from_its_netlist(netlist):
    strings = gradient.extracted_strings(netlist)
    assert len(strings) == 75
    kinds = {}
    for piece, string, kind in strings:
        kinds.setdefault((string, kind), []).append(piece)
    assert sorted(len(pieces) for pieces in kinds.values()) == [10, 10, 11, 11, 11, 11, 11]
    assert sorted(kind for _, kind in kinds) == ["fb"] * 5 + ["ref"] * 2
    assert kinds[("ref0_0", "ref")] == [f"ref0_{index}" for index in range(10)]


def test_broken_or_crossed_strings_fail(netlist, tmp_path):
    text = netlist.read_text()
    cases = {
        "broken": text.replace("rj_fb2_4 fb2_4_top fb2_5_top", "rj_fb2_4 fb2_4_top fb2_4_cut"),
        "crossed": text.replace("rj_fb2_4 fb2_4_top fb2_5_top", "rj_fb2_4 fb2_4_top fb3_5_top"),
        "looped": text.replace("rj_fb2_1 fb2_1_bottom fb2_2_bottom", "rj_fb2_1 fb2_1_bottom fb_top"),
        "unnamed": text.replace("xp_ref1_3 ref1_3_bottom ref1_3_top", "xp_ref1_3 a_1# ref1_3_top"),
        "stranger": text.replace(".ends", "m1 body body body body nfet\n.ends"),
        "unended": text.replace(".ends idac_rpair", ""),
        "ports": text.replace("fb_top fb_bot body", "fb_top fb_bottom body"),
    }
    for name, changed in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(changed)
        with pytest.raises(MeasureError):
            gradient.extracted_strings(path)
    with pytest.raises(MeasureError, match="absent.spice"):
        gradient.extracted_strings(tmp_path / "absent.spice")


def test_piece_outside_the_map_fails(layout_rpair, tmp_path):
    gds = written(layout_rpair.draw(), tmp_path / "rpair.gds")
    with pytest.raises(MeasureError, match="fb9_0"):
        gradient.rpair_figures(gds, two_pieces(tmp_path, "fb0", "fb9"))


# UNIT ARRAY

def end_to_end_sites():
    """One row of 257 sites over a row of spares; only seg6, seg3 and seg9 are off centre.

    seg6 fills columns 0 to 15. seg3 takes the odd and seg9 the even columns of 241 to 256,
    with their other eight units in mirrored pairs. bin0 sits at column 128.
    """
    sites = {(1, column): None for column in range(257)}
    for column in range(16):
        sites[(0, column)] = "seg6"
    for column in range(241, 257):
        sites[(0, column)] = "seg3" if column % 2 else "seg9"
    sites[(0, 128)] = "bin0"
    pairs = ["seg3"] * 4 + ["seg9"] * 4 + ["bin3"] * 4 + ["bin2"] * 2 + ["bin1", None]
    pairs += [f"seg{k}" for k in (0, 1, 2, 4, 5, 7, 8, 10, 11, 12, 13, 14) for _ in range(8)]
    for column, name in zip(range(16, 128), pairs, strict=True):
        sites[(0, column)] = sites[(0, 256 - column)] = name
    return sites


def mirrored(sites):
    return {(row, 256 - column): name for (row, column), name in sites.items()}


def transposed(sites):
    return {(column, row): name for (row, column), name in sites.items()}


# Across 257 columns u = (column - 128) / 256. seg6 averages u = -120.5/256 and sinks
# 16 - 0.16 * 120.5/256 = 16 - 0.0753125 units; seg3 averages u = 60/256, +0.0375 units, and
# seg9 u = 60.5/256, +0.0378125 units. The errors cancel, so the LSB is one unit.
# DNL is +0.0375 at code 64, -0.0753125 at 112 and +0.0378125 at 160; INL is +0.0375 from
# code 64 and -0.0378125 from 112 to 159.
SEG3, SEG6, SEG9 = 0.0375, -0.0753125, 0.0378125


def check_known_errors(sites, axis, sign):
    inl, dnl = gradient.array_errors(sites, 4.0, 15.0, axis)
    expected_dnl = [0.0] * 255
    expected_dnl[63], expected_dnl[111], expected_dnl[159] = SEG3, SEG6, SEG9
    expected_inl = [0.0] * 64 + [SEG3] * 48 + [SEG3 + SEG6] * 48 + [0.0] * 96
    assert dnl == pytest.approx([sign * value for value in expected_dnl], abs=1e-12)
    assert inl == pytest.approx([sign * value for value in expected_inl], abs=1e-12)


def check_no_errors(sites, axis):
    # every unit sits at one end of this axis, which scales them all alike
    inl, dnl = gradient.array_errors(sites, 4.0, 15.0, axis)
    assert max(map(abs, dnl)) < 1e-12
    assert max(map(abs, inl)) < 1e-12


def test_segments_at_both_ends_along_x():
    sites = end_to_end_sites()
    check_known_errors(sites, "x", 1)
    check_no_errors(sites, "y")
    check_known_errors(mirrored(sites), "x", -1)


def test_segments_at_both_ends_along_y():
    sites = transposed(end_to_end_sites())
    check_known_errors(sites, "y", 1)
    check_no_errors(sites, "x")
    check_known_errors(transposed(mirrored(end_to_end_sites())), "y", -1)


def test_figures_are_the_worst_magnitudes():
    # the largest DNL is negative and the largest INL comes last, and the mirror turns both
    for sites in (end_to_end_sites(), mirrored(end_to_end_sites())):
        result = gradient.array_figures(sites, 4.0, 15.0)
        assert result["dnl_x_lsb"] == pytest.approx(abs(SEG6), rel=1e-9)
        assert result["inl_x_lsb"] == pytest.approx(abs(SEG3 + SEG6), rel=1e-9)
        assert result["dnl_y_lsb"] == pytest.approx(0, abs=1e-12)
        assert result["inl_y_lsb"] == pytest.approx(0, abs=1e-12)


def test_real_site_map_is_below_a_hundredth_lsb():
    cells = gradient.cell_script("array")
    result = gradient.array_figures(cells.site_map(), cells.RAIL_PITCH, cells.ROW_PITCH)
    assert set(result) == {"dnl_x_lsb", "inl_x_lsb", "dnl_y_lsb", "inl_y_lsb"}
    assert all(0 <= value < 0.01 for value in result.values())


def test_wrong_site_maps_fail():
    sites = end_to_end_sites()
    sites[(1, 0)] = "seg15"
    with pytest.raises(MeasureError, match="seg15"):
        gradient.array_errors(sites, 4.0, 15.0, "x")

    sites = end_to_end_sites()
    sites[(0, 128)] = None
    with pytest.raises(MeasureError, match="bin0 0"):
        gradient.array_errors(sites, 4.0, 15.0, "x")

    with pytest.raises(MeasureError):
        gradient.array_errors({}, 4.0, 15.0, "x")


# EXTRACTED ARRAY

def flat_array(sites, rows=None, columns=None):
    """A flat netlist of the array as the extraction returns it, with dummies and capacitors."""
    cells = gradient.cell_script("array")
    rows = rows or cells.ROWS
    columns = columns or cells.COLUMNS
    ports = ([f"seg{k}" for k in range(15)] + [f"bin{k}" for k in range(4)]
             + ["ref", "vbn", "vcn", "vsub"] + [f"rail{row}" for row in range(rows)])
    lines = [".subckt idac_array " + " ".join(ports),
             "X0 vsub vsub vsub vsub sky130_fd_pr__nfet_01v8 w=1.1 l=10",
             "C0 vbn vsub 1f"]
    for row in range(rows):
        for column in range(columns):
            name = sites.get((row, column))
            if name is not None:
                lines += [f"Xc{row}_{column} {name} vcn m{row}_{column} vsub"
                          " sky130_fd_pr__nfet_01v8 w=2 l=1",
                          f"Xs{row}_{column} m{row}_{column} vbn p{row}_{column} vsub"
                          " sky130_fd_pr__nfet_01v8 w=1.1 l=10"]
            if column < columns - 1:
                lines.append(f"Rr{row}_{column} p{row}_{column} p{row}_{column + 1}"
                             " sky130_fd_pr__res_generic_m1 w=2 l=3")
        # the pin's resistor on a continuation line, as ngspice writers fold long lines
        lines.append(f"Rp{row} rail{row}\n+ p{row}_{columns - 1} sky130_fd_pr__res_generic_m1"
                     " w=2 l=5.5")
    lines.append(".ends idac_array")
    return "\n".join(lines) + "\n"


def test_extracted_sites_are_the_site_map(tmp_path):
    cells = gradient.cell_script("array")
    path = tmp_path / "array.spice"
    path.write_text(flat_array(cells.site_map()))
    assert gradient.extracted_sites(path, cells.ROWS, cells.COLUMNS) == cells.site_map()


def test_extracted_sites_follow_the_rail_not_the_names(tmp_path):
    # row 0 of a 2 by 3 array typed with its rail wired backwards: the site nearest the pin is
    # the last column whatever its nets are called
    text = flat_array({(0, 0): "seg0", (0, 2): "bin1", (1, 1): "ref"}, rows=2, columns=3)
    text = text.replace("rail0\n+ p0_2", "rail0\n+ p0_0")
    path = tmp_path / "array.spice"
    path.write_text(text)
    assert gradient.extracted_sites(path, 2, 3) == {
        (0, 2): "seg0", (0, 1): None, (0, 0): "bin1",
        (1, 2): None, (1, 1): "ref", (1, 0): None}


def test_traded_units_leave_the_map_figures(tmp_path):
    # one unit of seg0 traded with one of seg14 in the extracted netlist moves the figures
    cells = gradient.cell_script("array")
    sites = cells.site_map()
    first = next(key for key, name in sites.items() if name == "seg0")
    last = [key for key, name in sites.items() if name == "seg14"][-1]
    sites[first], sites[last] = "seg14", "seg0"
    path = tmp_path / "array.spice"
    path.write_text(flat_array(sites))
    found = gradient.extracted_sites(path, cells.ROWS, cells.COLUMNS)
    assert found == sites
    traded = gradient.array_figures(found, cells.RAIL_PITCH, cells.ROW_PITCH)
    placed = gradient.array_figures(cells.site_map(), cells.RAIL_PITCH, cells.ROW_PITCH)
    assert max(traded.values()) > 4 * max(placed.values())


@pytest.mark.parametrize("change, message", [
    (("\nRr3_4 ", "\nRx p3_4 p7_7 sky130_fd_pr__res_generic_m1 w=2 l=3\nRr3_4 "), "branches"),
    (("Rr3_4 p3_4 p3_5 sky130_fd_pr__res_generic_m1 w=2 l=3", "Rr3_4 p3_4 p3_5 1e12"),
     "row 3 has 12 sites"),
    (("\nXs0_0 ", "\nXs9 m0_0 vbn p0_0 vsub sky130_fd_pr__nfet_01v8 w=1.1 l=10\nXs0_0 "),
     "two sinks"),
    (("vcn m0_0 ", "vcn m0_0x "), "no cascode"),
    (("C0 vbn", "Q0 vbn"), "neither a unit nor rail"),
    ((" vcn vsub rail0", " vsub rail0"), "has ports"),
])
def test_wrong_extracted_arrays_fail(tmp_path, change, message):
    cells = gradient.cell_script("array")
    text = flat_array(cells.site_map())
    assert change[0] in text
    path = tmp_path / "array.spice"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(MeasureError, match=message):
        gradient.extracted_sites(path, cells.ROWS, cells.COLUMNS)


# COMMAND

def measure(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.gradient", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_figures_or_fails(layout_rpair, netlist, tmp_path):
    done = measure("rpair", "--gds", str(written(layout_rpair.draw(), tmp_path / "rpair.gds")),
                   "--netlist", str(netlist))
    assert done.returncode == 0
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == [
        "ratio_x_pct", "ratio_y_pct"]

    done = measure("rpair", "--gds", str(tmp_path / "absent.gds"), "--netlist", str(netlist))
    assert done.returncode != 0
    assert "absent.gds" in done.stderr

    done = measure("rpair", "--gds", str(tmp_path / "rpair.gds"))
    assert done.returncode != 0
    assert "netlist" in done.stderr


def test_array_command_reads_the_extracted_netlist(tmp_path):
    cells = gradient.cell_script("array")
    path = tmp_path / "array.spice"
    path.write_text(flat_array(cells.site_map()))
    done = measure("array", "--netlist", str(path))
    assert done.returncode == 0
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == [
        "dnl_x_lsb", "inl_x_lsb", "dnl_y_lsb", "inl_y_lsb"]

    done = measure("array")
    assert done.returncode != 0
    assert "netlist" in done.stderr

    path.write_text(flat_array(cells.site_map()).replace("Rr3_4 ", "Q3_4 "))
    done = measure("array", "--netlist", str(path))
    assert done.returncode != 0
    assert "Q3_4" in done.stderr
