import math
from fractions import Fraction

from feltile import tech
from feltile.cell import Capacitor, Cell
from feltile.primitives.guard import guard_ring

R = tech.RULES
MODEL = "cap_mim_m3_1"

# ARRAY GEOMETRY (um)
GAP = 1.0               # capm to capm between neighbouring units
MARGIN = 0.5            # met3 beyond the outer capm, room for the dummies' tie vias
LINE = 0.5              # met4 line of one net along a row of units
STUB = 0.4              # met4 tie from a dummy's top plate down to met3
SLOT = 0.8              # pitch of the lines and the tie across a row
TRUNK = 1.0             # met4 trunk of one net beside the array
TRUNK_GAP = 2.0         # met3 edge to the first trunk, room for jumpers that keep capm.11
TRUNK_SPACE = 1.0       # between two trunks on one side
JUMPER = 0.4            # met3 jumper under an inner trunk
RING_MARGIN = 1.0       # tap ring beyond the trunks and the sheet
LINE_FROM_TOP = 1.0     # centre of a row's met4 line below the units' top edge
SPINE_WIDTH = 1.0       # met4 joining the rows' lines over the first column
CUT = R["via3.1"]
TIE_REACH = tech.snap(R["capm.4"] + CUT / 2)    # tie via centre from the capm edge, inside and outside


def check_unit(w, l, lines):
    for name, value in (("W", w), ("L", l)):
        if not isinstance(value, (int, float)) or value != value:
            raise ValueError(f"{MODEL}: {name} must be a number of um, not {value!r}")
        if value < R["capm.1"]:
            raise ValueError(f"{MODEL}: {name} = {value} um is below the kit's minimum capm width of "
                             f"{R['capm.1']} um")
        if not tech.on_grid(value / 2):
            raise ValueError(f"{MODEL}: {name} = {value} um must lie on the 10 nm grid, "
                             "so that the unit's centre lies on the 5 nm grid")
    reach = max(abs(offset) for offset in slots(lines)) + CUT / 2 + R["capm.4"]
    if l < 2 * reach - 1e-9:
        raise ValueError(f"{MODEL}: L = {l} um leaves no room for {lines} met4 lines and the dummy tie "
                         f"over a unit; it must be at least {tech.snap_up(2 * reach)} um")


def slots(lines):
    """Offsets from a row's centre of each line and of the dummy tie, the tie in the middle."""
    count = lines + 1
    return [tech.snap((index - (count - 1) / 2) * SLOT) for index in range(count)]


def line_offsets(lines):
    offsets = slots(lines)
    tie = offsets.pop(len(offsets) // 2)
    return list(reversed(offsets)), tie


# ASSIGNMENT
def check_counts(counts, bottom):
    if not isinstance(counts, dict) or not counts:
        raise ValueError("a capacitor array needs a dict of its nets and their unit counts")
    for net, units in counts.items():
        if not isinstance(net, str) or not net.isidentifier():
            raise ValueError(f"net name {net!r} is not a plain name")
        if net == bottom:
            raise ValueError(f"net {net!r} is also the bottom plate")
        if net == "dummy":
            raise ValueError("a net can't be named dummy, which labels the ring's units")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ValueError(f"net {net} needs a whole number of at least one unit, not {units!r}")


def grid_shape(total, columns=None):
    if columns is None:
        columns = next(size for size in range(math.isqrt(total - 1) + 1, total + 1) if total % size == 0)
    if not isinstance(columns, int) or columns < 1 or total % columns:
        raise ValueError(f"{total} units don't fill whole rows of {columns!r} columns")
    return total // columns, columns


def assign(counts, columns=None):
    """Point-symmetric assignment of units to nets, rows listed from the bottom.

    A unit and its mirror through the array's centre go to the same net, so
    every net's centroid is the centre.  Neighbours differ where the counts
    allow, so two equal nets on a square grid come out as a checkerboard.
    """
    total = sum(counts.values())
    rows, columns = grid_shape(total, columns)
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    odd = [net for net, units in counts.items() if units % 2]
    if len(odd) > 1 or (odd and centre is None):
        raise ValueError(f"unit count {counts[odd[0]]} of net {odd[0]} is odd, so its units can't be "
                         "split into common-centroid halves")

    left = dict(counts)
    grid = [[None] * columns for _ in range(rows)]
    if centre:
        grid[centre[0]][centre[1]] = odd[0]
        left[odd[0]] -= 1
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] is not None:
                continue
            near = {grid[row][column - 1] if column else None, grid[row - 1][column] if row else None}
            net = max((net for net in counts if left[net] >= 2),
                      key=lambda net: (net not in near, Fraction(left[net], counts[net])))
            grid[row][column] = grid[rows - 1 - row][columns - 1 - column] = net
            left[net] -= 2
    check_centroids(grid)
    return grid


def centroids(grid):
    """Each net's centroid in unit pitches, as exact fractions."""
    sums = {}
    for row, nets in enumerate(grid):
        for column, net in enumerate(nets):
            x, y, count = sums.get(net, (0, 0, 0))
            sums[net] = (x + column, y + row, count + 1)
    return {net: (Fraction(x, count), Fraction(y, count)) for net, (x, y, count) in sums.items()}


def check_centroids(grid):
    found = centroids(grid)
    nets = sorted(found)
    for net in nets[1:]:
        if found[net] != found[nets[0]]:
            shift = tuple(float(a - b) for a, b in zip(found[net], found[nets[0]]))
            raise ValueError(f"centroids of {nets[0]} and {net} differ by {shift[0]:g}, {shift[1]:g} unit pitches")
    return found[nets[0]]


def check_assignment(grid, counts):
    widths = {len(row) for row in grid}
    if not grid or len(widths) != 1:
        raise ValueError("an assignment map must be a list of rows of equal length")
    placed = {}
    for row in grid:
        for net in row:
            placed[net] = placed.get(net, 0) + 1
    if placed != counts:
        raise ValueError(f"the map holds {placed}, not the counts {counts}")
    check_centroids(grid)


# DRAWING
def capacitor_array(counts, w, l, columns=None, bottom="BOT", substrate="VSS", name=None, assignment=None,
                    sides=None):
    """cap_mim_m3_1 units in a common-centroid grid inside one ring of dummy units.

    counts maps each top-plate net to its number of units.  The bottom plates
    are one met3 sheet on the net bottom.  Every row of units carries one met4
    line for each net, over the whole row, so that each net's wiring is the
    same whatever the assignment.  Lines of the first net leave to a trunk on
    the left and those of the second to the right.  Further nets take trunks
    outside these and pass under the inner ones on met3.  Dummies have both
    plates on the bottom net.  A tap ring on substrate, where one is named,
    holds the substrate under the array.
    """
    check_counts(counts, bottom)
    if substrate in counts or substrate == bottom:
        raise ValueError(f"the substrate net {substrate} is also a plate's net")
    nets = list(counts)
    check_unit(w, l, len(nets))
    placing = trunk_sides(nets, sides)
    if assignment is None:
        grid = assign(counts, columns)
    else:
        grid = [list(row) for row in assignment]
        check_assignment(grid, counts)
    rows, columns = len(grid), len(grid[0])
    name = name or f"cap_array_{'_'.join(nets)}_w{w:g}_l{l:g}".replace(".", "p")
    cell = Cell(name, ports=nets + [bottom] + ([substrate] if substrate else []))
    cell.grid = grid

    pitch_x, pitch_y = tech.snap(w + GAP), tech.snap(l + GAP)
    width = tech.snap((columns + 2) * pitch_x - GAP)
    height = tech.snap((rows + 2) * pitch_y - GAP)
    sheet = (-MARGIN, -MARGIN, tech.snap(width + MARGIN), tech.snap(height + MARGIN))
    cell.rect("met3", *sheet)
    offsets, tie = line_offsets(len(nets))

    # UNITS
    for row in range(rows + 2):
        for column in range(columns + 2):
            x0, y0 = tech.snap(column * pitch_x), tech.snap(row * pitch_y)
            box = cell.rect("capm", x0, y0, tech.snap(x0 + w), tech.snap(y0 + l))
            active = 1 <= row <= rows and 1 <= column <= columns
            net = grid[row - 1][column - 1] if active else None
            cell.units.setdefault(net or "dummy", []).append(box)
            label = f"C{row}_{column}"
            if active:
                middle = tech.snap(y0 + l / 2 + offsets[nets.index(net)])
                cell.cuts("via3", tech.snap(x0 + R["capm.4"]), tech.snap(middle - CUT / 2),
                          tech.snap(x0 + w - R["capm.4"]), tech.snap(middle + CUT / 2), CUT, R["via3.2"])
                cell.add_device(Capacitor(label, MODEL, net, bottom, w, l))
            else:
                tie_dummy(cell, box, row, column, rows, columns, tie)
                cell.add_device(Capacitor(label, MODEL, bottom, bottom, w, l, dummy=True))

    # LINES AND TRUNKS
    trunks = {}
    for index, net in enumerate(nets):
        side, depth = placing[net]
        ys = [tech.snap(row * pitch_y + l / 2 + offsets[index]) for row in range(1, rows + 1)]
        trunks[net] = draw_net(cell, sheet, side, depth, ys)

    # PINS
    for net in nets:
        cell.add_pin(net, "met4", trunks[net])
    cell.add_pin(bottom, "met3", (sheet[0], sheet[1], sheet[2], tech.snap(sheet[1] + MARGIN)))
    if substrate:
        guard_ring(cell, substrate, "n", margin=RING_MARGIN)
    return cell


def trunk_sides(nets, sides):
    """Side (0 left, 1 right) and depth from the sheet of each net's trunk."""
    if sides is None:
        sides = ["left" if index % 2 == 0 else "right" for index in range(len(nets))]
    if isinstance(sides, str) or len(sides) != len(nets) or any(side not in ("left", "right") for side in sides):
        raise ValueError(f"sides must name left or right for each of the {len(nets)} nets, not {sides!r}")
    placing, used = {}, {0: 0, 1: 0}
    for net, side in zip(nets, sides):
        number = 0 if side == "left" else 1
        placing[net] = (number, used[number])
        used[number] += 1
    return placing


def tie_dummy(cell, box, row, column, rows, columns, tie):
    """Join a dummy's top plate to the met3 sheet just outside its own edge."""
    x0, y0, x1, y1 = box
    if column in (0, columns + 1):
        y = tech.snap((y0 + y1) / 2 + tie)
        edge, sense = (x0, -1) if column == 0 else (x1, 1)
        inside, outside = tech.snap(edge - sense * TIE_REACH), tech.snap(edge + sense * TIE_REACH)
        for x in (inside, outside):
            cell.square("via3", x, y, CUT)
        low, high = sorted((inside, outside))
        cell.rect("met4", tech.snap(low - CUT / 2 - R["m4.3"]), tech.snap(y - STUB / 2),
                  tech.snap(high + CUT / 2 + R["m4.3"]), tech.snap(y + STUB / 2))
        return
    x = tech.snap((x0 + x1) / 2)
    edge, sense = (y0, -1) if row == 0 else (y1, 1)
    inside, outside = tech.snap(edge - sense * TIE_REACH), tech.snap(edge + sense * TIE_REACH)
    for y in (inside, outside):
        cell.square("via3", x, y, CUT)
    low, high = sorted((inside, outside))
    cell.rect("met4", tech.snap(x - STUB / 2), tech.snap(low - CUT / 2 - R["m4.3"]),
              tech.snap(x + STUB / 2), tech.snap(high + CUT / 2 + R["m4.3"]))


def trunk_span(sheet, side, depth):
    """x extent of a trunk; side 0 is left of the sheet, side 1 right."""
    step = depth * (TRUNK + TRUNK_SPACE)
    if side == 0:
        inner = tech.snap(sheet[0] - TRUNK_GAP - step)
        return (tech.snap(inner - TRUNK), inner)
    inner = tech.snap(sheet[2] + TRUNK_GAP + step)
    return (inner, tech.snap(inner + TRUNK))


def draw_net(cell, sheet, side, depth, ys):
    """Lines of one net along every row, out to its trunk."""
    sense = -1 if side == 0 else 1
    far = sheet[2] if side == 0 else sheet[0]
    first = trunk_span(sheet, side, 0)
    own = trunk_span(sheet, side, depth)
    first_inner = first[1] if side == 0 else first[0]
    own_inner = own[1] if side == 0 else own[0]
    own_outer = own[0] if side == 0 else own[1]
    enclose = tech.snap(CUT / 2 + R["m4.3"])
    for y in ys:
        if depth == 0:
            line(cell, far, own_outer, y)
            continue
        # Cross the inner trunks on met3: via down before the first, up beyond the last.
        start = tech.snap(first_inner - sense * (R["m4.2"] + enclose))
        inner_of_own = trunk_span(sheet, side, depth - 1)
        before_own = inner_of_own[0] if side == 0 else inner_of_own[1]
        land = tech.snap(before_own + sense * (R["m4.2"] + enclose))
        line(cell, far, tech.snap(start + sense * enclose), y)
        line(cell, tech.snap(land - sense * enclose), own_outer, y)
        for x in (start, land):
            cell.square("via3", x, y, CUT)
        low, high = sorted((start, land))
        reach = tech.snap(CUT / 2 + R["via3.5"])
        cell.rect("met3", tech.snap(low - reach), tech.snap(y - JUMPER / 2),
                  tech.snap(high + reach), tech.snap(y + JUMPER / 2))
    low, high = sorted(own)
    return cell.rect("met4", low, tech.snap(min(ys) - LINE / 2), high, tech.snap(max(ys) + LINE / 2))


def line(cell, x0, x1, y):
    low, high = sorted((x0, x1))
    return cell.rect("met4", tech.snap(low), tech.snap(y - LINE / 2), tech.snap(high), tech.snap(y + LINE / 2))


def centroid(boxes):
    """Centroid of equal boxes in integer database units, exact."""
    count = len(boxes)
    x = sum(round((x0 + x1) / 2 / tech.DBU * 2) for x0, y0, x1, y1 in boxes)
    y = sum(round((y0 + y1) / 2 / tech.DBU * 2) for x0, y0, x1, y1 in boxes)
    return (Fraction(x, 2 * count), Fraction(y, 2 * count))


def capacitor(w, l, top="TOP", bottom="BOT", name=None):
    """One cap_mim_m3_1 on its own met3 plate, with rows of via3 to a met4 top plate over the capm."""
    check_unit(w, l, 1)
    if top == bottom:
        raise ValueError(f"the two plates are both on {top}")
    name = name or f"cap_{top}_{bottom}_w{w:g}_l{l:g}".replace(".", "p")
    cell = Cell(name, ports=[top, bottom])
    sheet = cell.rect("met3", -MARGIN, -MARGIN, tech.snap(w + MARGIN), tech.snap(l + MARGIN))
    box = cell.rect("capm", 0.0, 0.0, w, l)
    cell.units.setdefault(top, []).append(box)
    rows = max(1, int(l // (4 * SLOT)))
    for index in range(rows):
        middle = tech.snap(l * (index + 0.5) / rows)
        cell.cuts("via3", R["capm.4"], tech.snap(middle - CUT / 2), tech.snap(w - R["capm.4"]),
                  tech.snap(middle + CUT / 2), CUT, R["via3.2"])
    plate = cell.rect("met4", tech.snap(R["capm.4"] - R["m4.3"]), tech.snap(R["capm.4"] - R["m4.3"]),
                      tech.snap(w - R["capm.4"] + R["m4.3"]), tech.snap(l - R["capm.4"] + R["m4.3"]))
    cell.add_device(Capacitor("C0", MODEL, top, bottom, w, l))
    cell.add_pin(top, "met4", plate)
    cell.add_pin(bottom, "met3", (sheet[0], sheet[1], sheet[2], tech.snap(sheet[1] + MARGIN)))
    return cell


def capacitor_rows(rows, w, l, top="TOP", bottom="BOT", name=None):
    """Plain cap_mim_m3_1 units in left-aligned rows on one met3 sheet, with no dummies and no ring.

    rows lists the units of each row from the bottom.  A met4 line near the
    top of each row reaches every unit of the row through a row of via3, and
    a met4 spine over the first column joins the lines.  The top pin is the
    right end of each row's line and the bottom pin the sheet's right edge.
    """
    check_unit(w, l, 1)
    if top == bottom:
        raise ValueError(f"the two plates are both on {top}")
    if not rows or any(not isinstance(count, int) or isinstance(count, bool) or count < 1 for count in rows):
        raise ValueError(f"rows must list a whole number of at least one unit in each row, not {rows!r}")
    name = name or f"cap_rows_{top}_{bottom}_w{w:g}_l{l:g}".replace(".", "p")
    cell = Cell(name, ports=[top, bottom])
    pitch_x, pitch_y = tech.snap(w + GAP), tech.snap(l + GAP)

    # SHEET
    for row, count in enumerate(rows):
        y0 = tech.snap(row * pitch_y)
        right = tech.snap(count * pitch_x - GAP + MARGIN)
        cell.rect("met3", -MARGIN, tech.snap(y0 - MARGIN), right, tech.snap(y0 + l + MARGIN))
        if row + 1 < len(rows):
            # Where two rows differ in length the sheet reaches one gap past the shorter, so that the grown
            # plates of the corner units keep their 1.2 um of isolation over met3.
            shorter = min(count, rows[row + 1])
            shared = tech.snap(shorter * pitch_x + (MARGIN if count != rows[row + 1] else MARGIN - GAP))
            cell.rect("met3", -MARGIN, tech.snap(y0 + l), shared, tech.snap(y0 + pitch_y))
            if rows[row + 1] < count:
                cell.rect("met3", -MARGIN, tech.snap(y0 + pitch_y), shared, tech.snap(y0 + pitch_y + l / 2))
            elif rows[row + 1] > count:
                cell.rect("met3", -MARGIN, tech.snap(y0 + l / 2), shared, tech.snap(y0 + l))

    # UNITS AND LINES
    # Lines rather than a plate over each unit: Magic counts met4 over the capm as wiring to the met3 sheet,
    # so a full plate would add some 0.09 fF/um2 of false top-to-bottom capacitance.
    lines = []
    for row, count in enumerate(rows):
        y0 = tech.snap(row * pitch_y)
        middle = tech.snap(y0 + l - LINE_FROM_TOP)
        for column in range(count):
            x0 = tech.snap(column * pitch_x)
            box = cell.rect("capm", x0, y0, tech.snap(x0 + w), tech.snap(y0 + l))
            cell.units.setdefault(top, []).append(box)
            cell.cuts("via3", tech.snap(x0 + R["capm.4"]), tech.snap(middle - CUT / 2),
                      tech.snap(x0 + w - R["capm.4"]), tech.snap(middle + CUT / 2), CUT, R["via3.2"])
            cell.add_device(Capacitor(f"C{row}_{column}", MODEL, top, bottom, w, l))
        lines.append(cell.rect("met4", 0.0, tech.snap(middle - LINE / 2), tech.snap(count * pitch_x - GAP),
                               tech.snap(middle + LINE / 2)))
    if len(rows) > 1:
        cell.rect("met4", 0.0, lines[0][1], SPINE_WIDTH, lines[-1][3])

    # PINS
    for row, count in enumerate(rows):
        line_box = lines[row]
        cell.add_pin(top, "met4", (tech.snap(line_box[2] - 1.0), line_box[1], line_box[2], line_box[3]))
        edge = tech.snap(count * pitch_x - GAP + MARGIN)
        y0 = tech.snap(row * pitch_y)
        cell.add_pin(bottom, "met3", (tech.snap(edge - MARGIN), y0, edge, tech.snap(y0 + l)))
    return cell
