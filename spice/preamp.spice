* preamp: pmos pair, nmos mirror load, switched tail
.subckt preamp inp inn out en_b vbp vdda vssa

* tail and power-down
* 12 units of the bias diode for 600 nA
xm6 source6 vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12
* switch only, small to keep its kick on tail low
xm5 tail en_b source6 vdda sg13_hv_pmos w=0.3u l=0.45u

* input pair
* 8 um2 a side for offset, near weak inversion
xm1 drain1 inp tail tail sg13_hv_pmos w=8u l=1u ng=4
* 8 um2 a side for offset, near weak inversion
xm2 out inn tail tail sg13_hv_pmos w=8u l=1u ng=4

* mirror load
* 8 um2 in strong inversion for offset
xm3 drain1 drain1 vssa vssa sg13_hv_nmos w=1u l=8u
* 8 um2 in strong inversion for offset
xm4 out drain1 vssa vssa sg13_hv_nmos w=1u l=8u

* estimated wire loads
cw_source6 source6 vssa 0.5f
cw_tail tail vssa 1f
cw_drain1 drain1 vssa 1f
.ends preamp
