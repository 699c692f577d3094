set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/counter

file mkdir $out

yosys read_liberty -lib $liberty
yosys read_slang rtl/counter.sv
yosys hierarchy -check -top counter
yosys synth -top counter -flatten

# keep the single-output flops out, so that each stage takes its clock and its toggle from q_n and needs no inverter
yosys dfflibmap -liberty $liberty -dont_use sg13g2_dfrbpq_*
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# kit cells in a ripple chain
yosys check -assert
yosys select -assert-none t:* t:sg13g2_* %d
yosys select -assert-none t:sg13g2_dl*
yosys select -assert-count 8 t:sg13g2_dfrbp_1
yosys select -assert-count 8 w:code %ci1:+\[Q\] t:sg13g2_dfrbp_1 %i
yosys select -assert-count 1 w:clk %co1 t:sg13g2_* %i
yosys select -assert-count 1 w:gated_clock %ci1 t:sg13g2_* %i
yosys select -assert-count 1 w:gated_clock %co1:+\[CLK\] t:sg13g2_dfrbp_1 %i
yosys select -assert-count 7 t:sg13g2_dfrbp_1 %co1:+\[Q_N\] w:* %i %co1:+\[CLK\] t:sg13g2_dfrbp_1 %i

yosys tee -o $out/counter_cells.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/counter_gates.v

# icarus and d_cosim need a timescale on the top module
set file [open $out/counter_gates.v]
set text [read $file]
close $file
set file [open $out/counter_gates.v w]
puts -nonewline $file "`timescale 1ns/1ps\n$text"
close $file
