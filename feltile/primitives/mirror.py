from fractions import Fraction

from feltile import tech
from feltile.cell import Cell
from feltile.primitives.guard import RING, guard_ring
from feltile.primitives.mos import (METAL, STRIP, TRACK_OFFSET, TRACK_PITCH, VIA_END, Drawer, Row,
                                    check_size, implants, track)
from feltile.primitives.pair import GATE_TRACK, JUMPER, MARGIN, unit_layout, via


def check_ratios(ratios):
    if isinstance(ratios, int) and not isinstance(ratios, bool):
        ratios = (ratios,)
    if not isinstance(ratios, (tuple, list)) or not ratios:
        raise ValueError(f"ratios must list one whole number of at least 1 for each output, not {ratios!r}")
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise ValueError(f"every output ratio must be a whole number of at least 1, not {ratio!r}")
    return tuple(ratios)


def unit_sequence(counts):
    """Palindromic unit order for counts (device name to units), each device spread evenly.

    The device with an odd count, if any, takes the middle unit.
    """
    odd = [label for label, units in counts.items() if units % 2]
    if len(odd) > 1:
        given = ", ".join(f"{label} {units}" for label, units in counts.items())
        raise ValueError(f"unit counts {given} give odd counts to {', '.join(odd)}, and only one device can "
                         "take the middle of a palindrome; an even reference_units makes every count even")
    half = sum(counts.values()) // 2
    slots = []
    for order, (label, units) in enumerate(counts.items()):
        share = units // 2
        slots += [(Fraction(2 * index + 1, 2 * share) * half, order, label) for index in range(share)]
    left = [label for _, _, label in sorted(slots)]
    return left + odd + left[::-1]


def centroid_offsets(sequence, reference="REF"):
    """Offset of each device's mean unit position from the reference's, in units."""
    positions = {}
    for index, label in enumerate(sequence):
        positions.setdefault(label, []).append(index)
    means = {label: Fraction(sum(places), len(places)) for label, places in positions.items()}
    return {label: mean - means[reference] for label, mean in means.items()}


def mirror(flavour, w, l, ratios=(4,), unit_fingers=2, reference_units=None, name=None, source=None, body=None):
    """Diode-connected reference REF and outputs of ratios[k] times its units, on one row in one guard ring.

    Each unit has unit_fingers fingers with sources outside, and the unit
    order is a palindrome, so every output shares the reference's centroid.
    Ports are REF, OUT (OUT1, OUT2 ... for several outputs) and the source,
    which is also the ring's net.
    """
    spec = check_size(flavour, w, l)
    if isinstance(unit_fingers, bool) or not isinstance(unit_fingers, int) or unit_fingers < 2 or unit_fingers % 2:
        raise ValueError(f"unit_fingers must be an even whole number of at least 2, not {unit_fingers!r}")
    ratios = check_ratios(ratios)
    outputs = ["OUT"] if len(ratios) == 1 else [f"OUT{number}" for number in range(1, len(ratios) + 1)]
    source = source or ("VSS" if spec["polarity"] == "n" else "VDD")
    body = body or source
    if body != source:
        raise ValueError(f"the mirror's source ({source}) must be its ring's net ({body}): "
                         "the dummies share the diffusion and are tied to the rail")
    if source in ["REF", *outputs]:
        raise ValueError(f"the source can't be named {source}, which is a drain of the mirror")

    # UNIT ORDER
    if reference_units is None:
        reference_units = 1 if all(ratio % 2 == 0 for ratio in ratios) else 2
    if isinstance(reference_units, bool) or not isinstance(reference_units, int) or reference_units < 1:
        raise ValueError(f"reference_units must be a whole number of at least 1, not {reference_units!r}")
    counts = {"REF": reference_units, **{out: ratio * reference_units for out, ratio in zip(outputs, ratios)}}
    sequence = unit_sequence(counts)

    ratio_text = "_".join(str(ratio) for ratio in ratios)
    size_text = f"w{w:g}_l{l:g}_u{unit_fingers}".replace(".", "p")
    name = name or f"mirror_{flavour}_{size_text}_ref{reference_units}_r{ratio_text}"
    cell = Cell(name, ports=["REF", *outputs, source])

    # ROW AND TRACKS
    nets = {label: {"gate": "REF", "drain": label} for label in counts}
    strips, gates, groups = unit_layout(sequence, unit_fingers, source, source, nets)
    groups = [groups[0], (groups[1][0], groups[-2][1]), groups[-1]]
    row = Row(flavour, w, l, strips, gates, groups, source, body, dummy_net=source)
    length = row.length

    order = ["REF", *outputs, source]
    tracks = {net: tech.snap(-TRACK_OFFSET - index * TRACK_PITCH) for index, net in enumerate(order)}
    gate_y = tech.snap(w + GATE_TRACK)

    # RING PLACE
    left = tech.snap(-JUMPER - METAL / 2 - MARGIN)
    right = tech.snap(length + JUMPER + METAL / 2 + MARGIN)
    ring_top = tech.snap(gate_y + METAL / 2 + MARGIN)
    ring_bottom = tech.snap(tracks[source] - METAL / 2 - MARGIN)
    inner = (left, ring_bottom, right, ring_top)

    # DRAW ROW
    drawer = Drawer(cell, row, 0.0, 0.0)
    drawer.draw(tracks, {1: gate_y}, dummy_rail_y=tech.snap(ring_top + RING / 2))
    implants(cell, flavour, (0.0, 0.0, length, w))
    labels = ["dummy"] + [label for label in sequence for _ in range(unit_fingers)] + ["dummy"]
    for index, label in enumerate(labels):
        cell.fingers.setdefault(label, []).append(drawer.gate_box(index))
    for device in row.devices("M"):
        cell.add_device(device)

    # DIODE JUMPER FROM THE GATE TRACK TO THE REF TRACK
    first, last = row.groups[1]
    middle = tech.snap((row.gate_x(first) + tech.snap(row.gate_x(last - 1) + l)) / 2)
    track(cell, tech.snap(-JUMPER - VIA_END), tech.snap(middle + VIA_END), gate_y)
    via(cell, -JUMPER, gate_y)
    via(cell, -JUMPER, tracks["REF"])
    jumper = cell.rect("met1", tech.snap(-JUMPER - METAL / 2), tech.snap(tracks["REF"] - VIA_END),
                       tech.snap(-JUMPER + METAL / 2), tech.snap(gate_y + VIA_END))

    # DRAIN AND SOURCE TRACKS
    spans = {net: [] for net in order}
    for index, net in enumerate(row.strips):
        spans[net].append(tech.snap(row.strip_x(index) + STRIP / 2))
    spans["REF"].append(-JUMPER)
    ring_left, ring_right = tech.snap(left - RING / 2), tech.snap(right + RING / 2)
    spans[source] += [ring_left, ring_right]
    for x in (ring_left, ring_right):
        via(cell, x, tracks[source])
    lines = {net: track(cell, tech.snap(min(xs) - VIA_END), tech.snap(max(xs) + VIA_END), tracks[net])
             for net, xs in spans.items()}

    guard_ring(cell, source, spec["polarity"], inner=inner)
    cell.add_pin("REF", "met1", jumper)
    for out in outputs:
        cell.add_pin(out, "met2", lines[out])
    return cell
