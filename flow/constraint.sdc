# phase_ctrl timing at 100 MHz

current_design phase_ctrl

set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Derate every delay by 5% for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
