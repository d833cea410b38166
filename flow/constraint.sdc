# Trim search clock at the carrier divided by 4
current_design trim_search

# ORFS reads the period for ABC from a variable of this name
set clk_period 1.6667
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Derate cells and nets by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports at a fifth of the period
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
