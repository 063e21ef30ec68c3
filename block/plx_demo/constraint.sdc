current_design plx_demo

# a configuration clock: 50 MHz, 5 ns high, so that the low time (15 ns) meets plx_lblc's
# min_pulse_width_low at every Liberty corner (slow: 13.8 ns, the leakage-biased precharge)
set clk_period 20.0
set clk_high 5.0
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period -waveform [list 0 $clk_high] [get_ports clk]

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
set_load 0.01 [all_outputs]
