current_design sequencer

# channel clock, 2 MHz
set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# the phase generator's retiming flops, clocked 5.2 ns after CLK rises at the earliest
create_clock -name retime -period $clk_period -waveform [list 5.2 [expr {5.2 + $clk_period / 2}]]

# tester inputs, launched on CLK's rise and settled within 50 ns
set tester_inputs [get_ports {test_req cycles[*]}]
set_input_delay -clock clk -max 50.0 $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs

# the retiming flops' setup and the wire to them
set_output_delay -clock retime -max 0.5 [all_outputs]
set_output_delay -clock retime -min 0.0 [all_outputs]

# rst_n is asynchronous. Bound its tree, and drop the removal check, which assumes a clock
# that rst_n does not follow.
set_max_delay 20.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pads and buffers outside
set_input_transition 0.5 [all_inputs -no_clocks]
set_input_transition 0.2 [get_ports clk]
set_load 0.02 [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
