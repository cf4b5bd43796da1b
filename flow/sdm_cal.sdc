# sdm_cal: 2.56 MHz modulator clock (390.625 ns), 5 % on-chip derate early and late on cells and nets.
current_design sdm_cal
set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs arrive from the analog blocks through bridges (en, bias_ok, cmp_cal) or pins (ovr, ovr_code);
# outputs drive transistor inverters in the leaves. Budget a fifth of the period on each side.
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * 0.2}] -clock clk $non_clock_inputs
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
