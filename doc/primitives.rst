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

MiM capacitor array
-------------------

``capacitor_array(counts, w, l)`` places cap_mim_m3_1 units of w by l um on a
grid and assigns them to the nets named in ``counts``, each with its number of
units. One complete ring of dummy units surrounds the working units, so every
working unit sees a neighbour at the same distance on every side. The bottom
plates are one met3 sheet on the bottom net, and a p-tap ring on VSS holds the
substrate under the array.

The assignment is point-symmetric. A unit and its mirror through the centre of
the array belong to the same net, so every net's centroid is the centre
exactly, on the 5 nm grid. Neighbours are given different nets where the
counts allow, which turns two equal nets on a square grid into a
checkerboard. A net with an odd count takes the centre unit, so at most one net
can be odd, and only on a grid with an odd number of rows and of columns. A map
given by the caller is checked the same way and refused if any centroid
differs.

Every row of working units carries one met4 line for each net across the whole
row, and each unit has a row of via3 to its own net's line only. The wiring
of a net is therefore the same whatever the assignment. Lines of the first net
leave to a trunk on the left, those of the second to a trunk on the right.
With two nets the met4 is its own image under a half turn about the centre,
with the two nets exchanged, so both nets see the same coupling to the bottom
plate. A third or later net takes a trunk outside the first two and passes
under them on a met3 jumper, kept 1.34 um from every capm (Magic's capm.11).
Such a net's wiring is not matched to the others.

Each dummy has both plates on the bottom net. Its top plate is tied by a short
met4 strap from one via3 on its capm to one via3 on the sheet just outside its
outer edge, between the lines where it sits in a row of working units.

==========  =====  =====================================================
Port        Metal  Net
==========  =====  =====================================================
each net    met4   top plates, the net's trunk
bottom      met3   bottom plates, the strip below the array (BOT by default)
VSS         met1   top side of the tap ring
==========  =====  =====================================================

Units must be at least 1 um on a side (capm.1) and lie on the 10 nm grid, so
that their centres lie on the 5 nm grid. L must leave room for the lines and
the dummy tie at a pitch of 0.8 um, so at least 2.08 um with two nets and
2.88 um with three. Zero or fractional counts, an odd count that cannot be
split into common-centroid halves, counts that do not fill whole rows of the
columns asked for, and a net that is also the bottom or substrate net are
refused.

The combined models of the kit give a unit 2 fF/um2 over W and L each grown by
0.15 um at the typical corner, so a 9.85 um unit is 200 fF. The mismatch of one
unit is sigma(dC/C) = 0.47% over the square root of that area in um2.

Port exits
----------

A pair or mirror that is to be joined by the channel router takes
``exit_pitch``, the router's column pitch (0.46 um). Every port then leaves
the ring on met2 at a column k ``exit_pitch`` from the cell's origin and runs
to the cell's edge, where the channel's branch continues it. Note that the
ports are then these stubs, not the jumpers and tracks of the tables above.

- The pair's ports leave across the top. The jumpers move onto the columns
  (DA and GA at one and two pitches left of the row, DB and GB at the first
  columns 0.5 um or more beyond its right end) and run on up past the top gate
  track in met1, to a via 0.43 um above it. The source leaves three pitches
  left of the row, from a via on the ring. The ring stands 0.65 um clear of
  the top gate track instead of 0.40 um.
- The mirror's ports leave across the bottom. The REF jumper moves to one
  pitch left of the row and runs down past the source track. Each output
  drops in met1 from its track at a column that keeps 0.40 um from every strip
  running past it to a lower track, and that either meets one of its own
  strips or keeps 0.40 um from them too. Where no column does, as with short
  fingers, the riser is its own strip nearest the middle, with a met2 jog to
  the column. ``exit_columns`` can ask for an output's column, to meet a
  partner's pin, and a column that breaks these rules is refused. The source
  leaves two pitches left of the row.

Blocks need a few variants of these, all with port exits.

- A pair can have a body apart from its source (``body``), as the OTA's pfet
  pair has its n-well on VDD and its source on TAIL. The ring is then on the
  body, the end dummies are shorted to the source by a met1 strap from the
  outer strip to the gate pad, and the source leaves three pitches left of the
  row from its own jumper. The body leaves from the ring one pitch right of GB.
- A mirror can take each output's unit count (``units``) in place of the
  ratios, and an output can have a gate of its own (``gates``), as the OTA's
  second-stage load sits on PB2 in the row of the PB diode. Each unit then has
  its own poly bar, each gate net its own track above the row, and each own
  gate a jumper one more pitch to the left, with the source one pitch further.
- ``feltile/primitives/group.py`` draws plain devices side by side in one
  ring (``device_group``): each part is one diffusion of fingers with its gate
  pad above and a drain and a source track below, which rise on met1 risers
  beyond the part's end. Every net leaves across the top on the column grid,
  and the ring's net on column 0. A part whose source is the ring's net also
  runs its source strips straight down into the ring. ``ring=False`` leaves
  the ring out.
- ``capacitor_array`` takes a single net (the OTA's Cc), and ``capacitor``
  draws one lone unit on its own met3 plate, its top plate on met4 over rows
  of via3.

Rows of plain MiM units
-----------------------

``capacitor_rows(rows, w, l, top, bottom)`` draws cap_mim_m3_1 units of w by l
um in left-aligned rows, ``rows`` giving the units of each row from the
bottom, for a capacitor that is matched to nothing (the OTA's Cc). There are
no dummies, no common-centroid grid and no tap ring. The bottom plates are
one met3 sheet. Where a row is shorter than its neighbour the sheet reaches one
gap past the shorter row, because the KLayout deck's capm.2b wants met3 under
the corner between two units' plates grown by 0.14 um.

A 0.5 um met4 line runs 1 um below the top edge of each row and reaches every
unit of the row through a row of via3. A 1 um met4 spine over the first column
joins the lines. A full met4 plate over each unit would be simpler, but
Magic's extraction counts met4 over the capm as wiring to the met3 below it
(about 0.088 fF/um2, 139 fF under the OTA's 40 um kick plate), and joining
plates with bridges narrower than 3 um trips Magic's met4.5a.

==========  =====  =====================================================
Port        Metal  Net
==========  =====  =====================================================
top         met4   right end of each row's line
bottom      met3   right edge of the sheet beside each row
==========  =====  =====================================================

An empty list of rows, a row of no units and equal top and bottom nets are
refused.

Channel router
--------------

``route_channel(cell, top, bottom, y_bottom)`` joins the pins of two facing
rows across a horizontal channel. Pins are given as (x, net) on the channel's
upper and lower edges, on the branch metal, on the columns ``origin`` + k
``pitch``. Trunks run on met1 and branches on met2 by default, and
``trunk="met2", branch="met1"`` swaps them. Nets named in ``left`` and
``right`` also run out to the channel's ends, where the block can take them
as ports. The channel is made as high as its tracks need, (tracks + 1) times
0.46 um, unless ``y_top`` is given.

The planning works on column numbers.

- Each net starts as one trunk segment over its span. Every column where two
  different nets face each other asks for the top net's segment to lie above
  the bottom net's.
- A cycle of these constraints is broken by a dogleg. The router splits a
  segment of the cycle first at a pin column of its own net and otherwise at a
  column that holds no pin and no other dogleg, taking the split that leaves
  the fewest segments on cycles. A cycle with no such column inside its spans
  is refused.
- Tracks are filled from the top by the left-edge rule. A segment waits until
  every segment that must lie above it has a track, and segments of different
  nets on one track keep at least one column apart.
- ``apart`` lists pairs of net sets, such as the digital and the sensitive
  nets of a block, and ``separation`` (1 by default) the tracks they must keep
  between them. Where the spans of two such nets come within a column of each
  other, neither shares the other's track and their tracks differ by more than
  ``separation``. A track that nothing else can take is left empty, so the
  channel grows by a track or two instead of failing.

``x_right`` may map each net that leaves on the right to its own end, so a
trunk stops at its own strap and does not run on past the others.

With 0.46 um between tracks and between columns, 0.26 um wires and ends
0.16 um past the via centre keep 0.14 um of spacing on both metals. The
router returns the number of tracks (empty ones included), the channel's
height, the shapes it drew, each trunk segment with its net and track, the
trunk ends at the channel's ends and the doglegs. A pin off the
column grid or the 5 nm grid, two pins on one column of one edge, a net with
one pin and no exit, and a channel lower than its tracks need are each
refused with an Unroutable error.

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

===================  ==========  =============  ===================================
Cell                 Unit (um)   Units a net    Arrangement
===================  ==========  =============  ===================================
cap_array            5 by 5      A 4, B 4       2 by 4, ring of 16 dummies
cap_array_three      4 by 4      A 2, B 4, C 2  2 by 4, C under A's trunk on met3
cap_array_centre     3 by 3      A 5, B 4       3 by 3, A in the centre
cap_bank             9.85        RED 50, IR 50  10 by 10 checkerboard, 44 dummies
===================  ==========  =============  ===================================

=============  ======================================================================
Cell           Arrangement
=============  ======================================================================
channel_stage  pair of pfet_01v8_lvt (W 2 um, L 0.5 um, source S) under a 1:1 mirror
               of nfet_01v8 (W 2 um, L 2 um) shifted three columns right, DA on the
               diode; six nets and three tracks
channel_cross  the same pair under a 1:1 mirror with L of 1.25 um straight above it,
               the diode on DB and the mirror's OUT asked for on the DB column; the
               drain nets face each other both ways, so the channel takes a dogleg
               and four tracks
=============  ======================================================================

In both, GA and S leave the channel on the left and GB, OUT and VSS on the
right, so the block's ports are the trunk ends.

cap_bank is the pair of 10 pF banks of the front end, with OUT as the bottom
net.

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

Capacitor benches
-----------------

The ratio bench (``benches/cap_ratio.sp``) drives the bottom plate of
cap_array and of cap_bank with 1 V at 100 kHz, holds every top plate at
ground through its own source, and reads each net's capacitance to the
bottom plate from its current. That is the capacitance that sets the
integrator gain, because the unselected bank's top plate sits at VREF and the
selected one at the virtual ground. Parasitics are extracted as capacitance
only. The sigma bench (``benches/cap_sigma.sp``) holds 200 copies of cap_array
in one mismatch run, each with its own draws, and compares the spread of their
A to B ratios with the hand figure of sqrt(2) x 0.47% / sqrt(4 x 5.15 x 5.15),
which is 0.0645%.

The rows are held at every corner, and the mismatch rows at tt with fixed
seeds. The figures below are from ``signoff run signoff/primitives.toml`` at
the commit that added this note.

======================  ======================  ============================================
Row                     Bound                   Figure
======================  ======================  ============================================
cap_array_balance       within 0.02%            0 at tt, ss_hot and ff_cold
cap_bank_balance        within 0.02%            0 at tt, ss_hot and ff_cold
cap_array_mismatch      within 0.4%, stretch    -0.205% to +0.257% (sigma 0.077%)
cap_bank_mismatch       within 0.05%            -0.0276% to +0.0254% (sigma 0.0088%)
cap_sigma_check         0.75 to 1.33            0.926 and 1.047 (sigma 0.0598% and 0.0675%)
======================  ======================  ============================================

The balance rows read exactly zero because the extracted wiring of the two
nets is equal to the last printed digit. In cap_bank each bank has 207.6 fF of
wiring capacitance to OUT, RED and IR couple by 72.7 fF, and OUT has 240 fF to
VSS. A bank is then 10.205 pF at tt, 8.937 pF at ss_hot (low MiM capacitance)
and 11.568 pF at ff_cold. The 20-sample sigma of the bank ratio, 0.0088%, lies
within 6% of its hand figure of 0.0094% (0.47% / sqrt(5000) times sqrt(2)),
and that of cap_array within 20% of 0.0645%, which is what 20 samples allow.

Layout query
------------

``python -m feltile.query`` reads built GDS files with ``klayout.db`` and
checks, without simulation, the parts of the layout that matching rests on:
the guard rings, the dummy gates at the row ends, the dummy ring of each
capacitor array and the centroids of its nets and of its matched MOS devices.
``make check-layout`` runs it on the GDS of every test cell and of the OTA,
and ``make check`` includes that step. What
each cell must hold is written by hand in ``views/layout.toml``, one table a
cell, from what each generator is meant to draw.

The cell is flattened and its nets are traced with ``LayoutToNetlist``. The
source and drain diffusion (diff outside the poly), the tap and the poly join
li through licon, and li joins met1, met2 and met3 through mcon, via and via2.
A via3 over capm joins that capm, the unit's top plate, to met4, and a via3
anywhere else joins met3 to met4. The capm is not joined to the met3 under it,
which is the unit's bottom plate. Labels are the texts on the label and pin
layers of li to met4, and each names the net of the metal at its origin. Net
names come only from these texts in the GDS.

=============  ================================================================
Check          Passes when
=============  ================================================================
rings          the closed tap rings of each type match the expectation. A
               ring is a tap polygon with a hole. A p-tap ring lies in psdm
               off the nwell, an n-tap ring in nsdm inside the nwell.
gates          every nfet gate (poly over diff off the nwell) lies in a hole
               of a p-tap ring, every pfet gate (in the nwell) in a hole of an
               n-tap ring, and the gates of each type match the expectation
ring nets      every ring's net carries a label
dummy gates    the gates inside a ring of their type whose gate, source and
               drain are all on one net (shorted devices, which LVS drops)
               match the expectation in number
row ends       in a matched cell, the first and the last gate along each
               diffusion (ordered along its longer side) are such dummies
units          the units (capm rectangles, all of one size) on each labelled
               top-plate net match the expectation, and so do the dummies,
               which are the units whose top plate is on their bottom net
dummy ring     the units over each met3 sheet fill a whole grid, every unit
               on its outer rows and columns is a dummy, and no inner unit is
centroids      the area-weighted centroids of the two named nets are equal,
               computed exactly as fractions of the database unit, and lie
               on the 5 nm grid
arrays         with ``arrays``, each met3 sheet is matched to the table whose
               nets are exactly its units' top-plate nets, and the unit,
               dummy, ring and centroid checks run on each array alone.
               ``dummy_units = 0`` is a lone capacitor or an array with no
               dummy ring.
pairs          the non-dummy gates on each of two named gate nets have equal
               centroids on the 5 nm grid, whatever order the names come in
mirrors        for each named reference net, its diode-connected gates exist,
               and every group of gates that shares their diffusion and
               their source but drains into another net has the reference's
               centroid on the 5 nm grid. An output's gate may be another
               net (the OTA's second-stage load on PB2).
=============  ================================================================

The query prints one line per finding, ``CELL: ok ...`` or ``CELL: MISS ...``,
then a count of the misses, and exits with 1 on any miss. The centroids are
printed in um, and on a miss so is the offset of the second net's centroid
from the first's. The text for gates without their ring is kept as it is
(``N nfet gates outside a closed p-tap ring``), because the planted fault
below is judged by it. A check that cannot run prints a MISS line that says
why: a missing or unreadable GDS, a file with more than one top cell, a cell
missing from the expectation, a label on no metal, units on a net with no
label, a named net with no units, an unknown key in the expectation, or a
crash of the query.

The query does not check:

- design rules, device sizes or the netlist, which DRC and LVS cover
- the implant of a gate's diffusion, because a gate's type is taken from the
  nwell alone
- that a ring is tied anywhere, or that its label is the right supply, only
  that it carries one
- the wiring of the capacitor nets beyond connectivity (coupling and
  resistance are judged by the benches)
- a mirror whose reference and outputs sit on separate diffusions, which
  the mirror check refuses
- a via3 across a capm edge, which it reads as joining both plates (such a
  via3 breaks capm.4)

Planted faults
--------------

- ``tests/faults/pair_poly_gap.patch`` widens one unit's gate bar so that the
  poly gap to its neighbour drops to 0.19 um, and drc must fail on the patched
  copy (the kit's poly.2 is 0.21 um).
- ``tests/faults/cap_line_wide.patch`` draws the first net's met4 lines of
  every array 0.2 um wider, so only that net gains coupling to the bottom
  plate, and the cap_bank_balance row must fail. In
  ``signoff run signoff/primitives.toml`` at the commit that added this note
  it read 0.190% to 0.246% over the corners, about 20 fF on a bank, which is
  the whole mismatch budget of the front end.
- ``tests/faults/ring_deleted.patch`` makes ``mos_row`` draw its guard ring
  for pfets only, so row_nfet and row_nfet_lvt lose their p-tap ring, and
  ``make check-layout`` must fail with "nfet gates outside a closed p-tap
  ring".
- ``tests/faults/ota_ring_deleted.patch`` draws the OTA's third nfet group
  without its ring, and ``make check-layout`` must fail with "ota: MISS 71
  nfet gates outside a closed p-tap ring".
