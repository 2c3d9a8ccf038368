# env_if: 10 MHz envelope clock with a 5% derate on every delay
current_design env_if

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Inputs from the baseband, launched by the same clock edge, so they may change right after it
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

# The DAC's code inverters, the phase modulator and the register port's reader
set_output_delay [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
