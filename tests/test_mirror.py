import pytest

from feltile.primitives.guard import RING
from feltile.primitives.mirror import centroid_offsets, mirror, unit_sequence
from feltile.primitives.pair import centroid

FLAVOURS = ["nfet_01v8", "pfet_01v8"]
RATIOS = [(1,), (3,), (4,), (2, 4)]


def outputs(cell):
    return [port for port in cell.ports if port.startswith("OUT")]


def unit_map(cell, unit_fingers):
    """Device of each unit along the row, read from the gate boxes."""
    fingers = sorted((box[0], label) for label, boxes in cell.fingers.items() if label != "dummy"
                     for box in boxes)
    return [fingers[index][1] for index in range(0, len(fingers), unit_fingers)]


def inner_box(cell):
    box = cell.top.bbox_per_layer(cell.layer("tap")).to_dtype(cell.layout.dbu)
    return (box.left + RING, box.bottom + RING, box.right - RING, box.top - RING)


# CENTROIDS
@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("ratios", RATIOS)
def test_outputs_share_the_reference_centroid(flavour, ratios):
    cell = mirror(flavour, w=1.0, l=0.5, ratios=ratios)
    reference = centroid(cell.fingers["REF"])
    for out in outputs(cell):
        assert centroid(cell.fingers[out]) == pytest.approx(reference, abs=1e-9)
    assert not any(centroid_offsets(unit_map(cell, 2)).values())


def test_centroid_check_tells_a_unit_moved():
    assert not any(centroid_offsets(["OUT", "OUT", "REF", "OUT", "OUT"]).values())
    assert centroid_offsets(["OUT", "REF", "OUT", "OUT", "OUT"])["OUT"] != 0
    units = unit_map(mirror("nfet_01v8", w=1.0, l=0.5, ratios=(4,)), 2)
    middle = units.index("REF")
    units[middle], units[middle + 1] = units[middle + 1], units[middle]
    assert centroid_offsets(units)["OUT"] != 0


def test_reference_units_are_spread():
    units = unit_sequence({"REF": 4, "OUT": 16})
    places = [index for index, label in enumerate(units) if label == "REF"]
    assert places == [2, 7, 12, 17]


# FINGER COUNTS
@pytest.mark.parametrize("ratios, reference_units, unit_fingers, reference_fingers", [
    ((4,), None, 2, 2), ((3,), None, 2, 4), ((1,), None, 4, 8), ((2, 4), None, 2, 2), ((2,), 3, 4, 12)])
def test_finger_counts_give_the_ratio(ratios, reference_units, unit_fingers, reference_fingers):
    cell = mirror("nfet_01v8", w=1.0, l=0.5, ratios=ratios, unit_fingers=unit_fingers,
                  reference_units=reference_units)
    assert len(cell.fingers["REF"]) == reference_fingers
    for out, ratio in zip(outputs(cell), ratios):
        assert len(cell.fingers[out]) == ratio * reference_fingers
    assert cell.ports == ["REF", *(["OUT"] if len(ratios) == 1 else ["OUT1", "OUT2"]), "VSS"]


# DUMMIES, RING AND DIODE
@pytest.mark.parametrize("flavour, rail", [("nfet_01v8", "VSS"), ("pfet_01v8", "VDD")])
def test_row_ends_in_dummies_on_the_rail(flavour, rail):
    cell = mirror(flavour, w=1.0, l=0.5, ratios=(2, 4))
    devices = cell.devices
    for device in (devices[0], devices[-1]):
        assert device.dummy
        assert (device.drain, device.gate, device.source, device.body) == (rail,) * 4
    assert not any(device.dummy for device in devices[1:-1])
    working = [box[0] for label, boxes in cell.fingers.items() if label != "dummy" for box in boxes]
    dummies = sorted(box[0] for box in cell.fingers["dummy"])
    assert len(dummies) == 2 and dummies[0] < min(working) and dummies[1] > max(working)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_every_gate_inside_the_ring(flavour):
    cell = mirror(flavour, w=2.0, l=1.0, ratios=(3,))
    x0, y0, x1, y1 = inner_box(cell)
    for boxes in cell.fingers.values():
        for left, bottom, right, top in boxes:
            assert x0 < left and right < x1 and y0 < bottom and top < y1


def test_reference_is_diode_connected():
    cell = mirror("pfet_01v8", w=1.0, l=0.5, ratios=(4,))
    lines = [line.split() for line in cell.subckt().splitlines() if line.startswith("X")]
    working = [fields for fields in lines if fields[2] != "VDD"]
    assert sum(fields[1:3] == ["REF", "REF"] for fields in working) == 2
    assert all(fields[2] == "REF" and fields[3] == "VDD" for fields in working)
    assert {fields[1] for fields in working} == {"REF", "OUT"}


# GARBLED INPUTS
@pytest.mark.parametrize("arguments, message", [
    ({"ratios": (0,)}, "whole number of at least 1, not 0"),
    ({"ratios": (-2,)}, "whole number of at least 1, not -2"),
    ({"ratios": (2.5,)}, "whole number of at least 1, not 2.5"),
    ({"ratios": ()}, "ratios must list"),
    ({"unit_fingers": 3}, "even whole number"),
    ({"unit_fingers": 0}, "even whole number"),
    ({"flavour": "nokit"}, "unknown device flavour 'nokit'"),
    ({"w": 0.3}, "below the kit's minimum"),
    ({"l": 0.1}, "below the kit's minimum"),
    ({"ratios": (1,), "reference_units": 1}, "only one device can take the middle"),
    ({"reference_units": 0}, "reference_units must be"),
    ({"source": "VSS", "body": "SUB"}, "must be its ring's net"),
    ({"source": "OUT"}, "can't be named OUT"),
])
def test_garbled_input_fails_clearly(arguments, message):
    settings = {"flavour": "nfet_01v8", "w": 1.0, "l": 0.5, **arguments}
    with pytest.raises(ValueError, match=message):
        mirror(**settings)
