Layout of the OTA
=================

The OTA of the front end is drawn by ``feltile/blocks/ota.py`` from the
primitives, with every size read from ``design/sizes.toml``. ``make gds``
writes ``build/gds/ota.gds`` with the test cells, and ``signoff/ota.toml``
judges it through DRC, LVS against ``schematics/ota.spice`` and "rc"
extraction, then runs every row of the OTA on the extracted netlist. The
circuit and its sizes are in the sizing notes.

Floorplan
---------

The devices sit in three stages stacked from the bottom. Each stage is a line
of blocks whose ports leave upwards on met2, a routed channel (met1 trunks,
met2 branches), and a line of blocks above whose ports leave downwards. Nets
that leave a channel run out to the right and join a column of met2 straps
beside the stack, and every port leaves on met3 at the right edge, which faces
the front end's bank. Cc and the kick capacitor sit in a band above the stack.

=========  ==============================================  ==============================================
Stage      Below the channel                               Above the channel
=========  ==============================================  ==============================================
1          input pair, common-centroid ABBA over BAAB,     first-stage load, interdigitated 1:1 mirror;
           in an n-well ring on VDD; pfet group (replica   PMOS row of the bias diode, the tail and the
           copy and its drain switch, pull-ups, filter     second-stage load, interdigitated around the
           bypass, park inverter)                          diode, the load on its own gate PB2
2          second stage with its source switch, nulling    second share of the replica diode, PB2 filter
           device, n1 and CZ clamps, first share of the    and its bypass nfet, EN switch of the IBIAS
           replica diode                                   copies (flipped)
3          third share of the replica diode, kick and      IBIAS mirror, one diode unit of two fingers in
           park inverter nfets                             the middle of its 38 copies
=========  ==============================================  ==============================================

- Stage 1 holds every net of the first stage (DA, n1, TAIL) and of the PMOS
  bias (PB, PB2) in one channel, so the input pair, its load and the tail meet
  without a strap.
- Every block has its own closed ring: p-tap on VSS around nfets and an n-tap
  in an n-well on VDD around pfets. The input pair's well is on VDD, as the
  sizing needs for the tail's headroom, so its end dummies are shorted to the
  pair's source (TAIL) instead of the ring.
- The nets fall into classes: sensitive (INM, INP, n1, CZ, OUT, NR, S2 and the
  first stage's DA and TAIL), bias (PB, PB2, BD, IBIAS, RS), digital (EN, ENB,
  PARK, PARKB) and the supplies. In every channel at least two tracks lie
  between a digital trunk and a sensitive one wherever their spans come within
  a column, and the router leaves tracks empty where nothing else fits between
  them. Each trunk stops at its own strap.
- The straps run, from the stack outwards: PARKB, PARK, ENB, EN, then VDD,
  then BD, IBIAS, PB, PB2, then VSS, then NR, n1, CZ, INP, INM and OUT. A
  supply strap stands between each pair of classes, and IN and OUT are the two
  straps nearest the edge.
- The replica diode sinks about 60 uA in the park. Parts whose source is the
  ring's net run their source strips straight into the ring, and the nfet rings
  join a 3 um met1 ground spine on the left of the stack. The spine turns into
  a 3 um bar along the top of the stack, which ends in the VSS pin at the right
  edge and joins the VSS strap. Through the 0.26 um channel trunks alone the
  drop lifted the clamp level by 2.8 mV at ff_cold (design review, OTA
  layout).
- Cc is 16 plain units of 22.9 um in rows of 6, 6 and 4 on one met3 sheet on
  OUT, with no dummies and no tap ring, because it is matched to nothing. Its
  wires leave the right end of the second row above the kick capacitor, OUT on
  the sheet and CZ on the row's met4 line. The kick capacitor is one 40 um unit
  right of Cc, wired to the PB and ENB straps from its right side.
- Every internal net carries a label in the top cell, so benches can probe
  n1, NR and S2 on the extracted netlist and the layout query can name the
  mirrors' reference nets.

=====  =====  ========  ===================================================
Port   Metal  y (um)    Note
=====  =====  ========  ===================================================
INP    met3   24.6      over the first stage's channel
INM    met3   26.1      the summing node in the front end
OUT    met3   27.6      next to INM, from the strap nearest the edge
VDD    met3   57.9      middle of the edge
IBIAS  met3   80.6      over the third stage's channel
EN     met3   82.3      top of the stack, 55 um from OUT
PARK   met3   83.8      top of the stack
VSS    met1   85.8      3 um bar, 87.3 um at its centre
=====  =====  ========  ===================================================

Every pin ends on the right edge at x = 210.8 um, with the block's lower left
corner at (-4.5, 0) um.

The layout query (``make check-layout``) checks the OTA against its entry in
``views/layout.toml``: five p-tap and three n-tap rings, every gate inside a
ring of its type, ten shorted dummy gates, the pair's INM and INP gates on one
centroid, the outputs of the mirrors on DA, PB and IBIAS on their reference's
centroid, both traced from the drawn gates and their drains, and the two
capacitor structures each on its own sheet with no dummy unit. The planted fault
``tests/faults/ota_ring_deleted.patch`` drops the ring of the third nfet group
and fails that query.

Rows after extraction
---------------------

The extracted figures are ``signoff run signoff/ota.toml`` at the commit that
drew the present floorplan (579c1bf: Cc without dummies, straps by class, pins
on the right edge), before it (3f487ad) in parentheses where the figure moved. The schematic
figures are ``signoff sim signoff/ota.toml`` of every bench with
``--schematic`` at the commit that enlarged the start-up kick and moved the
replica's centre (the front-end notes, Start-up over the crossings); the
schematic has not changed since.

==============  ========  ==============================  ==============================  ==============================
Row             Limit     tt                              ss_hot                          ff_cold
==============  ========  ==============================  ==============================  ==============================
ota_gain_low    66 dB     77.58 / 77.50                   77.43 / 77.34                   77.39 / 77.32
ota_gain_high   66 dB     79.04 / 78.93                   74.86 / 74.44 (74.35)           79.66 / 79.58
ota_pm_reset    45 deg    66.1 / 66.1 (65.6)              65.9 / 65.8 (65.5)              64.4 / 64.5 (63.9)
ota_pm_int      45 deg    77.0 / 76.8 (76.5)              78.3 / 78.2 (78.0)              74.9 / 74.7 (74.3)
ota_startup     2 us      1.23 / 1.28 (1.34)              1.45 / 1.48 (1.52)              1.17 / 0.18
ota_pd_current  100 nA    0.250 / 0.261                   0.227 / 0.250                   0.279 / 0.287
ota_noise       80 nV     38.6 / 38.8                     44.9 / 45.0                     29.8 / 30.2
ota_clamp       10 mV     -2.47 / -2.01 (-2.22)           -6.74 / -6.43 (-6.61)           3.08 / 3.86 (3.59)
ota_park        1 mV      -0.047 / -0.069 (-0.146)        -0.207 / -0.230 (-0.314)        0.043 / 0.032 (-0.022)
==============  ========  ==============================  ==============================  ==============================

Each cell is schematic / extracted. Extraction costs 0.1 dB to 0.4 dB of gain
and up to 0.2 degrees of phase margin. With half the wiring capacitance on OUT
(below) the phase margins gained 0.2 to 0.6 degrees over the previous drawing.
The clamp level moves by 0.3 mV to 0.8 mV with the wiring that remains on the
replica's ground, and by up to 0.3 mV with the new ground bar. Start-up moves
by up to 1 us in either direction, because the figure is the last time OUT
leaves a 1 mV band after the clamp's release, and the release kick depends on
the clamp level to a few hundred microvolts. At ff_cold with the extracted
OTA, OUT stays within 1 mV of its level from 0.18 us after the enable, so the
release kick there is under 1 mV.

The same benches on the extracted netlist at the crossings (a scratch
configuration with the crossings as corners, run outside CI) met every row at
the commit that laid out the OTA: start-up 1.07 us to 1.61 us (worst ss,
-40 C, 1.62 V), clamp level -5.1 mV to 7.6 mV (worst ff, 85 C, 1.98 V), park
-0.10 mV to 0.20 mV, gain 73.3 dB or more. With the replica's new centre the
schematic's clamp level over the crossings is -7.02 mV to +4.75 mV (the design
review, start-up over the crossings). The crossings were not run again after
extraction with the present floorplan, except the start-up study below.

The start-up study's five extracted crossings (the front-end notes, Start-up
over the crossings) ran again with the OTA's extracted netlist of the present
floorplan spliced into the front end as ``make review-startup`` splices it: 40
fixed-seed samples each of the startup bench (``signoff sim
design/review/startup.toml startup --corner CROSSING --samples 40 -D
netlist=...`` with ``--out build/review/startup25/extracted/CROSSING``, and the
nominal runs with ``--samples 0``), tabled by ``design/review/startup_table.py
build/review/startup25`` into ``design/review/startup_floorplan.csv``. Every
sample started within 2 us. Mean plus three sigma and the worst sample, before
(``design/review/startup.csv``, run at 1d02204) and after:

=========================  ======================  ======================
Crossing (MiM)             Mean + 3 sigma (us)     Worst sample (us)
=========================  ======================  ======================
ss, -40 C, 1.62 V (high)   1.757 / 1.707           1.851 / 1.751
ss, 85 C, 1.62 V (high)    1.718 / 1.662           1.712 / 1.666
ss, -40 C, 1.62 V (low)    1.671 / 1.631           1.815 / 1.741
ss, 85 C, 1.98 V (high)    1.597 / 1.540           1.589 / 1.538
ff, 85 C, 1.62 V (high)    1.456 / 1.395           1.317 / 1.529
=========================  ======================  ======================

Every mean fell by 17 ns to 73 ns, as OUT lost half its wiring capacitance to
VSS and the digital nets their coupling to CZ and OUT. Mean plus three sigma at
ss, -40 C, 1.62 V with high MiM is still 7 ns above the 1.7 us aimed for
(finding S2 of the design review). At ff, 85 C the worst sample rose by
212 ns and stays 0.47 us inside the row. There 30 of the 40 samples start in
0.81 us to 0.84 us and the rest spread up to 1.53 us, so sigma (0.168 us) and
the worst sample move with a few samples of the tail.

With ``tests/faults/tail_halved.patch`` (12 of the tail's 24 fingers in the
sizes and the schematic, so the layout follows) the extracted OTA starts up in
1.50 us (tt), 1.84 us (ss_hot) and 1.31 us (ff_cold), inside the 2 us row. The
fault stays a listed miss in ``signoff/pending``.

Parasitics
----------

Wiring capacitance from the extracted netlist of the signoff run, summed over
the pieces of each net by ``design/review/coupling.py`` (``make
review-coupling``), before the present floorplan (3f487ad) and after it
(579c1bf):

=====  ===============  ====================================================================
Net    Total            Largest parts, after
=====  ===============  ====================================================================
n1     197 / 192 fF     VSS 73.7 fF, TAIL 31.2 fF, NR 17.9 fF, DA 16.8 fF
OUT    589 / 395 fF     VSS 146.9 fF, CZ 79.3 fF, VDD 65.3 fF, PB2 32.2 fF
INM    137 / 112 fF     VDD 29.7 fF, TAIL 22.1 fF, INP 17.7 fF, PB2 15.4 fF
INP    120 / 99 fF      VDD 33.6 fF, INM 17.7 fF, n1 10.6 fF, PB 9.0 fF
CZ     157 / 127 fF     OUT 79.3 fF, VSS 26.2 fF, VDD 9.7 fF, NR 3.4 fF
=====  ===============  ====================================================================

OUT to VSS fell from 296.5 fF to 146.9 fF, most of it the bottom plate of Cc
over the substrate. By hand, the sheet of rows of 6, 6 and 4 units covers
9,150 um2, which at the 12.37 aF/um2 of met3 over the substrate in the kit's
Magic rules gives 113 fF, and its 430 um of edge adds about 17 fF of fringe at
the 0.04 fF/um of the previous sheet, 130 fF against the 146.9 fF extracted,
which also counts the OUT strap and trunks. The dummy ring had doubled the
sheet. CZ to OUT fell from 103 fF to 79 fF, as one met4 line a row replaces
the trunk and the line of each unit. The 192 fF on n1 is about 1% of Cc and
sits beside the 1.3 pF gate of the second stage, so the second pole barely
moves, as the phase margins above show.

Note that Magic counts met4 over a capm as wiring to the met3 sheet below,
though the capm shields it. The kick capacitor's full met4 plate gives 139 fF
from PB to ENB in every extraction (0.088 fF/um2 over its 1,588 um2 of plate),
4% on top of its 3.2 pF, so the extracted kick is that much larger than the
drawn one. Cc's lines avoid this (the primitives notes, Rows of plain MiM
units).

INM is the summing node in the front end. It couples 15.4 fF to PB2, which
moves while OUT ramps. Through the 10 pF bank that is 1.5 mV at OUT for each
volt on PB2 at the end of a reading if it is not reset away. The front-end
floorplan must judge these couplings with the real bank (design review, OTA
layout).

Coupling of the digital nets
----------------------------

Capacitance from each digital net to each sensitive net, summed over the
extracted netlist as above, before / after, in fF. DA and TAIL see no
digital net in either drawing.

=======  ===========  ===========  ===========  ============  ============  ===========  ===========  ============
Digital  INM          INP          n1           CZ            OUT           NR           S2           Total
=======  ===========  ===========  ===========  ============  ============  ===========  ===========  ============
EN       3.27 / 0.03  0.24 / 0.03  3.29 / 0.21  11.48 / 2.77  0.43 / 0.21   0.62 / 0.47  0.59 / 0.39  19.91 / 4.11
ENB      3.05 / 0.03  0.13 / 0.03  0.07 / 0.06  0.09 / 0.03   0.11 / 0.81   2.59 / 0.10  0.00 / 0.00  6.05 / 1.06
PARK     0.10 / 0.03  0.09 / 0.03  0.43 / 0.35  10.37 / 0.45  13.12 / 0.16  0.74 / 0.59  0.00 / 0.00  24.85 / 1.62
PARKB    0.07 / 0.04  0.08 / 0.04  0.06 / 0.08  0.09 / 0.04   0.15 / 0.08   4.49 / 2.03  0.00 / 0.00  4.94 / 2.32
Total    6.49 / 0.14  0.54 / 0.12  3.84 / 0.71  22.04 / 3.29  13.81 / 1.27  8.44 / 3.19  0.59 / 0.39  55.74 / 9.11
=======  ===========  ===========  ===========  ============  ============  ===========  ===========  ============

A full-swing edge of 1.8 V puts C times 1.8 V on the sensitive net:

====  =================  =================  ================================================
Net   Worst before       Worst after        Note
====  =================  =================  ================================================
CZ    PARK 18.7 fC       EN 5.0 fC          PARK now 0.8 fC, at the end of every park
OUT   PARK 23.6 fC       ENB 1.5 fC         low impedance in both phases
NR    PARKB 8.1 fC       PARKB 3.7 fC       inside the pfet group, the RS switch's gate
INM   EN 5.9 fC          PARKB 0.08 fC      the summing node
n1    EN 5.9 fC          PARK 0.6 fC        the first stage's output
S2    EN 1.1 fC          EN 0.7 fC          inside the second stage's group
====  =================  =================  ================================================

The fall of PARK at the end of the park was the edge that mattered, because it
lands on CZ and OUT when the clamp releases. It now puts 0.8 fC on CZ, against
18.7 fC before and about 3 fC of the clamp switch's own injection (by hand,
half the channel charge of its 4 um by 0.15 um gate and its overlap). The
largest coupling left is EN to CZ, 2.77 fF. Magic gives it as one figure
spread evenly over the pieces of the two nets, so where it sits was not
measured. Both nets meet inside the second stage's group (the source switch
and the CZ clamp) and in its channel, where EN runs three tracks below CZ over
about 80 um. EN moves once, at the enable, while the clamp still holds CZ.
NR to PARKB stays inside the pfet group, where PARKB is the gate of the
replica's own drain switch.

Area
----

The OTA covers 215.3 um by 161.5 um, 34,764 um2 (figure ota.area_um2 of the
same run), against 367 um by 147 um and 54,161 um2 before. Its devices take
14,255 um2: 4,264 um2 of MOS gate, 8,391 um2 of Cc and 1,600 um2 of kick
capacitor, so they fill 41% of the block, against 26% before. The stack with
its spine and straps takes about 215 um by 89 um. The band above it, 71.7 um
high, holds Cc (143.4 um wide) and the kick, and about 4,500 um2 of it holds
no capacitor: beside the row of four units, above the kick and over the
straps.

Front-end floorplan
-------------------

The pins on the right edge let the front end place its two banks level beside
the OTA. The banks with their dummy ring are 139 um by 133 um, so with a
column of about 25 um between them for the reset, select, tie and park
switches and the phase logic, the front end comes to about 380 um by 162 um,
near 62,000 um2, against about 367 um by 300 um with the banks above the OTA
as it was drawn before. INM and OUT leave 1.5 um apart at y 26 um to 28 um,
so the reset switch and the select switches can sit at the bottom of the
switch column, beside the bank's lower corner where its OUT sheet and its
trunks begin. EN and PARK enter at the top, 55 um away, where the phase logic
can sit above the switches. VSS enters on the 3 um bar at the top of the stack
and VDD in the middle of the edge. The library's cap_bank cell has its IR
trunk on the side away from the OTA, which would make the IR lead at least
139 um longer than RED's (finding F9 of the design review), so the front end
draws its bank with both trunks facing the switches. As drawn the front end
is 397.97 um by 161.47 um (the front-end notes, Layout).

Not covered
-----------

- Mismatch of the OTA alone is not simulated. The front end's mismatch bench
  runs the OTA inside the "c" extraction of the whole front end.
- The halved tail is not caught after extraction (above).
- The crossings after extraction ran once outside CI at the commit that laid
  out the OTA. With the present floorplan only the start-up study's five
  extracted crossings ran, outside CI.
- The kick capacitor's full plate is extracted 139 fF (4%) larger than drawn
  (Parasitics).
