current_design plx_demo

# a configuration clock: 33 MHz, 15 ns high and 15 ns low. plx_lblc's min_pulse_width_low
# (slow: 13.77 ns, the leakage-biased precharge) must fit in the low time of the word-line
# lblcs and in the high time, which is the low time of the bit-line lblcs (falling edge)
set clk_period 30.0
set clk_high 15.0
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period -waveform [list 0 $clk_high] [get_ports clk]

# the word lines: u_lblc_wl<f>'s Q enables frame f's DICE latches. A word line changes on
# rising clk edges only (data from the chain), so its fastest pulse is high for one period:
# rising on one rising edge (edge 1 of core_clock), falling on the next (edge 3)
foreach f {0 1} {
  create_generated_clock -name wl${f}_clock -source [get_ports clk] -edges {1 3 5} \
    [get_pins u_lblc_wl${f}/Q]
}

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
set_load 0.01 [all_outputs]
