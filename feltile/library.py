import argparse
import sys

from feltile.primitives.capacitor import capacitor_array
from feltile.primitives.mirror import mirror
from feltile.primitives.mos import mos_row
from feltile.primitives.pair import pair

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
