Design review findings
======================

These tables keep the findings R1 to R8 of the design review of the plan and
the five cases of a second reading of the plan, each with its failing case,
severity, fix and covering test. The covering runs that exist so far are the
primitives' own runs in signoff/primitives.toml, the layout query of their GDS
(``make check-layout``), ``make sizes`` and the OTA's own rows on its schematic
in signoff/ota.toml. Every other row names the step of the order of work (the
plan, section Order of work) that brings its test.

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
     - ``make sizes``: gain from the operating points at 0.25 V and 1.445 V
       at every 1.62 V crossing and the sign-off corners (least 66.9 dB, at
       ff, 85 C, 1.62 V). Rows ota_gain_low and ota_gain_high of
       signoff/ota.toml on the schematic (least 71.8 dB, ss_hot). The
       linearity bench of signoff/frontend.toml carries the 1.141 V step at
       ss_hot (INL 0.023%), and the tt, 1.62 V crossing 0.005%.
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
     - ``make sizes``: tail headroom at every corner and crossing, least
       0.57 V over Vdsat at ss, -40 C, 1.62 V against 0.05 V. The pair is
       pfet_01v8_lvt with an nfet_01v8_lvt load.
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
     - ``make sizes``: select sweep in sizing/switches.py at every corner and
       crossing. An IN-side nfet of 0.42/0.15 has a margin of 5.2 on the
       bound from 0.25 V to 0.35 V, and fails it over the whole swing, so the
       select stays on the IN side. Row ota_pm_int (81 degrees or more with
       the select switch, the bank and the hold, OUT at mid-swing and top).
   * - R4
     - With a 2 MHz to 4 MHz GBW start-up was 0.3 us to 0.9 us. Halving the
       tail of a strong-inversion pair cuts GBW by only 29%, so the faulty
       start-up stayed near 1.2 us to 1.6 us and the fault passed.
     - blocker
     - Tail sized from start-up alone for the least power, with the pair in
       weak inversion (1.3 us to 1.5 us, halved tail 2.4 us to 2.8 us at
       ss_hot). A fault that still passes is listed as a miss. The fix of
       case 1 below leaves the tail where start-up puts it.
     - ``make sizes`` predicts 1.87 us to 2.34 us with the tail halved. The
       fault tests/faults/tail_halved.patch fails ota_startup/schematic in
       signoff/ota.toml at tt (2.09 us) and ss_hot (2.15 us) and passes at
       ff_cold (1.86 us). The front end's own form of the fault is pending.
   * - R5
     - At 85 C with an excess factor near 2 the noise was 126 uV against
       150 uV. A 40-cycle rms of a noise transient has an 11% standard
       error, so a met row would fail about one run in twenty.
     - major
     - Cc of 3 pF or more (about 110 uV), flicker terms in the noise
       sources, 200 cycles (5% standard error) and a margin of 25% or more.
     - ``make sizes`` chooses Cc of 17 pF for 99.6 uV in its noise model,
       which leaves the margin of 25% and a further factor of 1.2 for the
       model's spread and the bench's standard error. The noise bench of
       signoff/frontend.toml prints the 200-cycle transient (noise_uv) and the
       two-part ``.noise`` figure (noise_lti_uv), with its own row holding
       them within 20% of each other (finding N0 below). Row ota_noise
       (46.7 nV/rtHz at 100 kHz or less).
   * - R6
     - The real frame is enabled for 24 us, not 10 us, so the average was
       1.6 uA and not 0.75 uA. A minimum-length PMOS leaks 26 nA/um at ff,
       85 C, 1.98 V, a case in neither the corners nor the crossings.
     - major
     - The locked 10 us row stays and the real frame is the supply_frame
       stretch row. ff, 85 C, 1.98 V joins the crossings. Every PMOS whose
       source stays at VDD through power-down has L of 0.5 um or more.
     - ``make sizes`` finds no PMOS at VDD with L below 0.5 um in the
       schematic. Row ota_pd_current (0.09 nA or less powered down). Step 7:
       supply bench with the real sequence at ff, 85 C, 1.98 V.
   * - R7
     - With IN and OUT parked a dead OTA leaves OUT within the 1 mV band for
       30 us, so start-up read 0. A zero-gain integrator gives a flat line
       through both endpoints, so INL read 0.
     - major
     - 20 nA into IN from the enable (a dead loop ramps 1.6 mV/us). No
       start-up figure until OUT settles, and no INL figure unless the 1 uA
       step lies between 0.7 V and 1.3 V.
     - tests/test_post.py: a dead OTA (a ramp of 1.6 mV/us) gives no
       start-up figure, and a flat integrator or a 1 uA step outside 0.7 V to
       1.3 V gives no INL figure. The startup bench of signoff/frontend.toml
       has the 20 nA from the enable. Run once at tt with IBIAS open, it gave
       no figure: the park one-shot also runs from IBIAS, so IN and OUT stayed
       parked and OUT never left the band, which the script refuses.
   * - R8
     - After RST falls the slope reaches 1% of its final value only after
       4.6 loop time constants (0.75 us), which took 0.17 V to 0.19 V off the
       bottom of a slope-based swing.
     - major
     - The swing runs from the reset level to the first output where the
       slope falls 1% below its mid-span value.
     - tests/test_post.py: a ramp with an exponential start reads its full
       span, and a ramp that never bends gives no figure. The swing bench of
       signoff/frontend.toml reads 1.338 V to 1.345 V at 1.8 V.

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
     - Row ota_park of signoff/ota.toml: OUT within 0.042 mV at RST fall at
       the three corners, with the replica clamp of the review below. Step 4
       was the park and settle run of the OTA at ss_hot and the ss cold
       crossing. Step 5: a reset-settling bench after a full-scale red
       reading, and the mismatch and linearity benches. Step 7: crossings.
     - met on the schematic: row ota_park, the mismatch bench's crosstalk
       and reset_residual rows, and the linearity bench's frames through
       this reset with the controller's park
   * - 2
     - In power-down Cc holds the gate of the second-stage NMOS, which stays on
       and draws microamps from VREF through the parking switch, IN, the reset
       switch and OUT. The supply bench counts only VDD current, and its 1 uA
       frame leaves OUT high when EN falls, which hides the leak.
     - high
     - A switch in series with the NMOS source opens while EN is low. The mean
       VREF current is printed beside the VDD figures, and the supply bench
       adds a dark frame with OUT near 0.30 V when EN falls.
     - OTA schematic with the source switch, whose drop (3.7 mV at ss_hot) is
       in row ota_gain_low. Supply bench with the VREF currents and the dark
       frame, own row vref_off (10 nA, 0.33 nA to 0.42 nA at the three
       corners). tests/faults/source_switch_closed.patch gives 9.2 uA to
       10.7 uA there and fails the row, while the 1 uA frame's VREF figure
       moves by less than 0.1 nA.
     - met on the schematic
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
     - supply, linearity, startup, swing and mismatch ran once at the
       crossings (front-end notes, Crossings run once); swing at 1.62 V is
       finding N3; listed as pending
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
       0.05% at ss_hot and at ss, -40 C, 1.62 V). Row ota_park runs the
       replica of O1 below.
     - OTA part met (O1, O2); the crosstalk case is pending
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
     - Step 5: linearity and mismatch benches through the hold. Row
       ota_pm_int has the 5 pF hold on OUT. Step 4: phase
       margin with the hold on OUT.
     - met: phase margin with the hold, and the linearity and mismatch
       benches read OUT with the hold at the sample instant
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

Review of the sized OTA
-----------------------

105 transient, AC and operating-point runs in ngspice 45 worked cases on the
schematic of the sized OTA at the corners and crossings, with the reset
between channels of ``design/review/park.sp`` around it. The design then held n1 on the
IBIAS diode during the park and through power-down. The faults below were
shown on it, and the fixes are in the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - O1
     - The park must recharge Cc by 9 pC in 0.7 us, but the IBIAS diode can
       only sink current, so n1 dragged the IBIAS node to -0.18 V and the tail
       fell from 3.4 uA to 0.03 uA. OUT was 13.6 mV to 42.5 mV off at RST
       fall and an infrared reading after full-scale red 4% low (ss_hot).
     - blocker
     - A replica that runs only in the park: a pfet copy of the bias switched
       by PARK into an nfet_01v8_lvt diode at the second stage's density, with
       the copy sized for twice Cc times the step over the park.
     - Row ota_park (0.042 mV or less at the three corners).
     - fixed
   * - O2
     - Clamping n1 alone leaves Cc behind the nulling device, so CZ settled
       with about 0.25 us after the park and OUT was 2.1 mV off even with an
       ideal clamp level.
     - blocker
     - Clamp CZ as well as n1.
     - Row ota_park.
     - fixed
   * - O3
     - Power-down 20 us after a full-scale reading dumped the same charge on
       IBIAS through the power-down clamp, and start-up took 3.1 us to 4.2 us.
       The start-up bench starts from a DC point and did not see it.
     - major
     - No clamp in power-down. PARK is high for the first 0.7 us after EN
       rises, so start-up begins from the replica level.
     - Row ota_startup (0.80 us to 1.35 us). The case after a reading is
       left to the front end's start-up bench.
     - fixed; after-reading case pending in the front end
   * - O4
     - The tail-halved fault met 2 us at every corner (1.25 us to 1.62 us).
     - major
     - With the start-up park the fault fails at tt and ss_hot.
     - Fault tail_halved in signoff/ota.toml.
     - passes at ff_cold (1.86 us)
   * - O5
     - The clamp level on the IBIAS diode was 12 mV below n1 at ff, 85 C,
       1.98 V.
     - minor
     - The replica's diode is trimmed to the second stage's gate level by
       ``make sizes``.
     - Row ota_clamp (-1.0 mV to 7.6 mV).
     - fixed at the corners; crossings not run through the bench
   * - O6
     - Gain at OUT 1.445 V was 65.7 dB at ff, 85 C, 1.62 V.
     - minor
     - PMOS units of 12/1.5 instead of 8/1.
     - ``make sizes`` gain check, 66.9 dB there.
     - fixed


Review of the noise change
--------------------------

The two-part ``.noise`` of the front end missed the noise row with the first
sized OTA (N0). The OTA was changed for it, and a review that had no part in
the change then worked cases on the changed schematic in ngspice 45 with
``ngbehavior=hsa`` at the corners and crossings (decks under
``build/review_noise``, outside CI). The rows below hold the failing cases it
showed, with the figures re-run on the committed OTA.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - N0
     - The two-part ``.noise`` at ss_hot (charge frozen at the reset's
       release and OUT in integration, 15 pF on OUT) gave 189 uV against the
       150 uV row (177 uV with the bench's 7 pF). The mirror load, the IBIAS
       diode carried into the second stage by 38 copies and the 3.4 to 1
       mirror, the pair and the nulling device gave most of it. The sizing
       model had predicted 119 uV to 123 uV with a white input noise.
     - blocker
     - Cc and the tail scaled together to 17 pF and 7.2 uA (GBW held near
       0.5 MHz), the load in moderate inversion with the pair's n-well on
       VDD, the nulling device at 1.5/1.25, and the second-stage load's gate
       behind a 1 MOhm filter bypassed in the park. The sizing code models
       each term (the sizing note, Noise model).
     - Noise bench of signoff/frontend.toml, row noise and own row
       noise_agreement at tt, ss_hot and ff_cold. ``.noise`` gives 83.1 uV,
       98.8 uV and 70.2 uV.
     - met on the schematic
   * - N1
     - The planted halved tail no longer fails start-up: 1.25 us, 1.19 us
       and 1.54 us (OTA) and 1.42 us, 1.15 us and 1.74 us (front end) at tt,
       ss_hot and ff_cold. Start-up is set by PB's settling in the 0.7 us
       park, and the halved tail loads PB less.
     - major
     - The park now has a fixed length from the controller, so the faulted
       start-up is set by the tail's own settling after it (M3 below).
     - Faults checks of signoff/ota.toml and signoff/frontend.toml, listed
       as misses in signoff/pending.
     - open at the three corners
   * - N2
     - The OTA's own start-up bench (25 pF, OUT parked) at ss, -40 C, 1.62 V
       with high MiM takes 2.14 us against 2 us (1.66 us with low MiM). PB is
       still about 13 mV from its level when the park ends, and PB2 then
       follows through the filter. The front end's start-up there is
       1.62 us.
     - minor
     - The start-up kick of PB (the front-end notes, OTA).
     - Run outside CI of the ota_startup bench at that crossing on a scratch
       configuration: 1.25 us (1.75 us at ff, 85 C, 1.62 V). The OTA's row is
       judged at the three corners (1.13 us to 1.36 us).
     - fixed
   * - N3
     - At 1.62 V the linear swing is 0.98 V to 1.05 V at the crossings,
       short of the 1.145 V low-MiM step (1.17 V before the change). The
       second-stage load's gate-drain capacitance pulls PB2 up behind the
       filter while OUT ramps. The swing row at 1.8 V holds (1.18 V to
       1.25 V), and INL holds because OUT is read after PB2 recovers.
     - minor
     - A capacitor from PB2 to VDD, tried at 2 pF, slowed start-up to 5.8 us
       to 9.1 us, so it was not taken.
     - Swing and linearity benches at the crossings, run once outside CI
       (the front-end notes, Crossings run once).
     - open

Cases that held in the review's runs: gain of 74.7 dB or more at OUT 1.445 V
and 77.3 dB at 0.25 V at ff, 85 C, 1.62 V; pair Vds 0.35 V against a Vdsat of
0.11 V there; phase margin of 63 degrees or more in reset and 74 degrees in
integration at every corner and crossing; start-up after a full-scale reading
and 20 us of power-down 1.62 us at most; OUT within 0.23 mV at RST fall after
a full-scale reading with the front end's own park, and PB2 within 0.08 mV of
PB there, so the bypass adds no error; 0.50 nA of VDD current powered down at
ff, 85 C, 1.98 V. These were run on the schematic as it stood one sizing step
before the committed one (tail of 20 units, Cc of 16 pF).


Review of the schematic under mismatch
--------------------------------------

A review that had no part in the design ran the front-end schematic in
ngspice 45 with ``ngbehavior=hsa``, mismatch on and fixed seeds 1 to 40, one
product frame a sample (start-up, red 1.3 uA, sample, 2 us reset with SEL
changing, infrared 1.3 uA, sample). The park was then a one-shot inside the
block. The fixes are the controller's park, the start-up kick of PB and the
SEL rule (the front-end notes, Park timing), and the covering runs are the
mismatch bench of signoff/frontend.toml and one run of the same deck outside
CI at four crossings (the front-end notes, Mismatch bench).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - M1
     - Red/IR gain mismatch of +0.261% at 3 sigma at ff_cold (worst sample
       +0.368%) and +0.313% at ff, 85 C, 1.98 V with high MiM, against 0.2%.
       The one-shot's reset park spread from 0.81 us to 1.55 us, and one
       sample was 3.57 mV off when RST fell. The locked row's samples run at
       tt only, where it read 0.07%.
     - blocker
     - The park from the controller, 0.7 us in the reset.
     - Rows mismatch (tt) and mismatch_corners (ss_hot, ff_cold), and row
       reset_residual, 40 samples each.
     - met on the schematic
   * - M2
     - Start-up over 2 us in 5 of 40 samples at ff, 85 C, 1.62 V with high
       MiM (worst 2.25 us) and 2 of 40 at ff_cold.
     - major
     - The start-up park from the controller, 0.8 us, and the kick of PB for
       the slow crossings.
     - Row startup_samples (three corners) and the run outside CI at
       ff, 85 C, 1.62 V.
     - met on the schematic
   * - M3
     - The halved-tail fault failed start-up only where the one-shot's park
       was short: 2.19 us at ss_hot, 0.98 us at ss, 85 C, 1.62 V with high
       MiM, faster than the good design there. The catch margin was below
       the park's spread under mismatch.
     - major
     - A park of fixed length. The faulted start-up then follows the tail's
       settling after the park, but it meets the row at the three corners
       (1.37 us, 1.31 us and 1.67 us at tt, ss_hot and ff_cold) and fails only at ff, 85 C, 1.62 V
       (2.36 us, where the good design's 40 samples reach 1.89 us and the
       faulted design's 40 samples spread from 1.99 us to 2.68 us).
     - Faults check of signoff/frontend.toml; the crossing in the run outside
       CI.
     - open at the three corners
   * - M4
     - A shorter one-shot for the reset (13 um timing capacitor) gave
       +0.157% at ff_cold, but the start-up residual then spread to
       +0.95 mV, so the start-up and the reset want parks of different
       length.
     - major
     - Two lengths from the controller.
     - Rows reset_residual and park_startup and park_reset (stretch).
     - met on the schematic
   * - M5
     - Moving SEL's change from 0.1 us to 1.5 us into the reset moved the
       infrared residual at ff, 85 C, 1.62 V from -0.89 mV to -1.07 mV, and
       the notes gave no rule for SEL.
     - minor
     - SEL changes while PARK is high, at least 0.1 us before it falls. The
       mismatch bench changes it at that latest instant.
     - Runs of the mismatch deck with SEL at 0.05 us, 0.6 us, 1.0 us and
       1.5 us (the front-end notes, Park timing).
     - fixed
   * - M6
     - Found in the first mismatch runs of the changed design, not by the
       review. The one-shot's park at ss, -40 C, 1.62 V with high MiM was long enough
       for PB, but a fixed 0.8 us park was not: PB was still 0.1 V above its
       level at the end, the replica had not started, and start-up took up
       to 3.05 us with a 7.5 mV start-up residual.
     - blocker
     - The start-up kick of PB, one cap_mim_m3_1 of 32 um from an inverse of
       EN.
     - The run outside CI at that crossing (start-up at most 1.37 us,
       residual at most 0.09 mV).
     - fixed

Cases that held in that review: start-up after a full-scale reading (1.89 us
at most) and the crosstalk case, dark red against full-scale red before the
same infrared reading (under 0.001%). Both now run in every sample of the
mismatch bench (rows startup_samples and crosstalk).


Review of the park change
-------------------------

A review with no part in the controller's park, the SEL rule and the kick of
PB then worked cases on the committed schematic in
ngspice 45 with ``ngbehavior=hsa``, mismatch samples 1 to 40 and the mismatch
bench's frames with the park timing, the wiring and the hold as parameters
(decks under ``build/review_park``, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - P1
     - A park that ends near the fall of RST releases IN from VREF with no
       time to settle. At ff, 85 C, 1.62 V a reset park of 1.2 us left
       2.01 mV at RST fall (seed 16), and one held past the fall left
       3.48 mV and -0.63% to +0.26% of gain mismatch at 3 sigma. The notes
       gave no rule, and the SEL rule read against PARK alone allowed a SEL
       change after RST fell (-1.00%).
     - major
     - PARK falls at least 1.1 us before RST falls. SEL changes while EN is
       low, or while PARK, RST and EN are high and 0.1 us before PARK falls.
     - tests/test_park_timing.py holds every front-end bench to the rules,
       with a case just past each.
     - fixed as a rule of the controller
   * - P2
     - A 5 pF hold closed onto OUT only for the 2 us sample moved the red
       reading by 24.1 mV (2.1%) at ss_hot when it held 0.3 V before, and one
       hold for both channels gave +2.11% of crosstalk and -2.09% of gain
       mismatch. The benches had read OUT with no hold.
     - major
     - Each channel's hold tracks OUT from the fall of RST to its sample
       instant (the front-end notes, Park timing, and the modulator notes).
     - Mismatch and linearity benches with 2 pF of wiring and a hold for
       each channel, the infrared holds starting frame A and frame B from
       0.3 V and from a full-scale reading (row crosstalk), and the
       linearity bench's holds keeping the previous frame's reading.
     - fixed
   * - P3
     - The kick's bottom plate needs about 1 us to return. After 0.5 us and
       0.3 us of power-down, start-up at ss, -40 C, 1.62 V with high MiM took
       1.92 us and 2.43 us (seed 36).
     - minor
     - EN stays low for at least 1 us between frames.
     - tests/test_park_timing.py (EN low for 0.88 us fails).
     - fixed as a rule of the controller

Cases that held in that review: start-up parks 0.1 us longer and shorter
(1.95 us and 1.61 us at most over 40 samples at ff, 85 C, 1.62 V and at ss,
-40 C, 1.62 V), reset parks of 0.6 us and 0.8 us, PARK rising up to 0.1 us
late (0.2 us late fails by 0.007 mV), SEL at its latest instant (under 1 uV of
injection), the kick at ff, 85 C, 1.98 V (PB 107 mV under its level for about
50 ns, within 3 mV when the park ends, 40 samples with start-up at most
1.76 us), PB 108 mV above VDD at most when EN falls, power-down of 1 us to
10 us after a full-scale reading, and PSRR at 10 kHz, which the kick raises
by 0.3 dB to 2.1 dB.

Linearity and supply benches
----------------------------

The linearity bench was rebuilt in the product's frames and the supply bench
added. The cases below come from those benches and from scratch runs of the
committed schematic outside CI (``signoff sim`` at the crossings, and 40
mismatch samples of the linearity bench at ss_hot, ff_cold, tt and two 1.62 V
crossings).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - L1
     - The linearity bench chained its seven currents in one enabled window,
       so the 10 nA end point followed the start-up and every other point a
       reset, and the difference between their residuals read as INL. With
       the OTA before the noise change the chained bench read 0.161% at
       ff, 85 C, 1.62 V with high MiM, and circuit changes were made against
       it. On the present schematic it reads 0.050% at ss, 85 C, 1.62 V with
       high MiM against 0.015% in the product's frames.
     - major
     - Each current runs in its own frame from power-down on red and then on
       infrared, read at the hold's sample instant, and inl_pct is the worse
       channel against its own end-point line. The chained sequence stays as
       the stretch row inl_chained.
     - Row inl (0.0019% to 0.0158% at the three corners), inl_chained
       (0.012% to 0.032%), tests/test_post_linearity.py, and the crossing
       run of the front-end notes.
     - fixed
   * - L2
     - The plan's estimate of the average supply current is the enabled
       current times the enabled fraction plus IBIAS and the powered-down
       current, 0.3502 uA at tt from operating points. The start-up park
       runs the block at 86.47 uA for 0.8 us, 61.4 uA of it in the replica,
       and the bench reads 0.4025 uA, 15% more.
     - minor
     - The hand estimate weights three operating points at tt (parked,
       enabled and powered down) by their times in the 1% frame, which gives
       0.3993 uA. The row holds by a factor of 4.3 at ff, 85 C, 1.98 V.
     - tests/test_supply_hand.py (within 10%), tests/test_post_supply.py.
     - fixed
   * - L3
     - Every bench drives VREF from an ideal source. The parks move the
       charge of Cc and the wiring on OUT into VREF, 22.3 pC in a 2.08 mA
       peak at the reset park at tt, and the block sinks 60 nA on average
       over a two-channel frame. Neither the plan nor the specification sets
       the source resistance or decoupling of VREF, and a VREF that moves
       during the reset park and has not settled when RST falls adds to the
       reset residual.
     - major
     - The VREF source (buffer or decoupling) and its settling before RST
       falls are to be specified with the chip's reference. Until then the
       figures are printed by the supply bench.
     - planned:case:vref_source in signoff/pending.
     - open
   * - L4
     - The supply_on row reads the last 5 us of the enabled window, but the
       parks draw more. The largest mean VDD current over 0.7 us is 96.5 uA
       at tt, 110.0 uA at ff_cold and 148.2 uA at ff, 85 C, 1.98 V (the
       start-up park there 141.8 uA, the reset park 102.7 uA, peaks up to
       411 uA), of which the replica (51 copies of 4/0.5 from PB) carries
       61.4 uA at tt in the parked operating point.
     - minor
     - The replica is sized to recharge Cc within the park, and the parks'
       charge is counted in iavg_ua. Whether the 100 uA row bounds the park
       is not settled by the specification, whose row has no window.
     - ipeak_ua of the supply bench, printed at every corner;
       planned:case:park_current in signoff/pending.
     - open

The INL of the product frames is the move of IN between the fall of RST and
the sample, times the noise gain (0.0166% against 0.0158% at ss_hot). It is
3.6 times the virtual-ground prediction from the small-signal gains, because
IN is still settling at the sample instant. tests/test_inl_hand.py keeps that
comparison as a strict xfail. Under mismatch the row held in every one of
40 samples at tt, ss_hot, ff_cold, ff, 85 C, 1.62 V and ss, -40 C, 1.62 V
(worst 0.0289%, ss_hot).

A review with no part in the two benches then ran them at tt, ss_hot,
ff_cold and the crossings, with the currents in other orders, mismatched
holds and broken copies of the decks (decks under ``build/review_benches``,
outside CI). It found the reset park's current of L4 and the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - L5
     - iavg_frame_ua read the lit frame 4, while the dark frame 5 draws about
       1% more at every corner (0.9024 uA against 0.8929 uA at tt, 0.9985 uA
       against 0.9884 uA at ff, 85 C, 1.98 V).
     - minor
     - iavg_frame_ua is the larger of the two, both printed.
     - tests/test_post_supply.py, lit and dark frames in both orders.
     - fixed
   * - L6
     - post_linearity.py took the read instant from the current's end alone.
       A red current starting 0.95 us before RST fell gave 0.0062% at tt, and
       7 us integrations gave 0.0126% at ss_hot, read 3 us before the hold
       opened.
     - minor
     - Each current must last 10 us and flow with RST low after a fall of
       RST in its frame, and the end points must be 10 nA and 1 uA within
       1%.
     - tests/test_post_linearity.py, a case just past each.
     - fixed
   * - L7
     - The supply post script counted a pulse only above a quarter of the
       largest current. With 0.24 uA in the dark frame the source-switch
       fault still failed vref_off, but by only 16% at ff_cold (11.6 nA).
     - minor
     - More than 1 nA of photocurrent anywhere in the dark frame gives no
       figure.
     - tests/test_post_supply.py, 1.01 nA and 0.99 nA.
     - fixed
   * - L8
     - The front-end notes said the fault moved frame 4's VREF figure by
       under 0.1 nA, but it moves by 0.37 nA at ff, 85 C, 1.98 V.
     - minor
     - The notes give 0.4 nA or less.
     - the notes, section Supply bench.
     - fixed

Cases that held in that review: the currents in reverse and in a shuffle
that puts 10 nA right after 1 uA (0.0158% to 0.0159% at ss_hot, 0.0134% to
0.0135% at ff, 85 C, 1.62 V), the 10 nA reading with another frame before
it (unchanged to five digits), the holds' kept voltage against OUT at the
sample (0.009 mV or less), the source-switch fault at ff, 85 C, 1.98 V
(10253 nA), a 10 ns time step in the supply bench (iavg_ua moves by 0.003%),
and the supply bench's sources against the controller's rules.


OTA layout
----------

The OTA was laid out from the primitives and judged after "rc" extraction.
Every row of ``signoff/ota.toml`` (the OTA's rows O1 to O6 above among them)
is now covered by ``signoff run signoff/ota.toml`` on the extracted netlist at
tt, ss_hot and ff_cold in CI, and once outside CI at the crossings on a scratch
configuration (the OTA layout notes). The cases below come from that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - OL1
     - The sized OTA could not be drawn with the matched primitives. The tail
       (19) and the second-stage load (31) had odd fingers beside a 10-finger
       diode, the first-stage load two fingers a side, the IBIAS diode one,
       and Cc 17 units, which fill no grid inside a dummy ring.
     - major
     - The sizing rules give PB devices in fours (12, 24, 40), four fingers
       a side for the load, two for the IBIAS diode, and Cc in 16 units of
       22.9 um (17.0 pF as before). The tail and the second stage carry
       7.6 uA and 12.7 uA instead of 7.22 uA and 11.78 uA.
     - tests/test_ota_layout.py (every schematic device drawn at its size),
       LVS in ``signoff run signoff/ota.toml``, the front end's rows on the
       schematic in ``signoff run signoff/frontend.toml``.
     - fixed
   * - OL2
     - After extraction the replica's clamp level stood 10.2 mV above the
       second stage's gate at ff_cold and 11.1 mV at ff, 85 C, 1.98 V, over
       the 10 mV of row ota_clamp. The trim aimed at ss_hot alone, and the
       replica's 60 uA of park current lifted its ground by 2.8 mV through
       0.26 um channel trunks.
     - major
     - Sources on a ring's net run straight into the ring, the nfet rings
       join a 3 um met1 ground spine that carries the VSS pin, and the
       replica is trimmed midway between its extremes over the corners and
       crossings (169 fingers).
     - Row ota_clamp after extraction (-4.3 mV to 5.5 mV), crossings run
       outside CI (-5.1 mV to 7.6 mV), tests/test_ota_sizing.py for the
       trim.
     - fixed
   * - OL3
     - Mirror units of 3.895 um and 0.665 um put every gate's centre, and
       so the mirrors' centroids, half a grid step off the 5 nm grid.
     - minor
     - Widths of mirror units lie on the 10 nm grid (3.89 um and 0.67 um).
     - ``make check-layout`` on the OTA.
     - fixed
   * - OL4
     - The halved tail starts up in 1.46 us to 1.81 us after extraction,
       inside the 2 us row, so the planted fault is not caught.
     - minor
     - None. The design is not slowed to catch it.
     - Fault tail_halved in ``signoff/ota.toml``.
     - listed in signoff/pending
   * - OL5
     - The straps put INM (the front end's summing node) beside INP and n1,
       with 29.9 fF to INP, 15.7 fF to PB2 and 13.8 fF from INP to n1. PB2
       moves while OUT ramps, which puts about 1.6 mV at OUT per volt on PB2
       through the 10 pF bank.
     - minor
     - Not changed. The front-end floorplan must judge it with the bank.
     - Extracted netlist of ``signoff run signoff/ota.toml`` (the OTA layout
       notes, Parasitics).
     - open, issue of the front-end layout

The layout had no review by anyone outside the work. The cases above come
from the signoff runs and the scratch runs named.

Start-up over the crossings
---------------------------

The startup row was judged under mismatch only at the three corners of row
startup_samples. The start-up study of the front-end notes (section Start-up
over the crossings, ``make review-startup``) runs 40 fixed-seed samples of the
startup bench at every crossing on the schematic and at the five slowest
with the OTA's rc-extracted netlist. A review that had no part in the change
then worked the cases below on the changed schematic with 40 samples each
(scratch decks, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
     - At the commit that laid out the OTA, 9 schematic samples took over
       2 us, all at -40 C and 1.62 V: 3 of 40 at ss with low MiM (worst
       2.27 us), 3 at ss with high MiM (2.23 us), 2 at tt with low MiM and 1
       with high MiM. With the extracted OTA one sample in 40 took 2.04 us at
       ss, -40 C, 1.62 V with high MiM and 2.01 us with low MiM. PB was still
       up to 10 mV above its level when the start-up park ended.
     - blocker
     - The kick capacitor from 32 um to 40 um, and the replica centred 2 mV
       below the second stage's gate (177 fingers of the replica diode).
     - ``make review-startup`` (1.64 us at most on the schematic, 1.85 us
       with the extracted OTA), row startup_samples at the three corners.
     - fixed
   * - S2
     - Mean plus 3 sigma of 40 samples with the extracted OTA is 1.76 us at
       ss, -40 C, 1.62 V with high MiM and 1.72 us at ss, 85 C, 1.62 V with
       high MiM, above the 1.7 us aimed for. On the schematic the ff, 85 C
       crossings read 2.02 us and 1.87 us, from two groups of samples (worst
       1.61 us and 1.56 us).
     - minor
     - None in this change. A faster reset loop or a release whose kick does
       not depend on the clamp error would be needed.
     - ``make review-startup``.
     - open, listed in signoff/pending
   * - S3
     - Before the change the reset between channels at ss, -40 C, 1.62 V with
       high MiM left 4.83 mV in the worst of 40 samples against the 1 mV of
       row reset_residual, and -0.089% to +0.183% of gain mismatch at 3 sigma.
       The crossing is not one of the three corners.
     - major
     - The same change. After it the worst residual is 0.373 mV and the gain
       mismatch -0.040% to +0.063%.
     - The review's mismatch runs at that crossing, outside CI.
     - fixed, not in CI
   * - S4
     - The larger kick pulls PB 139 mV to 151 mV below its level in the
       start-up park (67 mV to 75 mV before), so the largest 0.7 us mean of
       VDD current rises from 104.2 uA to 118.6 uA at ff_cold and from
       137.0 uA to 174.4 uA at ff, 85 C, 1.98 V with high MiM. ion_ua (row
       supply_on) does not move, and iavg_ua rises by about 6%.
     - minor
     - None. It adds to finding L4.
     - Supply bench at ff_cold and at that crossing.
     - open, with L4 in signoff/pending
   * - S5
     - ngspice 45 refuses a noise analysis with KLU, so with KLU in every
       configuration the noise bench and ota_noise gave no figure.
     - major
     - The ``.noise`` decks set ``option sparse`` and run on the default
       solver. The transients keep KLU.
     - tests/test_noise_bench.py, rows noise and ota_noise in CI.
     - fixed
   * - S6
     - Benches with the extracted OTA are slow: the startup bench took 181 s
       and the mismatch bench 1062 s at tt on one core, and a full run of
       the front end's rows on extracted netlists projects to 39 hours on
       two cores.
     - major
     - KLU in every configuration, with the same figures to the printed
       digits at tt (the front-end notes, Solver and cost). It still
       projected to about 12 hours, so the front end is extracted with "c"
       and its benches run in short forms that keep every row's samples and
       corners, about 4,000 core-seconds in all.
     - The comparison of the long and short forms in the front-end notes;
       ``.ci/run`` on two cores, 2,451 s with the extracted front end.
     - fixed

Cases that held in that review, after the change: start-up after exactly 1.0 us
of power-down, 1.83 us at most over every crossing and 40 samples, so the
power-down rule of 1 us still holds (0.5 us gives 2.96 us). After a
full-scale reading and 1.0 us of power-down the worst sample at ss, -40 C,
1.62 V with high MiM took 1.93 us, 71 ns inside the row. PB rises at most
119 mV above VDD when EN falls, where the junctions on PB draw tens of
picoamperes. Row ota_clamp on the schematic reads -2.47 mV, -6.74 mV and
+3.08 mV at the three corners and -7.02 mV to +4.75 mV over the crossings.
Reset residual, gain mismatch and crosstalk hold at ss_hot, ff_cold and ff,
85 C, 1.62 V with high MiM, and PSRR is 78.6 dB or more. The review did not
run the extracted OTA, stability, gain, swing, noise or linearity, and the
study did not run the halved-tail fault over the crossings.

OTA floorplan
-------------

A reading of the OTA layout at the commit that enlarged the kick (the GDS
rendered, couplings from the extracted netlist of signoff's rc run) found the
first three cases below, which the front-end layout would have inherited. The
changed floorplan (the OTA layout notes, Floorplan) then had a review by
someone with no part in it, who worked the plan and two drafts of the drawing
with small Magic extractions, hand figures from the kit's Magic rules and
ngspice runs of the extracted OTA (scratch decks, outside CI). Its faults are
F5 to F9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - F1
     - Cc was a common-centroid grid of 16 units inside a ring of 20 dummy
       units and a tap ring, though it is matched to nothing. The dummies
       took 10,488 um2 (19% of the block), made it 147 um tall against a
       stack of 81.6 um, and the one met3 sheet put 296.5 fF from OUT to VSS,
       against about 130 fF for the 16 units alone.
     - major
     - Cc as 16 plain units in rows of 6, 6 and 4 (``capacitor_rows``), no
       dummies and no tap ring, above the stack beside the kick. The OTA is
       34,764 um2 (54,161 um2 before) and OUT to VSS is 146.9 fF.
     - ota.area_um2 of ``signoff run signoff/ota.toml``,
       tests/test_ota_layout.py (area at most 36,000 um2, no dummy unit),
       ``make check-layout``, ``design/review/coupling.py`` on the
       extracted netlist.
     - fixed
   * - F2
     - The space above the stack beside Cc held only the kick capacitor:
       11,618 um2 (21%) was empty, and the devices filled 26% of the block.
     - minor
     - Cc and the kick share one band above the stack. The devices fill 41%
       of the block, and about 4,500 um2 of the band holds no capacitor.
     - ota.area_um2 of the signoff run.
     - fixed
   * - F3
     - The strap column was sorted by net name and the channel tracks
       followed the router's order, so digital nets ran beside CZ, n1 and
       OUT. EN, ENB, PARK and PARKB coupled 55.7 fF onto the sensitive nets
       (CZ to EN 11.5 fF, CZ to PARK 10.4 fF, OUT to PARK 13.1 fF). Each fall
       of PARK put 18.7 fC on CZ, several times the clamp switch's own
       injection (about 3 fC by hand: half the channel charge of its 4 um by
       0.15 um gate at 0.95 V of overdrive and its overlap). The OTA's start-up on the extracted netlist with and
       without those 68 capacitors read 1.270/1.187 us at tt, 1.472/1.431 us
       at ss, -40 C, 1.62 V with low MiM and 0.466/1.200 us at ff, 85 C,
       1.62 V with high MiM.
     - major
     - Straps ordered by class with VDD and VSS between the classes, IN and
       OUT nearest the edge. The router keeps at least two tracks between a
       digital and a sensitive trunk (``apart`` and ``separation``) and ends
       each trunk at its own strap. Digital onto sensitive is 9.1 fF, PARK
       onto CZ 0.45 fF (0.8 fC).
     - tests/test_router.py (classes apart, in both orders),
       tests/test_ota_layout.py (strap classes, no digital trunk near a
       sensitive one), the coupling table of the OTA layout notes.
     - fixed
   * - F4
     - Every port but VSS left on a met2 stub at the top edge, in the notch
       between the stack and Cc, and VSS 212 um away on the spine. The banks
       (139 um by 133 um with their dummy ring) could not use the empty
       corner, so the front end would have been about 367 um by 300 um with
       IN and OUT climbing out of the notch.
     - major
     - Every port on met3 at the right edge, which faces the bank: INP, INM
       and OUT at y 24.6 um to 27.6 um, EN and PARK 55 um higher, VSS on a
       3 um bar along the top of the stack. The banks can sit level beside
       the OTA, about 380 um by 162 um for the front end.
     - tests/test_ota_layout.py (pins on the right edge, IN and OUT nearest
       it, EN and PARK over 50 um from them), LVS in the signoff run.
     - fixed
   * - F5
     - A full met4 top plate over each Cc unit, in the first draft, put
       0.68 pF of false capacitance from CZ to OUT into the extraction
       (Magic counts met4 over the capm as wiring to the met3 below: 46.6 fF
       a unit with a plate, 4.0 fF with a 0.5 um line). The extracted phase
       margin came out optimistic (ota_pm_reset 67.1 against 65.8 degrees at
       ss_hot).
     - major
     - One 0.5 um met4 line a row with a row of via3 under it, and a spine
       over the first column. CZ to OUT is 79.3 fF. The kick's full plate
       keeps 139 fF of the same error (the OTA layout notes, Parasitics).
     - tests/test_ota_layout.py (met4 over at most 5% of the capm), the
       coupling table of the OTA layout notes.
     - fixed for Cc, the kick's error listed in the OTA layout notes
   * - F6
     - The VSS pin at the far end of the ground bar, about 8.9 Ohm from the
       spine, lets the park's 90 uA to 104 uA lift the OTA's ground by
       0.8 mV to 1.1 mV during the park only, so the clamp level moves by
       0.2 mV to 0.6 mV (by 0.26 mV at ff, 85 C, 1.98 V in the review's
       runs, outside CI, whose setup read the clamp level a few tenths of a
       millivolt off the signoff run, so only differences are quoted). Both
       rows stay well inside their limits.
     - minor
     - None. The shift is recorded. Met2 over the bar would halve it.
     - Rows ota_clamp and ota_park after extraction in the signoff run
       (-2.01, -6.43 and 3.86 mV).
     - accepted
   * - F7
     - The layout query's entry and the notes followed the old drawing: on
       the draft ``make check-layout`` gave three misses (five p-tap rings
       of six, no dummy units of 20, units that fill no grid), and the sizing
       notes explained the 16 units by the dummy grid.
     - blocker
     - ``views/layout.toml`` lists five p-tap rings and Cc with no dummy
       unit, and the notes follow.
     - ``make check-layout``, fault ota_ring_deleted in the signoff run.
     - fixed
   * - F8
     - One empty track between a digital and a sensitive trunk only halves
       their coupling: two 100 um met1 trunks extract 9.78 fF side by side
       and 4.84 fF one track apart, so PARK beside CZ that way would put
       8.7 fC on CZ, several times the clamp switch's own injection.
     - minor
     - At least two tracks between the classes (``separation`` of 2).
     - tests/test_router.py (separation of two), tests/test_ota_layout.py.
     - fixed
   * - F9
     - The bank as drawn has its IR trunk on the far side, so the IR lead to
       the select switch is at least 139 um longer than RED's. Over OUT metal
       that is 24 fF, above the 20 fF budget of the bank's symmetry.
     - major
     - The front-end layout must route the IR lead away from OUT metal or
       turn the bank.
     - The front-end layout's extracted netlist (section Front-end floorplan,
       row G4).
     - fixed

Cases that held in that review: crossings of met1 over met2 (0.067 fF) and of
met3 over met2 (0.078 fF) leave 0.7 fC to 1.2 fC on n1, CZ and OUT from PARK
and PARKB at a 1.8 V edge. EN to CZ (2.77 fF) and ENB to OUT (0.81 fF) switch
only while OUT is parked and n1 and CZ are clamped. The CZ lead and lines come
to about 12 Ohm against the nulling device's 8.7 kOhm. Without dummies an
edge bias of 0.05 um on the 18 exposed edges moves Cc by 0.24%, and the
model's 0.065 um tolerance by 0.56%, which moves GBW by the same fraction. IN
keeps 112 fF of wiring beside the pair's 0.96 pF of gate at ss_hot, inside the
1.2 pF of the sizing notes. Start-up at ff, 85 C, 1.62 V with high MiM over 20
samples fell from 1.283 us to 1.242 us with the ground bar. The review did not
reproduce the study's mismatch draws, did not run the noise rows, and did not
judge the substrate under Cc without its ring.

Front-end floorplan
-------------------

The plan of the front-end layout (the OTA unchanged at the left, a strap
column and the switches beside its pins, met3 buses into a bank with both
top-plate trunks facing the switches, the phase logic above the bank) had a
review before it was drawn by someone with no part in it. The review ran the
OTA's rc-extracted netlist in copies of its own park and start-up benches with
resistors in its supply leads, "c" extractions of test layouts of the planned
bank, buses and strap column, and 20 fixed-seed start-up samples at ff, 85 C,
1.62 V with high MiM (scratch decks, outside CI). The VREF path, the headroom,
the select switch's pole and the steps of the digital edges were hand figures
only. Its faults are G1 to G4, and G5 comes from the drawn layout's
extraction (the front-end notes, Layout).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 19 14

   * - Find
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - G1
     - The plan ran VSS and VDD from the OTA's pins to the front end's pins
       on 0.26 um met2 straps, about 36 Ohm and 50 Ohm. The replica draws its
       current only in the park, so the OTA's ground sat 1.6 mV to 3.0 mV
       higher in the park than after it, which acts as a higher clamp level.
       Nominal start-up went from 0.69 us to 1.64 us at ff, 85 C, 1.62 V with
       high MiM and from 0.185 us to 1.33 us at ff_cold, and 2 of 20 samples
       at the former took 2.08 us and 2.29 us, above the 2 us of the startup
       row.
     - critical
     - VSS and VDD reach the top edge on met4 rails of 3.6 um and 3.7 um
       over the strap column, joined to the OTA's ground bar and VDD stub
       through via2 and via3 arrays, about 0.8 Ohm and 1.1 Ohm with the met2
       straps in parallel. A draft with 2 um straps (4.7 Ohm and 6.5 Ohm)
       kept the row in the review's samples but still moved ff_cold.
     - tests/test_frontend_layout.py (rail squares from the OTA to the pins);
       the start-up over the crossings on the rc extraction of the whole
       front end (front-end notes, Layout).
     - fixed
   * - G2
     - The plan extracts the front end with "c" for cost, and a "c" netlist
       holds no wire resistance, so G1 and the VREF path would pass on it
       whatever their resistance. "c" was already 3.8% optimistic on the
       OTA's start-up.
     - major
     - The rows stay on "c" for cost. The start-up over the 24 crossings
       runs on both extractions of the drawn front end, and the samples of
       the slowest crossings on "rc", outside CI. The notes state which rows
       are judged on which form.
     - Front-end notes, Layout (start-up on both extractions).
     - fixed, outside CI
   * - G3
     - IBIAS, a high-impedance bias, was planned as a shield between the
       supplies and EN. EN to IBIAS over 120 um at 1 um pitch is 5.8 fF,
       which adds 12 mV to 13 mV to the 58 mV to 71 mV kick that IBIAS takes
       at EN's rise and moved start-up by up to +0.11 us at ff, 85 C, 1.62 V.
     - minor
     - The column runs VSS, IBIAS, VDD, then the digital straps, and EN,
       PARKI and IBIAS stop at the OTA's stubs.
     - tests/test_frontend_layout.py (strap order); the coupling table of
       the drawn front end.
     - fixed
   * - G4
     - In the plan the RT bus ran 1.5 um beside OUT's over about 31 um while
       IT's was screened by RT's, so RT carried 2.55 fF more to OUT than IT
       (1.60 fF of it from the buses), +0.026% of gain mismatch.
     - minor
     - The RT and IT buses lie below VREF's, away from OUT's, and only
       analog stubs cross them. The drawn front end has RT 208.03 fF and
       IT 207.08 fF to OUT, 0.95 fF apart (the trunks and IT's jumpers).
     - ``make review-coupling`` on the front end.
     - fixed
   * - G5
     - The met4 lines over the units, which Magic counts as wiring, put
       208 fF from each top plate to OUT. The full-scale reading at tt falls
       from 0.999 V to 0.979 V after extraction, as 10.21 pF would give.
     - minor
     - None taken. Both banks carry it alike, INL and the ratio of the
       channels keep it out, and the swing row keeps 0.17 V. Lines narrower
       than 0.5 um would lower it.
     - The mismatch bench's red_v and ir_v in signoff's run.
     - accepted

Cases that held in that review: no digital net switches during an
integration, and at the fall of RST only RST and RSTB switch, 0.16 mV to
0.23 mV at OUT for each fF onto IN or a top plate (the drawn front end has
0.04 fF from them together onto IN). The logic above the bank lies about
19 um from the nearest top-plate line. About 0.11 pF of wiring on RT lowers
the select switch's margin on its pole bound from 5.16 to about 5.05. The
VREF path (about 15 Ohm) moves the park switches' end by about 31 mV for
10 ns at the 2 mA park peak and the OUT park error from 4.11 mV to 4.41 mV,
inside its 5 mV half band, and puts 12 uV on the virtual ground at full
scale, the same in both channels. The rails' drop at the on-current takes
about 2 mV from the 175 mV of headroom at 1.62 V. OUT's wiring of about
0.64 pF in the plan (1.06 pF drawn, of which 415 fF to the top plates) is
covered by the benches' 2 pF of wiring and the 5 pF hold. Start-up at ss,
-40 C, 1.62 V with high MiM became faster with the plan's straps. The review
ran 20 samples a set, not the study's 40, and did not run the noise or
linearity rows.

