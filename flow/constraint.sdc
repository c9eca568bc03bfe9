# Leabit controller constraints

set period 33.333
set requests {pd_a trk s a h cmp_en dacp dacn cmfb_init}
set code {data[*] valid}

# Define the clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive the inputs with the bench edges
set_input_transition 0.2 [all_inputs]

# Load the outputs with the macro's buffers
# Each request drives an sg13g2_buf_4 (3.7 fF), cmfb_init also an inv_4; the
# rest is wire.
set_load 0.02 [all_outputs]

# Time the sub-ADC latches from the falling edge
# The comparators strobe on the falling edge and latch within 6 ns at the slow
# corner, and hold their decision until the next strobe.
set_input_delay -clock clk -clock_fall -max 6.0 [get_ports {dh dl}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {dh dl}]

# Budget the requests
# The phase requests and DAC selects must reach the macro pins within 2 ns of
# the clock edge, inside the non-overlap gap that phasegen opens on that edge.
set_output_delay -clock clk -max [expr {$period - 2.0}] [get_ports $requests]
set_output_delay -clock clk -min 0.0 [get_ports $requests]

# Budget the code for a receiver on the next edge
set_output_delay -clock clk -max [expr {$period / 2.0}] [get_ports $code]
set_output_delay -clock clk -min 0.0 [get_ports $code]

# Leave pd and rst_n untimed
# Both are asynchronous. pd reaches the registers only through the two-stage
# synchroniser, whose second stage keeps its value when the first misses
# recovery. rst_n also clears data, whose release lands while pd_a still holds
# the frame idle.
set_false_path -from [get_ports {pd rst_n}]

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
