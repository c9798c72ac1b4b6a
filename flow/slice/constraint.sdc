# A 2 ns cycle with CK high for the first half: the domino cells precharge while
# CK is low and evaluate while it is high. Selects and data are launched on the
# falling CK edge, and the output is taken at the next falling edge.
set clk_period 2.0
create_clock -name CK -period $clk_period -waveform [list 0 [expr { $clk_period / 2 }]] [get_ports CK]

set inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports CK]]
set_input_delay 0.2 -clock CK -clock_fall $inputs
set_output_delay 0.2 -clock CK -clock_fall [all_outputs]

set_input_transition 0.15 [all_inputs]
set_load 0.005 [all_outputs]
