Crossings
=========

``make crossings`` runs the decision, idle, crossing and mid-scale benches at the crossings of the specification's ranges, outside CI (scripts/crossings.sh). The opposite passives use two extra corners in crossings/needle_pixel_crossings.toml, and the other cases move one setting of a locked corner with ``--at``. Each case writes its log to build/crossings.

The figures below are from the schematic, from one ``make crossings`` run started at the end of the session that brought in the fixed reference. That run had finished only the cases listed when the session stopped. The idle bench also runs the ``at`` settings of its own rows (vdd_logic 1.08 V, vdda 3.6 V) at each case.

.. list-table::
   :header-rows: 1

   * - Case
     - Decision delay
     - Trip gap
     - Idle current
     - Whole-frame device voltage
     - Crossing peak
     - Decision after crossing
   * - ss, 3.0 V, 70 C
     - 65.0 ns
     - 0.32 V
     - 0.75 nA (1.05 nA at vdda 3.6 V)
     - 3.06 V (3.663 V at vdda 3.6 V, over 3.63 V)
     - 3.37 uA
     - 116 ns
   * - ss with the fast passives, 3.0 V, 0 C
     - 65.1 ns
     - 0.33 V
     - 0.56 nA (0.76 nA at vdda 3.6 V)
     - 3.10 V (3.684 V at vdda 3.6 V, over 3.63 V)
     - 4.34 uA
     - 117 ns

Two cases miss a row. At vdda 3.6 V with the slow transistors the re-arm lifts n1 above vdda as it does at ff_hot, so the whole-frame device voltage reads 3.663 V (70 C) and 3.684 V (0 C, fast passives). Both belong to the pending row on that figure.

Not run yet: the mid-scale bench at these two cases, and all four benches at ff at 3.0 V and 70 C, ff at 3.6 V and 0 C, ff with the slow passives, and the split rails (vdda 3.6 V, vdd_logic 1.08 V), which the locked ff_hot runs of idle cover only for that bench. They stay in the pending list.
