import json

import klayout.db as db
import pytest

from feltile import tech
from feltile.library import CELLS, build
from feltile.primitives.guard import guard_ring
from feltile.primitives.mos import mos_row
from feltile.primitives.pair import centroid, pair
from feltile.cell import Cell

GRID_DBU = round(tech.GRID / tech.DBU)


@pytest.fixture(scope="module")
def cells():
    return {name: make() for name, make in CELLS.items()}


def shapes(cell):
    layout = cell.layout
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.top.shapes(index).each():
            yield (info.layer, info.datatype), shape


# GRID
def test_every_coordinate_on_grid(cells):
    for cell in cells.values():
        for layer, shape in shapes(cell):
            if shape.is_text():
                points = [shape.text_pos]
            else:
                box = shape.bbox()
                points = [box.p1, box.p2]
            for point in points:
                assert point.x % GRID_DBU == 0 and point.y % GRID_DBU == 0, (cell.name, layer, point)


def test_off_grid_box_is_refused():
    cell = Cell("off_grid")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        cell.rect("met1", 0.0, 0.0, 0.292, 0.3)


# PAIR CENTROIDS
@pytest.mark.parametrize("flavour, unit_fingers", [("nfet_01v8", 2), ("pfet_01v8_lvt", 2), ("nfet_01v8", 4)])
def test_pair_centroids_coincide(flavour, unit_fingers):
    cell = pair(flavour, w=1.0, l=0.5, unit_fingers=unit_fingers)
    a, b = centroid(cell.fingers["A"]), centroid(cell.fingers["B"])
    assert len(cell.fingers["A"]) == len(cell.fingers["B"]) == 4 * unit_fingers
    assert a == pytest.approx(b, abs=1e-9)


def test_centroid_tells_a_shifted_finger():
    boxes = [(0.0, 0.0, 0.5, 1.0), (2.0, 0.0, 2.5, 1.0)]
    moved = [(0.0, 0.0, 0.5, 1.0), (2.005, 0.0, 2.505, 1.0)]
    assert centroid(boxes) != pytest.approx(centroid(moved), abs=1e-4)


# DUMMIES
def pairs(cells):
    return [cell for name, cell in cells.items() if name.startswith("pair")]


def row_ends(cell):
    rows = {}
    for device in cell.devices:
        rows.setdefault(device.name[:2], []).append(device)
    return rows


def test_pair_rows_end_in_dummies_on_the_rail(cells):
    for cell in pairs(cells):
        rail = cell.ports[-1]
        rows = row_ends(cell)
        assert len(rows) == 2
        for devices in rows.values():
            for device in (devices[0], devices[-1]):
                assert device.dummy
                assert (device.drain, device.gate, device.source, device.body) == (rail,) * 4
            assert not any(device.dummy for device in devices[1:-1])


def test_dummy_gates_at_both_ends_of_each_row(cells):
    for cell in pairs(cells):
        working = cell.fingers["A"] + cell.fingers["B"]
        rows = sorted({box[1] for box in working})
        assert len(rows) == 2
        for bottom in rows:
            fingers = sorted(box[0] for box in working if box[1] == bottom)
            dummies = sorted(box[0] for box in cell.fingers["dummy"] if box[1] == bottom)
            assert len(dummies) == 2
            assert dummies[0] < fingers[0] and dummies[1] > fingers[-1]


# PINS
def test_every_pin_on_metal_with_its_label(cells, tmp_path):
    for cell in cells.values():
        assert sorted(pin.name for pin in cell.pins) == sorted(cell.ports)
        for pin in cell.pins:
            region = {}
            for purpose in ("", ".pin"):
                index = cell.layer(pin.layer + purpose)
                region[purpose] = db.Region(cell.top.begin_shapes_rec(index))
            box = db.Box(*(round(value / tech.DBU) for value in pin.box))
            assert (db.Region(box) - region[""]).is_empty(), (cell.name, pin.name, "pin not on drawn metal")
            assert not (db.Region(box) & region[".pin"]).is_empty()
            labels = [shape.text_string for shape in cell.top.shapes(cell.layer(pin.layer + ".label")).each()
                      if shape.is_text() and box.contains(shape.text_pos)]
            assert labels == [pin.name], (cell.name, pin.name, labels)


def test_written_views(tmp_path):
    (paths,) = build(tmp_path, ["pair_nfet"])
    data = json.loads(paths["pins"].read_text())
    assert data["ports"] == ["DA", "DB", "GA", "GB", "VSS"]
    assert paths["netlist"].read_text().splitlines()[1] == ".subckt pair_nfet DA DB GA GB VSS"
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    assert layout.top_cell().name == "pair_nfet"


# SUBCIRCUITS
def test_pair_device_count_and_sizes():
    cell = pair("pfet_01v8_lvt", w=2.0, l=0.5, unit_fingers=4, name="pair_check")
    devices = [line for line in cell.subckt().splitlines() if line.startswith("X")]
    assert len(devices) == 2 * (4 * 4 + 2)
    assert sum(" GA " in line for line in devices) == 16
    assert sum(" GB " in line for line in devices) == 16
    for line in devices:
        assert line.endswith("sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5")


@pytest.mark.parametrize("flavour, l", [("nfet_01v8", 0.15), ("pfet_01v8", 0.15),
                                        ("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.35)])
def test_row_device_count_and_sizes(flavour, l):
    cell = mos_row(flavour, w=0.84, l=l, fingers=5)
    devices = [line.split() for line in cell.subckt().splitlines() if line.startswith("X")]
    assert len(devices) == 5
    for fields in devices:
        assert fields[5:] == [f"sky130_fd_pr__{flavour}", "W=0.84", f"L={l:g}"]
        assert {fields[1], fields[3]} == {"D", "S"} and fields[2] == "G"


# CONTACTS
def layer_region(cell, name):
    return db.Region(cell.top.begin_shapes_rec(cell.layer(name)))


@pytest.mark.parametrize("w", [3.6, 4.0])
def test_strip_mcon_stays_on_li(w):
    cell = mos_row("pfet_01v8", w=w, l=0.5, fingers=2)
    assert (layer_region(cell, "mcon") - layer_region(cell, "li")).is_empty()


def test_ring_corners_keep_mcon_spacing(cells):
    for cell in cells.values():
        assert layer_region(cell, "mcon").space_check(round(tech.RULES["ct.2"] / tech.DBU)).is_empty(), cell.name


# GARBLED INPUTS
@pytest.mark.parametrize("make, message", [
    (lambda: mos_row("nfet_01v8", w=-1.0), "not positive"),
    (lambda: mos_row("nfet_01v8", l=0.1), "below the kit's minimum"),
    (lambda: mos_row("pfet_01v8_lvt", l=0.15), "below the kit's minimum of 0.35"),
    (lambda: mos_row("nfet_01v8", w=0.3), "below the kit's minimum"),
    (lambda: mos_row("nokit_nfet"), "unknown device flavour 'nokit_nfet'"),
    (lambda: mos_row("nfet_01v8", w=1.003), "off the 5 nm grid"),
    (lambda: mos_row("nfet_01v8", w="wide"), "must be a number"),
    (lambda: mos_row("nfet_01v8", fingers=0), "fingers must be"),
    (lambda: pair("nfet_01v8", w=-1.0), "not positive"),
    (lambda: pair("nfet_01v8", l=0.1), "below the kit's minimum"),
    (lambda: pair("nokit"), "unknown device flavour 'nokit'"),
    (lambda: pair("nfet_01v8", unit_fingers=3), "even whole number"),
    (lambda: pair("nfet_01v8", source="S", body="VSS"), "needs exit_pitch"),
    (lambda: pair("nfet_01v8", source="S", body="GA", exit_pitch=0.46), "port of the pair"),
])
def test_garbled_input_fails_clearly(make, message):
    with pytest.raises(ValueError, match=message):
        make()


def test_ring_polarity_is_checked():
    cell = Cell("ring_check")
    cell.rect("met1", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError, match="polarity"):
        guard_ring(cell, "VSS", "x")


def test_unknown_test_cell_fails(tmp_path):
    with pytest.raises(KeyError, match="no test cell named 'nokit_row'"):
        build(tmp_path, ["nokit_row"])


# GRID HELPERS
def test_snap_helpers():
    assert tech.snap(0.1226) == 0.125
    assert tech.snap_up(0.1201) == 0.125
    assert tech.snap_up(0.12) == 0.12
    assert tech.on_grid(0.455) and not tech.on_grid(0.457)
