import re
import tomllib
from pathlib import Path

from feltile import tech
from feltile.blocks.ota import PORTS as OTA_PORTS, SIZES, Block, ota, place, strap_wire
from feltile.cell import Cell
from feltile.primitives.capacitor import capacitor_array
from feltile.primitives.group import Part, device_group
from feltile.primitives.mos import METAL, VIA_END
from feltile.primitives.pair import column_up
from feltile.primitives.router import PITCH, route_channel
from feltile.xschem import frontend_sheet

R = tech.RULES
PORTS = ["VDD", "VSS", "IN", "OUT", "VREF", "IBIAS", "EN", "RST", "SEL", "PARK"]

# NET CLASSES
DIGITAL = ("EN", "RST", "SEL", "PARK", "ENB", "RSTB", "PARKB", "PARKI", "PARKSW", "SELB", "SR", "SI", "SR_1", "SR_D",
           "SI_1", "SI_D", "GPK_M", "GPK_L", "GSW_M", "GSR_M", "GSI_M")
SENSITIVE = ("IN", "RT", "IT", "OUT", "VREF")

# STRAP COLUMN, LEFT TO RIGHT FROM THE OTA
# The supplies and the bias stand between the OTA's own strap column, whose sensitive straps face this
# edge, and the digital straps.
STRAPS = ("VSS", "IBIAS", "VDD", "EN", "PARKI", "RST", "RSTB", "PARKSW", "SR", "SI", "SEL", "PARK")
WIDE = {"VSS": 2.0, "VDD": 2.0}     # um, supply straps
TOP_PINS = ("IBIAS", "EN", "RST", "SEL", "PARK")
# The supplies reach the top edge on met4 rails over the strap column, clear of the other pins. The replica
# draws tens of uA in the park only, and a lift of the OTA's ground in the park moves the clamp's release
# (a 0.26 um strap of 36 Ohm made start-up at ff, 85 C, 1.62 V exceed 2 us in 2 of 20 samples).
RAILS = {"VSS": (211.2, 214.8), "VDD": (215.8, 219.5)}

# FLOORPLAN (um)
STRAP_GAP = 1.2         # OTA edge to the VSS strap
STRAP_SPACE = 1.0       # between the wide straps and their neighbours
BLOCK_GAP = 2.0         # between groups of one line, so that an n-well keeps 1.27 from the next ring
BUS_PITCH = 1.5         # met3 buses under the switches, as the OTA's pins
BUS = 0.4               # met3 bus width
SWITCH_CLEAR = 1.4      # top bus to the switches' ring
BANK_GAP = 2.0          # switches to the bank's ring
BANK_Y = 4.0            # bank origin, so that both trunks reach the top-plate buses
LOGIC_GAP = 2.0         # bank's ring to the logic
TIE_Y = 100.0           # VSS bar from the strap to the bank's ring
TIE = 2.0
PIN_LENGTH = 0.5
PIN_X = (211.5, 212.5)  # IN and VREF leave to the bottom edge here, left of the switches
VIA2 = R["via2.1a"]
VIA3 = R["via3.1"]


def read_sheet(sizes=SIZES):
    return frontend_sheet(tomllib.loads(Path(sizes).read_text()))


def units(name):
    """Units of a bus of capacitors named like C_RED[49:0]."""
    match = re.fullmatch(r"\w+\[(\d+):(\d+)\]", name)
    if not match:
        return 1
    return abs(int(match[1]) - int(match[2])) + 1


def split(sheet):
    """The schematic's devices as the OTA's nets, the bank's counts, the switches and the logic."""
    ota_nets, bank, switches, logic = None, {}, [], []
    for name, model, nets, w, l in sheet.devices:
        if model == "ota":
            ota_nets = dict(zip(OTA_PORTS, nets))
        elif model == "cap_mim_m3_1":
            top, bottom = nets
            if bottom != "OUT":
                raise ValueError(f"{name}: bank units must have their bottom plates on OUT, not {bottom}")
            bank[top] = bank.get(top, 0) + units(name)
            bank_unit = (w, l)
        elif name.startswith("M"):
            switches.append((name, model, nets, w, l))
        else:
            logic.append((name, model, nets, w, l))
    if ota_nets is None or len(bank) != 2:
        raise ValueError("the schematic must hold one OTA and two banks")
    return ota_nets, bank, bank_unit, switches, logic


def part(name, model, nets, w, l, fingers=1):
    drain, gate, source, _ = nets
    w = tech.snap(w / fingers)
    return Part(name, model, w, l, fingers, drain, gate, source)


def switch_groups(switches):
    """The analog switches, nfets in one ring and the pfet in its own, drains and sources leaving downward.

    The park switch on OUT is split into fingers of the park switch on IN.
    """
    order = ("MPKI", "MSELR", "MTIER", "MRSN", "MSELI", "MTIEI", "MPKO", "MRSP")
    found = {name: item for name, *item in switches}
    if set(found) != set(order):
        raise ValueError(f"the switches are {sorted(found)}, not {sorted(order)}")
    park_in = found["MPKI"][2]
    nfets, pfets = [], []
    for name in order:
        model, nets, w, l = found[name]
        fingers = max(1, round(w / park_in)) if name == "MPKO" else 1
        (pfets if model.startswith("pfet") else nfets).append(part(name, model, nets, w, l, fingers))
    return [Block(device_group(nfets, exit_pitch=PITCH, name="frontend_switches", low=True)),
            Block(device_group(pfets, exit_pitch=PITCH, name="frontend_switch_p", low=True))]


def logic_groups(logic):
    nfets = [part(name, model, nets, w, l) for name, model, nets, w, l in logic if model.startswith("nfet")]
    pfets = [part(name, model, nets, w, l) for name, model, nets, w, l in logic if model.startswith("pfet")]
    return (Block(device_group(nfets, exit_pitch=PITCH, name="frontend_logic_n")),
            Block(device_group(pfets, exit_pitch=PITCH, name="frontend_logic_p"), flip=True))


def line_from(blocks, x):
    """Blocks left to right from x, each on the channels' column grid."""
    for block in blocks:
        block.x = 0.0
        block.x = column_up(x - block.bbox()[0], PITCH)
        x = tech.snap(block.bbox()[2] + BLOCK_GAP)
    return x


def drop(cell, x, top, level):
    """met2 from a port stub's end down to a via2 on a met3 bus."""
    along = tech.snap(VIA2 / 2 + R["via2.5"])
    across = tech.snap(VIA2 / 2 + 0.05)
    cell.rect("met2", tech.snap(x - METAL / 2), tech.snap(level - along), tech.snap(x + METAL / 2), top)
    cell.rect("met2", tech.snap(x - across), tech.snap(level - along), tech.snap(x + across), tech.snap(level + along))
    cell.square("via2", x, level, VIA2)


def bus(cell, x0, x1, level):
    reach = tech.snap(VIA2 / 2 + R["via3.5"])
    return cell.rect("met3", tech.snap(x0 - reach), tech.snap(level - BUS / 2), tech.snap(x1 + reach),
                     tech.snap(level + BUS / 2))


def stack(cell, box, met2=True):
    """met3 over a box with an array of via3 to the met4 above, and of via2 to the met2 below."""
    x0, y0, x1, y1 = box
    cell.rect("met3", x0, y0, x1, y1)
    if met2:
        inset = R["via2.5"]
        cell.cuts("via2", tech.snap(x0 + inset), tech.snap(y0 + inset), tech.snap(x1 - inset), tech.snap(y1 - inset),
                  VIA2, R["via2.2"])
    inset = R["via3.5"]
    cell.cuts("via3", tech.snap(x0 + inset), tech.snap(y0 + inset), tech.snap(x1 - inset), tech.snap(y1 - inset), VIA3,
              R["via3.2"])


def frontend(sizes=SIZES, name="frontend"):
    """The front end: the OTA with a strap column at its pins, the switches below the straps, the bank to the
    right with both top-plate trunks facing the switches, and the phase logic above the bank."""
    ota_nets, counts, unit, switches, logic = split(read_sheet(sizes))
    cell = Cell(name, ports=list(PORTS))
    amplifier = ota(sizes)
    cell.place(amplifier, 0.0, 0.0, "xota_", ota_nets, labels=True)
    edge = amplifier.bbox()[2]
    stubs = {ota_nets[pin.name]: pin.box for pin in amplifier.pins}
    level = lambda net: tech.snap((stubs[net][1] + stubs[net][3]) / 2)

    # STRAP COLUMN
    straps, x = {}, tech.snap(edge + STRAP_GAP)
    for net in STRAPS:
        if net in WIDE:
            straps[net] = tech.snap(x + WIDE[net] / 2)
            x = tech.snap(x + WIDE[net] + STRAP_SPACE)
        else:
            x = column_up(x, PITCH)
            straps[net] = x
            x = tech.snap(x + PITCH + (STRAP_SPACE if net == "IBIAS" else 0.0))
    cell.straps = straps
    reach = {net: [] for net in STRAPS}

    # BUSES UNDER THE SWITCHES
    # The top-plate buses lie below VREF's, away from OUT's, and only analog stubs cross them.
    levels = {net: level(net) for net in ("VREF", "IN", "OUT")}
    levels["RT"] = tech.snap(levels["VREF"] - BUS_PITCH)
    levels["IT"] = tech.snap(levels["RT"] - BUS_PITCH)
    if set(counts) != {"RT", "IT"}:
        raise ValueError(f"the banks are on {sorted(counts)}, not RT and IT")

    # SWITCHES
    groups = switch_groups(switches)
    floor = tech.snap(max(levels.values()) + BUS / 2 + SWITCH_CLEAR)
    right = line_from(groups, tech.snap(max(straps["VDD"] + WIDE["VDD"] / 2, max(PIN_X)) + STRAP_SPACE))
    for block in groups:
        block.y = 0.0
        block.y = tech.snap(floor - block.bbox()[1])
    channel_bottom = max(block.bbox()[3] for block in groups)
    ends = {net: [] for net in levels}
    bottom = []
    for block in groups:
        place(cell, block, f"{block.cell.name}_")
        low = block.bbox()[1]
        for net, box in block.exits():
            middle = tech.snap((box[0] + box[2]) / 2)
            if box[1] <= low + 1e-6:
                drop(cell, middle, box[1], levels[net])
                ends[net].append(middle)
                continue
            if box[3] < channel_bottom:
                cell.rect("met2", box[0], box[3], box[2], channel_bottom)
            bottom.append((middle, net))
    top = [(straps[net], net) for net in ("RST", "RSTB", "PARKSW", "SR", "SI")]
    route = route_channel(cell, top, bottom, channel_bottom, pitch=PITCH, left=("VSS", "VDD"),
                          x_left={net: tech.snap(straps[net] - VIA_END) for net in ("VSS", "VDD")})
    cell.routes = [route]
    for net, side, box in route.exits:
        cell.square("via", straps[net], tech.snap((box[1] + box[3]) / 2), R["via.1a"])
        reach[net].append(tech.snap((box[1] + box[3]) / 2))
    for _, net in top:
        reach[net].append(route.y_top)

    # BANK
    bank = capacitor_array(counts, unit[0], unit[1], bottom="OUT", name="frontend_bank", sides=("left", "left"))
    bank_block = Block(bank, x=0.0, y=BANK_Y)
    bank_block.x = tech.snap(right - BLOCK_GAP + BANK_GAP - bank.bbox()[0])
    place(cell, bank_block, "bank_")
    cell.bank = bank_block
    trunks = {pin.name: bank_block.absolute(pin.box) for pin in bank.pins if pin.layer == "met4"}
    sheet = [bank_block.absolute(pin.box) for pin in bank.pins if pin.name == "OUT"][0]
    for net in ("RT", "IT"):
        x0, y0, x1, y1 = trunks[net]
        middle = tech.snap((x0 + x1) / 2)
        if not y0 + VIA3 / 2 + R["m4.3"] <= levels[net] <= y1 - VIA3 / 2 - R["m4.3"]:
            raise ValueError(f"the {net} trunk ({y0} to {y1} um) misses its bus at {levels[net]} um")
        cell.square("via3", middle, levels[net], VIA3)
        ends[net].append(middle)

    # BUSES
    cell.buses = {}
    for net in ("VREF", "IN", "OUT"):
        ends[net].append(tech.snap(stubs[net][0]))
    ends["OUT"].append(tech.snap(sheet[0] + 0.5))
    for net, xs in ends.items():
        cell.buses[net] = bus(cell, min(xs), max(xs), levels[net])
        cell.label("met3.label", net, tech.snap(min(xs) + 0.3 if net in ("RT", "IT") else max(xs) - 0.3),
                   levels[net])

    # IN AND VREF PINS ON THE BOTTOM EDGE
    for net, x in zip(("IN", "VREF"), PIN_X):
        drop(cell, x, levels[net], levels[net])
        cell.rect("met2", tech.snap(x - METAL / 2), 0.0, tech.snap(x + METAL / 2), levels[net])
        cell.add_pin(net, "met2", (tech.snap(x - METAL / 2), 0.0, tech.snap(x + METAL / 2), PIN_LENGTH))

    # OUT PIN ON THE RIGHT EDGE, ON THE SHEET
    far = bank_block.bbox()[2]
    middle = tech.snap((sheet[1] + bank_block.bbox()[3]) / 2)
    cell.rect("met3", tech.snap(sheet[2] - 1.0), tech.snap(middle - 1.0), far, tech.snap(middle + 1.0))
    cell.add_pin("OUT", "met3", (tech.snap(far - PIN_LENGTH), tech.snap(middle - 1.0), far, tech.snap(middle + 1.0)))

    # LOGIC ABOVE THE BANK
    lower, upper = logic_groups(logic)
    line_from([lower], bank_block.bbox()[0])
    line_from([upper], bank_block.bbox()[0])
    lower.y = 0.0
    lower.y = tech.snap(bank_block.bbox()[3] + LOGIC_GAP - lower.bbox()[1])
    place(cell, lower, "logic_n_")
    logic_bottom = lower.bbox()[3]
    bottom = []
    for net, box in lower.exits():
        if box[3] < logic_bottom:
            cell.rect("met2", box[0], box[3], box[2], logic_bottom)
        bottom.append((tech.snap((box[0] + box[2]) / 2), net))
    upper.y = 0.0
    top = [(tech.snap((box[0] + box[2]) / 2), net) for net, box in upper.exits()]
    leaving = sorted(({net for _, net in top + bottom} & set(STRAPS)))
    logic_route = route_channel(cell, top, bottom, logic_bottom, pitch=PITCH, left=leaving,
                                x_left={net: tech.snap(straps[net] - VIA_END) for net in leaving})
    cell.routes.append(logic_route)
    upper.y = tech.snap(logic_route.y_top - upper.bbox()[1])
    place(cell, upper, "logic_p_")
    for net, side, box in logic_route.exits:
        middle = tech.snap((box[1] + box[3]) / 2)
        cell.square("via", straps[net], middle, R["via.1a"])
        reach[net].append(middle)
    top_edge = max(amplifier.bbox()[3], upper.bbox()[3])

    # OTA'S PORTS TO THE STRAPS
    for net in ("VDD", "IBIAS", "EN", "PARKI"):
        strap_wire(cell, straps[net], tech.snap(stubs[net][0]), level(net), reach[net])
    vss = stubs["VSS"]
    strap_left = tech.snap(straps["VSS"] - WIDE["VSS"] / 2)
    cell.rect("met1", vss[0], vss[1], tech.snap(strap_left + WIDE["VSS"]), vss[3])
    cell.cuts("via", tech.snap(strap_left + 0.1), tech.snap(vss[1] + 0.1), tech.snap(strap_left + WIDE["VSS"] - 0.1),
              tech.snap(vss[3] - 0.1), R["via.1a"], R["via.2"])
    reach["VSS"] += [vss[1], vss[3]]

    # SUPPLY RAILS
    cell.rails = {}
    for net, (x0, x1) in RAILS.items():
        low = vss[1] if net == "VSS" else tech.snap(level("VDD") - 1.0)
        cell.rails[net] = cell.rect("met4", x0, low, x1, top_edge)
        cell.add_pin(net, "met4", (x0, tech.snap(top_edge - PIN_LENGTH), x1, top_edge))
    stack(cell, (strap_left, vss[1], tech.snap(strap_left + WIDE["VSS"]), vss[3]))
    vdd_y = level("VDD")
    cell.rect("met3", tech.snap(stubs["VDD"][2]), tech.snap(vdd_y - 0.6), RAILS["VDD"][0], tech.snap(vdd_y + 0.6))
    stack(cell, (RAILS["VDD"][0], tech.snap(vdd_y - 1.0), RAILS["VDD"][1], tech.snap(vdd_y + 1.0)), met2=False)

    # BANK'S RING TO VSS
    ring_left = bank_block.bbox()[0]
    cell.rect("met1", strap_left, tech.snap(TIE_Y - TIE / 2), tech.snap(ring_left + 0.3), tech.snap(TIE_Y + TIE / 2))
    cell.cuts("via", tech.snap(strap_left + 0.1), tech.snap(TIE_Y - TIE / 2 + 0.1),
              tech.snap(strap_left + WIDE["VSS"] - 0.1), tech.snap(TIE_Y + TIE / 2 - 0.1), R["via.1a"], R["via.2"])
    reach["VSS"] += [tech.snap(TIE_Y - TIE / 2), tech.snap(TIE_Y + TIE / 2)]

    # STRAPS, PINS AND LABELS
    for net in TOP_PINS:
        reach[net].append(top_edge)
    for net, x in straps.items():
        ys = reach[net]
        if len(ys) < 2:
            raise ValueError(f"strap {net} joins only {len(ys)} point")
        half = WIDE.get(net, METAL) / 2
        low = tech.snap(min(ys) - (0 if net in WIDE else VIA_END))
        high = top_edge if net in TOP_PINS else tech.snap(max(ys) + VIA_END)
        if net in WIDE:
            low, high = min(low, tech.snap(min(ys) - VIA_END)), tech.snap(max(ys) + VIA_END)
        cell.rect("met2", tech.snap(x - half), low, tech.snap(x + half), high)
        if net in TOP_PINS:
            cell.add_pin(net, "met2", (tech.snap(x - half), tech.snap(top_edge - PIN_LENGTH), tech.snap(x + half),
                                       top_edge))
        elif net not in RAILS:
            cell.label("met2.label", net, x, tech.snap((low + high) / 2))
    labelled = set(straps) | set(levels)
    for block in (lower, upper, *groups):
        for net, box in block.exits():
            if net not in labelled:
                labelled.add(net)
                cell.label("met2.label", net, tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2))
    return cell
