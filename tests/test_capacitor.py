import klayout.db as db
import pytest

from feltile import tech
from feltile.library import CELLS
from feltile.primitives.capacitor import (assign, capacitor_array, centroid, centroids, check_centroids,
                                          line_offsets)

ARRAYS = ["cap_array", "cap_array_three", "cap_array_centre", "cap_bank"]


@pytest.fixture(scope="module")
def arrays():
    return {name: CELLS[name]() for name in ARRAYS}


def read_back(cell, tmp_path, layer):
    path = tmp_path / f"{cell.name}.gds"
    cell.layout.write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    number, purpose = tech.LAYERS[layer]
    index = layout.find_layer(number, purpose)
    boxes = [shape.dbox for shape in layout.top_cell().shapes(index).each() if shape.is_box()]
    return layout, [rounded((box.left, box.bottom, box.right, box.top)) for box in boxes]


def rounded(box):
    return tuple(round(value, 3) for value in box)


def nets_of(cell):
    return [net for net in cell.units if net != "dummy"]


# CENTROIDS
@pytest.mark.parametrize("name", ARRAYS)
def test_net_centroids_coincide_on_the_grid(arrays, name):
    cell = arrays[name]
    found = {net: centroid(cell.units[net]) for net in nets_of(cell)}
    assert len(set(found.values())) == 1, found
    x, y = next(iter(found.values()))
    assert tech.on_grid(float(x) * tech.DBU) and tech.on_grid(float(y) * tech.DBU)


def test_bank_units_and_centroid_from_the_written_gds(arrays, tmp_path):
    cell = arrays["cap_bank"]
    _, boxes = read_back(cell, tmp_path, "capm")
    assert len(boxes) == 144
    for net in ("RED", "IR"):
        assert len(cell.units[net]) == 50
        assert {rounded(box) for box in cell.units[net]} <= set(boxes)
    assert centroid(cell.units["RED"]) == centroid(cell.units["IR"])


def one_unit_off(grid):
    moved = [list(row) for row in grid]
    first, second = moved[0][0], moved[0][1]
    assert first != second
    moved[0][0], moved[0][1] = second, first
    return moved


def test_map_one_unit_off_fails(arrays):
    grid = one_unit_off(arrays["cap_array"].grid)
    with pytest.raises(ValueError, match="centroids of A and B differ by"):
        check_centroids(grid)
    with pytest.raises(ValueError, match="centroids of A and B differ"):
        capacitor_array({"A": 4, "B": 4}, w=5.0, l=5.0, assignment=grid)


def test_centroid_verdict_does_not_depend_on_net_order():
    forward = assign({"A": 4, "B": 4})
    backward = assign({"B": 4, "A": 4})
    assert check_centroids(forward) == check_centroids(backward)
    renamed = [[{"A": "B", "B": "A"}[net] for net in row] for row in one_unit_off(forward)]
    for grid in (one_unit_off(forward), renamed):
        with pytest.raises(ValueError, match="differ by"):
            check_centroids(grid)


def test_given_map_is_drawn_as_given():
    grid = [["A", "B", "B", "A"], ["B", "A", "A", "B"]]
    cell = capacitor_array({"A": 4, "B": 4}, w=3.0, l=3.0, assignment=grid)
    assert cell.grid == grid
    assert centroid(cell.units["A"]) == centroid(cell.units["B"])


@pytest.mark.parametrize("counts, columns", [({"A": 50, "B": 50}, None), ({"A": 2, "B": 14}, None),
                                             ({"A": 5, "B": 4}, None), ({"A": 3, "B": 2, "C": 2}, 7),
                                             ({"A": 2, "B": 4, "C": 2}, None), ({"A": 8, "B": 4, "C": 4}, None)])
def test_assignment_counts_and_centroids(counts, columns):
    grid = assign(counts, columns)
    placed = {}
    for row in grid:
        for net in row:
            placed[net] = placed.get(net, 0) + 1
    assert placed == counts
    assert len(set(centroids(grid).values())) == 1


def test_equal_nets_on_a_square_grid_are_a_checkerboard():
    grid = assign({"RED": 50, "IR": 50})
    for row, nets in enumerate(grid):
        for column, net in enumerate(nets):
            assert net == ("RED" if (row + column) % 2 == 0 else "IR")


# DUMMY RING
@pytest.mark.parametrize("name", ARRAYS)
def test_dummy_ring_is_complete(arrays, name, tmp_path):
    cell = arrays[name]
    _, boxes = read_back(cell, tmp_path, "capm")
    xs = sorted({box[0] for box in boxes})
    ys = sorted({box[1] for box in boxes})
    assert len(xs) * len(ys) == len(boxes), "units are not on one full grid"
    rows, columns = len(cell.grid), len(cell.grid[0])
    assert (len(ys), len(xs)) == (rows + 2, columns + 2)
    edge = {box for box in boxes if box[0] in (xs[0], xs[-1]) or box[1] in (ys[0], ys[-1])}
    assert len(edge) == 2 * (rows + 2) + 2 * columns
    assert edge == {rounded(box) for box in cell.units["dummy"]}


@pytest.mark.parametrize("name", ARRAYS)
def test_dummies_have_both_plates_on_the_bottom_net(arrays, name):
    cell = arrays[name]
    bottom = cell.ports[len(nets_of(cell))]
    dummies = [device for device in cell.devices if device.dummy]
    assert len(dummies) == len(cell.units["dummy"])
    assert all((device.top, device.bottom) == (bottom, bottom) for device in dummies)
    for net in nets_of(cell):
        working = [device for device in cell.devices if device.top == net]
        assert len(working) == len(cell.units[net])
        assert all(device.bottom == bottom and not device.dummy for device in working)


def test_one_dummy_less_is_seen(arrays, tmp_path):
    cell = capacitor_array({"A": 4, "B": 4}, w=5.0, l=5.0, name="short_ring")
    index = cell.layer("capm")
    x0, y0, x1, y1 = cell.units["dummy"][0]
    cell.top.shapes(index).erase(next(shape for shape in cell.top.shapes(index).each()
                                      if shape.dbox == db.DBox(x0, y0, x1, y1)))
    _, boxes = read_back(cell, tmp_path, "capm")
    assert len(boxes) == 23
    xs = sorted({box[0] for box in boxes})
    ys = sorted({box[1] for box in boxes})
    assert len(xs) * len(ys) != len(boxes)


# WIRING SYMMETRY
@pytest.mark.parametrize("name", ["cap_array", "cap_bank"])
def test_two_net_wiring_maps_onto_itself_through_the_centre(arrays, name):
    """Turned half a turn about the centre, the first net's met4 is the second's, so both couple alike."""
    cell = arrays[name]
    metal = db.Region(cell.top.begin_shapes_rec(cell.layer("met4"))).merged()
    sheet = db.Region(cell.top.begin_shapes_rec(cell.layer("met3"))).bbox()
    turn = db.Trans(db.Trans.R180, db.Vector(sheet.left + sheet.right, sheet.bottom + sheet.top))
    assert (metal.transformed(turn) ^ metal).is_empty()


def test_lines_and_tie_keep_met4_spacing():
    for lines in (2, 3, 4):
        offsets, tie = line_offsets(lines)
        places = sorted(offsets + [tie])
        assert min(b - a for a, b in zip(places, places[1:])) >= 0.5 + tech.RULES["m4.2"] - 1e-9


# SUBCIRCUIT
def test_subcircuit_of_the_small_array(arrays):
    cell = arrays["cap_array"]
    lines = [line.split() for line in cell.subckt().splitlines() if line.startswith("X")]
    assert len(lines) == 24
    assert sum(fields[1:3] == ["A", "BOT"] for fields in lines) == 4
    assert sum(fields[1:3] == ["B", "BOT"] for fields in lines) == 4
    assert all(fields[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=5", "L=5"] for fields in lines)
    assert cell.ports == ["A", "B", "BOT", "VSS"]


# LIMITS OF THE UNIT
def test_smallest_units_that_fit_are_drawn():
    capacitor_array({"A": 2, "B": 2}, w=1.0, l=2.08)
    capacitor_array({"A": 2, "B": 2, "C": 2}, w=1.0, l=2.88)
    with pytest.raises(ValueError, match="at least 2.08 um"):
        capacitor_array({"A": 2, "B": 2}, w=1.0, l=2.07)
    with pytest.raises(ValueError, match="at least 2.88 um"):
        capacitor_array({"A": 2, "B": 2, "C": 2}, w=1.0, l=2.87)


# GARBLED INPUTS
@pytest.mark.parametrize("make, message", [
    (lambda: capacitor_array({"A": 0, "B": 4}, w=5.0, l=5.0), "at least one unit, not 0"),
    (lambda: capacitor_array({"A": 3, "B": 3}, w=5.0, l=5.0), "odd, so its units can't be split"),
    (lambda: capacitor_array({"A": 3, "B": 5}, w=5.0, l=5.0), "odd, so its units can't be split"),
    (lambda: capacitor_array({"A": 4, "B": 4}, w=0.99, l=5.0), "below the kit's minimum capm width of 1.0 um"),
    (lambda: capacitor_array({"A": 4, "B": 4}, w=5.0, l=0.95), "below the kit's minimum capm width"),
    (lambda: capacitor_array({"A": 4, "B": 4}, w=5.0, l=2.0), "no room for 2 met4 lines"),
    (lambda: capacitor_array({"A": 4, "B": 4}, w=5.005, l=5.0), "10 nm grid"),
    (lambda: capacitor_array({"A": 4, "B": 4}, w="wide", l=5.0), "must be a number"),
    (lambda: capacitor_array({}, w=5.0, l=5.0), "dict of its nets"),
    (lambda: capacitor_array([4, 4], w=5.0, l=5.0), "dict of its nets"),
    (lambda: capacitor_array({"A": 2.5, "B": 4}, w=5.0, l=5.0), "whole number"),
    (lambda: capacitor_array({"A": 4, "BOT": 4}, w=5.0, l=5.0), "also the bottom plate"),
    (lambda: capacitor_array({"A": 4, "dummy": 4}, w=5.0, l=5.0), "can't be named dummy"),
    (lambda: capacitor_array({"A": 4, "VSS": 4}, w=5.0, l=5.0), "substrate net VSS"),
    (lambda: capacitor_array({"A": 4, "B": 4}, w=5.0, l=5.0, columns=3), "don't fill whole rows"),
    (lambda: capacitor_array({"A": 4, "B": 4}, w=5.0, l=5.0, assignment=[["A", "B"], ["B"]]), "equal length"),
    (lambda: capacitor_array({"A": 4, "B": 4}, w=5.0, l=5.0, assignment=[["A"] * 4, ["A"] * 4]), "not the counts"),
])
def test_garbled_input_fails_clearly(make, message):
    with pytest.raises(ValueError, match=message):
        make()
