* bench reference: a fixed 1.5 V behind a kit resistor, the column buffer's output impedance
.param vref_level=1.5
.subckt vref_source vref vssa
vsource source vssa {vref_level}
* 1 kohm rsil. Its model's thermal node floats with self-heating off. With self-heating on,
* the node is tied through the model's thermal resistance and the nW dissipated heats
* nothing; that let one idle run complete that had stopped at vref, though not the
* transfer run at tt.
xresistor source vref vssa rsil w=0.5u l=71u sw_et=1
* the column line, about 200 fF
xline vref vssa cap_cmim w=11.5u l=11.5u
.ends vref_source
