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
.ends bias_mirror
