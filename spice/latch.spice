* latch: threshold-shifted first inverter, second inverter, sense feedback
.subckt latch in rst_b out en_b vdda vssa

* first inverter supply
* about 300 kohm, its drop at the trip current holds the trip steady across corners
xm19 feed vssa vdda vdda sg13_hv_pmos w=0.3u l=8u
* holds the charge that n1 takes at the decision, which m19 then refills slowly
xcfeed feed vssa cap_cmim w=7u l=7u

* first inverter
* lowers the trip by one vsg
xm7a source7 source7 feed feed sg13_hv_pmos w=4u l=0.45u
* narrow for a small load on in, long enough to keep the latch current low while armed
xm7 n1 in source7 source7 sg13_hv_pmos w=0.3u l=2u
* minimum, m11 sets the pull-down
xm8 n1 in source8 vssa sg13_hv_nmos w=0.3u l=0.45u
* about 1 uA at ff_hot
xm11 source8 vdda vssa vssa sg13_hv_nmos w=0.15u l=95u

* second inverter
* minimum, m16 sets its current
xm9 out n1 limit vdda sg13_hv_pmos w=0.3u l=0.45u
* minimum, out must fall fully for the level shifter
xm10 out n1 source10 vssa sg13_hv_nmos w=0.3u l=0.45u
* opens the m12 path while rst_b is low, so the re-arm never fights m10
xm18 source10 rst_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u
* shared by m9 and m14, about 0.9 uA at ff_hot
xm16 limit vssa vdda vdda sg13_hv_pmos w=0.3u l=36u

* sense feedback
* minimum, a small load on n1
xm12 in n1 out vssa sg13_hv_nmos w=0.3u l=0.45u

* re-arm
* about 3 uA, small gate for little rst_b kick on vdda
xm13 pullup rst_b vdda vdda sg13_hv_pmos w=0.15u l=5u
* opens once out is high, so the reset stops pulling in above the armed level
xm17 in out pullup vdda sg13_hv_pmos w=0.3u l=0.45u

* bias cut
* minimum, m16 sets its current
xm14 en_b out limit vdda sg13_hv_pmos w=0.3u l=0.45u
* minimum
xm15 en_b out vssa vssa sg13_hv_nmos w=0.3u l=0.45u

* estimated wire loads
cw_feed feed vssa 0.5f
cw_source7 source7 vssa 0.5f
cw_n1 n1 vssa 1f
cw_source8 source8 vssa 0.5f
cw_source10 source10 vssa 0.5f
cw_limit limit vssa 0.5f
cw_pullup pullup vssa 0.5f
.ends latch
