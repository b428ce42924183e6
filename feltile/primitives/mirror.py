from fractions import Fraction

from feltile import tech
from feltile.cell import Cell
from feltile.primitives.guard import RING, guard_ring
from feltile.primitives.mos import (METAL, STRIP, TRACK_OFFSET, TRACK_PITCH, VIA_END, Drawer, Row,
                                    check_size, implants, track)
from feltile.primitives.pair import EXIT_GAP, EXIT_MARGIN, GATE_TRACK, JUMPER, MARGIN, exit_stub, unit_layout, via
from feltile.primitives.router import check_pitch

R = tech.RULES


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


def mirror(flavour, w, l, ratios=(4,), unit_fingers=2, reference_units=None, name=None, source=None, body=None,
           exit_pitch=None, exit_columns=None, units=None, gates=None):
    """Diode-connected reference REF and outputs of ratios[k] times its units, on one row in one guard ring.

    Each unit has unit_fingers fingers with sources outside, and the unit
    order is a palindrome, so every output shares the reference's centroid.
    Ports are REF, OUT (OUT1, OUT2 ... for several outputs) and the source,
    which is also the ring's net.  units may give each output's unit count
    in place of the ratios.  gates may give an output a gate port of its own
    (a filtered copy of REF's gate, say), which needs exit_pitch.  With
    exit_pitch every port leaves across the bottom of the ring on met2, on
    columns k exit_pitch from the origin.  exit_columns may name the x of an
    output's exit, to meet a partner's pin.
    """
    spec = check_size(flavour, w, l)
    pitch = None if exit_pitch is None else check_pitch(exit_pitch, "exit pitch")
    if isinstance(unit_fingers, bool) or not isinstance(unit_fingers, int) or unit_fingers < 2 or unit_fingers % 2:
        raise ValueError(f"unit_fingers must be an even whole number of at least 2, not {unit_fingers!r}")
    ratios = check_ratios(ratios if units is None else units)
    outputs = ["OUT"] if len(ratios) == 1 else [f"OUT{number}" for number in range(1, len(ratios) + 1)]
    gates = dict(gates or {})
    for out, gate in gates.items():
        if out not in outputs:
            raise ValueError(f"gates names {out}, which is no output of the mirror ({', '.join(outputs)})")
        if not isinstance(gate, str) or gate in ["REF", *outputs]:
            raise ValueError(f"the gate of {out} can't be named {gate!r}")
    if gates and pitch is None:
        raise ValueError("a mirror with outputs on gates of their own needs exit_pitch")
    own_gates = list(dict.fromkeys(gates.values()))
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
    if units is None:
        counts = {"REF": reference_units, **{out: ratio * reference_units for out, ratio in zip(outputs, ratios)}}
    else:
        counts = {"REF": reference_units, **dict(zip(outputs, ratios))}
    sequence = unit_sequence(counts)

    ratio_text = "_".join(str(ratio) for ratio in ratios)
    size_text = f"w{w:g}_l{l:g}_u{unit_fingers}".replace(".", "p")
    name = name or f"mirror_{flavour}_{size_text}_ref{reference_units}_r{ratio_text}"
    cell = Cell(name, ports=["REF", *outputs, *own_gates, source])

    # ROW AND TRACKS
    # Units on REF's gate share one poly bar; with gates of their own every unit has its bar.
    nets = {label: {"gate": gates.get(label, "REF"), "drain": label} for label in counts}
    strips, gate_nets, groups = unit_layout(sequence, unit_fingers, source, source, nets)
    if not gates:
        groups = [groups[0], (groups[1][0], groups[-2][1]), groups[-1]]
    row = Row(flavour, w, l, strips, gate_nets, groups, source, body, dummy_net=source)
    length = row.length

    order = ["REF", *outputs, source]
    tracks = {net: tech.snap(-TRACK_OFFSET - index * TRACK_PITCH) for index, net in enumerate(order)}
    gate_y = tech.snap(w + GATE_TRACK)
    gate_lines = {"REF": gate_y, **{gate: tech.snap(gate_y + (index + 1) * TRACK_PITCH)
                                    for index, gate in enumerate(own_gates)}}
    jumper_x = -pitch if pitch else -JUMPER
    gate_jumpers = {gate: tech.snap(-(index + 2) * pitch) for index, gate in enumerate(own_gates)}
    exit_y = tech.snap(tracks[source] - EXIT_GAP)

    # RING PLACE
    left = tech.snap(min([jumper_x, *gate_jumpers.values()]) - METAL / 2 - MARGIN)
    right = tech.snap(length + JUMPER + METAL / 2 + MARGIN)
    ring_top = tech.snap(max(gate_lines.values()) + METAL / 2 + MARGIN)
    ring_bottom = tech.snap(tracks[source] - METAL / 2 - (EXIT_MARGIN if pitch else MARGIN))
    inner = (left, ring_bottom, right, ring_top)

    # DRAW ROW
    drawer = Drawer(cell, row, 0.0, 0.0)
    reach = {number: gate_lines[gate_nets[first]] for number, (first, _) in enumerate(groups)
             if gate_nets[first] != source}
    drawer.draw(tracks, reach, dummy_rail_y=tech.snap(ring_top + RING / 2))
    implants(cell, flavour, (0.0, 0.0, length, w))
    labels = ["dummy"] + [label for label in sequence for _ in range(unit_fingers)] + ["dummy"]
    for index, label in enumerate(labels):
        cell.fingers.setdefault(label, []).append(drawer.gate_box(index))
    for device in row.devices("M"):
        cell.add_device(device)

    # GATE TRACKS, AND THE DIODE JUMPER FROM REF'S GATE TRACK TO THE REF TRACK
    middles = {}
    for first, last in row.groups[1:-1]:
        middle = tech.snap((row.gate_x(first) + tech.snap(row.gate_x(last - 1) + l)) / 2)
        middles.setdefault(gate_nets[first], []).append(middle)
    for gate, line in gate_lines.items():
        start = jumper_x if gate == "REF" else gate_jumpers[gate]
        track(cell, tech.snap(start - VIA_END), tech.snap(max(middles[gate]) + VIA_END), line)
    via(cell, jumper_x, gate_y)
    via(cell, jumper_x, tracks["REF"])
    jumper_low = exit_y if pitch else tracks["REF"]
    jumper = cell.rect("met1", tech.snap(jumper_x - METAL / 2), tech.snap(jumper_low - VIA_END),
                       tech.snap(jumper_x + METAL / 2), tech.snap(gate_y + VIA_END))

    # DRAIN AND SOURCE TRACKS
    spans = {net: [] for net in order}
    for index, net in enumerate(row.strips):
        spans[net].append(tech.snap(row.strip_x(index) + STRIP / 2))
    spans["REF"].append(jumper_x)
    ring_left, ring_right = tech.snap(left - RING / 2), tech.snap(right + RING / 2)
    spans[source] += [ring_left, ring_right]
    for x in (ring_left, ring_right):
        via(cell, x, tracks[source])
    lines = {net: track(cell, tech.snap(min(xs) - VIA_END), tech.snap(max(xs) + VIA_END), tracks[net])
             for net, xs in spans.items()}

    guard_ring(cell, source, spec["polarity"], inner=inner)
    if not pitch:
        cell.add_pin("REF", "met1", jumper)
        for out in outputs:
            cell.add_pin(out, "met2", lines[out])
        return cell

    # OWN GATES DOWN PAST THE TRACKS
    for gate, x in gate_jumpers.items():
        via(cell, x, gate_lines[gate])
        cell.rect("met1", tech.snap(x - METAL / 2), tech.snap(exit_y - VIA_END), tech.snap(x + METAL / 2),
                  tech.snap(gate_lines[gate] + VIA_END))

    # PORT EXITS
    edge = cell.bbox()[1]
    cell.add_pin("REF", "met2", exit_stub(cell, jumper_x, exit_y, edge))
    for gate, x in gate_jumpers.items():
        cell.add_pin(gate, "met2", exit_stub(cell, x, exit_y, edge))
    taken = set()
    for out in outputs:
        x, riser = riser_column(row, order, out, pitch, taken, (exit_columns or {}).get(out))
        taken.add(x)
        via(cell, riser, tracks[out])
        via(cell, riser, exit_y)
        cell.rect("met1", tech.snap(riser - METAL / 2), tech.snap(exit_y - VIA_END),
                  tech.snap(riser + METAL / 2), tech.snap(tracks[out] + VIA_END))
        if riser != x:
            low, high = sorted((riser, x))
            cell.rect("met2", tech.snap(low - VIA_END), tech.snap(exit_y - METAL / 2),
                      tech.snap(high + VIA_END), tech.snap(exit_y + METAL / 2))
        cell.add_pin(out, "met2", exit_stub(cell, x, exit_y, edge, with_via=riser == x))
    source_x = tech.snap(-(2 + len(own_gates)) * pitch)
    cell.add_pin(source, "met2", exit_stub(cell, source_x, tech.snap(ring_bottom - RING / 2), edge))
    return cell


def riser_column(row, order, net, pitch, taken=(), wanted=None):
    """Column of a port's exit stub and x of the met1 riser from the track of net down past the lower tracks.

    The riser must keep clear of the strips that run down to a lower track,
    and either sit on one of its own net's strips or keep clear of them too,
    because its via would crowd theirs.  Where no column clears them, the
    riser is the own strip nearest the middle, with a met2 jog to its column.
    Columns in taken, and those beside them for a jog, are left alone.  A
    wanted x is taken as it is or refused.
    """
    clear = METAL + R["m1.2"]
    level = order.index(net)
    centres = [tech.snap(row.strip_x(index) + STRIP / 2) for index in range(len(row.strips))]
    own = [x for x, strip in zip(centres, row.strips) if strip == net]
    lower = [x for x, strip in zip(centres, row.strips) if order.index(strip) > level]
    middle = (min(own) + max(own)) / 2

    def fits(x):
        return (min(own) <= x <= max(own) and x not in taken
                and not any(abs(x - other) < clear - 1e-9 for other in lower)
                and not any(1e-9 < abs(x - other) < clear - 1e-9 for other in own))

    if wanted is not None:
        if not tech.on_grid(wanted) or abs(wanted / pitch - round(wanted / pitch)) > 1e-6 or not fits(wanted):
            raise ValueError(f"the {net} exit can't leave at x = {wanted} um: it must be a column of the {pitch} um "
                             "grid under the track, clear of the strips that run past it")
        return wanted, wanted
    columns = range(int(min(own) // pitch), int(max(own) // pitch) + 2)
    for column in sorted(columns, key=lambda index: abs(index * pitch - middle)):
        x = tech.snap(column * pitch)
        if fits(x):
            return x, x
    near = lambda x: any(abs(x - other) < 1.5 * pitch for other in taken)
    for riser in sorted(own, key=lambda x: (abs(x - middle), x)):
        x = tech.snap(round(riser / pitch) * pitch)
        if not near(x):
            return x, riser
    raise ValueError(f"no column of the {pitch} um grid is left for the {net} riser")
