set period 31.25

proc driver_of {net} {
  get_pins -of_objects [get_nets $net] -filter "direction == output"
}

proc stage_pin {bit pin} {
  set cell [get_cells -of_objects [driver_of "code\[$bit\]"]]
  get_pins "[get_full_name $cell]/$pin"
}

create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the counter's clock passes one and gate; a combinational clock on its output is the master of the
# ripple clocks, so that their latency is not traced through the enable
set gate [get_cells -of_objects [get_pins -of_objects [get_nets clk] -filter "direction == input"]]
if {[llength $gate] != 1} {
  error "clk must drive exactly one gate"
}
set gate_output [get_pins -of_objects $gate -filter "direction == output"]
create_generated_clock -name gated_clk -combinational -source [get_ports clk] -master_clock clk $gate_output

# ripple clocks; the tree builder stops on a clock on a divider's own output, so they are created
# after the tree is built. Stage 1 is clocked through the saturation gate, so its clock is defined on
# its own clock pin, and every later stage on the q_n before it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name ripple1 -divide_by 2 -invert -master_clock gated_clk \
    -source [stage_pin 0 CLK] [stage_pin 1 CLK]
  for {set bit 2} {$bit < 8} {incr bit} {
    set previous [expr {$bit - 1}]
    create_generated_clock -name ripple$bit -divide_by 2 -invert -master_clock ripple$previous \
      -source [stage_pin $previous CLK] [stage_pin $previous Q_N]
  }
}

# The saturation gate clocks stage 1 and takes full from every later bit, which closes a loop
# through the ripple. The loop is cut at the gate's inputs from full, where the timer would cut it
# as well, so full's path to stage 0 is not timed; it settles within one ripple of a count, and the
# first clock edge that reads it comes at least one period later.
set saturation_output [driver_of [get_nets -of_objects [stage_pin 1 CLK]]]
set saturation [get_cells -of_objects $saturation_output]
foreach input [get_pins -of_objects $saturation -filter "direction == input"] {
  if {[get_full_name [get_nets -of_objects $input]] ne "code\[0\]"} {
    set_disable_timing -from [get_property $input lib_pin_name] \
      -to [get_property $saturation_output lib_pin_name] $saturation
  }
}
set_propagated_clock [all_clocks]

# the frame releases rst_n a quarter period after a clock fall
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay -clock clk -clock_fall [expr {$period / 4}] [get_ports rst_n]

# dec is the comparator's decision and has no relation to clk. A decision on a clock edge can cost at
# most one count, which the coincidence run bounds, so no path from dec is timed.
set_false_path -from [get_ports dec]

# the code is read after the frame, with the clock stopped
set_false_path -to [get_ports code*]
