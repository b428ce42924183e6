import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from feltile import tech

EXPECT = Path("views/layout.toml")

# TRACED STACK
DRAWN = ["nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
         "met4", "capm", "nsdm", "psdm"]
METALS = ["li", "met1", "met2", "met3", "met4"]
JOINS = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3_metal"),
         ("via3_metal", "met4"), ("capm", "via3_cap"), ("via3_cap", "met4")]

# EXPECTATION KEYS
CELL_KEYS = {"p_tap_rings": int, "n_tap_rings": int, "nfet_gates": int, "pfet_gates": int, "matched": bool,
             "dummy_gates": int}
ARRAY_KEYS = {"units": dict, "dummy_units": int, "centroids": list}

RING_OF = {"nfet": "p-tap", "pfet": "n-tap"}


class QueryError(Exception):
    """A check that can't run."""


@dataclass
class Finding:
    cell: str
    ok: bool
    text: str

    def line(self):
        return f"{self.cell}: {'ok' if self.ok else 'MISS'} {self.text}"


@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    holes: list
    net: int = None


@dataclass
class Gate:
    kind: str
    polygon: db.Polygon
    net: int = None                                 # of the poly
    strips: set = field(default_factory=set)        # nets of the diffusion on either side
    ring: Ring = None                               # innermost ring of the right type around it

    @property
    def dummy(self):
        return (self.ring is not None and self.net is not None and self.strips == {self.net}
                and self.net == self.ring.net)


@dataclass
class Unit:
    box: db.Box
    top: int                # net of the capm
    bottom: int             # net of the met3 under it
    sheet: int              # index of that met3 polygon


# READING
def um(value, dbu):
    """A length in database units as um, with at least three decimals."""
    exact = Fraction(value) * Fraction(str(dbu))
    if exact == 0:
        return "0.000"
    text = f"{float(exact):.6f}".rstrip("0")
    return text + "0" * max(0, 3 - len(text.split(".")[1]))


def where(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def inside_point(polygon):
    """A point inside a polygon, for probing its net."""
    for piece in polygon.decompose_convex():
        box = piece.bbox()
        point = box.center()
        if piece.inside(point) and box.width() > 1 and box.height() > 1:
            return point
    raise QueryError(f"no probe point inside the shape at {polygon.bbox()}")


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise QueryError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0].split(" in Layout.read")[0]
        raise QueryError(f"can't read {path} as GDS: {reason}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise QueryError(f"{path} holds {len(tops)} top cells, not one")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


class Extraction:
    """Nets of one flattened cell, traced from diffusion, tap and capm up to met4."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.flat = {name: self.drawn(name) for name in DRAWN}
        for metal in METALS:
            self.flat[metal] = self.flat[metal] + self.drawn(f"{metal}.pin")

        # NET LAYERS
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1
        self.nets = {name: self.net_layer(name) for name in DRAWN if name not in METALS}
        for metal in METALS:
            joined = self.net_layer(metal, f"{metal}.drawn") + self.net_layer(f"{metal}.pin")
            self.l2n.register(joined, metal)
            self.nets[metal] = joined
        derived = {"sd": self.nets["diff"] - self.nets["poly"],
                   "via3_cap": self.nets["via3"] & self.nets["capm"],
                   "via3_metal": self.nets["via3"] - self.nets["capm"]}
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.nets[name] = region
        for lower, upper in JOINS:
            self.l2n.connect(self.nets[lower], self.nets[upper])
        for name in ("sd", "tap", "poly", "capm", *METALS):
            self.l2n.connect(self.nets[name])
        self.l2n.extract_netlist()
        self.read_labels()

    def drawn(self, name):
        index = self.layout.find_layer(*tech.LAYERS[name])
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))

    def net_layer(self, name, title=None):
        index = self.layout.find_layer(*tech.LAYERS[name])
        title = title or name
        return self.l2n.make_layer(title) if index is None else self.l2n.make_layer(index, title)

    def probe(self, layer, point):
        net = self.l2n.probe_net(self.nets[layer], point)
        return None if net is None else net.cluster_id

    def at(self, point):
        return where(point, self.dbu)

    # LABELS
    def read_labels(self):
        self.names, self.named, self.label_misses = {}, {}, []
        for metal in METALS:
            for purpose in ("label", "pin"):
                index = self.layout.find_layer(*tech.LAYERS[f"{metal}.{purpose}"])
                if index is None:
                    continue
                for shape in self.top.shapes(index).each():
                    if not shape.is_text():
                        continue
                    point = db.Point(shape.text_pos.x, shape.text_pos.y)
                    net = self.probe(metal, point)
                    if net is None:
                        self.label_misses.append(f"label {shape.text_string} at {self.at(point)} lies on no {metal}")
                        continue
                    self.names.setdefault(net, set()).add(shape.text_string)
                    self.named.setdefault(shape.text_string, set()).add(net)
        for net, names in self.names.items():
            if len(names) > 1:
                self.label_misses.append(f"labels {', '.join(sorted(names))} name one net")

    def name(self, net):
        names = self.names.get(net)
        return None if not names else ",".join(sorted(names))

    # RINGS AND GATES
    def rings(self):
        found, misses = [], []
        for polygon in self.flat["tap"].merged().each():
            shape = db.Region(polygon)
            in_well = not (shape & self.flat["nwell"]).is_empty()
            if (shape - self.flat["psdm"]).is_empty() and not in_well:
                kind = "p-tap"
            elif (shape - self.flat["nsdm"]).is_empty() and (shape - self.flat["nwell"]).is_empty():
                kind = "n-tap"
            else:
                misses.append(f"tap at {self.at(polygon.bbox().center())} is neither p-tap (psdm, off the nwell) "
                              "nor n-tap (nsdm, in the nwell)")
                continue
            if polygon.holes() == 0:
                continue
            holes = [db.Region(db.Polygon(list(polygon.each_point_hole(hole)))) for hole in range(polygon.holes())]
            found.append(Ring(kind, polygon, holes, self.probe("tap", inside_point(polygon))))
        return found, misses

    def gates(self, rings):
        found, misses = [], []
        for polygon in (self.flat["poly"] & self.flat["diff"]).merged().each():
            shape = db.Region(polygon)
            if (shape & self.flat["nwell"]).is_empty():
                kind = "nfet"
            elif (shape - self.flat["nwell"]).is_empty():
                kind = "pfet"
            else:
                misses.append(f"gate at {self.at(polygon.bbox().center())} straddles the nwell edge")
                continue
            gate = Gate(kind, polygon, self.probe("poly", inside_point(polygon)))
            for edge in polygon.each_edge():
                for point in outside_points(polygon, edge):
                    net = self.probe("sd", point)
                    if net is not None:
                        gate.strips.add(net)
            around = [(hole.area(), ring) for ring in rings if ring.kind == RING_OF[kind]
                      for hole in ring.holes if (shape - hole).is_empty()]
            if around:
                gate.ring = min(around, key=lambda pair: pair[0])[1]
            found.append(gate)
        return found, misses

    def diffusions(self, gates):
        """Gates of each diffusion, in order along its longer side."""
        rows = []
        for polygon in self.flat["diff"].merged().each():
            wide = polygon.bbox().width() >= polygon.bbox().height()
            members = [gate for gate in gates if polygon.inside(inside_point(gate.polygon))]

            def along(gate):
                centre = gate.polygon.bbox().center()
                return centre.x if wide else centre.y

            if members:
                rows.append((polygon, sorted(members, key=along)))
        return rows

    # CAPACITOR UNITS
    def units(self):
        found, misses = [], []
        sheets = list(self.flat["met3"].merged().each())
        for polygon in self.flat["capm"].merged().each():
            box = polygon.bbox()
            if not polygon.is_box():
                misses.append(f"capm at {self.at(box.center())} is not a rectangle, so it is not a unit")
                continue
            centre = box.center()
            sheet = next((index for index, sheet in enumerate(sheets) if sheet.inside(centre)), None)
            if sheet is None:
                misses.append(f"unit at {self.at(centre)} has no met3 bottom plate under it")
                continue
            found.append(Unit(box, self.probe("capm", centre), self.probe("met3", centre), sheet))
        return found, misses


def outside_points(polygon, edge):
    """Points one database unit beyond the middle of an edge, on the side away from the polygon."""
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    dx, dy = edge.dx(), edge.dy()
    step = db.Vector((dy > 0) - (dy < 0), (dx < 0) - (dx > 0))
    return [point for point in (middle + step, middle - step) if not polygon.inside(point)]


def centroid(boxes):
    """Area-weighted centroid of boxes in database units, exact."""
    area = sum(box.area() for box in boxes)
    x = sum(Fraction(box.left + box.right, 2) * box.area() for box in boxes) / area
    y = sum(Fraction(box.bottom + box.top, 2) * box.area() for box in boxes) / area
    return (x, y)


# EXPECTATION
def load_expectation(path):
    path = Path(path)
    if not path.is_file():
        raise QueryError(f"no such file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise QueryError(f"can't parse {path}: {error}") from None
    for cell, table in data.items():
        check_entry(cell, table, path)
    return data


def check_entry(cell, table, path):
    if not isinstance(table, dict):
        raise QueryError(f"{path}: {cell} is not a table")
    known = {**CELL_KEYS, **ARRAY_KEYS}
    for key in table:
        if key not in known:
            raise QueryError(f"{path}: {cell} has an unknown key {key}")
    for key in CELL_KEYS:
        if key not in table:
            raise QueryError(f"{path}: {cell} lacks {key}")
    array = [key for key in ARRAY_KEYS if key in table]
    if array and len(array) != len(ARRAY_KEYS):
        raise QueryError(f"{path}: {cell} must give all of {', '.join(ARRAY_KEYS)} or none")
    for key, value in table.items():
        kind = known[key]
        if type(value) is not kind or (kind is int and value < 0):
            raise QueryError(f"{path}: {cell}.{key} = {value!r} is not a {'count' if kind is int else kind.__name__}")
    if array:
        for net, count in table["units"].items():
            if type(count) is not int or count < 1:
                raise QueryError(f"{path}: {cell}.units.{net} = {count!r} is not a count of at least one")
        pair = table["centroids"]
        if len(pair) != 2 or len(set(pair)) != 2 or not all(isinstance(net, str) for net in pair):
            raise QueryError(f"{path}: {cell}.centroids must name two different nets")


# CHECKS
def query(path, expectation):
    """Findings for one GDS against the expectation (a dict of cell tables)."""
    name = Path(path).stem
    try:
        layout, top = read_layout(path)
        name = top.name
        if name not in expectation:
            raise QueryError(f"cell {name} is not in the expectation")
        return check_cell(name, Extraction(layout, top), expectation[name])
    except QueryError as error:
        return [Finding(name, False, str(error))]
    except Exception as error:
        return [Finding(name, False, f"query crashed: {type(error).__name__}: {error}")]


def check_cell(name, extraction, expect):
    findings = [Finding(name, False, text) for text in extraction.label_misses]

    def count(what, found, wanted):
        text = f"{what}: {found}" if found == wanted else f"{what}: {found}, expected {wanted}"
        findings.append(Finding(name, found == wanted, text))

    # RINGS
    rings, misses = extraction.rings()
    findings += [Finding(name, False, text) for text in misses]
    for kind in ("p-tap", "n-tap"):
        count(f"closed {kind} rings", sum(ring.kind == kind for ring in rings), expect[f"{kind[0]}_tap_rings"])
    for ring in rings:
        label = extraction.name(ring.net)
        place = extraction.at(ring.polygon.bbox().center())
        findings.append(Finding(name, label is not None, f"{ring.kind} ring at {place} on net {label}" if label else
                                f"{ring.kind} ring at {place} is on a net with no label"))

    # GATES
    gates, misses = extraction.gates(rings)
    findings += [Finding(name, False, text) for text in misses]
    for kind, ring in RING_OF.items():
        own = [gate for gate in gates if gate.kind == kind]
        count(f"{kind} gates", len(own), expect[f"{kind}_gates"])
        outside = sum(gate.ring is None for gate in own)
        if own and not outside:
            findings.append(Finding(name, True, f"every {kind} gate inside a closed {ring} ring"))
        elif outside:
            findings.append(Finding(name, False, f"{outside} {kind} gates outside a closed {ring} ring"))

    # DUMMY GATES
    count("dummy gates on their ring's net", sum(gate.dummy for gate in gates), expect["dummy_gates"])
    if expect["matched"]:
        rows = extraction.diffusions(gates)
        if not rows:
            findings.append(Finding(name, False, "matched, but no diffusion with gates was found"))
        ends = []
        for polygon, members in rows:
            for side, gate in (("first", members[0]), ("last", members[-1])):
                if not gate.dummy:
                    ends.append(f"{side} gate of the diffusion at {extraction.at(polygon.bbox().center())} is not a "
                                "dummy with gate, source and drain on its ring's net")
        findings += [Finding(name, False, text) for text in ends]
        if rows and not ends:
            findings.append(Finding(name, True, f"both ends of every diffusion ({len(rows)}) are dummy gates on "
                                                "the ring's net"))

    # CAPACITOR ARRAYS
    units, misses = extraction.units()
    findings += [Finding(name, False, text) for text in misses]
    if "units" in expect:
        findings += check_array(name, extraction, units, expect)
    elif units:
        findings.append(Finding(name, False, f"{len(units)} capm units, but the expectation lists no units"))
    return findings


def check_array(name, extraction, units, expect):
    findings = []
    at = extraction.at

    # NETS OF THE UNITS
    sizes = {(unit.box.width(), unit.box.height()) for unit in units}
    if len(sizes) > 1:
        findings.append(Finding(name, False, f"capm units come in {len(sizes)} sizes"))
    unnamed = [unit for unit in units if extraction.name(unit.bottom) is None]
    if unnamed:
        findings.append(Finding(name, False, f"units whose bottom plate is on a net with no label: {len(unnamed)}, "
                                             f"the first at {at(unnamed[0].box.center())}"))
    by_net, dummies, floating = unit_nets(extraction, units)
    if floating:
        findings.append(Finding(name, False, f"units with their top plate on a net with no label: {len(floating)}, "
                                             f"the first at {at(floating[0].box.center())}"))
    for net, wanted in expect["units"].items():
        found = len(by_net.get(net, []))
        if not found:
            findings.append(Finding(name, False, f"net {net} has no units"))
        else:
            findings.append(Finding(name, found == wanted, f"units on {net}: {found}" + (
                "" if found == wanted else f", expected {wanted}")))
    for net in sorted(set(by_net) - set(expect["units"])):
        findings.append(Finding(name, False, f"{len(by_net[net])} units on {net}, which the expectation does not list"))
    for net in expect["units"]:
        if len(extraction.named.get(net, ())) > 1:
            findings.append(Finding(name, False, f"label {net} names {len(extraction.named[net])} separate nets"))
    wanted = expect["dummy_units"]
    findings.append(Finding(name, len(dummies) == wanted, f"dummy units: {len(dummies)}" + (
        "" if len(dummies) == wanted else f", expected {wanted}")))

    # DUMMY RING
    for sheet in sorted({unit.sheet for unit in units}):
        members = [unit for unit in units if unit.sheet == sheet]
        xs = sorted({unit.box.left for unit in members})
        ys = sorted({unit.box.bottom for unit in members})
        places = {(unit.box.left, unit.box.bottom) for unit in members}
        if len(places) != len(members) or len(members) != len(xs) * len(ys):
            shape = f"{len(members)} units on {len(xs)} columns by {len(ys)} rows"
            findings.append(Finding(name, False, f"units on the sheet at {at(members[0].box.center())} do not fill "
                                                 f"a grid ({shape})"))
            continue
        wrong = []
        for unit in members:
            edge = unit.box.left in (xs[0], xs[-1]) or unit.box.bottom in (ys[0], ys[-1])
            if edge and unit not in dummies:
                wrong.append(f"edge unit at {at(unit.box.center())} is not a dummy")
            elif not edge and unit in dummies:
                wrong.append(f"inner unit at {at(unit.box.center())} is a dummy")
        findings += [Finding(name, False, text) for text in wrong]
        if not wrong:
            findings.append(Finding(name, True, f"dummy ring complete on a grid of {len(xs)} by {len(ys)} units, "
                                                "no inner dummy"))

    # CENTROIDS
    first, second = expect["centroids"]
    points = {}
    for net in (first, second):
        if net not in by_net:
            findings.append(Finding(name, False, f"no centroid for {net}, which has no units"))
        else:
            points[net] = centroid([unit.box for unit in by_net[net]])
    if len(points) == 2:
        findings.append(compare_centroids(name, first, points[first], second, points[second], extraction.dbu))
    return findings


def unit_nets(extraction, units):
    """Working units by the label of their top plate's net, dummies, and units on unlabelled nets."""
    by_net, dummies, floating = {}, [], []
    for unit in units:
        if unit.top is not None and unit.top == unit.bottom:
            dummies.append(unit)
        elif extraction.name(unit.top) is None:
            floating.append(unit)
        else:
            by_net.setdefault(extraction.name(unit.top), []).append(unit)
    return by_net, dummies, floating


def compare_centroids(name, first, a, second, b, dbu):
    def text(point):
        return f"({um(point[0], dbu)}, {um(point[1], dbu)}) um"

    grid = Fraction(round(tech.GRID / dbu))
    if a != b:
        offset = (b[0] - a[0], b[1] - a[1])
        return Finding(name, False, f"centroids of {first} {text(a)} and {second} {text(b)} differ by {text(offset)}")
    if a[0] % grid or a[1] % grid:
        return Finding(name, False, f"centroids of {first} and {second} coincide at {text(a)}, off the 5 nm grid")
    return Finding(name, True, f"centroids of {first} and {second} coincide at {text(a)}")


# COMMAND LINE
def library_paths(folder):
    from feltile.library import CELLS

    return {name: Path(folder) / f"{name}.gds" for name in CELLS}


def run(paths, expectation, library=False):
    findings = []
    if library:
        for name in sorted(set(expectation) - set(paths)):
            findings.append(Finding(name, False, "is in the expectation but is no test cell of the library"))
    for name, path in paths.items():
        found = query(path, expectation)
        if library and found[0].cell != name and Path(path).is_file():
            found.insert(0, Finding(name, False, f"{path} holds cell {found[0].cell}, not {name}"))
        findings += found
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m feltile.query",
                                     description="Check rings, dummies and capacitor centroids in built GDS files.")
    parser.add_argument("gds", nargs="*", help="GDS files to query")
    parser.add_argument("--expect", default=str(EXPECT), help=f"expectation (default {EXPECT})")
    parser.add_argument("--library", metavar="FOLDER", help="query FOLDER/CELL.gds for every test cell of the library")
    args = parser.parse_args(argv)
    if not args.gds and not args.library:
        parser.error("name GDS files or --library FOLDER")

    try:
        expectation = load_expectation(args.expect)
    except QueryError as error:
        print(f"{args.expect}: MISS {error}")
        return 1
    paths = {Path(path).stem: Path(path) for path in args.gds}
    if args.library:
        paths.update(library_paths(args.library))
    findings = run(paths, expectation, library=bool(args.library))
    for finding in findings:
        print(finding.line())
    misses = sum(not finding.ok for finding in findings)
    print(f"layout query: {len(paths)} cells, {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
