Front end
=========

The front end is a two-channel switched integrator for a pulse oximeter. One
gated OTA integrates the photodiode current onto one of two MiM banks, one for
the red LED and one for the infrared LED, and is reset between readings. The
nominal full scale is 1 uA for 10 us onto 10 pF, a 1 V step at OUT. The design
follows the integrating transimpedance analysis of the thesis "Low-power pulse
oximetry and transimpedance amplifiers" (sections 2.4.2, 2.5.1 and 2.5.4),
with the photodiode feeding the summing node directly.

The front end is drawn whole by ``feltile/blocks/frontend.py`` from the
project's primitives (MOS groups in guard rings, the MiM capacitor array, the
channel router) and the OTA's generator, and signoff/frontend.toml judges it
after extraction (section Layout). The OTA and the switches are sized by the
sizing code (the sizing note).

Circuit
-------

- The photodiode model (benches only) is a current source with 1 GOhm and
  10 pF in parallel from IN to VSS. Photocurrent leaves IN, so OUT rises from
  the reset level, which is VREF (0.30 V) plus the OTA offset and the reset
  switch's charge injection.
- At the low MiM corner a 10 pF bank is 8.73 pF. Full scale is then a 1.145 V
  step and OUT reaches 1.445 V, which leaves 0.175 V for the second-stage PMOS
  load at 1.62 V.
- The select switches sit inside the integrator loop and add a pole at
  1/(2 pi R Cs), with Cs near 5 pF. We either switch on the IN side only, at
  the virtual-ground level, and wire the bottom plates to OUT (the unselected
  bank then loads OUT with 10 pF), or build the OUT-side switch from low-Vt
  devices. The select resistance must stay below
  1/(2 pi 3.7 beta GBW Cs) from 0.25 V to 1.45 V at every corner and crossing.
- The top plate of the unselected bank is tied to VREF, so no node floats.
- Every unit has its top plate (capm, met4) on IN and its bottom plate (met3)
  on OUT, so the bottom-plate parasitic loads the OTA output and not the
  summing node.

Ports
-----

=====  ===========  ============================================================
Port   Kind         Function
=====  ===========  ============================================================
VDD    supply       1.8 V nominal, 1.62 V to 1.98 V
VSS    supply       ground and substrate
IN     analog in    photodiode cathode and integrator summing node
OUT    analog out   integrator output, 2 pF of wiring and the hold (5 pF) during a sample
VREF   analog in    reset and virtual-ground level (0.30 V), gate and switch load
IBIAS  analog in    100 nA sink from the chip reference, always on
EN     digital in   high enables the OTA bias
RST    digital in   high closes the reset switch
SEL    digital in   low selects the red bank, high the infrared bank
PARK   digital in   high parks IN and OUT at VREF and clamps the OTA, while RST and EN are high
=====  ===========  ============================================================

The rows hold with IBIAS at 100 nA. Start-up lengthens as IBIAS falls, and
with 70 nA it fails the startup row at ff, 85 C, 1.62 V with high MiM, and at
ss, -40 C, 1.62 V when a full-scale frame comes before it.

The digital inputs swing from VSS to VDD. Complements and non-overlapping
select phases come from inverters inside the block.

Operating sequence
------------------

A frame is 1 ms and measures both channels in one enabled window of 28 us.

====================  ==  ===  ======  ============  ==========  ======================================
Phase                 EN  RST  SEL     PARK          Duration    Action
====================  ==  ===  ======  ============  ==========  ======================================
power-down            0   1    any     0             rest        bias off, IN and OUT parked at VREF
start-up              1   1    0       1 for 0.8 us  2 us        n1 and CZ clamped, then settle
red integration       1   0    0       0             10 us       photocurrent charges the red bank
red sample            1   0    0       0             2 us        OUT settles, the red hold samples it
reset                 1   1    0 to 1  1 for 0.7 us  2 us        OUT and n1 parked, then settle
infrared integration  1   0    1       0             10 us       photocurrent charges the infrared bank
infrared sample       1   0    1       0             2 us        OUT settles, the infrared hold samples it
====================  ==  ===  ======  ============  ==========  ======================================

PARK rises with EN at the start-up and with RST at each reset. SEL changes
only while PARK is high, and at least 0.1 us before it falls (section Park
timing). OUT is parked again within every frame, so each channel is sampled
at the end of its own integration and the modulator reads a held copy (see
the modulator notes).

The integrator settles with a time constant of about 1/(2 pi beta GBW), near
0.5 us at ss_hot. A test OTA built to the first-cut budget was still 24.7 mV
(2.2% of the step) short of its final value 0.55 us after 1 uA stopped, and
the shortfall was 0.6 mV off the line through the end points. Each sample
therefore ends 2 us after the current stops (1.9 mV of a 62.6 mV shortfall
was left in the same run), and the linearity and mismatch benches read the hold at that instant,
not OUT at a later time. The two longer samples add about 0.075 uA to the
average supply current. The hold's 5 pF loads OUT during a sample, so the
phase margin is checked with it.

Reset between channels
~~~~~~~~~~~~~~~~~~~~~~

After a full-scale red reading the OTA must bring OUT back from 1.445 V
(ss_hot, 1.145 V above VREF) to within 1 mV of the reset level inside the 2 us
reset, at every corner and crossing. Otherwise RST falls with IN away from
VREF, the photodiode's 10 pF carries the error onto the infrared bank, and the
infrared reading depends on the red light.

The first cut of the plan fails this if the OTA alone has to do it. With Cc
of 3 pF and a 1.2 uA tail the slew rate is 0.4 V/us, and slewing 1 V takes
2.5 us. Raising the tail to about 4 uA would slew fast enough, but a
weak-inversion pair that slews at 1.2 V/us has a GBW near 2.5 MHz, which
shortens start-up so far that the halved-tail fault could no longer fail it.

We therefore restore the large step with switches and leave only small-signal
settling to the OTA. For the first 0.7 us of the reset, RST and both parking
switches are closed, so IN and OUT are pulled to VREF. The OUT parking switch
moves only the output plate of Cc. The gate of the second-stage NMOS (n1) is
then pushed down by the same step through Cc (from 0.62 V to -0.20 V at
ss_hot in the run below) and only the first stage can recharge it, so two more
switches clamp n1 and CZ (the node between the nulling device and Cc) to the
second stage's reset-state gate level during the park. That level comes from
a replica that runs only during the park: a PMOS copy of the bias into an
NMOS diode at the second stage's current density, sized to recharge Cc within
the park (see the sizing note and finding O1 of the design review). The parking switches and the clamp then open and the OTA settles in
unity gain for 1.3 us from an error of its own offset and the switches' charge
injection. The rules are:

- The OUT parking switch brings OUT within 10 mV of VREF in 0.7 us from
  1.445 V, with up to 25 pF on OUT and the second stage still driving it, at
  every corner.
- The n1 clamp holds the second-stage gate at its reset-state level during the
  park.
- After the switches open, OUT is within 1 mV of the reset level at the end of
  the 2 us reset, at every corner and crossing.
- The tail stays at the least current that meets start-up, so the halved-tail
  prediction of the start-up row stands.

These rules come from transient runs of a test OTA built to the first-cut
budget (lvt pair of 4 fingers of 5/1 with a 2 uA tail, second stage at 20 uA,
Cc 3 pF, 15 pF and 25 pF on OUT), not of a project netlist. Without the clamp
OUT was 10.4 mV to 12.4 mV off the reset level when RST fell at ss_hot
(8.4 mV at ss, -40 C, 1.62 V, and 7.8 mV at tt), and an infrared reading
after a full-scale red reading on the same bank was 1.36% low. With the clamp
driven from an ideal source at that level the residual was 0.0005 mV to
0.0055 mV and the infrared error -0.0005%. The runs are the park and crosstalk
runs of ``design/review`` (``make review``), named in the design review
table. A replica that tracks the level has not been run.
The mismatch bench holds a crosstalk case for it in every sample: a dark red
reading and a full-scale red reading, each followed by the same infrared
current, must give infrared readings within 0.05% of each other (own row
crosstalk, and once outside CI at ss, -40 C, 1.62 V).

A 1 mV residual on IN when RST falls moves about 10 fC onto the infrared bank,
about 1.1 mV at OUT or 0.1% of the step, which is half of the mismatch row.
The linearity and mismatch benches use this 2 us reset between their steps,
and the real frame of the supply bench runs the same sequence.

Power-down
~~~~~~~~~~

While EN is low the OTA draws no bias current, IN is parked at VREF through a
switch and RST joins OUT to IN. The photodiode keeps its bias.

Cc holds the gate of the second-stage NMOS at its last voltage, and that NMOS
would draw microamps from VREF through the parking switch, IN, the reset
switch and OUT. A switch in series with its source is therefore opened while
EN is low. Its on-state drop comes out of the headroom at the bottom of the
swing and is included in the gain check at 0.25 V.

VREF must see only gate and switch load. The supply bench prints the mean VREF
current as a supply figure beside the VDD figures (the specification has no
row for it yet). The bench also runs a dark frame (no photocurrent), where OUT
sits near 0.30 V when EN falls and Cc keeps the gate at its operating level.
After a 1 uA frame the drop of OUT to VREF pulls the gate down through Cc and
hides the fault.

OTA
---

The OTA is a two-stage Miller amplifier with a PMOS input pair, because the
input common mode is 0.30 V. A standard-Vt pfet_01v8 has a threshold near
1.0 V (1.15 V at -40 C), which leaves the tail only about 0.3 V at 1.62 V. The
pair is therefore pfet_01v8_lvt or a wide pfet_01v8 in weak inversion,
whichever keeps the tail at its saturation voltage plus 50 mV at ss, -40 C and
1.62 V. The first stage has an NMOS mirror load. The second stage is an NMOS
common source with a PMOS current-source load and the power-down source switch.
Compensation is a MiM capacitor with a triode MOS as the nulling resistor.

The bias follows the thesis, section 2.7.1. IBIAS feeds an always-on NMOS
diode whose mirror copies, gated in their drains, bias a PMOS diode for the
tail and the second-stage load. PARK is also high for the first 0.8 us after
EN rises, so start-up begins with n1 and CZ at their level whatever came
before the power-down. A start-up kick brings PB near its level as soon as EN
rises. An inverse of EN inside the OTA drives the bottom plate of one
cap_mim_m3_1 of 40 um (about 3.3 pF) whose top plate is PB. When EN rises, the
bottom plate falls by VDD and takes PB most of the way from VDD to its level.
Without the kick, the 3.8 uA of the 38 IBIAS copies left PB short of its level
when a 0.8 us park ended at ss, -40 C, 1.62 V with high MiM, and start-up
there took up to 3.05 us under mismatch. A 32 um kick still left PB up to
10 mV high there, and PB2 and the replica carried that error past the park
(section Start-up over the crossings). The inverse has a weak PMOS (0.42/2),
so the plate returns slowly in power-down while PB is held at VDD.

The sizing code now sets the sizes (the sizing note, ``make sizes``). The
nfets of the mirror load and the second stage are nfet_01v8_lvt, because a
standard-Vt load left the lvt pair no Vds at a 0.30 V input. The sizes are
set by the noise row:

- In the kit's noise model an nfet carries about 1.7 times 2 q Id of drain
  noise and the lvt pfet about 0.6, so the mirror load is the largest source.
  It runs in moderate inversion (0.95 uA a square), and the pair sits in an
  n-well on VDD so that the body effect lifts the tail and leaves the load
  that room.
- Cc and the tail are scaled together, which holds the GBW near 0.5 MHz and
  lowers the first stage's share of the output noise. Cc is 17 pF, the tail
  7.2 uA and the second stage 11.8 uA.
- The 38 IBIAS copies and the 3.1 to 1 mirror into the second-stage load
  multiplied the IBIAS diode's noise into OUT above the loop's crossover. The
  load's gate (PB2) therefore sits behind a filter of about 1 MOhm (an
  nfet_01v8_lvt of 0.42/20 with its gate on VDD). A transmission gate bypasses
  the filter while PARK is high, so PB2 follows PB in every park and start-up
  is not slowed, and a pull-up holds PB2 at VDD while EN is low.

The first cut below was the plan before the sizing code:

==============  ===============================  ==============================================
Item            Value                            Reason
==============  ===============================  ==============================================
Cc              3 pF or more                     output noise of about 2 kT/(beta Cc)
GBW             0.5 MHz to 1 MHz                 start-up of 1.3 us to 1.5 us at ss_hot
tail current    1 uA to 5 uA                     GBW with that Cc
second stage    5 uA to 20 uA                    second pole above 2.2 GBW with 15 pF on OUT
                                                 (25 pF with the unselected bank)
on-state total  10 uA to 35 uA                   supply_on row, 100 uA
open-loop gain  66 dB or more at 1.62 V          INL with the low-capacitance step
                from 0.25 V to 1.45 V
phase margin    45 degrees or more               reset and integration, OUT mid-swing and top
==============  ===============================  ==============================================

Note that in weak inversion the slew rate is tied to the GBW (about
2 n UT times 2 pi GBW, near 0.5 V/us at 1 MHz). This is why the reset between
channels uses the parking switches and not a larger tail.

Budgets
-------

- Average supply current is IBIAS (0.10 uA, counted from the bench's VDD
  source), off-state leakage and the on-state current times the enabled
  fraction. Every PMOS whose source stays at VDD through power-down has L of
  0.5 um or more. Single-device runs at ff, 85 C and 1.98 V (Vgs 0, Vds
  -1.98 V, the leak runs of ``design/review``) gave, per um of width, 31 nA
  (W 0.42 um), 80 nA (W 1 um) and 26 nA (W 5 um) at L of 0.15 um, and 2.8 pA
  (W 1 um) and 0.45 pA (W 5 um) at L of 0.5 um. The leakage budget uses the widths actually drawn, and a
  minimum-length PMOS at VDD in the control inverters would cost up to 80 nA
  per um. The supply_avg row uses a 10 us window, and the 28 us two-channel
  frame is the supply_frame stretch row.
- Output noise was first budgeted at 85 C with an excess factor of 2 for the
  pair and its mirror, near 110 uV against 150 uV. The kit's noise model gives
  more (see the OTA section), and the two-part ``.noise`` of the first sized
  OTA gave 177 uV at ss_hot. The sizing code's noise model now sets Cc for
  100 uV at ss_hot, and the noise bench reads the design against the row
  (results below). The reset does not cancel flicker noise, so the pair must
  be large.
- INL comes mainly from the virtual-ground error Vout/A, a relative error of
  about (Cpd + Cin)/(A Cint), hence the 66 dB up to 1.445 V. Reset charge
  injection drops out of the endpoint fit. OUT is read after the current
  stops, so the select switch's I R drop adds nothing.
- Bank mismatch from the kit's MiM model is about 0.03% at 3 sigma. The rest of
  the 0.2% goes to systematic errors, the reset residual among them. A 20 fF
  difference in IN-to-OUT coupling is 0.2% alone, so the bank wiring must be
  symmetric to a few fF. The drawn banks (the cap_bank test cell of the
  primitives) meet both. Their extracted wiring to OUT is 207.6 fF for each
  bank with no difference in the printed digits, and 20 fixed-seed samples
  gave -0.028% to +0.025% at 3 sigma (the primitives note, section Capacitor
  benches). RED and IR couple by 73 fF, which adds to the summing node of the
  selected bank. The layout query traces each unit of the drawn banks to its
  label and finds the RED and IR centroids equal, with the full ring of 44
  dummy units (``make check-layout``).

Schematic
---------

``python -m feltile.xschem`` writes ``xschem/frontend.sch`` (and the OTA's
symbol) from the sizes in ``design/sizes.toml``, and ``make`` netlists it with
xschem to ``build/xschem/frontend.spice`` with the OTA's subcircuit after it.
Every device is a kit device. Each bank is 50 cap_mim_m3_1 of 9.85 um, drawn as
an instance bus, with the top plates on RT or IT and the bottom plates on OUT.

=========  ================  ============  ===============================================
Switch     Device            W/L (um)      Between, closed when
=========  ================  ============  ===============================================
reset      nfet and pfet     0.42 and      OUT and IN, RST high
                             0.84 / 0.15
select     nfet              0.42/0.15     IN and RT (SR) or IT (SI), on the IN side (R3)
tie        nfet              0.42/0.15     the unselected bank's top plate and VREF
park IN    nfet              2/0.15        IN and VREF, in the park and while EN is low
park OUT   nfet              8/0.15        OUT and VREF, in the park and while EN is low
=========  ================  ============  ===============================================

The control logic is static CMOS on VDD, with every PMOS at L of 0.5 um.

- The park comes from the controller (section Park timing). PARK reaches the
  OTA's clamp of n1 and CZ only while RST and EN are also high, through a
  three-input NAND and an inverter, so an integration is never parked. The
  parking switches close on the gated park or on the inverse of EN, so IN and
  OUT are also parked through power-down.
- SEL goes through a pair of cross-coupled NOR gates with two inverters of
  delay in each feedback path, so SR and SI never overlap.

Park timing
~~~~~~~~~~~

The controller that sequences EN, RST and SEL also times the park: 0.8 us
from the rise of EN at the start-up and 0.7 us from each rise of RST. The
lengths are counts of the controller's clock and do not move with process,
temperature, supply, MiM corner or mismatch.

The park used to be a one-shot inside the block, a MiM node charged from a
copy of IBIAS to an inverter's threshold. Its length followed the MiM corner,
the supply and the mismatch of its small mirror. Under mismatch at ff_cold
the reset park spread from 0.81 us to 1.55 us (sigma 0.18 us), which left as
little as 0.45 us of settling after the clamp opened, and the red/IR gain
mismatch reached +0.261% at 3 sigma (finding M1 of the design review). A
shorter timing capacitor helped the reset but spread the start-up residual,
because the start-up and the reset want parks of different length. A park
from the controller gives each its own length and no spread.

- The start-up park must outlast the settling of PB, the replica and DA, but
  at ff, 85 C, 1.62 V the OTA needs about 1 us after the park to settle from
  the clamp's release (the replica there sits 8.7 mV above the second stage's
  gate level, row ota_clamp). The park is therefore as short as the slow
  crossing allows. In the six worst mismatch samples, with the 32 um kick, start-up
  parks of 0.6 us, 0.7 us and 0.8 us gave start-up of up to 2.00 us, 1.61 us
  and 1.37 us at ss, -40 C, 1.62 V with high MiM, and 2.02 us, 1.89 us and
  1.89 us at ff, 85 C, 1.62 V. Without the kick, parks of 1.0 us, 1.2 us and
  1.4 us gave up to 1.99 us, 2.17 us and 2.37 us at ff, 85 C, 1.62 V.
- The reset park is the 0.7 us for which the sizing code sizes the OUT
  parking switch and the replica (the sizing note).
- PARK falls at least 1.1 us before RST falls, at the start-up and in every
  reset (1.2 us and 1.3 us with the controller's lengths). The gated park
  ends when RST falls at the latest, but a park that ends close to it
  releases IN from VREF with no time to settle to the OTA's own level. At
  ff, 85 C, 1.62 V a reset park that ended 1.0 us before RST fell left up to
  0.94 mV in 40 samples, one that ended 0.8 us before left 2.01 mV, and a
  park held past the fall of RST left up to 3.48 mV and -0.63% of gain
  mismatch at 3 sigma.
- EN stays low for at least 1 us between frames. The kick's bottom plate
  returns through the weak PMOS in about 1 us, and after 0.5 us and 0.3 us
  of power-down the start-up at ss, -40 C, 1.62 V with high MiM took 1.92 us
  and 2.43 us with the 32 um kick. With the 40 um kick ENB reaches 1.571 V of
  1.62 V after 1 us, and a start-up after exactly 1 us of power-down took
  1.83 us at most over every crossing and 40 samples, and 1.93 us at ss,
  -40 C, 1.62 V with high MiM when the power-down followed a full-scale
  reading (0.5 us gives 2.96 us).
- SEL changes while EN is low, or while PARK, RST and EN are all high and at
  least 0.1 us before PARK falls. While IN is parked, the select switches'
  charge goes to VREF. In the mismatch runs at ff, 85 C, 1.62 V, ss_hot and
  ff_cold (seeds 0, 1, 16 and 23), SEL changing 0.05 us or 0.6 us after RST rose left the same reset
  residual to 0.001 mV. Changing it at 1.0 us or 1.5 us, after the park, moved
  the residual by up to 0.40 mV. The mismatch bench changes SEL 0.6 us after
  RST rises, the latest that the rule allows.
- The hold of each channel tracks OUT from the fall of RST before its
  integration to the instant it samples. A hold closed only for the 2 us
  sample brings its old voltage onto OUT too late to settle. A hold left at
  0.3 V moved the red reading by 24.1 mV (2.1%) at ss_hot, and one hold
  shared by both channels gave +2.11% of crosstalk. Closed from the fall of
  RST, the hold's charge settles during the integration.

The park, SEL and EN sources of every front-end bench are held to the rules on
the park's length and end, the SEL change and the power-down by
tests/test_park_timing.py, which reads each deck.

Benches
-------

Every bench is an ngspice deck that prints ``name = number``.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Bench
     - Set-up
     - Figures and row
   * - startup
     - 20 us powered down with RST high, then EN rises. 20 nA flows into IN
       from the enable, so a dead OTA drifts out of the band.
     - startup_us, the last time OUT is more than 1 mV from its level 30 us
       after enable (reset_level_v), if it has settled. Row startup, 2.0 us.
   * - linearity
     - Seven product frames, one for each of 10 nA, 30 nA, 100 nA, 200 nA,
       400 nA, 700 nA and 1 uA, with the same current on red and then on
       infrared (section Linearity bench).
     - inl_pct, the worse of the two channels' deviations from their own
       end-point lines, in % of 1 V. No figure unless each channel's 1 uA
       reading is 0.7 V to 1.3 V. Row inl, 0.1%.
   * - linearity_chained
     - The same seven currents in one enabled window, the first after the
       start-up and each of the others after a 2 us reset. OUT is read 2 us
       after each current stops.
     - inl_pct against the line through the 10 nA and 1 uA steps. Own
       stretch row inl_chained, 0.1%.
   * - noise
     - Two static ``.noise`` runs (reset, and integration with the bank in
       feedback), 7 pF on OUT. Noise current sources, sized from each
       device's own ``.noise`` contribution, at the devices that carry nine
       tenths of the output noise power or more, then 100 reset and
       integrate cycles in the dark (section Noise bench).
     - noise_uv, the rms of OUT at the end of the integrations, with its
       standard error noise_se_uv (7%). Row noise, 150 uV. noise_lti_uv, the two parts added in
       power, and noise_ratio, their quotient, own row noise_agreement
       (0.8 to 1.2).
   * - mismatch
     - Two product frames and a long start-up in one run a sample (section
       Mismatch bench). 40 samples at each corner.
     - gain_mismatch_pct from the held readings against VREF. Row mismatch,
       0.2% at 3 sigma at tt, own row mismatch_corners at ss_hot and ff_cold.
       Own rows reset_residual (1 mV), startup_samples (2 us) and crosstalk
       (0.05%) in every sample at the three corners.
   * - supply
     - Two 1 ms frames with 10 us enabled (2 us start-up, 7.9 us of 1 uA),
       two two-channel frames, then a dark two-channel frame (section Supply
       bench).
     - iavg_ua, iavg_frame_ua, ion_ua (last 5 us enabled), ipeak_ua,
       ioff_na and the mean VREF currents. Rows supply_avg 2.0 uA, supply_frame 2.0 uA and
       supply_on 100 uA (both stretch), own row vref_off (10 nA).
   * - swing
     - 2.5 uA for 10 us, so the output saturates.
     - swing_v from the reset level to where dV/dt falls 1% below its
       mid-span value. Row swing, 1.0 V at 1.8 V.
   * - psrr
     - Reset state, AC on VDD.
     - psrr_db at 10 kHz. Stretch row, 60 dB. During an integration PSRR is
       below the 60 dB stretch row.

Noise bench
~~~~~~~~~~~

``benches/noise.py`` runs as a command bench at each corner. Two static
``.noise`` runs from 1 kHz to 1 GHz, with 7 pF on OUT (wiring and the hold),
give the two parts of noise_lti_uv:

- In reset, the charge frozen on the summing node when RST opens, referred to
  OUT as g V(IN) + V(RT) - V(OUT). g is (Cisland - Cint)/Cint from two
  ``.ac`` runs in the integration state.
- In integration, OUT with the bank in feedback. A 1e6 H inductor from OUT to
  IN holds the DC point and is open at 1 kHz and above.

ngspice's transient has no device noise. The bench therefore places noise
current sources from drain to source of the devices that carry nine tenths of
the ``.noise`` power or more, and adds devices until no decade up to 10 MHz is
more than 10% short. Each source is fitted, white plus K/f^alpha, to its
device's own density, which is the device's ``.noise`` contribution over the
transfer from an AC current at the same place. Sources of devices that carry
noise in one state only (the reset switch) are gated by RST.

The samples come from numpy's generator, seeded with SIGNOFF_SEED plus the
source's index, on a 20 ns grid, and XSPICE filesource sources read them, so a
run repeats exactly. ngspice's trnoise was not used, because it gives other
noise in every run whatever seed is set. A triangle source forces a time
point on every sample, because filesource sets no breakpoints. The transient
then runs the start-up and 101 cycles of 2 us reset and 10 us integration in
the dark. The first integration is not counted, because it ends 0.1 mV from
the later ones. noise_uv is the rms about the mean of OUT at the end of the
100 counted integrations, and noise_se_uv its standard error, noise_uv over
the square root of twice the cycles. Each source's record is drawn and
checked for 200 cycles, and the transient reads its first part, so the 100
cycles are exactly the first 100 of a 200-cycle run with the same seed. The
transfer sweeps stop at 10 MHz, and each pair of nodes is swept once, because
the fingers of an extracted device share their two nodes.

A run fails when a generated source is more than 10% off its target density
in its white or flicker band, or when any simulation or fit fails. The own row
noise_shape holds the sources' output spectrum within 20% of ``.noise`` in
every decade up to 10 MHz, in both states, and noise_agreement holds
noise_uv within 20% of noise_lti_uv.

Mismatch bench
~~~~~~~~~~~~~~

``benches/mismatch.sp`` runs the product's sequence with the controller's
parks. Each run is one mismatch sample and holds three parts. The run starts
from the operating point of the power-down, and frame B and the start-up C
each follow 5 us of power-down with RST high, well past the 1 us in which the
kick's plate recovers:

- Frame A: start-up, red 1 uA for 10 us, the 2 us sample, the 2 us reset with
  SEL changing 0.6 us after RST rises, infrared 1 uA for 10 us, the sample.
  OUT carries 2 pF of wiring and a 5 pF hold for each channel (a switch of
  1 kOhm), closed from the fall of RST to the instant it samples. The red
  hold starts frame A from 0.3 V, and every hold keeps its last reading.
- Frame B: the same with the red channel dark.
- A start-up held in reset for 5 us, which gives the start-up time after a
  full-scale infrared reading. The settled reset level is the operating
  point of the enabled reset state, which the control block solves after the
  transient, and the script gives no figure when OUT ends more than 0.5 mV
  from it.

``benches/post_mismatch.py`` reads OUT at the instant the hold samples it,
2 us after each current stops. The converter samples the held OUT against
VREF (the modulator notes), so the reading of a channel is OUT less VREF at
that instant. gain_mismatch_pct compares the infrared reading with the red
one, and is the judged figure, because it is what the product delivers. The
OTA's offset drops out of the ratio's numerator, and a reset residual that
differs between the channels stays in it, as it does in the product.
gain_mismatch_step_pct, printed beside it, takes each step from OUT when RST
falls. It leaves out the residual but adds the settling that continues into
the integration, and the review's ff_cold runs read 0.13% by one definition
and 0.26% by the other while the one-shot set the park.

The script also prints crosstalk_pct (the infrared reading of frame B against
that of frame A), the four residuals when RST falls against the settled
reset level (residual_worst_mv is the largest magnitude), startup_us as the
startup bench defines it, and the lengths of the parks that reach the OTA.
Without mismatch at tt its start-up after a full-scale reading is 1.14 us,
beside 1.12 us from the startup bench, which starts from a DC point with
20 nA into IN. A
sample gives no figure when a frame, a reading or a park end is missing, or a
full-scale reading lies outside 0.7 V to 1.3 V.

From ``signoff run signoff/frontend.toml`` at the commit that enlarged the
start-up kick and moved the replica's centre, on the schematic, 40 samples at
each corner:

=====================  ==================  ==================  ==================  ==============
Row                    tt                  ss_hot              ff_cold             Limit
=====================  ==================  ==================  ==================  ==============
mismatch (3 sigma)     -0.055% to +0.013%                                          0.2%
mismatch_corners                           -0.051% to +0.027%  -0.045% to +0.021%  0.2% (own)
reset_residual         0.26 mV             0.37 mV             0.09 mV             1 mV (own)
startup_samples        1.29 us             1.47 us             1.36 us             2 us (own)
crosstalk              -0.0005%            -0.0008%            -0.0003%            0.05% (own)
park_startup           0.81 us             0.81 us             0.81 us             stretch
park_reset             0.71 us             0.71 us             0.71 us             stretch
=====================  ==================  ==================  ==================  ==============

The residual, start-up and crosstalk figures are the worst of the 40 samples.

A hand calculation checks the sense and size of the mean. A residual r on IN
when RST falls moves r (Cpd + Cin)/Cint onto the bank, with Cpd + Cin near
11.2 pF, and the step from the fall of RST also loses r itself. The mean
residuals of the run at the commit that added the bench differ between the reset and the start-up by
0.197 mV (tt), 0.236 mV (ss_hot) and 0.084 mV (ff_cold), which predicts
-0.022%, -0.027% and -0.009% for gain_mismatch_pct and -0.042%, -0.047% and
-0.019% for the step definition. The samples' means are -0.023%, -0.024% and
-0.010%, and -0.042%, -0.045% and -0.019%. Their standard deviation, 0.011%
to 0.015%, is the banks' own (about 0.009% from the 20 cap_bank samples of
the primitives note) with the residuals' spread.
The parks are 10 ns longer than the controller's pulses, between the half
levels of the gated park. The planted fault ``tests/faults/unit_removed.patch``
makes one infrared unit a dummy with both plates on OUT and gives +2.05% at
3 sigma at tt, so it fails the mismatch row.

The same deck ran once outside CI with 40 samples at five crossings
(``build/exp`` scratch runs of the committed netlist, one ngspice process a
sample):

=================================  ==================  =========  =========
Crossing                           mismatch, 3 sigma   residual   start-up
=================================  ==================  =========  =========
ff, 85 C, 1.62 V, high MiM         -0.103% to -0.004%  0.77 mV    1.89 us
ss, -40 C, 1.62 V, high MiM        -0.042% to +0.033%  0.09 mV    1.37 us
ss, 85 C, 1.62 V, high MiM         -0.085% to +0.032%  0.37 mV    1.37 us
tt, 1.62 V                         -0.063% to +0.016%  0.22 mV    1.38 us
ff, 85 C, 1.98 V, high MiM         -0.085% to -0.003%  0.40 mV    1.76 us
=================================  ==================  =========  =========

Start-up meets 2 us in every sample at ff, 85 C, 1.62 V, the crossing the
review found slowest. There the halved-tail fault starts up in 2.36 us
without mismatch, above the 1.89 us of the worst good sample, and in 1.99 us
to 2.68 us over the same 40 samples, so one faulted sample in 40 meets the
row. At the three corners the fault starts up in 1.31 us to 1.67 us and
passes. The crosstalk
case held at every crossing to 0.0007%.

Linearity bench
~~~~~~~~~~~~~~~

``benches/linearity.sp`` runs seven frames of the mismatch bench's frame A,
the first 2 us after the power-down's operating point and each other after
5 us of power-down with RST high, with one current of 10 nA to
1 uA on red and then the same current on infrared. OUT carries the 2 pF of
wiring and the two 5 pF holds, and the holds keep their last reading from one
frame to the next. ``benches/post_linearity.py`` reads OUT less VREF 2 us after
each current stops, the instant the hold samples it, fits each channel to the
line through its own 10 nA and 1 uA readings, and gives the worse channel as
inl_pct. A frame that is missing, reads one channel only or has unequal
currents on the two channels gives no figure, and so does a current that does
not last 10 us, flows while RST is high, or end points other than 10 nA and
1 uA.

The bench used to chain the seven currents in one enabled window, the first
after the 3 us start-up and each of the others after a 2 us reset. The
difference between the residual left by the start-up and the one left by a
reset then fell on the 10 nA end point alone and read as INL. The OTA before
the noise change missed the row that way at ff, 85 C, 1.62 V (0.161%), and
the circuit changes made against that crossing chased the bench's own sequence
(finding L1 of the design review). The product never integrates two currents
on one channel in a window, so the frames are the judged bench. The chained
sequence stays as the bench linearity_chained with the own stretch row
inl_chained, so that a growing difference between the start-up and the reset
stays in view. At ss, 85 C, 1.62 V with high MiM it reads 0.050% against
0.015% for the frames.

The deviations of both channels are one smooth bow, lowest near 700 nA
(-158 uV at ss_hot). A second reading of the same run gives the bow from IN
alone. IN moves by dV between the fall of RST and the sample, and that takes
dV (Cpd + Cin) off the bank, so the reading carries the noise gain times dV
plus a constant. At ss_hot this gives 0.0166% for the red channel against the
bench's 0.0158% (tests/test_inl_hand.py holds the two within 0.8 to 1.25).
The small-signal gains at 0.25 V and 1.445 V predict only 0.0044%, because IN
is still settling when the hold samples. In a DC sweep of the OTA at ss_hot
with the gain bench's level shift, run once outside CI, its input moves by
130 uV as OUT goes from 0.30 V to 1.50 V, while in the bench IN moved by
406 uV more at the 1 uA reading than at the 10 nA one. That comparison stays a listed miss (strict
xfail). The row holds by more than a factor of 6.

The row has no samples, so the same deck ran once outside CI with 40
mismatch samples at each of five points (``build/exp`` scratch runs of the
committed netlist, one ngspice process a sample). The worst sample stays
below a third of the row:

=================================  ==========  ==========
Corner or crossing                 worst inl   mean inl
=================================  ==========  ==========
tt                                 0.0135%     0.0071%
ss_hot                             0.0289%     0.0172%
ff_cold                            0.0050%     0.0022%
ff, 85 C, 1.62 V, high MiM         0.0256%     0.0146%
ss, -40 C, 1.62 V, high MiM        0.0150%     0.0070%
=================================  ==========  ==========

Supply bench
~~~~~~~~~~~~

``benches/supply.sp`` runs five 1 ms frames from the rise of EN, each with RST
high and IN and OUT parked through its power-down:

- frames 1 and 2 enable the block for 10 us, the 2 us start-up and then 1 uA
  for 7.9 us,
- frames 3 and 4 run the two-channel window of the mismatch bench (28.1 us)
  with 1 uA on each channel and its hold,
- frame 5 runs the same window with no photocurrent, so OUT is near VREF when
  EN falls.

IBIAS comes from VDD, so every VDD figure counts it. The time step may grow
to 1 us through the power-downs, and the truncation error and the sources'
edges keep it near 0.1 us in the enabled windows. A settled power-down
current was not extrapolated instead, because the VREF current after EN
falls decays about as 1/t (-4.4 nA 20 us after the fall, -0.23 nA after
200 us at tt), and from 50 us of power-down iref_off_na would read 0.51 nA
against 0.31 nA.
``benches/post_supply.py`` integrates the source currents by the trapezoid
rule on the waveform's own points. iavg_ua is the mean VDD current of frame 2
(frame 1 starts from the DC point), iavg_frame_ua the larger of frames 4 and 5
(printed as iavg_lit_ua and iavg_dark_ua), ion_ua the last 5 us of frame 2's
enabled window and ioff_na the second half of its power-down. ipeak_ua is the
largest mean over 0.7 us, the shorter park, in any enabled window of frames 2
to 5. The VREF figures are the mean current that VREF delivers into the block
over frame 4 (iref_frame_na), over frame 5 (iref_dark_na) and over the
power-down of frame 5 (iref_off_na, own row vref_off of 10 nA). A frame of the
wrong length, an enabled window other than 10 us or 28.12 us, a photocurrent
pulse where the sequence has none, or more than 1 nA of photocurrent anywhere
in the dark frame gives no figure.

The dark frame is the case of the power-down VREF current. If the second-stage
source switch stayed closed (``tests/faults/source_switch_closed.patch``), Cc
would hold the gate of the second-stage NMOS and the NMOS would draw 9.2 uA to
10.7 uA from VREF through the power-down of the dark frame, while frame 4's
VREF figure moves by 0.4 nA or less, because the drop of OUT to VREF after a 1
uA frame pulls the gate down through Cc. The fault fails vref_off at the three
corners.

A hand calculation checks iavg_ua at tt. Operating points of the front end
give 86.47 uA parked (EN, RST and PARK high), 25.09 uA enabled in reset and
100.26 nA powered down. The start-up park runs the block at the parked current
(61.4 uA of it in the replica), the largest part of the switching charge, so
the frame holds 86.47 uA for 0.8 us, 25.09 uA for 9.2 us and 100.26 nA for 990
us, which is 0.3993 uA against the bench's 0.4025 uA. Without the park's
charge the estimate is 0.3502 uA, 13% low. tests/test_supply_hand.py holds the
bench within 10% of the estimate.

From ``signoff run signoff/frontend.toml`` at the commit that added the bench,
on the schematic, with ff, 85 C, 1.98 V with high MiM from the crossing run
below (the leakage of the drawn widths is in the schematic's devices):

==============  =========  =========  =========  ================  ==============
Figure          tt         ss_hot     ff_cold    ff, 85 C, 1.98 V  Limit
==============  =========  =========  =========  ================  ==============
iavg_ua         0.403      0.386      0.420      0.460             2.0 uA
iavg_frame_ua   0.902      0.868      0.943      0.999             2.0 uA (stretch)
iavg_lit_ua     0.893      0.853      0.937      0.988
ion_ua          24.6       23.7       25.6       26.2              100 uA (stretch)
ipeak_ua        96.5       84.0       110.0      148.2
ioff_na         100.29     100.23     100.53     100.64
iref_frame_na   -62.6      -63.3      -59.9      -58.1
iref_dark_na    -8.5       -7.1       -7.9       -4.6
iref_off_na     0.37       0.42       0.33       0.64              10 nA (own)
==============  =========  =========  =========  ================  ==============

Leakage adds 0.64 nA to IBIAS at ff, 85 C, 1.98 V, so the supply_avg row is
set by the enabled current and the park. During the parks the block draws 84
uA to 148 uA over 0.7 us, of which the replica carries 61.4 uA at tt. That is
above the 100 uA of the supply_on row at ff_cold and at ff, 85 C, 1.98 V,
while ion_ua reads the integration (finding L4). The dark frame draws about 1%
more than the lit one, so iavg_frame_ua takes the larger. About 0.30 nA of
iref_off_na is the photodiode's 1 GOhm at VREF. VREF takes more charge back
than it gives, because each park moves the charge of Cc and of the wiring on
OUT into it. With the bench's ideal source the reset park sinks 22.3 pC in a
peak of 2.08 mA at tt, and the start-up park and the fall of EN 9.1 pC and
10.6 pC (finding L3).

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/frontend.toml`` at the commit that enlarged the
start-up kick and moved the replica's centre (section Start-up over the
crossings), on the schematic (items ROW/schematic, judged before the layout
existed). The rows after extraction are in section Layout.

==================  =========  =========  =========  ==================
Row                 tt         ss_hot     ff_cold    Limit
==================  =========  =========  =========  ==================
startup             1.23 us    1.43 us    1.16 us    2.0 us
inl                 0.0055%    0.0132%    0.0017%    0.1%
inl_chained         0.020%     0.027%     0.010%     0.1% (own, stretch)
supply_avg          0.424 uA   0.402 uA   0.447 uA   2.0 uA
supply_frame        0.952 uA   0.910 uA   1.003 uA   2.0 uA (stretch)
supply_on           26.0 uA    24.9 uA    27.2 uA    100 uA (stretch)
vref_off            0.31 nA    0.34 nA    0.27 nA    10 nA (own)
noise               69.3 uV    81.3 uV    56.9 uV    150 uV
swing               1.228 V    1.225 V    1.266 V    1.0 V at 1.8 V
psrr (reset state)  82.8 dB    80.5 dB    78.6 dB    60 dB (stretch)
noise_agreement     0.86       0.83       0.86       0.8 to 1.2 (own)
noise_shape         0.90       0.93       0.92       0.8 to 1.2 (own)
==================  =========  =========  =========  ==================

The mismatch row reads -0.055% to +0.013% (3 sigma of 40 samples at tt) in
the same run. The larger kick raised supply_avg by about 5% and the park's
peak (finding S4 of the design review). In the same run the planted fault
``tests/faults/tail_halved.patch`` starts up in 1.43 us, 1.79 us and 1.43 us,
inside the row, and stays a listed miss.
noise_agreement has lost about 0.05 against the sizes before the layout and
keeps 0.03 above its bound at ss_hot. The paragraphs below, up to the
crossings, come from the run at the commit that rebuilt the linearity bench,
with the sizes before the layout.

The two-part ``.noise`` figure (noise_lti_uv) is 83.2 uV, 98.9 uV and
70.3 uV, of which the reset part is 51.2 uV, 61.4 uV and 41.8 uV. The
transient's standard error is 3.8 uV, 4.4 uV and 3.1 uV. The transient reads
9% to 12% below ``.noise`` at every corner. The sources carry 96% to 99% of
the ``.noise`` power and their worst decade is 5% to 8% short, which accounts
for part of it. Before the park change, with SIGNOFF_SEED of 2 and 3 the ff_cold figure was 66.4 uV
and 65.5 uV, so the rest is within the scatter of one 200-cycle draw.

The red 1 uA reading of the linearity bench is 0.999 V (tt), 1.144 V (ss_hot,
the low-capacitance step of finding R1) and 0.880 V (ff_cold). The planted fault
``tests/faults/tail_halved.patch`` does not fail the startup row (findings N1
and M3 of the design review): start-up with the halved tail is 1.37 us,
1.31 us and 1.67 us.

The noise bench takes about 3.5 minutes of one core and 190 MB at each
corner (``/usr/bin/time -v`` of the command with eight runs on eight cores),
of which the transient is about 95%. It ran once outside CI at two crossings
with SIGNOFF_SEED of 1:

=================================  ===========  ============  =============
Crossing                           noise_uv     noise_lti_uv  time, memory
=================================  ===========  ============  =============
ss, -40 C, 1.62 V, low MiM         75.2 uV      81.0 uV       3:34, 197 MB
ff, 85 C, 1.62 V, high MiM         75.4 uV      84.6 uV       3:28, 189 MB
=================================  ===========  ============  =============

signoff runs the three corners at once, so the bench adds about four minutes
to a CI run on the schematic. The 20 ns grid sets at least 121,000 time
points, so an extracted netlist costs more mainly by the work per time point,
which these runs do not measure.

Corners and crossings
---------------------

CI runs three corners over the range of 1.62 V to 1.98 V and -40 C to 85 C:
tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, low resistance and capacitance)
and ff_cold (ff, 1.98 V, -40 C, high resistance and capacitance).

The other crossings are run once outside CI, at step 7 of the order of work.
At each one we run the benches of the binding rows it threatens, not the
shortest bench. Results go into doc/corners.rst when those runs exist.

=======  =====  =======  ========  =========================  =========================================
Process  VDD    Temp     MiM       Benches                    Threat
=======  =====  =======  ========  =========================  =========================================
ff       1.98   85       any       supply (iavg_ua)           leakage against supply_avg
ss       1.62   -40      low       linearity, startup, swing  tail headroom, select switch resistance
tt       1.62   27       low       linearity, startup, swing  headroom at full scale
ss       1.62   85       high      startup                    settling with the larger bank
ff       1.62   85       high      supply, startup            leakage, stability with the larger bank
=======  =====  =======  ========  =========================  =========================================

The swing row is specified at 1.8 V only, so at the 1.62 V crossings swing_v
is recorded beside the 1.145 V step the linearity bench must carry. A block
that stops working or misses a row at a crossing is mended, and the case is
kept as a row or listed as pending.

Crossings run once
~~~~~~~~~~~~~~~~~~

``signoff sim`` on a configuration kept under build/ (its corners are the
crossings) ran the startup, linearity, linearity_chained, swing, mismatch and
supply benches once on the schematic at the commit that rebuilt the linearity
bench, without mismatch. Swing is recorded at 1.62 V beside the 1.145 V step
the linearity bench must carry (0.88 V with high MiM).

=================================  ========  ========  ========  ========  ==========  ========
Crossing                           startup   inl       chained   swing     crosstalk   iavg_ua
=================================  ========  ========  ========  ========  ==========  ========
ss, -40 C, 1.62 V, low MiM         1.19 us   0.009%    0.008%    0.978 V   -0.0000%    0.341
ss, -40 C, 1.62 V, high MiM        1.26 us   0.006%    0.011%    0.841 V   -0.0005%    0.346
tt, 1.62 V, typical MiM            0.82 us   0.009%    0.019%    0.997 V   -0.0001%    0.379
ss, 85 C, 1.62 V, high MiM         1.23 us   0.015%    0.050%    1.000 V   -0.0001%    0.394
ff, 85 C, 1.62 V, high MiM         1.73 us   0.013%    0.018%    0.993 V   -0.0001%    0.414
ff, 85 C, 1.98 V, high MiM         1.60 us   0.008%    0.042%    1.389 V   -0.0001%    0.460
=================================  ========  ========  ========  ========  ==========  ========

Every crossing meets the start-up, INL and supply_avg rows. The OTA before
the noise change missed INL at ff, 85 C, 1.62 V (0.161% in the chained
bench), because its replica sat 9 mV above the second stage's gate level there
and the clamp's release left 0.9 mV at RST fall. The replica still sits 8.7 mV
high there (row ota_clamp at that crossing), but the larger Cc takes the
release kick. In the product's frames INL is 0.013% there.

The same benches less the chained one ran again at the commit that laid out
the OTA, with the sizes that its layout needed:

=================================  ========  ========  ========  ==========  ========
Crossing                           startup   inl       swing     crosstalk   iavg_ua
=================================  ========  ========  ========  ==========  ========
ss, -40 C, 1.62 V, low MiM         1.36 us   0.008%    1.021 V   -0.0001%    0.338
ss, -40 C, 1.62 V, high MiM        1.48 us   0.005%    0.994 V   -0.0006%    0.344
tt, 1.62 V, typical MiM            1.15 us   0.008%    1.049 V   -0.0002%    0.380
ss, 85 C, 1.62 V, high MiM         1.50 us   0.013%    1.042 V   -0.0002%    0.396
ff, 85 C, 1.62 V, high MiM         1.50 us   0.011%    1.047 V   -0.0002%    0.418
ff, 85 C, 1.98 V, high MiM         1.48 us   0.007%    1.413 V   -0.0002%    0.469
=================================  ========  ========  ========  ==========  ========

Every crossing again meets the start-up, INL and supply_avg rows. The
replica, now centred over the corners and crossings, sits at most 7.6 mV from
the second stage's gate level (the OTA layout notes), and the swing at
1.62 V grows to 0.99 V to 1.05 V, still short of the 1.145 V step.

The swing at 1.62 V is now 0.84 V to 1.00 V, short of the 1.145 V step
(and of the 0.88 V step with high MiM at ss, -40 C), against 1.17 V before
the noise change. As OUT ramps, the second-stage load's
gate-drain capacitance pulls PB2 up behind the filter, so the slope falls by
more than 1% near the top while the current flows. OUT is read 2 us after the
current stops, when PB2 has recovered, so the readings hold (INL above). A
capacitor from PB2 to VDD cuts the pull but slows PB2 in the park: 2 pF made
start-up 5.8 us to 9.1 us at these crossings. This is finding N3 of the design
review and stays open.

Start-up over the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup row must hold in every mismatch sample over the whole operating
range, not only at the three corners of row startup_samples. ``make
review-startup`` (outside CI) runs the startup bench through ``signoff sim``
on ``design/review/startup.toml``, whose corners are the 24 crossings of
process (tt, ss, ff), temperature (-40 C, 85 C), supply (1.62 V, 1.98 V) and
MiM (low, high). Every crossing runs once without mismatch and with 40
fixed-seed samples on the schematic. Once without mismatch and again with 40
samples, the same crossings run with the OTA's rc-extracted netlist
(``signoff extract signoff/ota.toml ota``) in place of its schematic. Since
the front end was laid out, the study's extracted runs take the rc
extraction of the whole front end instead (section Layout), and the tables
below come from the OTA's. The
samples with the extracted OTA were cut to five crossings: those whose worst
schematic sample, moved by the difference between the extracted and the
schematic nominal run, lies within 0.15 us of the largest such estimate, and
ff, 85 C, 1.62 V with high MiM, which has the widest spread on the schematic.
``design/review/startup_table.py`` writes the results to
``design/review/startup.csv``. Its mean and sigma agree with the summary line that
``signoff sim`` prints for the same samples (sigma 0.0765 us at ss, -40 C,
1.62 V with high MiM with the extracted OTA). The design before the change below is in
``design/review/startup_1b1a14c.csv``, from the same study run on the commit
that laid out the OTA.

The slowest crossings, worst sample and mean plus 3 sigma of 40 samples:

=================================  =========  ===============  ===============  ===============
Crossing                           Netlist    Before           Kick alone       After
=================================  =========  ===============  ===============  ===============
ss, -40 C, 1.62 V, high MiM        schematic  2.23 / 2.23 us   1.59 / 1.59 us   1.64 / 1.66 us
ss, -40 C, 1.62 V, low MiM         schematic  2.27 / 2.24 us   1.56 / 1.55 us   1.59 / 1.58 us
tt, -40 C, 1.62 V, low MiM         schematic  2.12 / 2.18 us   1.17 / 1.39 us   1.38 / 1.43 us
ss, 85 C, 1.62 V, high MiM         schematic  1.55 / 1.60 us   1.55 / 1.59 us   1.63 / 1.65 us
ff, 85 C, 1.62 V, high MiM         schematic  1.70 / 2.02 us   1.74 / 2.07 us   1.61 / 2.02 us
ss, -40 C, 1.62 V, high MiM        extracted  2.04 / 2.07 us                    1.85 / 1.76 us
ss, -40 C, 1.62 V, low MiM         extracted  2.01 / 2.02 us                    1.82 / 1.67 us
ss, 85 C, 1.62 V, high MiM         extracted                                    1.71 / 1.72 us
ff, 85 C, 1.62 V, high MiM         extracted                                    1.32 / 1.46 us
=================================  =========  ===============  ===============  ===============

Before the change, 9 schematic samples at four crossings took over 2 us, all
at -40 C and 1.62 V, and one sample in 40 at each of the two slow crossings
with the extracted OTA. In the slow samples PB was still up to 10 mV above its
level when the 0.8 us start-up park ended. 40 ns after EN rose the 32 um
kick had left PB about 0.2 V above its level, and the 3.8 uA of the IBIAS copies slewed the rest
against the gates on PB, so the mismatch of the IBIAS mirror spread the end
point. Over 40 samples at ss, -40 C, 1.62 V with high MiM on the schematic
(scratch runs with PB, PB2 and n1 recorded), start-up followed PB's error at
the park's end with a correlation of 0.99. PB2 keeps that error
after the park (its filter relaxes in about 1 us) and the replica follows PB,
so the clamp released n1 away from its level and OUT left the 1 mV band late.

The change has two parts, both set by the sizing code:

- The kick capacitor grows from 32 um to 40 um, which takes PB to its level
  at the cold crossings. 48 um and 56 um were faster there but slowed
  ff, 85 C, 1.62 V, where the kick overshoots PB. With the kick alone no
  sample exceeded 2 us, and ff, 85 C, 1.62 V became the slowest crossing.
- The replica is centred 2 mV below the second stage's gate (177 fingers of
  the replica diode in place of 169). At ff, 85 C the clamp sat 7 mV to 9 mV
  above the gate level at the end of the park, and at ss, -40 C 5 mV below,
  so the DC centring left the two ends unequal in start-up. Replica diodes of
  150, 175, 182 and 190 fingers were run with the 40 um kick at the four
  slowest crossings. Fewer fingers speed up the ss crossings and slow ff,
  85 C, and more do the opposite.

After the change every sample starts up within 2 us, at every crossing on
the schematic (1.64 us at most) and at the five crossings run with the
extracted OTA (1.85 us at most).
Mean plus 3 sigma stays above the 1.7 us aimed for at two crossings with the
extracted OTA (1.76 us and 1.72 us) and at the ff crossings on the schematic.
At ff, 85 C the samples form two groups: those whose release kick and offset
leave OUT inside the 1 mV band start up when the park ends (0.8 us to
0.9 us), and the rest settle in 1.3 us to 1.6 us. The sigma of such a
spread overstates its tail, and the worst of 40 samples there is 1.61 us.
The extracted OTA is 0.05 us to 0.07 us slower than the schematic in the
nominal runs at the ss crossings. Its strap column coupled PARK, PARKB, EN
and ENB onto CZ, n1 and OUT, and the study did not separate that part. With
the OTA floorplan that removed most of it (the OTA layout notes, Floorplan and
Rows after extraction) the five extracted crossings ran again
(``design/review/startup_floorplan.csv``): every mean fell by 17 ns to 73 ns,
the worst sample is 1.75 us and mean plus 3 sigma is 1.707 us at ss, -40 C,
1.62 V with high MiM. The halved-tail fault was not run over the crossings.

Solver and cost
~~~~~~~~~~~~~~~

Every configuration runs ngspice with KLU (``[spice] options = "klu"``).
ngspice 45 has no noise analysis with KLU, so the ``.noise`` runs of the noise
bench and of the OTA's ota_noise bench set ``option sparse`` in their control
block and use the default solver. With and without KLU at tt, every bench of
signoff/primitives.toml, signoff/ota.toml (extracted) and signoff/frontend.toml
(on the schematic, and on the front end with the extracted OTA) printed the
same figures to their printed digits, apart from the last digit of
pair_n_imbalance_pct and mirror_n_error_pct, 0.06 pA of pd_current_na and
0.0001 mV of park_error_mv.

CI must end within 60 minutes on two cores, and about 9 minutes of that is
other work. At the commit that laid out the OTA the benches as then written
needed 24.6 core-hours with the OTA's rc-extracted netlist, most of it in the
mismatch runs and the noise bench. The front end is therefore extracted with
"c" (the OTA keeps "rc" for its own rows, section Layout), and the benches run
in short forms that print the same figures by the same names. Every short form
keeps the rows' samples and corners.

- Mismatch bench. The run starts from the operating point of the power-down,
  frame B and the start-up C follow 5 us of power-down in place of 20 us, the
  settled reset level is the operating point of the enabled reset state in
  place of OUT after 32 us in reset, and the step limit is 50 ns in place of
  10 ns. The run simulates 73.24 us in place of 148.5 us with about 1,900 time
  points in place of 15,200. On the schematic the operating point was within
  0.2 uV of OUT at the end of the 32 us start-up in 12 runs over the three
  corners. Steps of 20 ns and 50 ns moved gain_mismatch_pct by 0.00005% and
  0.00024% and steps of 200 ns by 0.001%, with startup_us 17 ns off, so 50 ns
  is the longest step kept.
- Supply bench. The same five frames with steps of up to 1 us (section Supply
  bench), about 6,000 time points in place of 101,000.
- Noise bench. 100 counted cycles in place of 200, with noise_se_uv printed
  beside noise_uv, transfer sweeps to 10 MHz only, one sweep a node pair, and
  each sweep freed after it is written (section Noise bench). Its peak memory
  fell from 7.4 GB to 483 MB.
- Linearity bench. 5 us power-downs and 50 ns steps, 229.12 us in place of
  337 us. Chained linearity bench: 50 ns steps.

Both forms ran on the schematic at tt, ss_hot and ff_cold, the mismatch bench
with the same 10 fixed-seed samples at each corner (``signoff sim`` at the
commit before the short forms and on the short forms' working tree). The
table gives the largest difference, short form less long form.

=======================  ===========  ===========  ===========
Figure                   tt           ss_hot       ff_cold
=======================  ===========  ===========  ===========
gain_mismatch_pct        +0.00035%    -0.00019%    +0.00055%
gain_mismatch_step_pct   -0.0012%     -0.00035%    +0.0011%
residual_worst_mv        -0.0057 mV   +0.0079 mV   -0.0071 mV
startup_us               +0.0016 us   -0.0010 us   -0.0020 us
crosstalk_pct            -0.00048%    -0.00009%    -0.00002%
park_startup_us          -0.0008 us   -0.0001 us   +0.0011 us
park_reset_us            +0.0002 us   -0.00003 us  -0.0007 us
inl_pct                  -0.00021%    -0.00009%    -0.00001%
inl_pct (chained)        -0.00006%    -0.00055%    -0.00017%
iavg_ua                  -0.003%      +0.044%      +0.002%
iavg_frame_ua            -0.004%      +0.016%      0.000%
ion_ua                   +0.003%      +0.025%      +0.005%
ipeak_ua                 -0.11%       -0.12%       +0.09%
iref_off_na              0.0000 nA    -0.0005 nA   +0.0002 nA
=======================  ===========  ===========  ===========

The mismatch row's bounds over the 10 samples moved by at most 0.0005%
(-0.0527% to +0.0147% long, -0.0524% to +0.0149% short, at tt). From the same
seed the noise figure read 69.3, 81.3 and 56.9 uV (standard error 3.5, 4.1
and 2.8 uV) with 200 cycles and 74.3, 82.3 and 53.5 uV (5.3, 5.8 and 3.8 uV)
with 100, each within one standard error. On the extracted front end at tt
the long form read 78.8 uV (SE 3.9 uV, 200 cycles) and the short form in the
signoff run 79.1 uV, against noise_lti_uv of 78.4 uV. The planted faults still
fail their rows in the short forms (section Layout).

Wall time of one run on one core with KLU on the drawn front end extracted
with "c" (``signoff sim`` under ``/usr/bin/time``). The long forms ran at tt
while other simulations shared the machine, so they can be 10% to 30% long.
The short forms ran at the commit that laid out the front end, the three
corners of a bench at once on six otherwise quiet cores.

==================  =================  ========  ========  ========  ==========
Bench               Long form, tt      tt        ss_hot    ff_cold   Peak
==================  =================  ========  ========  ========  ==========
mismatch            28 s to 41 s       10.6 s    10.7 s    11.1 s    364 MB
linearity           98 s, 815 MB       23.5 s    21.3 s    24.1 s    421 MB
linearity_chained   30 s, 481 MB       11.9 s    13.0 s    12.5 s    371 MB
supply              252 s, 1720 MB     23.2 s    23.7 s    25.0 s    423 MB
noise               1474 s, 7.8 GB     696 s     698 s     698 s     497 MB
startup             10 s               10.6 s    10.7 s    10.9 s    373 MB
swing               9 s                8.9 s     9.1 s     9.0 s     359 MB
psrr                5 s                4.5 s     4.5 s     4.3 s     363 MB
==================  =================  ========  ========  ========  ==========

The noise bench's standard error after extraction is 5.6 uV, 6.8 uV and
4.2 uV (noise_se_uv at tt, ss_hot and ff_cold), beside noise_uv of 79.1 uV,
95.7 uV and 59.1 uV.

A whole run of the front end's
rows needs 120 mismatch runs, the other benches at three corners and the
planted faults' 40 mismatch runs, three supply and three startup runs. With
the times above that is about 4,200 core-seconds in the short forms against
about 12,000 in the long ones. The
run on eight shared cores took 1,005 s (spec 827 s, faults 178 s). ``.ci/run``
on a clean clone of the commit that laid out the front end, on two cores
(``taskset -c 0,1``, empty HOME), took 2,451 s, of which the front end's
configuration took 1,888 s (spec 1,575 s, faults 313 s).

Layout
------

``feltile/blocks/frontend.py`` draws the front end from the schematic's own
device list (``python -m feltile.xschem`` builds both from
``design/sizes.toml``), so a size changed there reaches both views. ``make``
writes ``build/gds/frontend.gds`` with the other cells, and signoff/frontend.toml
judges it by DRC (the kit's KLayout deck and Magic's full rules), LVS against
the xschem netlist and every row after extraction.

.. figure:: frontend_layout.png

   The front end as KLayout draws ``build/gds/frontend.gds`` (written by
   ``make figures``): the OTA at the left, the strap column and the switches
   beside its pins, the bank at the right and the phase logic above it.

Floorplan
~~~~~~~~~

The OTA is placed as its own generator draws it, with every port on its right
edge (the OTA layout notes). Beside that edge a column of met2 straps runs VSS,
IBIAS and VDD first, then the digital nets, so the supplies and the bias stand
between the OTA's IN and OUT straps and the digital ones. VSS and VDD reach
the top edge on met4 rails of 3.6 um and 3.7 um over the column, joined to the
OTA's ground bar and VDD stub by via2 and via3 arrays (about 0.8 Ohm and
1.1 Ohm with the met2 straps in parallel, finding G1).

Below the straps the eight analog switches sit in two guard rings (the nfets
in a p-tap ring on VSS, the reset pfet in an n-well ring on VDD), with the
park switch on OUT as four fingers of 2 um. Their gates leave across the top
of the rings into a channel that holds only digital nets and supplies, and
their drains and sources leave across the bottom onto met3 buses. The buses
of VREF, IN and OUT continue the OTA's stubs at y 24.57 um, 26.07 um and
27.57 um, and those of RT and IT lie below VREF's, away from OUT's. Only
analog stubs cross them, and no digital wire comes within 2 um of them.

The bank is one array of 100 units of 9.85 um with its ring of 44 dummy
units, as in the cap_bank cell, but with both top-plate trunks on its left
side, facing the switches (RT inner, IT 2 um further out, IT's row lines
passing under RT's trunk on met3). The RT and IT buses end on their trunks,
so both leads are a few tens of um and neither runs over OUT metal (finding
F9). OUT's bus runs under both trunks into the sheet's left edge, so the
bottom plates face OUT's bus and pin, and OUT's pin is the sheet's right
edge. The phase logic (17 nfets and 17 pfets, two rings with a channel
between) sits above the bank, about 19 um above the nearest top-plate line,
and its channel leaves to the digital straps on the left. IN and VREF leave
on met2 to pins on the bottom edge, and the other inputs and the supplies on
the top edge.

=====  ================  ==========================================
Port   Pin               Place
=====  ================  ==========================================
IN     met2              bottom edge, x 211.5 um
VREF   met2              bottom edge, x 212.5 um
OUT    met3              right edge, on the bank's sheet
VSS    met4              top edge, x 211.2 um to 214.8 um
VDD    met4              top edge, x 215.8 um to 219.5 um
IBIAS  met2              top edge, between the supply rails
EN     met2              top edge, first digital strap
RST    met2              top edge
SEL    met2              top edge
PARK   met2              top edge
=====  ================  ==========================================

The block is 397.97 um by 161.47 um, 64,260 um2 (figure frontend.area_um2 of
signoff's LVS). Its working devices take 23,967 um2 (37%): the bank 9,702 um2,
Cc 8,391 um2, the kick 1,600 um2 and the transistors' gates 4,274 um2. The
bank's dummy units take another 4,269 um2 and the OTA's dummy gates 134 um2.
The rest is the OTA's rings, channels and straps, the gaps the MiM rules set
between units, and the strip above the bank beside the logic.

Extraction
~~~~~~~~~~

The front end is extracted with "c" (signoff/frontend.toml), because its
rows run 120 mismatch samples and every other bench at three corners in CI,
and "rc" costs about four times the simulation time of "c" on the same
netlist (section Solver and cost). A "c" netlist holds no wire resistance
(finding G2), so the OTA's own rows stay judged on its "rc" extraction in
signoff/ota.toml, the supply rails are checked by their squares
(tests/test_frontend_layout.py), and start-up, the row that wire resistance
moved in the review, runs outside CI on both extractions of the whole front
end. With "rc" the front end has 20,592 resistors.

``make review-startup`` now takes the "rc" extraction of the whole front end
for its extracted crossings. Once without mismatch at the 24 crossings and
tt (``signoff sim design/review/startup.toml``, build/review/fe19, at the
commit that laid out the front end), "c" read from 0.056 us faster to
0.34 us slower than "rc". It is faster by 0.015 us to 0.056 us wherever the
OTA settles after the park and slower at the ff crossings, where "c" leaves
OUT just outside the 1 mV band when the park ends. The slowest crossing is
ss, 85 C, 1.62 V with high MiM, 1.576 us with "c" and 1.599 us with "rc".
With 40 samples on "rc" (build/review/fe19/rc_samples) at the three
crossings below, every sample started up within 2 us:

==================================  ========  ========  ================  =======
Crossing                            Mean      Sigma     Mean + 3 sigma    Worst
==================================  ========  ========  ================  =======
ss, 85 C, 1.62 V, high MiM          1.594 us  0.022 us  1.660 us          1.634 us
ss, -40 C, 1.62 V, high MiM         1.496 us  0.048 us  1.641 us          1.624 us
ff, 85 C, 1.62 V, high MiM          1.038 us  0.255 us  1.803 us          1.669 us
==================================  ========  ========  ================  =======

At ff, 85 C, 1.62 V the samples fall in two groups, those that start when
the park ends (0.82 us) and those that settle in 1.3 us to 1.67 us, so its
sigma overstates the tail. There the review's plan had failed 2 of 20
samples. The study's other two extracted crossings were not run on the whole
front end.

Wiring
~~~~~~

From ``make review-coupling`` on the extraction of the commit that laid out
the front end. Capacitance of each net to every other net:

=====  ==========  ==================================================
Net    Total (fF)  Largest parts (fF)
=====  ==========  ==================================================
IN     127.6       VDD 30.1, VREF 22.1, OTA's TAIL 22.1, OTA's PB2 15.4
OUT    1063.2      VSS 392.7, RT 208.0, IT 207.1, OTA's CZ 79.3
RT     320.0       OUT 208.0, IT 82.4, VSS 26.3, VREF 2.0
IT     322.5       OUT 207.1, RT 82.4, VSS 30.8, VREF 1.2
=====  ==========  ==================================================

Coupling of the digital nets that come nearest IN and the top plates, and the
step that a 1.8 V edge of the net puts on OUT through 10 pF (every other
digital net of the block and of the OTA couples less than 0.01 fF):

========  =======  =======  =======  ==================
Net       IN (fF)  RT (fF)  IT (fF)  OUT step (mV)
========  =======  =======  =======  ==================
SR        0.05     0.02     0.04     0.019
SI        0.04     0.04     0.02     0.017
PARKSW    0.05     0.00     0.00     0.009
EN        0.04     0.00     0.00     0.008
RSTB      0.02     0.00     0.01     0.006
PARKI     0.03     0.00     0.00     0.006
RST       0.02     0.00     0.00     0.004
========  =======  =======  =======  ==================

No digital net switches during an integration. At the fall of RST only RST
and RSTB switch, and together they put 0.01 mV or less on OUT, against the
1 mV of row reset_residual. The top plates' 208 fF to OUT is the met4 lines
over the units, which Magic counts as wiring. It adds to both banks alike and
lowers the full-scale reading by 2.0% (0.979 V against 0.999 V at tt without
mismatch), as 10.21 pF in place of 10 pF would. RT carries 0.95 fF more to
OUT than IT (the inner trunk and IT's jumpers), +0.0095% of gain mismatch.
EN couples 0.80 fF onto IBIAS.

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

Schematic: ``signoff sim signoff/frontend.toml BENCH --schematic`` on the
short forms at the commit that laid out the front end. Extracted: ``signoff
run signoff/frontend.toml`` at that commit. Mismatch is mean less and plus
3 sigma of 40 samples (rows mismatch at tt and mismatch_corners).

===========  ============  =====================  =====================  =====================  ===========
Row          Netlist       tt                     ss_hot                 ff_cold                Limit
===========  ============  =====================  =====================  =====================  ===========
mismatch     schematic     -0.055% to +0.013%     -0.051% to +0.027%     -0.045% to +0.021%     0.2%
mismatch     extracted     -0.072% to +0.001%     -0.067% to +0.034%     -0.058% to +0.010%     0.2%
inl          schematic     0.0053%                0.0131%                0.0017%                0.1%
inl          extracted     0.0067%                0.0176%                0.0019%                0.1%
startup      schematic     1.23 us                1.43 us                1.16 us                2 us
startup      extracted     1.25 us                1.44 us                1.16 us                2 us
supply_avg   schematic     0.424 uA               0.402 uA               0.447 uA               2 uA
supply_avg   extracted     0.430 uA               0.406 uA               0.455 uA               2 uA
noise        schematic     74.3 uV                82.3 uV                53.5 uV                150 uV
noise        extracted     79.1 uV                95.7 uV                59.1 uV                150 uV
swing        schematic     1.228 V                1.225 V                1.266 V                1.0 V
swing        extracted     1.167 V                1.174 V                1.253 V                1.0 V
===========  ============  =====================  =====================  =====================  ===========

Every other row of the configuration holds after extraction as well. The
largest figures are reset_residual 0.51 mV (ss_hot), startup_samples 1.46 us
(ss_hot), crosstalk -0.0020% (ss_hot), vref_off 0.44 nA, supply_frame
1.013 uA and supply_on 27.0 uA (ff_cold), psrr 79.4 dB (ff_cold, reset
state), inl_chained 0.057% (ss_hot), noise_agreement 0.92 to 1.01 and
noise_shape 0.90. Only the converter rows adc_inl and adc_dnl stay open, for
the bench that is not built.

The mismatch bounds moved by about -0.015% at tt. A hand figure accounts for
most of it. Without mismatch at tt the start-up residual when RST falls
before the red integration is -0.40 mV extracted against -0.19 mV on the
schematic, and about 1.1 times that change lands on the red reading, -0.023%
of gain mismatch, while RT's extra 0.95 fF to OUT gives +0.0095%. The sum,
-0.0135%, stands beside -0.0145% from the two runs. Swing lost up to 0.06 V
after extraction and keeps 0.17 V. Noise rose by 6% to 16%, within 1.5
standard errors at tt and ff_cold and 2.3 at ss_hot, and the row keeps
54 uV.

Planted faults after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========================  =========================================  ====================================
Fault                     Figure in signoff's fault run              Verdict
========================  =========================================  ====================================
met2_short                LVS: RT, IT and CZ unmatched, VSS holds a  fails lvs
                          top plate
unit_removed              gain_mismatch_pct +1.92% to +2.00% at      fails mismatch
                          3 sigma of 40 samples, tt
source_switch_closed      iref_off_na 10,255, 9,368 and 11,105 nA    fails vref_off
tail_halved               startup 1.43, 1.78 and 1.52 us             passes, listed miss
========================  =========================================  ====================================

unit_removed is now the layout form: one infrared unit of the drawn bank
loses its via3 row and is tied to the sheet like the ring's dummies, and the
schematic has the same unit from OUT to OUT, so LVS matches and only the
bank's value changes. Its +1.96% mean is the 2% that one unit of 50 gives.
source_switch_closed changes the OTA's layout generator with its schematic.

Not covered
~~~~~~~~~~~

- Wire resistance in CI's rows (Extraction). The samples on "rc" ran at one
  crossing, outside CI.
- The crossings other than start-up were not run on the extracted front end.
- The bank's value against its drawn geometry beyond the 208 fF above, and
  the converter rows, wait for the adc bench.

Open points
-----------

- The specification has no row for the VREF current. The supply bench prints
  it, and own row vref_off holds its power-down part. Neither the
  specification nor the plan sets the source resistance of VREF, and every
  bench drives VREF from an ideal source while the parks sink a 2 mA peak
  into it (finding L3).
- The hold between the front end and the modulator needs one copy for each
  channel (see the modulator notes).
