from dataclasses import dataclass, field

from feltile import tech
from feltile.cell import Cell, Device

R = tech.RULES

# ROW GEOMETRY (um, from the rules in tech.RULES)
STRIP = 0.29            # source or drain strip between gates: licon 0.17 and 0.06 on each side
CUT = R["licon.1"]
METAL = 0.26            # met1 strips and met2 tracks: a via with 0.055 on each side
VIA_END = 0.16          # met1 past a via's centre at a strip end: half a via and 0.085
TRACK_PITCH = 0.46      # met2 tracks; two facing strips ending on adjacent tracks keep 0.14
TRACK_OFFSET = 0.45     # first track centre from the diffusion edge
BAR_BOTTOM = 0.13       # gate bar above the diffusion (poly.8)
BAR_HEIGHT = 0.36       # licon, 0.08 of poly above and 0.11 below
GATE_CUT = 0.24         # gate licon above the diffusion (Magic: licon.9 + psdm.5a)
CONTACT_TOP = 0.12      # diffusion contacts stop this far below the gate side, to keep li.3
BAR_INSET = 0.10        # gate licons kept in from the bar ends where the bar is wide enough


def check_size(flavour, w, l):
    spec = tech.flavour(flavour)
    for name, value in (("W", w), ("L", l)):
        if not isinstance(value, (int, float)) or value != value:
            raise ValueError(f"{flavour}: {name} must be a number of um, not {value!r}")
        if value <= 0:
            raise ValueError(f"{flavour}: {name} = {value} um is not positive")
        if not tech.on_grid(value):
            raise ValueError(f"{flavour}: {name} = {value} um is off the 5 nm grid")
    if w < spec["w_min"]:
        raise ValueError(f"{flavour}: W = {w} um is below the kit's minimum of {spec['w_min']} um")
    if l < spec["l_min"]:
        raise ValueError(f"{flavour}: L = {l} um is below the kit's minimum of {spec['l_min']} um")
    return spec


@dataclass
class Row:
    """One diffusion of gate fingers, drawn with its gates on the +y side.

    strips holds the net of each source or drain strip, gates the net of each
    finger, and groups the finger ranges that share one poly bar.
    """

    flavour: str
    w: float
    l: float
    strips: list
    gates: list
    groups: list
    source: str
    body: str
    dummy_net: str = None           # gate net of the dummy fingers
    pitch: float = field(init=False)

    def __post_init__(self):
        check_size(self.flavour, self.w, self.l)
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError("a row needs one strip more than it has gates")
        self.pitch = tech.snap(STRIP + self.l)

    @property
    def length(self):
        return tech.snap(len(self.strips) * STRIP + len(self.gates) * self.l)

    def strip_x(self, index):
        return tech.snap(index * self.pitch)

    def gate_x(self, index):
        return tech.snap(index * self.pitch + STRIP)

    def devices(self, prefix):
        found = []
        for index, gate in enumerate(self.gates):
            left, right = self.strips[index], self.strips[index + 1]
            drain, source = (right, left) if left == self.source else (left, right)
            found.append(Device(f"{prefix}{index}", self.flavour, drain, gate, source, self.body,
                                self.w, self.l, dummy=(gate == self.dummy_net)))
        return found


class Drawer:
    """Draws a Row at (x0, y0); flip puts the gates on the -y side."""

    def __init__(self, cell, row, x0, y0, flip=False):
        self.cell, self.row, self.x0, self.y0, self.flip = cell, row, x0, y0, flip

    def y(self, local):
        return tech.snap(self.y0 - local if self.flip else self.y0 + local)

    def rect(self, layer, x0, y0, x1, y1):
        return self.cell.rect(layer, tech.snap(self.x0 + x0), self.y(y0), tech.snap(self.x0 + x1), self.y(y1))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        a, b = sorted((self.y(y0), self.y(y1)))
        return self.cell.cuts(layer, tech.snap(self.x0 + x0), a, tech.snap(self.x0 + x1), b, size, space)

    def local(self, absolute):
        return tech.snap(self.y0 - absolute if self.flip else absolute - self.y0)

    # DIFFUSION AND STRIPS
    def draw(self, strip_tracks, gate_tracks=None, dummy_rail_y=None):
        """Draw the row; strip_tracks maps a strip net to the absolute y of its met2 track.

        gate_tracks maps a group index to the absolute y of its met2 track, and
        dummy_rail_y is where the met1 of dummy gates must reach.  Returns the
        met1 boxes of the gate groups.
        """
        row, w = self.row, self.row.w
        self.rect("diff", 0, 0, row.length, w)
        for index, net in enumerate(row.strips):
            self.strip(index, strip_tracks.get(net))
        pads, self.cut_span = [], []
        for number, (first, last) in enumerate(row.groups):
            track = (gate_tracks or {}).get(number)
            dummy = row.gates[first] == row.dummy_net
            pads.append(self.gate_group(first, last, dummy_rail_y if dummy else track, via=not dummy))
        cover = R["licon.15"]
        self.rect("npc", min(self.cut_span) - cover, w + GATE_CUT - cover,
                  max(self.cut_span) + cover, w + GATE_CUT + CUT + cover)
        return pads

    def strip(self, index, track_y):
        w = self.row.w
        centre = tech.snap(self.row.strip_x(index) + STRIP / 2)
        half = CUT / 2
        low, high = 0.06, tech.snap(w - CONTACT_TOP)
        self.cuts("licon", centre - half, low, centre + half, high, CUT, R["licon.2"])
        count = int((high - low + R["licon.2"]) / (CUT + R["licon.2"]) + 1e-9)
        span = count * CUT + (count - 1) * R["licon.2"]
        first = tech.snap((low + high - span) / 2)
        li_low, li_high = tech.snap(first - R["li.5"]), tech.snap(first + span + R["li.5"])
        li_low = min(li_low, tech.snap(li_high - 0.36))
        self.rect("li", centre - half, li_low, centre + half, li_high)
        # The mcon and licon pitches differ, so at some widths (4 um among them) the mcon column
        # would run past the li. The mcon is kept inside the li.
        low, high = max(low, li_low), min(high, li_high)
        self.cuts("mcon", centre - half, low, centre + half, high, R["ct.1"], R["ct.2"])
        count = int((high - low + R["ct.2"]) / (R["ct.1"] + R["ct.2"]) + 1e-9)
        span = count * R["ct.1"] + (count - 1) * R["ct.2"]
        # The cuts are centred and snapped, so they can sit half a grid step off the middle.
        top = tech.snap_up((low + high + span) / 2 + R["m1.5"] + tech.GRID / 2)
        bottom = -tech.snap_up(-((low + high - span) / 2 - R["m1.5"] - tech.GRID / 2))
        if track_y is not None:
            local = self.local(track_y)
            bottom = min(bottom, tech.snap(local - VIA_END))
            self.via(centre, local)
        self.rect("met1", centre - METAL / 2, bottom, centre + METAL / 2, top)

    def via(self, x, local_y):
        half = R["via.1a"] / 2
        self.rect("via", x - half, local_y - half, x + half, local_y + half)

    # GATES
    def gate_group(self, first, last, reach_y, via=True):
        row, w, l = self.row, self.row.w, self.row.l
        for index in range(first, last):
            x = row.gate_x(index)
            self.rect("poly", x, -R["poly.8"], x + l, w + BAR_BOTTOM)
        left, right = row.gate_x(first), tech.snap(row.gate_x(last - 1) + l)
        spare = tech.snap(CUT + 2 * R["licon.8"] - (right - left))
        if spare > 0:
            grow = tech.snap_up(spare / 2)
            left, right = tech.snap(left - grow), tech.snap(right + grow)
        bar_low, bar_high = tech.snap(w + BAR_BOTTOM), tech.snap(w + BAR_BOTTOM + BAR_HEIGHT)
        self.rect("poly", left, bar_low, right, bar_high)
        cut_low, cut_high = tech.snap(w + GATE_CUT), tech.snap(w + GATE_CUT + CUT)
        inner = BAR_INSET if right - left - 2 * BAR_INSET >= CUT else R["licon.8"]
        count = self.cuts("licon", left + inner, cut_low, right - inner, cut_high, CUT, R["licon.2"])
        span = tech.snap(count * CUT + (count - 1) * R["licon.2"])
        middle = tech.snap((left + right) / 2)
        cut_left = tech.snap(middle - span / 2)
        self.cut_span += [cut_left, tech.snap(cut_left + span)]
        self.rect("li", cut_left - R["li.5"], cut_low - R["li.5"], cut_left + span + R["li.5"], cut_high + R["li.5"])
        self.cuts("mcon", cut_left, cut_low, cut_left + span, cut_high, R["ct.1"], R["ct.2"])
        pad = (tech.snap(cut_left - R["m1.5"]), tech.snap(cut_low - R["m1.5"]),
               tech.snap(cut_left + span + R["m1.5"]), tech.snap(cut_high + R["m1.5"]))
        self.rect("met1", *pad)
        if reach_y is not None:
            local = self.local(reach_y)
            end = tech.snap(local + VIA_END) if via else local
            self.rect("met1", middle - METAL / 2, pad[1], middle + METAL / 2, end)
            if via:
                self.via(middle, local)
        low, high = sorted((self.y(pad[1]), self.y(pad[3])))
        return (tech.snap(self.x0 + pad[0]), low, tech.snap(self.x0 + pad[2]), high)

    def short_dummy(self, gate, strip, pad):
        """Join a dummy's gate pad to the strip beside it on met1, so that the dummy is a shorted device.

        The strip's met1 runs up past the diffusion's gate side to the pad.
        """
        w = self.row.w
        centre = tech.snap(self.row.strip_x(strip) + STRIP / 2)
        low, high = sorted((self.local(pad[1]), self.local(pad[3])))
        self.rect("met1", centre - METAL / 2, tech.snap(w / 2), centre + METAL / 2, high)
        x0, x1 = pad[0] - self.x0, pad[2] - self.x0
        left, right = (centre - METAL / 2, x1) if strip <= gate else (x0, centre + METAL / 2)
        self.rect("met1", tech.snap(left), low, tech.snap(right), high)

    def gate_box(self, index):
        """Channel of one finger, in absolute um."""
        x = tech.snap(self.x0 + self.row.gate_x(index))
        low, high = sorted((self.y(0), self.y(self.row.w)))
        return (x, low, tech.snap(x + self.row.l), high)

    def gate_band(self):
        """Local y of the far edge of the gate bar's metal."""
        return tech.snap(self.row.w + GATE_CUT + CUT + R["m1.5"])


def track(cell, x0, x1, y, metal="met2"):
    half = METAL / 2
    return cell.rect(metal, tech.snap(x0), tech.snap(y - half), tech.snap(x1), tech.snap(y + half))


def implants(cell, flavour, box, grow=R["nsd.5a"]):
    """Source-drain implant and Vt layer over a box of diffusion."""
    spec = tech.flavour(flavour)
    x0, y0, x1, y1 = box
    implant = "nsdm" if spec["polarity"] == "n" else "psdm"
    cell.rect(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if spec["vt"]:
        vt = R["lvtn.4b"]
        cell.rect(spec["vt"], x0 - vt, y0 - vt, x1 + vt, y1 + vt)


def mos_row(flavour="nfet_01v8", w=1.0, l=0.15, fingers=4, name=None, body=None, ring=True):
    """Fingers of one device on one diffusion, alternating source and drain strips.

    Ports are D G S B.  With ring, the row sits in its guard ring (a tap ring
    for nfets, an n-well ring for pfets) and B is the ring's net.
    """
    from feltile.primitives.guard import guard_ring

    spec = check_size(flavour, w, l)
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    body = body or ("VSS" if spec["polarity"] == "n" else "VDD")
    name = name or f"row_{flavour}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    cell = Cell(name, ports=["D", "G", "S", body])
    strips = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    row = Row(flavour, w, l, strips, ["G"] * fingers, [(0, fingers)], "S", body)

    tracks = {"D": -TRACK_OFFSET, "S": -(TRACK_OFFSET + TRACK_PITCH)}
    drawer = Drawer(cell, row, 0.0, 0.0)
    (pad,) = drawer.draw(tracks)
    x0, x1 = -0.05, tech.snap(row.length + 0.05)
    d_track = track(cell, x0, x1, tracks["D"])
    s_track = track(cell, x0, x1, tracks["S"])
    implants(cell, flavour, (0.0, 0.0, row.length, w))
    for device in row.devices("M"):
        cell.add_device(device)

    cell.add_pin("G", "met1", pad)
    cell.add_pin("D", "met2", d_track)
    cell.add_pin("S", "met2", s_track)
    if ring:
        guard_ring(cell, body, spec["polarity"], margin=0.4)
    return cell
