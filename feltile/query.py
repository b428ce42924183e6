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
MATCH_KEYS = {"pairs": list, "mirrors": list, "arrays": list}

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


@dataclass(eq=False)
class Gate:
    kind: str
    polygon: db.Polygon
    net: int = None                                 # of the poly
    sides: list = field(default_factory=list)       # nets of the source and drain strips beside it
    ring: Ring = None                               # innermost ring of the right type around it

    @property
    def strips(self):
        return set(self.sides)

    @property
    def dummy(self):
        """A shorted device in its ring: gate, source and drain on one net, whichever net that is."""
        return self.ring is not None and self.net is not None and len(self.sides) == 2 and self.strips == {self.net}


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
    return spot((point.x, point.y), dbu)


def spot(point, dbu):
    return f"({um(point[0], dbu)}, {um(point[1], dbu)}) um"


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
                        gate.sides.append(net)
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
    # Box.area() is a float in klayout, so the areas are taken from the integer sides.
    areas = [box.width() * box.height() for box in boxes]
    area = sum(areas)
    x = sum(Fraction(box.left + box.right, 2) * size for box, size in zip(boxes, areas)) / area
    y = sum(Fraction(box.bottom + box.top, 2) * size for box, size in zip(boxes, areas)) / area
    return (x, y)


def polygon_centroid(polygons):
    """Area-weighted centroid of polygons in database units, exact, from the shoelace sums of their edges."""
    twice, x, y = 0, 0, 0
    for polygon in polygons:
        for edge in polygon.each_edge():
            cross = edge.p1.x * edge.p2.y - edge.p2.x * edge.p1.y
            twice += cross
            x += (edge.p1.x + edge.p2.x) * cross
            y += (edge.p1.y + edge.p2.y) * cross
    return (Fraction(x, 3 * twice), Fraction(y, 3 * twice))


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
    known = {**CELL_KEYS, **ARRAY_KEYS, **MATCH_KEYS}
    for key in table:
        if key not in known:
            raise QueryError(f"{path}: {cell} has an unknown key {key}")
    for key in CELL_KEYS:
        if key not in table:
            raise QueryError(f"{path}: {cell} lacks {key}")
    for key, value in table.items():
        check_type(f"{path}: {cell}.{key}", value, known[key])

    # ONE ARRAY AT THE TOP LEVEL, OR A LIST OF THEM
    array = [key for key in ARRAY_KEYS if key in table]
    if array and "arrays" in table:
        raise QueryError(f"{path}: {cell} gives both {', '.join(array)} and arrays; list every array in arrays")
    if array and len(array) != len(ARRAY_KEYS):
        raise QueryError(f"{path}: {cell} must give all of {', '.join(ARRAY_KEYS)} or none")
    if array:
        check_array_entry(f"{path}: {cell}", table)
    if "arrays" in table:
        if not table["arrays"]:
            raise QueryError(f"{path}: {cell}.arrays lists no array")
        seen = {}
        for index, entry in enumerate(table["arrays"]):
            title = f"{path}: {cell}.arrays[{index}]"
            if not isinstance(entry, dict):
                raise QueryError(f"{title} is not a table")
            for key in entry:
                if key not in ARRAY_KEYS:
                    raise QueryError(f"{title} has an unknown key {key}")
            for key in ("units", "dummy_units"):
                if key not in entry:
                    raise QueryError(f"{title} lacks {key}")
            for key, value in entry.items():
                check_type(f"{title}.{key}", value, ARRAY_KEYS[key])
            check_array_entry(title, entry)
            nets = frozenset(entry["units"])
            if nets in seen:
                raise QueryError(f"{title} lists the same nets as {cell}.arrays[{seen[nets]}], "
                                 "so the two can't be told apart")
            seen[nets] = index

    # MATCHED GATES
    for pair in table.get("pairs", []):
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) for net in pair)
                or pair[0] == pair[1]):
            raise QueryError(f"{path}: {cell}.pairs must list pairs of two different gate nets, not {pair!r}")
    for reference in table.get("mirrors", []):
        if not isinstance(reference, str):
            raise QueryError(f"{path}: {cell}.mirrors must list reference nets by name, not {reference!r}")


def check_type(title, value, kind):
    if type(value) is not kind or (kind is int and value < 0):
        raise QueryError(f"{title} = {value!r} is not a {'count' if kind is int else kind.__name__}")


def check_array_entry(title, table):
    if not table["units"]:
        raise QueryError(f"{title}.units lists no net")
    for net, count in table["units"].items():
        if type(count) is not int or count < 1:
            raise QueryError(f"{title}.units.{net} = {count!r} is not a count of at least one")
    if "centroids" in table:
        pair = table["centroids"]
        if len(pair) != 2 or len(set(pair)) != 2 or not all(isinstance(net, str) for net in pair):
            raise QueryError(f"{title}.centroids must name two different nets")
        if not set(pair) <= set(table["units"]):
            raise QueryError(f"{title}.centroids names {', '.join(sorted(set(pair) - set(table['units'])))}, "
                             "which its units do not list")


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
    count("shorted dummy gates", sum(gate.dummy for gate in gates), expect["dummy_gates"])
    if expect["matched"]:
        rows = extraction.diffusions(gates)
        if not rows:
            findings.append(Finding(name, False, "matched, but no diffusion with gates was found"))
        ends = []
        for polygon, members in rows:
            for side, gate in (("first", members[0]), ("last", members[-1])):
                if not gate.dummy:
                    ends.append(f"{side} gate of the diffusion at {extraction.at(polygon.bbox().center())} is not a "
                                "dummy with gate, source and drain on one net")
        findings += [Finding(name, False, text) for text in ends]
        if rows and not ends:
            findings.append(Finding(name, True, f"both ends of every diffusion ({len(rows)}) are dummy gates with "
                                                "gate, source and drain on one net"))

    # MATCHED GATES
    working = [gate for gate in gates if not gate.dummy]
    for pair in expect.get("pairs", []):
        findings += check_pair(name, extraction, working, pair)
    diffusions = extraction.diffusions(working) if expect.get("mirrors") else []
    for reference in expect.get("mirrors", []):
        findings += check_mirror(name, extraction, working, diffusions, reference)

    # CAPACITOR ARRAYS
    units, misses = extraction.units()
    findings += [Finding(name, False, text) for text in misses]
    if "units" in expect:
        findings += check_array(name, extraction, units, expect)
    elif "arrays" in expect:
        findings += check_arrays(name, extraction, units, expect["arrays"])
    elif units:
        findings.append(Finding(name, False, f"{len(units)} capm units, but the expectation lists no units"))
    return findings


def label_split(name, extraction, label, title=""):
    nets = extraction.named.get(label, ())
    if len(nets) > 1:
        return [Finding(name, False, f"{title}label {label} names {len(nets)} separate nets")]
    return []


def unlabelled(label, extraction):
    return "" if label in extraction.named else f", and no label names {label}"


def check_pair(name, extraction, working, pair):
    """Both gate nets of a pair must have gates, and the two sets of gates one centroid on the grid."""
    first, second = sorted(pair)
    title = f"pair {first}, {second}: "
    findings, points = [], {}
    for label in (first, second):
        findings += label_split(name, extraction, label, title)
        nets = extraction.named.get(label, set())
        own = [gate.polygon for gate in working if gate.net in nets]
        if own:
            points[label] = polygon_centroid(own)
        else:
            findings.append(Finding(name, False, f"{title}no gates on net {label}{unlabelled(label, extraction)}"))
    if len(points) == 2:
        findings.append(compare_centroids(name, first, points[first], second, points[second], extraction.dbu, title))
    return findings


def check_mirror(name, extraction, working, diffusions, label):
    """Outputs of a mirror share its diode-connected gates' diffusion and source, and their centroid."""
    title = f"mirror {label}: "
    findings = label_split(name, extraction, label, title)
    nets = extraction.named.get(label, set())

    # REFERENCE
    reference, sources = [], set()
    for gate in working:
        if gate.net not in nets or len(gate.sides) != 2:
            continue
        others = [side for side in gate.sides if side not in nets]
        if len(others) == 1:
            reference.append(gate)
            sources.add(others[0])
    if not reference:
        return findings + [Finding(name, False, f"{title}no diode-connected gates on net {label}"
                                                f"{unlabelled(label, extraction)}")]
    if len(sources) > 1:
        names = ", ".join(sorted(net_label(extraction, net) for net in sources))
        return findings + [Finding(name, False, f"{title}diode-connected gates on net {label} have their sources "
                                                f"on {len(sources)} nets ({names})")]
    source = sources.pop()

    # OUTPUTS
    shared = [members for _, members in diffusions if any(gate in reference for gate in members)]
    outputs = {}
    for gate in (gate for members in shared for gate in members):
        if gate in reference or len(gate.sides) != 2 or source not in gate.sides:
            continue
        drain = gate.sides[1] if gate.sides[0] == source else gate.sides[0]
        if drain != source and drain not in nets:
            outputs.setdefault(drain, []).append(gate)
    if not outputs:
        return findings + [Finding(name, False, f"{title}no output gates on the source {net_label(extraction, source)} "
                                                f"share a diffusion with the diode-connected gates")]

    # CENTROIDS
    point = polygon_centroid([gate.polygon for gate in reference])
    groups = [(net_label(extraction, drain), polygon_centroid([gate.polygon for gate in members]), len(members))
              for drain, members in outputs.items()]
    listed = []
    for drain, middle, size in sorted(groups):
        finding = compare_centroids(name, label, point, f"the output on {drain}", middle, extraction.dbu, title)
        if not finding.ok:
            findings.append(finding)
        listed.append(f"{drain} ({size} gates)")
    if all(finding.ok for finding in findings):
        findings.append(Finding(name, True, f"{title}{len(reference)} diode-connected gates on the source "
                                            f"{net_label(extraction, source)}, outputs {', '.join(listed)}, "
                                            f"every centroid at {spot(point, extraction.dbu)}"))
    return findings


def net_label(extraction, net):
    return extraction.name(net) or "an unlabelled net"


def check_arrays(name, extraction, units, tables):
    """Match each expected array to the met3 sheet that holds its nets' units, then check each on its own."""
    findings = []
    sheets = {}
    for unit in units:
        sheets.setdefault(unit.sheet, []).append(unit)
    matched = {}
    for sheet, members in sorted(sheets.items()):
        nets = set(unit_nets(extraction, members)[0])
        fits = [index for index, table in enumerate(tables) if set(table["units"]) == nets]
        if fits:
            matched.setdefault(fits[0], []).append(sheet)
            continue
        held = f"units on {', '.join(sorted(nets))}" if nets else "no unit on a labelled net"
        findings.append(Finding(name, False, f"capacitor sheet under the unit at {first_unit(extraction, members)} "
                                             f"holds {held}, which no array of the expectation lists"))
    for index, table in enumerate(tables):
        nets = ", ".join(sorted(table["units"]))
        title = f"array {'+'.join(sorted(table['units']))}: "
        found = matched.get(index, [])
        if not found:
            findings.append(Finding(name, False, f"{title}no capacitor sheet holds units on exactly {nets}"))
        elif len(found) > 1:
            places = ", ".join(first_unit(extraction, sheets[sheet]) for sheet in found)
            findings.append(Finding(name, False, f"{title}{len(found)} capacitor sheets hold units on exactly "
                                                 f"{nets}, at {places}"))
        else:
            findings += check_array(name, extraction, sheets[found[0]], table, title)
    return findings


def first_unit(extraction, units):
    """Centre of the lowest, then leftmost, unit, which names its sheet."""
    return extraction.at(min(units, key=lambda unit: (unit.box.bottom, unit.box.left)).box.center())


def check_array(name, extraction, units, expect, title=""):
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
        findings += label_split(name, extraction, net)
    wanted = expect["dummy_units"]
    findings.append(Finding(name, len(dummies) == wanted, f"dummy units: {len(dummies)}" + (
        "" if len(dummies) == wanted else f", expected {wanted}")))

    # DUMMY RING
    sheets = sorted({unit.sheet for unit in units}) if wanted else []
    if not wanted:
        findings.append(Finding(name, True, "no dummy ring expected"))
    for sheet in sheets:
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
    pair = expect.get("centroids", [])
    points = {}
    for net in pair:
        if net not in by_net:
            findings.append(Finding(name, False, f"no centroid for {net}, which has no units"))
        else:
            points[net] = centroid([unit.box for unit in by_net[net]])
    if len(points) == 2:
        first, second = pair
        findings.append(compare_centroids(name, first, points[first], second, points[second], extraction.dbu))
    return [Finding(finding.cell, finding.ok, title + finding.text) for finding in findings]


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


def compare_centroids(name, first, a, second, b, dbu, title=""):
    grid = Fraction(round(tech.GRID / dbu))
    if a != b:
        offset = (b[0] - a[0], b[1] - a[1])
        return Finding(name, False, f"{title}centroids of {first} {spot(a, dbu)} and {second} {spot(b, dbu)} "
                                    f"differ by {spot(offset, dbu)}")
    if a[0] % grid or a[1] % grid:
        return Finding(name, False, f"{title}centroids of {first} and {second} coincide at {spot(a, dbu)}, "
                                    "off the 5 nm grid")
    return Finding(name, True, f"{title}centroids of {first} and {second} coincide at {spot(a, dbu)}")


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
    parser = argparse.ArgumentParser(prog="python -m feltile.query", description="Check rings, dummies, matched "
                                     "gates and capacitor arrays in built GDS files.")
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
