preamp input-referred noise at the crossing point
.include ../spice/preamp.spice
.include ../spice/bias_mirror.spice
.include reference.spice


* supplies, each measured apart
vanalog vdda 0 {vdd}
vmirror vdda_mirror 0 {vdd}

* reference branch
iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror

* both inputs at vref, through the sources' impedance
vinp inp_source 0 dc {vref_level} ac 1
xinp inp_source inp 0 rsil w=0.5u l=71u $ 1 kohm source impedance
xreference inn 0 vref_source

* preamp armed, en_b held low, out loaded as by the latch input
xpreamp inp inn out balance 0 vbp vdda 0 preamp
cload out 0 5f $ latch input gates and the stage wire, with margin

* input noise integrated from 1 kHz to 10 MHz. The upper end is 1/(2 x 50 ns), the
* bandwidth of a decision, and the lower end keeps the flicker of many frames in.
.noise v(out) vinp dec 40 1k 10meg

.control
run
setplot noise2
let noise_uv = inoise_total * 1e6
print noise_uv
.endc
.end
