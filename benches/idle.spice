needle-pixel idle current with the photodiode clamped
.include ../spice/reset_switch.spice
.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include photodiode.spice
.include reference.spice

* strong light: decides 0.2 to 0.3 us after t0 and clamps within 1 us
.param iph=1u

* supplies, each measured apart
vpixel vdda_pixel 0 {vdd}
vmirror vdda_mirror 0 {vdd}
vshifter vdd_shifter 0 {vdd_logic}
vbench vbench 0 {vdd_logic}
xreference vref 0 vref_source

* reference branch
iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror

* in reset from the start, so the operating point is defined; the second frame resets the
* decided latch (the reset edges at 3 us and t0 = 4 us) and decides again
vrst_b rst_b_source 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
xrst_b rst_b_source rst_b 0 rsil w=0.5u l=71u $ 1 kohm, the row driver's source impedance

* pixel and its load
* the pixel's three blocks, instanced here rather than through pixel so that the
* comparator's inner nets keep their probe names once it is extracted
xreset pd rst_b vdda_pixel vdd_shifter 0 reset_switch
xcomparator pd vref out en_b vbp rst_b vdda_pixel 0 comparator
xshifter out dec vdd_shifter 0 level_shifter
cw_pd pd 0 1f
cw_out out 0 1f
xdiode pd 0 photodiode iph={iph}
xload gate_out dec vbench vbench 0 sg13g2_and2_1

.csparam vdd_analog={vdd}
.csparam vdd_digital={vdd_logic}
.csparam half_logic={vdd_logic/2}

.save v(pd) v(rst_b) v(dec) v(out) i(vpixel)
.save v(xcomparator.xpreamp.tail) v(xcomparator.balance)
* every node, for the terminal voltages of each device over the whole frame
.save all
.tran 1n 7u

.control
run

* flat netlist and waveforms for device_voltage.py
listing e > device_voltage.net
set filetype=ascii
write device_voltage.raw

meas tran tdec when v(dec)=$&half_logic rise=1 from=4u
let decision_ns = (tdec - 4u) * 1e9

* clamped window
* the latch settles slowly after the decision, so the window opens as pd clamps, where the current is highest
meas tran ipixel avg i(vpixel) from=5u to=7u
meas tran clamp_v avg v(pd) from=5u to=7u
* the anti-blooming clamp takes the photocurrent from vdd_logic, so none of it is on vdda
let current_na = -ipixel * 1e9

* hv device stress in the clamped window
let switch_gd = abs(v(rst_b) - v(pd))
let switch_sd = abs($&vdd_analog - v(pd))
let input_gs = abs(v(pd) - v(xcomparator.xpreamp.tail))
let input_gd = abs(v(pd) - v(xcomparator.balance))
let shifter_p_gs = abs($&vdd_digital - v(out))
let shifter_n_gs = abs(v(out))
meas tran switch_gd_max max switch_gd from=5u to=7u
meas tran switch_sd_max max switch_sd from=5u to=7u
meas tran input_gs_max max input_gs from=5u to=7u
meas tran input_gd_max max input_gd from=5u to=7u
meas tran shifter_p_gs_max max shifter_p_gs from=5u to=7u
meas tran shifter_n_gs_max max shifter_n_gs from=5u to=7u
let switch_max = (switch_gd_max + switch_sd_max + abs(switch_gd_max - switch_sd_max)) / 2
let input_max = (input_gs_max + input_gd_max + abs(input_gs_max - input_gd_max)) / 2
let shifter_max = (shifter_p_gs_max + shifter_n_gs_max + abs(shifter_p_gs_max - shifter_n_gs_max)) / 2
let analog_max = (switch_max + input_max + abs(switch_max - input_max)) / 2
let max_device_v = (analog_max + shifter_max + abs(analog_max - shifter_max)) / 2

print decision_ns current_na clamp_v max_device_v
.endc
.end
