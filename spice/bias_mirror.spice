* bias mirror: reference current into the pmos diode that sets vbp
.subckt bias_mirror iref vbp vdda vssa

* nmos mirror
* 4 um2, long for matching at 50 nA
xm1 iref iref vssa vssa sg13_hv_nmos w=1u l=4u
* 1:1 with m1
xm2 vbp iref vssa vssa sg13_hv_nmos w=1u l=4u

* pmos diode
* one unit of the preamp tail m6
xm3 vbp vbp vdda vdda sg13_hv_pmos w=1u l=4u

* Power-up pull-down. The rail's ramp leaves the column's held biases near vdda, and they
* meet vbp at the first reset, where m2's sink alone would need tens of us to bring a
* column's gates down. While a copy of m3 carries less than m5's 25 nA, m8 pulls vbp down;
* it lets go about 25 mV above the settled level.
* one unit, a copy of m3
xm4 sense vbp vdda vdda sg13_hv_pmos w=1u l=4u
* half of m1's current, 25 nA
xm5 sense iref vssa vssa sg13_hv_nmos w=1u l=8u
* inverter, minimum
xm6 boost sense vdda vdda sg13_hv_pmos w=0.3u l=0.45u
xm7 boost sense vssa vssa sg13_hv_nmos w=0.3u l=0.45u
* a few uA at full gate drive
xm8 vbp boost vssa vssa sg13_hv_nmos w=0.3u l=2u

.ends bias_mirror
