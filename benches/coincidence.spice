decision coinciding with a clock edge, counter at transistors

* the frame's clock and rst_n drivers on a short frame: t0 at 31.25 ns, rst_n released a quarter
* period later, three counted edges, then dec rises near the fourth and one more edge passes
.param period=31.25n
.param t0=31.25n
.param coincident_edge={t0 + 3.5*period}
.param tread=185n

.csparam half_logic={vdd_logic/2}
.csparam vdd_digital={vdd_logic}
.csparam clock_period={period}
.csparam read_time={tread}

* supplies
vcounter vdd_counter 0 {vdd_logic}
vbench vbench 0 {vdd_logic}

* sources shared by the counters, each buffered apart as in the frame
vclock clock_source 0 pulse(0 {vdd_logic} 15.525n 0.2n 0.2n 15.425n 31.25n)
vrst_n rst_n_source 0 pwl(0 0 {t0+period/4-0.25n} 0 {t0+period/4+0.25n} {vdd_logic})

* one counter with its own kit buffers on clk, rst_n and dec, so that every input pin sees the
* same driver and load; dec's source rises at the coincident edge plus offset
.subckt coincidence clock_source rst_n_source clk rst_n dec code0 code1 code2 code3 code4 code5 code6 code7
+ vdd_counter vbench vssa offset=0
vdec dec_source vssa pwl(0 0 {coincident_edge+offset-0.1n} 0 {coincident_edge+offset+0.1n} {vdd_logic})
xclock clk clock_source vbench vssa sg13g2_buf_1
xrst_n rst_n rst_n_source vbench vssa sg13g2_buf_1
xdec dec dec_source vbench vssa sg13g2_buf_1
xcounter clk rst_n dec code0 code1 code2 code3 code4 code5 code6 code7 vdd_counter vssa counter
.ends coincidence

* nine offsets from -75 ps to +125 ps. The sweep leans late, because dec reaches the clock gate
* through one gate more than clk does: the edge still counted with dec 58 ps after it at tt and
* 86 ps after it at ss_cold.
x1 clock_source rst_n_source clk_1 rst_n_1 dec_1 code0_1 code1_1 code2_1 code3_1 code4_1 code5_1 code6_1 code7_1
+ vdd_counter vbench 0 coincidence offset=-75p
x2 clock_source rst_n_source clk_2 rst_n_2 dec_2 code0_2 code1_2 code2_2 code3_2 code4_2 code5_2 code6_2 code7_2
+ vdd_counter vbench 0 coincidence offset=-50p
x3 clock_source rst_n_source clk_3 rst_n_3 dec_3 code0_3 code1_3 code2_3 code3_3 code4_3 code5_3 code6_3 code7_3
+ vdd_counter vbench 0 coincidence offset=-25p
x4 clock_source rst_n_source clk_4 rst_n_4 dec_4 code0_4 code1_4 code2_4 code3_4 code4_4 code5_4 code6_4 code7_4
+ vdd_counter vbench 0 coincidence offset=0
x5 clock_source rst_n_source clk_5 rst_n_5 dec_5 code0_5 code1_5 code2_5 code3_5 code4_5 code5_5 code6_5 code7_5
+ vdd_counter vbench 0 coincidence offset=25p
x6 clock_source rst_n_source clk_6 rst_n_6 dec_6 code0_6 code1_6 code2_6 code3_6 code4_6 code5_6 code6_6 code7_6
+ vdd_counter vbench 0 coincidence offset=50p
x7 clock_source rst_n_source clk_7 rst_n_7 dec_7 code0_7 code1_7 code2_7 code3_7 code4_7 code5_7 code6_7 code7_7
+ vdd_counter vbench 0 coincidence offset=75p
x8 clock_source rst_n_source clk_8 rst_n_8 dec_8 code0_8 code1_8 code2_8 code3_8 code4_8 code5_8 code6_8 code7_8
+ vdd_counter vbench 0 coincidence offset=100p
x9 clock_source rst_n_source clk_9 rst_n_9 dec_9 code0_9 code1_9 code2_9 code3_9 code4_9 code5_9 code6_9 code7_9
+ vdd_counter vbench 0 coincidence offset=125p

.save v(clk_1) v(rst_n_1) v(dec_1) v(code0_1) v(code1_1) v(code2_1) v(code3_1) v(code4_1) v(code5_1) v(code6_1) v(code7_1)
.save v(clk_2) v(rst_n_2) v(dec_2) v(code0_2) v(code1_2) v(code2_2) v(code3_2) v(code4_2) v(code5_2) v(code6_2) v(code7_2)
.save v(clk_3) v(rst_n_3) v(dec_3) v(code0_3) v(code1_3) v(code2_3) v(code3_3) v(code4_3) v(code5_3) v(code6_3) v(code7_3)
.save v(clk_4) v(rst_n_4) v(dec_4) v(code0_4) v(code1_4) v(code2_4) v(code3_4) v(code4_4) v(code5_4) v(code6_4) v(code7_4)
.save v(clk_5) v(rst_n_5) v(dec_5) v(code0_5) v(code1_5) v(code2_5) v(code3_5) v(code4_5) v(code5_5) v(code6_5) v(code7_5)
.save v(clk_6) v(rst_n_6) v(dec_6) v(code0_6) v(code1_6) v(code2_6) v(code3_6) v(code4_6) v(code5_6) v(code6_6) v(code7_6)
.save v(clk_7) v(rst_n_7) v(dec_7) v(code0_7) v(code1_7) v(code2_7) v(code3_7) v(code4_7) v(code5_7) v(code6_7) v(code7_7)
.save v(clk_8) v(rst_n_8) v(dec_8) v(code0_8) v(code1_8) v(code2_8) v(code3_8) v(code4_8) v(code5_8) v(code6_8) v(code7_8)
.save v(clk_9) v(rst_n_9) v(dec_9) v(code0_9) v(code1_9) v(code2_9) v(code3_9) v(code4_9) v(code5_9) v(code6_9) v(code7_9)

* a ceiling of 0.2 ns, because with 10 ps (the print step's default) the kit buffers stopped
* at a clock edge with a timestep too small
.tran 10p 190n 0 0.2n

.control
run

let vdd_logic = $&vdd_digital
let period = $&clock_period
print vdd_logic period > coincidence.txt

* release, decision and rising clock edges at half the logic rail, and the code after the frame
foreach i 1 2 3 4 5 6 7 8 9
  meas tran trelease_$i when v(rst_n_$i)=$&half_logic rise=1 > /dev/null
  meas tran tdec_$i when v(dec_$i)=$&half_logic rise=1 > /dev/null
  print trelease_$i tdec_$i >> coincidence.txt
  foreach n 1 2 3 4 5 6
    meas tran tedge{$n}_$i when v(clk_$i)=$&half_logic rise=$n > /dev/null
    print tedge{$n}_$i >> coincidence.txt
  end
  foreach j 0 1 2 3 4 5 6 7
    meas tran bit{$j}_$i find v(code{$j}_$i) at=$&read_time > /dev/null
    print bit{$j}_$i >> coincidence.txt
  end
end
.endc
.end
