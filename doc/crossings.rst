Crossings
=========

``make crossings`` runs the decision, idle, crossing and mid-scale benches at the crossings of the specification's ranges, outside CI (scripts/crossings.sh). The opposite passives use two extra corners in crossings/needle_pixel_crossings.toml, and the other cases move one setting of a locked corner with ``--at``. Each case writes its log to build/crossings.

The figures below are from the schematic, from one ``make crossings`` run started at the end of the session that brought in the fixed reference and stopped before it had finished. The idle bench also runs the ``at`` settings of its own rows (vdd_logic 1.08 V, vdda 3.6 V) at each case, given in parentheses.

.. list-table::
   :header-rows: 1

   * - Case
     - Decision delay
     - Idle current
     - Whole-frame device voltage
     - Crossing peak
     - Decision after crossing
     - Mid-scale code error
   * - ss, 3.0 V, 70 C
     - 65.0 ns
     - 0.75 nA (1.05 nA at vdda 3.6 V)
     - 3.06 V (3.663 V at vdda 3.6 V)
     - 3.37 uA
     - 116 ns
     - 0.22 LSB
   * - ss with the fast passives, 3.0 V, 0 C
     - 65.1 ns
     - 0.56 nA (0.76 nA at vdda 3.6 V)
     - 3.10 V (3.684 V at vdda 3.6 V)
     - 4.34 uA
     - 117 ns
     - 0.36 LSB
   * - ff, 3.0 V, 70 C
     - 64.3 ns
     - 0.89 nA
     - 3.05 V
     - 2.62 uA
     - 118 ns
     - not run
   * - ff, 3.6 V, 0 C
     - 57.6 ns
     - 0.83 nA
     - 3.664 V (3.663 V at vdd_logic 1.08 V)
     - 3.63 uA
     - 114 ns
     - not run
   * - ff with the slow passives, 3.6 V, 70 C
     - 57.5 ns
     - 1.30 nA
     - 3.652 V (3.651 V at vdd_logic 1.08 V)
     - 2.60 uA
     - 122 ns
     - not run

Two figures miss. Wherever vdda is 3.6 V the re-arm lifts n1 above vdda, as at ff_hot, so the whole-frame device voltage reads 3.65 to 3.68 V against 3.63 V; this belongs to the pending row on that figure. At ff, 0 C with vdd_logic 1.08 V the reset switch holds 3.306 V under strong light (idle, max_device_v) against the 3.3 V of the project's hv_device_voltage row, which is judged at ff_hot only; the anti-blooming clamp sits lower there (0.29 V) because its threshold is higher when cold.

The mid-scale bench at the three ff cases, and all four benches at the split rails as a case of their own, were not run. The mid-scale bench still prints its trip gap where out falls through mid-rail (1.40 V and 1.52 V above), while the decision bench takes it where n1 has risen 0.3 V, so the two are not comparable.
