from dataclasses import dataclass

from feltile import tech
from feltile.cell import Cell
from feltile.primitives.guard import RING, guard_ring
from feltile.primitives.mos import METAL, STRIP, TRACK_OFFSET, TRACK_PITCH, VIA_END, Drawer, Row, check_size, implants
from feltile.primitives.pair import EXIT_GAP, EXIT_MARGIN, MARGIN, column_up, exit_stub, via
from feltile.primitives.router import check_pitch

R = tech.RULES

# GROUP GEOMETRY (um)
RISER_CLEAR = 0.50      # diffusion end to the first riser column
PART_GAP = 1.20         # last riser to the next part's diffusion, room for implants and the Vt layer
GATE_BAND = 0.47        # top of a gate pad above its diffusion


@dataclass
class Part:
    """One device of a group: fingers on one diffusion, sources on the even strips."""

    label: str
    flavour: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str


def check_parts(parts):
    if not parts:
        raise ValueError("a group needs at least one part")
    labels = [part.label for part in parts]
    if len(set(labels)) != len(labels):
        raise ValueError(f"part labels repeat in {', '.join(labels)}")
    polarities = {tech.flavour(part.flavour)["polarity"] for part in parts}
    if len(polarities) != 1:
        raise ValueError("a group holds nfets or pfets, not both, because they share one guard ring")
    for part in parts:
        check_size(part.flavour, part.w, part.l)
        if isinstance(part.fingers, bool) or not isinstance(part.fingers, int) or part.fingers < 1:
            raise ValueError(f"{part.label}: fingers must be a whole number of at least 1, not {part.fingers!r}")
        if part.drain == part.source:
            raise ValueError(f"{part.label}: drain and source are both {part.drain}")
    return polarities.pop()


def device_group(parts, body=None, exit_pitch=None, name="group", ring=True, low=False):
    """Plain devices side by side in one guard ring, every net leaving across the top of the ring on met2.

    Each part is one diffusion with its gate pad above and a drain and a
    source track below.  The tracks rise on met1 risers beyond the part's
    end, and the gate leaves from its pad, each on a column k exit_pitch
    from the origin.  With low the drains and sources leave across the
    bottom of the ring instead, and only the gates and the ring's net across
    the top.  The ring's net (body) leaves on column 0; without the ring the
    body is left to the substrate or the well around the group.
    """
    polarity = check_parts(parts)
    pitch = check_pitch(exit_pitch or TRACK_PITCH, "exit pitch")
    body = body or ("VSS" if polarity == "n" else "VDD")
    nets = [net for part in parts for net in (part.drain, part.gate, part.source)]
    cell = Cell(name, ports=list(dict.fromkeys([*nets, body])))

    drain_y, source_y = -TRACK_OFFSET, tech.snap(-TRACK_OFFSET - TRACK_PITCH)
    ring_bottom = tech.snap(source_y - METAL / 2 - (EXIT_MARGIN if low else MARGIN))
    exit_y = tech.snap(max(part.w for part in parts) + GATE_BAND + EXIT_GAP)
    low_y = tech.snap(source_y - EXIT_GAP)
    exits = []
    x0 = tech.snap(2 * pitch)
    right = x0
    for part in parts:
        strips = [part.source if index % 2 == 0 else part.drain for index in range(part.fingers + 1)]
        row = Row(part.flavour, part.w, part.l, strips, [part.gate] * part.fingers, [(0, part.fingers)],
                  part.source, body)
        drawer = Drawer(cell, row, x0, 0.0)
        (pad,) = drawer.draw({part.drain: drain_y, part.source: source_y})
        implants(cell, part.flavour, (x0, 0.0, tech.snap(x0 + row.length), part.w))
        for index in range(part.fingers):
            cell.fingers.setdefault(part.label, []).append(drawer.gate_box(index))
        for device in row.devices(f"{part.label}_"):
            cell.add_device(device)

        # TRACKS AND RISERS
        drain_x = column_up(x0 + row.length + RISER_CLEAR, pitch)
        source_x = tech.snap(drain_x + pitch)
        for net, y, riser in ((part.drain, drain_y, drain_x), (part.source, source_y, source_x)):
            centres = [tech.snap(x0 + row.strip_x(index) + STRIP / 2) for index, strip in enumerate(strips)
                       if strip == net]
            cell.rect("met2", tech.snap(min(centres) - VIA_END), tech.snap(y - METAL / 2),
                      tech.snap(riser + VIA_END), tech.snap(y + METAL / 2))
            end = low_y if low else exit_y
            via(cell, riser, y)
            via(cell, riser, end)
            reach = sorted((y, end))
            cell.rect("met1", tech.snap(riser - METAL / 2), tech.snap(reach[0] - VIA_END),
                      tech.snap(riser + METAL / 2), tech.snap(reach[1] + VIA_END))
            exits.append((net, riser, end, True))

        # SOURCES ON THE RING'S NET RUN STRAIGHT DOWN INTO IT
        if part.source == body:
            for index, strip in enumerate(strips):
                if strip == part.source:
                    centre = tech.snap(x0 + row.strip_x(index) + STRIP / 2)
                    cell.rect("met1", tech.snap(centre - METAL / 2), tech.snap(ring_bottom - RING / 2),
                              tech.snap(centre + METAL / 2), tech.snap(source_y - VIA_END))

        # GATE EXIT FROM ITS PAD
        middle = (pad[0] + pad[2]) / 2
        gate_x = tech.snap(round(middle / pitch) * pitch)
        cell.rect("met1", min(pad[0], tech.snap(gate_x - METAL / 2)), pad[1],
                  max(pad[2], tech.snap(gate_x + METAL / 2)), pad[3])
        gate_y = tech.snap((pad[1] + pad[3]) / 2)
        cell.square("met1", gate_x, gate_y, tech.snap(R["via.1a"] + 2 * R["via.5a"]))
        exits.append((part.gate, gate_x, gate_y, True))
        right = source_x
        x0 = column_up(source_x + PART_GAP, pitch)

    # RING AND EXITS
    inner = (tech.snap(-METAL / 2 - MARGIN), ring_bottom, tech.snap(right + METAL / 2 + MARGIN),
             tech.snap(exit_y - EXIT_GAP + METAL / 2 + EXIT_MARGIN))
    if ring:
        guard_ring(cell, body, polarity, inner=inner)
    _, floor, _, edge = cell.bbox()
    for net, x, y, with_via in exits:
        cell.add_pin(net, "met2", exit_stub(cell, x, y, floor if y < 0 else edge, with_via=with_via))
    if ring:
        cell.add_pin(body, "met2", exit_stub(cell, 0.0, tech.snap(inner[3] + RING / 2), edge))
    return cell
