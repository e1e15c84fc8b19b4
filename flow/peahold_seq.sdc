# peahold_seq constraints

create_clock -name clk -period 500 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en and por_n reset the logic, and refresh_req and period have their own synchronisers, so none
# of them has a clock. Their wires are bounded instead, and hold is not checked on them.
set async_inputs [get_ports {en por_n refresh_req period[*]}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 20 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The level shifters take the controls with no clock. The bound keeps every edge within 20 ns
# of its clock edge, well inside the half clock that separates the guard from the switches.
set_output_delay 0 -clock clk [all_outputs]
set_max_delay 20 -to [all_outputs]
set_false_path -hold -to [all_outputs]
