needle-pixel first conversion after both rails ramp up from zero
.include ../spice/reset_switch.spice
.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include ../spice/pixel.spice
.include photodiode.spice
.include frame.spice
.include counter_cosim.spice

* mid-scale at every cap corner, as in the transfer bench
.param iph_pixel={50.3n*c_photodiode/110f} iph_calibration=60n

* both rails from 0 V in 1 us, then the first frame's reset
vpixel vdda_pixel 0 pwl(0 0 1u {vdd})
vmirror vdda_mirror 0 pwl(0 0 1u {vdd})
vspare vdda_spare 0 pwl(0 0 1u {vdd})
vshifter vdd_shifter 0 pwl(0 0 1u {vdd_logic})
vcounter vdd_counter 0 pwl(0 0 1u {vdd_logic})
vbench vbench 0 pwl(0 0 1u {vdd_logic})
vref vref 0 pwl(0 0 1u {vdd-1.8})

iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror

* rst_b follows the ramping rail until the reset
vrst_b rst_b_source 0 pwl(0 0 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
xrst_b rst_b_source rst_b 0 rsil w=0.5u l=71u
* the clock starts once the rails are up, on the same phase as in every frame
vclock clock_source 0 pulse(0 {vdd_logic} 1.015525u 0.2n 0.2n 15.425n 31.25n)
vrst_n rst_n_source 0 pwl(0 0 2.0078125u 0 2.0083125u {vdd_logic})
xclock clk clock_source vbench 0 sg13g2_buf_1
xrst_n rst_n rst_n_source vbench 0 sg13g2_buf_1

xpixel pd rst_b vref vbp dec vdda_pixel vdd_shifter 0 pixel
xdiode pd 0 photodiode iph={iph_pixel}
xload gate dec vdd_counter vdd_counter 0 sg13g2_and2_1
xcounter clk rst_n dec code0 code1 code2 code3 code4 code5 code6 code7 vdd_counter 0 counter_cosim

xcal_pixel pd_cal rst_b vref vbp dec_cal vdda_spare vbench 0 pixel
xcal_diode pd_cal 0 photodiode iph={iph_calibration}
xcal_load cal_gate dec_cal vbench vbench 0 sg13g2_and2_1
xstep vref vbp dec_step vdda_spare vbench vbench 0 step_replica tstep=5u

.csparam iph_pixel={iph_pixel}
.csparam iph_calibration={iph_calibration}
.csparam vref_level={vdd-1.8}
.csparam vdd_digital={vdd_logic}
.csparam half_logic={vdd_logic/2}

.save v(pd) v(pd_cal) v(dec) v(dec_step) v(clk)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.tran 1n 10u

.control
run

meas tran t0 when v(clk)=$&half_logic fall=32 > /dev/null
meas tran vrst_0 find v(pd) at=t0 > /dev/null
meas tran vrst_cal find v(pd_cal) at=t0 > /dev/null
meas tran tcross_cal when v(pd_cal)=$&vref_level fall=1 from=t0 > /dev/null
meas tran tdec_step when v(dec_step)=$&half_logic rise=1 from=4u > /dev/null
let td_step = tdec_step - 5.0005u
meas tran bit0_0 find v(code0) at=9.9u > /dev/null
meas tran bit1_0 find v(code1) at=9.9u > /dev/null
meas tran bit2_0 find v(code2) at=9.9u > /dev/null
meas tran bit3_0 find v(code3) at=9.9u > /dev/null
meas tran bit4_0 find v(code4) at=9.9u > /dev/null
meas tran bit5_0 find v(code5) at=9.9u > /dev/null
meas tran bit6_0 find v(code6) at=9.9u > /dev/null
meas tran bit7_0 find v(code7) at=9.9u > /dev/null

let vref = $&vref_level
let vdd_logic = $&vdd_digital
let iph_0 = $&iph_pixel
let iph_cal = $&iph_calibration
print vref > conversion.txt
print vdd_logic t0 td_step iph_0 vrst_0 iph_cal vrst_cal tcross_cal >> conversion.txt
print bit0_0 bit1_0 bit2_0 bit3_0 bit4_0 bit5_0 bit6_0 bit7_0 >> conversion.txt
.endc
.end
