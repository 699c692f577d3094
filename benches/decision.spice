decision delay after a 10 mV overdrive step

.include ../spice/comparator.spice
.include ../spice/bias_mirror.spice
.include ../spice/level_shifter.spice
.include reference.spice

.param tstep=4u
.csparam tstep={tstep}
.csparam tmid={tstep+0.5n}
.csparam half={vdd/2}
.csparam half_logic={vdd_logic/2}

* supplies
vmirror vdd_mirror 0 {vdd}
vanalog vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* bias
iref vdd_mirror iref 50n
xbias iref vbp vdd_mirror 0 bias_mirror

* in reset from the start to 1.5 us, so the operating point is defined
vrst rst_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
xrrst rst_source rst_b 0 rsil w=0.5u l=10u

* inputs
xreference inn 0 vref_source
vinp inp_source 0 pwl(0 {vref_level+0.1} {tstep} {vref_level+0.1} {tstep+1n} {vref_level-0.01})
* about 10 kohm of source impedance
xrinp inp_source inp 0 rppd w=0.5u l=19u

* comparator, level shifter and the counter's clock gate
xcomparator inp inn out en_b vbp rst_b vdda 0 comparator
xshifter out dec vdd_logic 0 level_shifter
xgate gated dec vdd_logic vdd_logic 0 sg13g2_and2_1

.save v(dec) v(out) i(vanalog)
.tran 1n 8u

.control
run

* delay from the step's midpoint to dec at half the logic rail
meas tran tdec when v(dec)=$&half_logic rise=1 td=$&tstep > /dev/null
let delay_ns = (tdec - $&tmid) * 1e9

* supply current over the last microsecond before the step, and from 2 us to 3 us after the decision
meas tran iarmed avg i(vanalog) from=2.9u to=3.9u > /dev/null
let tidle = tdec + 2u
let tidle_end = tdec + 3u
meas tran idecided avg i(vanalog) from=$&tidle to=$&tidle_end > /dev/null
let armed_ua = -iarmed * 1e6
let decided_na = -idecided * 1e9

echo "delay_ns = $&delay_ns"
echo "armed_ua = $&armed_ua"
echo "decided_na = $&decided_na"
.endc
.end
