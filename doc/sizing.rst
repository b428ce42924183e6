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

- The input pair is pfet_01v8_lvt (12 fingers of 4/4 a side) in weak
  inversion. A standard-Vt pfet would leave the tail no headroom at 1.62 V.
- The first-stage mirror load and the second-stage NMOS are nfet_01v8_lvt.
  With a standard-Vt load the lvt pair kept only 0.04 V to 0.08 V of Vds at a
  0.30 V input and the first stage had a gain of 7, so the load sits in weak
  inversion at 0.15 uA a square.
- The second stage is the nfet_01v8_lvt common source (43 fingers of 4/2) with a
  pfet_01v8 load and the power-down source switch (nfet_01v8 4/0.15) below it.
- Cc is eight cap_mim_m3_1 of 22.2 um (8.0 pF). The nulling resistor is a
  triode nfet_01v8 (0.42/1.25) with its gate on VDD, between n1 and Cc.
- IBIAS (100 nA) feeds an always-on nfet_01v8_lvt diode. Its 38 copies, gated
  in their drains by EN, feed the pfet_01v8 diode that biases the tail and the
  second-stage load. A pull-up holds that diode's gate at VDD while EN is low.
- During the park (PARK high) a replica of the second stage runs: a pfet copy
  switched in its drain by PARK into an nfet_01v8_lvt diode at the second
  stage's current density. Switches clamp both n1 and CZ (the node between the
  nulling device and Cc) to it. PARK is also high for the first 0.7 us after
  EN rises, so start-up begins with n1 and CZ at their level whatever the OTA
  did before it was powered down.

==========  =========  ===============================================
Port        Kind       Function
==========  =========  ===============================================
INM, INP    in         inverting and non-inverting inputs
OUT         out        output
EN          digital    high enables the bias
PARK        digital    high clamps n1 and CZ to the replica
IBIAS       in         100 nA into the always-on diode
VDD, VSS    supply
==========  =========  ===============================================

Rules
-----

The sizes come out of these rules, in this order. The measured inputs are the
gm/id of the pair (13.3 /V) and of the second stage (20.6 /V) and the input
noise at ss_hot, read from the schematic by ``make sizes``.

- GBW is 0.5 MHz, the low end of the plan's range, for the least power and
  noise.
- Cc is the least whole number of 1 pF units whose dark-sample noise meets
  150 uV with the 25% margin of finding R5 (120 uV), at a GBW held at 0.5 MHz.
  The input noise of the schematic at ss_hot is 6.5 times 4 kT/gm of the pair
  (the pair and its mirror in the kit's noise model), with a flicker corner
  near 410 Hz. That takes 8 units, 118.6 uV.
- The tail carries twice gm1/(gm/id) with gm1 = 2 pi GBW Cc, rounded to whole
  copies of IBIAS: 3.8 uA.
- The pair runs at 0.17 uA a square or less, the NMOS load and second stage at
  0.15 uA a square (the load's fingers widened to suit), and the PMOS at
  0.05 uA a square, which keeps the second-stage load in saturation at
  1.445 V on a 1.62 V supply. PMOS units are 12/1.5, because 8/1 left 65.7 dB at
  ff, 85 C, 1.62 V.
- The second stage carries the least current whose gm puts the second pole at
  2.2 GBW with 25 pF and the 5 pF hold on OUT and the gate of the second stage
  at 5 fF/um2: 12.9 uA.
- The replica's copy carries twice Cc times 1.145 V over the 0.7 us park, and
  its diode's finger count is trimmed on the operating points until its level
  meets the second stage's gate in reset at ss_hot.
- Every PMOS whose source stays at VDD through power-down has L of 0.5 um or
  more (finding R6).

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
0.1        1             21.6           41.2          0.10 V        no
0.2        2             27.5           46.8          0.20 V        no
0.5        5             35.4           53.8          0.50 V        no
1          10            41.2           58.5          1.00 V        no
2          20            46.8           62.7          2.00 V        yes
5          50            53.8           67.6          5.00 V        yes
10         100           58.5           71.0          10.0 V        yes
=========  ============  =============  ============  ============  =====================

At 100 nA the least duty that reaches 39 dB is 0.77%. At 1 uA every duty from
0.1% does. The dark-sample noise of this OTA is 123 uV against the 150 uV
row.

Prediction against simulation
-----------------------------

The predictions are ``make sizes`` at the commit that added this note (hand
formulas on the schematic's operating points). The simulated figures are
``signoff run signoff/ota.toml`` at the same commit, on the schematic.

==================  =================  =================  =================
Figure              tt                 ss_hot             ff_cold
==================  =================  =================  =================
GBW, predicted      0.59 MHz           0.53 MHz           0.69 MHz
crossover, bench    0.57 MHz           0.67 MHz           0.57 MHz
gain at 1.445 V     76.2 / 76.1 dB     72.2 / 71.8 dB     76.7 / 76.6 dB
gain at 0.25 V      74.7 / 74.5 dB     74.6 / 74.5 dB     74.5 / 74.2 dB
PM reset            90.1 / 78.3 deg    99.1 / 78.4 deg    82.0 / 74.7 deg
PM integration      88.1 / 84.9 deg    94.4 / 88.9 deg    83.7 / 81.4 deg
start-up            1.22 / 1.26 us     1.32 / 0.80 us     1.08 / 1.35 us
start-up, tail      2.15 / 2.09 us     2.34 / 2.15 us     1.87 / 1.86 us
halved
==================  =================  =================  =================

Each cell after the first two rows is prediction / simulation. The bench's
crossover is the unity-gain loop's, with 25 pF on OUT, the reset switch and the
bank on IN. The phase margins are the least of the cases (15 pF and 25 pF, and
in integration OUT at 0.87 V and 1.445 V with the 5 pF hold).

- GBW at ss_hot is 25% above the prediction, and the phase margin in reset is
  21% below it. The bench's crossover includes the nulling zero of the triode
  nulling device (about 50 kOhm with 8 pF), which sits near 0.4 MHz and lifts the
  crossover, and the pole
  of the reset switch with the bank and the photodiode on IN, which the
  prediction leaves out.
- Start-up at ss_hot is 40% below the prediction and at ff_cold 25% above it.
  The prediction is a fixed 0.3 us of bias start and a settle from 30 mV, while
  the bench parks n1 and CZ for 0.7 us, and the error left at the release
  differs from corner to corner. Both agree that start-up meets 2 us with a
  third of a microsecond or more to spare.
- The gain prediction from gm and gds agrees within 0.5 dB.

``make sizes`` also predicts the reset between channels from the park switch's
residual (4.1 mV after 0.7 us) settling in unity gain for 1.3 us: 0.015 mV to
0.063 mV at OUT over the corners and crossings, against 0.042 mV or less in the
park bench. Its start-up prediction over the crossings is 1.36 us at most
(ff, 85 C, 1.62 V).

Other rows of ``signoff/ota.toml`` on the schematic, from the same run: input
noise 46.5 to 69.4 nV/rtHz at 100 kHz (80 at most), OUT within 0.042 mV of
its level at the end of the reset after a full-scale reading (1 mV at most), replica level -1.0 mV to +7.6 mV from the second stage's gate
in reset (10 mV at most), 0.07 nA to 0.09 nA of VDD current powered down.

Planted fault
-------------

``tests/faults/tail_halved.patch`` halves the tail's W in the schematic and
in the sizes. It must fail the start-up row on the schematic, and it does at
tt (2.09 us) and ss_hot (2.15 us), while ff_cold still meets 2 us (1.86 us). The
margin is small: a tenth of a microsecond at ss_hot.

Not covered here
----------------

- The OTA has no layout yet, so every row holds only on the schematic.
- The start-up bench starts from a DC point. The case where the OTA is powered
  down 20 us after a full-scale reading is covered by the start-up park only
  in the design review's runs, and the front end's start-up bench must repeat
  it.
- The replica level moves by 8.6 mV over the corners, because its copy is a
  short 4/0.5 pfet next to the 12/1.5 bias diode. The park bench leaves at most
  0.042 mV at OUT with it.
- The crossings run only in ``make sizes`` (operating points and gain), not
  through the benches.
