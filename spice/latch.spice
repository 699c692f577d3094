* latch: replica-set trip, first inverter, second inverter, sense feedback
.subckt latch in balance rst_b out en_b vbp vdda vssa

* trip replica
* m31 copies the preamp's armed level from its balance node, as m30 clamps it, and m7a
* stacks one vsg of m7 on top. Armed, m7 carries an eighth of the replica current, and
* the trip comes where it reaches m11's current, a fixed ratio above.
* two units of the bias diode, 100 nA
xm20 source20 vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=2
* Cut with m21 once decided, so feed keeps its charge for the next frame and nothing on
* vdda conducts.
xm26 feed en_b source20 vdda sg13_hv_pmos w=0.3u l=0.45u
* eight units of m7
xm7a armed_top armed_top feed feed sg13_hv_pmos w=8u l=0.6u ng=8
xm21 armed en_b armed_top vdda sg13_hv_pmos w=0.3u l=0.45u
* one unit of the preamp clamp m30, at its density
xm31 vssa balance armed armed sg13_hv_pmos w=0.5u l=0.6u
* About 200 fF. m7 draws its trip current from feed, and with 50 fF feed followed the stage
* down over a slow decision, so m7 never gained drive (over 200 ns once wired).
xcfeed feed vssa cap_cmim w=11.6u l=11.6u

* first inverter
* opens m7's source once decided, so the keeper's n1 does not reach feed
xm23 source7 en_b feed vdda sg13_hv_pmos w=0.3u l=0.45u
* one unit of m7a
xm7 n1 in source7 source7 sg13_hv_pmos w=1u l=0.6u
* minimum, m11 sets the pull-down
xm8 n1 in source8 vssa sg13_hv_nmos w=0.3u l=0.45u
* two thirds of m3's density, 200 nA: the trip current and the shoot-through limit
xm11 source8 balance vssa vssa sg13_hv_nmos w=0.3u l=3.6u

* re-arm timing
* The row driver's 1 ns rst_b edges, passed straight to m13, m18 and m24, kicked out and
* n1 beyond the rails. Two slow inverters give them edges of about 30 ns instead, which
* the devices holding those nodes absorb.
* small switches, so little of the edge reaches reset, each behind a long limiter
xm40 reset rst_b limit40 vdda sg13_hv_pmos w=0.15u l=0.45u
xm44 limit40 vssa vdda vdda sg13_hv_pmos w=0.3u l=8u
xm41 reset rst_b limit41 vssa sg13_hv_nmos w=0.15u l=0.45u
xm45 limit41 vdda vssa vssa sg13_hv_nmos w=0.3u l=8u
* the same for the second
xm42 rearm_b reset limit42 vdda sg13_hv_pmos w=0.15u l=0.45u
xm46 limit42 vssa vdda vdda sg13_hv_pmos w=0.3u l=8u
xm43 rearm_b reset limit43 vssa sg13_hv_nmos w=0.15u l=0.45u
xm47 limit43 vdda vssa vssa sg13_hv_nmos w=0.3u l=8u
* The slow edge is set here, on the inverters' output. On reset instead, the second inverter's
* gain left rearm_b falling in 3 ns at ff_hot, and n1 falling at the re-arm then kicked the
* weakly held rearm_b 0.1 V below vssa.
xcrearm rearm_b vssa cap_cmim w=5u l=5u

* second inverter
* minimum, m16 sets its current
xm9 out n1 limit vdda sg13_hv_pmos w=0.3u l=0.45u
* Long, so out falls over a few ns. A 1 ns edge on out and en_b moved about 5 uA through
* vdda for 0.3 ns, by way of the wells and gates of the devices on those nets.
xm10 out n1 source10 vssa sg13_hv_nmos w=0.15u l=2u
* opens m10's path while rst_b is low, so the re-arm never fights it
xm18 source10 rearm_b vssa vssa sg13_hv_nmos w=0.15u l=0.45u
* Lets source10 follow n1 down during the re-arm. Left floating it held about 1.8 V,
* which m18 dumped at the reset's end and kicked n1 below vssa.
* a tenth of m3's density, 30 nA, far below what m13b and the preamp drive
xm27 source10 balance vssa vssa sg13_hv_nmos w=0.15u l=12u
* shared by m9, m14 and the keeper, about 0.9 uA at ff_hot
xm16 limit vssa vdda vdda sg13_hv_pmos w=0.3u l=36u

* keeper
* restores n1 to vdda once out falls, so m9 is cut fully; on m16's limit, which m9 gives up
xm25 n1 out limit vdda sg13_hv_pmos w=0.3u l=0.45u

* sense feedback
* pulls in down as soon as n1 rises; its own path opens during the re-arm
xm12 in n1 source12 vssa sg13_hv_nmos w=0.3u l=0.45u
xm24 source12 rearm_b vssa vssa sg13_hv_nmos w=0.15u l=0.45u
* as m27 for source12
xm28 source12 balance vssa vssa sg13_hv_nmos w=0.15u l=12u

* re-arm
* Pulls out high from any state while rst_b is low. m13b limits the current, so out
* rises in about 10 ns and en_b ties n1 to feed before the keeper lets go. Its gate is on
* vssa, so the re-arm edges reach out only through m13's small overlap.
xm13 rearm rearm_b vdda vdda sg13_hv_pmos w=0.15u l=0.45u
xm13b out vssa rearm vdda sg13_hv_pmos w=0.3u l=5u

* bias cut
* minimum, m16 sets its current
xm14 en_b out limit vdda sg13_hv_pmos w=0.3u l=0.45u
* minimum
xm15 en_b out vssa vssa sg13_hv_nmos w=0.3u l=0.45u

.ends latch
