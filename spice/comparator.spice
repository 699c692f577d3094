* comparator: preamp into the self-arming latch, biased from a sample of vbp
.include preamp.spice
.include latch.spice

.subckt comparator inp inn out en_b vbp rst_b vdda vssa

* bias sample
* vbp is shared by a column. While rst_b is low and the latch is armed, m50 and m51 copy it onto
* the gates of the tail m6 and the trip replica m20 (about 190 fF, their own hold capacitor), which
* hold it through the integration, so a neighbour deciding or re-arming never moves this pixel's
* bias. The kick of this pixel's own tail stays on vbs while it is decided, and m51 reconnects vbs
* only as the re-arm takes it back, so a lit column does not pull vbp at each reset.
* minimum, on vbp about 1 V below vdda, so a gate at vssa drives it fully
xm50 sample rst_b vbp vdda sg13_hv_pmos w=0.3u l=0.45u
xm51 vbs en_b sample vdda sg13_hv_pmos w=0.3u l=0.45u

xpreamp inp inn stage balance en_b vbs vdda vssa preamp
xlatch stage balance rst_b out en_b vbs vdda vssa latch

.ends comparator
