from dataclasses import dataclass, field

from feltile import tech
from feltile.primitives.mos import METAL, TRACK_PITCH, VIA_END

R = tech.RULES
PITCH = 0.46            # branch columns, as the tracks; two vias on neighbouring columns keep 0.14 of metal


class Unroutable(ValueError):
    pass


@dataclass
class Segment:
    """Part of a net's trunk between two columns; a net is cut into segments only by doglegs."""

    net: str
    low: int
    high: int
    track: int = None

    def holds(self, column):
        return self.low <= column <= self.high

    def __hash__(self):
        return id(self)


@dataclass
class Plan:
    segments: list
    doglegs: list               # (net, column) of each dogleg on a column without pins
    left: int                   # column index of the left end
    right: int                  # column index of the right end
    top: dict
    bottom: dict

    @property
    def tracks(self):
        """Tracks of the channel's height, counting any left empty between two classes."""
        return max(segment.track for segment in self.segments) + 1


@dataclass
class Route:
    tracks: int
    height: float
    y_top: float
    shapes: list = field(default_factory=list)      # (layer, box) in um
    exits: list = field(default_factory=list)       # (net, side, box) of each trunk end at a channel end
    doglegs: list = field(default_factory=list)
    trunks: list = field(default_factory=list)      # (net, track, box) of each trunk segment


def check_pitch(pitch, what="pitch"):
    """A pitch of wires 0.26 um wide on met1 or met2, which must keep their 0.14 um of spacing."""
    least = METAL + max(R["m1.2"], R["m2.2"])
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or not tech.on_grid(pitch) \
            or pitch < least - 1e-9:
        raise ValueError(f"{what} must be a length on the 5 nm grid of at least {least:g} um, not {pitch!r}")
    return pitch


# PLANNING ON COLUMN INDICES
def constraints(segments, top, bottom):
    """Segments that must lie above each segment, from the columns where two different nets face."""
    above = {segment: set() for segment in segments}
    for column, upper in top.items():
        lower = bottom.get(column)
        if lower is None or lower == upper:
            continue
        for first in segments:
            if first.net != upper or not first.holds(column):
                continue
            for second in segments:
                if second.net == lower and second.holds(column):
                    above[second].add(first)
    return above


def cyclic(above):
    """Segments on a cycle of the constraint graph (strongly connected parts of two or more)."""
    index, low, stack, on_stack, found = {}, {}, [], set(), set()
    counter = [0]

    def visit(start):
        work = [(start, iter(above[start]))]
        index[start] = low[start] = counter[0]
        counter[0] += 1
        stack.append(start)
        on_stack.add(start)
        while work:
            node, edges = work[-1]
            advanced = False
            for other in edges:
                if other not in index:
                    index[other] = low[other] = counter[0]
                    counter[0] += 1
                    stack.append(other)
                    on_stack.add(other)
                    work.append((other, iter(above[other])))
                    advanced = True
                    break
                if other in on_stack:
                    low[node] = min(low[node], index[other])
            if advanced:
                continue
            work.pop()
            if work:
                parent = work[-1][0]
                low[parent] = min(low[parent], low[node])
            if low[node] == index[node]:
                part = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    part.append(member)
                    if member is node:
                        break
                if len(part) > 1:
                    found.update(part)

    for segment in above:
        if segment not in index:
            visit(segment)
    return found


def split(segments, segment, column):
    first = Segment(segment.net, segment.low, column)
    second = Segment(segment.net, column, segment.high)
    return [item for item in segments if item is not segment] + [first, second]


def check_apart(apart):
    """Pairs of net sets whose trunks are kept apart, each pair as two frozensets."""
    checked = []
    for item in apart:
        if not isinstance(item, (tuple, list)) or len(item) != 2:
            raise ValueError(f"apart takes pairs of net sets, not {item!r}")
        first, second = (frozenset(nets) for nets in item)
        if first & second:
            raise ValueError(f"nets {', '.join(sorted(first & second))} are on both sides of an apart pair")
        checked.append((first, second))
    return checked


def hostile(one, other, apart):
    return any((one in first and other in second) or (one in second and other in first) for first, second in apart)


def plan(top, bottom, left=(), right=(), apart=(), separation=1):
    """Trunk segments and tracks for pins given as column index to net on each side.

    left and right name the nets that leave at the channel's ends.  Vertical
    constraints come from every column where two nets face each other.  A
    cycle of constraints is broken by a dogleg, first at a pin column of one
    of its nets and else at a column that holds no pin.  Tracks are filled
    from the top by the left-edge rule, each segment below all that must lie
    above it.  apart lists pairs of net sets (digital and sensitive nets, say)
    whose trunks keep more than separation tracks apart where their spans come
    within a column of each other; tracks are left empty between them when
    nothing else fits.
    """
    apart = check_apart(apart)
    if isinstance(separation, bool) or not isinstance(separation, int) or separation < 1:
        raise ValueError(f"separation must be a whole number of tracks of at least 1, not {separation!r}")
    top, bottom = dict(top), dict(bottom)
    left, right = set(left), set(right)
    columns = sorted(set(top) | set(bottom))
    if not columns and not (left or right):
        raise Unroutable("the channel has no pins")
    for column in columns:
        if not isinstance(column, int):
            raise Unroutable(f"column {column!r} is not a whole column index")
    first = min(columns) - 1 if columns else 0
    last = max(columns) + 1 if columns else 1

    # NETS AND THEIR SPANS
    places = {}
    for side in (top, bottom):
        for column, net in side.items():
            places.setdefault(net, []).append(column)
    for net in left:
        places.setdefault(net, []).append(first)
    for net in right:
        places.setdefault(net, []).append(last)
    for net, found in places.items():
        if len(found) < 2:
            raise Unroutable(f"net {net} has one pin and no exit, so there is nothing to route")
    segments = [Segment(net, min(found), max(found)) for net, found in sorted(places.items())]

    # DOGLEGS
    pinned = set(columns)
    doglegs, free_used = [], set()
    while True:
        above = constraints(segments, top, bottom)
        knot = cyclic(above)
        if not knot:
            break
        best = None
        for segment in sorted(knot, key=lambda item: (item.net, item.low)):
            own = [column for column in columns
                   if segment.low < column < segment.high and segment.net in (top.get(column), bottom.get(column))]
            free = [column for column in range(segment.low + 1, segment.high)
                    if column not in pinned and column not in free_used]
            for column in own + free:
                trial = split(segments, segment, column)
                left_over = len(cyclic(constraints(trial, top, bottom)))
                if best is None or left_over < best[0]:
                    best = (left_over, segment, column)
                if left_over == 0:
                    break
            if best and best[0] == 0:
                break
        if best is None:
            nets = ", ".join(sorted({segment.net for segment in knot}))
            raise Unroutable(f"the vertical constraints of nets {nets} form a cycle and no column inside "
                             "their spans is left for a dogleg")
        _, segment, column = best
        segments = split(segments, segment, column)
        if column not in pinned:
            free_used.add(column)
            doglegs.append((segment.net, column))

    # LEFT-EDGE TRACKS
    waiting = sorted(segments, key=lambda item: (item.low, item.high, item.net))
    near = lambda one, other: 1 if hostile(one.net, other.net, apart) else 0
    track, recent = 0, []
    while waiting:
        placed, kept_apart = [], False
        for segment in waiting:
            if any(upper.track is None for upper in above[segment]):
                continue
            if any(other.net != segment.net and other.low <= segment.high + near(segment, other)
                   and segment.low <= other.high + near(segment, other) for other in placed):
                continue
            if any(near(segment, other) and other.low <= segment.high + 1 and segment.low <= other.high + 1
                   for other in recent):
                kept_apart = True
                continue
            segment.track = track
            placed.append(segment)
        if not placed and not kept_apart:
            raise Unroutable("no segment could be placed on a new track")
        waiting = [segment for segment in waiting if segment.track is None]
        recent = [segment for segment in segments if segment.track is not None and segment.track > track - separation]
        track += 1
    return Plan(segments, doglegs, first, last, top, bottom)


# DRAWING
def route_channel(cell, top, bottom, y_bottom, y_top=None, origin=0.0, pitch=PITCH, left=(), right=(),
                  x_left=None, x_right=None, trunk="met1", branch="met2", track_pitch=TRACK_PITCH, apart=(),
                  separation=1):
    """Route the pins of two facing rows across a horizontal channel.

    top and bottom list (x, net) of the pins on the channel's upper and lower
    edges, each on the branch metal and on the column grid origin + k pitch.
    Trunks run on the trunk metal, branches and doglegs on the other.  Nets
    in left and right also run out to x_left and x_right, which may also map
    each net to its own end.  Without y_top the channel is made
    as high as its tracks need.  apart and separation are as in plan.
    Returns a Route.
    """
    if {trunk, branch} != {"met1", "met2"}:
        raise ValueError(f"trunk and branch metals must be met1 and met2 in either order, not {trunk} and {branch}")
    check_pitch(pitch)
    check_pitch(track_pitch, "track pitch")
    grid = int(round(pitch / tech.DBU))
    start = int(round(origin / tech.DBU))

    def column(x, net):
        if not tech.on_grid(x):
            raise Unroutable(f"pin {net} at x = {x} um is off the 5 nm grid")
        offset = int(round(x / tech.DBU)) - start
        if offset % grid:
            raise Unroutable(f"pin {net} at x = {x} um is off the column grid of {pitch} um from {origin} um")
        return offset // grid

    sides = []
    for pins in (top, bottom):
        side = {}
        for x, net in pins:
            index = column(x, net)
            if index in side:
                raise Unroutable(f"pins {side[index]} and {net} share the column at x = {x} um on one edge")
            side[index] = net
        sides.append(side)
    layout = plan(sides[0], sides[1], left, right, apart, separation)

    # HEIGHT AND ENDS
    needed = tech.snap((layout.tracks + 1) * track_pitch)
    if y_top is None:
        y_top = tech.snap(y_bottom + needed)
    elif y_top - y_bottom < needed - 1e-9:
        raise Unroutable(f"the channel is {y_top - y_bottom:.3f} um high and its {layout.tracks} tracks need "
                         f"{needed:.3f} um")
    x_of = lambda index: tech.snap(origin + index * pitch)
    reach = METAL / 2 + R["m1.2"]
    low_x = x_of(layout.left + 1) - VIA_END
    high_x = x_of(layout.right - 1) + VIA_END
    if x_left is None:
        x_left = tech.snap(low_x - reach)
    if x_right is None:
        x_right = tech.snap(high_x + reach)
    starts = dict(x_left) if isinstance(x_left, dict) else {net: x_left for net in left}
    ends = dict(x_right) if isinstance(x_right, dict) else {net: x_right for net in right}
    for side, given, wanted in (("left", starts, left), ("right", ends, right)):
        missing = sorted(set(wanted) - set(given))
        if missing:
            raise Unroutable(f"no {side} end for {', '.join(missing)}")
    if any(start > low_x + 1e-9 for net, start in starts.items() if net in left) or \
            any(end < high_x - 1e-9 for net, end in ends.items() if net in right):
        raise Unroutable(f"the channel's ends at {x_left} and {x_right} um cut its outer pins")
    y_of = lambda track: tech.snap(y_top - (track + 1) * track_pitch)
    route = Route(layout.tracks, tech.snap(y_top - y_bottom), y_top, doglegs=list(layout.doglegs))
    half = METAL / 2

    def draw(layer, x0, y0, x1, y1):
        box = cell.rect(layer, tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))
        route.shapes.append((layer, box))
        return box

    # TRUNKS
    for segment in layout.segments:
        y = y_of(segment.track)
        x0 = starts[segment.net] if segment.low == layout.left else x_of(segment.low) - VIA_END
        x1 = ends[segment.net] if segment.high == layout.right else x_of(segment.high) + VIA_END
        box = draw(trunk, x0, y - half, x1, y + half)
        route.trunks.append((segment.net, segment.track, box))
        if segment.low == layout.left:
            route.exits.append((segment.net, "left", box))
        if segment.high == layout.right:
            route.exits.append((segment.net, "right", box))

    # BRANCHES
    vias = set()
    for index in sorted(set(layout.top) | set(layout.bottom)):
        x = x_of(index)
        upper, lower = layout.top.get(index), layout.bottom.get(index)
        for net in {upper, lower} - {None}:
            ys = [y_of(segment.track) for segment in layout.segments if segment.net == net and segment.holds(index)]
            vias.update((x, y) for y in ys)
            y0 = y_bottom if net == lower else min(ys) - VIA_END
            y1 = y_top if net == upper else max(ys) + VIA_END
            draw(branch, x - half, y0, x + half, y1)

    # DOGLEGS ON FREE COLUMNS
    for net, index in layout.doglegs:
        x = x_of(index)
        ys = [y_of(segment.track) for segment in layout.segments if segment.net == net and segment.holds(index)]
        vias.update((x, y) for y in ys)
        if max(ys) > min(ys):
            draw(branch, x - half, min(ys) - VIA_END, x + half, max(ys) + VIA_END)

    size = R["via.1a"]
    for x, y in sorted(vias):
        route.shapes.append(("via", cell.square("via", x, y, size)))
    return route
