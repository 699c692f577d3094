* pixel: reset switch, comparator and level shifter around one photodiode node
.subckt pixel pd rst_b vref vbp dec vdda vdd_logic vssa
xreset pd rst_b vdda vdd_logic vssa reset_switch
xcomparator pd vref out en_b vbp rst_b vdda vssa comparator
xshifter out dec vdd_logic vssa level_shifter

* estimated wire loads
cw_pd pd vssa 1f
cw_out out vssa 1f
.ends pixel
