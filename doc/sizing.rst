Sizing of the OTA
=================

The front end's OTA is a two-stage Miller amplifier with a PMOS input pair,
because the input sits at VREF (0.30 V). The sizes follow from rules in
``feltile/sizing/ota.py``, from operating points that ngspice reads back at the
corners (``feltile/sizing/opoint.py``), from the switch sizing
(``feltile/sizing/switches.py``) and from the SNR study
(``feltile/sizing/snr.py``). ``make sizes`` runs them and writes
``design/sizes.toml``, and the schematic ``schematics/ota.spice`` is held equal
to that file by a test. The OTA's own benches run in ``signoff/ota.toml`` on
the schematic at tt, ss_hot and ff_cold.

Circuit
-------

- The input pair is pfet_01v8_lvt (24 fingers of 4/4 a side) in weak
  inversion, in an n-well on VDD. A standard-Vt pfet would leave the tail no
  headroom at 1.62 V. The body effect lifts the tail by about 0.15 V, which
  leaves the load room to run in moderate inversion.
- The first-stage mirror load is nfet_01v8_lvt, four fingers of 3.89/4 a side
  at 0.95 uA a square. In the kit's noise model an nfet carries about 1.7
  times 2 q Id of drain noise and the lvt pfet about 0.6, so the load is the
  largest noise source, and moderate inversion cuts its gm for the current.
- The second stage is the nfet_01v8_lvt common source (42 fingers of 4/2) with a
  pfet_01v8 load (40 units of 12/1.5) and the power-down source switch
  (nfet_01v8 4/0.15) below it.
- Cc is sixteen cap_mim_m3_1 of 22.9 um (17.0 pF). The nulling resistor is a
  triode nfet_01v8 (1.5/1.25, about 8.7 kOhm at ss_hot) with its gate on VDD,
  between n1 and Cc.
- IBIAS (100 nA) feeds an always-on nfet_01v8_lvt diode (two fingers of
  0.67/2). Its 38 copies, gated in their drains by EN, feed the pfet_01v8 diode
  (12 units) that biases the tail (24 units, 7.6 uA) and the second-stage load. A pull-up holds that
  diode's gate at VDD while EN is low.
- The start-up kick is one cap_mim_m3_1 of 40 um from PB to an inverse of EN
  (nfet 0.42/0.15, pfet 0.42/2). When EN rises, its bottom plate falls by VDD
  and takes PB most of the way to its level. The size comes from the start-up
  study over the crossings (the front-end notes, Start-up over the crossings),
  which ran 32 um, 40 um, 48 um and 56 um with 40 samples at the slowest
  crossings. At 32 um PB was still up to 10 mV above its level when the start-up
  park ended at ss, -40 C, 1.62 V with high MiM, and 3 of 40 samples took over
  2 us. Larger kicks overshoot PB at ff, 85 C and slow that crossing.
- The second-stage load takes its gate from PB2, a filtered copy of PB: an
  nfet_01v8_lvt of 0.42/20 with its gate on VDD (near 1 MOhm) into the load's
  gate capacitance. A transmission gate bypasses it while PARK is high, so PB2
  follows PB during every park, and a pull-up holds PB2 at VDD while EN is
  low. The filter keeps the noise of the IBIAS diode, which the 38 copies and
  the 3.3 to 1 mirror carry into the second stage, out of OUT above the loop's
  crossover.
- During the park (PARK high) a replica of the second stage runs: a pfet copy
  switched in its drain by PARK into an nfet_01v8_lvt diode at the second
  stage's current density. Switches clamp both n1 and CZ (the node between the
  nulling device and Cc) to it. In the front end the controller holds PARK
  high for 0.8 us after EN rises, so start-up begins with n1 and CZ at their
  level whatever the OTA did before it was powered down, and for 0.7 us after
  each rise of RST.

==========  =========  ===============================================
Port        Kind       Function
==========  =========  ===============================================
INM, INP    in         inverting and non-inverting inputs
OUT         out        output
EN          digital    high enables the bias
PARK        digital    high clamps n1 and CZ to the replica and bypasses
                       the PB2 filter
IBIAS       in         100 nA into the always-on diode
VDD, VSS    supply
==========  =========  ===============================================

Rules
-----

The sizes come out of these rules, in this order. The measured inputs are the
gm/id of the pair (14.5 /V) and of the second stage (20.6 /V), read from the
schematic by ``make sizes``, and the noise figures of the noise model below.

- GBW is 0.5 MHz, the low end of the plan's range, for the least power.
- Cc is the least whole number of 1 pF units whose dark-sample noise in the
  noise model meets 150 uV with the 25% margin of finding R5 and a further
  factor of 1.2 for the model's spread and three standard errors of the
  200-cycle noise bench (100 uV), at a GBW held at 0.5 MHz. The model scales
  the schematic's first stage with Cc. That took 17 units of 22.2 um (99.6 uV)
  and now takes 16 units of 22.9 um, the same 17.0 pF. The count was chosen
  when the layout drew Cc as a full grid inside a ring of dummy units. The
  layout now draws the 16 units in plain rows of 6, 6 and 4 (the OTA layout
  notes), and the count and unit stay as they are.
- The tail carries twice gm1/(gm/id) with gm1 = 2 pi GBW Cc, in units of the
  PMOS diode's unit current: 7.6 uA. The PMOS diode carries 38 IBIAS copies
  (3.8 uA), whatever the tail, because its current sets how fast PB settles at
  enable.
- The pair runs at 0.17 uA a square or less, in multiples of four fingers for
  the common-centroid rows. The first-stage load runs at 0.95 uA a square, the
  second stage at 0.15 uA a square and the PMOS at 0.05 uA a square, which
  keeps the second-stage load in saturation at 1.445 V on a 1.62 V supply.
  PMOS units are 12/1.5, because 8/1 left 65.7 dB at ff, 85 C, 1.62 V.
- The layout draws each matched row in units of two fingers with the order a
  palindrome, so the PMOS devices on PB come in fours (12, 24 and 40 fingers)
  and at most one device of a row has an odd unit count. The first-stage load
  takes four fingers a side and the IBIAS diode two. Widths of the mirror
  units lie on the 10 nm grid, so that every gate's centre and each
  mirror's centroid lie on the 5 nm grid.
- The second stage carries the least current whose gm puts the second pole at
  2.2 GBW with 25 pF and the 5 pF hold on OUT and the gate of the second stage
  at 5 fF/um2: 12.7 uA.
- The replica's copy carries twice Cc times 1.145 V over the 0.7 us park, and
  its diode's finger count is trimmed on the operating points until the
  midpoint of its highest and lowest error against the second stage's gate in
  reset, over the corners and crossings, lies 2 mV below that gate
  (REPLICA_CENTRE, 177 fingers). At the end of the start-up park the clamp sits
  1 mV to 4 mV higher than these DC levels, because PB is still settling, and a
  clamp above the gate level at ff, 85 C slowed start-up as much as one below it
  at ss, -40 C. Centred on the gate (169 fingers), the slowest samples of the
  start-up study were at ff, 85 C, 1.62 V. Trimmed at ss_hot alone, the replica
  stood 11.1 mV high at ff, 85 C, 1.98 V after extraction.
- Every PMOS whose source stays at VDD through power-down has L of 0.5 um or
  more (finding R6).

Noise model
-----------

``feltile/sizing/noise.py`` gives the variance of one dark sample at OUT as a
sum of terms, each with a reset part (noise frozen on the summing node when
RST opens, carried to OUT by g = (Cpd + Cin)/Cint) and an integration part.
Drain noise is taken from the kit at each device's own operating point, as a
factor kappa on 2 q Id (``opoint.drain_noise``). At ss_hot kappa is 0.62 for
the pair, 1.67 for the load, 1.74 for the second stage and the IBIAS diode and
its copies, and 0.61 for the PMOS load.

- The pair and the load are white at the input. Their reset part is g^2 times
  the density over pi/2 GBW, their integration part (1 + g) times it.
- The nulling device, the second stage and the bias reach OUT directly
  between the loop's crossover (GBW in reset, beta GBW in integration) and
  the second pole. The bias is shaped by the IBIAS node's pole and the PB2
  filter, the filter's own resistor by the filter.
- The reset switch leaves kT/Cint on the bank.

The model against the two-part ``.noise`` of the noise bench (``noise_lti_uv``),
at ss_hot on the committed schematic, in uV rms:

=================  =======  ========  =============================================
Term               model    .noise    Difference over 20%
=================  =======  ========  =============================================
pair               42.5     40.2
load               70.2     65.5
nulling device     35.7     25.8      the model puts the whole reset part above GBW
                                      at OUT; in reset IN follows OUT through the
                                      reset switch and the frozen charge sees less
second stage       32.2     31.9
bias               11.0     18.6      the model leaves out the tail, whose common-
                                      mode noise reaches IN through the pair's Cgs
PB2 filter         13.4     24.3      not traced; the filter pole (59 kHz, from the
                                      load's gate at 5 fF/um2) is the model's least
                                      certain figure
reset switch       23.8     26.8
select and tie     (none)   23.1      not modelled
total              99.6     98.8
=================  =======  ========  =============================================

The differences largely cancel, and the total agrees within 1%. The bench's
transient figure is given in the front-end notes.

Switches
--------

``switches.py`` sizes the front end's switches for the GBW of each corner and
crossing, with W stepped through a fixed list at L of 0.15 um. Their sizes and
reasons are in ``design/sizes.toml``.

==========  ===========  ========================================================
Switch      W/L (um)     Binding case (``make sizes``)
==========  ===========  ========================================================
reset       n 0.42/0.15  6.3 kOhm near VREF keeps IN's pole above the reset
            p 0.84/0.15  crossover; over the swing it is open, which the parks cover
select      0.42/0.15    IN side, 6.3 kOhm against the R3 bound of 33 kOhm
                         (ss_hot); an nfet over the whole swing fails the bound
park OUT    8/0.15       206 Ohm leaves 4.1 mV of 10 mV after 0.7 us with 25 pF
park IN     2/0.15       915 Ohm, 0.9 mV at 1 uA
clamp       2/0.15       n1 and CZ to the replica
==========  ===========  ========================================================

SNR at the detector
-------------------

The SNR is the thesis's own ("Low-power pulse oximetry and transimpedance
amplifiers", sections 2.2, 2.4.2 and 2.5.5). The signal is the 2% pulsatile
part of the photocurrent, restored to full amplitude by the sampling and
carried by the integrator with a gain of T/Cint. The noise is what is left in
the 1 Hz to 10 Hz band after sampling at the 1 kHz frame rate. The sources are
photocurrent shot noise, the 1 GOhm resistor, the OTA's white and flicker noise
through the integration and the reset, the reset kT/C on Cint and the reset
switch's kT/C on the summing node. The target is the 39 dB of section 2.2.

The table uses the sized OTA's own noise (white density and flicker from the
schematic's input noise at ss_hot, GBW from the pair's gm over Cc) and comes
from ``make sizes`` at the commit that added this note. The plot is
``build/sizing/snr.png``, made by the same target.

=========  ============  =============  ============  ============  =====================
Duty (%)   On-time (us)  100 nA (dB)    1 uA (dB)     1 uA step     past the 1.145 V step
=========  ============  =============  ============  ============  =====================
0.1        1             24.4           43.7          0.10 V        no
0.2        2             30.3           49.0          0.20 V        no
0.5        5             38.0           55.4          0.50 V        no
1          10            43.7           59.7          1.00 V        no
2          20            49.0           63.5          2.00 V        yes
5          50            55.4           68.0          5.00 V        yes
10         100           59.7           71.2          10.0 V        yes
=========  ============  =============  ============  ============  =====================

At 100 nA the least duty that reaches 39 dB is 0.56%. At 1 uA every duty from
0.1% does. The SNR study takes a white input density and one bandwidth, so its
dark-sample figure (86.6 uV) lies below the noise model's 99.6 uV, which has
the terms above the crossover. The table is therefore slightly optimistic.

Prediction against simulation
-----------------------------

The predictions are ``make sizes`` at the commit that added this note (hand
formulas on the schematic's operating points), which the start-up kick did
not change. The simulated figures are ``signoff run signoff/ota.toml`` at the
same commit, on the schematic, and the start-up rows again at the commit that
added the kick and the 0.8 us start-up park.

==================  =================  =================  =================
Figure              tt                 ss_hot             ff_cold
==================  =================  =================  =================
GBW, predicted      0.59 MHz           0.51 MHz           0.73 MHz
crossover, bench    0.52 MHz           0.49 MHz           0.58 MHz
gain at 1.445 V     80.5 / 80.4 dB     76.3 / 75.9 dB     81.2 / 81.1 dB
gain at 0.25 V      79.1 / 78.9 dB     78.8 / 78.6 dB     79.2 / 78.9 dB
PM reset            75.7 / 64.9 deg    82.7 / 64.7 deg    69.4 / 63.2 deg
PM integration      80.5 / 76.2 deg    83.7 / 77.4 deg    77.4 / 74.1 deg
start-up            1.22 / 1.13 us     1.35 / 1.18 us     1.04 / 1.36 us
start-up, tail      2.14 / 1.36 us     2.40 / 1.30 us     1.78 / 1.67 us
halved
==================  =================  =================  =================

Each cell after the first two rows is prediction / simulation. The bench's
crossover is the unity-gain loop's, with 25 pF on OUT, the reset switch and the
bank on IN. The phase margins are the least of the cases (15 pF and 25 pF, and
in integration OUT at 0.87 V and 1.445 V with the 5 pF hold).

- The phase margin in reset is 9% to 22% below the prediction. The prediction
  leaves out the pole of the reset switch with the bank and the photodiode on
  IN, and the triode nulling device (8.7 kOhm at ss_hot) now puts its zero
  well above the crossover, so it no longer lifts the phase as the earlier
  50 kOhm did.
- Start-up is 8% to 24% off the prediction in either direction. The
  prediction is a fixed 0.3 us of bias start and a settle from 30 mV, while
  the bench parks n1 and CZ for 0.8 us.
- With the tail halved the prediction (a GBW-limited settle of 30 mV) is 7%
  to 85% above the bench. After the 0.8 us park the bench's OTA settles from
  the clamp's release kick of a few millivolts, not from 30 mV, so the halved
  OTA is only 0.2 us to 0.3 us slower than the good one (see the planted
  fault below).
- The gain prediction from gm and gds agrees within 0.5 dB.

``make sizes`` also predicts the reset between channels from the park switch's
residual (4.1 mV after 0.7 us) settling in unity gain for 1.3 us: 0.011 mV to
0.063 mV at OUT over the corners and crossings, against 0.11 mV or less in the
park bench. Its start-up prediction over the crossings is 1.36 us at most
(ff, 85 C, 1.62 V).

Other rows of ``signoff/ota.toml`` on the schematic, from the same run: input
noise 30.7 to 46.7 nV/rtHz at 100 kHz (80 at most), OUT within 0.11 mV of its
level at the end of the reset after a full-scale reading (1 mV at most),
replica level -1.2 mV to +7.3 mV from the second stage's gate in reset (10 mV
at most), 0.21 nA to 0.25 nA of VDD current powered down.

Planted fault
-------------

``tests/faults/tail_halved.patch`` halves the tail's W in the schematic and
in the sizes (12 of its 24 fingers), so the layout follows. It must fail the
start-up row after extraction, and with the present OTA it does not: 1.59 us
(tt), 1.89 us (ss_hot) and 0.84 us (ff_cold) against 2 us, after the 0.8 us
park (the OTA layout notes). It is listed as a miss in
signoff/pending. With the park of fixed length the faulted start-up is the
tail's own settling after the clamp opens, which takes about twice as long as
the good OTA's, but the release kick is only a few millivolts at these
corners. The front end with the fault fails start-up at ff, 85 C, 1.62 V
(2.36 us), where the replica's error makes the kick largest (the front-end
notes, Mismatch bench).

Not covered here
----------------

- The prediction table and the figures after it come from the sizes before
  the layout. The rows with the present sizes, on the schematic and after
  extraction, are in the OTA layout notes.
- The start-up bench starts from a DC point. The case where the OTA is powered
  down 20 us after a full-scale reading was run only once outside CI (the
  design review's noise-change table).
- The replica level moves by 9.4 mV over the corners and 12.7 mV over the
  crossings, because its copy is a short 4/0.5 pfet next to the 12/1.5 bias
  diode. The park bench leaves at most 0.25 mV at OUT with it.
- The crossings run in ``make sizes`` (operating points and gain) and once
  through the benches outside CI (the front-end notes).
