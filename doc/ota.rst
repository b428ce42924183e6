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
that leave a channel run out to its right end and join a column of met2 straps
beside the stack. The compensation array sits right of the straps with its CZ
trunk facing them, and the kick capacitor sits above the stack.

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
- The replica diode sinks about 60 uA in the park. Parts whose source is the
  ring's net run their source strips straight into the ring, and the nfet rings
  join a 3 um met1 ground spine on the left of the stack, which carries the VSS
  pin. Through the 0.26 um channel trunks alone the drop lifted the clamp level
  by 2.8 mV at ff_cold (design review, OTA layout).
- Cc is 16 units of 22.9 um in a 4 by 4 grid inside one ring of 20 dummy
  units, and the kick capacitor is one 40 um unit with no dummies.
- Every internal net carries a label in the top cell, so benches can probe
  n1, NR and S2 on the extracted netlist and the layout query can name the
  mirrors' reference nets.

The layout query (``make check-layout``) checks the OTA against its entry in
``views/layout.toml``: six p-tap and three n-tap rings, every gate inside a ring
of its type, ten shorted dummy gates, the pair's INM and INP gates on one
centroid, the outputs of the mirrors on DA, PB and IBIAS on their reference's
centroid, both traced from the drawn gates and their drains, and the two
capacitor structures each on its own sheet. The planted fault
``tests/faults/ota_ring_deleted.patch`` drops the ring of the third nfet group
and fails that query.

Rows after extraction
---------------------

The extracted figures are ``signoff run signoff/ota.toml`` at the commit that
enlarged the start-up kick and moved the replica's centre (the front-end
notes, Start-up over the crossings). The schematic figures are ``signoff sim
signoff/ota.toml`` of every bench with ``--schematic`` at the same commit.

==============  ========  =======================  =======================  =======================
Row             Limit     tt                       ss_hot                   ff_cold
==============  ========  =======================  =======================  =======================
ota_gain_low    66 dB     77.58 / 77.51            77.43 / 77.34            77.39 / 77.32
ota_gain_high   66 dB     79.04 / 78.92            74.86 / 74.35            79.66 / 79.57
ota_pm_reset    45 deg    66.1 / 65.6              65.9 / 65.5              64.4 / 63.9
ota_pm_int      45 deg    77.0 / 76.5              78.3 / 78.0              74.9 / 74.3
ota_startup     2 us      1.23 / 1.34              1.45 / 1.52              1.17 / 0.18
ota_pd_current  100 nA    0.250 / 0.261            0.227 / 0.250            0.279 / 0.287
ota_noise       80 nV     38.6 / 38.8              44.9 / 45.0              29.8 / 30.2
ota_clamp       10 mV     -2.47 / -2.22            -6.74 / -6.61            3.08 / 3.59
ota_park        1 mV      -0.047 / -0.146          -0.207 / -0.314          0.043 / -0.022
==============  ========  =======================  =======================  =======================

Each cell is schematic / extracted. Extraction costs 0.1 dB to 0.5 dB of gain
and 0.3 to 0.6 degrees of phase margin. The clamp level moves by 0.1 mV to
0.5 mV with the wiring that remains on the replica's ground. Start-up moves by
up to 1 us in either direction, because the figure is the last time OUT
leaves a 1 mV band after the clamp's release, and the release kick depends on
the clamp level to a few hundred microvolts. At ff_cold with the extracted
OTA, OUT stays within 1 mV of its level from 0.18 us after the enable, so the
release kick there is under 1 mV. The gain, phase margin, noise and
power-down rows did not move with the change of kick and replica, and their
figures are those of the commit that laid out the OTA.

The same benches on the extracted netlist at the crossings (a scratch
configuration with the crossings as corners, run outside CI) met every row at
the commit that laid out the OTA: start-up 1.07 us to 1.61 us (worst ss,
-40 C, 1.62 V), clamp level -5.1 mV to 7.6 mV (worst ff, 85 C, 1.98 V), park
-0.10 mV to 0.20 mV, gain 73.3 dB or more. With the replica's new centre the
schematic's clamp level over the crossings is -7.02 mV to +4.75 mV (the design
review, start-up over the crossings). The crossings were not run again after
extraction.

With ``tests/faults/tail_halved.patch`` (12 of the tail's 24 fingers in the
sizes and the schematic, so the layout follows) the extracted OTA starts up in
1.59 us (tt), 1.89 us (ss_hot) and 0.84 us (ff_cold), inside the 2 us row. The
fault stays a listed miss in ``signoff/pending``.

Parasitics
----------

Wiring capacitance from the extracted netlist of the signoff run at the commit
that laid out the OTA, summed over the pieces of each net, to every other net:

=====  ========  =========================================================
Net    Total     Largest parts
=====  ========  =========================================================
n1     197 fF    VSS 73.6 fF, TAIL 31.2 fF, NR 18.5 fF, DA 16.8 fF
OUT    589 fF    VSS 296.5 fF, CZ 103.1 fF, VDD 66.3 fF, PB2 32.3 fF
INM    137 fF    INP 29.9 fF, VDD 29.8 fF, TAIL 22.0 fF, PB2 15.7 fF
INP    120 fF    VDD 33.5 fF, INM 29.9 fF, n1 13.8 fF, OUT 11.4 fF
=====  ========  =========================================================

OUT to VSS is mostly the bottom plate of Cc over the substrate. By hand, the
143.4 um square met3 sheet at the 12.37 aF/um2 of met3 over the substrate in
the kit's Magic rules gives 254 fF, and about 23 fF more of fringe on its
573 um edge, 277 fF against the 296.5 fF extracted, which also counts the OUT
strap and trunks. The 197 fF on n1 is about 1% of Cc and sits beside the 1.3 pF
gate of the second stage, so the second pole barely moves, as the phase
margins above show.

INM is the summing node in the front end. Its straps run beside INP and n1 on
the 0.46 um pitch of the strap column, and it couples 15.7 fF to PB2, which
moves while OUT ramps. Through the 10 pF bank that is 1.6 mV at OUT for each
volt on PB2 at the end of a reading if it is not reset away. The front-end
floorplan must judge these couplings with the real bank (design review, OTA
layout).

Area
----

The OTA covers 367 um by 147 um, 54,161 um2 (figure ota.area_um2 of the same
run). Its devices take 14,255 um2: 4,264 um2 of MOS gate, 8,391 um2 of Cc and
1,600 um2 of kick capacitor. The dummies add 10,488 um2 of MiM and 134 um2 of
gate, so the drawn devices fill 46% of the area. Cc with its dummies, trunk
and ring takes 21,900 um2, and the replica diode (177 fingers of 4/2) is the
largest MOS block.

Not covered
-----------

- Mismatch of the OTA alone is not simulated. The front end's mismatch bench
  runs the schematic OTA.
- The halved tail is not caught after extraction (above).
- The crossings after extraction ran once outside CI.
