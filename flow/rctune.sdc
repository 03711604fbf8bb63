# 6.144 MHz
set period 162.76
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Every register takes the falling edge. bs leaves the loop's latch after the
# rising edge, once the comparator has decided, and is sampled at the next
# falling edge. The detector comparators fire with cmp_clk, which leaves this
# block on a falling edge, and are read one period later. rst_n and start are
# taken as driven by logic on the same clock's falling edge.
set logic_inputs [get_ports {rst_n start cmp_fast cmp_slow}]
set_input_delay -clock clk -clock_fall -max [expr {0.2 * $period}] $logic_inputs
set_input_delay -clock clk -clock_fall -min 2.0 $logic_inputs
set_input_delay -clock clk -max 10.0 [get_ports bs]
set_input_delay -clock clk -min 0.5 [get_ports bs]

set_output_delay -clock clk -clock_fall -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
