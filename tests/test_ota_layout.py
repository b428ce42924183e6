import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from feltile import tech
from feltile.blocks.ota import DIGITAL, PORTS, SENSITIVE, SEPARATION, SIZES, ota, shares, strap_order
from feltile.cell import Capacitor
from feltile.primitives.capacitor import capacitor, capacitor_array, capacitor_rows
from feltile.primitives.group import Part, device_group
from feltile.primitives.mirror import mirror
from feltile.primitives.pair import centroid, pair
from feltile.primitives.router import PITCH
from feltile.sizing.ota import SCHEMATIC, schematic_sizes

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn():
    return ota()


def on_column(x):
    return abs(x / PITCH - round(x / PITCH)) < 1e-6


def layout_width(cell, model, l, nets):
    """Summed W of the drawn devices of one model and L between two nets, gate and body."""
    drain_source, gate, body = {nets[0], nets[2]}, nets[1], nets[3]
    return sum(device.w for device in cell.devices if not isinstance(device, Capacitor) and not device.dummy
               and device.model == model and abs(device.l - l) < 1e-9 and device.gate == gate
               and {device.drain, device.source} == drain_source and device.body == body)


# OTA
def test_every_schematic_device_is_drawn_at_its_size(drawn):
    devices, caps = schematic_sizes((ROOT / SCHEMATIC).read_text())
    for name, item in devices.items():
        if item["model"].startswith("cap_mim"):
            continue
        nets = [net.upper() for net in item["nets"]]
        assert layout_width(drawn, item["model"], item["l"], nets) == pytest.approx(item["w"] * item["mult"]), name
    units = [device for device in drawn.devices if isinstance(device, Capacitor) and not device.dummy]
    assert sorted((unit.top, unit.bottom, unit.w) for unit in units if unit.top == "CZ") == [
        ("CZ", "OUT", w) for w, _ in caps]
    assert [(unit.top, unit.bottom, unit.w, unit.l) for unit in units if unit.top == "PB"] == [
        ("PB", "ENB", devices["XCK"]["w"], devices["XCK"]["l"])]


def test_no_device_of_the_layout_is_missing_from_the_schematic(drawn):
    devices, _ = schematic_sizes((ROOT / SCHEMATIC).read_text())
    known = {(item["model"], item["l"], frozenset({item["nets"][0].upper(), item["nets"][2].upper()}),
              item["nets"][1].upper()) for item in devices.values() if not item["model"].startswith("cap_mim")}
    for device in drawn.devices:
        if isinstance(device, Capacitor) or device.dummy:
            continue
        assert (device.model, device.l, frozenset({device.drain, device.source}), device.gate) in known, device


def test_ports_are_pinned_on_the_right_edge(drawn):
    right = drawn.bbox()[2]
    assert drawn.ports == PORTS
    pinned = {pin.name: pin for pin in drawn.pins}
    assert set(pinned) == set(PORTS) and len(drawn.pins) == len(PORTS)
    for pin in pinned.values():
        assert abs(pin.box[2] - right) < 1e-9, pin.name
    level = {name: (pin.box[1] + pin.box[3]) / 2 for name, pin in pinned.items()}
    assert abs(level["INM"] - level["OUT"]) < 2.0
    for digital in ("EN", "PARK"):
        assert min(abs(level[digital] - level[signal]) for signal in ("INM", "INP", "OUT")) > 50.0


def test_in_and_out_are_the_straps_nearest_the_edge(drawn):
    order = sorted(drawn.straps, key=drawn.straps.get)
    assert order[-2:] == ["INM", "OUT"]


def test_straps_run_by_class_with_a_supply_between(drawn):
    order = sorted(drawn.straps, key=drawn.straps.get)
    kinds = ["digital" if net in DIGITAL else "sensitive" if net in SENSITIVE else net if net in ("VDD", "VSS")
             else "bias" for net in order]
    runs = [kind for index, kind in enumerate(kinds) if index == 0 or kind != kinds[index - 1]]
    assert runs == ["digital", "VDD", "bias", "VSS", "sensitive"]


@pytest.mark.parametrize("nets", [{"EN", "VDD", "PB", "VSS", "N1"}, {"N1", "VSS", "PB", "VDD", "EN"}])
def test_strap_order_does_not_depend_on_the_order_given(nets):
    assert strap_order(nets) == ["EN", "VDD", "PB", "VSS", "N1"]
    assert strap_order(sorted(nets, reverse=True)) == ["EN", "VDD", "PB", "VSS", "N1"]


def test_a_strap_column_without_its_shield_is_refused():
    with pytest.raises(ValueError, match="needs VSS"):
        strap_order({"EN", "VDD", "N1"})


def test_no_digital_trunk_runs_near_a_sensitive_one(drawn):
    checked = 0
    for route in drawn.routes:
        for net, track, box in route.trunks:
            for other, other_track, other_box in route.trunks:
                if not (net in DIGITAL and other in SENSITIVE):
                    continue
                checked += 1
                overlap = box[0] <= other_box[2] + PITCH and other_box[0] <= box[2] + PITCH
                assert not overlap or abs(track - other_track) > SEPARATION, (net, other, route.y_top)
    assert checked > 20


def test_cc_is_plain_units_and_the_block_is_within_its_area(drawn):
    units = [device for device in drawn.devices if isinstance(device, Capacitor) and device.top == "CZ"]
    assert len(units) == 16 and not any(device.dummy for device in units)
    assert not any(device.dummy for device in drawn.devices if isinstance(device, Capacitor))
    left, bottom, right, top = drawn.bbox()
    assert (right - left) * (top - bottom) <= 36000.0


def test_sizes_flow_into_the_drawing(tmp_path):
    text = SIZES.read_text()
    block = '[devices.XT]\nmodel = "pfet_01v8"\nw = 12.0\nl = 1.5\nmult = 24\n'
    assert block in text
    halved = tmp_path / "sizes.toml"
    halved.write_text(text.replace(block, block.replace("mult = 24", "mult = 12")))
    tail = [device for device in ota(halved).devices if not isinstance(device, Capacitor)
            and not device.dummy and "TAIL" in (device.drain, device.source) and device.gate == "PB"]
    assert len(tail) == 12


def test_unequal_pair_halves_are_refused(tmp_path):
    data = SIZES.read_text().replace('[devices.XB]\nmodel = "pfet_01v8_lvt"\nw = 4.0',
                                     '[devices.XB]\nmodel = "pfet_01v8_lvt"\nw = 4.5')
    assert data != SIZES.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(data)
    with pytest.raises(ValueError, match="XA and XB"):
        ota(path)


def test_tail_units_that_do_not_pair_are_refused(tmp_path):
    text = SIZES.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace("mult = 24\n\n[devices.XA]", "mult = 23\n\n[devices.XA]"))
    assert path.read_text() != text
    with pytest.raises(ValueError, match="XT has 23 fingers"):
        ota(path)


def test_replica_shares_add_up():
    assert shares(169, (1, 2, 2)) == [33, 67, 69]
    assert sum(shares(7, (1, 2, 2))) == 7


# PAIR WITH ITS OWN BODY
def test_pair_on_its_own_body():
    cell = pair("pfet_01v8_lvt", w=1.0, l=0.5, unit_fingers=2, source="TAIL", body="VDD", exit_pitch=PITCH)
    assert cell.ports == ["DA", "DB", "GA", "GB", "TAIL", "VDD"]
    dummies = [device for device in cell.devices if device.dummy]
    assert len(dummies) == 4
    assert all(device.drain == device.source == device.gate == "TAIL" and device.body == "VDD" for device in dummies)
    assert all(device.body == "VDD" for device in cell.devices)
    exits = [pin for pin in cell.pins if pin.layer == "met2"]
    assert sorted(pin.name for pin in exits) == ["DA", "DB", "GA", "GB", "TAIL", "VDD"]
    assert all(on_column((pin.box[0] + pin.box[2]) / 2) for pin in exits)
    assert centroid(cell.fingers["A"]) == pytest.approx(centroid(cell.fingers["B"]))


# MIRROR WITH UNIT COUNTS AND A GATE OF ITS OWN
def test_mirror_output_on_its_own_gate_shares_the_centroid():
    cell = mirror("pfet_01v8", w=2.0, l=1.0, units=(4, 6), reference_units=2, source="VDD", gates={"OUT2": "G2"},
                  exit_pitch=PITCH)
    assert cell.ports == ["REF", "OUT1", "OUT2", "G2", "VDD"]
    counts = {}
    for device in cell.devices:
        if not device.dummy:
            counts[device.drain, device.gate] = counts.get((device.drain, device.gate), 0) + 1
    assert counts == {("REF", "REF"): 4, ("OUT1", "REF"): 8, ("OUT2", "G2"): 12}
    reference = centroid(cell.fingers["REF"])
    for out in ("OUT1", "OUT2"):
        assert centroid(cell.fingers[out]) == pytest.approx(reference)


@pytest.mark.parametrize("arguments, message", [
    ({"gates": {"OUT3": "G2"}}, "no output"),
    ({"gates": {"OUT2": "REF"}}, "can't be named"),
    ({"gates": {"OUT2": "G2"}, "exit_pitch": None}, "needs exit_pitch"),
])
def test_mirror_gates_refused(arguments, message):
    settings = {"units": (4, 6), "reference_units": 2, "exit_pitch": PITCH, **arguments}
    with pytest.raises(ValueError, match=message):
        mirror("nfet_01v8", w=1.0, l=1.0, **settings)


# GROUP OF PLAIN DEVICES
PARTS = [Part("A", "nfet_01v8", 2.0, 0.5, 3, "D", "G", "VSS"), Part("B", "nfet_01v8_lvt", 0.42, 4.0, 1, "X", "G", "D")]


def test_group_exits_leave_the_top_on_columns():
    cell = device_group(PARTS, exit_pitch=PITCH)
    top = cell.bbox()[3]
    exits = [pin for pin in cell.pins if pin.layer == "met2"]
    assert sorted(pin.name for pin in exits) == ["D", "D", "G", "G", "VSS", "VSS", "X"]
    for pin in exits:
        assert abs(pin.box[3] - top) < 1e-9 and on_column((pin.box[0] + pin.box[2]) / 2), pin
    assert len({(pin.box[0] + pin.box[2]) / 2 for pin in exits}) == len(exits)
    assert [(device.drain, device.source) for device in cell.devices] == [("D", "VSS"), ("D", "VSS"), ("D", "VSS"),
                                                                           ("X", "D")]


def test_group_without_its_ring_draws_no_tap():
    layer = tech.LAYERS["tap"]
    with_ring = device_group(PARTS, exit_pitch=PITCH)
    bare = device_group(PARTS, exit_pitch=PITCH, ring=False)
    count = lambda cell: (0 if cell.layout.find_layer(*layer) is None
                          else cell.top.shapes(cell.layout.find_layer(*layer)).size())
    assert count(with_ring) == 4 and count(bare) == 0


@pytest.mark.parametrize("parts, message", [
    ([], "at least one part"),
    ([PARTS[0], Part("A", "nfet_01v8", 1.0, 0.5, 1, "Q", "G", "VSS")], "repeat"),
    ([PARTS[0], Part("P", "pfet_01v8", 1.0, 0.5, 1, "Q", "G", "VDD")], "not both"),
    ([Part("A", "nfet_01v8", 1.0, 0.5, 0, "Q", "G", "VSS")], "at least 1"),
    ([Part("A", "nfet_01v8", 1.0, 0.5, 1, "Q", "G", "Q")], "both Q"),
    ([Part("A", "nokit", 1.0, 0.5, 1, "Q", "G", "VSS")], "unknown device flavour"),
])
def test_group_garbled_parts_fail(parts, message):
    with pytest.raises(ValueError, match=message):
        device_group(parts, exit_pitch=PITCH)


# CAPACITORS
def test_rows_of_plain_units():
    cell = capacitor_rows([3, 3, 2], w=5.0, l=5.0, top="CZ", bottom="OUT")
    assert [(device.top, device.bottom, device.dummy) for device in cell.devices] == [("CZ", "OUT", False)] * 8
    assert sorted({pin.name for pin in cell.pins}) == ["CZ", "OUT"]
    for layer in ("met3", "met4"):
        shapes = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[layer])))
        assert shapes.merged().count() == 1, layer


def test_little_met4_lies_over_the_units():
    # Magic counts met4 over a capm as wiring to the sheet below, 0.088 fF/um2, so a plate over every unit
    # would add some 4% to Cc in every extraction.
    cell = capacitor_rows([6, 6, 4], w=22.9, l=22.9, top="CZ", bottom="OUT")
    region = lambda layer: db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[layer]))).merged()
    capm = region("capm")
    covered = (region("met4") & capm).area() / capm.area()
    assert covered < 0.05


def test_the_sheet_fills_the_corner_of_a_shorter_row():
    cell = capacitor_rows([3, 2], w=5.0, l=5.0, top="CZ", bottom="OUT")
    sheet = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.LAYERS["met3"]))).merged()
    # Unit (0, 2) and unit (1, 1), each grown by 0.14 um, face across the corner from 11.14 to 11.86 um in x
    # and 5.14 to 5.86 um in y, which capm.2b wants covered by met3.
    corner = db.Region(db.Box(11140, 5140, 11860, 5860))
    assert (corner - sheet).is_empty()


@pytest.mark.parametrize("rows, top, message", [
    ([], "CZ", "whole number"), ([2, 0], "CZ", "whole number"), ([2, True], "CZ", "whole number"),
    ([2], "OUT", "both on"),
])
def test_garbled_rows_are_refused(rows, top, message):
    with pytest.raises(ValueError, match=message):
        capacitor_rows(rows, w=5.0, l=5.0, top=top, bottom="OUT")


def test_one_net_array_has_its_dummy_ring():
    cell = capacitor_array({"CZ": 4}, w=5.0, l=5.0, bottom="OUT")
    working = [device for device in cell.devices if not device.dummy]
    assert [(device.top, device.bottom) for device in working] == [("CZ", "OUT")] * 4
    assert sum(device.dummy for device in cell.devices) == 12


def test_lone_capacitor():
    cell = capacitor(10.0, 8.0, top="PB", bottom="ENB")
    assert [(device.top, device.bottom, device.w, device.l) for device in cell.devices] == [("PB", "ENB", 10.0, 8.0)]
    assert sorted((pin.name, pin.layer) for pin in cell.pins) == [("ENB", "met3"), ("PB", "met4")]
    with pytest.raises(ValueError, match="both on"):
        capacitor(10.0, 8.0, top="A", bottom="A")
