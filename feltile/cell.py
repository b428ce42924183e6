import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from feltile import tech


@dataclass
class Pin:
    name: str
    layer: str
    box: tuple          # x0, y0, x1, y1 in um
    direction: str = "inout"

    def as_dict(self):
        return {"name": self.name, "layer": self.layer, "box": list(self.box), "direction": self.direction}


@dataclass
class Device:
    name: str
    model: str          # kit device name without the kit prefix
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    dummy: bool = False

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} "
                f"{tech.KIT_PREFIX}{self.model} W={self.w:g} L={self.l:g}")


@dataclass
class Capacitor:
    name: str
    model: str          # kit device name without the kit prefix
    top: str
    bottom: str
    w: float
    l: float
    dummy: bool = False

    def line(self):
        return f"X{self.name} {self.top} {self.bottom} {tech.KIT_PREFIX}{self.model} W={self.w:g} L={self.l:g}"


@dataclass
class Cell:
    """A klayout.db cell with its subcircuit and its pins."""

    name: str
    ports: list = field(default_factory=list)
    layout: db.Layout = None
    top: db.Cell = None
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    fingers: dict = field(default_factory=dict)     # device label to its gate boxes, for the tests
    units: dict = field(default_factory=dict)       # capacitor net to its capm boxes, for the tests

    def __post_init__(self):
        if self.layout is None:
            self.layout = db.Layout()
            self.layout.dbu = tech.DBU
        if self.top is None:
            self.top = self.layout.create_cell(self.name)

    # DRAWING
    def layer(self, name):
        number, purpose = tech.LAYERS[name]
        return self.layout.layer(number, purpose)

    def rect(self, layer, x0, y0, x1, y1):
        xs = sorted((x0, x1))
        ys = sorted((y0, y1))
        for value in (*xs, *ys):
            if not tech.on_grid(value):
                raise ValueError(f"{self.name}: {layer} edge at {value:.6f} um is off the 5 nm grid")
        if xs[1] - xs[0] <= 0 or ys[1] - ys[0] <= 0:
            raise ValueError(f"{self.name}: empty {layer} box at ({xs[0]}, {ys[0]})")
        box = db.Box(*(int(round(v / tech.DBU)) for v in (xs[0], ys[0], xs[1], ys[1])))
        self.top.shapes(self.layer(layer)).insert(box)
        return (xs[0], ys[0], xs[1], ys[1])

    def square(self, layer, x, y, size):
        """A square of size um centred on (x, y), such as one via."""
        half = size / 2
        return self.rect(layer, tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in a box; at least one cut must fit."""
        pitch = size + space
        columns = int(math.floor((x1 - x0 + space) / pitch + 1e-9))
        rows = int(math.floor((y1 - y0 + space) / pitch + 1e-9))
        if columns < 1 or rows < 1:
            raise ValueError(f"{self.name}: no {layer} cut fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
        left = tech.snap((x0 + x1 - columns * pitch + space) / 2)
        bottom = tech.snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = tech.snap(left + column * pitch)
                y = tech.snap(bottom + row * pitch)
                self.rect(layer, x, y, tech.snap(x + size), tech.snap(y + size))
        return columns * rows

    def label(self, layer, text, x, y):
        trans = db.DTrans(db.DVector(x, y))
        self.top.shapes(self.layer(layer)).insert(db.DText(text, trans))

    def add_pin(self, name, metal, box, direction="inout"):
        """Pin shape, label and pin record on a metal ("li", "met1" ...)."""
        x0, y0, x1, y1 = box
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        self.label(f"{metal}.label", name, tech.snap((x0 + x1) / 2), tech.snap((y0 + y1) / 2))
        self.pins.append(Pin(name, metal, tuple(box), direction))

    def add_device(self, device):
        self.devices.append(device)

    def place(self, other, x, y, prefix, nets=None, flip=False, labels=False):
        """Copy another cell's drawing moved by (x, y) um, with its devices renamed and their nets mapped.

        flip mirrors the drawing in y before the move.  Pin shapes stay
        behind, so that the ports are this cell's own, and so do labels unless
        labels is set, which copies them with their nets mapped.  A net that
        nets does not map takes the prefix.
        """
        for value in (x, y):
            if not tech.on_grid(value):
                raise ValueError(f"{self.name}: {other.name} placed at {value} um, off the 5 nm grid")
        dx, dy = int(round(x / tech.DBU)), int(round(y / tech.DBU))
        shift = db.Trans(db.Trans.M0, dx, dy) if flip else db.Trans(dx, dy)
        marks = {pair for name, pair in tech.LAYERS.items() if name.endswith((".label", ".pin"))}
        nets = nets or {}
        rename = lambda net: nets.get(net, f"{prefix}{net}")
        texts = {pair for name, pair in tech.LAYERS.items() if name.endswith(".label")}
        for index in other.layout.layer_indexes():
            info = other.layout.get_info(index)
            target = self.top.shapes(self.layout.layer(info.layer, info.datatype))
            if labels and (info.layer, info.datatype) in texts:
                for shape in other.top.shapes(index).each():
                    if shape.is_text():
                        text = shape.text.transformed(shift)
                        text.string = rename(text.string)
                        target.insert(text)
                continue
            if (info.layer, info.datatype) in marks:
                continue
            target.insert(other.top.shapes(index), shift)
        for device in other.devices:
            if isinstance(device, Device):
                moved = replace(device, name=f"{prefix}{device.name}", drain=rename(device.drain),
                                gate=rename(device.gate), source=rename(device.source), body=rename(device.body))
            else:
                moved = replace(device, name=f"{prefix}{device.name}", top=rename(device.top),
                                bottom=rename(device.bottom))
            self.add_device(moved)

    def bbox(self):
        box = self.top.dbbox()
        return (box.left, box.bottom, box.right, box.top)

    # VIEWS
    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def pin_data(self):
        return {"cell": self.name, "written_by": "feltile, from the layout generator",
                "ports": list(self.ports), "pins": [pin.as_dict() for pin in self.pins]}

    def write(self, build):
        build = Path(build)
        paths = {"gds": build / "gds" / f"{self.name}.gds",
                 "netlist": build / "netlist" / f"{self.name}.spice",
                 "pins": build / "pins" / f"{self.name}.json"}
        for path in paths.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(paths["gds"]))
        paths["netlist"].write_text(f"* {self.name}, written by feltile from the layout generator\n" + self.subckt())
        paths["pins"].write_text(json.dumps(self.pin_data(), indent=1) + "\n")
        return paths
