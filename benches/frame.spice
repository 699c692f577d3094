* frame drivers and replica comparators shared by the conversion benches

* clock, rst_n and rst_b of a 10 us frame; t0 = 2 us, at a clock fall
* rst_n rises a quarter period after t0, in the middle of the clock's low phase, because
* a release that leads the clock fall by 0.6 ns already adds a count; the clock edges are
* 0.2 ns, because 0.5 ns and 1 ns edges stopped the kit buffer with a timestep too small
* the pixels' rst_b is low for the first 2 us, then from 1 us to 2 us of each later frame: starting
* in reset holds pd and the latch at known levels, so the operating point of the largest deck
* converges
.subckt frame_drivers clk rst_n rst_b vdda vbench vssa
vclock clock_source vssa pulse(0 {vdd_logic} 15.525n 0.2n 0.2n 15.425n 31.25n)
vrst_n rst_n_source vssa pulse({vdd_logic} 0 1u 0.5n 0.5n 1.0073125u 10u)
xclock clk clock_source vbench vssa sg13g2_buf_1
xrst_n rst_n rst_n_source vbench vssa sg13g2_buf_1
vrst_b rst_b_source vssa pulse(0 {vdd} 2u 1n 1n 8.999u 10u)
* 1 kohm rsil, the row driver's source impedance
xrst_b rst_b_source rst_b vssa rsil w=0.5u l=71u
.ends frame_drivers

* comparator and level shifter stepped from vref + 100 mV to vref - 10 mV at tstep
* The replicas start in reset as the pixels do. Started out of it, the operating point found them
* decided with cfeed empty, and at ss_cold cfeed was still 0.3 V short at 5 us, so the step took
* 94 ns against 54 ns on the decision bench.
.subckt step_replica vref vbp dec vdda vdd_logic vbench vssa tstep=5u
vrst_b rst_b_source vssa pulse(0 {vdd} 2u 1n 1n 8.999u 10u)
xrst_b rst_b_source rst_b vssa rsil w=0.5u l=71u
vstep step_source vref pwl(0 0.1 {tstep} 0.1 {tstep+1n} -0.01)
* about 10 kohm, as in the decision bench
xsource step_source inp vssa rppd w=0.5u l=19u
xcomparator inp vref out en_b vbp rst_b vdda vssa comparator
xshifter out dec vdd_logic vssa level_shifter
xload gate_out dec vbench vbench vssa sg13g2_and2_1
.ends step_replica

* comparator and level shifter on a stiff ramp of the conversion's slope, crossing vref at tcross
.subckt ramp_replica vref vbp dec vdda vdd_logic vbench vssa tcross=5u slope=0.45e6
vrst_b rst_b_source vssa pulse(0 {vdd} 2u 1n 1n 8.999u 10u)
xrst_b rst_b_source rst_b vssa rsil w=0.5u l=71u
vramp ramp_source vref pwl(0 0.1 {tcross-0.1/slope} 0.1 {tcross+0.1/slope} -0.1)
xsource ramp_source inp vssa rsil w=0.5u l=71u
xcomparator inp vref out en_b vbp rst_b vdda vssa comparator
xshifter out dec vdd_logic vssa level_shifter
xload gate_out dec vbench vbench vssa sg13g2_and2_1
.ends ramp_replica
