import math

from feltile import tech
from feltile.cell import Cell
from feltile.primitives.guard import RING, guard_ring
from feltile.primitives.mos import (METAL, STRIP, TRACK_OFFSET, TRACK_PITCH, VIA_END, Drawer, Row,
                                    check_size, implants, track)
from feltile.primitives.router import check_pitch

R = tech.RULES

# PAIR GEOMETRY (um)
GATE_TRACK = 0.80       # first gate track beyond the diffusion's gate side
JUMPER = 0.50           # drain jumpers beside the rows
GATE_JUMPER = 1.00      # gate jumpers outside the drain jumpers
MARGIN = 0.40           # ring inside edge beyond the outermost metal
EXIT_GAP = 0.43         # last track to the via of a port leaving across the ring
EXIT_MARGIN = 0.65      # ring inside edge beyond the last track on a side with port exits

TOP = "ABBA"
BOTTOM = "BAAB"


def unit_layout(pattern, unit_fingers, source, rail, nets):
    """Strips, gates and poly groups of one row: a dummy, the units, a dummy."""
    strips, gates, groups = [source], [rail], [(0, 1)]
    strips.append(source)
    for side in pattern:
        first = len(gates)
        for finger in range(unit_fingers):
            gates.append(nets[side]["gate"])
            strips.append(nets[side]["drain"] if finger % 2 == 0 else source)
        groups.append((first, len(gates)))
    groups.append((len(gates), len(gates) + 1))
    gates.append(rail)
    strips.append(source)
    return strips, gates, groups


def column_up(value, pitch):
    """The first column of the grid k pitch at or beyond value."""
    return tech.snap(math.ceil(round(value / pitch, 6)) * pitch)


def exit_stub(cell, x, y, edge, with_via=True):
    """met2 from a via at (x, y) straight out to the cell's edge."""
    if with_via:
        via(cell, x, y)
    sense = 1 if edge > y else -1
    return cell.rect("met2", tech.snap(x - METAL / 2), tech.snap(y - sense * VIA_END),
                     tech.snap(x + METAL / 2), tech.snap(edge))


def pair(flavour="nfet_01v8", w=1.0, l=0.5, unit_fingers=2, name=None, source=None, body=None, exit_pitch=None):
    """Two matched devices A and B as ABBA columns over BAAB, in one guard ring.

    Each letter is a unit of unit_fingers fingers.  Ports are DA DB GA GB and
    the source, which is also the ring's net unless body names another, so
    the dummies at the row ends have gate, source and drain on the rail.
    With a body of its own (an n-well on VDD under a pfet pair, say) the ring
    is on the body, the dummies are shorted to the source and the body is a
    port too; that needs exit_pitch.  With exit_pitch every port leaves across
    the top of the ring on met2, on columns k exit_pitch from the origin, for
    a channel router above.
    """
    spec = check_size(flavour, w, l)
    pitch = None if exit_pitch is None else check_pitch(exit_pitch, "exit pitch")
    if not isinstance(unit_fingers, int) or unit_fingers < 2 or unit_fingers % 2:
        raise ValueError(f"unit_fingers must be an even whole number of at least 2, not {unit_fingers!r}")
    source = source or ("VSS" if spec["polarity"] == "n" else "S")
    body = body or source
    tied = body == source
    if not tied and pitch is None:
        raise ValueError(f"a pair with its body ({body}) apart from its source ({source}) needs exit_pitch")
    if body in ("DA", "DB", "GA", "GB"):
        raise ValueError(f"the body can't be named {body}, which is a port of the pair")
    name = name or f"pair_{flavour}_w{w:g}_l{l:g}_u{unit_fingers}".replace(".", "p")
    nets = {"A": {"gate": "GA", "drain": "DA"}, "B": {"gate": "GB", "drain": "DB"}}
    cell = Cell(name, ports=["DA", "DB", "GA", "GB", source] + ([] if tied else [body]))

    # ROWS AND TRACKS
    order = ["DA_t", "DB_t", "S", "DB_b", "DA_b"]
    top_y = 0.0
    tracks = {key: tech.snap(top_y - TRACK_OFFSET - index * TRACK_PITCH) for index, key in enumerate(order)}
    bottom_y = tech.snap(tracks["DA_b"] - TRACK_OFFSET)
    gate_y = {"GA_t": tech.snap(top_y + w + GATE_TRACK),
              "GB_t": tech.snap(top_y + w + GATE_TRACK + TRACK_PITCH),
              "GA_b": tech.snap(bottom_y - w - GATE_TRACK),
              "GB_b": tech.snap(bottom_y - w - GATE_TRACK - TRACK_PITCH)}

    rows = []
    for pattern, y0, flip, end in ((TOP, top_y, False, "t"), (BOTTOM, bottom_y, True, "b")):
        strips, gates, groups = unit_layout(pattern, unit_fingers, source, source, nets)
        row = Row(flavour, w, l, strips, gates, groups, source, body, dummy_net=source)
        rows.append((row, Drawer(cell, row, 0.0, y0, flip), pattern, end))
    length = rows[0][0].length
    if pitch:
        right_jumper = column_up(length + JUMPER, pitch)
        jumper_x = {"DA": -pitch, "GA": tech.snap(-2 * pitch), "DB": right_jumper,
                    "GB": tech.snap(right_jumper + pitch)}
    else:
        jumper_x = {"DA": -JUMPER, "GA": -GATE_JUMPER,
                    "DB": tech.snap(length + JUMPER), "GB": tech.snap(length + GATE_JUMPER)}

    source_x = tech.snap(-3 * pitch) if pitch else None

    # RING PLACE
    left = tech.snap((jumper_x["GA"] if tied else source_x) - METAL / 2 - MARGIN)
    right = tech.snap(jumper_x["GB"] + METAL / 2 + MARGIN)
    ring_top = tech.snap(gate_y["GB_t"] + METAL / 2 + (EXIT_MARGIN if pitch else MARGIN))
    ring_bottom = tech.snap(gate_y["GB_b"] - METAL / 2 - MARGIN)
    inner = (left, ring_bottom, right, ring_top)

    # DRAW ROWS
    spans = {}
    for row, drawer, pattern, end in rows:
        strip_tracks = {"DA": tracks[f"DA_{end}"], "DB": tracks[f"DB_{end}"], source: tracks["S"]}
        gate_tracks = {number + 1: gate_y[f"G{side}_{end}"] for number, side in enumerate(pattern)}
        rail_y = tech.snap(ring_top + RING / 2) if end == "t" else tech.snap(ring_bottom - RING / 2)
        pads = drawer.draw(strip_tracks, gate_tracks, dummy_rail_y=rail_y if tied else None)
        if not tied:
            drawer.short_dummy(0, 0, pads[0])
            drawer.short_dummy(len(row.gates) - 1, len(row.strips) - 1, pads[-1])
        implants(cell, flavour, (0.0, min(drawer.y(0), drawer.y(w)), length, max(drawer.y(0), drawer.y(w))))

        for index, net in enumerate(row.strips):
            centre = tech.snap(row.strip_x(index) + STRIP / 2)
            key = f"{net}_{end}" if net in ("DA", "DB") else "S"
            spans.setdefault(key, []).append(centre)
        for number, (first, last) in enumerate(row.groups):
            gate = row.gates[first]
            label = {"GA": "A", "GB": "B"}.get(gate, "dummy")
            for index in range(first, last):
                cell.fingers.setdefault(label, []).append(drawer.gate_box(index))
            if label != "dummy":
                middle = tech.snap((row.gate_x(first) + row.gate_x(last - 1) + l) / 2)
                spans.setdefault(f"{gate}_{end}", []).append(middle)
        for device in row.devices(f"M{end}"):
            cell.add_device(device)

    # JUMPERS
    # With exits every jumper runs on up past the top gate track, to a via clear of that track.
    exit_y = tech.snap(gate_y["GB_t"] + EXIT_GAP)
    lines = {**tracks, **gate_y}
    jumpers = {}
    for net, x in jumper_x.items():
        upper, lower = lines[f"{net}_t"], lines[f"{net}_b"]
        for end in ("t", "b"):
            spans[f"{net}_{end}"].append(x)
            via(cell, x, lines[f"{net}_{end}"])
        jumpers[net] = cell.rect("met1", tech.snap(x - METAL / 2), tech.snap(lower - VIA_END),
                                 tech.snap(x + METAL / 2), tech.snap((exit_y if pitch else upper) + VIA_END))

    # SOURCE TRACK TO THE RING, OR UP TO ITS OWN EXIT
    if tied:
        ring_left, ring_right = tech.snap(left - RING / 2), tech.snap(right + RING / 2)
        spans["S"] += [ring_left, ring_right]
        for x in (ring_left, ring_right):
            via(cell, x, tracks["S"])
    else:
        spans["S"].append(source_x)
        via(cell, source_x, tracks["S"])
        cell.rect("met1", tech.snap(source_x - METAL / 2), tech.snap(tracks["S"] - VIA_END),
                  tech.snap(source_x + METAL / 2), tech.snap(exit_y + VIA_END))

    for key, xs in spans.items():
        track(cell, tech.snap(min(xs) - VIA_END), tech.snap(max(xs) + VIA_END), lines[key])

    guard_ring(cell, body, spec["polarity"], inner=inner)
    if not pitch:
        for net in ("DA", "DB", "GA", "GB"):
            cell.add_pin(net, "met1", jumpers[net])
        return cell

    # PORT EXITS
    edge = cell.bbox()[3]
    for net in ("DA", "DB", "GA", "GB"):
        cell.add_pin(net, "met2", exit_stub(cell, jumper_x[net], exit_y, edge))
    rail_y = tech.snap(ring_top + RING / 2)
    if tied:
        cell.add_pin(source, "met2", exit_stub(cell, source_x, rail_y, edge))
    else:
        cell.add_pin(source, "met2", exit_stub(cell, source_x, exit_y, edge))
        cell.add_pin(body, "met2", exit_stub(cell, tech.snap(jumper_x["GB"] + pitch), rail_y, edge))
    return cell


def via(cell, x, y):
    return cell.square("via", x, y, R["via.1a"])


def centroid(boxes):
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
    x = sum((x0 + x1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) / area
    y = sum((y0 + y1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) / area
    return (x, y)
