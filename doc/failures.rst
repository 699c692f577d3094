Design failures
===============

Each entry is a failure met while the first-cut channel was brought up, with its cause and the fix taken. Figures are from schematic runs of the named bench.

Latch and comparator
--------------------

Comments after device parameters
   A comment written with ``*`` after a device's parameters broke the subcircuit's parsing (no .subckt found). Comments now stand on their own line or after ``$``.

Slow first decision (457 ns)
   Long M9, M10 and M12 loaded n1, and a shared long M11 put about 77 fF of channel on its source. The switching devices are now minimum size, with the current limits (M16, M13, M11) in their supply paths.

Reverse current through M2 at re-arm
   Pulling the latch input straight to vdda at reset drove M2 backwards, drawing about 36 uA through M2, M1 and M3, and over-charged M3's gate so that the latch fired right after reset. M17, gated by out, now sits in series with the pull-up, so the pull-up stops once out is high.

Shared path of M10 and M11 (103 ns)
   With M10 discharging through M11, the latch input, out and M11's channel capacitance fell together. M10 got its own path to vssa.

Re-arm failure at ss_cold
   With M10 on its own path and unlimited, the re-arm from the decided state failed at ss_cold. M18, gated by rst_b, opens M10's path while rst_b is low.

Supply spike at the decision (9.5 to 14 uA)
   Charging n1 through M7a from vdda drew a spike when the latch input snapped to 0 through M12. M7a is now fed from a node held by a 7 um by 7 um cap_cmim and refilled through M19, and the crossing peak fell to 1.8 to 2.9 uA.

Half-tripped armed latch at ff_hot
   The armed n1 sat at 0.47 V at ff_hot, with about 0.6 uA extra, because M11 acts as a resistor of about 1.3 Mohm and the M7 stack switches softly. The trip was moved further below vdda (M7 at 0.3 um by 2 um plus M19's drop). The armed n1 is now 0.17 V at ff_hot and the latch draws about 130 nA.

Wrong sheet resistance for rppd
   rppd was first sized at 1360 ohm/sq, which is rhigh's value. rppd is about 260 ohm/sq, so the source resistor was resized.

Bench photodiode
----------------

Transient stop at the dantenna clamp
   Every transient in which pd fell through about 78 mV stopped with 'timestep too small' at the internal node of the kit's dantenna. The kit's darea model carries a soft-breakdown term that ngspice adds only beyond -3 n Vt, which makes a 37 pA step in the diode current there (seen in a DC sweep of the diode alone).
