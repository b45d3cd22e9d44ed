# flow/constraint.sdc: timing constraints of sar_cal (rtl/sar_cal.sv), read by the stock
# OpenROAD flow (flow/config.mk) and by the one-corner judgement (flow/sta_corner.tcl).
# Ports: in[0] clk, in[1] en (asynchronous), in[2] cmp; out[7:0] = {sat, done, code[5:0]}.
current_design sar_cal

# the 10 MHz bench clock (architecture section 4); the platform's config reads this line
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports {in[0]}]
# jitter and skew left to sign-off: 0.25 ns between successive edges (setup); a hold check
# compares one edge with itself, where only skew counts: 0.05 ns
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# after the clock tree is built (POST_CTS_TCL sets ::clock_tree_built) its real latency counts
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# the specification's 5 % derate: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the pins' kit stdcell receivers (buf_1 on EN and CMP, buf_2 on CLK) drive the logic
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {in[1] in[2]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {in[0]}]
# each output drives a buf_1 (DAC switch) and a buf_2 (pin); 10 fF covers both and a stub
set_load 0.010 [all_outputs]

# en: asynchronous to clk; it clears the two-flop synchroniser at once and reaches the data
# path only through it
set_false_path -from [get_ports {in[1]}]

# cmp: the comparator decides on the falling clk edge and holds to the next; 10 ns covers
# its latch and the pin buffer, so cmp arrives by 60 ns and is captured at 100 ns
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports {in[2]}]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports {in[2]}]

# code, done, sat: the replica must settle within 45 ns before the comparator decides at the
# falling edge (50 ns), so the logic's outputs are due 5 ns after the rising edge
set_output_delay -clock clk -max [expr {$clk_period - 5.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
