* bench photodiode

* the 110 fF on pd with its mim part at the corner, for photocurrents that keep their codes
.param c_photodiode={100f*cap_carea/1.5e-15 + 10f}
* pd over the whole swing, as the calibration pixel reads it at every corner
.param c_pixel={c_photodiode + 14f}
.subckt photodiode pd vssa iph=10n

* 100 fF at 1.5 fF/um2 plus edge
xcapacitor pd vssa cap_cmim w=8.11u l=8.11u

* The substrate clamp is the n+ to substrate junction of an hv NMOS with gate, drain and
* source on pd. The kit's dantenna steps its current by 37 pA at 78 mV of reverse bias and
* stops any transient that crosses there, while this junction model is smooth.
* small, for about 4 fF on pd; holds 60 nA at -0.69 V and 1 uA at -0.77 V
xclamp pd pd pd vssa sg13_hv_nmos w=1u l=0.45u

iphoto pd vssa dc {iph}
.ends photodiode
