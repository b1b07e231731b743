# motbiq decoder constraints

current_design motbiq_ctrl

# The pins are static, so a virtual clock bounds the path from a pin to the
# level shifters. Its 20 ns period is 1 % of the 2 us wake-up budget, which
# leaves the rest to the bias and the filter after pd falls.
set period 20.0
create_clock -name pins -period $period

# Pins driven with 1 ns edges, outputs loaded by a level shifter's input pair
set_input_delay 0 -clock pins [all_inputs]
set_output_delay 0 -clock pins [all_outputs]
set_input_transition 1.0 [all_inputs]
set_load 0.005 [all_outputs]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
