needle-pixel first conversion after both rails ramp up from zero
.include ../spice/reset_switch.spice
.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include ../spice/pixel.spice
.include photodiode.spice
.include reference.spice
.include frame.spice
.include counter_cosim.spice

* mid-scale and the transfer bench's brightest light (code 16), at every cap corner and supply
.param swing={vdd-vref_level}
.param iph_mid={50.3n*c_photodiode/110f*swing/1.8} iph_bright={455n*c_pixel/110f*swing/1.8}
.param iph_calibration=60n

* The expected code takes C, the reset levels and the step delay from a later frame, because a
* calibration pixel that starts up with the pixels shares their first-frame error. With a dark
* column of 16 on the mirror, vbp comes within 0.3 mV of its level only by frame 5 (t0 = 42 us)
* at every corner, so that frame is the settled one.
.param settled_frame=5
.param t0_settled={2u+(settled_frame-1)*10u}

* both rails and the reference from 0 V in 1 us
vpixel vdda_pixel 0 pwl(0 0 1u {vdd})
vmirror vdda_mirror 0 pwl(0 0 1u {vdd})
vspare vdda_spare 0 pwl(0 0 1u {vdd})
vshifter vdd_shifter 0 pwl(0 0 1u {vdd_logic})
vcounter vdd_counter 0 pwl(0 0 1u {vdd_logic})
vbench vbench 0 pwl(0 0 1u {vdd_logic})
vreference vref_source 0 pwl(0 0 1u {vref_level})
xreference vref_source vref 0 rsil w=0.5u l=71u

iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror

* row drivers
* rst_b_hold is the power-on reset: low from power-up until the t0 of the second frame, 11 us
* after the rails reach their level, then from 1 us to 2 us of each frame
vrst_b_hold rst_b_hold_source 0 pulse(0 {vdd} 12u 1n 1n 8.999u 10u)
xrst_b_hold rst_b_hold_source rst_b_hold 0 rsil w=0.5u l=71u
* rst_b_following rises with the rail and gives the first frame only its 1 us reset
vrst_b_frames rst_b_frames_source 0 pulse(0 {vdd} 2u 1n 1n 8.999u 10u)
vrst_b_ramp rst_b_following_source rst_b_frames_source pwl(0 0 1u {vdd} 1.001u 0)
xrst_b_following rst_b_following_source rst_b_following 0 rsil w=0.5u l=71u
* The clock runs only through the first frames (t0 at 2 us and 12 us) and the settled frame, on
* the phase of every frame, because its edges set most of the run time and only those windows are read.
vclock_first clock_source clock_settled pulse(0 {vdd_logic} 1.015525u 0.2n 0.2n 15.425n 31.25n 610)
vclock_settled clock_settled 0 pulse(0 {vdd_logic} {t0_settled-0.984475u} 0.2n 0.2n 15.425n 31.25n 290)
* rst_n is low from power-up to a quarter period after the power-on reset's t0
vrst_n rst_n_source 0 pulse(0 {vdd_logic} 12.0078125u 0.5n 0.5n 8.9916875u 10u)
xclock clk clock_source vbench 0 sg13g2_buf_1
xrst_n rst_n rst_n_source vbench 0 sg13g2_buf_1

* mid-scale pixel under the power-on reset, its counter co-simulated
xmid pd_mid rst_b_hold vref vbp dec_mid vdda_pixel vdd_shifter 0 pixel
xmid_diode pd_mid 0 photodiode iph={iph_mid}
xmid_load gate_mid dec_mid vdd_counter vdd_counter 0 sg13g2_and2_1
xcounter clk rst_n dec_mid code0 code1 code2 code3 code4 code5 code6 code7 vdd_counter 0 counter_cosim

* bright pixels, under the power-on reset and with the short first reset, their counters replayed
* in icarus from the decision times, because one ngspice run can hold one co-simulated counter only
xbright pd_bright rst_b_hold vref vbp dec_bright vdda_pixel vdd_shifter 0 pixel
xbright_diode pd_bright 0 photodiode iph={iph_bright}
xbright_load gate_bright dec_bright vdd_counter vdd_counter 0 sg13g2_and2_1
xshort pd_short rst_b_following vref vbp dec_short vdda_pixel vdd_shifter 0 pixel
xshort_diode pd_short 0 photodiode iph={iph_bright}
xshort_load gate_short dec_short vdd_counter vdd_counter 0 sg13g2_and2_1

* calibration pixel and step replica, both read in the settled frame
xcal_pixel pd_cal rst_b_hold vref vbp dec_cal vdda_spare vbench 0 pixel
xcal_diode pd_cal 0 photodiode iph={iph_calibration}
xcal_load cal_gate dec_cal vbench vbench 0 sg13g2_and2_1
xstep vref vbp dec_step vdda_spare vbench vbench 0 step_replica tstep={t0_settled+3u}

* rest of the column
* The other twelve pixels of the column load vbp with their tail m6 and replica source m20 only,
* through a copy of the comparator's bias sample m50 on rst_b_following, so each held bias floats
* through the ramp and meets vbp at the first reset, as a pixel of a later row does. Sources on
* vdda and drains held near their armed levels (tail 2.18 V, feed 2.0 V at tt). Whole dark pixels
* in their place made a column run seven times slower, and vbp differed by at most 21 mV during
* its fall and 0.2 mV once settled (tt, before the bias was sampled).
vcolumn_tail column_tail 0 pwl(0 0 1u {vref_level+0.7})
vcolumn_feed column_feed 0 pwl(0 0 1u {vref_level+0.5})
xsample1 column_vbs1 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample2 column_vbs2 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample3 column_vbs3 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample4 column_vbs4 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample5 column_vbs5 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample6 column_vbs6 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample7 column_vbs7 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample8 column_vbs8 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample9 column_vbs9 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample10 column_vbs10 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample11 column_vbs11 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xsample12 column_vbs12 rst_b_following vbp vdda_spare sg13_hv_pmos w=0.3u l=0.45u
xtail1 column_tail column_vbs1 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail2 column_tail column_vbs2 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail3 column_tail column_vbs3 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail4 column_tail column_vbs4 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail5 column_tail column_vbs5 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail6 column_tail column_vbs6 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail7 column_tail column_vbs7 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail8 column_tail column_vbs8 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail9 column_tail column_vbs9 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail10 column_tail column_vbs10 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail11 column_tail column_vbs11 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xtail12 column_tail column_vbs12 vdda_spare vdda_spare sg13_hv_pmos w=12u l=4u ng=12
xfeed1 column_feed column_vbs1 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed2 column_feed column_vbs2 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed3 column_feed column_vbs3 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed4 column_feed column_vbs4 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed5 column_feed column_vbs5 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed6 column_feed column_vbs6 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed7 column_feed column_vbs7 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed8 column_feed column_vbs8 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed9 column_feed column_vbs9 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed10 column_feed column_vbs10 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed11 column_feed column_vbs11 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2
xfeed12 column_feed column_vbs12 vdda_spare vdda_spare sg13_hv_pmos w=2u l=4u ng=2

.csparam current_mid={iph_mid}
.csparam current_bright={iph_bright}
.csparam iph_calibration={iph_calibration}
.csparam vref_level={vref_level}
.csparam vdd_digital={vdd_logic}
.csparam half_logic={vdd_logic/2}
.csparam settled_from={t0_settled-10n}
.csparam step_time={t0_settled+3u+0.5n}
.csparam step_from={t0_settled+2u}

.save v(clk) v(vbp) v(pd_mid) v(pd_bright) v(pd_short) v(pd_cal) v(dec_mid) v(dec_bright) v(dec_short) v(dec_step)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.tran 1n {10u*settled_frame}

.control
run

* each frame starts at the clock fall that ends its reset
meas tran t0_short_reset when v(clk)=$&half_logic fall=1 from=1.99u > /dev/null
meas tran t0_first when v(clk)=$&half_logic fall=1 from=11.99u > /dev/null
meas tran t0_settled when v(clk)=$&half_logic fall=1 from=$&settled_from > /dev/null
let read_first = t0_first + 7.995u
let read_settled = t0_settled + 7.995u

* calibration and step delay in the settled frame
meas tran vrst_cal find v(pd_cal) at=t0_settled > /dev/null
meas tran tcross_cal when v(pd_cal)=$&vref_level fall=1 from=t0_settled > /dev/null
meas tran tdec_step when v(dec_step)=$&half_logic rise=1 from=$&step_from > /dev/null
let td_step = tdec_step - $&step_time
meas tran vbp_first find v(vbp) at=t0_first > /dev/null
meas tran vbp_settled find v(vbp) at=t0_settled > /dev/null
let vref = $&vref_level
let vdd_logic = $&vdd_digital
let iph_cal = $&iph_calibration
print vref > conversion.txt
print vdd_logic t0_short_reset t0_first t0_settled td_step iph_cal vrst_cal tcross_cal vbp_first vbp_settled >> conversion.txt

* mid-scale pixel: counter bits at the end of each window, and decisions for the replay check
meas tran vrst_mid find v(pd_mid) at=t0_settled > /dev/null
meas tran tdec_mid_first when v(dec_mid)=$&half_logic rise=1 from=t0_first > /dev/null
meas tran tdec_mid_settled when v(dec_mid)=$&half_logic rise=1 from=t0_settled > /dev/null
let iph_mid = $&current_mid
print iph_mid vrst_mid tdec_mid_first tdec_mid_settled >> conversion.txt
meas tran bit0_first find v(code0) at=read_first > /dev/null
meas tran bit1_first find v(code1) at=read_first > /dev/null
meas tran bit2_first find v(code2) at=read_first > /dev/null
meas tran bit3_first find v(code3) at=read_first > /dev/null
meas tran bit4_first find v(code4) at=read_first > /dev/null
meas tran bit5_first find v(code5) at=read_first > /dev/null
meas tran bit6_first find v(code6) at=read_first > /dev/null
meas tran bit7_first find v(code7) at=read_first > /dev/null
print bit0_first bit1_first bit2_first bit3_first bit4_first bit5_first bit6_first bit7_first >> conversion.txt
meas tran bit0_settled find v(code0) at=read_settled > /dev/null
meas tran bit1_settled find v(code1) at=read_settled > /dev/null
meas tran bit2_settled find v(code2) at=read_settled > /dev/null
meas tran bit3_settled find v(code3) at=read_settled > /dev/null
meas tran bit4_settled find v(code4) at=read_settled > /dev/null
meas tran bit5_settled find v(code5) at=read_settled > /dev/null
meas tran bit6_settled find v(code6) at=read_settled > /dev/null
meas tran bit7_settled find v(code7) at=read_settled > /dev/null
print bit0_settled bit1_settled bit2_settled bit3_settled bit4_settled bit5_settled bit6_settled bit7_settled >> conversion.txt

* replayed pixels: decisions, and dec at the end of each window, since the replay assumes it stays
* high once risen; the search runs past the window, and a later decision reads 255
let iph_bright = $&current_bright
meas tran vrst_bright find v(pd_bright) at=t0_settled > /dev/null
meas tran tdec_bright_first when v(dec_bright)=$&half_logic rise=1 from=t0_first > /dev/null
meas tran tdec_bright_settled when v(dec_bright)=$&half_logic rise=1 from=t0_settled > /dev/null
meas tran dec_bright_first find v(dec_bright) at=read_first > /dev/null
meas tran dec_bright_settled find v(dec_bright) at=read_settled > /dev/null
print iph_bright vrst_bright tdec_bright_first tdec_bright_settled dec_bright_first dec_bright_settled >> conversion.txt
let read_short_reset = t0_short_reset + 7.995u
let iph_short_reset = $&current_bright
meas tran vrst_short_reset find v(pd_short) at=t0_settled > /dev/null
meas tran tdec_short_reset_first when v(dec_short)=$&half_logic rise=1 from=t0_short_reset > /dev/null
meas tran tdec_short_reset_settled when v(dec_short)=$&half_logic rise=1 from=t0_settled > /dev/null
meas tran dec_short_reset_first find v(dec_short) at=read_short_reset > /dev/null
meas tran dec_short_reset_settled find v(dec_short) at=read_settled > /dev/null
print iph_short_reset vrst_short_reset tdec_short_reset_first tdec_short_reset_settled dec_short_reset_first dec_short_reset_settled >> conversion.txt
.endc
.end
