needle-pixel transfer, five photocurrents spanning codes 16 to 240
.include ../spice/reset_switch.spice
.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include ../spice/pixel.spice
.include photodiode.spice
.include reference.spice
.include frame.spice

* photocurrents for codes 16, 72, 128, 184 and 240 at every cap corner and supply
.param swing={vdd-vref_level} scale={c_pixel/110f*swing/1.8}
.param iph_1={26.6n*scale} iph_2={34.8n*scale} iph_3={50.3n*scale}
.param iph_4={90.6n*scale} iph_5={455n*scale} iph_calibration=60n

vpixel vdda_pixel 0 {vdd}
vmirror vdda_mirror 0 {vdd}
vlogic vdd_pixel_logic 0 {vdd_logic}
vbench vbench 0 {vdd_logic}
vspare vdda_spare 0 {vdd}
xreference vref 0 vref_source

iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror
* rst_b as in frame_drivers, without the clock and rst_n: the counters are replayed, and the
* clock's 0.2 ns edges set most of the run time. t0 is the clock source's 64th fall.
vrst_b rst_b_source 0 pulse(0 {vdd} 2u 1n 1n 8.999u 10u)
xrst_b rst_b_source rst_b 0 rsil w=0.5u l=71u

* five pixels, each dec loaded by a kit gate input; their counters are replayed in icarus
* from the decision times, because a co-simulation of them slows this run more than tenfold
xpixel1 pd1 rst_b vref vbp dec1 vdda_pixel vdd_pixel_logic 0 pixel
xdiode1 pd1 0 photodiode iph={iph_1}
xload1 gate1 dec1 vbench vbench 0 sg13g2_and2_1
xpixel2 pd2 rst_b vref vbp dec2 vdda_pixel vdd_pixel_logic 0 pixel
xdiode2 pd2 0 photodiode iph={iph_2}
xload2 gate2 dec2 vbench vbench 0 sg13g2_and2_1
xpixel3 pd3 rst_b vref vbp dec3 vdda_pixel vdd_pixel_logic 0 pixel
xdiode3 pd3 0 photodiode iph={iph_3}
xload3 gate3 dec3 vbench vbench 0 sg13g2_and2_1
xpixel4 pd4 rst_b vref vbp dec4 vdda_pixel vdd_pixel_logic 0 pixel
xdiode4 pd4 0 photodiode iph={iph_4}
xload4 gate4 dec4 vbench vbench 0 sg13g2_and2_1
xpixel5 pd5 rst_b vref vbp dec5 vdda_pixel vdd_pixel_logic 0 pixel
xdiode5 pd5 0 photodiode iph={iph_5}
xload5 gate5 dec5 vbench vbench 0 sg13g2_and2_1

* calibration pixel, step replica and ramp replicas on the spare supply
xcal_pixel pd_cal rst_b vref vbp dec_cal vdda_spare vbench 0 pixel
xcal_diode pd_cal 0 photodiode iph={iph_calibration}
xcal_load cal_gate dec_cal vbench vbench 0 sg13g2_and2_1
xstep vref vbp dec_step vdda_spare vbench vbench 0 step_replica tstep=5u
xramp1 vref vbp dec_ramp1 vdda_spare vbench vbench 0 ramp_replica tcross={2u+c_pixel*swing/iph_1} slope={iph_1/c_pixel}
xramp2 vref vbp dec_ramp2 vdda_spare vbench vbench 0 ramp_replica tcross={2u+c_pixel*swing/iph_2} slope={iph_2/c_pixel}
xramp3 vref vbp dec_ramp3 vdda_spare vbench vbench 0 ramp_replica tcross={2u+c_pixel*swing/iph_3} slope={iph_3/c_pixel}
xramp4 vref vbp dec_ramp4 vdda_spare vbench vbench 0 ramp_replica tcross={2u+c_pixel*swing/iph_4} slope={iph_4/c_pixel}
xramp5 vref vbp dec_ramp5 vdda_spare vbench vbench 0 ramp_replica tcross={2u+c_pixel*swing/iph_5} slope={iph_5/c_pixel}

.csparam current_1={iph_1}
.csparam current_2={iph_2}
.csparam current_3={iph_3}
.csparam current_4={iph_4}
.csparam current_5={iph_5}
.csparam iph_calibration={iph_calibration}
.csparam tcross_1={2u+c_pixel*swing/iph_1}
.csparam tcross_2={2u+c_pixel*swing/iph_2}
.csparam tcross_3={2u+c_pixel*swing/iph_3}
.csparam tcross_4={2u+c_pixel*swing/iph_4}
.csparam tcross_5={2u+c_pixel*swing/iph_5}
.csparam vref_level={vref_level}
.csparam t0_clock=2u
.csparam vdd_digital={vdd_logic}
.csparam half_logic={vdd_logic/2}

.save v(pd_cal) v(dec_step) v(dec_ramp1) v(dec_ramp2) v(dec_ramp3) v(dec_ramp4) v(dec_ramp5)
.save v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5)
* The step is held to 1 ns and paced by breakpoints every 250 ns, as in the column bench.
* With the step free, the tt run stopped with a time step too small (trouble with node vref)
* as pixel 3 decided; with a 5 ns ceiling tt ran through and ss_cold and ff_hot stopped so.
vpacing pacing 0 pulse(0 1 15.525n 0.2n 0.2n 15.425n 250n)
rpacing pacing 0 1meg
.tran 1n 10u 0 1n

.control
run

let t0 = $&t0_clock
meas tran vrst_cal find v(pd_cal) at=t0 > /dev/null
meas tran tcross_cal when v(pd_cal)=$&vref_level fall=1 from=t0 > /dev/null
meas tran tdec_step when v(dec_step)=$&half_logic rise=1 from=4u > /dev/null
let td_step = tdec_step - 5.0005u
let vref = $&vref_level
let vdd_logic = $&vdd_digital
let iph_cal = $&iph_calibration
print vref > conversion.txt
print vdd_logic t0 td_step iph_cal vrst_cal tcross_cal >> conversion.txt

* each pixel: reset level, photocurrent, ramp-replica delay and code at the window's end
meas tran vrst_1 find v(pd1) at=t0 > /dev/null
meas tran tramp_1 when v(dec_ramp1)=$&half_logic rise=1 from=t0 > /dev/null
let td_ramp_1 = tramp_1 - $&tcross_1
let iph_1 = $&current_1
print iph_1 vrst_1 td_ramp_1 >> conversion.txt
meas tran tdec_1 when v(dec1)=$&half_logic rise=1 from=t0 > /dev/null
print tdec_1 >> conversion.txt

meas tran vrst_2 find v(pd2) at=t0 > /dev/null
meas tran tramp_2 when v(dec_ramp2)=$&half_logic rise=1 from=t0 > /dev/null
let td_ramp_2 = tramp_2 - $&tcross_2
let iph_2 = $&current_2
print iph_2 vrst_2 td_ramp_2 >> conversion.txt
meas tran tdec_2 when v(dec2)=$&half_logic rise=1 from=t0 > /dev/null
print tdec_2 >> conversion.txt

meas tran vrst_3 find v(pd3) at=t0 > /dev/null
meas tran tramp_3 when v(dec_ramp3)=$&half_logic rise=1 from=t0 > /dev/null
let td_ramp_3 = tramp_3 - $&tcross_3
let iph_3 = $&current_3
print iph_3 vrst_3 td_ramp_3 >> conversion.txt
meas tran tdec_3 when v(dec3)=$&half_logic rise=1 from=t0 > /dev/null
print tdec_3 >> conversion.txt

meas tran vrst_4 find v(pd4) at=t0 > /dev/null
meas tran tramp_4 when v(dec_ramp4)=$&half_logic rise=1 from=t0 > /dev/null
let td_ramp_4 = tramp_4 - $&tcross_4
let iph_4 = $&current_4
print iph_4 vrst_4 td_ramp_4 >> conversion.txt
meas tran tdec_4 when v(dec4)=$&half_logic rise=1 from=t0 > /dev/null
print tdec_4 >> conversion.txt

meas tran vrst_5 find v(pd5) at=t0 > /dev/null
meas tran tramp_5 when v(dec_ramp5)=$&half_logic rise=1 from=t0 > /dev/null
let td_ramp_5 = tramp_5 - $&tcross_5
let iph_5 = $&current_5
print iph_5 vrst_5 td_ramp_5 >> conversion.txt
meas tran tdec_5 when v(dec5)=$&half_logic rise=1 from=t0 > /dev/null
print tdec_5 >> conversion.txt
.endc
.end
