Design review findings
======================

These tables keep the findings R1 to R8 of the design review of the plan and
the five cases of a second reading of the plan, each with its failing case,
severity, fix and covering test. The only covering runs that exist so far are
the primitives' own runs in signoff/primitives.toml and the layout query of
their GDS (``make check-layout``), so every other row names the step of the
order of work (the plan, section Order of work) that brings its test.

Findings of the design review
-----------------------------

The design review worked from hand calculations and small ngspice runs of
single devices, and no block was simulated. The primitives' runs are in
signoff/primitives.toml, with MOS rows of nfet_01v8, pfet_01v8, nfet_01v8_lvt
and pfet_01v8_lvt and a common-centroid pair of each of nfet and pfet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or step
   * - R1
     - At the low MiM corner a 10 pF bank is 8.73 pF, so full scale is a
       1.145 V step. From the old 0.40 V reset level OUT reached 1.545 V,
       75 mV below a 1.62 V supply, where the PMOS load loses about 44 dB of
       gain and the locked slow corner (high capacitance) would not show it.
     - blocker
     - VREF of 0.30 V (top 1.445 V, 0.175 V of headroom). Gain of 66 dB or
       more up to 1.445 V at 1.62 V. The slow corner takes low resistance and
       capacitance.
     - Step 4, sizing as code: gain check at 1.445 V in sizing/ota.py.
       Step 5: linearity bench at ss_hot. Step 7: tt and ss crossings at
       1.62 V with low capacitance. The drawn bank (cap_bank, ratio bench in
       signoff/primitives.toml) is 8.937 pF at ss_hot, of which 0.21 pF is
       wiring to OUT, so the 1.145 V step is an upper bound.
   * - R2
     - pfet_01v8 has a threshold near 1.0 V (1.15 V at -40 C). With a 0.40 V
       input the tail kept only 0.07 V to 0.11 V at ss, -40 C, 1.62 V, and a
       2/2 device had none even at ss_hot.
     - blocker
     - VREF of 0.30 V and a pair of pfet_01v8_lvt or a wide pfet_01v8 in weak
       inversion. The sizing code fails where the tail has less than its
       saturation voltage plus 50 mV.
     - Step 4, sizing as code: sizing/opoint.py headroom check at ss, -40 C,
       1.62 V. Step 7: ss cold crossing. The pfet_01v8_lvt row passes DRC and
       LVS in signoff/primitives.toml, which shows only that it can be drawn.
   * - R3
     - The OUT-side select switch is in series with the bank in the feedback
       path. A standard-Vt transmission gate reaches 89 kOhm at mid-swing at
       ss, -40 C, 1.62 V, which puts a pole at 0.36 MHz with 5 pF and leaves
       about 8 degrees of phase margin.
     - blocker
     - IN-side NMOS switches with the bottom plates on OUT, or a low-Vt
       OUT-side switch. Select resistance below 1/(2 pi 3.7 beta GBW Cs) from
       0.25 V to 1.45 V at every corner and crossing. OUT is read after the
       current stops.
     - Step 4, sizing as code: select-resistance sweep in sizing/kt_c.py at
       every corner and crossing, and phase margin of 45 degrees or more in
       integration at ss_hot (OUT at mid-swing and top) in sizing/ota.py.
   * - R4
     - With a 2 MHz to 4 MHz GBW start-up was 0.3 us to 0.9 us. Halving the
       tail of a strong-inversion pair cuts GBW by only 29%, so the faulty
       start-up stayed near 1.2 us to 1.6 us and the fault passed.
     - blocker
     - Tail sized from start-up alone for the least power, with the pair in
       weak inversion (1.3 us to 1.5 us, halved tail 2.4 us to 2.8 us at
       ss_hot). A fault that still passes is listed as a miss. The fix of
       case 1 below leaves the tail where start-up puts it.
     - Step 4, sizing as code: halved-tail start-up predicted in
       sizing/ota.py. Step 6: the tail fault in the faults check.
   * - R5
     - At 85 C with an excess factor near 2 the noise was 126 uV against
       150 uV. A 40-cycle rms of trnoise has an 11% standard error, so a met
       row would fail about one run in twenty.
     - major
     - Cc of 3 pF or more (about 110 uV), flicker terms in the trnoise
       sources, 200 cycles (5% standard error) and a margin of 25% or more.
     - Step 5: noise bench run twice at ss_hot (within 10%), and at tt
       against the integrated .noise result (within 20%).
   * - R6
     - The real frame is enabled for 24 us, not 10 us, so the average was
       1.6 uA and not 0.75 uA. A minimum-length PMOS leaks 26 nA/um at ff,
       85 C, 1.98 V, a case in neither the corners nor the crossings.
     - major
     - The locked 10 us row stays and the real frame is the supply_frame
       stretch row. ff, 85 C, 1.98 V joins the crossings. Every PMOS whose
       source stays at VDD through power-down has L of 0.5 um or more.
     - Step 4, sizing as code: single-device leakage run in sizing/opoint.py
       against the hand figure. Step 7: supply bench with the real sequence
       at ff, 85 C, 1.98 V.
   * - R7
     - With IN and OUT parked a dead OTA leaves OUT within the 1 mV band for
       30 us, so start-up read 0. A zero-gain integrator gives a flat line
       through both endpoints, so INL read 0.
     - major
     - 20 nA into IN from the enable (a dead loop ramps 1.6 mV/us). No
       start-up figure until OUT settles, and no INL figure unless the 1 uA
       step lies between 0.7 V and 1.3 V.
     - Step 5: post-script tests with a flat waveform (must fail) and a
       one-sided glitch, and the start-up bench with IBIAS open (must fail).
   * - R8
     - After RST falls the slope reaches 1% of its final value only after
       4.6 loop time constants (0.75 us), which took 0.17 V to 0.19 V off the
       bottom of a slope-based swing.
     - major
     - The swing runs from the reset level to the first output where the
       slope falls 1% below its mid-span value.
     - Step 5: post-script test on a synthetic ramp with an exponential start
       (must read the full span), and the swing bench at ss_hot at 1.8 V.

Second reading of the plan
--------------------------

Each case rests on a hand calculation against the plan. None was simulated.
The rules taken for the fixes are set out in the front-end and modulator design
notes.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 21 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or step
     - Status
   * - 1
     - After a full-scale red reading Cc of 3 pF must move 1 V, which a 1.2 uA
       tail slews in 2.5 us against a 2 us reset. RST then falls with IN away
       from VREF, the photodiode's 10 pF carries the error onto the infrared
       bank, and the infrared reading depends on the red light.
     - high
     - For the first 0.7 us of the reset, RST and both parking switches are
       closed and the second-stage gate is clamped to its reset-state level
       (F1 below), so OUT returns to VREF through its parking switch and not
       through the tail. The OTA then settles in unity gain for 1.3 us. OUT
       must be within 1 mV of the reset level at the end of the 2 us at every
       corner and crossing. The tail is not raised, because a weak-inversion
       pair fast enough to slew 1 V in 2 us would make the halved-tail fault
       of R4 pass. Linearity and mismatch benches use this reset, and the
       supply bench's real frame the same sequence.
     - Step 4: park and settle run of the OTA at ss_hot and the ss cold
       crossing. Step 5: a reset-settling bench after a full-scale red
       reading, and the mismatch and linearity benches. Step 7: crossings.
     - not built yet; listed as pending
   * - 2
     - In power-down Cc holds the gate of the second-stage NMOS, which stays on
       and draws microamps from VREF through the parking switch, IN, the reset
       switch and OUT. The supply bench counts only VDD current, and its 1 uA
       frame leaves OUT high when EN falls, which hides the leak.
     - high
     - A switch in series with the NMOS source opens while EN is low. The mean
       VREF current is printed beside the VDD figures, and the supply bench
       adds a dark frame with OUT near 0.30 V when EN falls.
     - Step 4: OTA schematic with the source switch. Step 5: supply bench
       with the VREF current and the dark frame.
     - not built yet; listed as pending
   * - 3
     - No block holds OUT for the 5 ms of a conversion, while OUT is parked
       again within every 1 ms frame. A passive hold on 2 pF loses 2.5 mV
       (10 LSB) in 5 ms with 1 pA, and the sampling capacitor takes charge
       from it on every cycle.
     - high
     - A buffered sample-and-hold for each channel, with a MiM hold
       capacitor of about 5 pF behind a T-switch whose middle node and inner
       bodies are driven from the buffer (F3 below). Droop
       of 61 uV or less over 5 ms at ff, 85 C, 1.98 V, settling within half
       a clock, and its own noise, offset and power budget. The record is
       driven through it.
     - Step 8: hold droop bench, and the record bench through the buffer.
     - not built yet; listed as pending
   * - 4
     - The crossings ran each block's shortest bench (psrr for the front
       end), which gives no supply figure. 80 um of minimum-length PMOS at
       26 nA/um leaks 2 uA at ff, 85 C, 1.98 V, the whole supply_avg row.
     - medium
     - At each crossing the benches of the binding rows it threatens are run
       (supply, linearity, startup and swing as listed in the front-end
       notes), with results in doc/corners.rst.
     - Step 7: crossing runs.
     - not built yet; listed as pending
   * - 5
     - The reused OTA has a time constant of 0.32 us against a half clock of
       0.61 us at 819.2 kHz. Input- and bit-dependent charge errors pass the
       256-cycle record (a 1% ratio error is 0.64 counts) but are 10 LSB over
       4096 cycles, and the behavioural loop does not model them.
     - high
     - The modulator's OTA settles to 2^-14 in half a clock less the
       non-overlap gaps (GBW of 5.5 MHz or more at a feedback factor near
       0.5, F4 below). The charge per cycle is simulated at transistor level against
       input and bit and feeds the behavioural loop.
     - Step 8: charge-per-cycle runs and the adc bench.
     - not built yet; listed as pending

Review of the changed plan
--------------------------

The fixes above were checked by transient, AC and single-device runs in
ngspice 45 with the kit's models. The decks are kept in ``design/review``,
each run is a line of its ``runs.txt``, and ``make review`` repeats all 32
runs (about 7 minutes, outside CI). Run names are given in parentheses below.
No project netlist exists yet, so the runs used a test OTA built to the
first-cut budget: a pfet_01v8_lvt pair of four fingers of 5/1 with a 2 uA
tail, an NMOS mirror load, a second stage of 20 uA with a 4/0.15 source
switch, Cc of 3 pF and 15 kOhm of nulling resistance, with 15 pF or 25 pF on
OUT, 8.73 pF banks and 10 pF with 1 GOhm on IN. Its gain was 47 dB at ss_hot,
below the 66 dB of the plan, and its GBW 0.62 MHz (ss_hot) to 0.96 MHz (ss,
-40 C, 1.62 V) with 80 degrees of phase margin (ac_ss_hot_25p,
ac_ss_cold_25p).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or step
     - Status
   * - F1
     - Parking OUT does not restore Cc's charge, because the switch moves only
       the output plate and pushes the second-stage gate down by the same
       step (0.62 V to -0.20 V at ss_hot). When the park ends OUT jumps by
       about 0.3 V and is 10.4 mV to 12.4 mV off the reset level when RST
       falls (park_ss_hot, park_ss_hot_25p). An infrared reading after a
       full-scale red reading on the same bank was 1.36% low
       (crosstalk_ss_hot).
     - blocker
     - Clamp the second-stage gate to its reset-state level, from a replica
       NMOS diode, during the park. With an ideal clamp level the residual
       was 0.0005 mV to 0.0055 mV and the infrared error -0.0005%
       (park_clamp_ss_hot, crosstalk_clamp_ss_hot).
     - Step 5: a crosstalk case in the mismatch bench (dark red and
       full-scale red, each followed by the same infrared current, within
       0.05% at ss_hot and at ss, -40 C, 1.62 V). The replica has not been
       run.
     - not built yet; listed as pending
   * - F2
     - A 0.5 us sample is shorter than the integrator settles (time constant
       near 0.5 us at ss_hot). OUT was 24.7 mV short 0.55 us after 1 uA
       stopped, and 0.6 mV of the shortfall was off the end-point line,
       60% of the INL row (sample_ss_hot). The linearity bench reads OUT 2 us later, so it
       would not see this. The 5 pF hold also exceeds the 2 pF OUT load.
     - major
     - Each sample ends 2 us after the current stops (enabled window 28 us),
       when 1.9 mV of a 62.6 mV shortfall was left (sample_ss_hot).
       The linearity and mismatch benches read the hold at the sample
       instant. The OUT load includes the hold during a sample.
     - Step 5: linearity and mismatch benches through the hold. Step 4: phase
       margin with the hold on OUT.
     - not built yet; listed as pending
   * - F3
     - A T-switch removes the voltage across the inner devices but not the
       hold diffusion's junction voltage. At ff, 85 C, 1.98 V the hold node
       of the smallest transmission gate leaked up to 1297 fA with the nfet
       and pfet leakages added, 0.53 mV to 1.3 mV in 5 ms on 5 pF against
       61 uV (hold_w0.42_l0.15). The two flow in opposite directions, so the
       net is smaller (about 745 fA at a 0.3 V hold), but still twelve times
       the budget.
     - major
     - Drive the inner devices' bodies from the buffer output as well (pfet
       in its own n-well, nfet in a deep n-well p-well). With 5 mV of buffer
       offset the leakage was 29 fA to 102 fA (hold_driven_w0.42_l0.15), so
       the buffer offset is held
       to 2 mV to 3 mV, or the hold grows to about 10 pF.
     - Step 8: hold-droop bench with drawn AD and PD and gmin of 1e-15 S or
       less.
     - not built yet; listed as pending
   * - F4
     - A 5 MHz integrator OTA at a feedback factor of 0.5 leaves e^-9.58
       (6.9e-5) after half a clock, and 1.3e-4 with two 20 ns non-overlap
       gaps, against 2^-14 (6.1e-5). This is a hand calculation.
     - minor
     - GBW of 5.5 MHz or more for the integrator OTA and 2.75 MHz or more
       for the buffer.
     - Step 8: charge-per-cycle bench at ss_hot with the real non-overlap.
     - not built yet; listed as pending
   * - F5
     - The leakage of a minimum-length pfet_01v8 at ff, 85 C, 1.98 V depends
       on width: 31 nA/um (W 0.42 um), 80 nA/um (W 1 um) and 26 nA/um
       (W 5 um). At L of 0.5 um it is 2.8 pA/um (W 1 um), above the plan's
       1.7 pA/um (leak_* runs). The rule of L of 0.5 um or more still holds.
     - minor
     - The leakage budget uses the widths actually drawn.
     - Step 7: supply bench at the ff, 85 C, 1.98 V crossing.
     - not built yet; listed as pending

Cases that held in these runs:

- An nfet_01v8 of 10/0.15 parks OUT from 1.41 V to 1.43 V down to 2.7 mV
  above VREF at ss_hot (1.9 mV at ss, -40 C) within 0.04 us (park_ss_hot,
  park_ss_hot_25p, park_ss_cold). A 2/0.15 switch leaves 7.7 mV at ss, -40 C
  against the 20 uA load (park_narrow_ss_cold).
- The 4/0.15 source switch of the second stage drops 5.0 mV (ss_hot) or
  3.4 mV (ss, -40 C) at 20 uA, so OUT at 0.25 V keeps 0.151 V (ss_hot) and
  0.183 V (ss, -40 C) above the NMOS saturation voltage (ac_ss_hot_15p,
  ac_ss_cold_15p). The phase margin with the switch was 80 degrees with
  25 pF.
- With the clamp, charge injection from opening both parking switches left
  0.0005 mV (15 pF) to 0.0055 mV (25 pF) at RST fall at ss_hot.
- Phase margin was 80 to 90 degrees with 15 pF and 25 pF on OUT at ss_hot,
  ss, -40 C, tt and ff_cold (ac_* runs).
