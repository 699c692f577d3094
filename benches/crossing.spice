needle-pixel supply current while the photodiode crosses vref at 0.1 V/us
.include ../spice/reset_switch.spice
.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include ../spice/pixel.spice
.include photodiode.spice
.include reference.spice

* 0.1 V/us at every corner: near the crossing the armed clamp holds the preamp tail, so about
* 5 fF of the input pair's gate adds to the photodiode
.param slope=0.1e6 c_pd={c_photodiode + 5f}
.param iph={slope*c_pd}

* supplies, each measured apart
vpixel vdda_pixel 0 {vdd}
vmirror vdda_mirror 0 {vdd}
vshifter vdd_shifter 0 {vdd_logic}
vbench vbench 0 {vdd_logic}
xreference vref 0 vref_source

* reference branch
iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror

* in reset from the start to t0 = 2 us, then one integration to 3 us past the
* crossing at the highest supply
vrst_b rst_b_source 0 pwl(0 0 2u 0 2.001u {vdd})
xrst_b rst_b_source rst_b 0 rsil w=0.5u l=71u $ 1 kohm, the row driver's source impedance

* pixel and its load
xpixel pd rst_b vref vbp dec vdda_pixel vdd_shifter 0 pixel
xdiode pd 0 photodiode iph={iph}
xload gate_out dec vbench vbench 0 sg13g2_and2_1

.csparam vref_level={vref_level}
.csparam half_logic={vdd_logic/2}

.save v(pd) v(dec) i(vpixel) i(vmirror)
.tran 1n 30u

.control
run

let level_start = vref_level + 0.05
let level_high = vref_level + 0.1
meas tran tstart when v(pd)=$&level_start fall=1 from=2u
meas tran tcross when v(pd)=$&vref_level fall=1 from=2u
meas tran tdec when v(dec)=$&half_logic rise=1 from=2u
meas tran thigh when v(pd)=$&level_high fall=1 from=2u
let tstop = tdec + 1u
let crossing_us = (tcross - 2u) * 1e6
let decision_after_crossing_ns = (tdec - tcross) * 1e9
let slope_v_per_us = 0.1 / (tcross - thigh) * 1e-6

* raw analog rail, pixel and reference branch
let ianalog = -(i(vpixel) + i(vmirror))
meas tran ipeak max ianalog from=tstart to=tstop
let peak_ua = ipeak * 1e6

print crossing_us slope_v_per_us peak_ua decision_after_crossing_ns
.endc
.end
