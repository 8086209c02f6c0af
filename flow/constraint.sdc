# Test sequencer on the 20 MHz tester clock
source /opt/signoff/sdc.tcl

set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

set_max_fanout 8 [current_design]

set tester_inputs [get_ports {rst_n scan_en scan_in}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Tester budgets: a fifth of the period for the tester's own paths, and 1 ns
# of hold at the inputs. rst_n is driven like the scan inputs and is timed.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $tester_inputs
set_input_delay {*}$outside -min 1.0 $tester_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
