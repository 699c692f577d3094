reset switch alone: settling of pd from the anti-blooming level

.include ../spice/reset_switch.spice
.include photodiode.spice

.param treset=2u
.csparam treset={treset}
.csparam tmid={treset+0.5n}
.csparam settled={vdd-1m}

* supplies
vanalog vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* Strong light holds pd at the anti-blooming level until the reset at 2 us, then a
* mid-scale photocurrent of 20 nA loads the switch while it resets.
xphotodiode pd 0 photodiode iph=20n
ilight pd 0 pwl(0 1u {treset} 1u {treset+1n} 0)

* the row driver, 1 kohm of source impedance
vrst rst_source 0 pwl(0 {vdd} {treset} {vdd} {treset+1n} 0)
xrrst rst_source rst_b 0 rsil w=0.5u l=71u

xswitch pd rst_b vdda vdd_logic 0 reset_switch

.save v(pd)
.tran 0.2n 3u

.control
run
meas tran clamped find v(pd) at=$&treset > /dev/null
meas tran tsettle when v(pd)=$&settled rise=1 td=$&treset > /dev/null
let reset_settle_ns = (tsettle - $&tmid) * 1e9
echo "clamped_v = $&clamped"
echo "reset_settle_ns = $&reset_settle_ns"
.endc
.end
