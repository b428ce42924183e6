import copy
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from feltile import tech
from feltile.blocks.frontend import DIGITAL, PORTS, frontend, read_sheet, split
from feltile.cell import Capacitor, Cell
from feltile.primitives.capacitor import capacitor_array, line_offsets, trunk_sides
from feltile.primitives.group import Part, device_group
from feltile.primitives.router import PITCH, route_channel
from feltile.query import load_expectation, query
from feltile.render import main as render_main
from feltile.xschem import frontend_sheet

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
EXPECT = load_expectation(ROOT / "views" / "layout.toml")


@pytest.fixture(scope="module")
def drawn():
    return frontend()


@pytest.fixture(scope="module")
def written(drawn, tmp_path_factory):
    return drawn.write(tmp_path_factory.mktemp("frontend"))["gds"]


def widths(devices):
    """Summed W of the working MOS devices by model, L, gate and the set of drain and source."""
    found = {}
    for device in devices:
        if isinstance(device, Capacitor) or device.dummy:
            continue
        key = (device.model, round(device.l, 3), device.gate, frozenset({device.drain, device.source}))
        found[key] = round(found.get(key, 0.0) + device.w, 3)
    return found


def schematic_widths(sheet):
    found = {}
    for name, model, nets, w, l in sheet.devices:
        if model in ("ota", "cap_mim_m3_1"):
            continue
        drain, gate, source, _ = nets
        key = (model, round(l, 3), gate, frozenset({drain, source}))
        found[key] = round(found.get(key, 0.0) + w, 3)
    return found


def top_level(cell):
    return [device for device in cell.devices if not device.name.startswith("xota_")]


def overlaps(a, b, gap=0.0):
    return a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap


# DEVICES
def test_every_schematic_device_outside_the_ota_is_drawn_at_its_size(drawn):
    sheet = read_sheet()
    assert widths(top_level(drawn)) == schematic_widths(sheet)
    units = [device for device in top_level(drawn) if isinstance(device, Capacitor) and not device.dummy]
    assert sorted({(unit.top, unit.bottom, unit.w, unit.l) for unit in units}) == [
        ("IT", "OUT", 9.85, 9.85), ("RT", "OUT", 9.85, 9.85)]
    assert sum(unit.top == "RT" for unit in units) == sum(unit.top == "IT" for unit in units) == 50
    dummies = [device for device in top_level(drawn) if isinstance(device, Capacitor) and device.dummy]
    assert len(dummies) == 44 and {(unit.top, unit.bottom) for unit in dummies} == {("OUT", "OUT")}


def test_the_ota_is_placed_with_its_ports_on_the_front_end_nets(drawn):
    nets = {net for device in drawn.devices if device.name.startswith("xota_") and not isinstance(device, Capacitor)
            for net in (device.drain, device.gate, device.source, device.body) if not net.startswith("xota_")}
    assert nets == {"IN", "VREF", "OUT", "EN", "PARKI", "IBIAS", "VDD", "VSS"}


def test_sizes_flow_into_both_views(tmp_path):
    sizes = tomllib.loads(SIZES.read_text())
    text = SIZES.read_text().replace("w = 8.0\nl = 0.15\nr_max_ohm = 206", "w = 6.0\nl = 0.15\nr_max_ohm = 206")
    assert text != SIZES.read_text()
    changed = tmp_path / "sizes.toml"
    changed.write_text(text)
    cell = frontend(changed)
    key = ("nfet_01v8", 0.15, "PARKSW", frozenset({"OUT", "VREF"}))
    assert widths(top_level(cell))[key] == 6.0
    assert schematic_widths(frontend_sheet(tomllib.loads(text)))[key] == 6.0
    assert schematic_widths(frontend_sheet(sizes))[key] == 8.0


def test_a_schematic_with_a_third_bank_is_refused():
    sheet = read_sheet()
    sheet.devices.append(("C_X[1:0]", "cap_mim_m3_1", ("XT", "OUT"), 9.85, 9.85))
    with pytest.raises(ValueError, match="one OTA and two banks"):
        split(sheet)


def test_a_bank_off_out_is_refused():
    sheet = read_sheet()
    sheet.devices = [item if not item[0].startswith("C_IR") else (item[0], item[1], ("IT", "VSS"), *item[3:])
                     for item in sheet.devices]
    with pytest.raises(ValueError, match="bottom plates on OUT"):
        split(sheet)


# FLOORPLAN
def test_ports_are_pinned_on_the_edges(drawn):
    x0, y0, x1, y1 = drawn.bbox()
    pins = {pin.name: pin for pin in drawn.pins}
    assert set(pins) == set(PORTS) == set(drawn.ports)
    for net in ("IN", "VREF"):
        assert pins[net].box[1] == pytest.approx(y0)
    assert pins["OUT"].box[2] == pytest.approx(x1)
    for net in ("VDD", "VSS", "IBIAS", "EN", "RST", "SEL", "PARK"):
        assert pins[net].box[3] == pytest.approx(y1)


def test_both_top_plate_trunks_face_the_switches(drawn):
    bank = drawn.bank
    trunks = {pin.name: bank.absolute(pin.box) for pin in bank.cell.pins if pin.layer == "met4"}
    sheet = [bank.absolute(pin.box) for pin in bank.cell.pins if pin.name == "OUT"][0]
    assert trunks["RT"][2] < sheet[0] and trunks["IT"][2] < trunks["RT"][0]


def test_top_plate_and_in_buses_are_short(drawn):
    length = {net: box[2] - box[0] for net, box in drawn.buses.items()}
    assert max(length["RT"], length["IT"], length["IN"]) < 45


def test_no_digital_wire_of_the_front_end_lies_near_in_or_a_top_plate(drawn):
    sensitive = [drawn.buses[net] for net in ("IN", "RT", "IT")]
    straps = [(x - 0.13, 0.0, x + 0.13, drawn.bbox()[3]) for net, x in drawn.straps.items() if net in DIGITAL]
    trunks = [box for route in drawn.routes for net, _, box in route.trunks if net in DIGITAL]
    lowest = min(box[1] for route in drawn.routes for _, _, box in route.trunks)
    assert lowest > max(box[3] for box in sensitive) + 2.0
    for box in trunks:
        assert not any(overlaps(box, bus, gap=2.0) for bus in sensitive)
    for box in straps:
        low = min(route.y_top for route in drawn.routes)
        assert not any(overlaps((box[0], low, box[2], box[3]), bus, gap=2.0) for bus in sensitive)


def test_supplies_stand_between_the_ota_and_the_digital_straps(drawn):
    order = sorted(drawn.straps, key=drawn.straps.get)
    assert order[:3] == ["VSS", "IBIAS", "VDD"]
    assert all(net in DIGITAL for net in order[3:])


def test_the_front_end_passes_its_layout_query(written):
    assert [finding.text for finding in query(written, EXPECT) if not finding.ok] == []


# LAYOUT QUERY ON THE BANK
def rewire_unit(path, box, tmp_path):
    """Move one bank unit's via3 row from its own line to the other net's line of its row."""
    offsets, _ = line_offsets(2)
    shift = round((offsets[1] - offsets[0]) / tech.DBU)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    via3 = top.shapes(layout.find_layer(*tech.LAYERS["via3"]))
    moved = [shape for shape in via3.each() if shape.dbox.inside(db.DBox(*box))]
    assert moved
    for shape in moved:
        shape.transform(db.Trans(0, shift))
    out = tmp_path / "frontend.gds"
    layout.write(str(out))
    return out


def bank_findings(path, expectation):
    return sorted(finding.text for finding in query(path, expectation) if "RT" in finding.text)


def test_one_unit_moved_from_one_bank_to_the_other_fails(drawn, written, tmp_path):
    first = drawn.bank.absolute(drawn.bank.cell.units["RT"][0])
    found = [finding.text for finding in query(rewire_unit(written, first, tmp_path), EXPECT) if not finding.ok]
    assert "array IT+RT: units on RT: 49, expected 50" in found
    assert "array IT+RT: units on IT: 51, expected 50" in found
    assert any(text.startswith("array IT+RT: centroids of RT") and "differ by" in text for text in found)


@pytest.mark.parametrize("order", [1, -1])
def test_the_banks_in_either_order_give_one_verdict(written, order):
    expectation = copy.deepcopy(EXPECT)
    bank = expectation["frontend"]["arrays"][2]
    bank["units"] = dict(list(bank["units"].items())[::order])
    bank["centroids"] = bank["centroids"][::order]
    found = query(written, expectation)
    assert all(finding.ok for finding in found)
    assert any(text.startswith("array IT+RT: centroids of") and "coincide" in text
               for text in (finding.text for finding in found))


def test_a_bank_with_no_units_fails(drawn, written, tmp_path):
    layout = db.Layout()
    layout.read(str(written))
    top = layout.top_cell()
    capm = top.shapes(layout.find_layer(*tech.LAYERS["capm"]))
    x0, y0, x1, y1 = drawn.bank.bbox()
    for shape in [shape for shape in capm.each() if shape.dbox.inside(db.DBox(x0, y0, x1, y1))]:
        capm.erase(shape)
    out = tmp_path / "frontend.gds"
    layout.write(str(out))
    found = [finding.text for finding in query(out, EXPECT) if not finding.ok]
    assert "array IT+RT: no capacitor sheet holds units on exactly IT, RT" in found
    assert not [text for text in found if "xota_" in text]


def test_a_missing_or_unreadable_front_end_fails(tmp_path):
    missing = query(tmp_path / "frontend.gds", EXPECT)
    assert len(missing) == 1 and not missing[0].ok
    garbled = tmp_path / "garbled" / "frontend.gds"
    garbled.parent.mkdir()
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    found = query(garbled, EXPECT)
    assert len(found) == 1 and not found[0].ok


# PRIMITIVES THE FRONT END ADDS
def test_bank_trunks_on_one_side():
    cell = capacitor_array({"A": 2, "B": 2}, w=4.0, l=4.0, bottom="OUT", sides=("left", "left"))
    trunks = {pin.name: pin.box for pin in cell.pins if pin.layer == "met4"}
    assert trunks["B"][2] < trunks["A"][0] < trunks["A"][2] < 0


@pytest.mark.parametrize("sides", [("left",), ("left", "up"), "left", ("left", "right", "left")])
def test_garbled_sides_are_refused(sides):
    with pytest.raises(ValueError, match="sides"):
        trunk_sides(["A", "B"], sides)


def test_low_group_exits_drains_and_sources_downward():
    cell = device_group([Part("M1", "nfet_01v8", 0.42, 0.15, 1, "D1", "G1", "S1"),
                         Part("M2", "nfet_01v8", 0.42, 0.15, 1, "D2", "G2", "S2")], exit_pitch=PITCH, low=True)
    x0, y0, x1, y1 = cell.bbox()
    for pin in (pin for pin in cell.pins if pin.layer == "met2"):
        if pin.name.startswith(("D", "S")):
            assert pin.box[1] == pytest.approx(y0), pin
        else:
            assert pin.box[3] == pytest.approx(y1), pin


def test_left_trunks_end_at_their_own_ends():
    cell = Cell("channel")
    bottom = [(tech.snap(10 * PITCH), "A"), (tech.snap(12 * PITCH), "B")]
    route = route_channel(cell, [], bottom, 0.0, left=("A", "B"), x_left={"A": 1.0, "B": 2.0})
    starts = {net: box[0] for net, side, box in route.exits if side == "left"}
    assert starts == {"A": 1.0, "B": 2.0}
    with pytest.raises(ValueError, match="no left end for B"):
        route_channel(Cell("channel"), [], bottom, 0.0, left=("A", "B"), x_left={"A": 1.0})


# PICTURE
def test_picture_of_a_built_cell(written, tmp_path):
    png = tmp_path / "frontend.png"
    assert render_main([str(written), str(png), "--width", "300", "--height", "120"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_a_missing_gds_fails(tmp_path, capsys):
    assert render_main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "none.png").exists()


# SUPPLY RAILS
MET4_OHM_PER_SQUARE = 0.047


@pytest.mark.parametrize("net, reach", [("VSS", 85.77), ("VDD", 57.93)])
def test_supply_rails_hold_about_an_ohm_from_the_ota_to_the_pin(drawn, net, reach):
    # A 0.26 um VSS strap of 36 Ohm lifted the OTA's ground in the park enough to fail start-up in samples
    # at ff, 85 C, 1.62 V (finding G1); 2 um straps of 4.7 Ohm still moved ff_cold's start-up.
    x0, y0, x1, y1 = drawn.rails[net]
    assert y0 <= reach and y1 == pytest.approx(drawn.bbox()[3])
    assert (y1 - reach) / (x1 - x0) * MET4_OHM_PER_SQUARE < 1.5
    pins = [pin for pin in drawn.pins if pin.name == net]
    assert [pin.layer for pin in pins] == ["met4"]
