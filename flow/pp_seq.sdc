# Timing constraints of the bias sequencer pp_seq, in ns and pF

# 62.4 MHz system clock
set clk_period 16.026
create_clock -name clk -period $clk_period [get_ports clk]
# Once the tree is built (POST_CTS_TCL and the final checks set ::clock_tree_built), its real latencies count
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Every input is driven by a kit buffer, as in the benches (sg13g2_buf_1 from a 100 ps source)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_transition 0.1 [all_inputs]

# strobe and pd are launched by logic on clk 0.1 to 8 ns after its rising edge at the clk pin (DR6).
# strobe reaches the clock gate's GATE pin, so its hold check against CLK is the one that matters.
set_input_delay -clock clk -min 0.1 [get_ports {strobe pd}]
set_input_delay -clock clk -max 8.0 [get_ports {strobe pd}]

# Outputs go to the analog blocks through about 50 um of wire and a gate or two: 10 fF each
set_load 0.010 [get_ports {bias_en clear fire launch}]
# No register captures them: they are held only to slew, capacitance and fanout

# The kit's Liberty limit, which binds the clock tree too
set_max_fanout 8 [current_design]

# 5% on-chip variation on cells and nets, early and late, seen by repair and by the reported slack
set_timing_derate -early 0.95
set_timing_derate -late 1.05
