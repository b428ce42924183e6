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

Current mirror
--------------

``mirror(flavour, w, l, ratios, unit_fingers, reference_units)`` draws a
diode-connected reference REF and one output for each entry of ``ratios`` on
one diffusion. The reference and the outputs are built of units of
``unit_fingers`` fingers (an even number, at least 2) whose outer strips are
sources, as in the pair, and output k has ``ratios[k]`` times the reference's
units. The row ends in a dummy finger at both sides, with gate, source and
drain on the rail.

The units are placed in a palindrome, so every output has exactly the
reference's centroid. Each device is spread evenly along its half of the row,
and the one device with an odd unit count, if there is one, takes the middle.
The reference gets one unit when every ratio is even and two otherwise (1:3
becomes 2:6). A ``reference_units`` that leaves two devices with odd counts is
refused with a ValueError.

All working gates share one poly bar. Its met2 track above the row runs to a
met1 jumper at the left end, which drops to the REF track and makes the diode
connection inside the cell. Below the row lie the met2 tracks of REF, of each
output and of the source. The source track ends on the ring at both sides.
The source is the ring's net (VSS for nfets, VDD for pfets in their n-well
ring), and a different body is refused for the reason given for the pair.

=================  =====  ================================================
Port               Metal  Net
=================  =====  ================================================
REF                met1   reference drain and common gate, left jumper
OUT (OUT1, OUT2)   met2   output drain track, numbered for several outputs
rail               met1   source and top side of the ring (VSS or VDD)
=================  =====  ================================================

The test cells are sized for the OTA's bias chain, where IBIAS (100 nA) feeds
an NMOS diode whose copies feed a PMOS diode for the 1 uA to 5 uA tail.

- mirror_nfet (W 2 um, L 4 um, units of 2) carries 50 nA a finger, so it
  runs in weak to moderate inversion (gm/Id near 23 /V at tt) for any
  sensible W/L. Its current mismatch is then set by the threshold mismatch
  over the gate area, and the area is put into L. The reference holds
  16 um2 of gate, with a gate voltage of 0.48 V (ss_hot) to 0.59 V (ss,
  -40 C). In the sizing runs (single fingers of the kit's models at tt with
  40 mismatch samples, not kept in the repository), L of 2 um at W of 1 um
  more than doubled the spread, and W of 1 um at L of 8 um gave the same
  spread in a row twice as long.
- mirror_pfet (W 4 um, L 2 um, units of 2, source VDD) is benched at 1 uA,
  so its 4 uA copy sits at the top of the tail range, where the copy's
  saturation voltage is largest. That voltage is 0.08 V to 0.10 V over the
  corners, a small part of the tail's headroom at 1.62 V (see the OTA
  section of the front-end note), at a source-gate voltage of 0.98 V to
  1.19 V. L of 4 um at W of 2 um would cut the spread by a third but raise
  the saturation voltage to 0.14 V to 0.18 V. L is above the 0.5 um that
  every PMOS at VDD must have.

The schematics give each role one kit device with the finger size and
``m`` (and ``mult``, which the kit's model uses to scale the mismatch). A
single device of the summed width also passes LVS, but it simulates 9.6%
(nfet) and -7.7% (pfet) off the ratio at tt, because the kit's model depends
on the finger width.

Guard rings
-----------

``guard_ring(cell, net, polarity)`` closes a 0.41 um ring of tap, li and met1
around what is drawn, with licon and mcon rows along each side and none in the
corners, where Magic's licon.7 would need more tap. Devices of polarity n get
a p-tap ring in psdm on the substrate. Devices of polarity p get an n-tap ring
in nsdm and an n-well that covers the ring by 0.18 um. The side columns stop
0.07 um short of the corners, because a column cut at the very end of its
side would come within 0.17 um of the end cut of the top or bottom row
(ct.2 is 0.19 um).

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
mirror_nfet    nfet_01v8       2        4       1:4, units of 2, source VSS
mirror_pfet    pfet_01v8       4        2       1:4, units of 2, source VDD
=============  ==============  =======  ======  ===========================

The pair bench (``benches/pair_balance.sp``) biases both sides of pair_nfet
(gate 0.7 V) and pair_pfet (gate 0.6 V below VDD) equally with the drains at
half the supply, on netlists extracted with wire resistance. The drain
currents of A and B differ by at most 0.05% at each corner. In
``signoff run signoff/primitives.toml`` at the commit that added this note the
worst figures were -1.2e-5% (nfet, tt) and -8.0e-5% (pfet, ff_cold), so the
wiring of the two sides is balanced well below anything the front end needs.

The mirror bench (``benches/mirror_ratio.sp``) feeds 100 nA into the
reference of mirror_nfet and draws 1 uA from that of mirror_pfet. Each output
is held at its own reference's gate voltage by a controlled source, so the
bench reads the ratio without the output resistance. The error is
100 (Iout / (4 Iref) - 1) in %, on netlists extracted with wire resistance.
In ``signoff run signoff/primitives.toml`` at the commit that added this
note the figures were:

=================  ========  ========  ========  ============
Row                tt        ss_hot    ff_cold   Limit
=================  ========  ========  ========  ============
mirror_n_ratio     0.0037%   0.0032%   0.0045%   -0.1% to 0.1%
mirror_p_ratio     0.024%    0.021%    0.030%    -0.1% to 0.1%
=================  ========  ========  ========  ============

With the wire resistance set to zero in a copy of the tt deck, the errors
fell to 0.0003% (nfet) and -0.0006% (pfet), so the residue comes from the
wiring. The reference sits in the middle of the row, furthest along the
source track from the ring, which fits the positive sign.

The mismatch rows take 20 fixed-seed samples at tt. They are stretch rows and
gate nothing.

=================  ======  =======  ================  ============
Row                Mean    Sigma    Mean +/- 3 sigma  Limit
=================  ======  =======  ================  ============
mirror_n_mismatch  0.70%   2.23%    -5.98% to 7.39%   -25% to 25%
mirror_p_mismatch  0.58%   2.20%    -6.03% to 7.18%   -25% to 25%
=================  ======  =======  ================  ============

A planted fault (``tests/faults/pair_poly_gap.patch``) widens one unit's gate
bar so that the poly gap to its neighbour drops to 0.19 um, and drc must fail
on the patched copy (the kit's poly.2 is 0.21 um).
