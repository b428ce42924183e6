import argparse
import sys

from feltile import tech
from feltile.blocks.frontend import frontend
from feltile.blocks.ota import ota
from feltile.cell import Cell
from feltile.primitives.capacitor import capacitor_array
from feltile.primitives.mirror import mirror
from feltile.primitives.mos import mos_row
from feltile.primitives.pair import pair
from feltile.primitives.router import PITCH, route_channel

EXIT_PIN = 0.5          # pin length at a channel's end


def channel_stage(name="channel_stage", shift=3, lower=None, upper=None, crossed=False):
    """A matched pair under a mirror, their ports joined across a routed channel.

    By default a PMOS input pair sits under its NMOS mirror load, shifted
    shift columns right of the pair, with DA on the diode (net N1) and DB on
    the output.  crossed puts the diode on DB instead.  GA and the pair's
    source leave the channel on the left, GB, OUT and the mirror's source on
    the right.
    """
    lower = lower or pair("pfet_01v8_lvt", w=2.0, l=0.5, unit_fingers=2, source="S", exit_pitch=PITCH)
    upper = upper or mirror("nfet_01v8", w=2.0, l=2.0, ratios=(1,), unit_fingers=2, exit_pitch=PITCH)
    rail, source = upper.ports[-1], lower.ports[-1]
    diode, output = ("DB", "DA") if crossed else ("DA", "DB")
    lower_nets = {diode: "N1", output: "OUT", "GA": "GA", "GB": "GB", source: source}
    upper_nets = {"REF": "N1", "OUT": "OUT", rail: rail}
    cell = Cell(name, ports=list(dict.fromkeys(["GA", "GB", "OUT", source, rail])))
    cell.place(lower, 0.0, 0.0, "P", lower_nets)

    # CHANNEL
    x = tech.snap(shift * PITCH)
    bottom = [(centre(pin), lower_nets[pin.name]) for pin in lower.pins if pin.layer == "met2"]
    top = [(tech.snap(x + centre(pin)), upper_nets[pin.name]) for pin in upper.pins if pin.layer == "met2"]
    route = route_channel(cell, top, bottom, y_bottom=lower.bbox()[3], left=("GA", source),
                          right=("GB", "OUT", rail))
    cell.place(upper, x, tech.snap(route.y_top - upper.bbox()[1]), "M", upper_nets)
    cell.route = route

    for net, side, box in route.exits:
        x0, y0, x1, y1 = box
        end = (x0, y0, tech.snap(x0 + EXIT_PIN), y1) if side == "left" else (tech.snap(x1 - EXIT_PIN), y0, x1, y1)
        cell.add_pin(net, "met1", end)
    return cell


def channel_cross():
    """The stage with its diode on DB, the mirror straight above the pair and its OUT exit on the DB column.

    The drains then cross, each net above the other at one column, and the
    channel needs a dogleg.
    """
    lower = pair("pfet_01v8_lvt", w=2.0, l=0.5, unit_fingers=2, source="S", exit_pitch=PITCH)
    column = next(centre(pin) for pin in lower.pins if pin.name == "DB")
    upper = mirror("nfet_01v8", w=2.0, l=1.25, ratios=(1,), unit_fingers=2, exit_pitch=PITCH,
                   exit_columns={"OUT": column})
    return channel_stage("channel_cross", 0, lower, upper, crossed=True)


def centre(pin):
    return tech.snap((pin.box[0] + pin.box[2]) / 2)


CELLS = {
    "row_nfet": lambda: mos_row("nfet_01v8", w=1.0, l=0.15, fingers=4, name="row_nfet"),
    "row_pfet": lambda: mos_row("pfet_01v8", w=1.0, l=0.15, fingers=4, name="row_pfet"),
    "row_nfet_lvt": lambda: mos_row("nfet_01v8_lvt", w=1.0, l=0.15, fingers=4, name="row_nfet_lvt"),
    "row_pfet_lvt": lambda: mos_row("pfet_01v8_lvt", w=1.0, l=0.35, fingers=4, name="row_pfet_lvt"),
    "pair_nfet": lambda: pair("nfet_01v8", w=1.0, l=0.5, unit_fingers=2, name="pair_nfet"),
    "pair_pfet": lambda: pair("pfet_01v8_lvt", w=2.0, l=0.5, unit_fingers=2, name="pair_pfet"),
    "pair_nfet_min": lambda: pair("nfet_01v8", w=0.42, l=0.15, unit_fingers=2, name="pair_nfet_min"),
    "pair_pfet_min": lambda: pair("pfet_01v8_lvt", w=0.42, l=0.35, unit_fingers=2, name="pair_pfet_min"),
    "pair_pfet_u4": lambda: pair("pfet_01v8", w=3.0, l=1.0, unit_fingers=4, source="VDD", name="pair_pfet_u4"),
    "mirror_nfet": lambda: mirror("nfet_01v8", w=2.0, l=4.0, ratios=(4,), unit_fingers=2, name="mirror_nfet"),
    "mirror_pfet": lambda: mirror("pfet_01v8", w=4.0, l=2.0, ratios=(4,), unit_fingers=2, source="VDD",
                                  name="mirror_pfet"),
    "cap_array": lambda: capacitor_array({"A": 4, "B": 4}, w=5.0, l=5.0, name="cap_array"),
    "cap_array_three": lambda: capacitor_array({"A": 2, "B": 4, "C": 2}, w=4.0, l=4.0, name="cap_array_three"),
    "cap_array_centre": lambda: capacitor_array({"A": 5, "B": 4}, w=3.0, l=3.0, name="cap_array_centre"),
    "cap_bank": lambda: capacitor_array({"RED": 50, "IR": 50}, w=9.85, l=9.85, bottom="OUT", name="cap_bank"),
    "channel_stage": channel_stage,
    "channel_cross": channel_cross,
    "ota": ota,
    "frontend": frontend,
}


def build(folder, names=None):
    written = []
    for name in names or CELLS:
        if name not in CELLS:
            raise KeyError(f"no test cell named {name!r}")
        written.append(CELLS[name]().write(folder))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m feltile.library")
    parser.add_argument("folder", help="build folder, for example build")
    parser.add_argument("cells", nargs="*", help="cell names (default: all)")
    args = parser.parse_args(argv)
    for paths in build(args.folder, args.cells):
        print(paths["gds"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
