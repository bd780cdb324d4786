# Etavel trim logic: one clock, 56 MHz (four clocks a 14 MHz carrier cycle). The tester, the column timing and the
# comparator launch on this clock; the channel's pins take the outputs. Figures are read one Liberty corner at a time.
current_design etv_trim_ctrl

set period 17.857
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# inputs come from kit buffers (as in the channel benches); outputs drive a channel pin and its wire
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [all_outputs]

# a third of the period outside the block on each side of a register path; the pass-through paths of normal mode
# (the column timing's six pins and the fuse, each an input straight to an output) keep the third left between them
set io [expr {$period / 3.0}]
set_input_delay -max $io -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $io -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
