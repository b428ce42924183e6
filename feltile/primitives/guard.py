from feltile import tech

R = tech.RULES
RING = 0.41             # licon and 0.12 of tap on both sides (licon.7)


def ring_boxes(inner, width):
    x0, y0, x1, y1 = inner
    return [(x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0 - width, x1 + width, y0),
            (x0 - width, y0, x0, y1),
            (x1, y0, x1 + width, y1)]


def guard_ring(cell, net, polarity, margin=0.4, inner=None):
    """Draw a closed tap ring around everything drawn so far.

    polarity is that of the devices inside: "n" gets a p-tap ring on the
    substrate, "p" an n-tap ring in an n-well that covers the whole ring.
    Returns the ring's inner box.
    """
    if polarity not in ("n", "p"):
        raise ValueError(f"ring polarity must be 'n' or 'p', not {polarity!r}")
    if inner is None:
        x0, y0, x1, y1 = cell.bbox()
        inner = (tech.snap(x0 - margin), tech.snap(y0 - margin), tech.snap(x1 + margin), tech.snap(y1 + margin))
    x0, y0, x1, y1 = inner
    for layer in ("tap", "li", "met1"):
        for box in ring_boxes(inner, RING):
            cell.rect(layer, *box)

    # CONTACTS ALONG EACH SIDE
    edge = R["licon.7"]
    # The columns stop short of the corners. A column cut at the very end of its side can sit
    # 0.12 um from the row's end cut in x and in y, 0.17 um apart, which is below ct.2.
    clear = tech.snap(R["ct.2"] - edge)
    sides = [(x0, y1 + edge, x1, y1 + edge + R["licon.1"]),
             (x0, y0 - edge - R["licon.1"], x1, y0 - edge),
             (x0 - edge - R["licon.1"], y0 + clear, x0 - edge, y1 - clear),
             (x1 + edge, y0 + clear, x1 + edge + R["licon.1"], y1 - clear)]
    for box in sides:
        cell.cuts("licon", *box, R["licon.1"], R["licon.2"])
        cell.cuts("mcon", *box, R["ct.1"], R["ct.2"])

    # IMPLANT AND WELL
    implant = "psdm" if polarity == "n" else "nsdm"
    grow = R["nsd.5a"]
    width = tech.snap(RING + 2 * grow)
    grown = (tech.snap(x0 + grow), tech.snap(y0 + grow), tech.snap(x1 - grow), tech.snap(y1 - grow))
    for box in ring_boxes(grown, width):
        cell.rect(implant, *box)
    if polarity == "p":
        well = R["difftap.10"]
        cell.rect("nwell", x0 - RING - well, y0 - RING - well, x1 + RING + well, y1 + RING + well)

    cell.add_pin(net, "met1", (tech.snap(x0), tech.snap(y1), tech.snap(x1), tech.snap(y1 + RING)))
    return inner
