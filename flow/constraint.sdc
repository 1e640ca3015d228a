current_design pa_test_seq

# CLOCK
create_clock -name sclk -period 20.0 [get_ports SCLK]
set_clock_uncertainty 0.25 [get_clocks sclk]

# PORTS
# The tester changes SDI, CSB and RST_N on the falling edge. The early bound is
# set well ahead of that edge so that hold repair does not lean on the tester.
set inputs [all_inputs -no_clocks]
set_input_delay -max 10.0 -clock sclk $inputs
set_input_delay -min 2.0 -clock sclk $inputs
set_input_transition 0.2 $inputs
set_output_delay 4.0 -clock sclk [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
