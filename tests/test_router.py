import pytest

from feltile import tech
from feltile.cell import Cell
from feltile.library import channel_cross, channel_stage
from feltile.primitives.mirror import mirror
from feltile.primitives.pair import pair
from feltile.primitives.router import PITCH, Unroutable, plan, route_channel


def track_of(layout, net, column):
    return next(segment.track for segment in layout.segments if segment.net == net and segment.holds(column))


def held(layout):
    """Every column where two nets face has the top net's segment above the bottom net's."""
    for column, upper in layout.top.items():
        lower = layout.bottom.get(column)
        if lower and lower != upper:
            assert track_of(layout, upper, column) < track_of(layout, lower, column)


# PLANNING
def test_facing_nets_order_both_ways():
    first = plan({0: "a"}, {0: "b"}, left={"a", "b"})
    second = plan({0: "b"}, {0: "a"}, left={"a", "b"})
    assert track_of(first, "a", 0) < track_of(first, "b", 0)
    assert track_of(second, "b", 0) < track_of(second, "a", 0)


def test_left_edge_shares_a_track():
    layout = plan({0: "a", 2: "b", 4: "c"}, {1: "a", 3: "b", 5: "c"})
    assert layout.tracks == 1
    assert layout.doglegs == []


def test_tracks_equal_the_density_without_constraints():
    # Spans 0-3, 1-4 and 2-5 all hold columns 2 and 3, so three tracks by hand.
    layout = plan({0: "a", 1: "b", 2: "c"}, {3: "a", 4: "b", 5: "c"})
    assert layout.tracks == 3


def test_cycle_takes_a_dogleg_on_a_free_column():
    layout = plan({1: "a", 5: "b"}, {1: "b", 5: "a"})
    assert len(layout.doglegs) == 1
    net, column = layout.doglegs[0]
    assert 1 < column < 5 and net in ("a", "b")
    held(layout)


def test_cycle_takes_a_dogleg_on_its_own_pin_column_first():
    layout = plan({1: "a", 3: "a", 5: "b"}, {1: "b", 5: "a"})
    assert layout.doglegs == []
    assert sorted((segment.low, segment.high) for segment in layout.segments if segment.net == "a") == [(1, 3), (3, 5)]
    held(layout)


def test_cycle_without_room_is_refused():
    with pytest.raises(Unroutable, match="cycle"):
        plan({1: "a", 2: "b"}, {1: "b", 2: "a"})


def test_net_with_one_pin_is_refused():
    with pytest.raises(Unroutable, match="net c has one pin"):
        plan({0: "a", 1: "c"}, {2: "a"})


def test_empty_channel_is_refused():
    with pytest.raises(Unroutable, match="no pins"):
        plan({}, {})


# DRAWING
def drawn(top, bottom, **options):
    cell = Cell("channel")
    return cell, route_channel(cell, top, bottom, y_bottom=0.0, **options)


def test_height_vias_and_exits():
    cell, route = drawn([(0.0, "a"), (0.92, "b")], [(0.46, "a"), (0.92, "c")], left=("b",), right=("c",))
    assert route.tracks == 2
    assert route.height == pytest.approx(3 * 0.46)
    assert sorted((net, side) for net, side, _ in route.exits) == [("b", "left"), ("c", "right")]
    vias = [box for layer, box in route.shapes if layer == "via"]
    assert len(vias) == 4
    assert {layer for layer, _ in route.shapes} == {"met1", "met2", "via"}


def test_metals_swap():
    cell, route = drawn([(0.0, "a")], [(0.46, "a")], trunk="met2", branch="met1")
    trunks = [box for layer, box in route.shapes if layer == "met2"]
    assert len(trunks) == 1 and trunks[0][2] - trunks[0][0] > trunks[0][3] - trunks[0][1]


def test_unknown_metal_is_refused():
    with pytest.raises(ValueError, match="met1 and met2"):
        drawn([(0.0, "a")], [(0.46, "a")], trunk="met3")


def test_pin_a_grid_step_off_the_column_is_refused():
    drawn([(0.0, "a")], [(0.46, "a")])
    with pytest.raises(Unroutable, match="off the column grid"):
        drawn([(0.0, "a")], [(0.465, "a")])
    with pytest.raises(Unroutable, match="off the column grid"):
        drawn([(0.0, "a")], [(0.455, "a")])


def test_pin_off_the_manufacturing_grid_is_refused():
    with pytest.raises(Unroutable, match="5 nm grid"):
        drawn([(0.0, "a")], [(0.4625, "a")])


def test_two_pins_on_one_column_are_refused():
    with pytest.raises(Unroutable, match="share the column"):
        drawn([(0.0, "a"), (0.0, "b")], [(0.46, "a"), (0.92, "b")])


def test_channel_too_low_is_refused():
    drawn([(0.0, "a")], [(0.46, "a")], y_top=0.92)
    with pytest.raises(Unroutable, match="need"):
        drawn([(0.0, "a")], [(0.46, "a")], y_top=0.915)


# PORT EXITS OF THE GENERATORS
def on_columns(cell, pitch):
    for pin in cell.pins:
        if pin.layer == "met2":
            centre = (pin.box[0] + pin.box[2]) / 2
            assert abs(centre / pitch - round(centre / pitch)) < 1e-6, pin


def test_pair_exits_leave_on_the_columns_at_the_top():
    cell = pair("pfet_01v8_lvt", w=2.0, l=0.5, source="S", exit_pitch=PITCH)
    on_columns(cell, PITCH)
    assert sorted(pin.name for pin in cell.pins if pin.layer == "met2") == ["DA", "DB", "GA", "GB", "S"]
    top = cell.bbox()[3]
    assert all(pin.box[3] == pytest.approx(top) for pin in cell.pins if pin.layer == "met2")


def test_exit_pitch_below_metal_and_space_is_refused():
    with pytest.raises(ValueError, match="exit pitch"):
        pair("nfet_01v8", exit_pitch=0.395)
    pair("nfet_01v8", exit_pitch=0.4)


def test_mirror_exits_leave_on_the_columns_at_the_bottom():
    cell = mirror("nfet_01v8", w=1.0, l=1.0, ratios=(1, 2), exit_pitch=PITCH)
    on_columns(cell, PITCH)
    stubs = {pin.name: pin.box for pin in cell.pins if pin.layer == "met2"}
    assert sorted(stubs) == ["OUT1", "OUT2", "REF", "VSS"]
    assert len({box[0] for box in stubs.values()}) == 4
    assert all(box[1] == pytest.approx(cell.bbox()[1]) for box in stubs.values())


def test_mirror_exit_on_a_source_strip_is_refused():
    # The first source strip of a unit row is the third strip, at 2 pitches of 0.29 + L plus half a strip.
    strip = tech.snap(2 * (0.29 + 1.25) + 0.145)
    column = tech.snap(round(strip / PITCH) * PITCH)
    with pytest.raises(ValueError, match="can't leave"):
        mirror("nfet_01v8", w=2.0, l=1.25, ratios=(1,), exit_pitch=PITCH, exit_columns={"OUT": column})


# TEST CELLS
def test_stage_tracks_by_hand():
    # Columns of the pair: S -3, GA -2, DA -1, DB 19, GB 20; the mirror's VSS 1, REF 2 and OUT 27 with
    # the shift of 3. OUT, GB and VSS all cross column 20, and nothing crosses more, so three tracks.
    cell = channel_stage()
    assert cell.route.tracks == 3
    assert cell.route.doglegs == []
    assert sum(not device.dummy for device in cell.devices) == 24


def test_cross_needs_its_dogleg():
    cell = channel_cross()
    assert len(cell.route.doglegs) == 1
    assert cell.route.tracks == 4


def test_column_pitch_below_wire_and_space_is_refused():
    drawn([(0.0, "a")], [(0.4, "a")], pitch=0.4)
    with pytest.raises(ValueError, match="pitch must be"):
        drawn([(0.0, "a")], [(0.395, "a")], pitch=0.395)


# CLASSES KEPT APART
DIGITAL, SENSITIVE = {"en", "park"}, {"n1", "cz"}


def tracks_of(layout):
    return {segment.net: segment.track for segment in layout.segments}


def test_hostile_nets_never_take_neighbouring_tracks():
    # By hand: n1 and en overlap on columns 1 to 3, and without classes the left-edge fill puts them on
    # tracks 0 and 1.
    top, bottom = {0: "n1", 1: "en"}, {3: "n1", 4: "en"}
    assert tracks_of(plan(top, bottom)) == {"n1": 0, "en": 1}
    layout = plan(top, bottom, apart=[(DIGITAL, SENSITIVE)])
    assert tracks_of(layout) == {"n1": 0, "en": 2}
    assert layout.tracks == 3


@pytest.mark.parametrize("first, second", [("n1", "en"), ("en", "n1"), ("cz", "park"), ("park", "cz")])
def test_apart_holds_in_either_order_of_the_classes(first, second):
    top, bottom = {0: first, 1: second}, {3: first, 4: second}
    for apart in ([(DIGITAL, SENSITIVE)], [(SENSITIVE, DIGITAL)]):
        found = tracks_of(plan(top, bottom, apart=apart))
        assert abs(found[first] - found[second]) == 2


def test_a_third_class_fills_the_track_between():
    top, bottom = {0: "n1", 1: "en", 2: "pb"}, {3: "n1", 4: "en", 5: "pb"}
    found = tracks_of(plan(top, bottom, apart=[(DIGITAL, SENSITIVE)]))
    assert found == {"n1": 0, "pb": 1, "en": 2}


def test_separation_of_two_leaves_two_tracks():
    top, bottom = {0: "n1", 1: "en"}, {3: "n1", 4: "en"}
    found = tracks_of(plan(top, bottom, apart=[(DIGITAL, SENSITIVE)], separation=2))
    assert found == {"n1": 0, "en": 3}


def test_ends_a_column_apart_leave_the_track_and_two_columns_apart_share_it():
    # Without classes both pairs share track 0 end to end.
    near = ({0: "n1", 3: "en"}, {2: "n1", 5: "en"})
    far = ({0: "n1", 4: "en"}, {2: "n1", 6: "en"})
    assert tracks_of(plan(*near)) == {"n1": 0, "en": 0}
    assert tracks_of(plan(*near, apart=[(DIGITAL, SENSITIVE)])) == {"n1": 0, "en": 2}
    assert tracks_of(plan(*far, apart=[(DIGITAL, SENSITIVE)])) == {"n1": 0, "en": 0}


def test_the_drawn_channel_is_as_high_as_its_empty_track_needs():
    cell, route = drawn([(0.0, "n1"), (0.46, "en")], [(1.38, "n1"), (1.84, "en")],
                        apart=[(DIGITAL, SENSITIVE)])
    assert route.tracks == 3
    assert route.height == pytest.approx(4 * 0.46)
    levels = {net: round((box[1] + box[3]) / 2, 3) for net, _, box in route.trunks}
    assert levels["n1"] - levels["en"] == pytest.approx(2 * 0.46)


@pytest.mark.parametrize("apart, separation, message", [
    ([({"a"}, {"a", "b"})], 1, "both sides"),
    ([({"a"},)], 1, "pairs of net sets"),
    (["ab"], 1, "pairs of net sets"),
    ([], 0, "at least 1"),
    ([], True, "at least 1"),
])
def test_garbled_classes_are_refused(apart, separation, message):
    with pytest.raises(ValueError, match=message):
        plan({0: "a"}, {1: "a"}, apart=apart, separation=separation)


# OWN RIGHT ENDS
PAIRS = ([(0.0, "a"), (0.46, "b")], [(0.92, "a"), (1.38, "b")])


def test_each_net_ends_at_its_own_right_end():
    cell, route = drawn(*PAIRS, right=("a", "b"), x_right={"a": 3.0, "b": 5.0})
    ends = {net: box[2] for net, side, box in route.exits if side == "right"}
    assert ends == {"a": 3.0, "b": 5.0}


def test_a_right_net_without_its_end_is_refused():
    with pytest.raises(Unroutable, match="no right end for b"):
        drawn(*PAIRS, right=("a", "b"), x_right={"a": 3.0})


def test_an_own_end_that_cuts_the_pins_is_refused():
    with pytest.raises(Unroutable, match="cut its outer pins"):
        drawn(*PAIRS, right=("a", "b"), x_right={"a": 3.0, "b": 1.0})
