import copy
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from feltile import tech
from feltile.library import CELLS, build
from feltile.primitives.guard import RING
from feltile.query import (Extraction, QueryError, centroid, load_expectation, main, query, read_layout,
                           unit_nets)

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
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    edit(layout, layout.top_cell())
    path = tmp_path / f"{name}.gds"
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
    assert "both ends of every diffusion (3) are dummy gates on the ring's net" in [finding.text for finding in found]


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
    assert "dummy gates on their ring's net: 3, expected 4" in found
    assert any(text.startswith("first gate of the diffusion") for text in found)


def test_missing_dummy_unit_fails(built, tmp_path, cap_units):
    def drop(layout, top):
        capm = shapes(layout, top, "capm")
        capm.erase(next(shape for shape in capm.each() if shape.dbox == db.DBox(*cap_units["dummy"][0])))

    found = misses(edited(built, "cap_array", tmp_path, drop))
    assert "dummy units: 15, expected 16" in found
    assert any("do not fill a grid (23 units on 6 columns by 4 rows)" in text for text in found)


@pytest.mark.parametrize("name, key, text", [
    ("pair_nfet", "dummy_gates", "dummy gates on their ring's net: 4, expected 5"),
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
