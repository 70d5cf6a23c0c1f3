# lampwake_seq constraints
current_design lampwake_seq

# Clock
# The clock is timed at 50 MHz, although it runs at 1 MHz, so that the slack shows the margin.
create_clock -name clock -period 20.0 [get_ports clock]
set_clock_uncertainty 0.1 [get_clocks clock]
set_max_fanout 8 [current_design]

# Inputs
set data_inputs [get_ports {request ready_cycles[*] trim_code[*] hold_enable refresh_cycles[*] settle_cycles[*] sample_cycles[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clock -max 4.0 $data_inputs
set_input_delay -clock clock -min 1.0 $data_inputs

# Reset
# reset_n asserts asynchronously and its release is synchronised inside, so the port is not timed.
set_false_path -from [get_ports reset_n]

# Outputs
# Each output drives a level shifter gate of the macro and its wire.
set_load 0.02 [all_outputs]
set_output_delay -clock clock -max 4.0 [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
