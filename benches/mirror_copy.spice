bias mirror alone: the preamp tail's copy of the reference current

.include ../spice/bias_mirror.spice

* supplies
vanalog vdda 0 {vdd}

* reference current, and a copy of the preamp's 12-unit tail with its drain at the tail's
* armed level, about 2.2 V
iref vdda iref 50n
xbias iref vbp vdda 0 bias_mirror
xtail tail vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12
vtail tail 0 2.2

.save i(vtail)
.tran 10n 60u

.control
run
meas tran itail avg i(vtail) from=50u to=60u > /dev/null
let tail_error_pct = (itail / 600n - 1) * 100
echo "tail_error_pct = $&tail_error_pct"
.endc
.end
