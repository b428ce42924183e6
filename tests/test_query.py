import copy
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from feltile import tech
from feltile.cell import Cell
from feltile.library import CELLS, build
from feltile.primitives.capacitor import MARGIN, capacitor, capacitor_array, capacitor_rows, line_offsets
from feltile.primitives.guard import RING
from feltile.primitives.mos import STRIP
from feltile.primitives.pair import pair
from feltile.primitives.router import PITCH
from feltile.query import (Extraction, Gate, QueryError, Ring, Unit, centroid, check_entry, first_unit,
                           load_expectation, main, polygon_centroid, query, read_layout, unit_nets)

EXPECT = load_expectation(Path(__file__).resolve().parents[1] / "views" / "layout.toml")
STEP = round(tech.GRID / tech.DBU)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    build(folder)
    return folder / "gds"


@pytest.fixture(scope="module")
def cap_units():
    return CELLS["cap_array"]().units


def edited(built, name, tmp_path, edit):
    """A copy of a built cell's GDS after an edit of its top cell."""
    return edited_file(built / f"{name}.gds", tmp_path, edit)


def edited_file(source, tmp_path, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.top_cell())
    path = tmp_path / Path(source).name
    layout.write(str(path))
    return path


def shapes(layout, top, name):
    return top.shapes(layout.find_layer(*tech.LAYERS[name]))


def misses(path, expectation=EXPECT):
    return [finding.text for finding in query(path, expectation) if not finding.ok]


def move_units(boxes, dx):
    def edit(layout, top):
        capm = shapes(layout, top, "capm")
        wanted = {db.DBox(*box) for box in boxes}
        for shape in [shape for shape in capm.each() if shape.dbox in wanted]:
            shape.transform(db.Trans(dx, 0))
    return edit


def with_centroids(name, pair):
    expectation = copy.deepcopy(EXPECT)
    expectation[name]["centroids"] = list(pair)
    return expectation


def with_keys(name, **keys):
    expectation = copy.deepcopy(EXPECT)
    expectation[name].update(keys)
    check_entry(name, expectation[name], "test")
    return expectation


def texts(path, expectation=EXPECT):
    return [finding.text for finding in query(path, expectation)]


def move_fingers(boxes, dx):
    """Move the poly finger over each gate box (um) by dx database units, so that the gate moves with it."""
    def edit(layout, top):
        poly = shapes(layout, top, "poly")
        centres = [db.DBox(*box).center() for box in boxes]
        for shape in [shape for shape in poly.each() if any(shape.dbox.contains(point) for point in centres)]:
            shape.transform(db.Trans(dx, 0))
    return edit


def cut(name, boxes):
    """Take boxes (um) out of one layer."""
    def edit(layout, top):
        layer = shapes(layout, top, name)
        region = db.Region(layer)
        for box in boxes:
            region -= db.Region(db.DBox(*box).to_itype(layout.dbu))
        layer.clear()
        layer.insert(region)
    return edit


def place_labelled(cell, other, x, y, nets=None):
    """Place a cell and label its pins again, under the names nets gives them."""
    nets = nets or {}
    cell.place(other, x, y, f"{other.name}_", nets)
    for pin in other.pins:
        x0, y0, x1, y1 = pin.box
        cell.label(f"{pin.layer}.label", nets.get(pin.name, pin.name), tech.snap((x0 + x1) / 2 + x),
                   tech.snap((y0 + y1) / 2 + y))


def plain(name, **keys):
    """A cell's expectation with no rings or gates."""
    table = {"p_tap_rings": 0, "n_tap_rings": 0, "nfet_gates": 0, "pfet_gates": 0, "matched": False,
             "dummy_gates": 0, **keys}
    check_entry(name, table, "test")
    return {name: table}


# BUILT CELLS
def test_every_test_cell_passes(built):
    assert set(EXPECT) == set(CELLS)
    for name in CELLS:
        assert misses(built / f"{name}.gds") == [], name


def test_cap_array_centroid_by_hand(built):
    """5 um units at a 6 um pitch on 6 columns by 4 rows, so the centre lies 2.5 + 2.5 x 6 and 2.5 + 1.5 x 6 um in."""
    layout, top = read_layout(built / "cap_array.gds")
    extraction = Extraction(layout, top)
    by_net, _, _ = unit_nets(extraction, extraction.units()[0])
    hand = (Fraction(17500), Fraction(11500))
    assert centroid([unit.box for unit in by_net["A"]]) == hand
    assert centroid([unit.box for unit in by_net["B"]]) == hand
    lines = [finding.text for finding in query(built / "cap_array.gds", EXPECT)]
    assert "centroids of A and B coincide at (17.500, 11.500) um" in lines


def test_two_blocks_placed_in_one_cell_pass(tmp_path):
    """A pair and a mirror of the other flavour, placed as instances, as a routed cell will hold them."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("two_blocks")
    for name, x in (("pair_nfet", 0), ("mirror_pfet", 40000)):
        drawn = CELLS[name]()
        block = layout.create_cell(name)
        block.copy_tree(drawn.top)
        top.insert(db.CellInstArray(block.cell_index(), db.Trans(x, 0)))
    path = tmp_path / "two_blocks.gds"
    layout.write(str(path))
    expectation = {"two_blocks": {"p_tap_rings": 1, "n_tap_rings": 1, "nfet_gates": 20, "pfet_gates": 12,
                                  "matched": True, "dummy_gates": 6}}
    found = query(path, expectation)
    assert [finding.text for finding in found if not finding.ok] == []
    assert ("both ends of every diffusion (3) are dummy gates with gate, source and drain on one net"
            in [finding.text for finding in found])


# CENTROIDS
def test_one_unit_moved_one_grid_fails(built, tmp_path, cap_units):
    path = edited(built, "cap_array", tmp_path, move_units(cap_units["A"][:1], STEP))
    assert any("centroids of A" in text and "differ by (-0.00125, 0.000) um" in text for text in misses(path))


@pytest.mark.parametrize("pair", [("A", "B"), ("B", "A")])
def test_centroid_five_nm_off_fails_in_either_order(built, tmp_path, cap_units, pair):
    path = edited(built, "cap_array", tmp_path, move_units(cap_units["A"], STEP))
    offset = "-0.005" if pair == ("A", "B") else "0.005"
    found = misses(path, with_centroids("cap_array", pair))
    assert any(f"differ by ({offset}, 0.000) um" in text for text in found), found


@pytest.mark.parametrize("pair", [("A", "B"), ("B", "A")])
def test_equal_centroids_pass_in_either_order(built, pair):
    assert misses(built / "cap_array.gds", with_centroids("cap_array", pair)) == []


# RINGS AND DUMMIES
def test_ring_with_one_grid_gap_fails(built, tmp_path):
    def cut(layout, top):
        tap = shapes(layout, top, "tap")
        ring = db.Region(tap)
        box = ring.bbox()
        middle = box.center().y
        ring -= db.Region(db.Box(box.left - 1, middle, box.left + round(RING / tech.DBU) + 1, middle + STEP))
        tap.clear()
        tap.insert(ring)

    found = misses(edited(built, "row_nfet", tmp_path, cut))
    assert "4 nfet gates outside a closed p-tap ring" in found
    assert "closed p-tap rings: 0, expected 1" in found


def test_missing_dummy_at_a_row_end_fails(built, tmp_path):
    def drop(layout, top):
        poly, diff = shapes(layout, top, "poly"), shapes(layout, top, "diff")
        gates = (db.Region(poly) & db.Region(diff)).merged()
        first = min(gates.each(), key=lambda gate: (-gate.bbox().top, gate.bbox().left))
        for shape in [shape for shape in poly.each() if shape.bbox().contains(first.bbox().center())]:
            poly.erase(shape)

    found = misses(edited(built, "pair_nfet", tmp_path, drop))
    assert "shorted dummy gates: 3, expected 4" in found
    assert any(text.startswith("first gate of the diffusion") for text in found)


def test_missing_dummy_unit_fails(built, tmp_path, cap_units):
    def drop(layout, top):
        capm = shapes(layout, top, "capm")
        capm.erase(next(shape for shape in capm.each() if shape.dbox == db.DBox(*cap_units["dummy"][0])))

    found = misses(edited(built, "cap_array", tmp_path, drop))
    assert "dummy units: 15, expected 16" in found
    assert any("do not fill a grid (23 units on 6 columns by 4 rows)" in text for text in found)


@pytest.mark.parametrize("name, key, text", [
    ("pair_nfet", "dummy_gates", "shorted dummy gates: 4, expected 5"),
    ("mirror_pfet", "pfet_gates", "pfet gates: 12, expected 13"),
    ("row_nfet", "p_tap_rings", "closed p-tap rings: 1, expected 2"),
    ("cap_bank", "dummy_units", "dummy units: 44, expected 45"),
])
def test_count_off_by_one_fails(built, name, key, text):
    expectation = copy.deepcopy(EXPECT)
    expectation[name][key] += 1
    assert misses(built / f"{name}.gds", expectation) == [text]


def test_units_on_a_net_off_by_one_fails(built):
    expectation = copy.deepcopy(EXPECT)
    expectation["cap_array_three"]["units"]["C"] = 3
    assert misses(built / "cap_array_three.gds", expectation) == ["units on C: 2, expected 3"]


# DUMMY GATES
@pytest.mark.parametrize("gate_net, sides, in_ring, dummy", [
    (1, [1, 1], True, True),
    (1, [2, 2], True, False),
    (1, [1, 2], True, False),
    (1, [1], True, False),
    (1, [1, 1], False, False),
])
def test_dummy_is_a_shorted_gate_in_a_ring(gate_net, sides, in_ring, dummy):
    ring = Ring("p-tap", db.Polygon(), [], net=7) if in_ring else None
    assert Gate("nfet", db.Polygon(), gate_net, sides, ring).dummy is dummy


def test_dummies_shorted_to_the_source_off_the_ring_net_count(tmp_path):
    """A pfet pair in an n-well ring on VDD, its common source TAIL and its end dummies shorted to TAIL."""
    cell = pair("pfet_01v8", w=1.0, l=0.5, unit_fingers=2, source="TAIL", body="VDD", exit_pitch=PITCH,
                name="pair_tail")
    path = cell.write(tmp_path)["gds"]
    expectation = {"pair_tail": {**EXPECT["pair_pfet"], "dummy_gates": 4}}
    found = texts(path, expectation)
    assert misses(path, expectation) == []
    assert any(text.startswith("n-tap ring at") and text.endswith("on net VDD") for text in found)
    assert "shorted dummy gates: 4" in found


def test_dummy_with_its_gate_cut_off_is_no_dummy(built, tmp_path, pair_fingers):
    """The first dummy's poly is cut between the diffusion and its bar, so its gate floats off the rail."""
    x0, _, x1, y1 = pair_fingers["dummy"][0]
    found = misses(edited(built, "pair_nfet", tmp_path, cut("poly", [(x0 - 0.01, y1 + 0.03, x1 + 0.01, y1 + 0.09)])))
    assert "shorted dummy gates: 3, expected 4" in found
    assert any(text.startswith("first gate of the diffusion") for text in found)


# PAIRS
@pytest.fixture(scope="module")
def pair_fingers():
    return CELLS["pair_nfet"]().fingers


def test_pair_passes(built):
    assert "pair GA, GB: centroids of GA and GB coincide at (4.095, -1.370) um" in texts(built / "pair_nfet.gds")


@pytest.mark.parametrize("order", [["GA", "GB"], ["GB", "GA"]])
def test_pair_finger_moved_one_grid_fails_in_either_order(built, tmp_path, pair_fingers, order):
    """One of the eight A fingers moved 5 nm moves the A centroid by 5/8 nm."""
    path = edited(built, "pair_nfet", tmp_path, move_fingers(pair_fingers["A"][:1], STEP))
    assert misses(path, with_keys("pair_nfet", pairs=[order])) == [
        "pair GA, GB: centroids of GA (4.095625, -1.370) um and GB (4.095, -1.370) um differ by (-0.000625, 0.000) um"]


@pytest.mark.parametrize("order", [["GA", "GB"], ["GB", "GA"]])
def test_pair_order_does_not_change_the_pass(built, order):
    assert misses(built / "pair_nfet.gds", with_keys("pair_nfet", pairs=[order])) == []


@pytest.mark.parametrize("names, text", [
    (["GA", "DA"], "pair DA, GA: no gates on net DA"),
    (["GX", "GA"], "pair GA, GX: no gates on net GX, and no label names GX"),
])
def test_pair_net_with_no_gates_fails(built, names, text):
    assert misses(built / "pair_nfet.gds", with_keys("pair_nfet", pairs=[names])) == [text]


# MIRRORS
@pytest.fixture(scope="module")
def mirror_fingers():
    return CELLS["mirror_nfet"]().fingers


@pytest.mark.parametrize("name, text", [
    ("mirror_nfet", "mirror REF: 2 diode-connected gates on the source VSS, outputs OUT (8 gates), every centroid "
                    "at (25.885, 1.000) um"),
    ("mirror_pfet", "mirror REF: 2 diode-connected gates on the source VDD, outputs OUT (8 gates), every centroid "
                    "at (13.885, 2.000) um"),
])
def test_mirror_passes(built, name, text):
    assert text in texts(built / f"{name}.gds")


@pytest.mark.parametrize("device, text", [
    ("OUT", "mirror REF: centroids of REF (25.885, 1.000) um and the output on OUT (25.885625, 1.000) um differ by "
            "(0.000625, 0.000) um"),
    ("REF", "mirror REF: centroids of REF (25.8875, 1.000) um and the output on OUT (25.885, 1.000) um differ by "
            "(-0.0025, 0.000) um"),
])
def test_mirror_finger_moved_one_grid_fails(built, tmp_path, mirror_fingers, device, text):
    path = edited(built, "mirror_nfet", tmp_path, move_fingers(mirror_fingers[device][:1], STEP))
    assert misses(path) == [text]


@pytest.mark.parametrize("reference, text", [
    ("OUT", "mirror OUT: no diode-connected gates on net OUT"),
    ("VSS", "mirror VSS: no diode-connected gates on net VSS"),
    ("BIAS", "mirror BIAS: no diode-connected gates on net BIAS, and no label names BIAS"),
])
def test_mirror_net_with_no_diode_fails(built, reference, text):
    assert misses(built / "mirror_nfet.gds", with_keys("mirror_nfet", mirrors=[reference])) == [text]


def test_mirror_outputs_on_another_diffusion_fail(built, tmp_path, mirror_fingers):
    """Slits through the reference unit's outer source strips, clear of their contacts, part it from the outputs."""
    boxes = mirror_fingers["REF"]
    left, right = min(box[0] for box in boxes) - STRIP, max(box[2] for box in boxes) + STRIP
    low, high = min(box[1] for box in boxes) - 0.1, max(box[3] for box in boxes) + 0.1
    slits = [(left + 0.01, low, left + 0.05, high), (right - 0.05, low, right - 0.01, high)]
    found = misses(edited(built, "mirror_nfet", tmp_path, cut("diff", slits)))
    assert "mirror REF: no output gates on the source VSS share a diffusion with the diode-connected gates" in found


# CAPACITOR ARRAYS ONE BY ONE
ARRAYS = [{"units": {"A": 4, "B": 4}, "dummy_units": 16, "centroids": ["A", "B"]},
          {"units": {"C": 2, "D": 2}, "dummy_units": 12, "centroids": ["D", "C"]}]


@pytest.fixture(scope="module")
def two_arrays(tmp_path_factory):
    """Two arrays side by side, each on its own met3 sheet and bottom net, with no ring."""
    cell = Cell("two_arrays")
    left = capacitor_array({"A": 4, "B": 4}, w=5.0, l=5.0, bottom="BOTA", substrate=None, name="left")
    right = capacitor_array({"C": 2, "D": 2}, w=4.0, l=4.0, bottom="BOTC", substrate=None, name="right")
    place_labelled(cell, left, 0.0, 0.0)
    x = tech.snap(left.bbox()[2] - right.bbox()[0] + 3.0)
    place_labelled(cell, right, x, 0.0)
    return cell.write(tmp_path_factory.mktemp("arrays"))["gds"], left, right, x


@pytest.fixture(scope="module")
def lone(tmp_path_factory):
    cell = Cell("lone")
    place_labelled(cell, capacitor(5.0, 5.0, top="K", bottom="KB", name="kick"), 0.0, 0.0)
    return cell.write(tmp_path_factory.mktemp("lone"))["gds"]


@pytest.mark.parametrize("order", [1, -1])
def test_two_arrays_pass_in_either_order(two_arrays, order):
    path = two_arrays[0]
    expectation = plain("two_arrays", arrays=ARRAYS[::order])
    found = texts(path, expectation)
    assert misses(path, expectation) == []
    assert "array A+B: centroids of A and B coincide at (17.500, 11.500) um" in found
    assert "array C+D: dummy ring complete on a grid of 4 by 4 units, no inner dummy" in found
    assert any(text.startswith("array C+D: centroids of D and C coincide at") for text in found)


def test_unit_moved_to_another_net_fails(two_arrays, tmp_path):
    """One A unit's via3 cuts moved down onto the B line of its row."""
    path, left, _, _ = two_arrays
    box = db.DBox(*left.units["A"][0])
    offsets, _ = line_offsets(2)
    shift = round((offsets[1] - offsets[0]) / tech.DBU)

    def rewire(layout, top):
        via3 = shapes(layout, top, "via3")
        for shape in [shape for shape in via3.each() if shape.dbox.inside(box)]:
            shape.transform(db.Trans(0, shift))

    found = misses(edited_file(path, tmp_path, rewire), plain("two_arrays", arrays=ARRAYS))
    assert "array A+B: units on A: 3, expected 4" in found
    assert "array A+B: units on B: 5, expected 4" in found
    assert any(text.startswith("array A+B: centroids of A") and "differ by" in text for text in found)
    assert not [text for text in found if not text.startswith("array A+B: ")]


def test_two_arrays_on_one_sheet_fail(two_arrays, tmp_path):
    """A met3 bridge joins the two bottom plates, so both arrays sit on one sheet."""
    path, left, right, x = two_arrays
    start = max(box[2] for box in left.units["dummy"]) + MARGIN
    end = x + min(box[0] for box in right.units["dummy"]) - MARGIN

    def bridge(layout, top):
        shapes(layout, top, "met3").insert(db.DBox(start, -MARGIN, end, -0.1))

    found = misses(edited_file(path, tmp_path, bridge), plain("two_arrays", arrays=ARRAYS))
    assert found == ["labels BOTA, BOTC name one net",
                     "capacitor sheet under the unit at (2.500, 2.500) um holds units on A, B, C, D, which no array "
                     "of the expectation lists",
                     "array A+B: no capacitor sheet holds units on exactly A, B",
                     "array C+D: no capacitor sheet holds units on exactly C, D"]


def test_expected_array_not_drawn_fails(two_arrays):
    expectation = plain("two_arrays", arrays=ARRAYS + [{"units": {"E": 1}, "dummy_units": 0}])
    assert misses(two_arrays[0], expectation) == ["array E: no capacitor sheet holds units on exactly E"]


def test_sheet_with_no_array_fails(two_arrays):
    path, _, _, x = two_arrays
    (text,) = misses(path, plain("two_arrays", arrays=ARRAYS[:1]))
    assert text == (f"capacitor sheet under the unit at ({x + 2:.3f}, 2.000) um holds units on C, D, which no array "
                    "of the expectation lists")


def test_lone_capacitor_with_no_dummies_passes(lone):
    expectation = plain("lone", arrays=[{"units": {"K": 1}, "dummy_units": 0}])
    assert misses(lone, expectation) == []
    assert "array K: no dummy ring expected" in texts(lone, expectation)


def test_lone_capacitor_with_a_dummy_expected_fails(lone):
    assert misses(lone, plain("lone", arrays=[{"units": {"K": 1}, "dummy_units": 1}])) == [
        "array K: dummy units: 0, expected 1", "array K: edge unit at (2.500, 2.500) um is not a dummy"]


def test_sheet_of_unlabelled_units_fails(two_arrays, tmp_path):
    path, _, _, x = two_arrays

    def unlabel(layout, top):
        labels = shapes(layout, top, "met4.label")
        for shape in [shape for shape in labels.each() if shape.text_string in ("C", "D")]:
            labels.erase(shape)

    found = misses(edited_file(path, tmp_path, unlabel), plain("two_arrays", arrays=ARRAYS))
    assert (f"capacitor sheet under the unit at ({x + 2:.3f}, 2.000) um holds no unit on a labelled net, which no "
            "array of the expectation lists") in found
    assert "array C+D: no capacitor sheet holds units on exactly C, D" in found


def test_two_sheets_of_one_array_fail(tmp_path):
    cell = Cell("twins")
    twin = capacitor_array({"A": 2, "B": 2}, w=4.0, l=4.0, bottom="BOT", substrate=None, name="twin")
    for x in (0.0, tech.snap(twin.bbox()[2] - twin.bbox()[0] + 3.0)):
        place_labelled(cell, twin, x, 0.0)
    found = misses(cell.write(tmp_path)["gds"], plain("twins", arrays=[{"units": {"A": 2, "B": 2}, "dummy_units": 12}]))
    assert any(text.startswith("array A+B: 2 capacitor sheets hold units on exactly A, B, at (2.000, 2.000) um, ")
               for text in found), found


@pytest.mark.parametrize("order", [1, -1])
def test_sheet_is_named_by_its_lowest_leftmost_unit(order):
    units = [Unit(db.Box(x, y, x + 5, y + 5), 1, 2, 0) for x, y in ((10, 0), (0, 10), (0, 0))]
    extraction = SimpleNamespace(at=lambda point: (point.x, point.y))
    assert first_unit(extraction, units[::order]) == (2, 2)


def test_one_net_array_beside_a_lone_capacitor_passes(tmp_path):
    """A one-net array with its dummy ring beside a lone capacitor, each on its own sheet."""
    cell = Cell("two_caps")
    array = capacitor_array({"CZ": 4}, w=4.0, l=4.0, bottom="OUT", substrate=None, name="cc")
    place_labelled(cell, array, 0.0, 0.0)
    place_labelled(cell, capacitor(5.0, 5.0, top="PB", bottom="ENB", name="kick"), tech.snap(array.bbox()[2] + 3.0),
                   0.0)
    expectation = plain("two_caps", arrays=[{"units": {"PB": 1}, "dummy_units": 0},
                                            {"units": {"CZ": 4}, "dummy_units": 12}])
    found = texts(cell.write(tmp_path)["gds"], expectation)
    assert [text for text in found if "MISS" in text] == []
    assert "array CZ: units on CZ: 4" in found
    assert "array CZ: dummy ring complete on a grid of 4 by 4 units, no inner dummy" in found
    assert "array PB: units on PB: 1" in found


def test_rows_of_plain_units_beside_the_kick_pass(tmp_path):
    """Cc in rows of plain units and the kick capacitor, as the OTA holds them."""
    cell = Cell("rows_and_kick")
    rows = capacitor_rows([3, 3, 2], w=4.0, l=4.0, top="CZ", bottom="OUT", name="cc")
    place_labelled(cell, rows, 0.0, 0.0)
    place_labelled(cell, capacitor(5.0, 5.0, top="PB", bottom="ENB", name="kick"), tech.snap(rows.bbox()[2] + 3.0),
                   0.0)
    expectation = plain("rows_and_kick", arrays=[{"units": {"CZ": 8}, "dummy_units": 0},
                                                 {"units": {"PB": 1}, "dummy_units": 0}])
    path = cell.write(tmp_path)["gds"]
    assert misses(path, expectation) == []
    found = texts(path, expectation)
    assert "array CZ: units on CZ: 8" in found and "array CZ: no dummy ring expected" in found
    wrong = plain("rows_and_kick", arrays=[{"units": {"CZ": 9}, "dummy_units": 0},
                                           {"units": {"PB": 1}, "dummy_units": 0}])
    assert misses(path, wrong) == ["array CZ: units on CZ: 8, expected 9"]


def test_units_with_no_array_expected_fail(built):
    expectation = copy.deepcopy(EXPECT)
    for key in ("units", "dummy_units", "centroids"):
        del expectation["cap_array"][key]
    assert misses(built / "cap_array.gds", expectation) == ["24 capm units, but the expectation lists no units"]


def test_polygon_centroid_is_exact():
    boxes = [db.Box(0, 0, 10, 30), db.Box(15, 0, 18, 7)]
    assert polygon_centroid([db.Polygon(box) for box in boxes]) == centroid(boxes)
    corner = db.Polygon([db.Point(0, 0), db.Point(3, 0), db.Point(3, 1), db.Point(1, 1), db.Point(1, 3),
                         db.Point(0, 3)])
    assert polygon_centroid([corner]) == (Fraction(11, 10), Fraction(11, 10))
    frame = db.Polygon(db.Box(0, 0, 4, 4))
    frame.insert_hole(db.Box(1, 1, 2, 2))
    assert polygon_centroid([frame]) == (Fraction(61, 30), Fraction(61, 30))


# CHECKS THAT CAN'T RUN
def test_missing_file_fails(tmp_path, capsys):
    assert misses(tmp_path / "gone.gds") == [f"no such file {tmp_path / 'gone.gds'}"]
    assert main([str(tmp_path / "gone.gds")]) == 1
    assert "gone: MISS no such file" in capsys.readouterr().out


@pytest.mark.parametrize("garble", [lambda data: bytes(range(256)) * 4, lambda data: data[:2000]])
def test_garbled_gds_fails(built, tmp_path, garble):
    path = tmp_path / "cap_array.gds"
    path.write_bytes(garble((built / "cap_array.gds").read_bytes()))
    (text,) = misses(path)
    assert text.startswith(f"can't read {path} as GDS")


def test_cell_not_in_the_expectation_fails(built):
    expectation = {name: table for name, table in EXPECT.items() if name != "row_pfet"}
    assert misses(built / "row_pfet.gds", expectation) == ["cell row_pfet is not in the expectation"]


def test_missing_label_fails(built, tmp_path):
    def drop(layout, top):
        labels = shapes(layout, top, "met4.label")
        labels.erase(next(shape for shape in labels.each() if shape.text_string == "A"))

    found = misses(edited(built, "cap_array", tmp_path, drop))
    assert any(text.startswith("units with their top plate on a net with no label: 4") for text in found)
    assert "net A has no units" in found


def test_net_with_no_units_fails(built, tmp_path):
    def rename(layout, top):
        labels = shapes(layout, top, "met4.label")
        label = next(shape for shape in labels.each() if shape.text_string == "B")
        label.text_string = "Z"

    found = misses(edited(built, "cap_array", tmp_path, rename))
    assert "net B has no units" in found
    assert "no centroid for B, which has no units" in found
    assert "4 units on Z, which the expectation does not list" in found


def test_garbled_expectation_fails(tmp_path):
    path = tmp_path / "layout.toml"
    path.write_text("[row_nfet]\np_tap_rings = 1\nrings = 2\n")
    with pytest.raises(QueryError, match="unknown key rings"):
        load_expectation(path)
    path.write_text("[row_nfet\n")
    with pytest.raises(QueryError, match="can't parse"):
        load_expectation(path)


@pytest.mark.parametrize("key, value, match", [
    ("pairs", ["GA"], "pairs must list pairs of two different gate nets"),
    ("pairs", [["GA", "GA"]], "pairs must list pairs of two different gate nets"),
    ("pairs", [["GA", "GB", "GC"]], "pairs must list pairs of two different gate nets"),
    ("pairs", [["GA", 1]], "pairs must list pairs of two different gate nets"),
    ("pairs", "GA", "pairs = 'GA' is not a list"),
    ("mirrors", "REF", "mirrors = 'REF' is not a list"),
    ("mirrors", [["REF"]], "mirrors must list reference nets by name"),
    ("arrays", [], "arrays lists no array"),
    ("arrays", {"units": {"A": 1}, "dummy_units": 0}, "is not a list"),
    ("arrays", ["A"], "arrays.0. is not a table"),
    ("arrays", [{"units": {"A": 1}}], "lacks dummy_units"),
    ("arrays", [{"units": {}, "dummy_units": 0}], "units lists no net"),
    ("arrays", [{"units": {"A": 0}, "dummy_units": 0}], "is not a count of at least one"),
    ("arrays", [{"units": {"A": 1}, "dummy_units": -1}], "is not a count"),
    ("arrays", [{"units": {"A": 1}, "dummy_units": 0, "ring": 1}], "unknown key ring"),
    ("arrays", [{"units": {"A": 1}, "dummy_units": 0, "centroids": ["A", "B"]}], "names B, which its units"),
    ("arrays", [{"units": {"A": 1}, "dummy_units": 0}, {"units": {"A": 2}, "dummy_units": 0}],
     "can't be told apart"),
])
def test_garbled_matching_keys_fail_on_loading(key, value, match):
    table = {**EXPECT["row_nfet"], key: value}
    with pytest.raises(QueryError, match=match):
        check_entry("row_nfet", table, "layout.toml")


def test_one_array_and_a_list_of_arrays_fail_on_loading(tmp_path):
    path = tmp_path / "layout.toml"
    table = "\n".join(f"{key} = {str(value).lower()}" for key, value in EXPECT["row_nfet"].items())
    path.write_text(f"[row_nfet]\n{table}\nunits = {{ A = 1 }}\ndummy_units = 0\ncentroids = [\"A\", \"A\"]\n"
                    "arrays = [{ units = { A = 1 }, dummy_units = 0 }]\n")
    with pytest.raises(QueryError, match="gives both units, dummy_units, centroids and arrays"):
        load_expectation(path)
    path.write_text(f"[row_nfet]\n{table}\npairs = \"GA\"\n")
    with pytest.raises(QueryError, match="is not a list"):
        load_expectation(path)
