* counter_bank: the five counters of the transfer bench, gate netlist in icarus through d_cosim
.subckt counter_bank clk rst_n dec1 dec2 dec3 dec4 dec5
+ c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7 c2b0 c2b1 c2b2 c2b3 c2b4 c2b5 c2b6 c2b7
+ c3b0 c3b1 c3b2 c3b3 c3b4 c3b5 c3b6 c3b7 c4b0 c4b1 c4b2 c4b3 c4b4 c4b5 c4b6 c4b7
+ c5b0 c5b1 c5b2 c5b3 c5b4 c5b5 c5b6 c5b7 vdd_logic vssa

* inputs at half the logic rail
ainputs [%vd(clk vssa) %vd(rst_n vssa) %vd(dec5 vssa) %vd(dec4 vssa) %vd(dec3 vssa) %vd(dec2 vssa) %vd(dec1 vssa)]
+ [clk_bit rst_n_bit d5 d4 d3 d2 d1] bank_threshold

* icarus hands over each bus highest bit first
abank [clk_bit rst_n_bit d5 d4 d3 d2 d1]
+ [q57 q56 q55 q54 q53 q52 q51 q50 q47 q46 q45 q44 q43 q42 q41 q40 q37 q36 q35 q34 q33 q32 q31 q30
+ q27 q26 q25 q24 q23 q22 q21 q20 q17 q16 q15 q14 q13 q12 q11 q10] bank_gates

* outputs at the logic rail
aoutputs [q10 q11 q12 q13 q14 q15 q16 q17 q20 q21 q22 q23 q24 q25 q26 q27 q30 q31 q32 q33 q34 q35 q36 q37
+ q40 q41 q42 q43 q44 q45 q46 q47 q50 q51 q52 q53 q54 q55 q56 q57]
+ [%vd(c1b0 vssa) %vd(c1b1 vssa) %vd(c1b2 vssa) %vd(c1b3 vssa) %vd(c1b4 vssa) %vd(c1b5 vssa) %vd(c1b6 vssa) %vd(c1b7 vssa)
+ %vd(c2b0 vssa) %vd(c2b1 vssa) %vd(c2b2 vssa) %vd(c2b3 vssa) %vd(c2b4 vssa) %vd(c2b5 vssa) %vd(c2b6 vssa) %vd(c2b7 vssa)
+ %vd(c3b0 vssa) %vd(c3b1 vssa) %vd(c3b2 vssa) %vd(c3b3 vssa) %vd(c3b4 vssa) %vd(c3b5 vssa) %vd(c3b6 vssa) %vd(c3b7 vssa)
+ %vd(c4b0 vssa) %vd(c4b1 vssa) %vd(c4b2 vssa) %vd(c4b3 vssa) %vd(c4b4 vssa) %vd(c4b5 vssa) %vd(c4b6 vssa) %vd(c4b7 vssa)
+ %vd(c5b0 vssa) %vd(c5b1 vssa) %vd(c5b2 vssa) %vd(c5b3 vssa) %vd(c5b4 vssa) %vd(c5b5 vssa) %vd(c5b6 vssa) %vd(c5b7 vssa)]
+ bank_levels

* least delays that xspice takes, since the kit's verilog models carry none
.model bank_threshold adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p
.model bank_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/counter_bank.vvp"] delay=1p
.model bank_levels dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p
.ends counter_bank
