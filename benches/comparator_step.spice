comparator alone: delay after a 10 mV overdrive step

.include ../spice/comparator.spice
.include reference.spice

.param tstep=4u
.csparam tstep={tstep}
.csparam tmid={tstep+0.5n}
.csparam half={vdd/2}
.csparam tarmed={tstep-10n}

* supplies
vanalog vdda 0 {vdd}

* bias: one unit of the mirror's pmos diode on 50 nA
ibias vbp 0 50n
xdiode vbp vbp vdda vdda sg13_hv_pmos w=1u l=4u

* in reset from the start to 1.5 us
vrst rst_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
xrrst rst_source rst_b 0 rsil w=0.5u l=10u

* inputs
xreference inn 0 vref_source
vinp inp_source 0 pwl(0 {vref_level+0.1} {tstep} {vref_level+0.1} {tstep+1n} {vref_level-0.01})
xrinp inp_source inp 0 rppd w=0.5u l=19u

* the level shifter's gate as load, about 2 fF
xcomparator inp inn out en_b vbp rst_b vdda 0 comparator
cload out 0 2f

.save v(out) v(xcomparator.stage) v(xcomparator.xlatch.n1) i(vanalog)
.tran 1n 6u

.control
run
meas tran tout when v(out)=$&half fall=1 td=$&tstep > /dev/null
let comparator_delay_ns = (tout - $&tmid) * 1e9
echo "comparator_delay_ns = $&comparator_delay_ns"

* the trip is taken where n1 has risen 0.3 V, before the sense transistor pulls the stage down
meas tran armed find v(xcomparator.stage) at=$&tarmed > /dev/null
meas tran ttrip when v(xcomparator.xlatch.n1)=0.3 rise=1 td=$&tstep > /dev/null
meas tran trip find v(xcomparator.stage) at=ttrip > /dev/null
let trip_gap_v = armed - trip
echo "trip_gap_v = $&trip_gap_v"
.endc
.end
