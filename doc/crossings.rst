Crossings
=========

``make crossings`` runs the decision, idle, crossing and mid-scale benches at the crossings of the specification's ranges, outside CI (scripts/crossings.sh). The opposite passives and the fast transistors at 3.0 V use extra corners in crossings/needle_pixel_crossings.toml, and the other cases move one setting of a locked corner with ``--at``. Each case runs in its own folder under build/crossings, beside its logs.

The figures below come from one ``make crossings`` run on the drawn design with the anti-blooming device at 4 um by 0.45 um and the mid-scale light at code 128, before the comparator sampled its bias, and the crossings have not been run again since that change: the comparator, the reset switch and the bias mirror are simulated from their extracted netlists, and the level shifter and the counter from their netlists. The idle bench also runs the ``at`` settings of its own rows at each case (vdda 3.6 V, vdd_logic 1.08 V, and 0 C with vdd_logic 1.08 V), and the worst of them is given in parentheses where it differs.

.. list-table::
   :header-rows: 1

   * - Case
     - Decision delay
     - Idle current
     - Reset switch and input pair (hv_device_voltage)
     - Whole-frame device voltage
     - Crossing peak
     - Decision after crossing
     - Mid-scale code error
   * - ss, 3.0 V, 70 C
     - 62.1 ns
     - 1.14 nA (1.59 nA at vdda 3.6 V)
     - 2.64 V (3.24 V at vdda 3.6 V)
     - 3.05 V (3.656 V at vdda 3.6 V)
     - 2.27 uA
     - 98 ns
     - 0.48 LSB (code 126)
   * - ss with the fast passives, 3.0 V, 0 C
     - 55.7 ns
     - 0.87 nA (1.19 nA at vdda 3.6 V)
     - 2.67 V (3.27 V at vdda 3.6 V)
     - 3.05 V (3.654 V at vdda 3.6 V)
     - 2.85 uA
     - 95 ns
     - 0.58 LSB (code 125)
   * - ff, 3.0 V, 70 C
     - 60.0 ns
     - 1.30 nA (1.75 nA at vdda 3.6 V)
     - 2.32 V (2.92 V at vdda 3.6 V)
     - 3.04 V (3.642 V at vdda 3.6 V)
     - 2.02 uA
     - 100 ns
     - 0.66 LSB (code 128)
   * - ff, 3.6 V, 0 C
     - 52.0 ns
     - 1.28 nA
     - 2.95 V (3.16 V at vdd_logic 1.08 V)
     - 3.640 V (3.641 V at vdd_logic 1.08 V)
     - 2.83 uA
     - 93 ns
     - not measured, see below
   * - ff with the slow passives, 3.6 V, 70 C
     - 58.7 ns
     - 1.86 nA
     - 2.92 V (3.16 V at 0 C with vdd_logic 1.08 V)
     - 3.642 V
     - 2.35 uA
     - 99 ns
     - 0.38 LSB (code 130)
   * - ff_hot with vdd_logic 1.08 V
     - 60.9 ns
     - 1.75 nA
     - 3.12 V (3.16 V at 0 C)
     - 3.643 V
     - 2.32 uA
     - 105 ns
     - 0.24 LSB (code 131)

Wherever vdda is 3.6 V the 1 ns rst_b edge at the re-arm pulls the drain of m45, the limiter of the first slow inverter's pull-down, a few tens of mV below vssa while its gate is on vdda, so the whole-frame device voltage reads 3.64 to 3.66 V against 3.63 V. This belongs to the pending row on that figure.

With the anti-blooming device at 1.2 um by 1 um the reset switch had held 3.32 V (ss, 70 C) and 3.34 V (ss, 0 C) with vdda at 3.6 V under strong light. The short, wide device holds pd at 0.33 V there, and the switch holds at most 3.27 V at every case. The case is the own row hv_device_voltage_slow_high.

The mid-scale case at ff, 3.0 V, 70 C runs as the extra corner ff_low, because ``signoff sim ... --at vdd=3.0`` stops for a cell given only as a netlist ("SIGNOFF ERROR: schematic of counter: there is no file spice/counter.spice").

The mid-scale run at ff, 3.6 V, 0 C stopped at 6.06 us, as the converting pixel decided, with "Timestep too small ... trouble with node vref". This is the stop of unknown cause that the failure log records for the transfer and column benches. Copies of the stopped deck cut at 6.3 us each ran through with one change: the reference resistor with self-heating off, an ideal 1 kohm in its place, an ideal 200 fF in place of the column line's cap_cmim, trapezoidal integration, or the calibration pixel and step replica left out. The stop therefore comes and goes with any change to the deck, and no one device was found to cause it. A whole copy of the deck with trapezoidal integration ran through and converted at code 130 against 129.83 computed (0.17 LSB, pixel power 4.50 uW), which shows the channel converting there, but that run is not the bench's own setting, so the case stays listed in signoff/pending.
