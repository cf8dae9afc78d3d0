current_design didtra_control

# CLOCK
create_clock -name CLK -period 50 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# HOST PORTS
# RST_N is released by the host on CLK, so recovery and removal are timed from it.
set host_inputs [get_ports {RST_N START FINE_REQ ENABLE}]
set_input_delay -clock CLK -max 10 $host_inputs
set_input_delay -clock CLK -min 1 $host_inputs
set_output_delay -clock CLK -max 10 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# CELL INPUTS
# FIRED is asynchronous and enters a two-flop synchroniser: bound the delay into the
# first stage and take no hold check.
set fired [get_ports {FIRED[*]}]
set_input_delay -clock CLK 0 $fired
set_max_delay -ignore_clock_latency 5 -from $fired
set_false_path -hold -from $fired
