import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from feltile import tech
from feltile.cell import Cell
from feltile.primitives.capacitor import capacitor, capacitor_rows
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

# NET CLASSES
# Straps run in class order toward the bank, and channels keep digital trunks away from sensitive ones.
DIGITAL = ("PARKB", "PARK", "ENB", "EN")
SENSITIVE = ("NR", "N1", "CZ", "S2", "DA", "TAIL", "INP", "INM", "OUT")
APART = [(set(DIGITAL), set(SENSITIVE))]
SEPARATION = 2          # tracks that lie between a digital and a sensitive trunk, at least

# FLOORPLAN (um)
BLOCK_GAP = 2.0         # between blocks of one line, so that two n-wells keep 1.27 apart
STAGE_GAP = 2.5         # between stages
STRAP_GAP = 2.0         # widest block to the first strap
EDGE = 1.5              # last strap to the right edge, where the pins are
KICK_GAP = 3.0          # kick capacitor's plate to the first strap, room for its top plate's via
PIN_LENGTH = 0.5
SPINE = 3.0             # met1 ground spine left of the stack, and the bar along its top
SPINE_GAP = 1.5         # spine to the stack
BAR_GAP = 1.0           # stack to the ground bar
BAND_GAP = 1.0          # ground bar to the capacitors' sheets
TIE = 2.0               # met1 bar from the spine to a ring
WIRE = 0.4              # met3 from a strap to a capacitor
CC_COLUMNS = 6          # Cc units in a row
CC_EXIT_ROW = 1         # row of Cc whose right end faces the straps above the kick
CC_CLEAR = 2.0          # kick's sheet to the Cc wires, beyond the 1.34 of capm to unrelated met3
CC_LEAD = 2.0           # Cc's sheet edge to the via3 of its CZ lead
CC_LEAD_GAP = 1.5       # OUT wire to CZ wire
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
    unit = compensation["cc_unit_um"]
    compensation_array = capacitor_rows(cc_rows(compensation["cc_units"]), unit, unit, top="CZ", bottom="OUT",
                                        name="ota_cc")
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


def strap_order(nets):
    """Straps from the stack to the bank: digital, VDD, bias, VSS, then the sensitive nets beside the pins."""
    missing = {"VDD", "VSS"} - set(nets)
    if missing:
        raise ValueError(f"the strap column needs {' and '.join(sorted(missing))} to shield its classes")
    digital = [net for net in DIGITAL if net in nets]
    sensitive = [net for net in SENSITIVE if net in nets]
    bias = sorted(set(nets) - set(DIGITAL) - set(SENSITIVE) - {"VDD", "VSS"})
    return digital + ["VDD"] + bias + ["VSS"] + sensitive


def cc_rows(units):
    rows = [CC_COLUMNS] * (units // CC_COLUMNS)
    return rows + [units % CC_COLUMNS] if units % CC_COLUMNS else rows


def ota(sizes=SIZES, name="ota"):
    """The front end's OTA: its stages stacked with a channel in each, straps and pins on the right, Cc and the
    kick above."""
    devices, compensation = read_sizes(sizes)
    stages, compensation_array, kick = blocks(devices, compensation)
    cell = Cell(name, ports=list(PORTS))
    cell.routes = []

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
    strapped = strap_order({net for net, count in seen.items() if count > 1 or net in PORTS or net in CAP_NETS})
    first = column_up(width + STRAP_GAP, PITCH)
    straps = {net: tech.snap(first + index * PITCH) for index, net in enumerate(strapped)}
    cell.straps = straps
    ends = {net: tech.snap(x + VIA_END) for net, x in straps.items()}
    edge = tech.snap(max(straps.values()) + EDGE)
    reach = {net: [] for net in strapped}

    # STAGES AND CHANNELS
    y = 0.0
    tops = []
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
        route = route_channel(cell, top, bottom, y_bottom, pitch=PITCH, right=right,
                              x_right={net: ends[net] for net in right}, apart=APART, separation=SEPARATION)
        tops.append(route.y_top)
        cell.routes.append(route)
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

    # GROUND SPINE AND BAR
    # The replica sinks tens of uA in the park, so its ground returns to the VSS pin on wide met1 and not
    # through the channels, whose drop would lift the clamp level.
    spine = (tech.snap(-SPINE_GAP - SPINE), tech.snap(-SPINE_GAP))
    bar = (tech.snap(stack_top + BAR_GAP), tech.snap(stack_top + BAR_GAP + SPINE))
    ties = []
    for lower, upper in stages:
        for block in (lower[0], upper[0]):
            ring = [block.absolute(pin.box) for pin in block.cell.pins if pin.layer == "met1" and pin.name == "VSS"]
            if not ring:
                continue
            _, low, _, high = block.bbox()
            middle = tech.snap((low + high) / 2)
            half = tech.snap(min(TIE, high - low - 2.0) / 2)
            cell.rect("met1", spine[0], tech.snap(middle - half), tech.snap(ring[0][0] - RING / 2),
                      tech.snap(middle + half))
            ties.append(tech.snap(middle - half))
    cell.rect("met1", spine[0], min(ties), spine[1], bar[1])
    cell.rect("met1", spine[0], bar[0], edge, bar[1])
    middle = tech.snap((bar[0] + bar[1]) / 2)
    via(cell, straps["VSS"], middle)
    reach["VSS"].append(middle)
    cell.add_pin("VSS", "met1", (tech.snap(edge - PIN_LENGTH), bar[0], edge, bar[1]))

    # COMPENSATION CAPACITOR AND KICK ABOVE THE STACK
    band = tech.snap(bar[1] + BAND_GAP)
    cc = Block(compensation_array, x=-compensation_array.bbox()[0], y=tech.snap(band - compensation_array.bbox()[1]))
    place(cell, cc, "CC_")
    _, kick_bottom, kick_right, _ = kick.bbox()
    plate = Block(kick, x=tech.snap(first - KICK_GAP - 2.5 - kick_right), y=tech.snap(band - kick_bottom))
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

    # Cc leaves from the right end of its second row, above the kick: OUT on the sheet and CZ on its line.
    row = [cc.absolute(pin.box) for pin in compensation_array.pins if pin.name == "CZ"][CC_EXIT_ROW]
    sheet = [cc.absolute(pin.box) for pin in compensation_array.pins if pin.name == "OUT"][CC_EXIT_ROW]
    cz_y = tech.snap((row[1] + row[3]) / 2)
    out_y = tech.snap(cz_y - CC_LEAD_GAP)
    if out_y - WIRE / 2 < plate.bbox()[3] + CC_CLEAR - 1e-9:
        raise ValueError(f"the kick reaches {plate.bbox()[3]} um, too high for Cc's wires to pass above it")
    strap_wire(cell, straps["OUT"], tech.snap(sheet[2] - 1.0), out_y, reach["OUT"])
    lead = tech.snap(sheet[2] + CC_LEAD)
    cell.rect("met4", row[0], tech.snap(cz_y - WIRE / 2), tech.snap(lead + VIA3 / 2 + R["m4.3"]),
              tech.snap(cz_y + WIRE / 2))
    strap_wire(cell, straps["CZ"], lead, cz_y, reach["CZ"], up=True)

    # PORT PINS ON THE RIGHT EDGE
    # The signal pins sit over the first stage's channel, the bias and supply in the middle and the digital
    # inputs at the top of the stack, away from IN and OUT.
    levels = {"INP": tops[0] + 1.0, "INM": tops[0] + 2.5, "OUT": tops[0] + 4.0, "VDD": tops[1] + 1.0,
              "IBIAS": tops[2] + 1.0, "EN": stack_top - 2.5, "PARK": stack_top - 1.0}
    for net in PORTS:
        if net == "VSS":
            continue
        level = tech.snap(levels[net])
        enclosure = tech.snap(VIA2 / 2 + R["via3.5"])
        strap_wire(cell, straps[net], tech.snap(edge - enclosure), level, reach[net])
        cell.add_pin(net, "met3", (tech.snap(edge - PIN_LENGTH), tech.snap(level - WIRE / 2), edge,
                                   tech.snap(level + WIRE / 2)))

    # STRAPS AND NET LABELS
    for net, x in straps.items():
        ys = reach[net]
        if not ys:
            raise ValueError(f"strap {net} joins nothing")
        low, high = tech.snap(min(ys) - VIA_END), tech.snap(max(ys) + VIA_END)
        cell.rect("met2", tech.snap(x - METAL / 2), low, tech.snap(x + METAL / 2), high)
        if net not in PORTS:
            cell.label("met2.label", net, x, tech.snap((low + high) / 2))
    labelled = set(straps)
    for lower, upper in stages:
        for block in lower + upper:
            for net, box in block.exits():
                if net not in labelled:
                    labelled.add(net)
                    cell.label("met2.label", net, tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2))
    return cell


def strap_wire(cell, strap, x, y, reach, up=False):
    """met3 from a via2 on a strap to x; up ends on a via3 to met4 there."""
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
    reach.append(y)
