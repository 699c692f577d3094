* reset switch with anti-blooming clamp
.subckt reset_switch pd rst_b vdda vdd_logic vssa

* minimum length, 0.2 fF of drain on pd, settles from the clamp in 20 ns
xswitch pd rst_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1

* Under strong light pd stops about one threshold below vdd_logic instead of at the
* substrate clamp, so the switch never holds vdda plus a diode drop. The drain is on
* vdd_logic too, because at 3 V from drain to source the device made substrate current
* in proportion to the photocurrent, which the analog rail carried.
* Short and wide, so that 1 uA of photocurrent needs little overdrive: with the body effect
* at ss, 0 C and vdd_logic 1.08 V, 1.2 um by 1 um held pd at 0.26 V and left the switch
* 3.34 V at vdda 3.6 V, where this size holds about 0.33 V. It leaks under 0.1 pA at
* ff, 70 C with pd at vdda.
xbloom vdd_logic vdd_logic pd vssa sg13_hv_nmos w=4u l=0.45u ng=1
.ends reset_switch
