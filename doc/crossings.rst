Crossings
=========

``make crossings`` runs the decision, idle, crossing and mid-scale benches at the crossings of the specification's ranges, outside CI (scripts/crossings.sh). The opposite passives use two extra corners in crossings/needle_pixel_crossings.toml, and the other cases move one setting of a locked corner with ``--at``. Each case writes its log to build/crossings.

The figures below come from one ``make crossings`` run on the drawn design with the simulator's abstol at 1e-14 (every configuration now sets 1e-13): the comparator, the reset switch and the bias mirror are simulated from their extracted netlists, and the level shifter and the counter from their netlists. The idle bench also runs the ``at`` settings of its own rows at each case (vdda 3.6 V, vdd_logic 1.08 V, and 0 C with vdd_logic 1.08 V), and the worst of them is given in parentheses where it differs.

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
     - 2.72 V (3.32 V at vdda 3.6 V)
     - 3.05 V (3.657 V at vdda 3.6 V)
     - 2.28 uA
     - 98 ns
     - 0.19 LSB
   * - ss with the fast passives, 3.0 V, 0 C
     - 55.7 ns
     - 0.87 nA (1.18 nA at vdda 3.6 V)
     - 2.74 V (3.34 V at vdda 3.6 V)
     - 3.05 V (3.656 V at vdda 3.6 V)
     - 2.85 uA
     - 94 ns
     - 0.20 LSB
   * - ff, 3.0 V, 70 C
     - 60.0 ns
     - 1.30 nA
     - 2.45 V (2.64 V at vdd_logic 1.08 V)
     - 3.04 V
     - 2.02 uA
     - 99 ns
     - not run
   * - ff, 3.6 V, 0 C
     - 52.0 ns
     - 1.27 nA
     - 3.07 V (3.26 V at vdd_logic 1.08 V)
     - 3.643 V
     - 2.81 uA
     - 92 ns
     - 0.43 LSB
   * - ff with the slow passives, 3.6 V, 70 C
     - 58.7 ns
     - 1.85 nA
     - 3.05 V (3.26 V at 0 C with vdd_logic 1.08 V)
     - 3.643 V
     - 2.35 uA
     - 98 ns
     - 0.44 LSB
   * - ff_hot with vdd_logic 1.08 V
     - 60.9 ns
     - 1.75 nA
     - 3.24 V (3.26 V at 0 C)
     - 3.643 V
     - 2.32 uA
     - 105 ns
     - 0.25 LSB

Two figures miss. Wherever vdda is 3.6 V the 1 ns rst_b edge at the re-arm pulls the drain of m45, the limiter of the first slow inverter's pull-down, a few tens of mV below vssa while its gate is on vdda, so the whole-frame device voltage reads 3.64 to 3.66 V against 3.63 V. This belongs to the pending row on that figure. The reset switch held 3.306 V at ff, 0 C with vdd_logic 1.08 V in an earlier run with a 0.6 um anti-blooming device; with the device at 1.2 um it holds 3.26 V there, and the case is the own row hv_device_voltage_cold_split.

At the slow corners with vdda at 3.6 V the reset switch holds 3.32 V (70 C) and 3.34 V (0 C, fast passives) under strong light against the 3.3 V of hv_device_voltage, because the anti-blooming device, with its gate on vdd_logic at 1.08 V, holds pd at only about 0.26 V there. The case is the own row hv_device_voltage_slow_high, which stays pending with its figure.

The mid-scale case at ff, 3.0 V did not run. ``signoff sim signoff/needle_pixel.toml midscale --corner ff_hot --at vdd=3.0`` stopped twice with "SIGNOFF ERROR: schematic of counter: there is no file spice/counter.spice", although the counter is given as a netlist and the same bench ran with ``--at temp=70`` and ``--at vdd_logic=1.08``. The cause was not looked into.
