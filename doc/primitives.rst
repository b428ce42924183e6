Primitives
==========

Every primitive is a generator in ``feltile/primitives`` that returns a
``Cell``: a ``klayout.db`` cell, a SPICE subcircuit with the kit's device
names, and pin data (name, metal, box). Sizes are given in um, and every
coordinate lies on the 5 nm grid. ``make`` writes the test cells of
``feltile/library.py`` to ``build/gds``, ``build/netlist`` and ``build/pins``.

MOS row
-------

``mos_row(flavour, w, l, fingers)`` draws the fingers of one device on one
diffusion. Source and drain strips alternate and are shared by neighbouring
fingers. Each strip carries licon, li, mcon and met1 down to a met2 track
below the row (D on the first track, S on the second), and all gates share
one poly bar above the diffusion with its contacts under one npc strip. The
row sits in a tap ring for nfets and in an n-well ring for pfets.

Flavours are nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt. W must be
0.42 um or more, and L 0.15 um or more (0.35 um for pfet_01v8_lvt).

=====  =====  ===============================================
Port   Metal  Net
=====  =====  ===============================================
D      met2   drain track
G      met1   gate contact pad
S      met2   source track
body   met1   top side of the ring (VSS for nfets, VDD for pfets)
=====  =====  ===============================================

Common-centroid pair
--------------------

``pair(flavour, w, l, unit_fingers)`` places two devices A and B in two rows,
ABBA in the top row over BAAB in the bottom row. Each letter is a unit of an
even number of fingers whose outer strips are sources, so the units share
their source strips. Each row ends in a dummy finger at both sides on the
same diffusion. The dummy's gate runs in met1 to the ring, and its strips are
sources, so gate, source and drain sit on the rail.

The rows face each other across a channel of five met2 tracks (DA and DB of
the top row, S, DB and DA of the bottom row). The gate tracks lie outside the
rows. Vertical met1 jumpers beside the rows join the two rows' tracks of each
net (DA and GA on the left, DB and GB on the right). The source track ends on
the ring on both sides.

The source is the ring's net, which suits an NMOS pair on VSS and a PMOS pair
with its own n-well on the common source. A pair whose source differs from its
ring's net is refused, because its dummies would need a diffusion of their
own.

=====  =====  ===============================================
Port   Metal  Net
=====  =====  ===============================================
DA     met1   drain of A, left jumper
DB     met1   drain of B, right jumper
GA     met1   gate of A, left jumper
GB     met1   gate of B, right jumper
S      met1   source and ring (VSS, S or VDD as named)
=====  =====  ===============================================

Guard rings
-----------

``guard_ring(cell, net, polarity)`` closes a 0.41 um ring of tap, li and met1
around what is drawn, with licon and mcon rows along each side and none in the
corners, where Magic's licon.7 would need more tap. Devices of polarity n get
a p-tap ring in psdm on the substrate. Devices of polarity p get an n-tap ring
in nsdm and an n-well that covers the ring by 0.18 um.

Test cells
----------

``signoff/primitives.toml`` signs off these cells against hand-written
schematics in ``schematics/``.

=============  ==============  =======  ======  ===========================
Cell           Flavour         W (um)   L (um)  Arrangement
=============  ==============  =======  ======  ===========================
row_nfet       nfet_01v8       1        0.15    4 fingers, tap ring
row_pfet       pfet_01v8       1        0.15    4 fingers, n-well ring
row_nfet_lvt   nfet_01v8_lvt   1        0.15    4 fingers, tap ring
row_pfet_lvt   pfet_01v8_lvt   1        0.35    4 fingers, n-well ring
pair_nfet      nfet_01v8       1        0.5     units of 2, source VSS
pair_pfet      pfet_01v8_lvt   2        0.5     units of 2, source S
pair_nfet_min  nfet_01v8       0.42     0.15    units of 2, source VSS
pair_pfet_min  pfet_01v8_lvt   0.42     0.35    units of 2, source S
pair_pfet_u4   pfet_01v8       3        1       units of 4, source VDD
=============  ==============  =======  ======  ===========================

The pair bench (``benches/pair_balance.sp``) biases both sides of pair_nfet
(gate 0.7 V) and pair_pfet (gate 0.6 V below VDD) equally with the drains at
half the supply, on netlists extracted with wire resistance. The drain
currents of A and B differ by at most 0.05% at each corner. In
``signoff run signoff/primitives.toml`` at the commit that added this note the
worst figures were -1.2e-5% (nfet, tt) and -8.0e-5% (pfet, ff_cold), so the
wiring of the two sides is balanced well below anything the front end needs.

A planted fault (``tests/faults/pair_poly_gap.patch``) widens one unit's gate
bar so that the poly gap to its neighbour drops to 0.19 um, and drc must fail
on the patched copy (the kit's poly.2 is 0.21 um).
