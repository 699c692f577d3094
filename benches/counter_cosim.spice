* counter_cosim: the counter's gate netlist run in icarus through d_cosim
.subckt counter_cosim clk rst_n dec code0 code1 code2 code3 code4 code5 code6 code7 vdd_logic vssa

* inputs at half the logic rail
ainputs [%vd(clk vssa) %vd(rst_n vssa) %vd(dec vssa)] [clk_bit rst_n_bit dec_bit] counter_threshold

* gate netlist; icarus hands over a bus highest bit first
agates [clk_bit rst_n_bit dec_bit] [code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit] counter_gates

* outputs at the logic rail
aoutputs [code0_bit code1_bit code2_bit code3_bit code4_bit code5_bit code6_bit code7_bit]
+ [%vd(code0 vssa) %vd(code1 vssa) %vd(code2 vssa) %vd(code3 vssa) %vd(code4 vssa) %vd(code5 vssa) %vd(code6 vssa) %vd(code7 vssa)]
+ counter_levels

* least delays that xspice takes, since the kit's verilog models carry none
.model counter_threshold adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p
.model counter_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/counter_cosim.vvp"] delay=1p
.model counter_levels dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p
.ends counter_cosim
