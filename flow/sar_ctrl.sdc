current_design sar_ctrl

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# cmp moves only when clkc rises, half a cycle after a rising edge, and settles within the comparator's
# 4 ns delay limit and its level shifter
set_input_delay -clock clk -max [expr {$period / 2 + 6.25}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports cmp]

# rst_n and pd assert asynchronously and are released through the two-stage synchroniser, so they keep
# only a bound on their delay into it
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]

set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
