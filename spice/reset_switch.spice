* reset switch with anti-blooming clamp
.subckt reset_switch pd rst_b vdda vdd_logic vssa

* minimum length, 0.2 fF of drain on pd, settles from the clamp in 20 ns
xswitch pd rst_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1

* Under strong light pd stops about one threshold below vdd_logic instead of at the
* substrate clamp, so the switch never holds vdda plus a diode drop. The drain is on
* vdd_logic too, because at 3 V from drain to source the device made substrate current
* in proportion to the photocurrent, which the analog rail carried.
* Long for pA of leakage while pd is above vref. Wide for 1 uA of photocurrent at a small
* overdrive, since at 0.6 um pd sat at 0.29 V at ff, 0 C with vdd_logic 1.08 V and the
* switch held 3.306 V.
xbloom vdd_logic vdd_logic pd vssa sg13_hv_nmos w=1.2u l=1u ng=1
.ends reset_switch
