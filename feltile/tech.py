import os
from pathlib import Path

GRID = 0.005
DBU = 0.001

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
}

# DESIGN RULES (um), named as in the kit's KLayout deck and Magic's rules
RULES = {
    "nwell.1": 0.84,        # width
    "nwell.2a": 1.27,       # spacing
    "difftap.1": 0.15,      # diff and tap width
    "difftap.3": 0.27,      # diff and tap spacing
    "difftap.8": 0.18,      # nwell enclosure of p diff
    "difftap.9": 0.34,      # nwell spacing to n diff
    "difftap.10": 0.18,     # nwell enclosure of n tap
    "difftap.11": 0.13,     # nwell spacing to p tap
    "poly.1a": 0.15,        # width
    "poly.2": 0.21,         # spacing
    "poly.4": 0.075,        # poly spacing to diff
    "poly.7": 0.25,         # diff extension beyond gate
    "poly.8": 0.13,         # gate extension beyond diff
    "licon.1": 0.17,        # size
    "licon.2": 0.17,        # spacing
    "licon.5a": 0.04,       # diff enclosure
    "licon.5c": 0.06,       # diff enclosure, one of two adjacent sides
    "licon.7": 0.12,        # tap enclosure, one of two adjacent sides
    "licon.8": 0.05,        # poly enclosure
    "licon.8a": 0.08,       # poly enclosure, one of two adjacent sides
    "licon.11": 0.055,      # diff contact to gate
    "licon.14": 0.19,       # poly contact to diff
    "licon.15": 0.1,        # npc enclosure of poly contact
    "npc.1": 0.27,          # width
    "li.1": 0.17,           # width
    "li.3": 0.17,           # spacing
    "li.5": 0.08,           # licon enclosure, two adjacent sides
    "li.6": 0.0561,         # area
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "m1.1": 0.14,           # width
    "m1.2": 0.14,           # spacing
    "m1.4": 0.03,           # mcon enclosure
    "m1.5": 0.06,           # mcon enclosure, two adjacent sides
    "m1.6": 0.083,          # area
    "via.1a": 0.15,         # size
    "via.2": 0.17,          # spacing
    "via.4a": 0.055,        # met1 enclosure
    "via.5a": 0.085,        # met1 enclosure, two adjacent sides
    "m2.1": 0.14,           # width
    "m2.2": 0.14,           # spacing
    "m2.4": 0.055,          # via enclosure
    "m2.5": 0.085,          # via enclosure, two adjacent sides
    "m2.6": 0.0676,         # area
    "nsdm.2": 0.38,         # implant width
    "nsdm.1": 0.38,         # implant spacing
    "nsd.5a": 0.125,        # implant enclosure of diff and tap
    "lvtn.1a": 0.38,        # width
    "lvtn.2": 0.38,         # spacing
    "lvtn.4b": 0.18,        # enclosure of gate
    "via2.1a": 0.2,         # size
    "via2.2": 0.2,          # spacing
    "via2.4": 0.04,         # met2 enclosure
    "via2.5": 0.085,        # met3 enclosure, two adjacent sides
    "m3.4": 0.065,          # via2 enclosure
    "m3.1": 0.3,            # width
    "m3.2": 0.3,            # spacing
    "m3.3cd": 0.4,          # spacing to met3 wider than 3 um
    "via3.1": 0.2,          # size
    "via3.2": 0.2,          # spacing
    "via3.4": 0.06,         # met3 enclosure
    "via3.5": 0.09,         # met3 enclosure, two adjacent sides
    "m4.1": 0.3,            # width
    "m4.2": 0.3,            # spacing
    "m4.3": 0.065,          # via3 enclosure
    "m4.4a": 0.24,          # area
    "capm.1": 1.0,          # width
    "capm.2a": 0.84,        # spacing
    "capm.3": 0.14,         # met3 enclosure
    "capm.4": 0.14,         # via3 enclosure
    "capm.5": 0.14,         # spacing to via3 off the capm
    "capm.11": 1.34,        # spacing to unrelated met3 (Magic; the KLayout deck asks 0.5 and 1.2 from the grown plate)
}

# DEVICE FLAVOURS
# polarity, implant of the channel's diffusion, Vt layer, least W and L in um
FLAVOURS = {
    "nfet_01v8": {"polarity": "n", "vt": None, "w_min": 0.42, "l_min": 0.15},
    "pfet_01v8": {"polarity": "p", "vt": None, "w_min": 0.42, "l_min": 0.15},
    "nfet_01v8_lvt": {"polarity": "n", "vt": "lvtn", "w_min": 0.42, "l_min": 0.15},
    "pfet_01v8_lvt": {"polarity": "p", "vt": "lvtn", "w_min": 0.42, "l_min": 0.35},
}

KIT_PREFIX = "sky130_fd_pr__"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise RuntimeError(f"no sky130A under PDK_ROOT ({root})")
    return path


def flavour(name):
    if name not in FLAVOURS:
        known = ", ".join(sorted(FLAVOURS))
        raise ValueError(f"unknown device flavour {name!r}; the generators draw {known}")
    return FLAVOURS[name]


def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 6)
    return round(int(steps + 1) * GRID, 6) if steps > 0 else round(int(steps) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
