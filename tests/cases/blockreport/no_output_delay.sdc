# add8's constraints without the output delays
create_clock -period 5.0 -name vclk
set_input_delay 0.0 -clock vclk [all_inputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
