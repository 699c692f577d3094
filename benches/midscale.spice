needle-pixel mid-scale conversion, counter at transistors
.include ../spice/reset_switch.spice
.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include ../spice/pixel.spice
.include photodiode.spice
.include reference.spice
.include frame.spice

* code 128 at every cap corner and supply, as the transfer bench's third pixel
.param swing={vdd-vref_level}
.param iph_pixel={50.3n*c_pixel/110f*swing/1.8} iph_calibration=60n

* supplies, each measured apart
vpixel vdda_pixel 0 {vdd}
vmirror vdda_mirror 0 {vdd}
vshifter vdd_shifter 0 {vdd_logic}
vcounter vdd_counter 0 {vdd_logic}
vbench vbench 0 {vdd_logic}
vspare vdda_spare 0 {vdd}
xreference vref 0 vref_source

* reference branch
iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror

* converting pixel and counter
xdrivers clk rst_n rst_b vdda_pixel vbench 0 frame_drivers
* the pixel's three blocks, instanced here rather than through pixel so that the
* comparator's inner nets keep their probe names once it is extracted
xreset pd rst_b vdda_pixel vdd_shifter 0 reset_switch
xcomparator pd vref out en_b vbp rst_b vdda_pixel 0 comparator
xshifter out dec vdd_shifter 0 level_shifter
cw_pd pd 0 1f
cw_out out 0 1f
xdiode pd 0 photodiode iph={iph_pixel}
xcounter clk rst_n dec code0 code1 code2 code3 code4 code5 code6 code7 vdd_counter 0 counter

* calibration pixel and step replica on the spare supply
xcal_drivers cal_clk cal_rst_n cal_rst_b vdda_spare vbench 0 frame_drivers
xcal_pixel pd_cal cal_rst_b vref vbp dec_cal vdda_spare vbench 0 pixel
xcal_diode pd_cal 0 photodiode iph={iph_calibration}
xcal_load cal_gate dec_cal vbench vbench 0 sg13g2_and2_1
xstep vref vbp dec_step vdda_spare vbench vbench 0 step_replica tstep=5u

.csparam iph_pixel={iph_pixel}
.csparam iph_calibration={iph_calibration}
.csparam vref_level={vref_level}
.csparam armed_pd={vref_level+0.1}
.csparam vdd_analog={vdd}
.csparam vdd_digital={vdd_logic}
.csparam half_logic={vdd_logic/2}

* With the counter at transistors and the comparator's bias sampled, the default SPARSE solver
* diverged to NaN in gmin and source stepping and found no operating point; KLU finds it.
.option klu

.save v(pd) v(pd_cal) v(dec) v(dec_step) v(clk) v(vref)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save i(vpixel) i(vmirror) i(vshifter) i(vcounter)
.save v(xcomparator.stage) v(xcomparator.xlatch.n1)
.tran 1n 20u

.control
run

* second frame, t0 at 12 us
meas tran t0 when v(clk)=$&half_logic fall=384 > /dev/null
meas tran vrst_0 find v(pd) at=t0 > /dev/null
meas tran vrst_cal find v(pd_cal) at=t0 > /dev/null
meas tran tcross_cal when v(pd_cal)=$&vref_level fall=1 from=t0 > /dev/null
meas tran tdec when v(dec)=$&half_logic rise=1 from=t0 > /dev/null
meas tran tdec_step when v(dec_step)=$&half_logic rise=1 from=4u to=9u > /dev/null
let td_step = tdec_step - 5.0005u

* code read at the end of the counting window
meas tran bit0_0 find v(code0) at=19.9u > /dev/null
meas tran bit1_0 find v(code1) at=19.9u > /dev/null
meas tran bit2_0 find v(code2) at=19.9u > /dev/null
meas tran bit3_0 find v(code3) at=19.9u > /dev/null
meas tran bit4_0 find v(code4) at=19.9u > /dev/null
meas tran bit5_0 find v(code5) at=19.9u > /dev/null
meas tran bit6_0 find v(code6) at=19.9u > /dev/null
meas tran bit7_0 find v(code7) at=19.9u > /dev/null

* rail power over the second frame
meas tran ipixel avg i(vpixel) from=10u to=20u > /dev/null
meas tran imirror avg i(vmirror) from=10u to=20u > /dev/null
meas tran ishifter avg i(vshifter) from=10u to=20u > /dev/null
meas tran icounter avg i(vcounter) from=10u to=20u > /dev/null
let power_uw = -(ipixel + imirror) * $&vdd_analog * 1e6
let counter_uw = -icounter * $&vdd_digital * 1e6
let pixel_uw = power_uw + counter_uw - ishifter * $&vdd_digital * 1e6
print power_uw counter_uw pixel_uw

* armed current and trip gap of the converting pixel
* armed means 100 mV above the crossing, as in the decision bench; higher up M1 is off and the tail starves
meas tran tarmed when v(pd)=$&armed_pd fall=1 from=t0 > /dev/null
let tarmed_start = tarmed - 200n
meas tran iarmed avg i(vpixel) from=$&tarmed_start to=$&tarmed > /dev/null
let armed_ua = -iarmed * 1e6
meas tran armed_level find v(xcomparator.stage) at=tarmed > /dev/null
* the trip is taken where n1 has risen 0.3 V, before the sense transistor pulls the stage down
meas tran ttrip when v(xcomparator.xlatch.n1)=0.3 rise=1 from=t0 > /dev/null
meas tran trip_level find v(xcomparator.stage) at=ttrip > /dev/null
let trip_gap_v = armed_level - trip_level
print armed_ua trip_gap_v

let vref = $&vref_level
let vdd_logic = $&vdd_digital
let iph_0 = $&iph_pixel
let iph_cal = $&iph_calibration
print vref > conversion.txt
print vdd_logic t0 td_step iph_0 vrst_0 iph_cal vrst_cal tcross_cal >> conversion.txt
print bit0_0 bit1_0 bit2_0 bit3_0 bit4_0 bit5_0 bit6_0 bit7_0 >> conversion.txt

* supply currents over both frames, for the datasheet's plot
wrdata supply_current.txt i(vpixel) i(vmirror) i(vcounter)
.endc
.end
