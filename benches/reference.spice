* bench reference: a fixed 1.5 V behind a kit resistor, the column buffer's output impedance
.param vref_level=1.5
.subckt vref_source vref vssa
vsource source vssa {vref_level}
* 1 kohm rsil. Its model's thermal node floats with self-heating off, and runs then stopped
* with 'timestep too small' at vref; with self-heating on it is tied through the model's
* thermal resistance, and the nW it dissipates heats nothing.
xresistor source vref vssa rsil w=0.5u l=71u sw_et=1
* the column line, about 200 fF
xline vref vssa cap_cmim w=11.5u l=11.5u
.ends vref_source
