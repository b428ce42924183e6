import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from feltile import tech
from feltile.cell import Cell
from feltile.primitives.capacitor import capacitor, capacitor_array
from feltile.primitives.group import Part, device_group
from feltile.primitives.guard import RING
from feltile.primitives.mirror import mirror
from feltile.primitives.mos import METAL, VIA_END
from feltile.primitives.pair import column_up, pair, via
from feltile.primitives.router import PITCH, route_channel

R = tech.RULES
SIZES = Path(__file__).resolve().parents[2] / "design" / "sizes.toml"
PORTS = ["INM", "INP", "OUT", "EN", "PARK", "IBIAS", "VDD", "VSS"]
CAP_NETS = ["CZ", "OUT", "PB", "ENB", "VSS"]

# FLOORPLAN (um)
BLOCK_GAP = 2.0         # between blocks of one line, so that two n-wells keep 1.27 apart
STAGE_GAP = 2.5         # between stages
STRAP_GAP = 2.0         # widest block to the first strap
CAP_GAP = 4.0           # last strap to the compensation array's ring
KICK_GAP = 3.0          # kick capacitor's plate to the first strap, room for its top plate's via
PIN_LENGTH = 0.5
SPINE = 3.0             # met1 ground spine left of the stack
SPINE_GAP = 1.5         # spine to the stack
TIE = 2.0               # met1 bar from the spine to a ring
WIRE = 0.4              # met3 from a strap to a capacitor
VIA2 = R["via2.1a"]
VIA3 = R["via3.1"]
REPLICA_SHARES = (1, 2, 2)  # the replica diode split over the three nfet groups


@dataclass
class Block:
    cell: Cell
    nets: dict = field(default_factory=dict)
    flip: bool = False
    x: float = 0.0
    y: float = 0.0

    def absolute(self, box):
        x0, y0, x1, y1 = box
        if self.flip:
            y0, y1 = -y1, -y0
        return (tech.snap(x0 + self.x), tech.snap(y0 + self.y), tech.snap(x1 + self.x), tech.snap(y1 + self.y))

    def bbox(self):
        return self.absolute(self.cell.bbox())

    def exits(self):
        """Net and absolute box of each met2 port stub."""
        return [(self.nets.get(pin.name, pin.name), self.absolute(pin.box)) for pin in self.cell.pins
                if pin.layer == "met2"]


# SIZES
def read_sizes(path=SIZES):
    data = tomllib.loads(Path(path).read_text())
    return data["devices"], data["compensation"]


def part(devices, label, name, drain, gate, source, fingers=None):
    """A group part for a schematic device; fingers splits one wide device into parallel fingers."""
    item = devices[name]
    if fingers is None:
        return Part(label, item["model"], item["w"], item["l"], item["mult"], drain, gate, source)
    w = tech.snap(item["w"] / fingers)
    if item["mult"] != 1 or abs(w * fingers - item["w"]) > 1e-9:
        raise ValueError(f"{name} ({item['mult']} of {item['w']} um) does not split into {fingers} equal fingers")
    return Part(label, item["model"], w, item["l"], fingers, drain, gate, source)


def shares(total, weights):
    counts = [total * weight // sum(weights) for weight in weights]
    counts[-1] += total - sum(counts)
    return counts


def halves(devices, name):
    """Two-finger units of a device in a matched row."""
    count = devices[name]["mult"]
    if count % 2:
        raise ValueError(f"{name} has {count} fingers, which is no whole number of two-finger units")
    return count // 2


# BLOCKS
def blocks(devices, compensation):
    """The stages of the floorplan, bottom up, each a line of blocks under a channel and a line above it."""
    size = lambda name: (devices[name]["model"], devices[name]["w"], devices[name]["l"])
    for one, other in (("XA", "XB"), ("XNA", "XNB")):
        if devices[one] != devices[other]:
            raise ValueError(f"{one} and {other} are the two halves of one matched stage and must be equal")
    for name in ("XT", "XP2"):
        if size(name) != size("XBP"):
            raise ValueError(f"{name} must be the unit of XBP to share its row")
    if size("XB1") != size("XB0"):
        raise ValueError("XB1 must be the unit of XB0 to share its row")

    pair_units = devices["XA"]["mult"] // 4
    if devices["XA"]["mult"] % 4 or pair_units % 2:
        raise ValueError(f"the pair's {devices['XA']['mult']} fingers a side don't make four units of even fingers")
    input_pair = pair(*size("XA"), unit_fingers=pair_units, source="TAIL", body="VDD", exit_pitch=PITCH,
                      name="ota_pair")
    load = mirror(*size("XNA"), ratios=(1,), reference_units=halves(devices, "XNA"), exit_pitch=PITCH,
                  name="ota_load")
    pmos = mirror(*size("XBP"), units=(halves(devices, "XT"), halves(devices, "XP2")),
                  reference_units=halves(devices, "XBP"), source="VDD", gates={"OUT2": "G2"}, exit_pitch=PITCH,
                  name="ota_pmos")
    bias = mirror(*size("XB0"), units=(halves(devices, "XB1"),), reference_units=halves(devices, "XB0"),
                  exit_pitch=PITCH, name="ota_bias")

    replica = shares(devices["XRN"]["mult"], REPLICA_SHARES)
    second = device_group([
        part(devices, "N2", "XN2", "OUT", "N1", "S2"),
        part(devices, "S2", "XS2", "S2", "EN", "VSS"),
        part(devices, "RZ", "XRZ", "N1", "VDD", "CZ"),
        part(devices, "CL", "XCL", "N1", "PARK", "NR"),
        part(devices, "CZ", "XCZ", "CZ", "PARK", "NR"),
        Part("RN", *size("XRN"), replica[0], "NR", "NR", "VSS"),
    ], exit_pitch=PITCH, name="ota_second")
    filters = device_group([
        Part("RN", *size("XRN"), replica[1], "NR", "NR", "VSS"),
        part(devices, "RF", "XRF", "PB", "VDD", "PB2"),
        part(devices, "FN", "XFN", "PB", "PARK", "PB2"),
        part(devices, "BS", "XBS", "PB", "EN", "BD"),
    ], exit_pitch=PITCH, name="ota_filter")
    switches = device_group([
        Part("RN", *size("XRN"), replica[2], "NR", "NR", "VSS"),
        part(devices, "KN", "XKN", "ENB", "EN", "VSS"),
        part(devices, "PN", "XPN", "PARKB", "PARK", "VSS"),
    ], exit_pitch=PITCH, name="ota_switch")
    pfets = device_group([
        part(devices, "RP", "XRP", "RS", "PB", "VDD"),
        part(devices, "RS", "XRS", "NR", "PARKB", "RS", fingers=4),
        part(devices, "BU", "XBU", "PB", "EN", "VDD"),
        part(devices, "KP", "XKP", "ENB", "EN", "VDD"),
        part(devices, "FP", "XFP", "PB", "PARKB", "PB2"),
        part(devices, "FU", "XFU", "PB2", "EN", "VDD"),
        part(devices, "PI", "XPI", "PARKB", "PARK", "VDD"),
    ], exit_pitch=PITCH, name="ota_pfets")

    stages = [
        ([Block(input_pair, {"DA": "DA", "DB": "N1", "GA": "INM", "GB": "INP"}), Block(pfets)],
         [Block(load, {"REF": "DA", "OUT": "N1"}),
          Block(pmos, {"REF": "PB", "OUT1": "TAIL", "OUT2": "OUT", "G2": "PB2"})]),
        ([Block(second)], [Block(filters, flip=True)]),
        ([Block(switches)], [Block(bias, {"REF": "IBIAS", "OUT": "BD"})]),
    ]
    cc_units, unit = compensation["cc_units"], compensation["cc_unit_um"]
    compensation_array = capacitor_array({"CZ": cc_units}, unit, unit, bottom="OUT", substrate="VSS", name="ota_cc")
    kick = capacitor(devices["XCK"]["w"], devices["XCK"]["l"], top="PB", bottom="ENB", name="ota_kick")
    return stages, compensation_array, kick


# PLACEMENT
def place(cell, block, prefix):
    """Copy a block into the cell, its own nets kept and its port names mapped."""
    nets = {}
    for device in block.cell.devices:
        terminals = (device.drain, device.gate, device.source, device.body) if hasattr(device, "gate") else (
            device.top, device.bottom)
        nets.update({net: net for net in terminals})
    nets.update(block.nets)
    cell.place(block.cell, block.x, block.y, prefix, nets, block.flip)


def line(blocks):
    """Blocks left to right from x = 0, each on the channel's column grid."""
    x = 0.0
    for block in blocks:
        block.x = 0.0
        left, _, right, _ = block.bbox()
        block.x = column_up(x - left, PITCH)
        x = tech.snap(block.x + right + BLOCK_GAP)
    return x


def ota(sizes=SIZES, name="ota"):
    """The front end's OTA: its stages stacked with a channel in each, straps on the right, then Cc and the kick."""
    devices, compensation = read_sizes(sizes)
    stages, compensation_array, kick = blocks(devices, compensation)
    cell = Cell(name, ports=list(PORTS))

    # COLUMNS
    width = max(line(lower) for lower, upper in stages)
    width = max([width] + [line(upper) for lower, upper in stages])
    channels = []
    for lower, upper in stages:
        nets = {net for block in lower + upper for net, _ in block.exits()}
        channels.append(nets)
    seen = {}
    for nets in channels:
        for net in nets:
            seen[net] = seen.get(net, 0) + 1
    strapped = sorted(net for net, count in seen.items() if count > 1 or net in PORTS or net in CAP_NETS)
    first = column_up(width + STRAP_GAP, PITCH)
    straps = {net: tech.snap(first + index * PITCH) for index, net in enumerate(strapped)}
    x_right = tech.snap(max(straps.values()) + VIA_END + R["m1.2"])
    reach = {net: [] for net in strapped}

    # STAGES AND CHANNELS
    y = 0.0
    for lower, upper in stages:
        for block in lower:
            block.y = 0.0
            block.y = tech.snap(y - block.bbox()[1])
        y_bottom = max(block.bbox()[3] for block in lower)
        bottom = []
        for block in lower:
            place(cell, block, f"{block.cell.name}_")
            for net, box in block.exits():
                if box[3] < y_bottom:
                    cell.rect("met2", box[0], box[3], box[2], y_bottom)
                bottom.append((tech.snap((box[0] + box[2]) / 2), net))
        top = []
        for block in upper:
            block.y = 0.0
            for net, box in block.exits():
                top.append((tech.snap((box[0] + box[2]) / 2), net))
        right = sorted({net for _, net in top + bottom} & set(strapped))
        route = route_channel(cell, top, bottom, y_bottom, pitch=PITCH, right=right, x_right=x_right)
        for block in upper:
            block.y = 0.0
            block.y = tech.snap(route.y_top - block.bbox()[1])
            place(cell, block, f"{block.cell.name}_")
        for net, side, box in route.exits:
            level = tech.snap((box[1] + box[3]) / 2)
            via(cell, straps[net], level)
            reach[net].append(level)
        y = tech.snap(max(block.bbox()[3] for block in upper) + STAGE_GAP)
    stack_top = tech.snap(y - STAGE_GAP)

    # COMPENSATION ARRAY RIGHT OF THE STRAPS
    left, bottom_edge, _, _ = compensation_array.bbox()
    cc = Block(compensation_array, x=tech.snap(max(straps.values()) + CAP_GAP - left), y=tech.snap(-bottom_edge))
    place(cell, cc, "CC_")
    pins = {(pin.name, pin.layer): cc.absolute(pin.box) for pin in compensation_array.pins}
    trunk = pins["CZ", "met4"]
    sheet = pins["OUT", "met3"]
    ring = pins["VSS", "met1"]
    cz_y = tech.snap(trunk[1] + 2.0)
    strap_wire(cell, straps["CZ"], tech.snap((trunk[0] + trunk[2]) / 2), cz_y, reach["CZ"], up=True)
    out_y = tech.snap(cz_y + 2.0)
    strap_wire(cell, straps["OUT"], tech.snap(sheet[0] + 1.0), out_y, reach["OUT"])
    vss_y = tech.snap((ring[1] + ring[3]) / 2)
    strap_wire(cell, straps["VSS"], tech.snap(ring[0] + 1.0), vss_y, reach["VSS"], down=True)

    # KICK CAPACITOR ABOVE THE STACK
    kick_left, kick_bottom, kick_right, _ = kick.bbox()
    plate = Block(kick, x=tech.snap(first - KICK_GAP - 2.5 - kick_right), y=tech.snap(stack_top + STAGE_GAP - kick_bottom))
    place(cell, plate, "CK_")
    pins = {(pin.name, pin.layer): plate.absolute(pin.box) for pin in kick.pins}
    top_plate, bottom_plate = pins["PB", "met4"], pins["ENB", "met3"]
    sheet_right = plate.bbox()[2]
    enb_y = tech.snap(bottom_plate[1] + 4.0)
    strap_wire(cell, straps["ENB"], tech.snap(sheet_right - 1.0), enb_y, reach["ENB"])
    pb_y = tech.snap(top_plate[3] - 4.0)
    pb_x = tech.snap(sheet_right + 2.0)
    cell.rect("met4", tech.snap(top_plate[2] - 1.0), tech.snap(pb_y - WIRE / 2), tech.snap(pb_x + VIA3 / 2 + R["m4.3"]),
              tech.snap(pb_y + WIRE / 2))
    strap_wire(cell, straps["PB"], pb_x, pb_y, reach["PB"], up=True)

    # GROUND SPINE
    # The replica sinks tens of uA in the park, so its ground returns to the VSS pin on wide met1 and not
    # through the channels, whose drop would lift the clamp level.
    top_edge = tech.snap(max(cell.bbox()[3], stack_top) + 1.0)
    spine = (tech.snap(-SPINE_GAP - SPINE), tech.snap(-SPINE_GAP))
    ties = []
    for lower, upper in stages:
        for block in (lower[0], upper[0]):
            ring = [block.absolute(pin.box) for pin in block.cell.pins if pin.layer == "met1" and pin.name == "VSS"]
            if not ring:
                continue
            _, low, _, high = block.bbox()
            middle = tech.snap((low + high) / 2)
            bar = tech.snap(min(TIE, high - low - 2.0) / 2)
            cell.rect("met1", spine[0], tech.snap(middle - bar), tech.snap(ring[0][0] - RING / 2),
                      tech.snap(middle + bar))
            ties.append(tech.snap(middle - bar))
    cell.rect("met1", spine[0], min(ties), spine[1], top_edge)
    cell.add_pin("VSS", "met1", (spine[0], tech.snap(top_edge - PIN_LENGTH), spine[1], top_edge))

    # STRAPS, PORT PINS AND NET LABELS
    for net, x in straps.items():
        ys = reach[net]
        if not ys:
            raise ValueError(f"strap {net} joins nothing")
        high = top_edge if net in PORTS else tech.snap(max(ys) + VIA_END)
        low = tech.snap(min(ys) - VIA_END)
        cell.rect("met2", tech.snap(x - METAL / 2), low, tech.snap(x + METAL / 2), high)
        if net in PORTS and net != "VSS":
            cell.add_pin(net, "met2", (tech.snap(x - METAL / 2), tech.snap(high - PIN_LENGTH),
                                       tech.snap(x + METAL / 2), high))
        else:
            cell.label("met2.label", net, x, tech.snap((low + high) / 2))
    labelled = set(straps)
    for lower, upper in stages:
        for block in lower + upper:
            for net, box in block.exits():
                if net not in labelled:
                    labelled.add(net)
                    cell.label("met2.label", net, tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2))
    return cell


def strap_wire(cell, strap, x, y, reach, up=False, down=False):
    """met3 from a via2 on a strap to x; up ends on a via3 to met4 there, down on a via2 and via to met1."""
    met3_enclosure = tech.snap(VIA2 / 2 + R["via3.5"])
    across = tech.snap(VIA2 / 2 + 0.05)
    along = tech.snap(VIA2 / 2 + R["via2.5"])
    cell.square("via2", strap, y, VIA2)
    cell.rect("met2", tech.snap(strap - across), tech.snap(y - along), tech.snap(strap + across), tech.snap(y + along))
    low, high = sorted((strap, x))
    cell.rect("met3", tech.snap(low - met3_enclosure), tech.snap(y - WIRE / 2), tech.snap(high + met3_enclosure),
              tech.snap(y + WIRE / 2))
    if up:
        cell.square("via3", x, y, VIA3)
        cell.square("met4", x, y, tech.snap(VIA3 + 2 * R["m4.3"]))
    if down:
        cell.square("via2", x, y, VIA2)
        cell.square("met2", x, y, tech.snap(2 * along))
        cell.square("via", x, y, R["via.1a"])
    reach.append(y)
