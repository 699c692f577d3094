needle-pixel column, sixteen pixels on one bias mirror
.include ../spice/reset_switch.spice
.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include ../spice/pixel.spice
.include photodiode.spice
.include reference.spice

* judged pixel at mid-scale, as the transfer bench's third pixel
.param swing={vdd-vref_level} scale={c_photodiode/110f*swing/1.8}
.param iph_judged={50.3n*scale}

* Three frames of 10 us: a lead-in, then the neighbours dark (t0 = 12 us), then bright
* (t0 = 22 us), sized to cross vref about 1 us to 3 us after t0. The lead-in is not measured,
* because a judged pixel that starts from the operating point decided about 2 ns later than
* in the next frame with nothing else changed. The dark frame comes before the bright one, so
* that both open with every neighbour armed and vbp settled. After a bright frame the fifteen
* tails re-arm at the reset, and vbp has not recovered from that by the judged decision.
* The light is switched while reset holds pd.
.param t_bright=21.2u t_ramp=0.1u
.param iph_2={c_photodiode*swing/1.000u}
.param iph_3={c_photodiode*swing/1.143u}
.param iph_4={c_photodiode*swing/1.286u}
.param iph_5={c_photodiode*swing/1.429u}
.param iph_6={c_photodiode*swing/1.571u}
.param iph_7={c_photodiode*swing/1.714u}
.param iph_8={c_photodiode*swing/1.857u}
.param iph_9={c_photodiode*swing/2.000u}
.param iph_10={c_photodiode*swing/2.143u}
.param iph_11={c_photodiode*swing/2.286u}
.param iph_12={c_photodiode*swing/2.429u}
.param iph_13={c_photodiode*swing/2.571u}
.param iph_14={c_photodiode*swing/2.714u}
.param iph_15={c_photodiode*swing/2.857u}
.param iph_16={c_photodiode*swing/3.000u}

* supplies
vpixel vdda_pixel 0 {vdd}
vmirror vdda_mirror 0 {vdd}
vlogic vdd_pixel_logic 0 {vdd_logic}
vbench vbench 0 {vdd_logic}
xreference vref 0 vref_source

* reference branch
iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror

* rst_b as in frame_drivers, low for the first 2 us and from 1 us to 2 us of each later frame
* The pixels have no clock pin, so the clock and rst_n are left out, because their 0.2 ns
* edges quadrupled the run time. t0 is the clock fall at the rst_b release of each frame.
vrst_b rst_b_source 0 pulse(0 {vdd} 2u 1n 1n 8.999u 10u)
xrst_b rst_b_source rst_b 0 rsil w=0.5u l=71u

* judged pixel
xpixel1 pd1 rst_b vref vbp dec1 vdda_pixel vdd_pixel_logic 0 pixel
xdiode1 pd1 0 photodiode iph={iph_judged}
xload1 gate1 dec1 vbench vbench 0 sg13g2_and2_1

* neighbours
xpixel2 pd2 rst_b vref vbp dec2 vdda_pixel vdd_pixel_logic 0 pixel
xdiode2 pd2 0 photodiode iph=0
ilight2 pd2 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_2})
xload2 gate2 dec2 vbench vbench 0 sg13g2_and2_1
xpixel3 pd3 rst_b vref vbp dec3 vdda_pixel vdd_pixel_logic 0 pixel
xdiode3 pd3 0 photodiode iph=0
ilight3 pd3 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_3})
xload3 gate3 dec3 vbench vbench 0 sg13g2_and2_1
xpixel4 pd4 rst_b vref vbp dec4 vdda_pixel vdd_pixel_logic 0 pixel
xdiode4 pd4 0 photodiode iph=0
ilight4 pd4 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_4})
xload4 gate4 dec4 vbench vbench 0 sg13g2_and2_1
xpixel5 pd5 rst_b vref vbp dec5 vdda_pixel vdd_pixel_logic 0 pixel
xdiode5 pd5 0 photodiode iph=0
ilight5 pd5 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_5})
xload5 gate5 dec5 vbench vbench 0 sg13g2_and2_1
xpixel6 pd6 rst_b vref vbp dec6 vdda_pixel vdd_pixel_logic 0 pixel
xdiode6 pd6 0 photodiode iph=0
ilight6 pd6 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_6})
xload6 gate6 dec6 vbench vbench 0 sg13g2_and2_1
xpixel7 pd7 rst_b vref vbp dec7 vdda_pixel vdd_pixel_logic 0 pixel
xdiode7 pd7 0 photodiode iph=0
ilight7 pd7 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_7})
xload7 gate7 dec7 vbench vbench 0 sg13g2_and2_1
xpixel8 pd8 rst_b vref vbp dec8 vdda_pixel vdd_pixel_logic 0 pixel
xdiode8 pd8 0 photodiode iph=0
ilight8 pd8 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_8})
xload8 gate8 dec8 vbench vbench 0 sg13g2_and2_1
xpixel9 pd9 rst_b vref vbp dec9 vdda_pixel vdd_pixel_logic 0 pixel
xdiode9 pd9 0 photodiode iph=0
ilight9 pd9 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_9})
xload9 gate9 dec9 vbench vbench 0 sg13g2_and2_1
xpixel10 pd10 rst_b vref vbp dec10 vdda_pixel vdd_pixel_logic 0 pixel
xdiode10 pd10 0 photodiode iph=0
ilight10 pd10 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_10})
xload10 gate10 dec10 vbench vbench 0 sg13g2_and2_1
xpixel11 pd11 rst_b vref vbp dec11 vdda_pixel vdd_pixel_logic 0 pixel
xdiode11 pd11 0 photodiode iph=0
ilight11 pd11 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_11})
xload11 gate11 dec11 vbench vbench 0 sg13g2_and2_1
xpixel12 pd12 rst_b vref vbp dec12 vdda_pixel vdd_pixel_logic 0 pixel
xdiode12 pd12 0 photodiode iph=0
ilight12 pd12 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_12})
xload12 gate12 dec12 vbench vbench 0 sg13g2_and2_1
xpixel13 pd13 rst_b vref vbp dec13 vdda_pixel vdd_pixel_logic 0 pixel
xdiode13 pd13 0 photodiode iph=0
ilight13 pd13 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_13})
xload13 gate13 dec13 vbench vbench 0 sg13g2_and2_1
xpixel14 pd14 rst_b vref vbp dec14 vdda_pixel vdd_pixel_logic 0 pixel
xdiode14 pd14 0 photodiode iph=0
ilight14 pd14 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_14})
xload14 gate14 dec14 vbench vbench 0 sg13g2_and2_1
xpixel15 pd15 rst_b vref vbp dec15 vdda_pixel vdd_pixel_logic 0 pixel
xdiode15 pd15 0 photodiode iph=0
ilight15 pd15 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_15})
xload15 gate15 dec15 vbench vbench 0 sg13g2_and2_1
xpixel16 pd16 rst_b vref vbp dec16 vdda_pixel vdd_pixel_logic 0 pixel
xdiode16 pd16 0 photodiode iph=0
ilight16 pd16 0 pwl(0 0 {t_bright} 0 {t_bright+t_ramp} {iph_16})
xload16 gate16 dec16 vbench vbench 0 sg13g2_and2_1

.csparam half_logic={vdd_logic/2}
.csparam t0_dark=12u
.csparam t0_bright=22u
.csparam armed_pd={vref_level+0.1}

.save v(vbp) v(pd2) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6) v(dec7)
.save v(dec8) v(dec9) v(dec10) v(dec11) v(dec12) v(dec13) v(dec14) v(dec15) v(dec16)

* The step is held to 1 ns and paced by breakpoints every 250 ns, because with either one
* relaxed the run stopped with a time step too small at a neighbour's decision (trouble with
* node vref, the first unsettled node in ngspice's order, so not necessarily the cause).
vpacing pacing 0 pulse(0 1 15.525n 0.2n 0.2n 15.425n 250n)
rpacing pacing 0 1meg
.tran 1n 27u 0 1n

.control
run
let period = 31.25n

* Every measure starts from an impossible value, so that a failed one, which keeps its old
* value, ends the run in error below instead of leaving a stale figure.
let tdec_dark = -1
let tdec_bright = -1
let tarmed = -1
let vbp_before = -1
let vbp_high = -1
let vbp_low = -1

* judged decisions, each from its own t0
meas tran tdec_dark when v(dec1)=$&half_logic rise=1 from=t0_dark to=t0_bright > /dev/null
meas tran tdec_bright when v(dec1)=$&half_logic rise=1 from=t0_bright > /dev/null
let delay_dark = tdec_dark - t0_dark
let delay_bright = tdec_bright - t0_bright

* neighbours armed through the dark frame, decided before the judged pixel in the bright one
let misplaced = 0
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let dark_peak_$k = 1e3
  let tdec_$k = -1
  meas tran dark_peak_$k max v(dec$k) from=t0_dark to=tdec_dark > /dev/null
  meas tran tdec_$k when v(dec$k)=$&half_logic rise=1 from=t0_bright > /dev/null
  let out_of_frame = (dark_peak_$k gt $&half_logic) + (tdec_$k lt t0_bright) + (tdec_$k gt tdec_bright)
  if out_of_frame gt 0
    let peak = dark_peak_$k
    let decided = tdec_$k
    echo neighbour $k: dec peak in the dark frame $&peak V, bright decision at $&decided s
  end
  let misplaced = misplaced + out_of_frame
end

* vbp over the judged integration, against its level where the first neighbour is still armed
meas tran tarmed when v(pd2)=$&armed_pd fall=1 from=t0_bright > /dev/null
meas tran vbp_before find v(vbp) at=tarmed > /dev/null
meas tran vbp_high max v(vbp) from=t0_bright to=tdec_bright > /dev/null
meas tran vbp_low min v(vbp) from=t0_bright to=tdec_bright > /dev/null

let failed = (tdec_dark lt t0_dark) + (tdec_bright lt t0_bright) + (tarmed lt t0_bright)
let failed = failed + (vbp_before lt 0) + (vbp_high lt 0) + (vbp_low lt 0)
if failed gt 0
  echo Error: a measure of the judged pixel or of vbp failed
  quit 1
end
if misplaced gt 0
  echo Error: a neighbour decided in the dark frame or not before the judged pixel
  quit 1
end

* codes, as rising clock edges at t0 + (k + 1/2) x 31.25 ns before the decision
let code_dark = floor(delay_dark / period + 0.5)
let code_bright = floor(delay_bright / period + 0.5)

let decision_shift_lsb = abs(delay_bright - delay_dark) / period
let code_shift = code_bright - code_dark
let vbp_rise = vbp_high - vbp_before
let vbp_fall = vbp_before - vbp_low
if vbp_rise gt vbp_fall
  let vbp_step_mv = vbp_rise * 1e3
else
  let vbp_step_mv = vbp_fall * 1e3
end
let decision_dark_ns = delay_dark * 1e9
let decision_bright_ns = delay_bright * 1e9
let neighbours_first_us = (tdec_2 - t0_bright) * 1e6
let neighbours_last_us = (tdec_16 - t0_bright) * 1e6
print decision_shift_lsb code_shift vbp_step_mv
print decision_dark_ns decision_bright_ns code_dark code_bright
print neighbours_first_us neighbours_last_us
.endc
.end
