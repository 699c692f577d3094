comparator input offset from falling ramps at two slopes
.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include reference.spice

.param slope_slow=0.1e6 slope_fast=0.5e6
.param start_slow=3u start_fast=9u

* supplies, each measured apart
vanalog vdda 0 {vdd}
vmirror vdda_mirror 0 {vdd}
vshifter vdd_shifter 0 {vdd_logic}
vbench vbench 0 {vdd_logic}

* reference branch
iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror

* re-arm before each ramp, low from 1 us to 2 us and from 7 us to 8 us
* rst_b also starts low, because an operating point with the latch free fails for some seeds
vrst_b rst_b_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
xrst_b rst_b_source rst_b 0 rsil w=0.5u l=71u $ 1 kohm, the row driver's source impedance

* inp falls from vref + 100 mV to vref - 200 mV, slow then fast, and returns while decided
vinp inp_source 0 pwl(0 {vref_level+0.1} {start_slow} {vref_level+0.1} {start_slow+0.3/slope_slow} {vref_level-0.2}
+ 6.5u {vref_level-0.2} 6.6u {vref_level+0.1} {start_fast} {vref_level+0.1} {start_fast+0.3/slope_fast} {vref_level-0.2})
xinp inp_source inp 0 rsil w=0.5u l=71u $ 1 kohm source impedance
xreference inn 0 vref_source

* comparator and its loads
xcomparator inp inn out en_b vbp rst_b vdda 0 comparator
xshifter out dec vdd_shifter 0 level_shifter
xload gate_out dec vbench vbench 0 sg13g2_and2_1

.csparam slope_slow={slope_slow}
.csparam slope_fast={slope_fast}
.csparam half_logic={vdd_logic/2}

.save v(inp) v(inn) v(dec)
.tran 1n 10.5u

.control
run

* inp - inn at each decision
meas tran tdec_slow when v(dec)=$&half_logic rise=1 from=3u to=6.5u
meas tran tdec_fast when v(dec)=$&half_logic rise=1 from=9u
let difference = v(inp) - v(inn)
meas tran level_slow find difference at=tdec_slow
meas tran level_fast find difference at=tdec_fast

* raw levels for the zero-slope extrapolation
let slope_1 = $&slope_slow
let level_1 = level_slow
let slope_2 = $&slope_fast
let level_2 = level_fast
print slope_1 level_1 slope_2 level_2 > offset_raw.txt
.endc
.end
