Modulator
=========

The modulator is a first-order incremental delta-sigma converter that
digitises the held front-end output with 12 bits at 200 Sps. A conversion is
4096 cycles at 819.2 kHz, 5 ms in all. It contains a switched-capacitor
integrator with MiM units from the capacitor primitive, a dynamic comparator
and a 1-bit reference DAC. A buffered sample-and-hold sits between OUT and the
modulator input.

Nothing of the modulator is built yet, neither schematic nor bench. These notes
come from hand calculations and from reading the plan. Nothing of the
modulator was simulated.

Sample-and-hold
---------------

OUT is parked again within every 1 ms frame, so a conversion must read a held
copy of it for 5 ms. A passive hold on the 2 pF that loads OUT loses 2.5 mV
(10 LSB) in 5 ms with 1 pA of leakage, and the sampling capacitor of the
modulator takes charge from it on every cycle as well.

- The hold capacitor is a MiM capacitor of about 5 pF.
- It is switched by a T-switch. While the switch is open its middle node is
  driven from the buffer output, so the inner devices see almost no voltage
  from drain to source. The low-leakage sample-and-hold of the thesis
  "Low-power pulse oximetry and transimpedance amplifiers" (section 2.7.6)
  protects its floating node the same way.
- The T-switch alone does not meet the droop budget, because the hold
  diffusion's junction to the substrate or to a VDD n-well still sees the full
  voltage. Single-device runs at ff, 85 C and 1.98 V with the middle node at
  the hold voltage gave 276 fA (nfet, W 0.42 um) to 523 fA (W 1 um),
  independent of L and of the hold voltage, and 258 fA to 1258 fA for a pfet
  with its well at VDD. The smallest transmission gate then droops up to
  1.3 mV in 5 ms on 5 pF with the two leakages added (about 0.75 mV net,
  because they flow in opposite directions). The hold runs of
  ``design/review`` give these figures. The bodies of the inner devices are therefore driven
  from the buffer output as well (the pfet in its own n-well, the nfet in a
  p-well inside a deep n-well). With 5 mV of buffer offset the runs gave
  29 fA to 102 fA, so the buffer offset is held to 2 mV to 3 mV, or the hold
  grows to about 10 pF.
- A unity-gain OTA buffers the hold node and drives the modulator's input
  sampling capacitor on each of the 4096 cycles. It must settle within half a
  clock (0.61 us). We hold it to the same 2^-14 settling error as the
  integrator. Half a clock less two non-overlap gaps of 20 ns is 570 ns, so
  the buffer's GBW must be 2.75 MHz or more in unity gain.

Each channel's hold tracks OUT from the fall of RST before its integration to
the instant it samples, 2 us after the current stops. Its old voltage then
reaches OUT early in the integration and settles before the reading. The
converter reads the held OUT against VREF, so a channel's reading is OUT less
VREF at that instant, the figure of the front end's mismatch bench.

The sample-and-hold has its own budget:

==============  =================================================================
Item            Budget
==============  =================================================================
droop           61 uV (0.25 LSB of 1 V at 12 bits) over 5 ms at ff, 85 C, 1.98 V,
                about 61 fA mean leakage on 5 pF
settling        half a clock (0.61 us) to 2^-14 on every cycle
noise           own budget, set with the schematic
offset          own budget, set with the schematic
supply current  own budget, set with the schematic (runs for the whole conversion)
==============  =================================================================

Integrator OTA
--------------

The integrator OTA has its own settling budget at 819.2 kHz. Half a clock is
0.61 us, and the error left after settling must stay below 1/4 LSB at 12 bits
(2^-14), which takes about 9.7 time constants. With two non-overlap gaps of
20 ns, 570 ns are left, so the time constant must be 59 ns or less and with a
feedback factor near 0.5 the GBW must be 5.5 MHz or more (5 MHz leaves
1.3e-4, twice the budget). The front end's OTA (0.5 MHz to 1 MHz, a time constant of 0.32 us at
1 MHz) cannot be reused as it is.

Settling and slewing errors that depend on the input or on the bit are not
caught by a 256-cycle record. A 1% error in the charge ratio is 0.64 counts of
256, within the record row, but 10 LSB over 4096 cycles. We therefore simulate
the charge moved per cycle at transistor level against input and bit, and feed
those values to the behavioural loop.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - Set-up
     - Figure and limit
   * - record
     - Transistor level, 256 cycles at 819.2 kHz at each corner, driven
       through the buffer from a sampled OUT. The ones are counted against an
       ideal loop with the same input.
     - record.count_error, 1 count of 256
   * - charge per cycle
     - Transistor level, charge moved per cycle against input and bit at each
       corner.
     - table for the behavioural loop
   * - adc
     - Behavioural loop with the extracted front-end capacitor values, the
       OTA's finite gain, the comparator offset and the charge table, over a
       fine input ramp.
     - adc.inl_lsb and adc.dnl_lsb, 0.5 LSB at 12 bits
   * - hold droop
     - 5 ms hold at ff, 85 C, 1.98 V, with the drawn AD and PD of every
       junction on the hold node (the kit's default of zero gives no junction
       leakage) and gmin of 1e-15 S or less (the default 1e-12 S adds 0.3 pA
       to 1.45 pA a junction).
     - 61 uV

None of these benches exists yet. They come with the modulator schematic at
step 8 of the order of work.

Open points
-----------

- Each frame gives a red and an infrared reading, but one hold serves one
  value for 5 ms. The plan does not yet say whether conversions alternate
  between the channels or each channel has its own hold.
- At 200 Sps a conversion fills the whole 5 ms, so the buffer and the
  integrator OTA run all the time. The specification gives the modulator no
  supply row, and the front end's 2 uA rows do not count it. We set a budget
  of our own with the schematic.
