# Constraints of the study's decoder: the 40 MHz code clock as a virtual clock
current_design thermometer_decoder

create_clock -name clock -period 25.0
set_input_delay 10.0 -clock clock [all_inputs]
set_output_delay 5.0 -clock clock [all_outputs]
