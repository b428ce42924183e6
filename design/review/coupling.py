import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from feltile.blocks import frontend, ota


@dataclass
class Classes:
    digital: tuple
    sensitive: tuple
    watched: tuple
    bank: float = None      # F, feedback capacitor that turns the charge onto the sensitive nets into a step on OUT


# The classes are the generators' own, so the tables read the nets each floorplan keeps apart. In the front end
# the OTA's inner digital nets carry the prefix of its instance.
BLOCKS = {
    "ota": Classes(ota.DIGITAL, ota.SENSITIVE, ("N1", "OUT", "INM", "INP", "CZ")),
    "frontend": Classes(frontend.DIGITAL + ("XOTA_PARKB", "XOTA_ENB"), ("IN", "RT", "IT"), ("IN", "OUT", "RT", "IT"),
                        bank=10e-12),
}
OTA = BLOCKS["ota"]
SUPPLY = "VSS"
SWING_V = 1.8               # nominal supply, the edge of every digital net
PARTS = 4                   # largest parts listed for each watched net
LABEL = "__label"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(e[+-]?\d+)?(meg|[tgkmunpfa])?", re.IGNORECASE)


class CouplingError(Exception):
    pass


@dataclass
class Netlist:
    path: str
    pairs: dict = field(default_factory=lambda: defaultdict(float))     # sorted net pair to farads
    nets: set = field(default_factory=set)
    subcircuits: list = field(default_factory=list)
    capacitors: int = 0
    same_net: list = field(default_factory=list)                        # farads of capacitors within one net


def net_of(node):
    cut = node.lower().find(LABEL)
    return (node if cut < 0 else node[:cut]).upper()


def farads(text):
    # An exponent with a scale factor is refused. SPICE reads 1e-15F as 1e-30 F, and a unit of farads is the
    # likelier intent.
    match = VALUE.fullmatch(text)
    if not match or (match[2] and match[3]):
        raise ValueError(text)
    value = float(match[1] + (match[2] or "")) * SCALE.get((match[3] or "").lower(), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def logical_lines(path):
    """Lines of a SPICE deck with their first line number, continuation lines joined and comments left out."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: cannot read ({error})") from None
    lines = []
    previous = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            # A continuation after a comment or a blank line is refused rather than guessed at.
            if previous is None:
                raise CouplingError(f"{path}:{number}: continuation line with no element line before it")
            previous[1] += " " + line[1:]
            continue
        if not line or line.startswith("*"):
            previous = None
            continue
        previous = [number, line]
        lines.append(previous)
    return lines


def read_netlist(path, classes=OTA):
    netlist = Netlist(str(path))
    for number, line in logical_lines(path):
        fields = line.split()
        name = fields[0].lower()

        if name == ".subckt":
            if len(fields) < 2:
                raise CouplingError(f"{path}:{number}: .subckt without a name")
            netlist.subcircuits.append(fields[1])
            netlist.nets.update(net_of(node) for node in fields[2:] if "=" not in node)

        elif name.startswith("c"):
            if len(fields) != 4:
                raise CouplingError(f"{path}:{number}: capacitor with {len(fields)} fields, expected a name, "
                                    f"two nodes and a value: {line}")
            try:
                value = farads(fields[3])
            except ValueError:
                raise CouplingError(f"{path}:{number}: capacitance {fields[3]!r} is not a finite positive "
                                    f"number") from None
            first, second = net_of(fields[1]), net_of(fields[2])
            if not first or not second:
                raise CouplingError(f"{path}:{number}: node without a net name: {line}")
            netlist.nets.update((first, second))
            netlist.capacitors += 1
            if first == second:
                netlist.same_net.append(value)
            else:
                netlist.pairs[tuple(sorted((first, second)))] += value

        elif name.startswith("r"):
            netlist.nets.update(net_of(node) for node in fields[1:3])

        elif name.startswith("x"):
            # Nodes come before the subcircuit name, and the parameters after it.
            nodes = [token for token in fields[1:] if "=" not in token][:-1]
            netlist.nets.update(net_of(node) for node in nodes)

    check(netlist, classes)
    return netlist


def check(netlist, classes=OTA):
    if not netlist.subcircuits:
        raise CouplingError(f"{netlist.path}: no .subckt")
    # Nets of the same name in two subcircuits are different nets, so only a flat extraction is summed.
    if len(netlist.subcircuits) > 1:
        raise CouplingError(f"{netlist.path}: {len(netlist.subcircuits)} subcircuits "
                            f"({', '.join(netlist.subcircuits)}), expected one flat extraction")
    if not netlist.capacitors:
        raise CouplingError(f"{netlist.path}: no capacitors, was the cell extracted without parasitics?")
    if not netlist.pairs:
        raise CouplingError(f"{netlist.path}: {netlist.capacitors} capacitors, none between two nets")
    missing = [net for net in classes.digital + classes.sensitive + (SUPPLY,) if net not in netlist.nets]
    if missing:
        raise CouplingError(f"{netlist.path}: no node of {', '.join(missing)}")


# MEASUREMENTS
def femtofarads(netlist, first, second):
    return netlist.pairs.get(tuple(sorted((first.upper(), second.upper()))), 0.0) * 1e15


def matrix(netlist, classes=OTA):
    return {digital: {sensitive: femtofarads(netlist, digital, sensitive) for sensitive in classes.sensitive}
            for digital in classes.digital}


def worst(cells, sensitive):
    """The digital net that couples most onto one sensitive net, and its capacitance in fF."""
    digital = max(cells, key=lambda name: cells[name][sensitive])
    return digital, cells[digital][sensitive]


def parts(netlist, net):
    """Capacitance in fF from one net to each other net, largest first."""
    net = net.upper()
    found = []
    for pair, value in netlist.pairs.items():
        if net in pair:
            other = pair[1] if pair[0] == net else pair[0]
            found.append((other, value * 1e15))
    return sorted(found, key=lambda part: (-part[1], part[0]))


# PRINTING
def layout(header, rows, right=()):
    """A simple reStructuredText table, also readable as it stands in a terminal."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]

    def cell(column, text):
        return str(text).rjust(widths[column]) if column in right else str(text).ljust(widths[column])

    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(cell(column, text) for column, text in enumerate(header)).rstrip(), border]
    lines += ["  ".join(cell(column, text) for column, text in enumerate(row)).rstrip() for row in rows]
    lines.append(border)
    return "\n".join(lines)


def report(netlist, swing, classes=OTA):
    cells = matrix(netlist, classes)
    digitals, sensitives = classes.digital, classes.sensitive
    coupled = sum(netlist.pairs.values()) * 1e15
    lines = [f"netlist {netlist.path}, subcircuit {netlist.subcircuits[0]}",
             f"{netlist.capacitors} capacitors, {netlist.capacitors - len(netlist.same_net)} between two nets "
             f"({coupled:.2f} fF), {len(netlist.same_net)} within one net ({sum(netlist.same_net) * 1e15:.2f} fF, "
             f"left out of the tables)", ""]

    # digital onto sensitive
    header = ["Digital"] + list(sensitives) + ["Total"]
    rows = [[digital] + [f"{cells[digital][sensitive]:.2f}" for sensitive in sensitives]
            + [f"{sum(cells[digital].values()):.2f}"] for digital in digitals]
    if classes.bank:
        header.append("OUT step (mV)")
        for row, digital in zip(rows, digitals):
            row.append(f"{step_mv(sum(cells[digital].values()), swing, classes.bank):.3f}")
    rows.append(["Total"] + [f"{sum(cells[digital][sensitive] for digital in digitals):.2f}" for sensitive in sensitives]
                + [f"{sum(sum(row.values()) for row in cells.values()):.2f}"] + (["" ] if classes.bank else []))
    lines += ["Coupling from digital to sensitive nets (fF)" + (
              f", and the step that a {swing:g} V edge puts on OUT through {classes.bank * 1e12:g} pF"
              if classes.bank else ""), "", layout(header, rows, right=set(range(1, len(header)))), ""]

    # worst edge
    rows = []
    for sensitive in sensitives:
        digital, value = worst(cells, sensitive)
        rows.append([sensitive, digital if value else "none", f"{value:.2f}", f"{value * swing:.2f}"])
    lines += [f"Worst digital net onto each sensitive net, charge at a {swing:g} V edge", "",
              layout(["Net", "Worst", "C (fF)", "Q (fC)"], rows, right={2, 3}), ""]

    # watched nets
    rows = []
    for net in classes.watched:
        found = parts(netlist, net)
        largest = ", ".join(f"{other} {value:.2f}" for other, value in found[:PARTS])
        rows.append([net, f"{sum(value for _, value in found):.2f}", largest])
    lines += ["Wiring capacitance of the watched nets to every other net (fF)", "",
              layout(["Net", "Total", "Largest parts"], rows, right={1}), "",
              f"OUT to {SUPPLY}: {femtofarads(netlist, 'OUT', SUPPLY):.2f} fF"]
    return "\n".join(lines)


def step_mv(femtofarad, swing, bank):
    """Step on OUT in mV from the charge of one edge through the feedback capacitor."""
    return femtofarad * 1e-15 * swing / bank * 1e3


def write_pairs(netlist, path):
    try:
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(["net_a", "net_b", "fF"])
            for (first, second), value in sorted(netlist.pairs.items()):
                writer.writerow([first, second, f"{value * 1e15:.6g}"])
    except OSError as error:
        raise CouplingError(f"{path}: cannot write ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance between groups of nets of an extracted block.")
    parser.add_argument("netlist", help="Magic extraction, build/extracted/ota.spice or frontend.spice")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="ota", help="net classes (default %(default)s)")
    parser.add_argument("--swing", type=float, default=SWING_V, help="digital edge in V (default %(default)s)")
    parser.add_argument("--csv", help="write every net pair found to this file")
    args = parser.parse_args(argv)
    try:
        if not math.isfinite(args.swing) or args.swing <= 0:
            raise CouplingError(f"swing {args.swing!r} V is not a finite positive number")
        netlist = read_netlist(args.netlist, BLOCKS[args.block])
        if args.csv:
            write_pairs(netlist, args.csv)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(report(netlist, args.swing, BLOCKS[args.block]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
