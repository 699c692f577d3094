* level shifter: hv inverter on the logic rail
.subckt level_shifter in out vdd_logic vssa
* wide for its 1.08 V of gate drive at ss_cold
xm1 out in vdd_logic vdd_logic sg13_hv_pmos w=1u l=0.45u
* minimum, driven from the analog rail
xm2 out in vssa vssa sg13_hv_nmos w=0.3u l=0.45u
.ends level_shifter
