# lo_fcount constraints: two 50 MHz clocks, asynchronous to each other
set period 20.0

create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name div_clk -period $period [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet through the gate and acknowledge synchronisers, and the count
# crosses only while the acknowledge shows it frozen.
set_clock_groups -asynchronous -group {ref_clk} -group {div_clk}

# ports
set data_inputs [get_ports {rst_n cnt_start gate_sel[*]}]
set_input_delay -clock ref_clk -max [expr 0.2 * $period] $data_inputs
set_input_delay -clock ref_clk -min 0.5 $data_inputs
set_output_delay -clock ref_clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

set_input_transition 0.15 [all_inputs]
set_load 0.01 [all_outputs]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
