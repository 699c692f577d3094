* preamp: pmos pair, nmos mirror load, switched tail, armed-level clamp
.subckt preamp inp inn out balance en_b vbp vdda vssa

* tail and power-down
* 12 units of the bias diode for 600 nA
xm6 source6 vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12
* switch only, small to keep its kick on tail low
xm5 tail en_b source6 vdda sg13_hv_pmos w=0.3u l=0.45u

* input pair
* 8 um2 a side for offset, near weak inversion
xm1 balance inp tail tail sg13_hv_pmos w=8u l=1u ng=4
* 8 um2 a side for offset, near weak inversion
xm2 out inn tail tail sg13_hv_pmos w=8u l=1u ng=4

* mirror load
* 8 um2 in strong inversion for offset
xm3 balance balance vssa vssa sg13_hv_nmos w=1u l=8u
* 8 um2 in strong inversion for offset
xm4 out balance vssa vssa sg13_hv_nmos w=1u l=8u

* Armed, out rises one vsg of m30 above balance and stops there, and m3 keeps half the tail.
* At balance m30 has no gate drive, so it leaves the offset alone.
* three units of the latch's replica follower m31, for 300 nA at its density
xm30 balance balance out out sg13_hv_pmos w=1.5u l=0.6u ng=3

.ends preamp
