* comparator: preamp into the self-arming latch
.include preamp.spice
.include latch.spice

.subckt comparator inp inn out en_b vbp rst_b vdda vssa
xpreamp inp inn stage balance en_b vbp vdda vssa preamp
xlatch stage balance rst_b out en_b vbp vdda vssa latch

.ends comparator
